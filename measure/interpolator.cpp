#include "interpolator.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

double wrap(double time, double period) {
    const double value = std::fmod(time, period);
    return value < 0 ? value + period : value;
}

double centred(double time, double period) { return wrap(time + period / 2, period) - period / 2; }

std::vector<double> between(const std::vector<double>& times, double start, double stop) {
    std::vector<double> inside;
    for (double time : times)
        if (time >= start && time < stop) inside.push_back(time);
    return inside;
}

// Only the reference's crossings within the schedule count: before the source starts it sits
// at the threshold, where the solver's rounding can cross it.
double reference_phase(const Trace& reference, const InterpolatorSettings& settings, double begin, double end) {
    const auto found = between(crossings(reference, settings.reference_threshold, Edge::rise), begin, end);
    if (found.empty()) throw Failure("the reference has no rising crossing within the schedule");
    double cosine = 0, sine = 0;
    for (double time : found) {
        cosine += std::cos(2 * pi * time / settings.period);
        sine += std::sin(2 * pi * time / settings.period);
    }
    if (std::hypot(cosine, sine) < 0.99 * found.size()) throw Failure("the reference does not run at the period");
    return wrap(std::atan2(sine, cosine) / (2 * pi) * settings.period, settings.period);
}

struct Reading {
    double settled = 0;
    double first = 0;
    bool after_change = false;
};

}  // namespace

std::vector<CodeWindow> read_schedule(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Failure("cannot read " + path);
    std::vector<CodeWindow> windows;
    std::string line;
    size_t number = 0;
    while (read_line(in, line, path, number)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        CodeWindow window;
        std::string rest;
        if (!(words >> window.start >> window.stop >> window.code) || (words >> rest))
            throw Failure(path + " line " + std::to_string(number) + " is not 'start stop code'");
        if (!(window.stop > window.start) || (!windows.empty() && window.start < windows.back().stop))
            throw Failure(path + " line " + std::to_string(number) + " does not follow the window before it");
        windows.push_back(window);
    }
    if (windows.size() < 2) throw Failure(path + " holds fewer than two windows");
    return windows;
}

InterpolatorResult measure_interpolator(const std::vector<InterpolatorRun>& runs, const InterpolatorSettings& settings) {
    if (!(settings.period > 0) || !(settings.ui > 0)) throw Failure("period and ui must be positive");
    if (settings.latency < 0) throw Failure("latency must not be negative");
    if (settings.codes < 2) throw Failure("fewer than two codes");
    if (runs.empty()) throw Failure("no runs");
    const size_t pin_count = runs.front().pins.size();
    if (pin_count == 0) throw Failure("no pins");
    const double period = settings.period;

    InterpolatorResult result;
    std::vector<std::vector<std::vector<Reading>>> readings(pin_count, std::vector<std::vector<Reading>>(settings.codes));
    double max_step = 0, max_settled = 0, max_first = 0, early_move = 0;

    for (const auto& run : runs) {
        if (run.pins.size() != pin_count) throw Failure("runs differ in their pins");
        if (run.windows.size() < 2) throw Failure("a run holds fewer than two windows");
        const double begin = run.windows.front().start, end = run.windows.back().stop + settings.latency;
        const double reference = reference_phase(run.reference, settings, begin, end);
        for (const auto& pin : run.pins) require_window(pin, begin, end);

        for (size_t pin = 0; pin < pin_count; ++pin) {
            const auto edges = between(crossings(run.pins[pin], settings.threshold, Edge::rise), begin, end);
            for (size_t i = 1; i < edges.size(); ++i)
                max_step = std::max(max_step, std::abs(edges[i] - edges[i - 1] - period));

            double last_settled = 0;
            for (size_t k = 0; k < run.windows.size(); ++k) {
                const auto& window = run.windows[k];
                if (window.code < 0 || window.code >= settings.codes)
                    throw Failure("code " + std::to_string(window.code) + " lies outside the code range");
                const auto held = between(edges, window.start, window.stop);
                const auto reached = between(edges, window.start, window.stop + settings.latency);
                if (held.empty())
                    throw Failure("pin " + std::to_string(pin) + " has no edge while code " +
                                  std::to_string(window.code) + " is held");
                Reading reading{wrap(reached.back() - reference, period), wrap(held.front() - reference, period),
                                k > 0};
                if (k > 0) {
                    const double move = std::abs(centred(reading.first - last_settled, period));
                    max_settled = std::max(max_settled, std::abs(centred(reading.settled - last_settled, period)));
                    max_first = std::max(max_first, move);
                    if (held.front() < window.start + settings.latency) early_move = std::max(early_move, move);
                }
                last_settled = reading.settled;
                readings[pin][window.code].push_back(reading);
            }
        }

        if (run.dividers.empty()) continue;
        if (run.dividers.size() != settings.ratios.size()) throw Failure("one ratio a divider is needed");
        const auto slowest = std::max_element(settings.ratios.begin(), settings.ratios.end()) - settings.ratios.begin();
        const double stepping = run.windows[1].start;
        const auto marks = between(crossings(run.dividers[slowest], settings.threshold, Edge::rise), stepping, end);
        if (marks.size() < 2) throw Failure("the slowest divider has fewer than two edges while the code steps");
        const auto counted = between(crossings(run.counted, settings.threshold, Edge::rise), marks.front(), marks.back());
        int lost = 0;
        for (size_t d = 0; d < run.dividers.size(); ++d) {
            if (settings.ratios[d] < 1) throw Failure("a ratio must be positive");
            const auto divided =
                between(crossings(run.dividers[d], settings.threshold, Edge::rise), marks.front(), marks.back());
            lost = std::max(lost, std::abs(int(counted.size()) - settings.ratios[d] * int(divided.size())));
        }
        result.lost_cycles += lost;
        result.counted_cycles += int(counted.size());
    }
    max_step = std::max({max_step, max_settled, max_first});

    const double mean_code = (settings.codes - 1) / 2.0;
    double spread = 0;
    for (size_t pin = 0; pin < pin_count; ++pin) {
        PinPhases phases;
        for (int code = 0; code < settings.codes; ++code) {
            const auto& found = readings[pin][code];
            if (found.empty()) throw Failure("code " + std::to_string(code) + " is never held");
            const Reading* chosen = &found.back();
            for (const auto& reading : found)
                if (reading.after_change) chosen = &reading;
            for (const auto& a : found)
                for (const auto& b : found) spread = std::max(spread, std::abs(centred(a.settled - b.settled, period)));
            double settled = chosen->settled;
            if (code > 0) settled = phases.settled.back() + centred(settled - phases.settled.back(), period);
            phases.settled.push_back(settled);
            phases.first.push_back(settled + centred(chosen->first - chosen->settled, period));
        }

        double mean_phase = 0;
        for (double value : phases.settled) mean_phase += value / settings.codes;
        double covariance = 0, variance = 0;
        for (int code = 0; code < settings.codes; ++code) {
            covariance += (code - mean_code) * (phases.settled[code] - mean_phase);
            variance += (code - mean_code) * (code - mean_code);
        }
        phases.slope = covariance / variance;
        for (int code = 0; code < settings.codes; ++code) {
            const double line = mean_phase + phases.slope * (code - mean_code);
            phases.inl = std::max(phases.inl, std::abs(phases.settled[code] - line));
        }
        result.pins.push_back(phases);
    }

    const double nominal = period / settings.codes;
    double worst_slope = result.pins.front().slope;
    for (const auto& phases : result.pins) {
        result.inl = std::max(result.inl, phases.inl / settings.ui);
        if (std::abs(phases.slope - nominal) > std::abs(worst_slope - nominal)) worst_slope = phases.slope;
    }
    result.step = worst_slope / settings.ui;
    result.max_step = max_step / settings.ui;
    result.max_settled_step = max_settled / settings.ui;
    result.max_first_step = max_first / settings.ui;
    result.repeat_spread = spread / settings.ui;
    result.early_move = early_move / settings.ui;
    return result;
}

}  // namespace measure
