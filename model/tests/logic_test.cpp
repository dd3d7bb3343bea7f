#include <cmath>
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
    std::string garbled = write_scratch("garbled.case", "parameters parameters.txt\nexpect_colour blue\n");
    std::string absent = write_scratch("absent.case", "parameters nowhere.txt\nexpect_ready 1\n");

    Outcome run = run_tool({"logic", good, wrong, garbled, absent});
    check.expect(run.status == 0, "logic exits 0 with misses");
    check.near(run.figure("cases"), 4, 0, "cases");
    check.near(run.figure("failures"), 3, 0, "a wrong expectation, an unknown key and a missing file");
    check.expect(run.err.find("miss: wrong") != std::string::npos, "the miss is named");

    check.throws([&] { Case::read(garbled); }, "a case with an unknown key");
    Case c = Case::read(wrong);
    check.expect(run_case(c).size() == 1, "one miss for the wrong error code");
}
