// Matrix exponential of the interval equations
#pragma once
#include <array>

namespace model {

constexpr int kStates = 6;  // vq, vin, vf, vc, phase, 1
using Vec = std::array<double, kStates>;
using Mat = std::array<Vec, kStates>;

Mat expm(const Mat& a, double t);
Vec times(const Mat& m, const Vec& x);

}  // namespace model
