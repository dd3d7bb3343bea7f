#include "tool.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <utility>

#include "interpolator.hpp"
#include "measurements.hpp"
#include "options.hpp"

namespace measure {

namespace {

using Figures = std::vector<std::pair<std::string, double>>;

struct Command {
    std::set<std::string> options;
    std::function<Figures(const Options&)> measure;
    const char* usage;
};

constexpr double pico = 1e12;
constexpr double milli = 1e3;

Edge parse_edge(const std::string& text) {
    if (text == "rise") return Edge::rise;
    if (text == "fall") return Edge::fall;
    throw Failure("--edge must be rise or fall, got " + text);
}

Trace signal_of(const Waveform& wave, const Options& options) {
    return time_trace(wave, options.text("pos"), options.text_or("neg", ""));
}

EyeWindow eye_window(const Options& options) {
    return {options.number("ui"), options.number("instant"), options.number("start"), options.number("stop")};
}

Figures prbs(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    SamplingClock sampling;
    sampling.edge = parse_edge(options.text("edge"));
    sampling.threshold = options.number("threshold");
    sampling.delay = options.number("delay");
    sampling.start = options.number("start");
    sampling.skip_words = options.count_or("skip-words", 0);
    const size_t minimum_bits = options.count_or("min-bits", prbs7_length);

    const auto clock = time_trace(wave, options.text("clock"));
    auto sample = [&](const std::string& name) {
        std::vector<Trace> columns;
        for (const auto& column : options.list(name)) columns.push_back(time_trace(wave, column));
        return sample_words(clock, columns, sampling);
    };
    const Bits data = sample("data");
    const Bits edges = options.has("edges") ? sample("edges") : Bits{};
    if (data.size() < minimum_bits || data.empty())
        throw Failure(std::to_string(data.size()) + " bits sampled, fewer than " + std::to_string(minimum_bits));

    const auto result = check_prbs7(data, edges);
    Figures figures{{"bit_errors", double(result.alignment.errors)},
                    {"bits_compared", double(result.bits_compared)},
                    {"prbs_phase", double(result.alignment.phase)}};
    if (options.has("edges")) {
        figures.push_back({"edge_errors", double(result.edge_errors)});
        figures.push_back({"edges_compared", double(result.edges_compared)});
    }
    return figures;
}

Figures eye(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    const auto offsets = options.has("offsets") ? options.numbers("offsets") : std::vector<double>{};
    const auto result = measure_eye(signal_of(wave, options), eye_window(options), offsets);
    Figures figures{{"eye_height_mv", result.height * milli},
                    {"eye_amplitude_mv", result.amplitude * milli},
                    {"eye_centre_ps", result.centre_offset * pico},
                    {"samples", double(result.samples)}};
    for (size_t i = 0; i < result.heights_at_offsets.size(); ++i)
        figures.push_back({"eye_height_mv_at_" + std::to_string(i), result.heights_at_offsets[i] * milli});
    return figures;
}

Figures margin(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    const auto result = measure_margin(signal_of(wave, options), eye_window(options), options.number_or("threshold", 0));
    return {{"sampling_margin_ps", result.sampling() * pico},
            {"margin_left_ps", result.left * pico},
            {"margin_right_ps", result.right * pico}};
}

Figures energy(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    const auto result = measure_energy(sum_trace(wave, options.list("current")), options.number("vdd"),
                                       options.number("start"), options.number("stop"), options.number("ui"));
    return {{"energy_pj_per_bit", result.energy_per_bit * pico}, {"supply_current_ma", result.supply_current * milli}};
}

Figures return_loss(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    if (wave.scale_name() != "frequency") throw Failure("scale is " + wave.scale_name() + ", expected frequency");
    const auto result = measure_return_loss(wave.scale(), wave.complex(options.text("impedance")),
                                            options.number("z0"), options.number("fmax"));
    return {{"return_loss_db", result.loss_db}, {"return_loss_freq_hz", result.frequency}};
}

Figures crossover(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    if (wave.scale_name() != "frequency") throw Failure("scale is " + wave.scale_name() + ", expected frequency");
    return {{"crossover_hz",
             measure_crossover(wave.scale(), wave.magnitude(options.text("signal")), options.number("level"))}};
}

Figures pulse(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    const auto result = measure_pulse(signal_of(wave, options), options.number("start"), options.number("stop"));
    return {{"peak_time_ps", result.peak_time * pico}, {"peak_mv", result.peak * milli}};
}

Figures phase(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    PhaseSettings settings;
    settings.threshold = options.number("threshold");
    settings.edge = parse_edge(options.text("edge"));
    settings.period = options.number("period");
    settings.start = options.number("start");
    settings.stop = options.number("stop");
    const auto signal = time_trace(wave, options.text("signal"));
    const Trace reference = options.has("reference") ? time_trace(wave, options.text("reference")) : Trace{};
    const auto result = measure_phase(signal, options.has("reference") ? &reference : nullptr, settings);
    return {{"phase_ps", result.phase * pico},
            {"crossings", double(result.crossings)},
            {"phase_spread_ps", result.spread * pico}};
}

Figures mean(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    const auto result = measure_mean(signal_of(wave, options), options.number("start"), options.number("stop"));
    return {{"mean_mv", result.mean * milli}, {"min_mv", result.min * milli}, {"max_mv", result.max * milli}};
}

std::string format(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value == 0 ? 0.0 : value);
    return text;
}

Figures pulse_fit(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    PulseFitSettings settings;
    settings.symbols = options.text("bits");
    settings.ui = options.number("ui");
    settings.first = options.number("first");
    settings.step = options.number("step");
    settings.span = options.count_or("span", 0);
    settings.start = options.number("start");
    settings.stop = options.number("stop");
    const auto result = fit_pulse(signal_of(wave, options), settings);

    const std::string path = options.text("out");
    std::ofstream out(path);
    for (double value : result.pulse) out << format(value) << "\n";
    out.close();
    if (!out) throw Failure("cannot write " + path);
    return {{"peak_mv", result.peak * milli},
            {"peak_time_ps", result.peak_time * pico},
            {"offset_mv", result.offset * milli},
            {"residual_mv", result.residual * milli},
            {"samples", double(result.pulse.size())},
            {"equations", double(result.equations)}};
}

Figures compression(const Options& options) {
    const auto wave = Waveform::load(options.text("wave"));
    const auto result = measure_compression(wave.real(options.text("input")), wave.real(options.text("output")),
                                            options.number_or("db", 1.0));
    return {{"compression_input_mvppd", 2 * result.input_amplitude * milli},
            {"small_signal_gain", result.small_signal_gain}};
}

Figures interpolator(const Options& options) {
    const auto waves = options.list("wave");
    const auto schedules = options.list("schedule");
    if (waves.size() != schedules.size()) throw Failure("one --schedule a --wave is needed");
    InterpolatorSettings settings;
    settings.threshold = options.number("threshold");
    settings.reference_threshold = options.number_or("reference-threshold", 0);
    settings.period = options.number("period");
    settings.ui = options.number("ui");
    settings.codes = int(options.count_or("codes", 0));
    settings.latency = options.number_or("latency", 0);
    const auto dividers = options.has("dividers") ? options.list("dividers") : std::vector<std::string>{};
    for (double ratio : options.has("ratios") ? options.numbers("ratios") : std::vector<double>{}) {
        if (ratio != std::floor(ratio) || ratio < 1) throw Failure("--ratios must be whole numbers");
        settings.ratios.push_back(int(ratio));
    }
    if (dividers.size() != settings.ratios.size()) throw Failure("one --ratios entry a divider is needed");
    if (!dividers.empty() && !options.has("counted")) throw Failure("--dividers needs --counted");

    std::vector<InterpolatorRun> runs;
    for (size_t i = 0; i < waves.size(); ++i) {
        const auto wave = Waveform::load(waves[i]);
        InterpolatorRun run;
        run.reference = time_trace(wave, options.text("reference"));
        for (const auto& pin : options.list("pins")) run.pins.push_back(time_trace(wave, pin));
        run.windows = read_schedule(schedules[i]);
        if (!dividers.empty()) {
            run.counted = time_trace(wave, options.text("counted"));
            for (const auto& divider : dividers) run.dividers.push_back(time_trace(wave, divider));
        }
        runs.push_back(std::move(run));
    }
    const auto result = measure_interpolator(runs, settings);

    if (options.has("out")) {
        const std::string path = options.text("out");
        std::ofstream out(path);
        out << "code";
        for (const auto& pin : options.list("pins")) out << " " << pin << "_settled_ps " << pin << "_first_ps";
        out << "\n";
        for (int code = 0; code < settings.codes; ++code) {
            out << code;
            for (const auto& phases : result.pins)
                out << " " << format(phases.settled[code] * pico) << " " << format(phases.first[code] * pico);
            out << "\n";
        }
        out.close();
        if (!out) throw Failure("cannot write " + path);
    }

    Figures figures{{"inl_ui", result.inl},
                    {"step_ui", result.step},
                    {"max_step_ui", result.max_step},
                    {"max_settled_step_ui", result.max_settled_step},
                    {"max_first_step_ui", result.max_first_step},
                    {"repeat_spread_ui", result.repeat_spread},
                    {"early_move_ui", result.early_move}};
    for (size_t pin = 0; pin < result.pins.size(); ++pin) {
        figures.push_back({"inl_ui_" + std::to_string(pin), result.pins[pin].inl / settings.ui});
        figures.push_back({"step_ui_" + std::to_string(pin), result.pins[pin].slope / settings.ui});
    }
    if (!dividers.empty()) {
        figures.push_back({"lost_divider_cycles", double(result.lost_cycles)});
        figures.push_back({"counted_cycles", double(result.counted_cycles)});
    }
    return figures;
}

const std::map<std::string, Command>& commands() {
    static const std::map<std::string, Command> table{
        {"prbs",
         {{"wave", "clock", "edge", "threshold", "delay", "start", "data", "edges", "skip-words", "min-bits"}, prbs,
          "--wave F --clock COL --edge rise|fall --threshold V --delay S --start T --data C1,C2,... "
          "[--edges E1,E2,...] [--skip-words N] [--min-bits N]"}},
        {"eye",
         {{"wave", "pos", "neg", "ui", "instant", "start", "stop", "offsets"}, eye,
          "--wave F --pos COL [--neg COL] --ui S --instant T0 --start T1 --stop T2 [--offsets U1,U2,...]"}},
        {"margin",
         {{"wave", "pos", "neg", "ui", "instant", "start", "stop", "threshold"}, margin,
          "--wave F --pos COL [--neg COL] --ui S --instant T0 --start T1 --stop T2 [--threshold V]"}},
        {"energy",
         {{"wave", "current", "vdd", "start", "stop", "ui"}, energy,
          "--wave F --current C1[,C2,...] --vdd V --start T1 --stop T2 --ui S"}},
        {"return-loss",
         {{"wave", "impedance", "z0", "fmax"}, return_loss, "--wave F --impedance COL --z0 OHM --fmax HZ"}},
        {"crossover", {{"wave", "signal", "level"}, crossover, "--wave F --signal COL --level L"}},
        {"pulse", {{"wave", "pos", "neg", "start", "stop"}, pulse, "--wave F --pos COL [--neg COL] --start T1 --stop T2"}},
        {"phase",
         {{"wave", "signal", "threshold", "edge", "period", "start", "stop", "reference"}, phase,
          "--wave F --signal COL --threshold V --edge rise|fall --period S --start T1 --stop T2 [--reference COL]"}},
        {"mean", {{"wave", "pos", "neg", "start", "stop"}, mean, "--wave F --pos COL [--neg COL] --start T1 --stop T2"}},
        {"pulse-fit",
         {{"wave", "pos", "neg", "bits", "ui", "first", "step", "span", "start", "stop", "out"}, pulse_fit,
          "--wave F --pos COL [--neg COL] --bits 1.0... --ui S --first T0 --step S --span N --start T1 --stop T2 "
          "--out FILE"}},
        {"compression",
         {{"wave", "input", "output", "db"}, compression, "--wave F --input COL --output COL [--db D]"}},
        {"interpolator",
         {{"wave", "schedule", "reference", "reference-threshold", "pins", "threshold", "period", "ui", "codes",
           "latency", "counted", "dividers", "ratios", "out"},
          interpolator,
          "--wave F1,F2,... --schedule S1,S2,... --reference COL [--reference-threshold V] --pins C1,C2,... "
          "--threshold V --period S --ui S --codes N [--latency S] [--counted COL --dividers D1,... --ratios R1,...] "
          "[--out FILE]"}},
    };
    return table;
}

void print_usage(std::ostream& err) {
    err << "usage: hibex-measure COMMAND OPTIONS\n";
    for (const auto& [name, command] : commands()) err << "  " << name << " " << command.usage << "\n";
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        print_usage(err);
        return 2;
    }
    const auto found = commands().find(args.front());
    if (found == commands().end()) {
        err << "hibex-measure: unknown command " << args.front() << "\n";
        print_usage(err);
        return 2;
    }
    try {
        const Options options({args.begin() + 1, args.end()}, found->second.options);
        const Figures figures = found->second.measure(options);
        for (const auto& [name, value] : figures) {
            if (!std::isfinite(value)) throw Failure(name + " is not finite");
        }
        for (const auto& [name, value] : figures) out << name << " = " << format(value) << "\n";
        return 0;
    } catch (const std::exception& failure) {
        err << "hibex-measure " << args.front() << ": " << failure.what() << "\n";
        return 1;
    }
}

}  // namespace measure
