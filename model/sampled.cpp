// Sampled loop gain Ls(s) = L(s) exp(-s Tref/2)
#include "sampled.hpp"

#include <cmath>
#include <stdexcept>

#include "filter.hpp"

namespace model {

std::complex<double> LoopGain::open(double w) const {
    std::complex<double> s(0, w);
    return (kf * i1 * zf(fine, s) + kc * i2 / (s * cc)) / (double(ndiv) * s);
}

std::complex<double> LoopGain::sampled(double w) const {
    return open(w) * std::exp(std::complex<double>(0, -w * tref / 2));
}

Margin margin(const LoopGain& g) {
    // first fall of |Ls| through 1 on a log scan, then bisection
    double lo = 2 * M_PI * 1e3, hi = lo;
    bool found = false;
    for (double w = lo; w < 2 * M_PI * 10e9; w *= 1.05) {
        if (std::abs(g.sampled(w)) < 1) {
            hi = w;
            found = true;
            break;
        }
        lo = w;
    }
    if (!found || std::abs(g.sampled(lo)) < 1) throw std::runtime_error("|Ls| does not cross 1 between 1 kHz and 10 GHz");
    for (int k = 0; k < 100; ++k) {
        double mid = std::sqrt(lo * hi);
        (std::abs(g.sampled(mid)) > 1 ? lo : hi) = mid;
    }
    double wc = std::sqrt(lo * hi);

    // phase of Ls = phase of the bracket - 90 deg - wc Tref/2, unwrapped through the delay
    std::complex<double> s(0, wc);
    std::complex<double> bracket = g.kf * g.i1 * zf(g.fine, s) + g.kc * g.i2 / (s * g.cc);
    double phase = std::arg(bracket) - M_PI / 2 - wc * g.tref / 2;
    return {wc / (2 * M_PI), 180 + phase * 180 / M_PI};
}

}  // namespace model
