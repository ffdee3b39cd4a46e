// Lock time and peak of a phase-error sequence
#include "settle.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

long settled_from(const std::vector<double>& err, const std::vector<bool>& enabled, double limit) {
    if (err.size() != enabled.size()) throw std::invalid_argument("settled_from: lengths differ");
    long n = static_cast<long>(err.size());
    for (long k = n - 1; k >= 0; --k) {
        bool good = enabled[k] && !std::isnan(err[k]) && std::fabs(err[k]) <= limit;
        if (!good) return k == n - 1 ? -1 : k + 1;
    }
    return n == 0 ? -1 : 0;
}

double peak(const std::vector<double>& err) {
    double worst = 0;
    for (double e : err)
        if (std::isnan(e) || std::fabs(e) > std::fabs(worst)) worst = e;
    return worst;
}

}  // namespace model
