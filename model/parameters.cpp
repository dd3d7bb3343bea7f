#include "parameters.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace model {

namespace {

// LAYOUT OF THE FILE
// A length of zero takes any count of at least two; a shared group needs equal counts.
struct Entry {
    const char* name;
    size_t length;
    const char* group;
};

const Entry ENTRIES[] = {
    {"corner", 1, nullptr},        {"vdd", 1, nullptr},          {"temp", 1, nullptr},
    {"ui", 1, nullptr},            {"clock_period", 1, nullptr}, {"tx_start", 1, nullptr},
    {"tx_vppd", 1, nullptr},       {"bench_flight", 1, nullptr}, {"pulse_vctrl", 1, nullptr},
    {"pulse_step", 1, nullptr},    {"pulse_start", 1, nullptr},  {"pulse", 0, nullptr},
    {"vga_vctrl", 0, "vga"},       {"vga_gain_db", 0, "vga"},    {"rect_swing", 0, "rect"},
    {"rect_error", 0, "rect"},     {"rect_tau", 1, nullptr},     {"ota_input", 0, "ota"},
    {"ota_current", 0, "ota"},     {"loop_cap", 1, nullptr},     {"vctrl_range", 2, nullptr},
    {"chain_offset", 1, nullptr},  {"dac_offset", 63, nullptr},  {"slicer_offset", 4, nullptr},
    {"trim_offset", 31, nullptr},  {"aperture", 1, nullptr},     {"sensitivity", 1, nullptr},
    {"noise_rms", 1, nullptr},     {"phase_d0", 64, nullptr},    {"phase_e0", 64, nullptr},
    {"phase_d1", 64, nullptr},     {"phase_e1", 64, nullptr},
};

double to_number(const std::string& word, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw ModelError(where + ": '" + word + "' is not a finite number");
    return value;
}

void require_rising(const std::vector<double>& values, const std::string& name, const std::string& source) {
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1])) throw ModelError(source + ": " + name + " must rise strictly");
}

void require_positive(double value, const std::string& name, const std::string& source) {
    if (!(value > 0)) throw ModelError(source + ": " + name + " must be positive");
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& source) {
    std::map<std::string, const Entry*> layout;
    for (const Entry& entry : ENTRIES) layout[entry.name] = &entry;

    // ENTRIES
    std::map<std::string, std::vector<std::string>> words;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        line = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name)) continue;
        if (!layout.count(name)) throw ModelError(where + ": unknown entry '" + name + "'");
        if (words.count(name)) throw ModelError(where + ": '" + name + "' is repeated");
        std::vector<std::string>& values = words[name];
        std::string value;
        while (fields >> value) values.push_back(value);

        const Entry& entry = *layout[name];
        if (entry.length != 0 && values.size() != entry.length)
            throw ModelError(where + ": '" + name + "' has " + std::to_string(values.size()) + " values, not " +
                             std::to_string(entry.length));
        if (entry.length == 0 && values.size() < 2)
            throw ModelError(where + ": '" + name + "' needs at least two values");
    }

    for (const Entry& entry : ENTRIES)
        if (!words.count(entry.name)) throw ModelError(source + ": '" + entry.name + "' is missing");

    // LISTS IN THE SAME GROUP
    std::map<std::string, size_t> group_length;
    for (const Entry& entry : ENTRIES) {
        if (!entry.group) continue;
        size_t length = words[entry.name].size();
        auto found = group_length.find(entry.group);
        if (found == group_length.end())
            group_length[entry.group] = length;
        else if (found->second != length)
            throw ModelError(source + ": '" + entry.name + "' has " + std::to_string(length) +
                             " values, unlike its partner's " + std::to_string(found->second));
    }

    auto list = [&](const char* name) {
        std::vector<double> values;
        for (const std::string& word : words[name]) values.push_back(to_number(word, source + ": " + name));
        return values;
    };
    auto scalar = [&](const char* name) { return list(name).front(); };

    Parameters p;
    p.corner = words["corner"].front();
    p.vdd = scalar("vdd");
    p.temp = scalar("temp");
    p.ui = scalar("ui");
    p.clock_period = scalar("clock_period");
    p.tx_start = scalar("tx_start");
    p.tx_vppd = scalar("tx_vppd");
    p.bench_flight = scalar("bench_flight");
    p.pulse_vctrl = scalar("pulse_vctrl");
    p.pulse_step = scalar("pulse_step");
    p.pulse_start = scalar("pulse_start");
    p.pulse = list("pulse");
    p.vga_vctrl = list("vga_vctrl");
    p.vga_gain_db = list("vga_gain_db");
    p.rect_swing = list("rect_swing");
    p.rect_error = list("rect_error");
    p.rect_tau = scalar("rect_tau");
    p.ota_input = list("ota_input");
    p.ota_current = list("ota_current");
    p.loop_cap = scalar("loop_cap");
    std::vector<double> range = list("vctrl_range");
    p.vctrl_low = range[0];
    p.vctrl_high = range[1];
    p.chain_offset = scalar("chain_offset");
    p.dac_offset = list("dac_offset");
    p.slicer_offset = list("slicer_offset");
    p.trim_offset = list("trim_offset");
    p.aperture = scalar("aperture");
    p.sensitivity = scalar("sensitivity");
    p.noise_rms = scalar("noise_rms");
    p.phase_d0 = list("phase_d0");
    p.phase_e0 = list("phase_e0");
    p.phase_d1 = list("phase_d1");
    p.phase_e1 = list("phase_e1");

    // RANGES
    require_positive(p.ui, "ui", source);
    require_positive(p.clock_period, "clock_period", source);
    if (std::fabs(p.clock_period - 2 * p.ui) > 1e-6 * p.ui)
        throw ModelError(source + ": clock_period must be two unit intervals (half-rate clocking)");
    require_positive(p.tx_vppd, "tx_vppd", source);
    require_positive(p.pulse_step, "pulse_step", source);
    require_positive(p.rect_tau, "rect_tau", source);
    require_positive(p.loop_cap, "loop_cap", source);
    if (p.noise_rms < 0 || p.sensitivity < 0) throw ModelError(source + ": noise_rms and sensitivity must not be negative");
    if (!(p.vctrl_high > p.vctrl_low)) throw ModelError(source + ": vctrl_range must rise");
    require_rising(p.vga_vctrl, "vga_vctrl", source);
    require_rising(p.rect_swing, "rect_swing", source);
    require_rising(p.rect_error, "rect_error", source);
    require_rising(p.ota_input, "ota_input", source);
    for (const auto* phases : {&p.phase_d0, &p.phase_e0, &p.phase_d1, &p.phase_e1})
        for (double phase : *phases)
            if (phase < 0 || phase >= p.clock_period * (1 + 1e-9))
                throw ModelError(source + ": a clock phase lies outside one clock period");
    return p;
}

std::string read_text(const std::string& path, const std::string& what) {
    std::ifstream file(path);
    if (!file) throw ModelError("cannot read " + what + " " + path);
    std::stringstream text;
    text << file.rdbuf();
    std::string all = text.str();
    if (!all.empty() && all.back() != '\n') throw ModelError(path + ": the last line has no end of line, so it may be cut short");
    if (all.find('\0') != std::string::npos) throw ModelError(path + ": the file holds a NUL byte");
    return all;
}

Parameters read_parameters(const std::string& path) { return parse_parameters(read_text(path, "parameter file"), path); }

}  // namespace model
