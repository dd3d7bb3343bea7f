#include "check.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

namespace model::testing {

namespace {

struct Registered {
    const char* name;
    Body body;
};

std::vector<Registered>& registry() {
    static std::vector<Registered> tests;
    return tests;
}

std::string tool_path, cases_folder, scratch_folder;

std::string read_all(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string quoted(const std::string& word) {
    std::string out = "'";
    for (char c : word) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

}  // namespace

void Check::expect(bool condition, const std::string& what) {
    if (condition) return;
    ++failures_;
    std::cerr << test_ << ": " << what << std::endl;
}

void Check::near(double actual, double expected, double tolerance, const std::string& what) {
    if (std::fabs(actual - expected) <= tolerance) return;
    std::ostringstream text;
    text << what << ": " << actual << " against " << expected << " +- " << tolerance;
    expect(false, text.str());
}

int add_test(const char* name, Body body) {
    registry().push_back({name, body});
    return 0;
}

double Outcome::figure(const std::string& name) const {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string key, equals;
        double value;
        if (fields >> key >> equals >> value && key == name && equals == "=") return value;
    }
    return NAN;
}

Outcome run_tool(const std::vector<std::string>& args) {
    std::string command = quoted(tool_path);
    for (const std::string& arg : args) command += " " + quoted(arg);
    std::string out = scratch_folder + "/tool.out", err = scratch_folder + "/tool.err";
    int status = std::system((command + " >" + out + " 2>" + err).c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    outcome.out = read_all(out);
    outcome.err = read_all(err);
    return outcome;
}

const std::string& parameter_file() {
    static std::string path;
    path = cases_folder + "/parameters.txt";
    return path;
}

std::string parameter_text() { return read_all(parameter_file()); }

std::string write_scratch(const std::string& name, const std::string& text) {
    std::string path = scratch_folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string replace_entry(const std::string& text, const std::string& name, const std::string& line) {
    std::istringstream lines(text);
    std::string current, out;
    while (std::getline(lines, current)) {
        std::istringstream fields(current);
        std::string word;
        if (fields >> word && word == name) {
            if (!line.empty()) out += line + "\n";
            continue;
        }
        out += current + "\n";
    }
    return out;
}

}  // namespace model::testing

int main(int argc, char** argv) {
    using namespace model::testing;
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string option = argv[i];
        if (option == "--tool") tool_path = argv[i + 1];
        else if (option == "--cases") cases_folder = argv[i + 1];
        else if (option == "--scratch") scratch_folder = argv[i + 1];
    }
    if (tool_path.empty() || cases_folder.empty() || scratch_folder.empty()) {
        std::cerr << "usage: model-tests --tool PATH --cases FOLDER --scratch FOLDER" << std::endl;
        return 2;
    }
    std::system(("mkdir -p " + scratch_folder).c_str());

    int passed = 0, failed = 0;
    for (const Registered& test : registry()) {
        Check check(test.name);
        try {
            test.body(check);
        } catch (const std::exception& error) {
            check.expect(false, std::string("threw: ") + error.what());
        }
        if (check.failed()) {
            ++failed;
            std::cout << "FAIL " << test.name << std::endl;
        } else {
            ++passed;
        }
    }
    std::cout << "model: " << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
