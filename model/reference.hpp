// Reference clock: period, phase modulation, missing stretches
#pragma once
#include <cmath>
#include <utility>
#include <vector>

namespace model {

struct Reference {
    double period = 4e-9;
    double first = 4e-9;       // time of rise 0
    double pm_amp = 0;         // phase modulation, s peak
    double pm_freq = 0;        // Hz
    std::vector<std::pair<double, double>> gaps;  // [from, to): no edges

    double rise(long n) const {
        double t = first + n * period;
        return t + pm_amp * std::sin(2 * M_PI * pm_freq * (t - first));
    }
    bool present(double t) const {
        for (const auto& g : gaps)
            if (t >= g.first && t < g.second) return false;
        return true;
    }
};

}  // namespace model
