#include "check.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <utility>

#include "tool.hpp"

namespace measure::testing {

namespace {

struct Test {
    const char* name;
    Body body;
};

std::vector<Test>& tests() {
    static std::vector<Test> all;
    return all;
}

std::string tool_path;
std::string scratch_folder;

std::string quoted(const std::string& word) {
    std::string text = "'";
    for (char c : word) text += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return text + "'";
}

std::string read_all(const std::string& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

void Check::expect(bool condition, const std::string& what) {
    if (condition) return;
    ++failures_;
    std::cout << "FAIL " << test_ << ": " << what << "\n";
}

void Check::near(double actual, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text << what << " is " << actual << ", expected " << expected << " +- " << tolerance;
    expect(std::abs(actual - expected) <= tolerance, text.str());
}

int add_test(const char* name, Body body) {
    tests().push_back({name, body});
    return static_cast<int>(tests().size());
}

bool Outcome::has(const std::string& name) const { return out.find(name + " = ") != std::string::npos; }

double Outcome::figure(const std::string& name) const {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.compare(0, name.size() + 3, name + " = ") == 0) return std::stod(line.substr(name.size() + 3));
    }
    return std::nan("");
}

Outcome run_tool(const std::vector<std::string>& args) {
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = run(args, out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

Outcome run_binary(const std::vector<std::string>& args) {
    std::string command = quoted(tool_path);
    for (const auto& arg : args) command += " " + quoted(arg);
    const std::string out_path = scratch_folder + "/binary.out";
    const std::string err_path = scratch_folder + "/binary.err";
    const int status = std::system((command + " > " + quoted(out_path) + " 2> " + quoted(err_path)).c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    outcome.out = read_all(out_path);
    outcome.err = read_all(err_path);
    return outcome;
}

void expect_failure(Check& check, const Outcome& outcome, const std::string& what) {
    check.expect(outcome.status != 0, what + " exits non-zero");
    check.expect(outcome.out.empty(), what + " prints no figure");
    check.expect(!outcome.err.empty(), what + " gives a message");
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string write_text(const std::string& file, const std::string& text) {
    const std::string path = scratch_folder + "/" + file;
    std::ofstream(path) << text;
    return path;
}

std::string write_wave(const std::string& file, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& rows) {
    std::ostringstream text;
    char cell[64];
    for (const auto& name : names) {
        std::snprintf(cell, sizeof cell, " %-15s", name.c_str());
        text << cell;
    }
    text << "\n";
    for (const auto& row : rows) {
        for (double value : row) {
            std::snprintf(cell, sizeof cell, " % .12e", value);
            text << cell;
        }
        text << " \n";
    }
    return write_text(file, text.str());
}

}  // namespace measure::testing

int main(int argc, char** argv) {
    using namespace measure::testing;
    for (int i = 1; i + 1 < argc; i += 2) {
        const std::string option = argv[i];
        if (option == "--tool") tool_path = argv[i + 1];
        if (option == "--scratch") scratch_folder = argv[i + 1];
    }
    if (tool_path.empty() || scratch_folder.empty()) {
        std::cerr << "usage: measure-tests --tool PATH --scratch FOLDER\n";
        return 2;
    }
    std::system(("mkdir -p " + quoted(scratch_folder)).c_str());

    int passed = 0, failed = 0;
    for (const auto& test : tests()) {
        Check check(test.name);
        test.body(check);
        check.failed() ? ++failed : ++passed;
    }
    std::cout << "measure: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
