#include "analog.hpp"

#include <algorithm>
#include <cmath>

namespace model {

// The bench's clock I source rises from its delay of zero over a 60 ps ramp
// (benches/bench_sources.sp), so its rising zero crossings lie at 30 ps modulo a period.
constexpr double CLOCK_I_CROSSING = 30e-12;

// CURVE

Curve::Curve(std::vector<double> x, std::vector<double> y, bool extrapolate)
    : x_(std::move(x)), y_(std::move(y)), extrapolate_(extrapolate) {
    if (x_.size() != y_.size() || x_.size() < 2) throw ModelError("a curve needs two or more points");
}

double Curve::operator()(double x) const {
    size_t last = x_.size() - 1;
    if (!extrapolate_) {
        if (x <= x_.front()) return y_.front();
        if (x >= x_.back()) return y_.back();
    }
    size_t i = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin();
    i = std::clamp<size_t>(i, 1, last);
    double fraction = (x - x_[i - 1]) / (x_[i] - x_[i - 1]);
    return y_[i - 1] + fraction * (y_[i] - y_[i - 1]);
}

// FRONT END

FrontEnd::FrontEnd(const Parameters& p) : p_(p), vga_(p.vga_vctrl, p.vga_gain_db, false), samples_(p.pulse) {
    first_ = p.pulse_start;
    last_ = p.pulse_start + (p.pulse.size() - 1) * p.pulse_step;
    inverse_step_ = 1 / p.pulse_step;
}

double FrontEnd::gain(double vctrl) const { return std::pow(10.0, vga_(vctrl) / 20); }

double FrontEnd::pulse_scale(double vctrl) const {
    return std::pow(10.0, (vga_(vctrl) - vga_(p_.pulse_vctrl)) / 20);
}

double FrontEnd::chain_offset(int dac_code, double vctrl) const {
    dac_code = std::clamp(dac_code, -31, 31);
    return (p_.chain_offset + p_.dac_offset[dac_code + 31]) * gain(vctrl);
}

double FrontEnd::slicer_offset(int slicer, int trim_code) const {
    trim_code = std::clamp(trim_code, -15, 15);
    return p_.slicer_offset[slicer] + p_.trim_offset[trim_code + 15];
}

// GAIN LOOP

GainLoop::GainLoop(const Parameters& p)
    : p_(p), rect_error_(p.rect_swing, p.rect_error, true), ota_(p.ota_input, p.ota_current, false) {}

void GainLoop::power_up(double swing) {
    vctrl_ = p_.vctrl_low;
    rect_ = rect_error_(swing);
}

void GainLoop::force(double vctrl, double swing) {
    vctrl_ = std::clamp(vctrl, p_.vctrl_low, p_.vctrl_high);
    rect_ = rect_error_(swing);
}

void GainLoop::step(double swing, bool hold, double dt) {
    rect_ += (rect_error_(swing) - rect_) * (1 - std::exp(-dt / p_.rect_tau));
    if (hold) return;
    vctrl_ += ota_(rect_) * dt / p_.loop_cap;
    vctrl_ = std::clamp(vctrl_, p_.vctrl_low, p_.vctrl_high);
}

// CLOCK PATH

ClockPath::ClockPath(const Parameters& p) : p_(p), clock_i_crossing_(CLOCK_I_CROSSING) {}

double ClockPath::phase(int slicer, int code) const {
    code &= 63;
    switch (slicer) {
        case D0: return p_.phase_d0[code];
        case D1: return p_.phase_d1[code];
        case E0: return p_.phase_e0[code];
        default: return p_.phase_e1[code];
    }
}

double ClockPath::after_d0(int slicer, int code) const {
    double delay = std::fmod(phase(slicer, code) - phase(D0, code), p_.clock_period);
    return delay < 0 ? delay + p_.clock_period : delay;
}

double ClockPath::step(int from_code, int to_code) const {
    double period = p_.clock_period;
    double move = std::fmod(phase(D0, to_code) - phase(D0, from_code), period);
    if (move > period / 2) move -= period;
    if (move <= -period / 2) move += period;
    return move;
}

// CONTROL WORDS

int sign_magnitude(unsigned bits, int magnitude_bits) {
    int magnitude = bits & ((1u << magnitude_bits) - 1);
    return (bits >> magnitude_bits) & 1 ? -magnitude : magnitude;
}

unsigned to_sign_magnitude(int value, int magnitude_bits) {
    unsigned magnitude = std::min<unsigned>(std::abs(value), (1u << magnitude_bits) - 1);
    return (value < 0 ? 1u << magnitude_bits : 0u) | magnitude;
}

int gray_to_binary(unsigned gray) {
    unsigned binary = gray;
    for (unsigned shift = gray >> 1; shift; shift >>= 1) binary ^= shift;
    return static_cast<int>(binary);
}

unsigned binary_to_gray(unsigned binary) { return binary ^ (binary >> 1); }

// PRBS7

int Prbs7::next() {
    int bit = (state_ >> 6) & 1;
    unsigned feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = ((state_ << 1) | feedback) & 0x7F;
    return bit;
}

}  // namespace model
