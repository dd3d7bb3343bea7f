#include <cmath>

#include "analog.hpp"
#include "check.hpp"

using namespace model;
using namespace model::testing;

namespace {
constexpr double T = 1.25e-9;
constexpr double STEP = T / 64;
}  // namespace

MODEL_TEST(control_words) {
    check.expect(sign_magnitude(0b10011, 4) == -3, "trim 1,0011 is -3");
    check.expect(sign_magnitude(0b00011, 4) == 3, "trim 0,0011 is +3");
    check.expect(sign_magnitude(0b111111, 5) == -31, "DAC 1,11111 is -31");
    check.expect(to_sign_magnitude(-5, 4) == 0b10101, "-5 as a trim");
    check.expect(to_sign_magnitude(7, 5) == 0b000111, "+7 as a DAC code");
    check.expect(gray_to_binary(0b100000) == 63, "Gray 100000 is 63");
    check.expect(binary_to_gray(32) == 0b110000, "32 in Gray code");
    for (unsigned code = 0; code < 64; ++code) {
        check.expect(gray_to_binary(binary_to_gray(code)) == static_cast<int>(code), "Gray round trip");
        unsigned next = binary_to_gray((code + 1) % 64) ^ binary_to_gray(code);
        check.expect((next & (next - 1)) == 0, "one Gray bit a step, wrap included");
    }
}

MODEL_TEST(prbs7_matches_the_bench) {
    // benches/prbs7_pwl.py, prbs7(30)
    const char* bench = "111111100000010000011000010100";
    Prbs7 prbs;
    std::string bits;
    for (int i = 0; i < 30; ++i) bits += prbs.next() ? '1' : '0';
    check.expect(bits == bench, "first 30 bits " + bits);
    Prbs7 again;
    std::string first, second;
    for (int i = 0; i < 127; ++i) first += again.next() ? '1' : '0';
    for (int i = 0; i < 127; ++i) second += again.next() ? '1' : '0';
    check.expect(first == second, "period of 127 bits");
}

MODEL_TEST(curve_interpolates_and_clamps) {
    Curve clamped({0, 1, 2}, {0, 10, 30}, false);
    check.near(clamped(0.5), 5, 1e-12, "between points");
    check.near(clamped(1.5), 20, 1e-12, "second segment");
    check.near(clamped(-1), 0, 1e-12, "clamped low");
    check.near(clamped(3), 30, 1e-12, "clamped high");
    Curve extended({0, 1, 2}, {0, 10, 30}, true);
    check.near(extended(3), 50, 1e-12, "extrapolated high");
    check.near(extended(-1), -10, 1e-12, "extrapolated low");
}

MODEL_TEST(front_end_pulse_and_gain) {
    Parameters p = read_parameters(parameter_file());
    FrontEnd front(p);
    double step = p.pulse_step;
    check.near(front.pulse(p.pulse_start + step), 0.05, 1e-12, "second sample");
    check.near(front.pulse(p.pulse_start + 1.5 * step), 0.075, 1e-12, "between samples");
    double slope = 0;
    front.pulse(p.pulse_start + 9.5 * step, &slope);
    check.near(slope, -0.05 / step, 1e-3 / step, "slope on the falling side");
    check.near(front.pulse(p.pulse_start - step), 0, 0, "before the pulse");
    check.near(front.pulse(p.pulse_start + 20 * step), 0, 0, "after the pulse");

    check.near(front.gain_db(0.9), 3, 1e-12, "gain at 0.9 V");
    check.near(front.gain(0.9), std::pow(10, 3.0 / 20), 1e-9, "linear gain at 0.9 V");
    check.near(front.pulse_scale(0.9), 1, 1e-12, "scale at pulse_vctrl");
    check.near(front.pulse_scale(1.1), std::pow(10, 4.5 / 20), 1e-9, "scale 4.5 dB up");
    check.near(front.pulse_scale(0.7), std::pow(10, -4.5 / 20), 1e-9, "scale 4.5 dB down");
}

MODEL_TEST(offsets_add_with_their_signs) {
    Parameters p = read_parameters(parameter_file());
    FrontEnd front(p);
    double gain = front.gain(0.9);
    check.near(front.chain_offset(0, 0.9), 0.010 * gain, 1e-12, "chain offset through the VGA");
    check.near(front.chain_offset(-10, 0.9), 0, 1e-12, "DAC code -10 cancels 10 mV");
    check.near(front.chain_offset(5, 0.9), 0.015 * gain, 1e-12, "a positive DAC code adds");
    check.near(front.chain_offset(-10, 1.3), 0, 1e-12, "cancelled at every gain");
    check.near(front.slicer_offset(D0, 0), 0.003, 1e-12, "d0");
    check.near(front.slicer_offset(D1, 2), -0.003 + 0.008, 1e-12, "d1 with trim +2");
    check.near(front.slicer_offset(E0, -1), 0.001 - 0.004, 1e-12, "e0 with trim -1");
    check.near(front.slicer_offset(E1, 15), -0.001 + 0.060, 1e-12, "e1 with trim +15");
}

MODEL_TEST(clock_phases_and_steps) {
    Parameters p = read_parameters(parameter_file());
    ClockPath clocks(p);
    check.near(clocks.phase(D0, 47), 100e-12 + 47 * STEP, 1e-15, "ck0 at code 47");
    check.near(clocks.phase(D0, 63), 100e-12 + 63 * STEP - T, 1e-15, "ck0 at code 63, wrapped");
    check.near(clocks.after_d0(E0, 60), T / 4, 1e-15, "ck90 a quarter period behind ck0");
    check.near(clocks.after_d0(D1, 60), T / 2, 1e-15, "ck180 half a period behind");
    check.near(clocks.after_d0(E1, 3), 3 * T / 4, 1e-15, "ck270 three quarters behind");
    check.near(clocks.step(10, 12), 2 * STEP, 1e-15, "two codes later");
    check.near(clocks.step(12, 10), -2 * STEP, 1e-15, "two codes earlier");
    check.near(clocks.step(63, 0), STEP, 1e-15, "63 to 0 is one step later");
    check.near(clocks.step(0, 63), -STEP, 1e-15, "0 to 63 is one step earlier");
    check.near(clocks.clock_i_crossing(), 30e-12, 1e-15, "bench clock I crossing");
}

MODEL_TEST(gain_loop_integrates) {
    Parameters p = read_parameters(parameter_file());
    GainLoop loop(p);
    check.near(loop.rect_error(0.4), 0, 1e-12, "rect - ref at the target swing");
    check.near(loop.rect_error(0.2), -0.05, 1e-12, "below the target");
    check.near(loop.rect_error(1.0), 0.15, 1e-12, "extrapolated above the table");
    check.near(loop.ota_current(-0.005), 1e-7, 1e-15, "OTA near zero");
    check.near(loop.ota_current(-1), 4e-6, 1e-15, "OTA saturated");

    // 1.889 uA for 1 ns on 1 pF
    loop.force(0.9, 0.2);
    loop.step(0.2, false, 1e-9);
    check.near(loop.vctrl(), 0.9 + (0.2e-6 + 0.04 / 0.09 * 3.8e-6) * 1e-9 / 1e-12, 1e-9, "one step below the target");
    loop.force(0.9, 0.6);
    loop.step(0.6, false, 1e-9);
    check.expect(loop.vctrl() < 0.9, "a swing above the target lowers vctrl");
    loop.force(0.9, 0.2);
    loop.step(0.2, true, 1e-6);
    check.near(loop.vctrl(), 0.9, 0, "hold freezes vctrl");

    loop.force(1.3, 0);
    for (int i = 0; i < 100; ++i) loop.step(0, false, 1e-8);
    check.near(loop.vctrl(), 1.3, 0, "held at the top of the range");
    loop.force(0.5, 0.8);
    for (int i = 0; i < 100; ++i) loop.step(0.8, false, 1e-8);
    check.near(loop.vctrl(), 0.5, 0, "held at the bottom of the range");

    loop.force(0.9, 0.4);
    loop.step(0.8, true, p.rect_tau);
    check.near(loop.rect(), 0.1 * (1 - std::exp(-1.0)), 1e-9, "rectifier after one time constant");
}
