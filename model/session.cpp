#include "session.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {
// Samples reach the logic one clk_div4 cycle after they are taken, within the
// deserialiser's 6.5 to 10.3 ns.
constexpr size_t DESERIALISER_CYCLES = 1;
constexpr size_t KEPT_CODES = 256;
constexpr int TRACE_EVERY = 4;  // clk_div4 cycles a trace row
}  // namespace

Session::Session(const Parameters& p, const LinkOptions& options, std::unique_ptr<Logic> logic)
    : p_(p), link_(p, options), logic_(std::move(logic)) {
    pipeline_.assign(DESERIALISER_CYCLES, Word{});
}

void Session::trace_to(std::ostream* out) {
    trace_ = out;
    if (trace_) *trace_ << "time_s,state,pi_code,vctrl_v,dac_code,trim_d0,trim_d1,trim_e0,trim_e1,hold,cal_en,"
                           "ready,cal_fail,error_code,bit_errors\n";
}

void Session::cycle() {
    Controls controls = logic_->controls();
    if (trace_ && count_ % TRACE_EVERY == 0) {
        Status s = logic_->status();
        *trace_ << link_.time() << ',' << s.state << ',' << controls.code << ',' << link_.loop().vctrl() << ','
                << controls.dac << ',' << controls.trim[D0] << ',' << controls.trim[D1] << ','
                << controls.trim[E0] << ',' << controls.trim[E1] << ',' << controls.hold << ','
                << controls.cal_en << ',' << s.ready << ',' << s.cal_fail << ',' << s.error_code << ','
                << link_.total_errors() << '\n';
    }
    ++count_;

    pipeline_.push_back(link_.cycle(controls));
    Word word = pipeline_.front();
    pipeline_.pop_front();
    if (clock_stopped_) return;

    bool before = logic_->word_clk();
    logic_->clock(word);
    if (!before && logic_->word_clk()) word_edge();
}

void Session::word_edge() {
    codes_.push_back(logic_->controls().code);
    if (codes_.size() > KEPT_CODES) codes_.pop_front();
    if (on_word) on_word();
}

void Session::cycles(long count) {
    for (long i = 0; i < count; ++i) cycle();
}

bool Session::run_until(const std::function<bool()>& done, long max_cycles) {
    for (long i = 0; i < max_cycles; ++i) {
        if (done()) return true;
        cycle();
    }
    return done();
}

void Session::power_up() {
    logic_->reset(true);
    cycles(8);
    logic_->reset(false);
}

void Session::write_register(int address, int value) {
    // the bus is sampled on the word_clk rising edge, so hold it over one
    logic_->bus(true, address, value);
    for (int i = 0; i < 2; ++i) cycle();
    logic_->bus(false, address, 0);
}

int Session::read_register(int address) {
    logic_->bus(false, address, 0);
    for (int i = 0; i < 4; ++i) cycle();
    return logic_->read_data();
}

double Session::mean_code(int words) const {
    if (codes_.empty()) throw ModelError("no word clock edges yet");
    int count = std::min<int>(words, codes_.size());
    int last = codes_.back();
    double sum = 0;
    for (int i = 0; i < count; ++i) {
        int code = codes_[codes_.size() - 1 - i];
        int difference = ((code - last) % 64 + 96) % 64 - 32;  // unwrapped against the newest
        sum += last + difference;
    }
    double mean = sum / count;
    return std::fmod(std::fmod(mean, 64.0) + 64.0, 64.0);
}

int Session::code_spread(int words) const {
    if (codes_.empty()) throw ModelError("no word clock edges yet");
    int count = std::min<int>(words, codes_.size());
    int last = codes_.back(), low = 0, high = 0;
    for (int i = 0; i < count; ++i) {
        int difference = ((codes_[codes_.size() - 1 - i] - last) % 64 + 96) % 64 - 32;
        low = std::min(low, difference);
        high = std::max(high, difference);
    }
    return high - low;
}

}  // namespace model
