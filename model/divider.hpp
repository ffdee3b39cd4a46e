// Divide-by-N with reset, counting oscillator cycles
#pragma once
#include <cmath>

namespace model {

class Divider {
public:
    Divider(int ndiv, int first_rise, double delay) : ndiv_(ndiv), first_rise_(first_rise), delay_(delay) {}

    double delay() const { return delay_; }
    bool running() const { return running_; }
    // fdiv's level while held: high when the first rise comes more than half a division after release
    bool reset_level() const { return first_rise_ > ndiv_ / 2; }

    // release at oscillator phase (cycles); input edges are the integer phases after it
    void release(double phase) {
        double base = std::floor(phase);
        running_ = true;
        if (reset_level()) {
            next_ = base + first_rise_ - ndiv_ / 2;
            next_rise_ = false;
        } else {
            next_ = base + first_rise_;
            next_rise_ = true;
        }
    }
    void hold() { running_ = false; }

    // run from a given next edge (a loop started in lock)
    void start_at(double next_phase, bool rise) {
        running_ = true;
        next_ = next_phase;
        next_rise_ = rise;
    }

    double next_phase() const { return next_; }
    bool next_is_rise() const { return next_rise_; }
    void advance() {
        next_ += ndiv_ / 2;
        next_rise_ = !next_rise_;
    }

private:
    int ndiv_, first_rise_;
    double delay_;
    bool running_ = false;
    double next_ = 0;
    bool next_rise_ = true;
};

}  // namespace model
