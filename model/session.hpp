#pragma once

#include <deque>
#include <functional>
#include <memory>
#include <ostream>

#include "link.hpp"
#include "logic.hpp"

namespace model {

// The link and the logic stepped together, one clk_div4 cycle at a time
class Session {
public:
    Session(const Parameters& p, const LinkOptions& options, std::unique_ptr<Logic> logic);

    void trace_to(std::ostream* out);
    void cycle();
    void cycles(long count);
    bool run_until(const std::function<bool()>& done, long max_cycles);

    // power-on reset: rst_n low for a few cycles with the clock running
    void power_up();
    void stop_clock(bool stopped) { clock_stopped_ = stopped; }

    void write_register(int address, int value);
    int read_register(int address);

    double time() const { return link_.time(); }
    Link& link() { return link_; }
    Logic& logic() { return *logic_; }
    Controls controls() const { return logic_->controls(); }
    Status status() const { return logic_->status(); }

    double mean_code(int words) const;     // circular mean of the codes at the last word_clk edges
    int code_spread(int words) const;      // peak to peak over the last word_clk edges
    std::function<void()> on_word;         // after each word_clk rising edge

private:
    void word_edge();

    const Parameters& p_;
    Link link_;
    std::unique_ptr<Logic> logic_;
    std::deque<Word> pipeline_;
    std::deque<int> codes_;
    std::ostream* trace_ = nullptr;
    bool clock_stopped_ = false;
    long count_ = 0;
};

}  // namespace model
