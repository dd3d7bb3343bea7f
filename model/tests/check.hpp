#pragma once

#include <string>
#include <vector>

namespace model::testing {

class Check {
public:
    explicit Check(std::string test) : test_(std::move(test)) {}

    void expect(bool condition, const std::string& what);
    void near(double actual, double expected, double tolerance, const std::string& what);
    template <class Body>
    void throws(Body body, const std::string& what) {
        bool thrown = false;
        try {
            body();
        } catch (const std::exception&) {
            thrown = true;
        }
        expect(thrown, what + " must fail");
    }
    bool failed() const { return failures_ != 0; }

private:
    std::string test_;
    int failures_ = 0;
};

using Body = void (*)(Check&);
int add_test(const char* name, Body body);

#define MODEL_TEST(name)                                                                  \
    static void name(model::testing::Check&);                                             \
    [[maybe_unused]] static const int name##_added = model::testing::add_test(#name, name); \
    static void name(model::testing::Check& check)

struct Outcome {
    int status = -1;
    std::string out;
    std::string err;
    double figure(const std::string& name) const;  // NaN when missing
};

Outcome run_tool(const std::vector<std::string>& args);

// the made-up parameter file, its text, and a scratch copy with some lines replaced
const std::string& parameter_file();
std::string parameter_text();
std::string write_scratch(const std::string& name, const std::string& text);
std::string replace_entry(const std::string& text, const std::string& name, const std::string& line);

}  // namespace model::testing
