#pragma once

#include <memory>

#include "link.hpp"

namespace model {

// Sequencer states and error codes of the logic (rtl/README.md)
enum State { RESET = 0, AGC = 1, CAL = 2, CDR = 3, READY = 4, FAIL = 5 };

enum Register {
    CONTROL = 0x00, STATUS = 0x01, PI_CODE = 0x02, DAC_CODE = 0x03, TRIM_D = 0x04, TRIM_E = 0x05,
    CDR_FREQUENCY = 0x06, PRBS_ERRORS = 0x07, PRBS_WORDS = 0x08, SCAN_ERRORS = 0x09, AGC_WAIT = 0x0A,
    CAL_SETTLE = 0x0B, CAL_TIMEOUT = 0x0C, CDR_TIMEOUT = 0x0D, LOCK_WINDOW = 0x0E, SCAN_OFFSET = 0x0F,
    SCAN_RELOCK = 0x10, SCAN_DWELL = 0x11, CDR_KP = 0x12, CDR_KI = 0x13,
};

// CDR frequency register: +-3072 LSB of 2^-12 code an update, an update every 4 words (64 UI), 32 codes a UI
constexpr int CDR_FREQUENCY_LIMIT = 3072;
constexpr double CDR_FREQUENCY_LSB_PPM = 1e6 / (4096.0 * 64 * 32);
constexpr double CDR_FREQUENCY_RANGE_PPM = CDR_FREQUENCY_LIMIT * CDR_FREQUENCY_LSB_PPM;  // 366 ppm

struct Status {
    bool ready = false, cal_fail = false;
    int error_code = 0, state = 0;
};

// The logic as the link sees it: one clk_div4 cycle at a time
class Logic {
public:
    virtual ~Logic() = default;
    virtual void reset(bool asserted) = 0;           // rst_n, acts at once
    virtual void clock(const Word& word) = 0;        // rising then falling edge of clk_div4
    virtual bool word_clk() const = 0;
    virtual Controls controls() const = 0;
    virtual Status status() const = 0;
    virtual void bus(bool write, int address, int data) = 0;
    virtual int read_data() const = 0;
};

std::unique_ptr<Logic> make_verilated_logic();

}  // namespace model
