#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <limits>

#include "options.hpp"
#include "training.hpp"

namespace model {

namespace {

constexpr double RANDOM_JITTER = 1.5e-12;
constexpr long JTOL_BITS = 1L << 20;
constexpr long CHECKED_BITS = 1L << 14;
constexpr double BATHTUB_STEP_UI = 1.0 / 32;
constexpr long SINUSOID_SETTLE_CYCLES = 2000;  // 10 us, several CDR time constants

std::ofstream open_output(const std::string& path) {
    std::ofstream out(path);
    if (!out) throw ModelError("cannot write " + path);
    return out;
}

void print_training(const Training& t, double settling) {
    print_figure("ready", t.ready);
    print_figure("cal_fail", t.status.cal_fail);
    print_figure("error_code", t.status.error_code);
    print_figure("state", t.status.state);
    print_figure("pi_code", rounded_code(t.mean_code));
    print_figure("dac_code", t.controls.dac);
    print_figure("trim_d0", t.controls.trim[D0]);
    print_figure("trim_d1", t.controls.trim[D1]);
    print_figure("trim_e0", t.controls.trim[E0]);
    print_figure("trim_e1", t.controls.trim[E1]);
    print_figure("vctrl_v", t.vctrl);
    print_figure("agc_settling_us", settling * 1e6);
    if (t.ready) print_figure("training_us", t.time * 1e6);
}

}  // namespace

void print_figure(const std::string& name, double value) {
    if (!std::isfinite(value)) throw ModelError(name + " has no finite value");
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

void inform(const std::string& text) { std::cerr << text << std::endl; }

// TRAIN

int command_train(const Arguments& words) {
    Options options(words, {"parameters", "trace", "bits", "seed"});
    Parameters p = read_parameters(options.text("parameters"));
    LinkOptions link;
    link.seed = options.count_or("seed", 1, 0);
    link.jitter.rj = RANDOM_JITTER;
    long bits = options.count_or("bits", CHECKED_BITS, 1);

    Session session(p, link, make_verilated_logic());
    std::ofstream trace;
    if (options.has("trace")) {
        trace = open_output(options.text("trace"));
        session.trace_to(&trace);
    }
    Training t = train(session);
    double settling = agc_settling_time(p);
    if (!t.ready) {
        // a link that does not train is a result, so its status is printed and judged by the caller
        print_training(t, settling);
        inform("train: no READY (state " + std::to_string(t.status.state) + ", error code " +
               std::to_string(t.status.error_code) + ")");
        return 0;
    }

    session.link().start_estimate();
    while (static_cast<long>(session.link().decisions()) < bits) session.cycle();
    print_training(t, settling);
    print_figure("bit_errors", session.link().decision_errors());
    print_figure("bits_checked", session.link().decisions());
    return 0;
}

// EYE

int command_eye(const Arguments& words) {
    Options options(words, {"parameters", "pi-code", "dac", "trims", "vctrl", "start", "stop", "wave", "step"});
    Parameters p = read_parameters(options.text("parameters"));
    EyeRequest request;
    double code = options.number("pi-code");
    double dac = options.number("dac");
    if (code != std::floor(code) || code < 0 || code > 63) throw ModelError("--pi-code must be 0..63");
    if (dac != std::floor(dac) || std::fabs(dac) > 31) throw ModelError("--dac must be -31..31");
    // the trims act inside the slicers and leave v(slc) alone, so they are only checked
    std::vector<double> trims = options.numbers("trims");
    if (trims.size() != 4) throw ModelError("--trims takes four values (d0,d1,e0,e1)");
    for (double trim : trims)
        if (trim != std::floor(trim) || std::fabs(trim) > 15) throw ModelError("--trims must be -15..15");
    request.code = static_cast<int>(code);
    request.dac = static_cast<int>(dac);
    request.vctrl = options.number("vctrl");
    if (request.vctrl < p.vctrl_low || request.vctrl > p.vctrl_high) throw ModelError("--vctrl lies outside vctrl_range");
    request.start = options.number("start");
    request.stop = options.number("stop");
    request.step = options.number_or("step", p.ui / 64);

    std::string path = options.text("wave");
    std::ofstream out = open_output(path);
    write_eye(p, request, out);
    out.close();
    if (!out) throw ModelError("cannot write " + path);

    print_figure("sampling_instant_s", clock_pin_crossing(p, request.code, request.start) + p.aperture);
    print_figure("aperture_s", p.aperture);
    return 0;
}

// JITTER TOLERANCE

int command_jtol(const Arguments& words) {
    Options options(words, {"parameters", "sj-uipp", "sj-hz", "ppm", "rj", "bits", "seed", "trace"});
    Parameters p = read_parameters(options.text("parameters"));
    LinkOptions link;
    link.jitter.sj_uipp = options.number_or("sj-uipp", 0.25);
    link.jitter.sj_hz = options.number_or("sj-hz", 20e6);
    link.jitter.sj_from = std::numeric_limits<double>::infinity();
    link.jitter.ppm = options.number_or("ppm", 300);
    link.jitter.rj = options.number_or("rj", RANDOM_JITTER);
    if (std::fabs(link.jitter.ppm) > CDR_FREQUENCY_RANGE_PPM)
        throw ModelError("--ppm " + options.text("ppm") + " lies beyond the +-" +
                         std::to_string(static_cast<int>(CDR_FREQUENCY_RANGE_PPM)) +
                         " ppm that the CDR's frequency register can hold");
    link.seed = options.count_or("seed", 1, 0);
    long bits = options.count_or("bits", JTOL_BITS, JTOL_BITS);

    Session session(p, link, make_verilated_logic());
    std::ofstream trace;
    if (options.has("trace")) {
        trace = open_output(options.text("trace"));
        session.trace_to(&trace);
    }
    Training t = train(session);

    // A link that never reaches READY is stressed and counted all the same, with
    // whatever codes the logic left, so its error rate is what fails the row.
    if (!t.ready)
        inform("jtol: no READY (state " + std::to_string(t.status.state) + ", error code " +
               std::to_string(t.status.error_code) + "), error rate taken at the codes the logic left");

    // the sinusoid starts once the link is trained, as on a jitter-tolerance bench
    session.link().start_sinusoidal_jitter(session.time());
    session.cycles(SINUSOID_SETTLE_CYCLES);
    session.link().start_estimate();
    while (static_cast<long>(session.link().estimate().count()) < bits) session.cycle();

    inform("jtol: " + std::to_string(session.link().decision_errors()) + " decision errors in " +
           std::to_string(session.link().decisions()) + " bits, noise " + std::to_string(p.noise_rms * 1e3) +
           " mV rms, random jitter " + std::to_string(link.jitter.rj * 1e12) + " ps rms");
    print_figure("jtol_log10_ber", session.link().estimate().log10_mean());
    print_figure("bits", session.link().estimate().count());
    print_figure("bit_errors", session.link().decision_errors());
    print_figure("ready", t.ready);
    if (t.ready) print_figure("training_us", t.time * 1e6);
    return 0;
}

// BATHTUB

int command_bathtub(const Arguments& words) {
    Options options(words, {"parameters", "out", "bits", "seed"});
    Parameters p = read_parameters(options.text("parameters"));
    long bits = options.count_or("bits", JTOL_BITS, JTOL_BITS);
    std::ofstream out = open_output(options.text("out"));

    LinkOptions link;
    link.seed = options.count_or("seed", 1, 0);
    link.jitter.rj = RANDOM_JITTER;
    Session session(p, link, make_verilated_logic());
    Training t = train(session);
    if (!t.ready) {
        inform("bathtub: no READY");
        return 1;
    }
    Controls controls = t.controls;
    controls.code = rounded_code(t.mean_code);
    std::vector<BathtubPoint> points = bathtub(p, controls, t.vctrl, bits, RANDOM_JITTER, BATHTUB_STEP_UI);

    out << "offset_ui,log10_ber_estimate,bits\n";
    double best = 0, width_low = 0, width_high = 0;
    bool open = false;
    for (const BathtubPoint& point : points) {
        out << point.offset_ui << ',' << point.log10_ber << ',' << point.bits << '\n';
        if (point.offset_ui == 0) best = point.log10_ber;
        if (point.log10_ber <= -12) {
            if (!open) width_low = point.offset_ui;
            width_high = point.offset_ui;
            open = true;
        }
    }
    out.close();
    if (!out) throw ModelError("cannot write " + options.text("out"));
    print_figure("pi_code", controls.code);
    print_figure("log10_ber_at_code", best);
    print_figure("eye_width_ui_at_1e12", open ? width_high - width_low : 0);
    print_figure("bits", points.front().bits);
    return 0;
}

}  // namespace model
