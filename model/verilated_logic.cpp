#include <verilated.h>

#include "Vhibex_logic.h"
#include "logic.hpp"

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vhibex_logic(context_.get())) {
        top_->clk_div4 = 0;
        top_->rst_n = 0;
        top_->reg_write = 0;
        top_->reg_address = 0;
        top_->reg_write_data = 0;
        top_->dword = 0;
        top_->eword = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    void reset(bool asserted) override {
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }

    void clock(const Word& word) override {
        top_->dword = word.data;
        top_->eword = word.edge;
        top_->clk_div4 = 1;
        top_->eval();
        top_->clk_div4 = 0;
        top_->eval();
    }

    bool word_clk() const override { return top_->word_clk; }

    Controls controls() const override {
        Controls c;
        c.code = gray_to_binary(top_->pi_gray & 63);
        c.dac = sign_magnitude(top_->offset_dac & 63, 5);
        c.trim[D0] = sign_magnitude(top_->trim_d0 & 31, 4);
        c.trim[D1] = sign_magnitude(top_->trim_d1 & 31, 4);
        c.trim[E0] = sign_magnitude(top_->trim_e0 & 31, 4);
        c.trim[E1] = sign_magnitude(top_->trim_e1 & 31, 4);
        c.hold = top_->hold;
        c.cal_en = top_->cal_en;
        return c;
    }

    Status status() const override {
        Status s;
        s.ready = top_->ready;
        s.cal_fail = top_->cal_fail;
        s.error_code = top_->error_code;
        s.state = top_->state;
        return s;
    }

    void bus(bool write, int address, int data) override {
        top_->reg_write = write;
        top_->reg_address = address & 31;
        top_->reg_write_data = data & 0xFFFF;
    }

    int read_data() const override { return top_->reg_read_data; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhibex_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace model
