#include <string>

#include "check.hpp"
#include "signals.hpp"

using namespace measure::testing;

namespace {

std::string seconds(double value) { return number(value); }

std::vector<std::string> eye_args(const std::string& wave, double instant, double start, double stop) {
    return {"eye", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--ui", seconds(ui),
            "--instant", seconds(instant), "--start", seconds(start), "--stop", seconds(stop)};
}

struct Levels {
    std::vector<double> values;
    double mean_one = 0, mean_zero = 0;
};

// Levels of a PRBS7 stream with one level in the window replaced
Levels changed_levels(size_t index, double level) {
    const auto bits = prbs_stream(3, 200);
    Levels levels{levels_of(bits, 0.2)};
    levels.values[index] = level;
    double ones = 0, zeros = 0;
    size_t one_count = 0;
    for (size_t k = 5; k < 195; ++k) {
        (bits[k] ? ones : zeros) += levels.values[k];
        one_count += bits[k];
    }
    levels.mean_one = ones / one_count;
    levels.mean_zero = zeros / (190 - one_count);
    return levels;
}

size_t first_bit(size_t k, bool value) {
    const auto bits = prbs_stream(3, 200);
    while (bits[k] != value) ++k;
    return k;
}

size_t last_bit(size_t k, bool value) {
    const auto bits = prbs_stream(3, 200);
    while (bits[k] != value) --k;
    return k;
}

}  // namespace

MEASURE_TEST(eye_open_at_the_centre) {
    const std::string wave = centre_wave("eye_centre.dat", levels_of(prbs_stream(3, 200), 0.2));
    const auto outcome = run_tool(eye_args(wave, 0.5 * ui, 5 * ui, 195 * ui));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("eye_height_mv"), 400, 1e-6, "eye_height_mv");
    check.near(outcome.figure("eye_amplitude_mv"), 400, 1e-6, "eye_amplitude_mv");
    check.near(outcome.figure("eye_centre_ps"), 0, 1e-6, "eye_centre_ps");
    check.near(outcome.figure("samples"), 190, 0, "samples");
}

MEASURE_TEST(eye_uses_whole_bits_inside_the_window) {
    const std::string wave = centre_wave("eye_partial.dat", levels_of(prbs_stream(3, 200), 0.2));
    const auto outcome = run_tool(eye_args(wave, 0.5 * ui, 5.2 * ui, 194.9 * ui));
    check.near(outcome.figure("samples"), 188, 0, "samples from bit 6 to bit 193");
}

MEASURE_TEST(eye_instant_late_and_early) {
    const std::string wave = centre_wave("eye_offset.dat", levels_of(prbs_stream(3, 200), 0.2));
    // Four steps of the 1/64 UI search grid
    for (double shift : {ui / 16, -ui / 16}) {
        const auto outcome = run_tool(eye_args(wave, 0.5 * ui + shift + 100 * ui, 5 * ui, 195 * ui));
        const std::string where = shift > 0 ? " for a late instant" : " for an early instant";
        check.near(outcome.figure("eye_height_mv"), 350, 1e-6, "eye_height_mv" + where);
        check.near(outcome.figure("eye_centre_ps"), shift * 1e12, 1e-6, "eye_centre_ps" + where);
        check.near(outcome.figure("eye_amplitude_mv"), 400, 1e-6, "eye_amplitude_mv" + where);
    }
}

MEASURE_TEST(eye_heights_at_offsets_in_order) {
    const std::string wave = centre_wave("eye_offsets.dat", levels_of(prbs_stream(3, 200), 0.2));
    auto args = eye_args(wave, 0.5 * ui, 5 * ui, 195 * ui);
    args.insert(args.end(), {"--offsets", "-0.1,0.05,0"});
    const auto outcome = run_tool(args);
    check.near(outcome.figure("eye_height_mv_at_0"), 320, 1e-6, "height 0.1 UI early");
    check.near(outcome.figure("eye_height_mv_at_1"), 360, 1e-6, "height 0.05 UI late");
    check.near(outcome.figure("eye_height_mv_at_2"), 400, 1e-6, "height at the instant");
    check.expect(!outcome.has("eye_height_mv_at_3"), "one figure per offset");
}

MEASURE_TEST(eye_worst_one_first_and_last) {
    for (size_t index : {first_bit(5, true), last_bit(194, true)}) {
        const auto levels = changed_levels(index, 0.15);
        const auto outcome = run_tool(eye_args(centre_wave("eye_low_one.dat", levels.values), 0.5 * ui, 5 * ui, 195 * ui));
        const std::string where = " with bit " + std::to_string(index) + " low";
        check.near(outcome.figure("eye_height_mv"), 350, 1e-6, "eye_height_mv" + where);
        check.near(outcome.figure("eye_amplitude_mv"), 1e3 * (levels.mean_one - levels.mean_zero), 1e-6,
                   "eye_amplitude_mv" + where);
        check.near(outcome.figure("eye_centre_ps"), 0, 1e-6, "eye_centre_ps" + where);
    }
}

MEASURE_TEST(eye_worst_zero_first_and_last) {
    for (size_t index : {first_bit(5, false), last_bit(194, false)}) {
        const auto levels = changed_levels(index, -0.12);
        const auto outcome = run_tool(eye_args(centre_wave("eye_high_zero.dat", levels.values), 0.5 * ui, 5 * ui, 195 * ui));
        const std::string where = " with bit " + std::to_string(index) + " high";
        check.near(outcome.figure("eye_height_mv"), 320, 1e-6, "eye_height_mv" + where);
        check.near(outcome.figure("eye_amplitude_mv"), 1e3 * (levels.mean_one - levels.mean_zero), 1e-6,
                   "eye_amplitude_mv" + where);
    }
}

MEASURE_TEST(eye_swapped_inputs_close_the_eye) {
    const std::string wave = centre_wave("eye_swapped.dat", levels_of(prbs_stream(3, 200), 0.2));
    auto args = eye_args(wave, 0.5 * ui, 5 * ui, 195 * ui);
    args[4] = "v(n)";
    args[6] = "v(p)";
    const auto outcome = run_tool(args);
    check.expect(outcome.status == 0, "runs");
    check.near(outcome.figure("eye_height_mv"), -400, 1e-6, "eye_height_mv with pos and neg swapped");
}

MEASURE_TEST(eye_needs_enough_bits_inside_the_waveform) {
    const std::string wave = centre_wave("eye_short.dat", levels_of(prbs_stream(3, 200), 0.2));
    expect_failure(check, run_tool(eye_args(wave, 0.5 * ui, 5 * ui, 15 * ui)), "ten bits");
    expect_failure(check, run_tool(eye_args(wave, 0.5 * ui, 5 * ui, 400 * ui)), "window past the end");
    expect_failure(check, run_tool(eye_args(wave, 0.5 * ui, 100 * ui, 50 * ui)), "window backwards");
}

MEASURE_TEST(margin_centred_instant) {
    const auto bits = prbs_stream(0, 150);
    const std::string wave = boundary_wave("margin_centre.dat", levels_of(bits, 0.2), std::vector<double>(149, 0));
    const auto outcome = run_tool({"margin", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--ui", seconds(ui),
                                   "--instant", seconds(0.5 * ui), "--start", seconds(10 * ui), "--stop",
                                   seconds(140 * ui)});
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("sampling_margin_ps"), 312.5, 1e-6, "sampling_margin_ps");
    check.near(outcome.figure("margin_left_ps"), 312.5, 1e-6, "margin_left_ps");
    check.near(outcome.figure("margin_right_ps"), 312.5, 1e-6, "margin_right_ps");
}

MEASURE_TEST(margin_late_instant) {
    const auto bits = prbs_stream(0, 150);
    const std::string wave = boundary_wave("margin_late.dat", levels_of(bits, 0.2), std::vector<double>(149, 0));
    const auto outcome = run_tool({"margin", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--ui", seconds(ui),
                                   "--instant", seconds(0.5 * ui + 40e-12), "--start", seconds(10 * ui), "--stop",
                                   seconds(140 * ui)});
    check.near(outcome.figure("sampling_margin_ps"), 272.5, 1e-6, "sampling_margin_ps");
    check.near(outcome.figure("margin_left_ps"), 352.5, 1e-6, "margin_left_ps");
    check.near(outcome.figure("margin_right_ps"), 272.5, 1e-6, "margin_right_ps");
}

MEASURE_TEST(margin_worst_crossing_first_and_last) {
    const auto bits = prbs_stream(0, 150);
    size_t first = 12, last = 135;
    while (bits[first] == bits[first + 1]) ++first;
    while (bits[last] == bits[last + 1]) --last;
    for (size_t boundary : {first, last}) {
        for (double shift : {30e-12, -30e-12}) {
            std::vector<double> shifts(149, 0);
            shifts[boundary] = shift;
            const std::string wave = boundary_wave("margin_shift.dat", levels_of(bits, 0.2), shifts);
            const auto outcome = run_tool({"margin", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--ui",
                                           seconds(ui), "--instant", seconds(0.5 * ui), "--start", seconds(10 * ui),
                                           "--stop", seconds(140 * ui)});
            const std::string where = " for crossing " + std::to_string(boundary) + (shift > 0 ? " late" : " early");
            check.near(outcome.figure("sampling_margin_ps"), 282.5, 1e-6, "sampling_margin_ps" + where);
            check.near(outcome.figure("margin_left_ps"), shift > 0 ? 282.5 : 312.5, 1e-6, "margin_left_ps" + where);
            check.near(outcome.figure("margin_right_ps"), shift > 0 ? 312.5 : 282.5, 1e-6, "margin_right_ps" + where);
        }
    }
}

MEASURE_TEST(margin_threshold_moves_the_crossings) {
    const auto bits = prbs_stream(0, 150);
    const std::string wave = boundary_wave("margin_threshold.dat", levels_of(bits, 0.2), std::vector<double>(149, 0));
    const auto outcome = run_tool({"margin", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--ui", seconds(ui),
                                   "--instant", seconds(0.5 * ui), "--start", seconds(10 * ui), "--stop",
                                   seconds(140 * ui), "--threshold", "0.1"});
    // The 100 ps transitions cross 0.1 V a quarter of the way from a zero and three quarters from a one
    check.near(outcome.figure("sampling_margin_ps"), 287.5, 1e-6, "sampling_margin_ps");
}

MEASURE_TEST(margin_needs_crossings) {
    const std::string wave = boundary_wave("margin_flat.dat", std::vector<double>(40, 0.2), std::vector<double>(39, 0));
    expect_failure(check,
                   run_tool({"margin", "--wave", wave, "--pos", "v(p)", "--neg", "v(n)", "--ui", seconds(ui),
                             "--instant", seconds(0.5 * ui), "--start", seconds(5 * ui), "--stop", seconds(30 * ui)}),
                   "a flat signal");
}

MEASURE_TEST(eye_of_a_single_column) {
    const auto levels = levels_of(prbs_stream(3, 200), 0.2);
    std::vector<std::vector<double>> rows;
    for (size_t k = 0; k < levels.size(); ++k) rows.push_back({(k + 0.5) * ui, levels[k]});
    const std::string wave = write_wave("eye_single.dat", {"time", "slicer_input"}, rows);
    const auto outcome = run_tool({"eye", "--wave", wave, "--pos", "slicer_input", "--ui", seconds(ui), "--instant",
                                   seconds(0.5 * ui), "--start", seconds(5 * ui), "--stop", seconds(195 * ui)});
    check.near(outcome.figure("eye_height_mv"), 400, 1e-6, "eye_height_mv");
}
