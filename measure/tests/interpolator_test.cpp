#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "signals.hpp"

using namespace measure::testing;

namespace {

constexpr double period = 1250e-12;
constexpr double edge = 50e-12;
constexpr double step = 5e-12;

double ramp(double time) { return std::clamp(time / edge + 0.5, 0.0, 1.0); }

double centred(double time) { return time - period * std::round(time / period); }

// A run that holds codes[0] for four periods and every later code for two. Each pin edge follows
// the one before by a period plus the phase step of the code in force latency before it, so an
// edge can still carry the code before a change. ck90 runs a quarter period after ck0, and the
// dividers rise 100 and 200 ps after every second and fourth ck0 edge.
struct Run {
    std::string wave;
    std::string schedule;
};

Run interpolator_run(const std::string& name, const std::vector<int>& codes, std::function<double(int)> phase,
                     double runt = -1, double latency = 0, double lead = 0, double glitch = -1) {
    std::vector<double> starts{lead};
    for (size_t k = 1; k <= codes.size(); ++k) starts.push_back(4 * period + 2 * (k - 1) * period);
    const double end = starts.back() + latency;
    std::vector<double> unwrapped{phase(codes[0])};
    for (size_t k = 1; k < codes.size(); ++k)
        unwrapped.push_back(unwrapped.back() + centred(phase(codes[k]) - phase(codes[k - 1])));
    auto window_of = [&](double time) {
        size_t k = 0;
        while (k + 1 < codes.size() && time >= starts[k + 1]) ++k;
        return k;
    };

    std::vector<double> ck0;
    double time = unwrapped[0];
    while (time < end + period) {
        ck0.push_back(time);
        time += period + unwrapped[window_of(time + period - latency)] - unwrapped[window_of(time - latency)];
    }
    std::vector<double> pulses_ck0, widths_ck0;
    for (double time : ck0) {
        pulses_ck0.push_back(time);
        widths_ck0.push_back(period / 2);
    }
    if (runt > 0) {
        pulses_ck0.push_back(runt);
        widths_ck0.push_back(100e-12);
    }

    std::vector<std::vector<double>> rows;
    for (int sample = 0; sample * step <= end + 1e-15; ++sample) {
        const double time = sample * step;
        double reference = -1, clock0 = 0, clock90 = 0, half = 0, quarter = 0;
        for (int n = 0; n * period < end + period; ++n)
            reference += 2 * (ramp(time - n * period) - ramp(time - n * period - period / 2));
        if (glitch > 0) reference += 1.5 * (ramp(time - glitch) - ramp(time - glitch - 100e-12));
        for (size_t i = 0; i < pulses_ck0.size(); ++i)
            clock0 += ramp(time - pulses_ck0[i]) - ramp(time - pulses_ck0[i] - widths_ck0[i]);
        for (size_t i = 0; i < ck0.size(); ++i) {
            const double rise = ck0[i] + period / 4;
            clock90 += ramp(time - rise) - ramp(time - rise - period / 2);
            if (i % 2 == 0) half += ramp(time - ck0[i] - 100e-12) - ramp(time - ck0[i] - 100e-12 - period);
            if (i % 4 == 0) quarter += ramp(time - ck0[i] - 200e-12) - ramp(time - ck0[i] - 200e-12 - 2 * period);
        }
        rows.push_back({time, reference, logic_high * clock0, logic_high * clock90, logic_high * half,
                        logic_high * quarter});
    }

    std::ostringstream schedule;
    for (size_t k = 0; k < codes.size(); ++k)
        schedule << number(starts[k]) << " " << number(starts[k + 1]) << " " << codes[k] << "\n";
    return {write_wave(name + ".dat", {"time", "clock_i", "v(ck0)", "v(ck90)", "v(div2)", "v(div4)"}, rows),
            write_text(name + ".txt", schedule.str())};
}

std::vector<std::string> interpolator_args(const std::vector<Run>& runs, int codes) {
    std::string waves, schedules;
    for (const auto& run : runs) {
        waves += (waves.empty() ? "" : ",") + run.wave;
        schedules += (schedules.empty() ? "" : ",") + run.schedule;
    }
    return {"interpolator", "--wave", waves, "--schedule", schedules, "--reference", "clock_i", "--pins",
            "v(ck0),v(ck90)", "--threshold", "0.9", "--period", "1250e-12", "--ui", "625e-12", "--codes",
            std::to_string(codes), "--counted", "v(ck0)", "--dividers", "v(div2),v(div4)", "--ratios", "2,4"};
}

std::vector<int> sweep(int first, int changes, int codes) {
    std::vector<int> list;
    for (int k = 0; k <= changes; ++k) list.push_back((first + k) % codes);
    return list;
}

constexpr int codes = 16;
constexpr double code_step = period / codes;

double linear(int code) { return 200e-12 + code * code_step; }

// The fitted line's worst residual for phases that are linear but for one code
double bowed_inl(int bowed, double shift) {
    std::vector<double> phases;
    for (int code = 0; code < codes; ++code) phases.push_back(linear(code) + (code == bowed ? shift : 0));
    const double mean_code = (codes - 1) / 2.0;
    double mean_phase = 0, covariance = 0, variance = 0, worst = 0;
    for (double value : phases) mean_phase += value / codes;
    for (int code = 0; code < codes; ++code) {
        covariance += (code - mean_code) * (phases[code] - mean_phase);
        variance += (code - mean_code) * (code - mean_code);
    }
    for (int code = 0; code < codes; ++code)
        worst = std::max(worst, std::abs(phases[code] - mean_phase - covariance / variance * (code - mean_code)));
    return worst;
}

}  // namespace

MEASURE_TEST(interpolator_linear_with_the_wrap) {
    const auto run = interpolator_run("pi_linear", sweep(4, codes, codes), linear);
    const auto outcome = run_tool(interpolator_args({run}, codes));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("inl_ui"), 0, 1e-4, "inl_ui");
    check.near(outcome.figure("step_ui"), 0.125, 1e-5, "step_ui");
    check.near(outcome.figure("max_step_ui"), 0.125, 1e-4, "max_step_ui");
    check.near(outcome.figure("max_settled_step_ui"), 0.125, 1e-4, "max_settled_step_ui");
    check.near(outcome.figure("repeat_spread_ui"), 0, 1e-4, "repeat_spread_ui");
    check.near(outcome.figure("lost_divider_cycles"), 0, 0, "lost_divider_cycles");
    check.expect(outcome.figure("counted_cycles") >= 24, "counted_cycles");
}

MEASURE_TEST(interpolator_segments_join) {
    const auto low = interpolator_run("pi_low", sweep(4, 8, codes), linear);
    const auto high = interpolator_run("pi_high", sweep(12, 8, codes), linear);
    const auto outcome = run_tool(interpolator_args({low, high}, codes));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("inl_ui"), 0, 1e-4, "inl_ui");
    check.near(outcome.figure("step_ui"), 0.125, 1e-5, "step_ui");
    check.near(outcome.figure("max_step_ui"), 0.125, 1e-4, "max_step_ui");
    check.near(outcome.figure("lost_divider_cycles"), 0, 0, "lost_divider_cycles");
}

MEASURE_TEST(interpolator_bowed_code) {
    const double shift = 30e-12;
    auto bowed = [shift](int code) { return linear(code) + (code == 5 ? shift : 0); };
    const auto run = interpolator_run("pi_bowed", sweep(4, codes, codes), bowed);
    const auto outcome = run_tool(interpolator_args({run}, codes));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("inl_ui"), bowed_inl(5, shift) / 625e-12, 1e-4, "inl_ui");
    check.near(outcome.figure("max_step_ui"), (code_step + shift) / 625e-12, 1e-4, "max_step_ui");
}

MEASURE_TEST(interpolator_phase_falling_with_code) {
    auto falling = [](int code) { return 900e-12 - code * code_step; };
    const auto run = interpolator_run("pi_falling", sweep(4, codes, codes), falling);
    const auto outcome = run_tool(interpolator_args({run}, codes));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("step_ui"), -0.125, 1e-5, "step_ui");
}

MEASURE_TEST(interpolator_runt_pulse) {
    // The runt sits in code 9's window between the fall of one ck0 edge and the next rise
    const auto run = interpolator_run("pi_runt", sweep(4, codes, codes), linear, 16.7e-9);
    const auto outcome = run_tool(interpolator_args({run}, codes));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.expect(outcome.figure("max_step_ui") > 0.5, "max_step_ui sees the runt");
    check.near(outcome.figure("lost_divider_cycles"), 1, 0, "lost_divider_cycles");
}

MEASURE_TEST(interpolator_late_edges) {
    const double latency = 0.3 * period;
    const auto run = interpolator_run("pi_late", sweep(4, codes, codes), linear, -1, latency);
    auto args = interpolator_args({run}, codes);
    args.insert(args.end(), {"--latency", number(latency)});
    const auto outcome = run_tool(args);
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("inl_ui"), 0, 1e-4, "inl_ui");
    check.near(outcome.figure("max_step_ui"), 0.125, 1e-4, "max_step_ui");
    check.near(outcome.figure("max_first_step_ui"), 0.125, 1e-4, "max_first_step_ui");
    check.near(outcome.figure("early_move_ui"), 0, 1e-4, "early_move_ui");

    args.back() = number(2 * latency);
    expect_failure(check, run_tool(args), "a latency past the waveform");
}

MEASURE_TEST(interpolator_reference_before_the_schedule) {
    // A rise of the reference before the first window, as the solver's rounding gives a source that
    // starts at the threshold, must not move the reference phase
    const auto run = interpolator_run("pi_lead", sweep(4, codes, codes), linear, -1, 0, period, 0.7 * period);
    const auto outcome = run_tool(interpolator_args({run}, codes));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("inl_ui"), 0, 1e-4, "inl_ui");
    check.near(outcome.figure("step_ui"), 0.125, 1e-5, "step_ui");
}

MEASURE_TEST(interpolator_refuses_gaps) {
    const auto run = interpolator_run("pi_gap", sweep(4, 8, codes), linear);
    expect_failure(check, run_tool(interpolator_args({run}, codes)), "a code never held");

    auto args = interpolator_args({run}, 9);
    args[4] = run.schedule + "," + run.schedule;
    expect_failure(check, run_tool(args), "two schedules for one wave");

    const auto bad = write_text("pi_bad_schedule.txt", "0 1e-9 3\n2e-9 1e-9 4\n");
    expect_failure(check, run_tool(interpolator_args({{run.wave, bad}}, 9)), "a window that ends before it starts");

    const auto late = write_text("pi_late_schedule.txt", "0 5e-9 4\n5e-9 1e-6 5\n");
    expect_failure(check, run_tool(interpolator_args({{run.wave, late}}, 9)), "a window past the waveform");
}

MEASURE_TEST(interpolator_refuses_a_cut_schedule) {
    const auto run = interpolator_run("pi_cut", sweep(4, codes, codes), linear);
    const auto whole = run_tool(interpolator_args({run}, codes));
    check.expect(whole.status == 0, "the whole schedule runs: " + whole.err);

    // the last line stays a valid window, so only its missing end of line shows the cut
    std::ifstream in(run.schedule);
    std::stringstream text;
    text << in.rdbuf();
    const std::string schedule = text.str();
    const auto cut = write_text("pi_cut_schedule.txt", schedule.substr(0, schedule.size() - 1));
    expect_failure(check, run_tool(interpolator_args({{run.wave, cut}}, codes)), "a schedule cut before its last end of line");
}
