// Loop filters: fine third-order network and coarse integrator
#pragma once
#include <complex>

#include "expm.hpp"
#include "params.hpp"

namespace model {

enum Node { kVq = 0, kVin = 1, kVf = 2, kVc = 3, kPhase = 4, kOne = 5 };

// pump currents over one interval, linearised about the interval's start: i + g (v - v0)
struct PumpDrive {
    double i_fine = 0, g_fine = 0, v_fine = 0;
    double i_coarse = 0, g_coarse = 0, v_coarse = 0;
};

// Fill the rows of vq, vin, vf and vc: dx/dt = A x + b (b in the last column)
void filter_rows(const Params& p, const PumpDrive& drive, bool cal, Mat& m);

// vq with no pump current and no cal (its DC level)
double vq_dc(const Params& p);

// transimpedance from the fine pump's current to vf (ohm)
std::complex<double> zf(const FineFilter& f, std::complex<double> s);

// proportional resistance of the fine path, R4 || R5
double rp(const FineFilter& f);

}  // namespace model
