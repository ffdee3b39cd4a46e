// Loop from power-up
#pragma once
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace model {

// Every node at 0 V, reset released at once and a valid reference from t = 0. The pumps' up
// current and the oscillator's band current start as the corner's records say.
struct ColdStart {
    Logic logic;
    Loop loop;

    ColdStart(const Params& p, double fref);
    ColdStart(const ColdStart&) = delete;
    ColdStart& operator=(const ColdStart&) = delete;
};

}  // namespace model
