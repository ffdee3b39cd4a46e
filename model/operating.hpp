// Operating point for a reference: the searched band, vc there, vf at vm
#pragma once
#include "osc.hpp"
#include "params.hpp"
#include "sampled.hpp"

namespace model {

struct OperatingPoint {
    double fref, target;
    int band;
    double vc, vf;
};

// the band dolmen_ctrl locks in from power-up; throws when it does not lock in 40 us
int searched_band(const Params& p, double fref);

// throws when the searched band cannot reach the target with vc on the rail
OperatingPoint operating_point(const Params& p, const Oscillator& osc, double fref);

// the loop's gains there: oscillator slopes, the pumps' mean up/dn currents, filters, N, Tref
LoopGain loop_gain(const Params& p, const Oscillator& osc, const OperatingPoint& op);

}  // namespace model
