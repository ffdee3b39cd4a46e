// Oscillator tuning table f(band, vc, vf)
#include "osc.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace model {

Oscillator::Oscillator(const Params& p) {
    std::set<double> vcs, vfs;
    std::set<int> bands;
    for (const auto& o : p.osc) {
        vcs.insert(o.vc);
        vfs.insert(o.vf);
        bands.insert(o.band);
    }
    vc_.assign(vcs.begin(), vcs.end());
    vf_.assign(vfs.begin(), vfs.end());
    if (vc_.size() < 2 || vf_.size() < 2) throw std::runtime_error("osc grid needs two vc and two vf");
    if (*bands.begin() != 0 || *bands.rbegin() != static_cast<int>(bands.size()) - 1)
        throw std::runtime_error("osc bands must run from 0 without gaps");

    // fill the grid; every point exactly once
    const double nan = std::nan("");
    table_.assign(bands.size(), std::vector<std::vector<double>>(vc_.size(), std::vector<double>(vf_.size(), nan)));
    for (const auto& o : p.osc) {
        size_t i = std::lower_bound(vc_.begin(), vc_.end(), o.vc) - vc_.begin();
        size_t j = std::lower_bound(vf_.begin(), vf_.end(), o.vf) - vf_.begin();
        double& slot = table_[o.band][i][j];
        if (!std::isnan(slot)) throw std::runtime_error("osc point repeated at band " + std::to_string(o.band));
        slot = o.f;
    }
    for (size_t b = 0; b < table_.size(); ++b)
        for (auto& row : table_[b])
            for (double f : row)
                if (std::isnan(f)) throw std::runtime_error("osc grid incomplete at band " + std::to_string(b));

    // span 0 to vdd within 1 mV (the writer rounds the grid)
    if (vc_.front() > 1e-3 || vc_.back() < p.vdd - 1e-3 || vf_.front() > 1e-3 || vf_.back() < p.vdd - 1e-3)
        throw std::runtime_error("osc grid must span vc and vf from 0 to vdd");
}

void Oscillator::cell(double v, const std::vector<double>& grid, size_t& k, double& w) const {
    v = std::clamp(v, grid.front(), grid.back());
    k = std::upper_bound(grid.begin(), grid.end(), v) - grid.begin();
    k = std::clamp<size_t>(k, 1, grid.size() - 1) - 1;
    w = (v - grid[k]) / (grid[k + 1] - grid[k]);
}

double Oscillator::f(int band, double vc, double vf) const {
    const auto& t = table_.at(band);
    size_t i, j;
    double a, b;
    cell(vc, vc_, i, a);
    cell(vf, vf_, j, b);
    return (1 - a) * ((1 - b) * t[i][j] + b * t[i][j + 1]) + a * ((1 - b) * t[i + 1][j] + b * t[i + 1][j + 1]);
}

double Oscillator::kc(int band, double vc, double vf) const {
    const auto& t = table_.at(band);
    size_t i, j;
    double a, b;
    cell(vc, vc_, i, a);
    cell(vf, vf_, j, b);
    double lo = (1 - b) * t[i][j] + b * t[i][j + 1];
    double hi = (1 - b) * t[i + 1][j] + b * t[i + 1][j + 1];
    return (hi - lo) / (vc_[i + 1] - vc_[i]);
}

double Oscillator::kf(int band, double vc, double vf) const {
    const auto& t = table_.at(band);
    size_t i, j;
    double a, b;
    cell(vc, vc_, i, a);
    cell(vf, vf_, j, b);
    double lo = (1 - a) * t[i][j] + a * t[i + 1][j];
    double hi = (1 - a) * t[i][j + 1] + a * t[i + 1][j + 1];
    return (hi - lo) / (vf_[j + 1] - vf_[j]);
}

int Oscillator::nearest_band(double target, double vm) const {
    int best = 0;
    for (int b = 1; b < bands(); ++b)
        if (std::fabs(f(b, vm, vm) - target) < std::fabs(f(best, vm, vm) - target)) best = b;
    return best;
}

bool Oscillator::solve_vc(int band, double target, double vf, double& vc) const {
    double lo = vc_.front(), hi = vc_.back();
    double flo = f(band, lo, vf) - target, fhi = f(band, hi, vf) - target;
    if (flo * fhi > 0) return false;
    for (int k = 0; k < 60; ++k) {
        double mid = 0.5 * (lo + hi);
        double fm = f(band, mid, vf) - target;
        if ((fm > 0) == (fhi > 0)) { hi = mid; fhi = fm; } else { lo = mid; flo = fm; }
    }
    vc = 0.5 * (lo + hi);
    return true;
}

double BandStart::scale(double at) const {
    if (t.empty() || at > t.back()) return 1;
    size_t k = std::upper_bound(t.begin(), t.end(), at) - t.begin();
    if (k == 0) return std::pow(ratio.front(), exponent);
    if (k == t.size()) return std::pow(ratio.back(), exponent);
    double w = (at - t[k - 1]) / (t[k] - t[k - 1]);
    return std::pow(ratio[k - 1] + w * (ratio[k] - ratio[k - 1]), exponent);
}

}  // namespace model
