#include <cmath>
#include <cstdio>
#include <fstream>

#include "cases.hpp"
#include "check.hpp"
#include "training.hpp"

using namespace model;
using namespace model::testing;

MODEL_TEST(reset_clears_every_control) {
    std::unique_ptr<Logic> logic = make_verilated_logic();
    logic->reset(true);
    for (int i = 0; i < 4; ++i) logic->clock(Word{0xAA, 0x55});
    Controls k = logic->controls();
    Status s = logic->status();
    check.expect(k.code == 0 && k.dac == 0 && k.trim[0] == 0 && k.trim[3] == 0, "codes at zero in reset");
    check.expect(!k.hold && !k.cal_en, "hold and cal_en low in reset");
    check.expect(s.state == RESET && !s.ready && s.error_code == 0, "RESET state");
    check.expect(!logic->word_clk(), "word_clk low in reset");
}

MODEL_TEST(trains_to_the_known_eye) {
    Parameters p = read_parameters(parameter_file());
    Session session(p, LinkOptions(), make_verilated_logic());
    Training t = train(session);
    check.expect(t.ready, "READY");
    check.expect(t.status.error_code == 0 && !t.status.cal_fail, "no error");
    int code = rounded_code(t.mean_code);
    check.expect(std::abs(code % 32 - 15) <= 1, "code " + std::to_string(code) + " at the eye centre, 15 or 47");
    check.expect(std::abs(t.controls.dac + 10) <= 2, "DAC code " + std::to_string(t.controls.dac) + " near -10");
    check.near(t.vctrl, 0.9, 0.02, "vctrl where the loop settles");
    check.expect(t.time > 10e-6 && t.time < 100e-6, "training time " + std::to_string(t.time * 1e6) + " us");
}

MODEL_TEST(mean_code_wraps) {
    check.expect(rounded_code(63.6) == 0, "63.6 rounds to code 0");
    check.expect(rounded_code(0.4) == 0, "0.4 rounds to code 0");
}

MODEL_TEST(command_line_failures) {
    Outcome missing = run_tool({"train", "--parameters", "/nonexistent/parameters.txt"});
    check.expect(missing.status != 0 && missing.out.empty(), "train without a parameter file");

    std::string garbled = write_scratch("garbled.txt", replace_entry(parameter_text(), "aperture", "aperture 2O-12"));
    Outcome bad = run_tool({"eye", "--parameters", garbled, "--pi-code", "3", "--dac", "0", "--trims", "0,0,0,0",
                            "--vctrl", "0.9", "--start", "80e-9", "--stop", "90e-9", "--wave", "/dev/null"});
    check.expect(bad.status != 0 && bad.out.empty(), "eye with a garbled parameter file");

    Outcome code = run_tool({"eye", "--parameters", parameter_file(), "--pi-code", "64", "--dac", "0", "--trims",
                             "0,0,0,0", "--vctrl", "0.9", "--start", "80e-9", "--stop", "90e-9", "--wave", "/dev/null"});
    check.expect(code.status != 0, "eye at code 64");
    Outcome trims = run_tool({"eye", "--parameters", parameter_file(), "--pi-code", "3", "--dac", "0", "--trims",
                              "0,0,0", "--vctrl", "0.9", "--start", "80e-9", "--stop", "90e-9", "--wave", "/dev/null"});
    check.expect(trims.status != 0, "eye with three trims");
    Outcome few = run_tool({"jtol", "--parameters", parameter_file(), "--bits", "1000"});
    check.expect(few.status != 0, "jtol on fewer than 2^20 bits");
    Outcome option = run_tool({"train", "--parameters", parameter_file(), "--bogus", "1"});
    check.expect(option.status != 0, "an unknown option");
    Outcome command = run_tool({"simulate"});
    check.expect(command.status != 0, "an unknown command");
}

MODEL_TEST(commands_refuse_settings_that_mean_nothing) {
    const std::vector<std::vector<std::string>> refused = {
        {"jtol", "--ppm", "-1e6"},     {"jtol", "--ppm", "367"},         {"jtol", "--ppm", "-367"},
        {"jtol", "--sj-hz", "0", "--sj-uipp", "5"},                      {"jtol", "--sj-uipp", "-0.25"},
        {"jtol", "--sj-hz", "-20e6"},  {"jtol", "--sj-hz", "801e6", "--ppm", "0"},
        {"jtol", "--sj-uipp", "26"},   {"jtol", "--rj", "-1e-12"},       {"jtol", "--rj", "inf"},
        {"jtol", "--rj", "nan"},       {"jtol", "--rj", "625e-12"},      {"jtol", "--seed", "-1"},
        {"jtol", "--bits", "1048575"}, {"train", "--bits", "0"},         {"train", "--bits", "-5"},
        {"train", "--bits", "2.5"},    {"bathtub", "--out", "/dev/null", "--bits", "1e30"},
    };
    for (std::vector<std::string> args : refused) {
        std::string what;
        for (const std::string& word : args) what += (what.empty() ? "" : " ") + word;
        args.insert(args.begin() + 1, {"--parameters", parameter_file()});
        Outcome run = run_tool(args);
        check.expect(run.status != 0 && run.out.empty() && !run.err.empty(), what + " is refused with a message");
    }
}

MODEL_TEST(link_settings_at_their_bounds) {
    Parameters p = read_parameters(parameter_file());
    auto refused = [&](double ppm, double uipp, double hz, double rj) {
        LinkOptions options;
        options.jitter = {uipp, hz, 0, ppm, rj};
        try {
            check_link_options(p, options);
        } catch (const ModelError&) {
            return true;
        }
        return false;
    };
    check.expect(!refused(-999999, 0, 0, 0), "a bit period a million times longer");
    check.expect(refused(-1e6, 0, 0, 0), "no bit period");
    check.expect(!refused(0, 0, 1e6, 0), "a frequency without amplitude is no sinusoid");
    check.expect(refused(0, 0.1, 0, 0), "an amplitude without frequency");
    check.expect(!refused(0, 25, 20e6, 0), "25 UIpp at 20 MHz, slope 0.98");
    check.expect(refused(0, 26, 20e6, 0), "26 UIpp at 20 MHz, slope 1.02");
    check.expect(!refused(0, 0.1, 799e6, 0), "just below half the bit rate");
    check.expect(refused(0, 0.1, 801e6, 0), "just above half the bit rate");
    check.expect(!refused(0, 0, 0, 600e-12), "600 ps rms");
    check.expect(refused(0, 0, 0, -1e-15), "negative random jitter");
    check.expect(refused(0, -0.1, 1e6, 0), "negative amplitude");
    check.expect(refused(0, 0.1, -1e6, 0), "negative frequency");
}

MODEL_TEST(train_prints_its_figures) {
    std::string trace = write_scratch("trace.csv", "");
    Outcome run = run_tool({"train", "--parameters", parameter_file(), "--trace", trace});
    check.expect(run.status == 0, "train exits 0");
    for (const char* name : {"ready", "cal_fail", "error_code", "pi_code", "dac_code", "trim_d0", "trim_d1", "trim_e0",
                             "trim_e1", "vctrl_v", "agc_settling_us", "training_us"})
        check.expect(!std::isnan(run.figure(name)), std::string("figure ") + name);
    check.near(run.figure("ready"), 1, 0, "ready");
    check.near(run.figure("trim_d0"), -1, 1, "d0 trim against +3 mV");
    check.near(run.figure("trim_d1"), 1, 1, "d1 trim against -3 mV");

    std::ifstream rows(trace);
    std::string header, line, last;
    std::getline(rows, header);
    check.expect(header == "time_s,state,pi_code,vctrl_v,dac_code,trim_d0,trim_d1,trim_e0,trim_e1,hold,cal_en,ready,"
                           "cal_fail,error_code,bit_errors",
                 "trace header '" + header + "'");
    int count = 0;
    while (std::getline(rows, line)) last = line, ++count;
    check.expect(count > 1000, "trace rows");
    std::string state = last.substr(last.find(',') + 1);
    check.expect(state.substr(0, state.find(',')) == "4", "trace ends in READY");
}

MODEL_TEST(logic_cases_count_their_misses) {
    write_scratch("parameters.txt", parameter_text());
    std::string good = write_scratch("good.case", "parameters parameters.txt\nexpect_ready 1\nexpect_error_code 0\n");
    std::string wrong = write_scratch("wrong.case", "parameters parameters.txt\nexpect_error_code 5\n");

    Outcome run = run_tool({"logic", good, wrong});
    check.expect(run.status == 0, "logic exits 0 with misses");
    check.near(run.figure("cases"), 2, 0, "cases");
    check.near(run.figure("failures"), 1, 0, "a wrong expectation");
    check.expect(run.err.find("miss: wrong: error_code = 0") != std::string::npos, "the miss is named");

    Case c = Case::read(wrong);
    check.expect(run_case(c).size() == 1, "one miss for the wrong error code");
}

MODEL_TEST(logic_refuses_cases_that_mean_nothing) {
    write_scratch("parameters.txt", parameter_text());
    std::string good = write_scratch("good.case", "parameters parameters.txt\nexpect_ready 1\n");
    const std::vector<std::pair<std::string, std::string>> bad = {
        {"unknown key", "parameters parameters.txt\nexpect_colour blue\n"},
        {"unknown kind", "parameters parameters.txt\nkind scna\nexpect_ready 1\n"},
        {"no check", "parameters parameters.txt\nlimit_us 100\n"},
        {"scan without a check", "parameters parameters.txt\nkind scan\nscan_ppm 0\n"},
        {"scan tolerance on one offset", "parameters parameters.txt\nkind scan\nscan_ppm 0\nexpect_scan_width 29 2\n"
                                         "scan_width_tolerance 2\n"},
        {"scan key in a train case", "parameters parameters.txt\nexpect_ready 1\nexpect_scan_width 29 2\n"},
        {"negative limit", "parameters parameters.txt\nlimit_us -5\nexpect_ready 1\n"},
        {"zero limit", "parameters parameters.txt\nlimit_us 0\nexpect_ready 1\n"},
        {"tracking check without words", "parameters parameters.txt\nmax_bit_errors 0\n"},
        {"words without a tracking check", "parameters parameters.txt\ncheck_words 100\nexpect_ready 1\n"},
        {"flag of 2", "parameters parameters.txt\nexpect_ready 2\n"},
        {"ready_never 0", "parameters parameters.txt\nready_never 0\n"},
        {"tolerance missing", "parameters parameters.txt\nexpect_dac -10\n"},
        {"fractional words", "parameters parameters.txt\ncheck_words 10.5\nmax_bit_errors 0\n"},
        {"unknown register", "parameters parameters.txt\nregister PI_CODE 3\nexpect_ready 1\n"},
        {"register past 16 bits", "parameters parameters.txt\nregister CDR_TIMEOUT 65536\nexpect_ready 1\n"},
        {"no bit period", "parameters parameters.txt\nppm -1e6\nexpect_ready 1\n"},
        {"sinusoid without frequency", "parameters parameters.txt\nsj_uipp 5\nexpect_ready 1\n"},
        {"negative rj", "parameters parameters.txt\nrj -1e-12\nexpect_ready 1\n"},
        {"missing parameters", "parameters nowhere.txt\nexpect_ready 1\n"},
        {"cut last line", "parameters parameters.txt\nexpect_ready 1"},
    };
    for (size_t i = 0; i < bad.size(); ++i) {
        std::string path = write_scratch("bad" + std::to_string(i) + ".case", bad[i].second);
        Outcome run = run_tool({"logic", good, path});
        check.expect(run.status != 0 && run.out.empty(), bad[i].first + " must stop the run");
        check.expect(run.err.find("bad" + std::to_string(i) + ".case") != std::string::npos, bad[i].first + " is named");
        check.expect(run.err.find("good: pass") == std::string::npos, bad[i].first + " stops the run before any case");
    }

    std::string absent = write_scratch("absent.case", "");
    std::remove(absent.c_str());
    Outcome missing = run_tool({"logic", good, absent});
    check.expect(missing.status != 0 && missing.out.empty(), "a missing case file");
    Outcome named = run_tool({"logic", write_scratch("lock_0.5ppm.txt", "parameters parameters.txt\nexpect_ready 1\n")});
    check.expect(named.status != 0, "a case file not ending in .case");
    Outcome twice = run_tool({"logic", good, good});
    check.expect(twice.status != 0, "two cases of one name");
    Outcome dotted = run_tool({"logic", write_scratch("lock_0.5ppm.case", "parameters parameters.txt\nexpect_ready 1\n")});
    check.expect(dotted.status == 0 && dotted.err.find("lock_0.5ppm: pass") != std::string::npos,
                 "a name keeps its dots: " + dotted.err);
}

MODEL_TEST(tracking_without_ready_is_a_miss) {
    write_scratch("parameters.txt", parameter_text());
    std::string path = write_scratch("silent.case", "parameters parameters.txt\ndata_delay_us 1000\n"
                                                    "register CDR_TIMEOUT 1000\ncheck_words 100\nmax_bit_errors 0\n");
    std::vector<std::string> misses = run_case(Case::read(path));
    check.expect(misses.size() == 1 && misses[0].find("tracking") != std::string::npos, "one miss for the tracking");
}

MODEL_TEST(frequency_register_scale_of_the_logic) {
    // jtol's range rests on these constants, so they are held against the logic's own register
    check.near(CDR_FREQUENCY_RANGE_PPM, 366.2, 0.1, "range of +-3072 LSB");
    Parameters p = read_parameters(parameter_file());
    for (double ppm : {300.0, -300.0, 450.0}) {
        LinkOptions options;
        options.jitter.ppm = ppm;
        Session session(p, options, make_verilated_logic());
        train(session);
        session.cycles(2000);
        int value = static_cast<int16_t>(session.read_register(CDR_FREQUENCY));
        std::string what = "register " + std::to_string(value) + " at " + std::to_string(ppm) + " ppm";
        if (std::fabs(ppm) < CDR_FREQUENCY_RANGE_PPM)
            check.near(value * CDR_FREQUENCY_LSB_PPM, -ppm, 5, what + ", 10 us after training");
        else
            check.expect(value == -CDR_FREQUENCY_LIMIT, what + " at its limit");
    }
}

MODEL_TEST(untrained_link_is_a_result) {
    // an offset far beyond the DAC's range, so calibration must fail
    std::ifstream source(parameter_file());
    std::string text, line;
    while (std::getline(source, line)) text += (line.rfind("chain_offset", 0) == 0 ? "chain_offset 0.5" : line) + "\n";
    std::string parameters = write_scratch("untrainable.txt", text);

    Outcome trained = run_tool({"train", "--parameters", parameters});
    check.expect(trained.status == 0, "train exits 0 without READY");
    check.near(trained.figure("ready"), 0, 0, "ready");
    check.near(trained.figure("cal_fail"), 1, 0, "cal_fail");

    Outcome stressed = run_tool({"jtol", "--parameters", parameters});
    check.expect(stressed.status == 0, "jtol exits 0 without READY");
    check.near(stressed.figure("ready"), 0, 0, "jtol ready");
    check.expect(stressed.figure("jtol_log10_ber") > -3, "an untrained link's estimate lies far above 1e-12");
}

