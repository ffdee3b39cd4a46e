// Supply jitter through the loop
#pragma once
#include <complex>
#include <string>
#include <vector>

#include "params.hpp"
#include "sampled.hpp"

namespace model {

// The oscillator's df/f per volt of vdd against frequency, with vq and vf held
struct Rejection {
    std::vector<double> f, mag, deg;  // rising f

    // log-log in magnitude, linear in log f for the phase; throws outside the points' range
    std::complex<double> at(double freq) const;
};

// File: "F MAG DEG" a line, '#' comments. Throws naming the file and line on a bad line, a
// frequency that does not rise, a negative or non-finite value, or fewer than two points.
Rejection read_rejection(const std::string& path);

// vf per volt of vdd through vq's feed and the fine filter, with no pump current
std::complex<double> vq_path(const FineFilter& f, double w);

// peak-to-peak output edge deviation (s) for a supply tone of vpp at f, closed loop Ls at fout
double supply_jitter_pp(const LoopGain& g, std::complex<double> rejection, double f, double vpp, double fout);

}  // namespace model
