// Closed loop started from a given state
#pragma once
#include "loop.hpp"
#include "osc.hpp"
#include "params.hpp"

namespace model {

// pump_en high, cal low, divider running; refb rise 0 at one period and the first compared fdiv
// edge kick seconds after it (positive: divider late)
void start_closed(Loop& loop, const Params& p, const Oscillator& osc, double fref, int band, double vc,
                  double vf, double kick);

}  // namespace model
