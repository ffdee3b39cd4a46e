// Operating point for a reference: the searched band, vc there, vf at vm
#include "operating.hpp"

#include "cold.hpp"
#include "loop.hpp"
#include "pump.hpp"

#include <stdexcept>
#include <string>

namespace model {

int searched_band(const Params& p, double fref) {
    constexpr double kLongest = 40e-6;

    // Power-up with the logic acting, until the lock flag rises. While the oscillator still
    // starts, a close can fail its acquire and a search can end in err_noband, and the logic
    // searches again, so neither the first close nor the first err_noband is taken.
    ColdStart cold(p, fref);
    Loop& loop = cold.loop;
    while (loop.time() < kLongest) {
        loop.run_until(loop.time() + 10e-9);
        const Controls& c = loop.controls();
        if (c.lock) return c.band;
    }
    throw std::runtime_error("the search locked on no band for " + std::to_string(p.ndiv * fref / 1e9) + " GHz in " +
                             std::to_string(kLongest * 1e6) + " us" + (loop.controls().err_noband ? " (err_noband set)" : ""));
}

OperatingPoint operating_point(const Params& p, const Oscillator& osc, double fref) {
    OperatingPoint op;
    op.fref = fref;
    op.target = p.ndiv * fref;
    op.band = searched_band(p, fref);
    op.vf = p.vm;
    if (!osc.solve_vc(op.band, op.target, op.vf, op.vc))
        throw std::runtime_error("band " + std::to_string(op.band) + " does not reach " +
                                 std::to_string(op.target / 1e9) + " GHz with vc on the rail");
    return op;
}

LoopGain loop_gain(const Params& p, const Oscillator& osc, const OperatingPoint& op) {
    Pump fine(p.iv_fine), coarse(p.iv_coarse);
    LoopGain g;
    g.kf = osc.kf(op.band, op.vc, op.vf);
    g.kc = osc.kc(op.band, op.vc, op.vf);
    g.i1 = 0.5 * (fine.up(op.vf) + fine.dn(op.vf));
    g.i2 = 0.5 * (coarse.up(op.vc) + coarse.dn(op.vc));
    g.fine = p.fine;
    g.cc = p.cc;
    g.ndiv = p.ndiv;
    g.tref = 1 / op.fref;
    return g;
}

}  // namespace model
