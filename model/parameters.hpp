#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One corner's block measurements, SI units
struct Parameters {
    std::string corner;
    double vdd = 0, temp = 0;
    double ui = 0, clock_period = 0;
    double tx_start = 0, tx_vppd = 0, bench_flight = 0;

    double pulse_vctrl = 0, pulse_step = 0, pulse_start = 0;
    std::vector<double> pulse;

    std::vector<double> vga_vctrl, vga_gain_db;
    std::vector<double> rect_swing, rect_error;
    double rect_tau = 0;
    std::vector<double> ota_input, ota_current;
    double loop_cap = 0;
    double vctrl_low = 0, vctrl_high = 0;

    double chain_offset = 0;
    std::vector<double> dac_offset;     // signed codes -31..+31
    std::vector<double> slicer_offset;  // d0 d1 e0 e1
    std::vector<double> trim_offset;    // signed codes -15..+15
    double aperture = 0, sensitivity = 0, noise_rms = 0;

    std::vector<double> phase_d0, phase_e0, phase_d1, phase_e1;  // binary codes 0..63
};

Parameters read_parameters(const std::string& path);
std::string read_text(const std::string& path, const std::string& what);  // refuses a last line cut short
Parameters parse_parameters(const std::string& text, const std::string& source);

}  // namespace model
