#pragma once

#include <cstdint>
#include <vector>

#include "parameters.hpp"

namespace model {

// Piecewise-linear curve over rising x
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y, bool extrapolate);
    double operator()(double x) const;

private:
    std::vector<double> x_, y_;
    bool extrapolate_ = false;
};

// Transmitter to slicer input, and the offsets at the slicer
class FrontEnd {
public:
    explicit FrontEnd(const Parameters& p);

    double gain_db(double vctrl) const { return vga_(vctrl); }
    double gain(double vctrl) const;        // linear VGA gain
    double pulse_scale(double vctrl) const; // against the gain at pulse_vctrl
    // linear between samples; the slope is that of the segment
    double pulse(double after_bit_start, double* slope = nullptr) const {
        if (after_bit_start <= first_ || after_bit_start >= last_) {
            if (slope) *slope = 0;
            return 0;
        }
        double position = (after_bit_start - first_) * inverse_step_;
        size_t i = static_cast<size_t>(position);
        double rise = samples_[i + 1] - samples_[i];
        if (slope) *slope = rise * inverse_step_;
        return samples_[i] + (position - i) * rise;
    }
    double pulse_first() const { return first_; }
    double pulse_last() const { return last_; }

    double chain_offset(int dac_code, double vctrl) const;  // at the slicer input
    double slicer_offset(int slicer, int trim_code) const;  // slicer order d0 d1 e0 e1

private:
    const Parameters& p_;
    Curve vga_;
    const std::vector<double>& samples_;
    double first_, last_, inverse_step_;
};

// Rectifier, loop amplifier and loop capacitor
class GainLoop {
public:
    explicit GainLoop(const Parameters& p);

    void power_up(double swing);
    void step(double swing, bool hold, double dt);
    double vctrl() const { return vctrl_; }
    double rect() const { return rect_; }
    void force(double vctrl, double swing);
    double rect_error(double swing) const { return rect_error_(swing); }
    double ota_current(double input) const { return ota_(input); }

private:
    const Parameters& p_;
    Curve rect_error_, ota_;
    double vctrl_ = 0, rect_ = 0;
};

// Slicer clock pins against the bench clock I
enum Slicer { D0 = 0, D1 = 1, E0 = 2, E1 = 3 };

class ClockPath {
public:
    explicit ClockPath(const Parameters& p);

    double phase(int slicer, int code) const;          // after the clock I crossing, modulo a period
    double after_d0(int slicer, int code) const;       // pin delay behind ck0 in the same period, 0..T
    double step(int from_code, int to_code) const;     // ck0 move, wrapped to half a period
    double clock_i_crossing() const { return clock_i_crossing_; }

private:
    const Parameters& p_;
    double clock_i_crossing_;
};

// Sign-magnitude control words
int sign_magnitude(unsigned bits, int magnitude_bits);
unsigned to_sign_magnitude(int value, int magnitude_bits);
int gray_to_binary(unsigned gray);
unsigned binary_to_gray(unsigned binary);

// PRBS7 of the bench transmitter: x^7 + x^6 + 1 from all ones, first seven bits ones
class Prbs7 {
public:
    int next();

private:
    unsigned state_ = 0x7F;
};

}  // namespace model
