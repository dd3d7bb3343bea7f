#pragma once

#include <cstdint>
#include <limits>
#include <random>
#include <vector>

#include "analog.hpp"
#include "parameters.hpp"

namespace model {

// The lane's channel carries 71 ns of flight, the block decks bench_flight.
constexpr double LANE_FLIGHT = 71e-9;
constexpr int WORD_BITS = 8;

struct Jitter {
    double sj_uipp = 0;
    double sj_hz = 0;
    double sj_from = 0;   // transmitter time (s) where the sinusoid starts, from zero phase
    double ppm = 0;   // transmitter faster for a positive offset
    double rj = 0;    // rms, s
};

struct LinkOptions {
    Jitter jitter;
    bool noise = true;             // random noise and jitter in the decisions
    uint64_t seed = 1;
    double data_delay = 0;         // transmitter silent this long past tx_start
    double data_stop = 1;          // and silent again from this time on (s)
    double sampling_offset = 0;    // added to every sampling instant
    bool estimate_only = false;    // data estimate alone: no decisions, no gain loop
};

// refuses settings that describe no transmitter, before anything runs
void check_link_options(const Parameters& p, const LinkOptions& options);

struct Controls {
    int code = 0;                   // binary interpolator code
    int dac = 0;                    // signed
    int trim[4] = {0, 0, 0, 0};     // signed, d0 d1 e0 e1
    bool hold = false;
    bool cal_en = false;
};

struct Word {
    uint8_t data = 0, edge = 0;  // bit 0 earliest
};

// Mean of probabilities kept as logarithms, so that tails far below 1e-300 still add up
class LogMean {
public:
    void add(double log_probability);
    double log10_mean() const;
    uint64_t count() const { return count_; }

private:
    double log_sum_ = -std::numeric_limits<double>::infinity();
    uint64_t count_ = 0;
};

double log_q(double x);  // natural log of the Gaussian tail Q(x)

struct EyeReference {
    double centre = 0;     // bit start to eye centre at the slicer input, lane's flight included
    double amplitude = 0;  // mean one minus mean zero at the centre, at pulse_vctrl
    double height = 0;
    double mean_abs = 0;   // mean |v| over the PRBS7 period, the rectifier's view
};

class Link {
public:
    Link(const Parameters& p, const LinkOptions& options);

    Word cycle(const Controls& controls);
    double time() const { return next_ck0_; }
    double word_period() const { return 4 * p_.clock_period; }
    double data_settled() const { return first_bit_ + front_.pulse_last(); }  // whole pulses from here on

    GainLoop& loop() { return loop_; }
    const GainLoop& loop() const { return loop_; }
    const FrontEnd& front_end() const { return front_; }
    const ClockPath& clocks() const { return clocks_; }
    const EyeReference& reference() const { return reference_; }

    double signal(double t, double vctrl);         // transmitted data alone at the slicer input
    double signal_slope(double t, double vctrl);
    double swing(double vctrl, bool cal_en, int dac, double from, double to);  // rectifier's eye amplitude
    int bit_at(double instant, long* index);       // transmitted bit (+1, -1) sampled at instant, 0 before data
    double eye_offset(double instant);             // from the nearest eye centre, in UI

    void start_sinusoidal_jitter(double from);  // for bits not yet sent
    void stop_data(double from);                // likewise
    void start_estimate();
    void stop_estimate() { estimating_ = false; }
    const LogMean& estimate() const { return estimate_; }
    uint64_t decision_errors() const { return decision_errors_; }
    uint64_t decisions() const { return decisions_; }
    uint64_t total_errors() const { return total_errors_; }  // every data decision against the sent bit

private:
    void extend(long last_bit);
    double sum(double t, double* slope = nullptr);  // unscaled superposition of the sent bits
    double bit_start(long n);
    EyeReference find_reference();

    const Parameters& p_;
    LinkOptions options_;
    FrontEnd front_;
    GainLoop loop_;
    ClockPath clocks_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    double first_bit_;   // transmitter bit 0 start, lane's flight added
    double ui_tx_;
    std::vector<int8_t> bits_;
    std::vector<double> starts_;
    Prbs7 prbs_;

    EyeReference reference_;
    double next_ck0_;
    int code_;

    bool estimating_ = false;
    LogMean estimate_;
    uint64_t decision_errors_ = 0, decisions_ = 0, total_errors_ = 0;
};

}  // namespace model
