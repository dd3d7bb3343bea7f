#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace model {

namespace {
constexpr double PI = 3.14159265358979323846;
constexpr int SWING_POINTS = 4;  // rectifier samples a unit interval
}  // namespace

// ESTIMATE

void LogMean::add(double log_probability) {
    ++count_;
    if (log_probability == -std::numeric_limits<double>::infinity()) return;
    if (log_sum_ < log_probability) std::swap(log_sum_, log_probability);
    if (log_probability > -std::numeric_limits<double>::infinity())
        log_sum_ += std::log1p(std::exp(log_probability - log_sum_));
}

double LogMean::log10_mean() const {
    if (count_ == 0) throw ModelError("no bits were estimated");
    return (log_sum_ - std::log(static_cast<double>(count_))) / std::log(10.0);
}

double log_q(double x) {
    if (x < 30) return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    // asymptotic series, since erfc underflows here
    double x2 = x * x;
    return -x2 / 2 - std::log(x * std::sqrt(2 * PI)) + std::log1p(-1 / x2 + 3 / (x2 * x2));
}

// SETTINGS

void check_link_options(const Parameters& p, const LinkOptions& options) {
    const Jitter& j = options.jitter;
    auto refuse = [](const std::string& text) { throw ModelError(text); };
    auto number = [](double value) {
        std::ostringstream text;
        text << value;
        return text.str();
    };
    for (double value : {j.ppm, j.sj_uipp, j.sj_hz, j.rj, options.data_delay, options.data_stop, options.sampling_offset})
        if (!std::isfinite(value)) refuse("a link setting is not a finite number");

    if (!(1 + j.ppm * 1e-6 > 0)) refuse("a frequency offset of " + number(j.ppm) + " ppm leaves no positive bit period");
    double ui_tx = p.ui / (1 + j.ppm * 1e-6);
    if (j.sj_uipp < 0) refuse("the sinusoid's amplitude (" + number(j.sj_uipp) + " UIpp) is negative");
    if (j.sj_hz < 0) refuse("the sinusoid's frequency (" + number(j.sj_hz) + " Hz) is negative");
    if (j.sj_uipp > 0 && j.sj_hz == 0) refuse("a sinusoid of " + number(j.sj_uipp) + " UIpp needs a frequency");
    // The sinusoid is sampled once a bit, at each bit's start, so a faster one would alias.
    if (j.sj_hz >= 0.5 / ui_tx) refuse("the sinusoid's frequency (" + number(j.sj_hz) + " Hz) is not below half the bit rate");
    if (PI * j.sj_uipp * j.sj_hz * p.ui >= 1)
        refuse("a sinusoid of " + number(j.sj_uipp) + " UIpp at " + number(j.sj_hz) + " Hz moves bits past their neighbours");
    if (j.rj < 0) refuse("the random jitter (" + number(j.rj) + " s rms) is negative");
    if (j.rj >= p.ui) refuse("the random jitter (" + number(j.rj) + " s rms) is not below one unit interval");
    if (options.data_delay < 0) refuse("the data delay is negative");
    if (options.data_stop < 0) refuse("the data stop is negative");
}

// LINK

Link::Link(const Parameters& p, const LinkOptions& options)
    : p_(p), options_(options), front_(p), loop_(p), clocks_(p), random_(options.seed) {
    check_link_options(p, options);
    first_bit_ = p.tx_start + options.data_delay + LANE_FLIGHT - p.bench_flight;
    ui_tx_ = p.ui / (1 + options.jitter.ppm * 1e-6);
    reference_ = find_reference();
    code_ = 0;
    next_ck0_ = clocks_.clock_i_crossing() + clocks_.phase(D0, 0);
    loop_.power_up(0);
}

void Link::extend(long last_bit) {
    const double amplitude = options_.jitter.sj_uipp / 2 * p_.ui;
    const double omega = 2 * PI * options_.jitter.sj_hz;
    while (static_cast<long>(bits_.size()) <= last_bit) {
        long n = bits_.size();
        double nominal = first_bit_ + n * ui_tx_;
        double since = nominal - options_.jitter.sj_from;
        double start = nominal + (since >= 0 ? amplitude * std::sin(omega * since) : 0.0);
        int bit = prbs_.next() ? 1 : -1;
        bits_.push_back(start < options_.data_stop ? bit : 0);
        starts_.push_back(start);
    }
}

double Link::bit_start(long n) {
    extend(n);
    return starts_[n];
}

double Link::sum(double t, double* slope) {
    double reach = options_.jitter.sj_uipp * p_.ui + p_.ui;
    long low = static_cast<long>(std::floor((t - first_bit_ - front_.pulse_last() - reach) / ui_tx_));
    long high = static_cast<long>(std::ceil((t - first_bit_ - front_.pulse_first() + reach) / ui_tx_));
    if (slope) *slope = 0;
    if (high < 0) return 0;
    low = std::max(low, 0L);
    extend(high);
    double total = 0, rise = 0, segment = 0;
    for (long n = low; n <= high; ++n) {
        if (!bits_[n]) continue;
        total += bits_[n] * front_.pulse(t - starts_[n], &segment);
        rise += bits_[n] * segment;
    }
    if (slope) *slope = rise;
    return total;
}

double Link::signal(double t, double vctrl) { return sum(t) * front_.pulse_scale(vctrl); }

double Link::signal_slope(double t, double vctrl) {
    double slope = 0;
    sum(t, &slope);
    return slope * front_.pulse_scale(vctrl);
}

int Link::bit_at(double instant, long* index) {
    long n = std::lround((instant - first_bit_ - reference_.centre) / ui_tx_);
    if (n < 0) return 0;
    n += std::lround((instant - reference_.centre - bit_start(n)) / ui_tx_);
    if (n < 0) return 0;
    if (index) *index = n;
    return bits_[n];
}

double Link::eye_offset(double instant) {
    long n = std::max(0L, std::lround((instant - first_bit_ - reference_.centre) / ui_tx_));
    n = std::max(0L, n + std::lround((instant - reference_.centre - bit_start(n)) / ui_tx_));
    return (instant - reference_.centre - bit_start(n)) / p_.ui;
}

double Link::swing(double vctrl, bool cal_en, int dac, double from, double to) {
    double offset = front_.chain_offset(dac, vctrl);
    double scale = front_.pulse_scale(vctrl);
    double step = p_.ui / SWING_POINTS;
    long count = std::lround((to - from) / step);
    if (count <= 0) return 0;
    double total = 0;
    for (long i = 0; i < count; ++i) total += std::fabs((cal_en ? 0 : sum(from + i * step) * scale) + offset);
    return total / count * reference_.amplitude / reference_.mean_abs;
}

EyeReference Link::find_reference() {
    // one PRBS7 period, repeated, at pulse_vctrl
    Prbs7 prbs;
    const int period = 127;
    std::vector<int> pattern(period);
    for (int& bit : pattern) bit = prbs.next() ? 1 : -1;

    auto level = [&](int k, double offset) {
        long first = static_cast<long>(std::floor((front_.pulse_first() - offset) / p_.ui)) - 1;
        long last = static_cast<long>(std::ceil((front_.pulse_last() - offset) / p_.ui)) + 1;
        double sum = 0;
        for (long m = first; m <= last; ++m)
            sum += pattern[((k - m) % period + period) % period] * front_.pulse(offset + m * p_.ui);
        return sum;
    };

    size_t peak = std::max_element(p_.pulse.begin(), p_.pulse.end()) - p_.pulse.begin();
    double peak_time = p_.pulse_start + peak * p_.pulse_step;

    // the centre is the middle of the offsets that share the largest height
    std::vector<double> heights, amplitudes;
    for (int j = -32; j < 32; ++j) {
        double offset = peak_time + j * p_.ui / 64;
        double low_one = 1e300, high_zero = -1e300, ones = 0, zeros = 0;
        int count_ones = 0;
        for (int k = 0; k < period; ++k) {
            double v = level(k, offset);
            if (pattern[k] > 0) {
                low_one = std::min(low_one, v);
                ones += v;
                ++count_ones;
            } else {
                high_zero = std::max(high_zero, v);
                zeros += v;
            }
        }
        heights.push_back(low_one - high_zero);
        amplitudes.push_back(ones / count_ones - zeros / (period - count_ones));
    }
    size_t top = std::max_element(heights.begin(), heights.end()) - heights.begin();
    size_t first = top, last = top;
    const double tie = 1e-9;
    while (first > 0 && heights[first - 1] >= heights[top] - tie) --first;
    while (last + 1 < heights.size() && heights[last + 1] >= heights[top] - tie) ++last;
    size_t middle = (first + last + 1) / 2;

    EyeReference best;
    best.height = heights[middle];
    best.amplitude = amplitudes[middle];
    best.centre = peak_time + (static_cast<int>(middle) - 32) * p_.ui / 64;
    if (best.amplitude <= 0) throw ModelError("the fitted pulse gives no open eye");

    double sum = 0;
    int count = 0;
    for (int k = 0; k < period; ++k)
        for (int j = 0; j < SWING_POINTS; ++j, ++count) sum += std::fabs(level(k, j * p_.ui / SWING_POINTS));
    best.mean_abs = sum / count;
    return best;
}

void Link::start_sinusoidal_jitter(double from) {
    if (!starts_.empty()) from = std::max(from, starts_.back() + p_.ui);
    options_.jitter.sj_from = from;
}

void Link::stop_data(double from) {
    if (!starts_.empty()) from = std::max(from, starts_.back() + p_.ui);
    options_.data_stop = std::min(options_.data_stop, from);
}

void Link::start_estimate() {
    estimating_ = true;
    estimate_ = LogMean();
    decision_errors_ = 0;
    decisions_ = 0;
}

Word Link::cycle(const Controls& controls) {
    const double period = p_.clock_period;
    int code = controls.code & 63;
    if (code != code_) {
        next_ck0_ += clocks_.step(code_, code);
        code_ = code;
    }

    const double vctrl = loop_.vctrl();
    const double scale = front_.pulse_scale(vctrl);
    const double chain = front_.chain_offset(controls.dac, vctrl);
    double offsets[4];
    for (int s = 0; s < 4; ++s) offsets[s] = front_.slicer_offset(s, controls.trim[s]) + chain;

    const double aperture = p_.aperture + options_.sampling_offset;
    const double noise = options_.noise ? p_.noise_rms : 0;
    const double rj = options_.noise ? options_.jitter.rj : 0;
    const double sigma_time = options_.jitter.rj;

    Word word;
    for (int k = 0; k < 4; ++k) {
        double ck0 = next_ck0_ + k * period;
        const int order[4] = {D0, E0, D1, E1};
        for (int slicer : order) {
            if (options_.estimate_only && (slicer == E0 || slicer == E1)) continue;
            double nominal = ck0 + clocks_.after_d0(slicer, code) + aperture;
            int q = 0;
            if (!options_.estimate_only) {
                double instant = nominal + (rj > 0 ? rj * normal_(random_) : 0);
                double input = controls.cal_en ? 0 : sum(instant) * scale;
                double v = input + offsets[slicer] + (noise > 0 ? noise * normal_(random_) : 0);
                q = v > 0;
                int bit = (slicer == D0 || slicer == E0) ? 2 * k : 2 * k + 1;
                if (slicer == D0 || slicer == D1)
                    word.data |= q << bit;
                else
                    word.edge |= q << bit;
            }

            if (controls.cal_en || !(slicer == D0 || slicer == D1)) continue;
            int sent = bit_at(nominal, nullptr);
            if (sent == 0) continue;
            if (!options_.estimate_only && (q ? 1 : -1) != sent) ++total_errors_;
            if (!estimating_) continue;
            double slope = 0;
            double level = sum(nominal, &slope) * scale + offsets[slicer];
            slope *= scale;
            double sigma = std::sqrt(p_.noise_rms * p_.noise_rms + slope * slope * sigma_time * sigma_time);
            double margin = sent * level - p_.sensitivity;
            estimate_.add(sigma > 0 ? log_q(margin / sigma) : (margin > 0 ? -INFINITY : 0.0));
            if (options_.estimate_only) continue;
            ++decisions_;
            if ((q ? 1 : -1) != sent) ++decision_errors_;
        }
    }

    // gain loop over the word
    double start = next_ck0_;
    for (int k = 0; k < 4 && !options_.estimate_only; ++k) {
        double amplitude = swing(loop_.vctrl(), controls.cal_en, controls.dac, start + k * period,
                                 start + (k + 1) * period);
        loop_.step(amplitude, controls.hold, period);
    }

    next_ck0_ += 4 * period;
    return word;
}

}  // namespace model
