// Closed loop started from a given state
#include "closed.hpp"

#include "filter.hpp"

namespace model {

void start_closed(Loop& loop, const Params& p, const Oscillator& osc, double fref, int band, double vc,
                  double vf, double kick) {
    loop.reference.period = 1 / fref;
    loop.reference.first = 1 / fref;
    loop.set_state(vq_dc(p), vf, vf, vc, 0);

    Controls c;
    c.band = band;
    c.cal = false;
    c.pump_en = true;
    c.div_rstb = true;
    loop.set_controls(c);

    // phase 0 now; the divider's threshold lies where the oscillator reaches it at the kicked time
    double f = osc.f(band, vc, vf) + loop.foff;
    double crossing = loop.reference.first + kick - p.div_delay;
    loop.start_divider(f * crossing, true);
}

}  // namespace model
