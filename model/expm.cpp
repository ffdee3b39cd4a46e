// Matrix exponential of the interval equations
#include "expm.hpp"

#include <cmath>

namespace model {

namespace {

Mat multiply(const Mat& a, const Mat& b) {
    Mat c{};
    for (int i = 0; i < kStates; ++i)
        for (int k = 0; k < kStates; ++k) {
            if (a[i][k] == 0) continue;
            for (int j = 0; j < kStates; ++j) c[i][j] += a[i][k] * b[k][j];
        }
    return c;
}

}  // namespace

// Scaling and squaring with a Taylor series: the scaled norm is at most 1/4, so 14 terms leave
// an error far below a double's resolution.
Mat expm(const Mat& a, double t) {
    double norm = 0;
    for (const auto& row : a) {
        double s = 0;
        for (double x : row) s += std::fabs(x * t);
        norm = std::fmax(norm, s);
    }
    int squarings = 0;
    while (norm > 0.25) {
        norm *= 0.5;
        ++squarings;
    }
    double scale = t / std::ldexp(1.0, squarings);

    Mat term{}, sum{};
    for (int i = 0; i < kStates; ++i) term[i][i] = sum[i][i] = 1;
    for (int n = 1; n <= 14; ++n) {
        Mat next = multiply(term, a);
        for (int i = 0; i < kStates; ++i)
            for (int j = 0; j < kStates; ++j) {
                next[i][j] *= scale / n;
                sum[i][j] += next[i][j];
            }
        term = next;
    }
    for (int k = 0; k < squarings; ++k) sum = multiply(sum, sum);
    return sum;
}

Vec times(const Mat& m, const Vec& x) {
    Vec y{};
    for (int i = 0; i < kStates; ++i)
        for (int j = 0; j < kStates; ++j) y[i] += m[i][j] * x[j];
    return y;
}

}  // namespace model
