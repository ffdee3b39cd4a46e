// Lock time and peak of a phase-error sequence
#pragma once
#include <vector>

namespace model {

// first index from which every error is finite, enabled and within limit; -1 if the last one is not
long settled_from(const std::vector<double>& err, const std::vector<bool>& enabled, double limit);

// the error of largest magnitude, sign kept
double peak(const std::vector<double>& err);

}  // namespace model
