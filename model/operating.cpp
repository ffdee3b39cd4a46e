// Operating point for a reference: the searched band, vc there, vf at vm
#include "operating.hpp"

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

}  // namespace model
