// Event-driven loop: edges are events, the network is integrated in closed form between them
#pragma once
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <set>
#include <vector>

#include "divider.hpp"
#include "expm.hpp"
#include "logic.hpp"
#include "osc.hpp"
#include "params.hpp"
#include "pfd.hpp"
#include "pump.hpp"
#include "reference.hpp"

namespace model {

// state at each refb rise
struct Sample {
    double t, vin, vf, vc;
    int band;
    bool cal, pump_en, lock, lol, err_noband;
};

class Loop {
public:
    Loop(const Params& p, Logic* logic);

    // initial state and fixed controls (no logic)
    void set_state(double vq, double vin, double vf, double vc, double phase);
    void set_controls(const Controls& c);
    void start_divider(double next_phase, bool rise);

    // the oscillator and pump tables move linearly from p's to to's over [start, start + length]
    void ramp_to(const Params& to, double start, double length);

    void run_until(double t_end);

    // stimulus
    Reference reference;
    double foff = 0;                                // Hz added to the oscillator
    std::function<double(double)> drift;            // Hz added at time t (a slow drift)
    double divider_stops = std::numeric_limits<double>::infinity();
    double up_ready = 0;                            // no up current before this (pump start-up)
    BandStart band_start;                           // the oscillator's start-up (cold start only)
    std::function<void(Loop&, long)> on_ref_rise;   // after the logic has seen refb rise n

    // lockdet: phase_ok when the last pair was within this skew (its D - Tr at tt)
    double lock_window = 30e-12;

    double time() const { return t_; }
    const Vec& state() const { return x_; }
    double frequency() const;
    const Controls& controls() const { return controls_; }
    Logic* logic() const { return logic_; }

    std::vector<double> ref_rises, fdiv_rises;
    std::vector<Sample> samples;
    double lock_rose = -1;  // last rise of the lock flag, -1 if low at the end

private:
    enum class Kind { RefRise, RefFall, FdivEdge, PfdRef, PfdFb, PfdReset, Wake };
    struct Event {
        Kind kind;
        double stamp;
        bool level;
        long n;
    };

    const Params& p_;
    Oscillator osc_;
    Pump fine_, coarse_;
    Pfd pfd_;
    Divider divider_;
    Logic* logic_;
    std::unique_ptr<Oscillator> osc_to_;
    std::unique_ptr<Pump> fine_to_, coarse_to_;
    double ramp_start_ = 0, ramp_length_ = 1;

    double t_ = 0;
    Vec x_{};
    Controls controls_;
    bool fdiv_ = false;
    long next_ref_ = 0;
    bool ref_scheduled_ = false;
    std::multimap<double, Event> queue_;
    std::set<double> boundaries_;

    struct Tuning {
        double f, kc, kf;
    };
    double ramp_weight() const;
    Tuning tuning(double start_at) const;
    void pump_current(const Pump& from, const Pump* to, double v, bool up, bool dn, double& i, double& g) const;
    void build(Mat& m, double start_at) const;
    bool advance(double t_target);
    void clip();
    void schedule_ref();
    void handle(const Event& e);
    void take(const Controls& c);
    bool phase_ok() const;
};

// err = t(fdiv rise) - t(refb rise) for the fdiv rise nearest each refb rise; NaN where none is
// within half a period. A refb rise in the last half period of the run is left out.
std::vector<double> phase_errors(const Loop& loop);

}  // namespace model
