// The Verilator-built dolmen_ctrl on the loop's clocks
#include "logic.hpp"

#include "Vdolmen_ctrl.h"
#include "verilated.h"

namespace model {

Logic::Logic() : context_(new VerilatedContext), top_(new Vdolmen_ctrl(context_.get())) {
    top_->clk_ref = 0;
    top_->fdiv = 0;
    top_->rst_n = 1;
    top_->phase_ok = 0;
    top_->sel = top_->we = 0;
    top_->addr = top_->wdata = 0;
    top_->eval();

    // Clock the reset synchroniser high, so that reset(true) gives every flop an asserting edge.
    // Verilator zeroes the flops and acts on edges only, so a reset held from the start would
    // leave the refb domain at zero, not at its reset values.
    for (int n = 0; n < 2; ++n) {
        top_->clk_ref = 1;
        top_->eval();
        top_->clk_ref = 0;
        top_->eval();
    }
}

Logic::~Logic() { top_->final(); }

void Logic::reset(bool asserted) {
    top_->rst_n = !asserted;
    top_->eval();
}

void Logic::ref_edge(bool level, bool phase_ok) {
    top_->phase_ok = phase_ok;
    top_->clk_ref = level;
    top_->eval();
    // the rising edge after write() has clocked it: release the bus
    if (level && write_pending_) {
        top_->sel = top_->we = 0;
        top_->eval();
        write_pending_ = false;
    }
}

void Logic::fdiv_edge(bool level) {
    top_->fdiv = level;
    top_->eval();
}

Controls Logic::outputs() const {
    Controls c;
    c.band = top_->band;
    c.cal = top_->cal;
    c.pump_en = top_->pump_en;
    c.div_rstb = top_->div_rstb;
    c.lock = top_->lock;
    c.lol = top_->lol;
    c.err_noband = top_->err_noband;
    return c;
}

void Logic::write(int addr, int data) {
    top_->sel = top_->we = 1;
    top_->addr = addr;
    top_->wdata = data;
    top_->eval();
    write_pending_ = true;
}

// rdata is combinational: a read leaves a pending write as it was
int Logic::read(int addr) {
    int saved_addr = top_->addr, saved_sel = top_->sel, saved_we = top_->we;
    top_->addr = addr;
    top_->sel = 1;
    top_->we = 0;
    top_->eval();
    int data = top_->rdata;
    top_->addr = saved_addr;
    top_->sel = saved_sel;
    top_->we = saved_we;
    top_->eval();
    return data;
}

}  // namespace model
