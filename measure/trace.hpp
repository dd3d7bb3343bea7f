#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace measure {

enum class Edge { rise, fall, either };

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

Trace time_trace(const Waveform& wave, const std::string& pos, const std::string& neg = "");
Trace sum_trace(const Waveform& wave, const std::vector<std::string>& columns);

void require_window(const Trace& trace, double start, double stop);
double value_at(const Trace& trace, double time);
double integral(const Trace& trace, double start, double stop);
std::vector<double> crossings(const Trace& trace, double threshold, Edge edge);

}  // namespace measure
