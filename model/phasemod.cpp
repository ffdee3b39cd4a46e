// Loop gain from a small phase modulation of the reference
#include "phasemod.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>
#include <vector>

#include "closed.hpp"
#include "loop.hpp"

namespace model {

namespace {

constexpr double kAmplitude = 2e-12;  // s peak: well inside the linear window
constexpr double kSettle = 6e-6;
constexpr int kPeriods = 8;

std::complex<double> measure(const Params& p, const OperatingPoint& op, int cycles_per_period) {
    Oscillator osc(p);
    Loop loop(p, nullptr);
    start_closed(loop, p, osc, op.fref, op.band, op.vc, op.vf, 0);
    double period = 1 / op.fref;
    double fm = op.fref / cycles_per_period;
    loop.reference.pm_amp = kAmplitude;
    loop.reference.pm_freq = fm;

    long settle = static_cast<long>(std::ceil(kSettle / period));
    long cycles = settle + static_cast<long>(kPeriods) * cycles_per_period;
    loop.run_until(loop.reference.first + (cycles + 0.5) * period);
    std::vector<double> err = phase_errors(loop);
    if (static_cast<long>(err.size()) < cycles) throw std::runtime_error("phase modulation run ended early");

    // error and modulation over whole periods, the error's mean and slope removed
    long n0 = settle, n1 = settle + static_cast<long>(kPeriods) * cycles_per_period;
    double sx = 0, sy = 0, sxx = 0, sxy = 0, count = double(n1 - n0);
    for (long n = n0; n < n1; ++n) {
        if (std::isnan(err[n])) throw std::runtime_error("phase modulation run lost an edge pair");
        sx += n; sy += err[n]; sxx += double(n) * n; sxy += n * err[n];
    }
    double slope = (count * sxy - sx * sy) / (count * sxx - sx * sx);
    double mean = (sy - slope * sx) / count;
    std::complex<double> e_sum = 0, r_sum = 0;
    for (long n = n0; n < n1; ++n) {
        double nominal = loop.reference.first + n * period;
        double r = loop.ref_rises[n] - nominal;
        std::complex<double> w = std::exp(std::complex<double>(0, -2 * M_PI * fm * n * period));
        e_sum += (err[n] - mean - slope * n) * w;
        r_sum += r * w;
    }
    return -(e_sum + r_sum) / e_sum;
}

}  // namespace

Margin phase_modulation_margin(const Params& p, const OperatingPoint& op, double bw_guess_hz,
                               std::ostream& progress) {
    // cycles per modulation period, from half to twice the guess
    std::vector<int> grid;
    for (int k = -8; k <= 8; ++k) {
        int m = static_cast<int>(std::lround(op.fref / (bw_guess_hz * std::pow(2.0, k / 8.0))));
        if (m >= 6 && (grid.empty() || m != grid.back())) grid.push_back(m);
    }

    double last_f = 0, last_mag = 0, last_phase = 0;
    for (size_t k = 0; k < grid.size(); ++k) {
        double fm = op.fref / grid[k];
        std::complex<double> l = measure(p, op, grid[k]);
        double mag = std::abs(l), phase = std::arg(l) * 180 / M_PI;
        progress << "phase modulation at " << fm / 1e6 << " MHz: |L| = " << mag << ", arg L = " << phase
                 << " deg\n";
        if (k > 0 && last_mag >= 1 && mag < 1) {
            double a = std::log(last_mag) / (std::log(last_mag) - std::log(mag));
            double fc = std::exp(std::log(last_f) + a * (std::log(fm) - std::log(last_f)));
            double arg = last_phase + a * (phase - last_phase);
            return {fc, 180 + arg};
        }
        last_f = fm;
        last_mag = mag;
        last_phase = phase;
    }
    throw std::runtime_error("phase modulation: |L| does not cross 1 between half and twice the expected bandwidth");
}

}  // namespace model
