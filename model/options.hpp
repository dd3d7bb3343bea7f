#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace model {

// --name value pairs after the command word
class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& allowed);

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    long count_or(const std::string& name, long fallback, long least) const;  // a whole number, at least least
    std::vector<double> numbers(const std::string& name) const;

private:
    std::map<std::string, std::string> values_;
};

double parse_number(const std::string& what, const std::string& text);

}  // namespace model
