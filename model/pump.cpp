// Charge pump from its measured I-V table
#include "pump.hpp"

#include <algorithm>

namespace model {

namespace {

// value and slope of a piecewise-linear column; flat outside the rail
void lookup(const std::vector<double>& x, const std::vector<double>& y, double v, double& value, double& slope) {
    if (v <= x.front()) { value = y.front(); slope = 0; return; }
    if (v >= x.back()) { value = y.back(); slope = 0; return; }
    size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    value = y[k] + slope * (v - x[k]);
}

}  // namespace

void Pump::current(double v, bool up, bool dn, double& i, double& g) const {
    i = g = 0;
    double value, slope;
    if (up) {
        lookup(table_.v, table_.up, v, value, slope);
        i += value;
        g += slope;
    }
    if (dn) {
        lookup(table_.v, table_.dn, v, value, slope);
        i -= value;
        g -= slope;
    }
}

double Pump::up(double v) const {
    double i, g;
    current(v, true, false, i, g);
    return i;
}

double Pump::dn(double v) const {
    double i, g;
    current(v, false, true, i, g);
    return -i;
}

}  // namespace model
