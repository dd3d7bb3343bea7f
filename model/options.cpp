#include "options.hpp"

#include <cmath>
#include <cstdlib>
#include <sstream>

#include "parameters.hpp"

namespace model {

Options::Options(const std::vector<std::string>& words, const std::set<std::string>& allowed) {
    for (size_t i = 0; i < words.size(); i += 2) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) throw ModelError("expected an option, found '" + word + "'");
        std::string name = word.substr(2);
        if (!allowed.count(name)) throw ModelError("unknown option --" + name);
        if (values_.count(name)) throw ModelError("option --" + name + " is repeated");
        if (i + 1 >= words.size()) throw ModelError("option --" + name + " has no value");
        values_[name] = words[i + 1];
    }
}

const std::string& Options::text(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end()) throw ModelError("option --" + name + " is required");
    return found->second;
}

double Options::number(const std::string& name) const { return parse_number("--" + name, text(name)); }

double Options::number_or(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::count_or(const std::string& name, long fallback, long least) const {
    if (!has(name)) return fallback;
    double value = number(name);
    if (value != std::floor(value) || value < least || value > 1e15)
        throw ModelError("--" + name + " must be a whole number from " + std::to_string(least) + " to 1e15");
    return static_cast<long>(value);
}

std::vector<double> Options::numbers(const std::string& name) const {
    std::vector<double> values;
    std::stringstream list(text(name));
    std::string item;
    while (std::getline(list, item, ',')) values.push_back(parse_number("--" + name, item));
    return values;
}

double parse_number(const std::string& what, const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw ModelError(what + ": '" + text + "' is not a finite number");
    return value;
}

}  // namespace model
