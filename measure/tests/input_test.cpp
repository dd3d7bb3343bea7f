#include <sstream>
#include <string>

#include "check.hpp"
#include "wave.hpp"

using namespace measure::testing;

namespace {

// Layout of ngspice 45's wrdata with wr_singlescale and wr_vecnames, from a transient and an AC run
const char* transient_text =
    " time            v(x1.internal_long_node_name_out_p) i(v1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-12  9.99000999e-07 -9.99000999e-07 \n"
    " 2.00000000e-12  2.99600499e-06 -1.99700400e-06 \n";

const char* ac_text =
    " frequency       v(b)            v(b)            i(v1)           i(v1)          \n"
    " 1.00000000e+06  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06 \n"
    " 3.16227766e+06  9.99605372e-01 -1.98613356e-02 -3.94628383e-07 -1.98613356e-05 \n";

std::vector<std::string> mean_args(const std::string& wave, const std::string& column = "v(a)") {
    return {"mean", "--wave", wave, "--pos", column, "--start", "0", "--stop", "1e-9"};
}

std::string good_wave() {
    return write_text("good.dat", " time v(a)\n 0 0.1\n 1e-9 0.3\n 2e-9 0.2\n");
}

}  // namespace

MEASURE_TEST(wave_reads_ngspice_transient_layout) {
    std::istringstream text(transient_text);
    const auto wave = measure::Waveform::parse(text, "transient");
    check.expect(wave.scale_name() == "time", "scale name");
    check.near(wave.scale().size(), 3, 0, "rows");
    check.near(wave.real("v(x1.internal_long_node_name_out_p)")[2], 2.99600499e-06, 1e-15, "long name column");
    check.near(wave.real("i(v1)")[1], -9.99000999e-07, 1e-15, "current column");
}

MEASURE_TEST(wave_reads_ngspice_ac_layout) {
    std::istringstream text(ac_text);
    const auto wave = measure::Waveform::parse(text, "ac");
    const auto values = wave.complex("i(v1)");
    check.near(values[1].real(), -3.94628383e-07, 1e-15, "real part");
    check.near(values[1].imag(), -1.98613356e-05, 1e-15, "imaginary part");
    bool refused = false;
    try {
        wave.real("v(b)");
    } catch (const measure::Failure&) {
        refused = true;
    }
    check.expect(refused, "a complex column read as real is refused");
}

MEASURE_TEST(good_input_is_read) {
    const auto outcome = run_tool(mean_args(good_wave()));
    check.expect(outcome.status == 0, "runs: " + outcome.err);
    check.near(outcome.figure("mean_mv"), 200, 1e-9, "mean_mv");
}

MEASURE_TEST(missing_or_garbled_files_fail) {
    expect_failure(check, run_tool(mean_args(write_text("absent_folder_name/none.dat", ""))), "missing file");
    expect_failure(check, run_tool(mean_args(write_text("empty.dat", ""))), "empty file");
    expect_failure(check, run_tool(mean_args(write_text("header.dat", " time v(a)\n"))), "header only");
    expect_failure(check, run_tool(mean_args(write_text("one_row.dat", " time v(a)\n 0 0.1\n"))), "one row");
    expect_failure(check, run_tool(mean_args(write_text("cell.dat", " time v(a)\n 0 0.1\n 1e-9 0.3x\n 2e-9 0\n"))),
                   "non-numeric cell");
    expect_failure(check, run_tool(mean_args(write_text("nan.dat", " time v(a)\n 0 0.1\n 1e-9 nan\n 2e-9 0\n"))),
                   "not-a-number cell");
    expect_failure(check, run_tool(mean_args(write_text("short_row.dat", " time v(a)\n 0 0.1\n 1e-9\n 2e-9 0\n"))),
                   "short row");
    expect_failure(check, run_tool(mean_args(write_text("long_row.dat", " time v(a)\n 0 0.1\n 1e-9 0 0\n 2e-9 0\n"))),
                   "long row");
    expect_failure(check, run_tool(mean_args(write_text("backwards.dat", " time v(a)\n 0 0.1\n 2e-9 0\n 1e-9 0\n"))),
                   "time running backwards");
    expect_failure(check, run_tool(mean_args(write_text("scale.dat", " frequency v(a)\n 0 0.1\n 2e-9 0\n"))),
                   "frequency scale for a time measurement");
}

MEASURE_TEST(cut_last_line_fails) {
    // ngspice stopped while writing 2.000000e-01: the cut cell still reads as the number 2
    const std::string rows = " time v(a)\n 0 2.000000e-01\n 1e-9 2.000000e-01\n 2e-9 2.00000";
    const auto whole = run_binary({"mean", "--wave", write_text("whole.dat", rows + "0e-01\n"), "--pos", "v(a)",
                                   "--start", "0", "--stop", "2e-9"});
    check.expect(whole.status == 0, "the whole file runs: " + whole.err);
    check.near(whole.figure("mean_mv"), 200, 1e-9, "mean_mv of the whole file");
    const auto cut = run_binary({"mean", "--wave", write_text("cut.dat", rows), "--pos", "v(a)", "--start", "0",
                                 "--stop", "2e-9"});
    expect_failure(check, cut, "a last line cut before its exponent");
    check.expect(cut.err.find("cut.dat:4: last line has no end of line") != std::string::npos, "the cut is named: " + cut.err);
    expect_failure(check, run_tool(mean_args(write_text("cut_blank.dat", " time v(a)\n 0 0.1\n 1e-9 0.3\n 2e-9 0.2\n "))),
                   "blanks after the last end of line");
}

MEASURE_TEST(garbled_lines_fail) {
    expect_failure(check, run_tool(mean_args(write_text("nul.dat", std::string(" time v(a)\n 0 0.1\n 1e-9 0.3") +
                                                                  std::string(3, '\0') + "\n 2e-9 0.2\n"))),
                   "a row holding NUL bytes");
    expect_failure(check, run_tool(mean_args(write_text("hex.dat", " time v(a)\n 0 0.1\n 1e-9 0x1p-2\n 2e-9 0.2\n"))),
                   "a hexadecimal cell");
    expect_failure(check, run_tool(mean_args(write_text("header_again.dat", " time v(a)\n 0 0.1\n time v(a)\n 2e-9 0.2\n"))),
                   "a second header");
}

MEASURE_TEST(missing_column_fails) {
    expect_failure(check, run_tool(mean_args(good_wave(), "v(b)")), "missing column");
    expect_failure(check, run_tool({"mean", "--wave", good_wave(), "--pos", "v(a)", "--neg", "v(b)", "--start", "0",
                                    "--stop", "1e-9"}),
                   "missing neg column");
    expect_failure(check, run_tool({"energy", "--wave", good_wave(), "--current", "v(a),,v(a)", "--vdd", "1.8",
                                    "--start", "0", "--stop", "1e-9", "--ui", "625e-12"}),
                   "empty item in a list");
}

MEASURE_TEST(bad_command_lines_fail) {
    const std::string wave = good_wave();
    expect_failure(check, run_tool({}), "no command");
    expect_failure(check, run_tool({"median", "--wave", wave}), "unknown command");
    auto extra = mean_args(wave);
    extra.insert(extra.end(), {"--ui", "1e-9"});
    expect_failure(check, run_tool(extra), "unknown option");
    expect_failure(check, run_tool({"mean", "--wave", wave, "--pos", "v(a)", "--start", "0"}), "missing option");
    expect_failure(check, run_tool({"mean", "--wave", wave, "--pos", "v(a)", "--start", "0", "--stop"}),
                   "option without a value");
    expect_failure(check, run_tool({"mean", "--wave", wave, "--pos", "v(a)", "--start", "0", "--stop", "1ns"}),
                   "unit suffix on a number");
    expect_failure(check, run_tool({"mean", "--wave", wave, "--pos", "v(a)", "--start", "0", "--stop", "1e-9",
                                    "--start", "0"}),
                   "repeated option");
    expect_failure(check, run_tool({"phase", "--wave", wave, "--signal", "v(a)", "--threshold", "0.2", "--edge", "up",
                                    "--period", "1e-9", "--start", "0", "--stop", "2e-9"}),
                   "edge neither rise nor fall");
    expect_failure(check, run_tool({"prbs", "--wave", wave, "--clock", "v(a)", "--edge", "rise", "--threshold", "0.2",
                                    "--delay", "0", "--start", "0", "--data", "v(a)", "--min-bits", "2.5"}),
                   "fractional bit count");
}

MEASURE_TEST(binary_exit_status) {
    const std::string wave = good_wave();
    const auto good = run_binary(mean_args(wave));
    check.expect(good.status == 0, "good input exits 0: " + good.err);
    check.expect(good.out.find("mean_mv = 200\n") != std::string::npos, "prints name = number");
    expect_failure(check, run_binary(mean_args(wave, "v(missing)")), "binary with a missing column");
    expect_failure(check, run_binary({"eye"}), "binary without options");
}

MEASURE_TEST(every_command_refuses_missing_and_garbled_files) {
    const std::vector<std::vector<std::string>> commands{
        {"prbs", "--clock", "v(a)", "--edge", "rise", "--threshold", "0.2", "--delay", "0", "--start", "0", "--data", "v(a)",
         "--min-bits", "1"},
        {"eye", "--pos", "v(a)", "--ui", "1e-10", "--instant", "0", "--start", "0", "--stop", "2e-9"},
        {"margin", "--pos", "v(a)", "--ui", "1e-9", "--instant", "0", "--start", "0", "--stop", "2e-9"},
        {"energy", "--current", "v(a)", "--vdd", "1.8", "--start", "0", "--stop", "2e-9", "--ui", "625e-12"},
        {"return-loss", "--impedance", "v(a)", "--z0", "100", "--fmax", "1e9"},
        {"crossover", "--signal", "v(a)", "--level", "1"},
        {"pulse", "--pos", "v(a)", "--start", "0", "--stop", "2e-9"},
        {"phase", "--signal", "v(a)", "--threshold", "0.2", "--edge", "rise", "--period", "1e-9", "--start", "0",
         "--stop", "2e-9"},
        {"mean", "--pos", "v(a)", "--start", "0", "--stop", "2e-9"},
        {"pulse-fit", "--pos", "v(a)", "--bits", "1", "--ui", "1e-9", "--first", "0", "--step", "1e-9", "--span", "1",
         "--start", "0", "--stop", "2e-9", "--out", "/dev/null"},
        {"compression", "--input", "v(a)", "--output", "v(a)"},
    };
    const std::string missing = write_text("absent_folder_name/none.dat", "");
    const std::string garbled = write_text("garbled.dat", " time v(a)\n 0 0.1\n 1e-9 0,3\n 2e-9 0.2\n");
    const std::string cut = write_text("cut_every.dat", " time v(a)\n 0 0.1\n 1e-9 0.3\n 2e-9 0.2");
    for (auto args : commands) {
        args.insert(args.begin() + 1, {"--wave", missing});
        expect_failure(check, run_tool(args), args.front() + " with a missing file");
        args[2] = garbled;
        expect_failure(check, run_tool(args), args.front() + " with a garbled cell");
        args[2] = cut;
        expect_failure(check, run_tool(args), args.front() + " with a cut last line");
    }
}
