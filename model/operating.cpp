// Operating point for a reference: the searched band, vc there, vf at vm
#include "operating.hpp"

#include "pump.hpp"

#include <stdexcept>
#include <string>

namespace model {

OperatingPoint operating_point(const Params& p, const Oscillator& osc, double fref) {
    OperatingPoint op;
    op.fref = fref;
    op.target = p.ndiv * fref;
    op.band = osc.nearest_band(op.target, p.vm);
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
