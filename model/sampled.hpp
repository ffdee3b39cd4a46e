// Sampled loop gain Ls(s) = L(s) exp(-s Tref/2)
#pragma once
#include <complex>

#include "params.hpp"

namespace model {

struct LoopGain {
    double kf, kc;      // Hz/V
    double i1, i2;      // A
    FineFilter fine;
    double cc;          // F
    int ndiv;
    double tref;        // s

    std::complex<double> open(double w) const;     // L(jw)
    std::complex<double> sampled(double w) const;  // Ls(jw)
};

struct Margin {
    double bw_hz, pm_deg;
};

// crossover of |Ls| = 1 and the phase margin there; throws when |Ls| never crosses 1
Margin margin(const LoopGain& g);

}  // namespace model
