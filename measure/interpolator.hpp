#pragma once

#include <string>
#include <vector>

#include "trace.hpp"

namespace measure {

// One code held over [start, stop); the first window of a run is read before any change
struct CodeWindow {
    double start = 0;
    double stop = 0;
    int code = 0;
};

struct InterpolatorRun {
    Trace reference;
    std::vector<Trace> pins;
    std::vector<CodeWindow> windows;
    Trace counted;                // the clock that the dividers divide
    std::vector<Trace> dividers;  // one a ratio
};

struct InterpolatorSettings {
    double threshold = 0;            // pins, counted clock and dividers
    double reference_threshold = 0;  // rising crossing of the reference
    double period = 0;
    double ui = 0;
    double latency = 0;  // a change reaches no pin sooner, so a window's settled edge may come this late
    int codes = 0;
    std::vector<int> ratios;
};

struct PinPhases {
    std::vector<double> settled;  // by code, seconds after the reference, unwrapped in code order
    std::vector<double> first;    // first edge after the change that read the settled phase
    double slope = 0;             // seconds a code
    double inl = 0;
};

struct InterpolatorResult {
    std::vector<PinPhases> pins;
    double inl = 0;               // UI, worst pin
    double step = 0;              // UI a code, the slope furthest from one period over the codes
    double max_step = 0;          // UI
    double max_settled_step = 0;  // UI, settled phase from one code to the next
    double max_first_step = 0;    // UI, settled phase to the first edge after the change
    double repeat_spread = 0;     // UI, largest difference between readings of one code
    double early_move = 0;        // UI, largest move of an edge that comes within the latency of a change
    int lost_cycles = 0;          // counted-clock cycles that a divider did not follow
    int counted_cycles = 0;
};

InterpolatorResult measure_interpolator(const std::vector<InterpolatorRun>& runs, const InterpolatorSettings& settings);

std::vector<CodeWindow> read_schedule(const std::string& path);

}  // namespace measure
