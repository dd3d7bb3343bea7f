#pragma once

#include <complex>
#include <string>
#include <vector>

#include "prbs.hpp"
#include "trace.hpp"

namespace measure {

// PRBS
struct SampledStream {
    Bits data;
    Bits edges;
};

struct SamplingClock {
    Edge edge = Edge::rise;
    double threshold = 0;
    double delay = 0;
    double start = 0;
    size_t skip_words = 0;
};

struct PrbsResult {
    Alignment alignment;
    size_t bits_compared = 0;
    size_t edge_errors = 0;
    size_t edges_compared = 0;
};

Bits sample_words(const Trace& clock, const std::vector<Trace>& columns, const SamplingClock& sampling);
PrbsResult check_prbs7(const Bits& data, const Bits& edges);

// EYE
struct EyeWindow {
    double ui = 0;
    double instant = 0;
    double start = 0;
    double stop = 0;
};

struct EyeResult {
    double height = 0;
    double amplitude = 0;
    double centre_offset = 0;  // instant minus eye centre, seconds
    size_t samples = 0;
    std::vector<double> heights_at_offsets;
};

EyeResult measure_eye(const Trace& signal, const EyeWindow& window, const std::vector<double>& offsets);

// MARGIN
struct MarginResult {
    double left = 0;
    double right = 0;
    double sampling() const { return left < right ? left : right; }
};

MarginResult measure_margin(const Trace& signal, const EyeWindow& window, double threshold);

// ENERGY
struct EnergyResult {
    double energy_per_bit = 0;
    double supply_current = 0;
};

EnergyResult measure_energy(const Trace& current, double vdd, double start, double stop, double ui);

// RETURN LOSS
struct ReturnLossResult {
    double loss_db = 0;
    double frequency = 0;
};

ReturnLossResult measure_return_loss(const std::vector<double>& frequency,
                                     const std::vector<std::complex<double>>& impedance, double z0, double fmax);

// CROSSOVER
double measure_crossover(const std::vector<double>& frequency, const std::vector<double>& magnitude, double level);

// PULSE
struct PulseResult {
    double peak_time = 0;
    double peak = 0;
};

PulseResult measure_pulse(const Trace& signal, double start, double stop);

// PHASE
struct PhaseResult {
    double phase = 0;
    size_t crossings = 0;
    double spread = 0;
};

struct PhaseSettings {
    double threshold = 0;
    Edge edge = Edge::rise;
    double period = 0;
    double start = 0;
    double stop = 0;
};

PhaseResult measure_phase(const Trace& signal, const Trace* reference, const PhaseSettings& settings);

// MEAN
struct MeanResult {
    double mean = 0;
    double min = 0;
    double max = 0;
};

MeanResult measure_mean(const Trace& signal, double start, double stop);

// PULSE FIT
struct PulseFitSettings {
    std::string symbols;  // one a bit from first: '1' is +1, '0' is -1, '.' is idle at zero
    double ui = 0;
    double first = 0;  // start of symbol 0
    double step = 0;   // pulse sample spacing, ui divided by a whole number
    size_t span = 0;   // pulse length in ui
    double start = 0;  // fit window
    double stop = 0;
};

struct PulseFitResult {
    std::vector<double> pulse;  // response to one '1' from zero, at k * step after its start
    double peak = 0;
    double peak_time = 0;
    double offset = 0;
    double residual = 0;  // rms
    size_t equations = 0;
};

PulseFitResult fit_pulse(const Trace& signal, const PulseFitSettings& settings);

// COMPRESSION
struct CompressionResult {
    double input_amplitude = 0;  // peak input, either sign, where the gain has fallen by the given dB
    double small_signal_gain = 0;
};

CompressionResult measure_compression(const std::vector<double>& input, const std::vector<double>& output, double db);

}  // namespace measure
