#include "options.hpp"

#include <cmath>
#include <cstdlib>

#include "wave.hpp"

namespace measure {

Options::Options(const std::vector<std::string>& words, const std::set<std::string>& allowed) {
    for (size_t i = 0; i < words.size(); i += 2) {
        const std::string& word = words[i];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0) throw Failure("expected an option, got " + word);
        const std::string name = word.substr(2);
        if (!allowed.count(name)) throw Failure("unknown option " + word);
        if (i + 1 >= words.size()) throw Failure("option " + word + " has no value");
        if (!values_.emplace(name, words[i + 1]).second) throw Failure("option " + word + " given twice");
    }
}

const std::string& Options::text(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end()) throw Failure("missing option --" + name);
    return found->second;
}

std::string Options::text_or(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const { return parse_number("--" + name, text(name)); }

double Options::number_or(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

size_t Options::count_or(const std::string& name, size_t fallback) const {
    if (!has(name)) return fallback;
    const double value = number(name);
    if (value < 0 || value != std::floor(value)) throw Failure("--" + name + " must be a whole number");
    return static_cast<size_t>(value);
}

std::vector<std::string> Options::list(const std::string& name) const {
    const std::string& value = text(name);
    std::vector<std::string> items;
    size_t begin = 0;
    while (true) {
        const size_t comma = value.find(',', begin);
        const std::string item = value.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
        if (item.empty()) throw Failure("--" + name + " has an empty item");
        items.push_back(item);
        if (comma == std::string::npos) return items;
        begin = comma + 1;
    }
}

std::vector<double> Options::numbers(const std::string& name) const {
    std::vector<double> values;
    for (const auto& item : list(name)) values.push_back(parse_number("--" + name, item));
    return values;
}

double parse_number(const std::string& name, const std::string& text) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw Failure(name + " is not a number: " + text);
    return value;
}

}  // namespace measure
