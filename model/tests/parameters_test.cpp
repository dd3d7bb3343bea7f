#include "check.hpp"
#include "parameters.hpp"

using namespace model;
using namespace model::testing;

namespace {

void expect_rejected(Check& check, const std::string& text, const std::string& what) {
    check.throws([&] { parse_parameters(text, "scratch"); }, what);
}

}  // namespace

MODEL_TEST(reads_the_test_file) {
    Parameters p = read_parameters(parameter_file());
    check.expect(p.corner == "test", "corner name");
    check.near(p.ui, 625e-12, 1e-18, "ui");
    check.expect(p.pulse.size() == 14, "pulse length");
    check.expect(p.vga_vctrl.size() == 5 && p.vga_gain_db.size() == 5, "VGA curve length");
    check.near(p.dac_offset.front(), -0.031, 1e-12, "DAC offset at -31");
    check.near(p.dac_offset.back(), 0.031, 1e-12, "DAC offset at +31");
    check.near(p.trim_offset.front(), -0.060, 1e-12, "trim offset at -15");
    check.near(p.slicer_offset[1], -0.003, 1e-12, "d1 is the second slicer offset");
    check.near(p.vctrl_low, 0.5, 1e-12, "vctrl_range low");
    check.near(p.vctrl_high, 1.3, 1e-12, "vctrl_range high");
    check.expect(p.phase_e1.size() == 64, "phase_e1 length");
}

MODEL_TEST(missing_file_fails) {
    check.throws([] { read_parameters("/nonexistent/model_parameters.txt"); }, "a missing file");
}

MODEL_TEST(missing_entry_fails) {
    std::string text = parameter_text();
    expect_rejected(check, replace_entry(text, "noise_rms", ""), "a file without noise_rms");
    expect_rejected(check, replace_entry(text, "phase_e1", ""), "a file without phase_e1");
    expect_rejected(check, "", "an empty file");
}

MODEL_TEST(repeated_entry_fails) {
    expect_rejected(check, parameter_text() + "aperture 20e-12\n", "a repeated aperture");
}

MODEL_TEST(non_finite_entry_fails) {
    std::string text = parameter_text();
    expect_rejected(check, replace_entry(text, "loop_cap", "loop_cap nan"), "loop_cap nan");
    expect_rejected(check, replace_entry(text, "rect_tau", "rect_tau inf"), "rect_tau inf");
    expect_rejected(check, replace_entry(text, "vdd", "vdd 1.8V"), "a unit glued to a number");
    expect_rejected(check, replace_entry(text, "pulse", "pulse 0 0.1 x 0"), "a word in the pulse");
}

MODEL_TEST(wrong_length_fails) {
    std::string text = parameter_text();
    expect_rejected(check, replace_entry(text, "slicer_offset", "slicer_offset 0 0 0"), "three slicer offsets");
    expect_rejected(check, replace_entry(text, "vctrl_range", "vctrl_range 0.5"), "a one-sided vctrl_range");
    expect_rejected(check, replace_entry(text, "vga_gain_db", "vga_gain_db -6 0 6 12"), "a VGA gain shorter than vctrl");
    expect_rejected(check, replace_entry(text, "ota_current", "ota_current 1e-6 0 -1e-6 0 0 0"),
                    "an OTA current longer than its input");
    expect_rejected(check, replace_entry(text, "pulse", "pulse 0.2"), "a one-sample pulse");
    expect_rejected(check, replace_entry(text, "corner", "corner"), "a corner without a name");

    std::string dac = "dac_offset";
    for (int i = 0; i < 62; ++i) dac += " 0";
    expect_rejected(check, replace_entry(text, "dac_offset", dac), "62 DAC offsets");
}

MODEL_TEST(garbled_entry_fails) {
    std::string text = parameter_text();
    expect_rejected(check, text + "pulse_gain 2\n", "an unknown entry");
    expect_rejected(check, replace_entry(text, "vga_vctrl", "vga_vctrl 0.5 0.9 0.7 1.1 1.3"), "a vctrl axis that falls");
    expect_rejected(check, replace_entry(text, "rect_error", "rect_error -0.1 -0.05 0 0.05 0.04"),
                    "a rectifier error that falls with swing, which runs the loop to a rail");
    expect_rejected(check, replace_entry(text, "clock_period", "clock_period 625e-12"), "a full-rate clock period");
    expect_rejected(check, replace_entry(text, "phase_d0", "phase_d0"),
                    "phase_d0 without values");
}

MODEL_TEST(cut_last_line_fails) {
    // noise_rms 0.001 cut to 0.00 still reads as a number, so only the missing end of line shows the cut
    std::string text = replace_entry(parameter_text(), "noise_rms", "");
    std::string whole = write_scratch("whole.txt", text + "noise_rms 0.00\n");
    std::string cut = write_scratch("cut.txt", text + "noise_rms 0.00");
    check.near(read_parameters(whole).noise_rms, 0, 0, "noise_rms of a whole last line");
    check.throws([&] { read_parameters(cut); }, "a last line without its end of line");
    check.throws([&] { read_parameters(write_scratch("nul.txt", text + "noise_rms 0.001\n" + std::string(8, '\0'))); },
                 "a file padded with NUL bytes");
}
