#include "measurements.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr size_t eye_minimum_samples = 16;
constexpr int eye_grid = 64;

void require_positive(double value, const char* name) {
    if (!(value > 0)) throw Failure(std::string(name) + " must be positive");
}

double wrap(double value, double period) {
    value = std::fmod(value, period);
    return value < 0 ? value + period : value;
}

double centred(double value, double period) {
    value = wrap(value, period);
    return value >= period / 2 ? value - period : value;
}

// Bits whose whole unit interval lies inside the window
std::vector<double> bit_instants(const EyeWindow& window) {
    require_positive(window.ui, "ui");
    if (!(window.stop > window.start)) throw Failure("window ends before it starts");
    const double tolerance = 1e-9;
    const double first = std::ceil((window.start + window.ui / 2 - window.instant) / window.ui - tolerance);
    const double last = std::floor((window.stop - window.ui / 2 - window.instant) / window.ui + tolerance);
    std::vector<double> instants;
    for (double k = first; k <= last; ++k) instants.push_back(window.instant + k * window.ui);
    return instants;
}

struct EyeSamples {
    const Trace& signal;
    std::vector<double> instants;
    Bits reference;

    double height(double offset) const {
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (size_t k = 0; k < instants.size(); ++k) {
            const double value = value_at(signal, instants[k] + offset);
            if (reference[k])
                lowest_one = std::min(lowest_one, value);
            else
                highest_zero = std::max(highest_zero, value);
        }
        return lowest_one - highest_zero;
    }

    double amplitude(double offset) const {
        double ones = 0, zeros = 0;
        size_t one_count = 0;
        for (size_t k = 0; k < instants.size(); ++k) {
            const double value = value_at(signal, instants[k] + offset);
            if (reference[k]) {
                ones += value;
                ++one_count;
            } else {
                zeros += value;
            }
        }
        return ones / one_count - zeros / (instants.size() - one_count);
    }
};

}  // namespace

// PRBS

Bits sample_words(const Trace& clock, const std::vector<Trace>& columns, const SamplingClock& sampling) {
    Bits bits;
    size_t word = 0;
    for (double edge_time : crossings(clock, sampling.threshold, sampling.edge)) {
        if (edge_time < sampling.start) continue;
        if (word++ < sampling.skip_words) continue;
        const double time = edge_time + sampling.delay;
        if (time < clock.time.front() || time > clock.time.back()) continue;
        for (const auto& column : columns) bits.push_back(value_at(column, time) > sampling.threshold);
    }
    return bits;
}

PrbsResult check_prbs7(const Bits& data, const Bits& edges) {
    PrbsResult result;
    result.alignment = align_prbs7(data);
    result.bits_compared = data.size();
    for (size_t k = 0; k < edges.size() && k + 1 < data.size(); ++k) {
        if (data[k] != data[k + 1]) continue;
        ++result.edges_compared;
        result.edge_errors += edges[k] != data[k];
    }
    return result;
}

// EYE

EyeResult measure_eye(const Trace& signal, const EyeWindow& window, const std::vector<double>& offsets) {
    EyeSamples eye{signal, bit_instants(window), {}};
    if (eye.instants.size() < eye_minimum_samples)
        throw Failure("eye window holds " + std::to_string(eye.instants.size()) + " bits, fewer than " +
                      std::to_string(eye_minimum_samples));

    Bits signs;
    for (double time : eye.instants) signs.push_back(value_at(signal, time) > 0);
    const auto alignment = align_prbs7(signs);
    for (size_t k = 0; k < signs.size(); ++k) eye.reference.push_back(prbs7_bit(alignment.phase, k));

    EyeResult result;
    result.samples = eye.instants.size();
    result.height = eye.height(0);

    double best_height = -std::numeric_limits<double>::infinity();
    double best_offset = 0;
    for (int step = 0; step < eye_grid; ++step) {
        // Search outwards from the instant, so a tie keeps the offset nearest to it
        const int signed_step = (step % 2 ? -1 : 1) * ((step + 1) / 2);
        const double offset = signed_step * window.ui / eye_grid;
        const double height = eye.height(offset);
        if (height > best_height) {
            best_height = height;
            best_offset = offset;
        }
    }
    result.centre_offset = -best_offset;
    result.amplitude = eye.amplitude(best_offset);

    for (double offset : offsets) result.heights_at_offsets.push_back(eye.height(offset * window.ui));
    return result;
}

// MARGIN

MarginResult measure_margin(const Trace& signal, const EyeWindow& window, double threshold) {
    require_positive(window.ui, "ui");
    require_window(signal, window.start, window.stop);
    const auto found = crossings(signal, threshold, Edge::either);

    const double none = std::numeric_limits<double>::infinity();
    MarginResult result{none, none};
    const double first = std::ceil((window.start - window.instant) / window.ui);
    for (double k = first;; ++k) {
        const double instant = window.instant + k * window.ui;
        if (instant > window.stop) break;
        const auto after = std::upper_bound(found.begin(), found.end(), instant);
        if (after != found.begin() && instant - *(after - 1) <= window.ui)
            result.left = std::min(result.left, instant - *(after - 1));
        if (after != found.end() && *after - instant <= window.ui)
            result.right = std::min(result.right, *after - instant);
    }
    if (result.left == none || result.right == none)
        throw Failure("no threshold crossing within one UI of the sampling instants on one side");
    return result;
}

// ENERGY

EnergyResult measure_energy(const Trace& current, double vdd, double start, double stop, double ui) {
    require_positive(ui, "ui");
    require_positive(vdd, "vdd");
    const double delivered = -integral(current, start, stop);
    const double duration = stop - start;
    return {vdd * delivered / (duration / ui), delivered / duration};
}

// RETURN LOSS

ReturnLossResult measure_return_loss(const std::vector<double>& frequency,
                                     const std::vector<std::complex<double>>& impedance, double z0, double fmax) {
    require_positive(z0, "z0");
    require_positive(fmax, "fmax");
    ReturnLossResult worst{std::numeric_limits<double>::infinity(), 0};
    bool any = false;
    for (size_t i = 0; i < frequency.size() && frequency[i] <= fmax; ++i) {
        const double reflection = std::abs((impedance[i] - z0) / (impedance[i] + z0));
        if (!std::isfinite(reflection)) throw Failure("no reflection at " + std::to_string(frequency[i]) + " Hz");
        any = true;
        const double loss = -20 * std::log10(reflection);
        if (loss < worst.loss_db) worst = {loss, frequency[i]};
    }
    if (!any) throw Failure("no frequency at or below fmax");
    if (!std::isfinite(worst.loss_db)) throw Failure("matched exactly at every frequency");
    return worst;
}

// CROSSOVER

double measure_crossover(const std::vector<double>& frequency, const std::vector<double>& magnitude, double level) {
    require_positive(level, "level");
    for (size_t i = 0; i + 1 < frequency.size(); ++i) {
        if (!(magnitude[i] >= level && magnitude[i + 1] < level)) continue;
        const double low = frequency[i], high = frequency[i + 1];
        if (low <= 0 || magnitude[i + 1] <= 0)
            return low + (high - low) * (magnitude[i] - level) / (magnitude[i] - magnitude[i + 1]);
        const double fraction = std::log(magnitude[i] / level) / std::log(magnitude[i] / magnitude[i + 1]);
        return low * std::pow(high / low, fraction);
    }
    throw Failure("magnitude never falls through the level");
}

// PULSE

PulseResult measure_pulse(const Trace& signal, double start, double stop) {
    require_window(signal, start, stop);
    const auto& t = signal.time;
    const auto& v = signal.value;
    const size_t first = std::lower_bound(t.begin(), t.end(), start) - t.begin();
    const size_t end = std::upper_bound(t.begin(), t.end(), stop) - t.begin();
    if (end < first + 3) throw Failure("fewer than three points in the pulse window");
    const size_t i = std::max_element(v.begin() + first, v.begin() + end) - v.begin();

    PulseResult peak{t[i], v[i]};
    if (i == 0 || i + 1 == t.size()) return peak;
    const double a = t[i - 1] - t[i], b = t[i + 1] - t[i];
    const double ya = v[i - 1] - v[i], yb = v[i + 1] - v[i];
    if (a == 0 || b == 0) return peak;
    const double det = a * b * (b - a);
    const double slope = (ya * b * b - yb * a * a) / det;
    const double curvature = (yb * a - ya * b) / det;
    if (curvature >= 0) return peak;
    const double x = std::clamp(-slope / (2 * curvature), a, b);
    return {t[i] + x, v[i] + slope * x + curvature * x * x};
}

// PHASE

PhaseResult measure_phase(const Trace& signal, const Trace* reference, const PhaseSettings& settings) {
    require_positive(settings.period, "period");
    require_window(signal, settings.start, settings.stop);
    const auto references = reference ? crossings(*reference, settings.threshold, settings.edge) : std::vector<double>{};

    std::vector<double> phases;
    for (double time : crossings(signal, settings.threshold, settings.edge)) {
        if (time < settings.start || time > settings.stop) continue;
        if (!reference) {
            phases.push_back(wrap(time, settings.period));
            continue;
        }
        const auto after = std::upper_bound(references.begin(), references.end(), time);
        if (after == references.begin()) continue;
        phases.push_back(wrap(time - *(after - 1), settings.period));
    }
    if (phases.empty()) throw Failure("no crossings in the phase window");

    double cosine = 0, sine = 0;
    for (double phase : phases) {
        cosine += std::cos(2 * pi * phase / settings.period);
        sine += std::sin(2 * pi * phase / settings.period);
    }
    if (std::hypot(cosine, sine) < 1e-6 * phases.size()) throw Failure("crossings have no mean phase");

    PhaseResult result;
    result.crossings = phases.size();
    result.phase = wrap(std::atan2(sine, cosine) / (2 * pi) * settings.period, settings.period);
    for (double phase : phases)
        result.spread = std::max(result.spread, std::abs(centred(phase - result.phase, settings.period)));
    return result;
}

// MEAN

MeanResult measure_mean(const Trace& signal, double start, double stop) {
    MeanResult result;
    result.mean = integral(signal, start, stop) / (stop - start);
    result.min = std::min(value_at(signal, start), value_at(signal, stop));
    result.max = std::max(value_at(signal, start), value_at(signal, stop));
    for (size_t i = 0; i < signal.time.size(); ++i) {
        if (signal.time[i] < start || signal.time[i] > stop) continue;
        result.min = std::min(result.min, signal.value[i]);
        result.max = std::max(result.max, signal.value[i]);
    }
    return result;
}

// PULSE FIT

namespace {

int symbol_value(char symbol) {
    if (symbol == '1') return 1;
    if (symbol == '0') return -1;
    if (symbol == '.') return 0;
    throw Failure(std::string("symbol '") + symbol + "' is not 1, 0 or .");
}

// Solves the symmetric positive definite system in place by Cholesky; false when it is singular
bool solve_normal(std::vector<double>& matrix, std::vector<double>& vector, size_t n) {
    double largest = 0;
    for (size_t i = 0; i < n; ++i) largest = std::max(largest, matrix[i * n + i]);
    for (size_t j = 0; j < n; ++j) {
        double diagonal = matrix[j * n + j];
        for (size_t k = 0; k < j; ++k) diagonal -= matrix[j * n + k] * matrix[j * n + k];
        if (!(diagonal > 1e-9 * largest)) return false;
        matrix[j * n + j] = std::sqrt(diagonal);
        for (size_t i = j + 1; i < n; ++i) {
            double sum = matrix[i * n + j];
            for (size_t k = 0; k < j; ++k) sum -= matrix[i * n + k] * matrix[j * n + k];
            matrix[i * n + j] = sum / matrix[j * n + j];
        }
    }
    for (size_t i = 0; i < n; ++i) {
        double sum = vector[i];
        for (size_t k = 0; k < i; ++k) sum -= matrix[i * n + k] * vector[k];
        vector[i] = sum / matrix[i * n + i];
    }
    for (size_t i = n; i-- > 0;) {
        double sum = vector[i];
        for (size_t k = i + 1; k < n; ++k) sum -= matrix[k * n + i] * vector[k];
        vector[i] = sum / matrix[i * n + i];
    }
    return true;
}

}  // namespace

PulseFitResult fit_pulse(const Trace& signal, const PulseFitSettings& settings) {
    require_positive(settings.ui, "ui");
    require_positive(settings.step, "step");
    if (settings.span == 0) throw Failure("span must be positive");
    if (settings.symbols.empty()) throw Failure("no symbols");
    const double ratio = settings.ui / settings.step;
    const long per_ui = std::lround(ratio);
    if (per_ui < 1 || std::abs(ratio - per_ui) > 1e-6 * ratio) throw Failure("step does not divide ui");
    require_window(signal, settings.start, settings.stop);

    std::vector<int> symbols;
    for (char symbol : settings.symbols) symbols.push_back(symbol_value(symbol));

    const long first_index = std::lround(std::ceil((settings.start - settings.first) / settings.step - 1e-9));
    const long last_index = std::lround(std::floor((settings.stop - settings.first) / settings.step + 1e-9));
    if (first_index < 0) throw Failure("fit window starts before the first symbol");
    if (last_index / per_ui >= long(symbols.size())) throw Failure("fit window runs past the last symbol");

    const size_t span = settings.span;
    const size_t unknowns = span + 1;  // pulse samples of one phase, then its offset
    PulseFitResult result;
    result.pulse.assign(span * per_ui, 0.0);
    double squares = 0, offsets = 0;

    for (long phase = 0; phase < per_ui; ++phase) {
        std::vector<double> matrix(unknowns * unknowns, 0.0), vector(unknowns, 0.0), row(unknowns);
        std::vector<std::pair<std::vector<double>, double>> equations;
        for (long index = first_index; index <= last_index; ++index) {
            if (index % per_ui != phase) continue;
            const long bit = index / per_ui;
            for (size_t m = 0; m < span; ++m) {
                const long k = bit - long(m);
                row[m] = k < 0 ? 0.0 : symbols[k];
            }
            row[span] = 1.0;
            const double value = value_at(signal, settings.first + index * settings.step);
            for (size_t i = 0; i < unknowns; ++i) {
                vector[i] += row[i] * value;
                for (size_t j = 0; j < unknowns; ++j) matrix[i * unknowns + j] += row[i] * row[j];
            }
            equations.push_back({row, value});
        }
        if (equations.size() < unknowns * 2) throw Failure("too few samples in the fit window for the span");
        if (!solve_normal(matrix, vector, unknowns))
            throw Failure("the symbols in the fit window do not determine the pulse");
        for (size_t m = 0; m < span; ++m) result.pulse[m * per_ui + phase] = vector[m];
        offsets += vector[span];
        for (const auto& [coefficients, value] : equations) {
            double fitted = 0;
            for (size_t i = 0; i < unknowns; ++i) fitted += coefficients[i] * vector[i];
            squares += (fitted - value) * (fitted - value);
        }
        result.equations += equations.size();
    }

    const size_t peak = std::max_element(result.pulse.begin(), result.pulse.end()) - result.pulse.begin();
    result.peak = result.pulse[peak];
    result.peak_time = peak * settings.step;
    result.offset = offsets / per_ui;
    result.residual = std::sqrt(squares / result.equations);
    return result;
}

// COMPRESSION

CompressionResult measure_compression(const std::vector<double>& input, const std::vector<double>& output, double db) {
    require_positive(db, "db");
    if (input.size() != output.size() || input.size() < 5) throw Failure("too few points in the transfer");
    std::vector<std::pair<double, double>> points;
    for (size_t i = 0; i < input.size(); ++i) points.push_back({input[i], output[i]});
    std::sort(points.begin(), points.end());
    for (size_t i = 0; i + 1 < points.size(); ++i)
        if (!(points[i + 1].first > points[i].first)) throw Failure("input repeats a value");
    if (!(points.front().first < 0 && points.back().first > 0)) throw Failure("input does not span zero");

    Trace transfer;
    for (const auto& [x, y] : points) {
        transfer.time.push_back(x);
        transfer.value.push_back(y);
    }
    const double reach = std::min(-points.front().first, points.back().first);
    auto gain = [&](double amplitude) {
        return (value_at(transfer, amplitude) - value_at(transfer, -amplitude)) / (2 * amplitude);
    };

    // The small-signal gain is taken over the two points nearest zero on each side.
    double nearest = reach;
    for (const auto& point : points)
        if (point.first != 0) nearest = std::min(nearest, std::abs(point.first));
    const double small = gain(nearest);
    if (small == 0) throw Failure("the transfer has no gain at zero");
    const double target = std::abs(small) * std::pow(10.0, -db / 20);

    std::vector<double> amplitudes;
    for (const auto& point : points)
        if (point.first > nearest && point.first <= reach) amplitudes.push_back(point.first);
    double previous_amplitude = nearest, previous_gain = std::abs(small);
    for (double amplitude : amplitudes) {
        const double here = std::abs(gain(amplitude));
        if (here <= target) {
            const double fraction = (previous_gain - target) / (previous_gain - here);
            return {previous_amplitude + fraction * (amplitude - previous_amplitude), small};
        }
        previous_amplitude = amplitude;
        previous_gain = here;
    }
    throw Failure("the gain does not fall by " + std::to_string(db) + " dB within the sweep");
}

}  // namespace measure
