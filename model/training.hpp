#pragma once

#include <ostream>
#include <vector>

#include "session.hpp"

namespace model {

struct Training {
    bool ready = false;
    double time = -1;  // READY after power-up (s)
    Status status;
    Controls controls;
    double mean_code = 0;
    double vctrl = 0;
};

constexpr double TRAINING_LIMIT = 400e-6;
constexpr int MEAN_CODE_WORDS = 16;

Training train(Session& session, double limit = TRAINING_LIMIT);
int rounded_code(double mean_code);

// power-up to the last instant outside 0.1 dB of the final gain, loop free, data from tx_start
double agc_settling_time(const Parameters& p, double* final_vctrl = nullptr);

struct EyeRequest {
    int code = 0, dac = 0;
    double vctrl = 0;
    double start = 0, stop = 0, step = 0;
};

void write_eye(const Parameters& p, const EyeRequest& request, std::ostream& out);
double clock_pin_crossing(const Parameters& p, int code, double after);  // first ck0 rising crossing at or after

struct BathtubPoint {
    double offset_ui;
    double log10_ber;
    uint64_t bits;
};

std::vector<BathtubPoint> bathtub(const Parameters& p, const Controls& controls, double vctrl, long bits,
                                  double rj, double step_ui);

}  // namespace model
