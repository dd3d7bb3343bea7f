#pragma once

#include <string>
#include <vector>

#include "prbs.hpp"

namespace measure::testing {

constexpr double ui = 625e-12;
constexpr double logic_high = 1.8;

Bits reference_prbs7();
Bits prbs_stream(size_t phase, size_t length);

// Clock v(xdut.clk) rises at 0.475 and falls at 0.875 of each word period; word n is held on
// v(xdut.qK) and v(xdut.eK) from 0.675 of period n-1 to 0.675 of period n, so the falling edge
// reads the next word. The stream holds one word more than the clock has cycles.
std::string digital_wave(const std::string& file, const Bits& data, const Bits& edges, size_t columns);

// Differential levels v(p) - v(n) at the bit centres (k + 0.5) * ui, linear in between
std::string centre_wave(const std::string& file, const std::vector<double>& levels);

// Levels held flat, with 100 ps linear transitions centred on each boundary plus its shift
std::string boundary_wave(const std::string& file, const std::vector<double>& levels,
                          const std::vector<double>& shifts);

std::vector<double> levels_of(const Bits& bits, double amplitude);

}  // namespace measure::testing
