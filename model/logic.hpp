// The Verilator-built dolmen_ctrl on the loop's clocks
#pragma once
#include <cstdint>
#include <memory>

class Vdolmen_ctrl;
class VerilatedContext;

namespace model {

struct Controls {
    int band = 0;
    bool cal = true, pump_en = false, div_rstb = false;
    bool lock = false, lol = false, err_noband = false;
};

class Logic {
public:
    Logic();
    ~Logic();

    void reset(bool asserted);
    void ref_edge(bool level, bool phase_ok);
    void fdiv_edge(bool level);
    Controls outputs() const;

    // register bus: a write takes effect at the next rising clk_ref, then the bus is idle
    void write(int addr, int data);
    int read(int addr);

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdolmen_ctrl> top_;
    bool write_pending_ = false;
};

}  // namespace model
