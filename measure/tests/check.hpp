#pragma once

#include <string>
#include <vector>

namespace measure::testing {

class Check {
public:
    explicit Check(std::string test) : test_(std::move(test)) {}

    void expect(bool condition, const std::string& what);
    void near(double actual, double expected, double tolerance, const std::string& what);
    bool failed() const { return failures_ != 0; }

private:
    std::string test_;
    int failures_ = 0;
};

using Body = void (*)(Check&);
int add_test(const char* name, Body body);

#define MEASURE_TEST(name)                                                               \
    static void name(measure::testing::Check&);                                          \
    [[maybe_unused]] static const int name##_added = measure::testing::add_test(#name, name); \
    static void name(measure::testing::Check& check)

struct Outcome {
    int status = -1;
    std::string out;
    std::string err;

    bool has(const std::string& name) const;
    double figure(const std::string& name) const;
};

Outcome run_tool(const std::vector<std::string>& args);
Outcome run_binary(const std::vector<std::string>& args);
void expect_failure(Check& check, const Outcome& outcome, const std::string& what);

// Writes rows in the layout of ngspice's wrdata and returns the path
std::string write_wave(const std::string& file, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& rows);
std::string write_text(const std::string& file, const std::string& text);
std::string number(double value);

}  // namespace measure::testing
