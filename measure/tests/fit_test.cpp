#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "prbs.hpp"

using namespace measure::testing;

namespace {

constexpr double ui = 625e-12;
constexpr double first = 1e-9;
constexpr double offset = 4e-3;

// A skewed pulse: nothing for 0.9 ns, a peak of 150 mV about 1.4 ns after the bit starts, a long tail
double pulse_shape(double time) {
    const double t = time - 0.9e-9;
    if (t <= 0) return 0;
    const double tau = 0.25e-9;
    return 0.15 * (t / (2 * tau)) * (t / (2 * tau)) * std::exp(2 - t / tau);
}

std::string symbols() {
    std::string text = "1" + std::string(15, '.');
    for (size_t k = 0; k < 160; ++k) text += measure::prbs7()[k % measure::prbs7_length] ? '1' : '0';
    return text;
}

// v(p) - v(n) is the offset plus the pulse of every symbol, sampled on an uneven grid of 2 to 4 ps
std::string fit_wave(const std::string& file, double scale) {
    const std::string text = symbols();
    std::vector<std::vector<double>> rows;
    double time = 0;
    for (int index = 0; time < first + text.size() * ui; ++index) {
        double value = offset;
        for (size_t k = 0; k < text.size(); ++k) {
            const int symbol = text[k] == '1' ? 1 : text[k] == '0' ? -1 : 0;
            value += scale * symbol * pulse_shape(time - first - k * ui);
        }
        rows.push_back({time, 0.6 + value / 2, 0.6 - value / 2});
        time += (2 + index % 3) * 1e-12;
    }
    return write_wave(file, {"time", "v(p)", "v(n)"}, rows);
}

std::vector<std::string> fit_args(const std::string& wave, const std::string& bits, const std::string& out) {
    return {"pulse-fit", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--bits", bits, "--ui", number(ui),
            "--first", number(first), "--step", number(ui / 64), "--span", "12", "--start", number(first + 16 * ui),
            "--stop", number(first + 170 * ui), "--out", out};
}

std::vector<double> read_values(const std::string& path) {
    std::ifstream in(path);
    std::vector<double> values;
    double value;
    while (in >> value) values.push_back(value);
    return values;
}

std::string transfer_wave(const std::string& file, double gain, double level) {
    std::vector<std::vector<double>> rows;
    for (int k = -100; k <= 100; ++k) {
        const double input = k * 0.005;
        rows.push_back({input, input, level + gain * 0.2 * std::tanh(input / 0.2)});
    }
    return write_wave(file, {"v-sweep", "pad", "stage1"}, rows);
}

// tanh(u) / u falls by 1 dB at this u
double one_db_point() {
    double low = 0.1, high = 2;
    const double target = std::pow(10.0, -1.0 / 20);
    for (int i = 0; i < 60; ++i) {
        const double middle = (low + high) / 2;
        (std::tanh(middle) / middle > target ? low : high) = middle;
    }
    return (low + high) / 2;
}

}  // namespace

MEASURE_TEST(pulse_fit_recovers_a_known_pulse) {
    const std::string out = write_text("pulse.txt", "");
    const auto outcome = run_tool(fit_args(fit_wave("fit.dat", 1.0), symbols(), out));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    const auto pulse = read_values(out);
    check.near(pulse.size(), 12 * 64, 0, "samples in the file");
    check.near(outcome.figure("samples"), 12 * 64, 0, "samples");
    for (size_t index : {0, 100, 144, 160, 200, 400}) {
        if (index >= pulse.size()) continue;
        check.near(pulse[index], pulse_shape(index * ui / 64), 1.5e-3, "pulse sample " + std::to_string(index));
    }
    check.near(outcome.figure("peak_mv"), 150, 1.5, "peak_mv");
    check.near(outcome.figure("peak_time_ps"), 1400, 10, "peak_time_ps");
    check.near(outcome.figure("offset_mv"), 4, 0.2, "offset_mv");
    check.expect(outcome.figure("residual_mv") < 1, "residual_mv is small");
}

MEASURE_TEST(pulse_fit_follows_scale_and_sign) {
    const std::string out = write_text("pulse_half.txt", "");
    const auto half = run_tool(fit_args(fit_wave("fit_half.dat", 0.5), symbols(), out));
    check.near(half.figure("peak_mv"), 75, 1, "half the pulse");

    const std::string swapped_out = write_text("pulse_swapped.txt", "");
    auto swapped_args = fit_args(fit_wave("fit_swapped.dat", 1.0), symbols(), swapped_out);
    swapped_args[4] = "v(n)";
    swapped_args[6] = "v(p)";
    const auto swapped = run_tool(swapped_args);
    const auto pulse = read_values(swapped_out);
    check.expect(swapped.status == 0, "swapped pair runs: " + swapped.err);
    check.expect(pulse.size() > 144 && pulse[144] < -0.14, "a swapped pair gives a negative pulse");
    check.expect(swapped.figure("peak_mv") < 20, "a swapped pair has no 150 mV peak");
}

MEASURE_TEST(pulse_fit_refuses_bad_input) {
    const std::string wave = fit_wave("fit_bad.dat", 1.0);
    const std::string out = write_text("pulse_bad.txt", "");
    std::string garbled = symbols();
    garbled[40] = '2';
    expect_failure(check, run_tool(fit_args(wave, garbled, out)), "a symbol that is not 1, 0 or .");
    expect_failure(check, run_tool(fit_args(wave, symbols().substr(0, 100), out)), "a window past the symbols");
    expect_failure(check, run_tool(fit_args(wave, std::string(200, '1'), out)), "symbols that never change");
    auto uneven = fit_args(wave, symbols(), out);
    uneven[14] = number(ui / 63.5);
    expect_failure(check, run_tool(uneven), "a step that does not divide ui");
    auto outside = fit_args(wave, symbols(), out);
    outside[20] = number(first + 400 * ui);
    expect_failure(check, run_tool(outside), "a window outside the waveform");
    auto missing = fit_args(wave, symbols(), out);
    missing[6] = "v(q)";
    expect_failure(check, run_tool(missing), "a missing column");
}

MEASURE_TEST(compression_of_a_tanh_stage) {
    const double expected = 2 * 0.2 * one_db_point() * 1000;
    const auto args = [](const std::string& wave) {
        return std::vector<std::string>{"compression", "--wave", wave, "--input", "pad", "--output", "stage1"};
    };
    const auto outcome = run_tool(args(transfer_wave("tanh.dat", 2.0, 0.3)));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("compression_input_mvppd"), expected, 0.01 * expected, "compression_input_mvppd");
    check.near(outcome.figure("small_signal_gain"), 2.0, 0.01, "small_signal_gain");

    const auto inverted = run_tool(args(transfer_wave("tanh_inverted.dat", -0.5, -0.1)));
    check.near(inverted.figure("compression_input_mvppd"), expected, 0.01 * expected, "inverting stage");
    check.near(inverted.figure("small_signal_gain"), -0.5, 0.005, "inverting small_signal_gain");

    const auto two_db = run_tool({"compression", "--wave", transfer_wave("tanh_2db.dat", 1.0, 0), "--input", "pad",
                                  "--output", "stage1", "--db", "2"});
    check.expect(two_db.figure("compression_input_mvppd") > 1.3 * expected, "2 dB lies further out");
}

MEASURE_TEST(compression_refuses_bad_input) {
    std::vector<std::vector<double>> linear, positive;
    for (int k = -20; k <= 20; ++k) {
        linear.push_back({k * 0.01, k * 0.01, 3 * k * 0.01});
        positive.push_back({k * 0.01 + 0.5, k * 0.01 + 0.5, std::tanh(k * 0.01 + 0.5)});
    }
    const auto args = [](const std::string& wave) {
        return std::vector<std::string>{"compression", "--wave", wave, "--input", "pad", "--output", "stage1"};
    };
    expect_failure(check, run_tool(args(write_wave("linear.dat", {"v-sweep", "pad", "stage1"}, linear))),
                   "a stage that never compresses");
    expect_failure(check, run_tool(args(write_wave("positive.dat", {"v-sweep", "pad", "stage1"}, positive))),
                   "an input that does not span zero");
    expect_failure(check, run_tool(args(write_text("garbled.dat", " v-sweep pad stage1\n 0 0 x\n"))),
                   "a garbled cell");
}
