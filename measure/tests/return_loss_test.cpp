#include <cmath>
#include <complex>
#include <string>

#include "check.hpp"

using namespace measure::testing;

namespace {

const double pi = std::acos(-1.0);

// The pad bench's grid: 10 MHz to 1 GHz in 10 MHz steps
template <typename Impedance>
std::string impedance_wave(const std::string& file, Impedance impedance) {
    std::vector<std::vector<double>> rows;
    for (int step = 1; step <= 100; ++step) {
        const double frequency = step * 10e6;
        const std::complex<double> z = impedance(frequency);
        rows.push_back({frequency, z.real(), z.imag()});
    }
    return write_wave(file, {"frequency", "zdiff", "zdiff"}, rows);
}

std::vector<std::string> args(const std::string& wave, const std::string& z0, const std::string& fmax) {
    return {"return-loss", "--wave", wave, "--impedance", "zdiff", "--z0", z0, "--fmax", fmax};
}

double resistor_loss_db(double resistance, double z0) {
    return 20 * std::log10(std::abs((resistance + z0) / (resistance - z0)));
}

// 100 ohm differential with 1 pF across it, seen from a 100 ohm reference
std::complex<double> shunted(double frequency) {
    return 100.0 / std::complex<double>(1, 2 * pi * frequency * 100 * 1e-12);
}

double shunted_loss_db(double frequency) {
    const double x = 2 * pi * frequency * 100 * 1e-12;
    return -20 * std::log10(x / std::sqrt(4 + x * x));
}

}  // namespace

MEASURE_TEST(return_loss_of_a_nearly_matched_load) {
    for (double resistance : {100.01, 99.99}) {
        const auto wave = impedance_wave("rl_matched.dat", [&](double) { return std::complex<double>(resistance); });
        const auto outcome = run_tool(args(wave, "100", "800e6"));
        check.expect(outcome.status == 0, "runs: " + outcome.err);
        check.near(outcome.figure("return_loss_db"), resistor_loss_db(resistance, 100), 1e-5,
                   "return_loss_db of " + number(resistance) + " ohm");
        check.expect(outcome.figure("return_loss_db") > 80, "a near match reads above 80 dB");
    }
}

MEASURE_TEST(return_loss_of_plain_resistors) {
    for (double resistance : {25.0, 75.0, 133.0, 400.0}) {
        const auto wave = impedance_wave("rl_resistor.dat", [&](double) { return std::complex<double>(resistance); });
        const auto outcome = run_tool(args(wave, "100", "800e6"));
        check.expect(outcome.status == 0, "runs: " + outcome.err);
        check.near(outcome.figure("return_loss_db"), resistor_loss_db(resistance, 100), 1e-6,
                   "return_loss_db of " + number(resistance) + " ohm");
    }
    const auto wave = impedance_wave("rl_resistor50.dat", [](double) { return std::complex<double>(75); });
    check.near(run_tool(args(wave, "50", "800e6")).figure("return_loss_db"), 20 * std::log10(5.0), 1e-6,
               "return_loss_db of 75 ohm against 50 ohm");
}

MEASURE_TEST(return_loss_of_a_shunt_capacitance) {
    const auto wave = impedance_wave("rl_shunt.dat", shunted);
    const auto band = run_tool(args(wave, "100", "800e6"));
    check.expect(band.status == 0, "runs: " + band.err);
    check.near(band.figure("return_loss_db"), shunted_loss_db(800e6), 1e-6, "return_loss_db up to 800 MHz");
    check.near(band.figure("return_loss_freq_hz"), 800e6, 1e-3, "return_loss_freq_hz up to 800 MHz");
    check.expect(band.figure("return_loss_db") > 12 && band.figure("return_loss_db") < 12.5, "1 pF sits just above 12 dB");

    const auto lower = run_tool(args(wave, "100", "405e6"));
    check.near(lower.figure("return_loss_db"), shunted_loss_db(400e6), 1e-6, "return_loss_db up to 405 MHz");
    check.near(lower.figure("return_loss_freq_hz"), 400e6, 1e-3, "return_loss_freq_hz up to 405 MHz");
}

MEASURE_TEST(return_loss_refuses_an_unknown_column) {
    const auto wave = impedance_wave("rl_column.dat", shunted);
    auto wrong = args(wave, "100", "800e6");
    wrong[4] = "v(pad_p)";
    expect_failure(check, run_tool(wrong), "a column that is not in the file");
    expect_failure(check, run_tool(args(wave, "0", "800e6")), "a zero reference impedance");
    expect_failure(check, run_tool(args(wave, "100", "5e6")), "fmax below the first frequency");
}
