// Oscillator tuning table f(band, vc, vf)
#pragma once
#include <vector>

#include "params.hpp"

namespace model {

class Oscillator {
public:
    explicit Oscillator(const Params& p);

    double f(int band, double vc, double vf) const;
    // partial derivatives of the interpolant at (vc, vf), Hz/V
    double kc(int band, double vc, double vf) const;
    double kf(int band, double vc, double vf) const;

    int bands() const { return static_cast<int>(table_.size()); }
    // band whose f at vc = vf = vm is nearest to target (what the search picks)
    int nearest_band(double target, double vm) const;
    // vc giving target in this band with vf fixed; false when out of reach
    bool solve_vc(int band, double target, double vf, double& vc) const;

private:
    std::vector<double> vc_, vf_;
    std::vector<std::vector<std::vector<double>>> table_;  // [band][vc][vf]

    void cell(double v, const std::vector<double>& grid, size_t& k, double& w) const;
};

// The band current's start-up: f, Kc and Kf times ratio(t)^A, ratio linear between the rows and
// 1 after the last; no effect when empty
struct BandStart {
    std::vector<double> t, ratio;
    double exponent = 0;

    double scale(double at) const;
};

}  // namespace model
