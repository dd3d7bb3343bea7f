#include <cmath>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "link.hpp"
#include "training.hpp"

using namespace model;
using namespace model::testing;

namespace {

constexpr double UI = 625e-12;
// bit 0's eye centre: tx_start, the extra 70 ns of flight, pulse_start and 0.75 UI
constexpr double FIRST_CENTRE = 2e-9 + 70e-9 + 1.1e-9 + 0.75 * UI;

LinkOptions quiet() {
    LinkOptions options;
    options.noise = false;
    return options;
}

Parameters with(const std::string& replacements) {
    std::string text = parameter_text();
    std::istringstream lines(replacements);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        fields >> name;
        text = replace_entry(text, name, line);
    }
    return parse_parameters(text, "scratch");
}

}  // namespace

MODEL_TEST(estimate_arithmetic) {
    check.near(log_q(0), std::log(0.5), 1e-12, "Q(0)");
    check.near(log_q(7.034484), std::log(1e-12), 1e-3, "Q at 1e-12");
    check.near(log_q(29.9999), log_q(30.0001), 1e-2, "series joins erfc at 30");
    check.expect(std::isfinite(log_q(100)), "Q(100) stays finite as a logarithm");

    LogMean one, two;
    one.add(std::log(1e-3));
    one.add(std::log(1e-5));
    two.add(std::log(1e-5));
    two.add(std::log(1e-3));
    check.near(one.log10_mean(), std::log10(5.05e-4), 1e-9, "mean, larger first");
    check.near(two.log10_mean(), std::log10(5.05e-4), 1e-9, "mean, smaller first");
    LogMean zero;
    zero.add(-INFINITY);
    zero.add(std::log(1e-3));
    check.near(zero.log10_mean(), std::log10(5e-4), 1e-9, "a certain pass counts as a bit");
    check.throws([] { LogMean().log10_mean(); }, "an estimate of no bits");
}

MODEL_TEST(eye_reference_of_the_test_pulse) {
    Parameters p = read_parameters(parameter_file());
    Link link(p, quiet());
    check.near(link.reference().centre, 1.1e-9 + 0.75 * UI, 1e-15, "eye centre after the bit start");
    check.near(link.reference().amplitude, 0.4, 1e-9, "eye amplitude");
    check.near(link.reference().height, 0.4, 1e-9, "eye height");
}

MODEL_TEST(signal_is_the_sent_prbs7) {
    Parameters p = read_parameters(parameter_file());
    Link link(p, quiet());
    // 1111111 0000001 0000011
    check.near(link.signal(FIRST_CENTRE, 0.9), 0.2, 1e-12, "bit 0 is a one");
    check.near(link.signal(FIRST_CENTRE + 7 * UI, 0.9), -0.2, 1e-12, "bit 7 is a zero");
    check.near(link.signal(FIRST_CENTRE + 13 * UI, 0.9), 0.2, 1e-12, "bit 13 is a one");
    check.near(link.signal(FIRST_CENTRE + 13 * UI, 1.1), 0.2 * std::pow(10, 4.5 / 20), 1e-9, "scaled by the VGA");
    check.near(link.signal(73.0e-9, 0.9), 0, 0, "silent before the first bit");
    check.near(link.signal(73.1e-9 + 0.25 * UI, 0.9), 0.1, 1e-12, "half way up the first edge from zero");

    // falling edge from bit 6 to bit 7 crosses zero 0.25 UI into bit 7
    double crossing = 2e-9 + 70e-9 + 7 * UI + 1.1e-9 + 0.25 * UI;
    check.near(link.signal(crossing, 0.9), 0, 1e-12, "zero at the crossing");
    check.expect(link.signal(crossing - 0.1 * UI, 0.9) > 0.05, "still high before the crossing");
    check.expect(link.signal(crossing + 0.1 * UI, 0.9) < -0.05, "low after the crossing");
    check.near(link.signal_slope(crossing, 0.9), -0.4 / (0.5 * UI), 1e3, "falling slope");

    long index = -1;
    check.expect(link.bit_at(FIRST_CENTRE + 7.4 * UI, &index) == -1 && index == 7, "bit 7 sampled late");
    check.expect(link.bit_at(FIRST_CENTRE + 6.6 * UI, &index) == -1 && index == 7, "bit 7 sampled early");
    check.expect(link.bit_at(FIRST_CENTRE - 2 * UI, &index) == 0, "no bit before the data");
    check.near(link.eye_offset(FIRST_CENTRE + 20.1 * UI), 0.1, 1e-9, "a late instant reads positive");
}

MODEL_TEST(frequency_offset_and_sinusoid_move_the_bits) {
    Parameters p = read_parameters(parameter_file());
    LinkOptions fast = quiet();
    fast.jitter.ppm = 1000;
    Link link(p, fast);
    long index = -1;
    double ui_tx = UI / 1.001;
    link.bit_at(FIRST_CENTRE + 1000 * ui_tx, &index);
    check.expect(index == 1000, "bit 1000 one UI early at +1000 ppm, found " + std::to_string(index));
    check.near(link.eye_offset(FIRST_CENTRE + 1000 * ui_tx), 0, 1e-6, "centred on the fast bit");

    LinkOptions wobble = quiet();
    wobble.jitter.sj_uipp = 0.5;
    wobble.jitter.sj_hz = 1e6;
    wobble.jitter.sj_from = 72e-9;
    Link moved(p, wobble);
    // a quarter period of 1 MHz after the sinusoid starts, the bits are 0.25 UI late
    long quarter = std::lround(250e-9 / UI);
    double nominal = FIRST_CENTRE + quarter * UI;
    check.near(moved.eye_offset(nominal + 0.25 * UI), 0, 0.01, "a quarter period in, 0.25 UI late");
    check.near(moved.eye_offset(nominal + 800 * UI), 0.25, 0.02, "three quarters in, 0.25 UI early");
}

MODEL_TEST(words_hold_bits_in_time_order) {
    Parameters p = read_parameters(parameter_file());
    for (int side : {-1, 1}) {
        LinkOptions options = quiet();
        options.sampling_offset = side * 0.2 * UI;
        Link link(p, options);
        Controls controls;
        controls.code = 15;
        controls.dac = -10;
        controls.hold = true;
        link.loop().force(0.9, 0.4);
        std::vector<int> data, edge;
        while (link.time() < 200e-9) {
            Word word = link.cycle(controls);
            if (link.time() < 100e-9) continue;
            for (int k = 0; k < 8; ++k) {
                data.push_back((word.data >> k) & 1);
                edge.push_back((word.edge >> k) & 1);
            }
        }
        bool prbs = true, edges = true;
        for (size_t n = 7; n < data.size(); ++n) prbs = prbs && data[n] == (data[n - 6] ^ data[n - 7]);
        for (size_t n = 0; n + 1 < data.size(); ++n) edges = edges && edge[n] == data[side > 0 ? n + 1 : n];
        std::string where = side > 0 ? " sampled late" : " sampled early";
        check.expect(prbs, "data words follow PRBS7, earliest bit first," + where);
        check.expect(edges, side > 0 ? "late edge bit k equals data bit k+1" : "early edge bit k equals data bit k");
    }
}

MODEL_TEST(calibration_input_is_the_offsets_alone) {
    Parameters p = read_parameters(parameter_file());
    Link link(p, quiet());
    Controls controls;
    controls.cal_en = true;
    controls.hold = true;
    controls.trim[D0] = -15;  // d0 at 3 - 60 mV, the rest positive or negative by their own offsets
    link.loop().force(0.9, 0);
    Word word;
    while (link.time() < 120e-9) word = link.cycle(controls);
    // chain 14 mV through the VGA dominates every slicer but d0
    check.expect((word.data & 0x55) == 0, "d0 reads zero");
    check.expect((word.data & 0xAA) == 0xAA, "d1 reads one");
    check.expect(word.edge == 0xFF, "e0 and e1 read one");
}

MODEL_TEST(bathtub_from_noise_and_jitter) {
    // offsets at zero, so each bit's margin is its level alone
    Parameters noisy = with("noise_rms 0.05\nsensitivity 0\nchain_offset 0\nslicer_offset 0 0 0 0");
    Controls controls;
    controls.code = 15;
    std::vector<BathtubPoint> points = bathtub(noisy, controls, 0.9, 8192, 0, 0.125);
    check.expect(points.size() == 9, "nine points at 1/8 UI");
    double q4 = std::log10(3.16712e-5);
    double transitions = std::log10(64.0 / 127 * 0.0227501 + 63.0 / 127 * 3.16712e-5);
    check.near(points[4].log10_ber, q4, 0.01, "centre: 0.2 V against 50 mV");
    check.near(points[1].log10_ber, transitions, 0.03, "0.375 UI early");
    check.near(points[7].log10_ber, transitions, 0.03, "0.375 UI late");
    check.expect(points[4].bits >= 8192, "bits counted");

    Parameters jittery = with("noise_rms 0\nsensitivity 0\nchain_offset 0\nslicer_offset 0 0 0 0");
    points = bathtub(jittery, controls, 0.9, 8192, 50e-12, 0.125);
    double rj = std::log10(64.0 / 127 * 0.0590799);  // 0.1 V against 1.28e9 V/s times 50 ps
    check.near(points[1].log10_ber, rj, 0.03, "random jitter, early side");
    check.near(points[7].log10_ber, rj, 0.03, "random jitter, late side");
}

MODEL_TEST(power_up_settles_the_gain) {
    Parameters p = read_parameters(parameter_file());
    double settled = 0;
    double time = agc_settling_time(p, &settled);
    check.near(settled, 0.9, 0.01, "settled vctrl where rect_error and the OTA cross zero");
    check.expect(time > 50e-9 && time < 1e-6, "settling time " + std::to_string(time * 1e6) + " us");
}

MODEL_TEST(eye_file_for_the_measurements) {
    Parameters p = read_parameters(parameter_file());
    EyeRequest request;
    request.code = 47;
    request.dac = -10;
    request.vctrl = 0.9;
    request.start = 80e-9;
    request.stop = 82e-9;
    request.step = UI / 64;
    std::string path = write_scratch("eye.dat", "");
    {
        std::ofstream out(path);
        write_eye(p, request, out);
    }
    std::ifstream in(path);
    std::string header;
    std::getline(in, header);
    check.expect(header == "time v(slc) v(ck0)", "header '" + header + "'");
    std::vector<double> time, slicer, clock;
    double t, v, c;
    while (in >> t >> v >> c) {
        time.push_back(t);
        slicer.push_back(v);
        clock.push_back(c);
    }
    check.expect(time.size() == 205, "rows " + std::to_string(time.size()));

    double crossing = 30e-12 + 100e-12 + 47 * 1.25e-9 / 64 + 64 * 1.25e-9;
    double found = -1;
    for (size_t i = 1; i < time.size(); ++i)
        if (clock[i - 1] < 0.9 && clock[i] >= 0.9)
            found = time[i - 1] + (0.9 - clock[i - 1]) / (clock[i] - clock[i - 1]) * (time[i] - time[i - 1]);
    check.near(found, crossing, 0.1e-12, "ck0 rising through mid-rail");

    double centre = FIRST_CENTRE + 12 * UI;  // bit 12 is a zero
    size_t row = static_cast<size_t>((centre - 80e-9) / (UI / 64));
    check.near(slicer[row], -0.2, 1e-9, "slicer input at bit 12");
    request.step = UI / 32;
    std::ofstream sink(write_scratch("coarse.dat", ""));
    check.throws([&] { write_eye(p, request, sink); }, "a step coarser than UI/64");
}
