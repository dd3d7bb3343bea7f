#include "trace.hpp"

#include <algorithm>
#include <sstream>

namespace measure {

namespace {

void require_time_scale(const Waveform& wave) {
    if (wave.scale_name() != "time") throw Failure("scale is " + wave.scale_name() + ", expected time");
}

std::string seconds(double value) {
    std::ostringstream text;
    text << value << " s";
    return text.str();
}

}  // namespace

Trace time_trace(const Waveform& wave, const std::string& pos, const std::string& neg) {
    require_time_scale(wave);
    Trace trace{wave.scale(), wave.real(pos)};
    if (!neg.empty()) {
        const auto& other = wave.real(neg);
        for (size_t i = 0; i < trace.value.size(); ++i) trace.value[i] -= other[i];
    }
    return trace;
}

Trace sum_trace(const Waveform& wave, const std::vector<std::string>& columns) {
    require_time_scale(wave);
    Trace trace{wave.scale(), std::vector<double>(wave.scale().size(), 0.0)};
    for (const auto& name : columns) {
        const auto& column = wave.real(name);
        for (size_t i = 0; i < column.size(); ++i) trace.value[i] += column[i];
    }
    return trace;
}

void require_window(const Trace& trace, double start, double stop) {
    if (!(stop > start)) throw Failure("window ends at " + seconds(stop) + ", not after its start");
    if (start < trace.time.front() || stop > trace.time.back())
        throw Failure("window " + seconds(start) + " to " + seconds(stop) + " leaves the waveform (" +
                      seconds(trace.time.front()) + " to " + seconds(trace.time.back()) + ")");
}

double value_at(const Trace& trace, double time) {
    const auto& t = trace.time;
    if (time < t.front() || time > t.back()) throw Failure("time " + seconds(time) + " is outside the waveform");
    const size_t next = std::upper_bound(t.begin(), t.end(), time) - t.begin();
    if (next == t.size()) return trace.value.back();
    const size_t i = next - 1;
    const double step = t[next] - t[i];
    if (step <= 0) return trace.value[next];
    return trace.value[i] + (trace.value[next] - trace.value[i]) * (time - t[i]) / step;
}

double integral(const Trace& trace, double start, double stop) {
    require_window(trace, start, stop);
    const auto& t = trace.time;
    double sum = 0;
    double last_time = start;
    double last_value = value_at(trace, start);
    for (size_t i = std::upper_bound(t.begin(), t.end(), start) - t.begin(); i < t.size() && t[i] < stop; ++i) {
        sum += 0.5 * (last_value + trace.value[i]) * (t[i] - last_time);
        last_time = t[i];
        last_value = trace.value[i];
    }
    sum += 0.5 * (last_value + value_at(trace, stop)) * (stop - last_time);
    return sum;
}

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge) {
    std::vector<double> found;
    const auto& t = trace.time;
    for (size_t i = 0; i + 1 < t.size(); ++i) {
        const double before = trace.value[i] - threshold;
        const double after = trace.value[i + 1] - threshold;
        const bool rising = before <= 0 && after > 0;
        const bool falling = before > 0 && after <= 0;
        if (!(rising && edge != Edge::fall) && !(falling && edge != Edge::rise)) continue;
        found.push_back(t[i] + (t[i + 1] - t[i]) * before / (before - after));
    }
    return found;
}

}  // namespace measure
