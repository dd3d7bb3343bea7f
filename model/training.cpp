#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace model {

namespace {
constexpr double SETTLING_BAND_DB = 0.1;
constexpr double SETTLING_RUN = 20e-6;
constexpr double CLOCK_EDGE = 40e-12;  // ramp of the written ck0, 0 to vdd
}  // namespace

// TRAINING

Training train(Session& session, double limit) {
    Training result;
    session.power_up();
    long max_cycles = static_cast<long>(limit / session.link().word_period());
    session.run_until([&] {
        Status s = session.status();
        return s.ready || s.state == FAIL;
    }, max_cycles);

    result.status = session.status();
    result.ready = result.status.ready;
    if (result.ready) result.time = session.time();
    result.controls = session.controls();
    result.mean_code = session.mean_code(MEAN_CODE_WORDS);
    result.vctrl = session.link().loop().vctrl();
    return result;
}

int rounded_code(double mean_code) { return static_cast<int>(std::lround(mean_code)) % 64; }

// POWER-UP SETTLING

double agc_settling_time(const Parameters& p, double* final_vctrl) {
    LinkOptions options;
    options.noise = false;
    Link link(p, options);
    Controls controls;
    FrontEnd front(p);

    std::vector<std::pair<double, double>> gains;
    while (link.time() < SETTLING_RUN) {
        link.cycle(controls);
        gains.emplace_back(link.time(), front.gain_db(link.loop().vctrl()));
    }
    double final_gain = gains.back().second;
    if (final_vctrl) *final_vctrl = link.loop().vctrl();
    for (auto it = gains.rbegin(); it != gains.rend(); ++it)
        if (std::fabs(it->second - final_gain) > SETTLING_BAND_DB) return it->first;
    return 0;
}

// EYE WAVEFORM

double clock_pin_crossing(const Parameters& p, int code, double after) {
    ClockPath clocks(p);
    double first = clocks.clock_i_crossing() + clocks.phase(D0, code);
    double periods = std::ceil((after - first) / p.clock_period);
    return first + std::max(0.0, periods) * p.clock_period;
}

void write_eye(const Parameters& p, const EyeRequest& request, std::ostream& out) {
    if (!(request.stop > request.start) || request.start < 0) throw ModelError("the eye window must rise from time zero on");
    if (!(request.step > 0) || request.step > p.ui / 64 * (1 + 1e-9)) throw ModelError("the eye step must be at most ui/64");
    LinkOptions options;
    options.noise = false;
    Link link(p, options);
    double offset = link.front_end().chain_offset(request.dac, request.vctrl);
    double period = p.clock_period;
    double first = clock_pin_crossing(p, request.code, 0);

    out << "time v(slc) v(ck0)\n";
    long count = static_cast<long>(std::floor((request.stop - request.start) / request.step + 1e-9));
    char line[128];
    for (long i = 0; i <= count; ++i) {
        double t = request.start + i * request.step;
        double v = link.signal(t, request.vctrl) + offset;

        double u = std::fmod(t - first, period);
        if (u < -period / 4) u += period;
        if (u >= 3 * period / 4) u -= period;
        double level = u < period / 4 ? 0.5 + u / CLOCK_EDGE : 0.5 - (u - period / 2) / CLOCK_EDGE;
        double clock = t < first - period / 4 ? 0 : p.vdd * std::clamp(level, 0.0, 1.0);
        std::snprintf(line, sizeof line, "%e %e %e \n", t, v, clock);
        out << line;
    }
}

// BATHTUB

std::vector<BathtubPoint> bathtub(const Parameters& p, const Controls& controls, double vctrl, long bits,
                                  double rj, double step_ui) {
    std::vector<BathtubPoint> points;
    int steps = static_cast<int>(std::lround(0.5 / step_ui));
    for (int i = -steps; i <= steps; ++i) {
        LinkOptions options;
        options.noise = false;
        options.estimate_only = true;
        options.jitter.rj = rj;
        options.sampling_offset = i * step_ui * p.ui;
        Link link(p, options);
        link.loop().force(vctrl, 0);
        Controls fixed = controls;
        fixed.hold = true;
        fixed.cal_en = false;
        while (link.time() < link.data_settled() + link.word_period()) link.cycle(fixed);
        link.start_estimate();
        while (static_cast<long>(link.estimate().count()) < bits) link.cycle(fixed);
        points.push_back({i * step_ui, link.estimate().log10_mean(), link.estimate().count()});
    }
    return points;
}

}  // namespace model
