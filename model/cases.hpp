#pragma once

#include <map>
#include <string>
#include <vector>

#include "parameters.hpp"

namespace model {

// A logic-bench case: `key value ...` lines, `#` starts a comment
class Case {
public:
    static Case read(const std::string& path);

    std::string name;
    std::string folder;

    bool has(const std::string& key) const;
    const std::vector<std::string>& values(const std::string& key) const;  // exactly one line
    std::vector<std::vector<std::string>> all(const std::string& key) const;
    double number(const std::string& key, size_t index = 0) const;
    double number_or(const std::string& key, double fallback) const;
    Parameters parameters() const;

    std::vector<std::pair<std::string, std::vector<std::string>>> lines;
};

// the failed checks of one case, empty when it passes
std::vector<std::string> run_case(const Case& c);

}  // namespace model
