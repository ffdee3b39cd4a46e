// ac: bandwidth and phase margin of the sampled loop
#include <iostream>
#include <stdexcept>

#include "commands.hpp"
#include "operating.hpp"
#include "osc.hpp"
#include "params.hpp"
#include "phasemod.hpp"
#include "pump.hpp"
#include "sampled.hpp"

namespace model {

int run_ac(const Args& args) {
    if (args.size() != 2) throw std::runtime_error("usage: dolmen_model ac PARAMS FREF_HZ");
    double fref = number_arg(args[1], "FREF_HZ");
    std::cerr << "ac: reading " << args[0] << "\n";
    Params p = read_params(args[0]);
    Oscillator osc(p);

    // operating point as the search leaves it
    OperatingPoint op = operating_point(p, osc, fref);
    std::cerr << "ac: " << op.target / 1e9 << " GHz in band " << op.band << ", vc " << op.vc << " V, vf "
              << op.vf << " V\n";

    // gains there
    LoopGain g = loop_gain(p, osc, op);

    std::cerr << "ac: Ls(s) crossover\n";
    Margin m = margin(g);

    std::cerr << "ac: phase modulation of the reference in the event-driven loop\n";
    Margin pm = phase_modulation_margin(p, op, m.bw_hz, std::cerr);

    std::cout << "band = " << op.band << "\n";
    std::cout << "vc_v = " << op.vc << "\n";
    std::cout << "bw_mhz = " << m.bw_hz / 1e6 << "\n";
    std::cout << "pm_deg = " << m.pm_deg << "\n";
    std::cout << "i1_ua = " << g.i1 * 1e6 << "\n";
    std::cout << "i2_ua = " << g.i2 * 1e6 << "\n";
    std::cout << "kf_mhz_per_v = " << g.kf / 1e6 << "\n";
    std::cout << "kc_mhz_per_v = " << g.kc / 1e6 << "\n";
    std::cout << "bw_pm_mhz = " << pm.bw_hz / 1e6 << "\n";
    std::cout << "pm_pm_deg = " << pm.pm_deg << "\n";
    return 0;
}

}  // namespace model
