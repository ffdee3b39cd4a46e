// Loop gain from a small phase modulation of the reference
#pragma once
#include <ostream>

#include "operating.hpp"
#include "params.hpp"
#include "sampled.hpp"

namespace model {

// Runs the event-driven loop at the operating point with the reference phase modulated at a few
// frequencies around bw_guess_hz; L = -(E + R) / E from the error E and modulation R at each.
Margin phase_modulation_margin(const Params& p, const OperatingPoint& op, double bw_guess_hz,
                               std::ostream& progress);

}  // namespace model
