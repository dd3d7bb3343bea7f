#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

#include "check.hpp"
#include "signals.hpp"

using namespace measure::testing;

namespace {

std::string energy_wave() {
    return write_wave("energy.dat", {"time", "i(vdd)", "i(vddio)"},
                      {{0, -2e-3, -1e-3}, {5e-9, -2e-3, -1e-3}, {10e-9, -2e-3, -3e-3}});
}

std::vector<std::vector<double>> impedance_rows(double low, double high) {
    std::vector<std::vector<double>> rows;
    for (double frequency : {1e6, 1e7, 1e8, 5e8, 8e8, 1e9}) {
        double resistance = 100;
        if (frequency == 1e6) resistance = low;
        if (frequency == 5e8) resistance = high;
        if (frequency == 1e9) resistance = 10;
        rows.push_back({frequency, resistance, 0});
    }
    return rows;
}

std::vector<std::string> return_loss_args(const std::string& wave) {
    return {"return-loss", "--wave", wave, "--impedance", "v(pad)", "--z0", "100", "--fmax", "800e6"};
}

std::string parabola_wave(const std::string& file) {
    std::vector<std::vector<double>> rows;
    for (int k = 0; k <= 40; ++k) {
        const double time = (10 * k + 3 * (k % 3)) * 1e-12;
        double value = 0.3 - 0.3 * std::pow((time - 123.4e-12) / 200e-12, 2);
        if (k == 35) value = 0.5;
        rows.push_back({time, value, -value});
    }
    return write_wave(file, {"time", "v(p)", "v(n)"}, rows);
}

double ramp(double time, double edge) { return std::clamp(time / edge + 0.5, 0.0, 1.0); }

// Clocks with 50 ps edges on a 5 ps grid. v(ck) rises at 1.25 ns * n + rise_at(n) and stays high for
// half a period, v(ref) is high from 100 ps to 200 ps of every period.
template <typename Rise>
std::string clock_wave(const std::string& file, Rise rise_at) {
    const double period = 1250e-12, edge = 50e-12;
    std::vector<std::vector<double>> rows;
    for (int step = 0; step <= 5400; ++step) {
        const double time = step * 5e-12;
        double clock = 0, reference = 0;
        for (int n = 0; n < 20; ++n) {
            const double rise = n * period + rise_at(n);
            clock += ramp(time - rise, edge) - ramp(time - rise - period / 2, edge);
            reference += ramp(time - n * period - 100e-12, edge) - ramp(time - n * period - 200e-12, edge);
        }
        rows.push_back({time, 1.8 * clock, 1.8 * reference});
    }
    return write_wave(file, {"time", "v(ck)", "v(ref)"}, rows);
}

std::vector<std::string> phase_args(const std::string& wave, const std::string& edge) {
    return {"phase", "--wave", wave, "--signal", "v(ck)", "--threshold", "0.9", "--edge", edge,
            "--period", "1250e-12", "--start", "0", "--stop", "26e-9"};
}

}  // namespace

MEASURE_TEST(energy_of_two_supplies) {
    const auto outcome = run_tool({"energy", "--wave", energy_wave(), "--current", "i(vdd),i(vddio)", "--vdd", "1.8",
                                   "--start", "2e-9", "--stop", "8e-9", "--ui", "625e-12"});
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("energy_pj_per_bit"), 1.8 * 19.8 / 9.6, 1e-9, "energy_pj_per_bit");
    check.near(outcome.figure("supply_current_ma"), 3.3, 1e-9, "supply_current_ma");
}

MEASURE_TEST(energy_sign_follows_the_current) {
    const std::string wave = write_wave("energy_sign.dat", {"time", "i(vdd)"}, {{0, 2e-3}, {10e-9, 2e-3}});
    const auto outcome = run_tool({"energy", "--wave", wave, "--current", "i(vdd)", "--vdd", "1.8", "--start", "0",
                                   "--stop", "10e-9", "--ui", "625e-12"});
    check.near(outcome.figure("energy_pj_per_bit"), -2.25, 1e-9, "energy_pj_per_bit of a sinking supply");
    check.near(outcome.figure("supply_current_ma"), -2, 1e-9, "supply_current_ma of a sinking supply");
}

MEASURE_TEST(energy_window_inside_the_waveform) {
    expect_failure(check,
                   run_tool({"energy", "--wave", energy_wave(), "--current", "i(vdd)", "--vdd", "1.8", "--start",
                             "2e-9", "--stop", "12e-9", "--ui", "625e-12"}),
                   "window past the end");
    expect_failure(check,
                   run_tool({"energy", "--wave", energy_wave(), "--current", "i(vdd)", "--vdd", "1.8", "--start",
                             "2e-9", "--stop", "8e-9", "--ui", "0"}),
                   "zero UI");
}

MEASURE_TEST(return_loss_worst_at_the_low_end) {
    const std::string wave = write_wave("rl_low.dat", {"frequency", "v(pad)", "v(pad)"}, impedance_rows(50, 150));
    const auto outcome = run_tool(return_loss_args(wave));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("return_loss_db"), 20 * std::log10(3.0), 1e-6, "return_loss_db");
    check.near(outcome.figure("return_loss_freq_hz"), 1e6, 1e-3, "return_loss_freq_hz");
}

MEASURE_TEST(return_loss_worst_at_the_high_end) {
    const std::string wave = write_wave("rl_high.dat", {"frequency", "v(pad)", "v(pad)"}, impedance_rows(150, 50));
    const auto outcome = run_tool(return_loss_args(wave));
    check.near(outcome.figure("return_loss_db"), 20 * std::log10(3.0), 1e-6, "return_loss_db");
    check.near(outcome.figure("return_loss_freq_hz"), 5e8, 1e-3, "return_loss_freq_hz");
}

MEASURE_TEST(return_loss_reads_the_imaginary_part) {
    auto rows = impedance_rows(100, 100);
    rows[2][2] = 100;
    const auto outcome = run_tool(return_loss_args(write_wave("rl_reactive.dat", {"frequency", "v(pad)", "v(pad)"}, rows)));
    // |Z - Z0| / |Z + Z0| = 100 / |200 + 100j| for Z = 100 + 100j
    check.near(outcome.figure("return_loss_db"), 20 * std::log10(std::sqrt(5.0)), 1e-6, "return_loss_db");
    check.near(outcome.figure("return_loss_freq_hz"), 1e8, 1e-3, "return_loss_freq_hz");
}

MEASURE_TEST(return_loss_needs_a_complex_column) {
    const std::string wave = write_wave("rl_real.dat", {"frequency", "v(pad)"}, {{1e6, 50}, {1e7, 60}});
    expect_failure(check, run_tool(return_loss_args(wave)), "a real column");
    const std::string timed = write_wave("rl_time.dat", {"time", "v(pad)", "v(pad)"}, {{0, 50, 0}, {1e-9, 60, 0}});
    expect_failure(check, run_tool(return_loss_args(timed)), "a time scale");
    auto above = impedance_rows(50, 150);
    for (auto& row : above) row[0] *= 1e4;
    expect_failure(check, run_tool(return_loss_args(write_wave("rl_above.dat", {"frequency", "v(pad)", "v(pad)"}, above))),
                   "every frequency above fmax");
}

MEASURE_TEST(pulse_peak_between_samples) {
    const std::string wave = parabola_wave("pulse.dat");
    const auto outcome = run_tool({"pulse", "--wave", wave, "--pos", "v(p)", "--start", "0", "--stop", "300e-12"});
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("peak_time_ps"), 123.4, 1e-6, "peak_time_ps");
    check.near(outcome.figure("peak_mv"), 300, 1e-6, "peak_mv");
    const auto both = run_tool({"pulse", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--start", "0", "--stop",
                                "300e-12"});
    check.near(both.figure("peak_mv"), 600, 1e-6, "differential peak_mv");
    const auto wide = run_tool({"pulse", "--wave", wave, "--pos", "v(p)", "--start", "200e-12", "--stop", "400e-12"});
    check.near(wide.figure("peak_time_ps"), 351.5, 8.5, "peak_time_ps of the later, higher peak");
    check.expect(wide.figure("peak_mv") >= 500, "peak_mv of the later, higher peak");
}

MEASURE_TEST(phase_of_rising_and_falling_edges) {
    const std::string wave = clock_wave("phase.dat", [](int) { return 500e-12; });
    const auto rise = run_tool(phase_args(wave, "rise"));
    check.expect(rise.status == 0, "runs: " + rise.err);
    check.near(rise.figure("phase_ps"), 500, 1e-6, "rising phase_ps");
    check.near(rise.figure("crossings"), 20, 0, "crossings");
    check.near(rise.figure("phase_spread_ps"), 0, 1e-6, "phase_spread_ps");
    check.near(run_tool(phase_args(wave, "fall")).figure("phase_ps"), 1125, 1e-6, "falling phase_ps");
    auto args = phase_args(wave, "rise");
    args.insert(args.end(), {"--reference", "v(ref)"});
    check.near(run_tool(args).figure("phase_ps"), 400, 1e-6, "phase_ps against the reference");
}

MEASURE_TEST(phase_mean_wraps_around_the_period) {
    const std::string wave = clock_wave("phase_wrap.dat", [](int n) { return n % 2 ? 1260e-12 : 1220e-12; });
    const auto outcome = run_tool(phase_args(wave, "rise"));
    check.near(outcome.figure("phase_ps"), 1240, 1e-3, "phase_ps");
    check.near(outcome.figure("phase_spread_ps"), 20, 1e-3, "phase_spread_ps");
}

MEASURE_TEST(phase_spread_worst_first_and_last) {
    for (int late : {0, 19}) {
        const std::string wave = clock_wave("phase_spread.dat", [late](int n) { return n == late ? 520e-12 : 500e-12; });
        const auto outcome = run_tool(phase_args(wave, "rise"));
        const std::string where = " with crossing " + std::to_string(late) + " late";
        check.near(outcome.figure("phase_ps"), 501, 0.01, "phase_ps" + where);
        check.near(outcome.figure("phase_spread_ps"), 19, 0.01, "phase_spread_ps" + where);
    }
}

MEASURE_TEST(mean_of_a_ramp) {
    std::vector<std::vector<double>> rows;
    for (int k = 0; k <= 10; ++k) rows.push_back({k * 1e-9, k * 1.0, k * 0.5});
    const std::string wave = write_wave("mean.dat", {"time", "v(p)", "v(n)"}, rows);
    const auto outcome = run_tool({"mean", "--wave", wave, "--pos", "v(p)", "--start", "2.5e-9", "--stop", "4.5e-9"});
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("mean_mv"), 3500, 1e-6, "mean_mv");
    check.near(outcome.figure("min_mv"), 2500, 1e-6, "min_mv");
    check.near(outcome.figure("max_mv"), 4500, 1e-6, "max_mv");
    const auto both = run_tool({"mean", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--start", "2.5e-9", "--stop",
                                "4.5e-9"});
    check.near(both.figure("mean_mv"), 1750, 1e-6, "differential mean_mv");
}

MEASURE_TEST(mean_extremes_first_and_last) {
    for (int spike : {3, 7}) {
        std::vector<std::vector<double>> rows;
        for (int k = 0; k <= 10; ++k) rows.push_back({k * 1e-9, k == spike ? 2.0 : (k == 10 - spike ? -1.0 : 0.5)});
        const std::string wave = write_wave("mean_spike.dat", {"time", "v(p)"}, rows);
        const auto outcome = run_tool({"mean", "--wave", wave, "--pos", "v(p)", "--start", "1e-9", "--stop", "9e-9"});
        const std::string where = " with the spike at " + std::to_string(spike) + " ns";
        check.near(outcome.figure("max_mv"), 2000, 1e-6, "max_mv" + where);
        check.near(outcome.figure("min_mv"), -1000, 1e-6, "min_mv" + where);
        check.near(outcome.figure("mean_mv"), 500, 1e-6, "mean_mv" + where);
    }
}

MEASURE_TEST(crossover_of_a_single_pole_loop) {
    std::vector<std::vector<double>> complex_rows, real_rows;
    for (int step = 0; step <= 280; ++step) {
        const double frequency = 100 * std::pow(10.0, step / 40.0);
        const std::complex<double> gain = 1000.0 / std::complex<double>(1, frequency / 1e3);
        complex_rows.push_back({frequency, gain.real(), gain.imag()});
        real_rows.push_back({frequency, -std::abs(gain)});
    }
    const double expected = 1e3 * std::sqrt(1000.0 * 1000.0 - 1);
    const std::string wave = write_wave("crossover.dat", {"frequency", "loop_gain", "loop_gain"}, complex_rows);
    const auto outcome = run_tool({"crossover", "--wave", wave, "--signal", "loop_gain", "--level", "1"});
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("crossover_hz"), expected, 1e-3 * expected, "crossover_hz of a complex column");
    const auto at_ten = run_tool({"crossover", "--wave", wave, "--signal", "loop_gain", "--level", "10"});
    check.near(at_ten.figure("crossover_hz"), 1e5, 100, "crossover_hz at a level of 10");
    const std::string magnitude = write_wave("crossover_real.dat", {"frequency", "loop_gain"}, real_rows);
    check.near(run_tool({"crossover", "--wave", magnitude, "--signal", "loop_gain", "--level", "1"}).figure("crossover_hz"),
               expected, 1e-3 * expected, "crossover_hz of a real column");
}

MEASURE_TEST(crossover_takes_the_falling_crossing) {
    const std::string wave = write_wave("crossover_band.dat", {"frequency", "gain"},
                                        {{1e3, 0.5}, {1e4, 2}, {1e5, 4}, {1e6, 2}, {1e7, 0.5}});
    const auto outcome = run_tool({"crossover", "--wave", wave, "--signal", "gain", "--level", "1"});
    check.near(outcome.figure("crossover_hz"), 1e6 * std::sqrt(10.0), 1, "crossover_hz");
    expect_failure(check, run_tool({"crossover", "--wave", wave, "--signal", "gain", "--level", "0.1"}),
                   "a level never reached");
    const std::string timed = write_wave("crossover_time.dat", {"time", "gain"}, {{0, 2}, {1e-9, 0.5}});
    expect_failure(check, run_tool({"crossover", "--wave", timed, "--signal", "gain", "--level", "1"}), "a time scale");
}
