#include "signals.hpp"

#include <cmath>

#include "check.hpp"

namespace measure::testing {

namespace {

constexpr double common_mode = 1.17;
constexpr double transition = 100e-12;

std::vector<double> split_row(double time, double difference) {
    return {time, common_mode + difference / 2, common_mode - difference / 2};
}

}  // namespace

// b[n] = b[n-6] xor b[n-7], seeded with seven ones
Bits reference_prbs7() {
    std::vector<int> register_bits(7, 1);
    Bits bits;
    for (size_t n = 0; n < 127; ++n) {
        const size_t k = register_bits.size();
        register_bits.push_back(register_bits[k - 6] ^ register_bits[k - 7]);
        bits.push_back(register_bits.back() != 0);
    }
    return bits;
}

Bits prbs_stream(size_t phase, size_t length) {
    const Bits reference = reference_prbs7();
    Bits bits;
    for (size_t k = 0; k < length; ++k) bits.push_back(reference[(phase + k) % reference.size()]);
    return bits;
}

std::string digital_wave(const std::string& file, const Bits& data, const Bits& edges, size_t columns) {
    const size_t words = data.size() / columns;
    const double period = columns * ui;
    const int steps = 20;

    std::vector<std::string> names{"time", "v(xdut.clk)"};
    for (size_t c = 0; c < columns; ++c) names.push_back("v(xdut.q" + std::to_string(c) + ")");
    if (!edges.empty())
        for (size_t c = 0; c < columns; ++c) names.push_back("v(xdut.e" + std::to_string(c) + ")");

    std::vector<std::vector<double>> rows;
    for (size_t i = 0; i < words * steps; ++i) {
        const double phase = double(i % steps) / steps;
        const size_t cycle = i / steps;
        const size_t word = std::min(words - 1, size_t(std::floor(double(i) / steps + 0.3)));
        const bool clock_high = cycle + 1 < words && phase >= 0.5 && phase < 0.9;
        std::vector<double> row{i * period / steps, clock_high ? logic_high : 0.0};
        for (size_t c = 0; c < columns; ++c) row.push_back(data[word * columns + c] ? logic_high : 0.0);
        if (!edges.empty())
            for (size_t c = 0; c < columns; ++c) row.push_back(edges[word * columns + c] ? logic_high : 0.0);
        rows.push_back(row);
    }
    return write_wave(file, names, rows);
}

std::string centre_wave(const std::string& file, const std::vector<double>& levels) {
    std::vector<std::vector<double>> rows;
    for (size_t k = 0; k < levels.size(); ++k) rows.push_back(split_row((k + 0.5) * ui, levels[k]));
    return write_wave(file, {"time", "v(p)", "v(n)"}, rows);
}

std::string boundary_wave(const std::string& file, const std::vector<double>& levels,
                          const std::vector<double>& shifts) {
    std::vector<std::vector<double>> rows{split_row(0, levels.front())};
    for (size_t k = 0; k + 1 < levels.size(); ++k) {
        const double boundary = (k + 1) * ui + shifts[k];
        rows.push_back(split_row(boundary - transition / 2, levels[k]));
        rows.push_back(split_row(boundary + transition / 2, levels[k + 1]));
    }
    rows.push_back(split_row(levels.size() * ui, levels.back()));
    return write_wave(file, {"time", "v(p)", "v(n)"}, rows);
}

std::vector<double> levels_of(const Bits& bits, double amplitude) {
    std::vector<double> levels;
    for (bool bit : bits) levels.push_back(bit ? amplitude : -amplitude);
    return levels;
}

}  // namespace measure::testing
