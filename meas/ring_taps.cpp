// Lane clock duty and quadrature
// Usage: ring_taps FILE TSTART VDD LABEL
// FILE holds the wrdata columns t clk0 clk90 clk180 clk270, crossed at vdd/2 after TSTART.
// Duty is the mean (fall - previous rise) / T over whole cycles. The quadrature error is the
// largest |step - 90 deg| over the steps 0 -> 90 -> 180 -> 270 -> 0. Fewer than 5 edges on any
// clock is an error.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

int main(int argc, char** argv) {
  if (argc != 5) { std::fprintf(stderr, "Error: usage: ring_taps FILE TSTART VDD LABEL\n"); return 2; }
  const double tstart = std::atof(argv[2]), th = 0.5 * std::atof(argv[3]);
  const std::string L = argv[4];
  std::ifstream in(argv[1]);
  std::vector<double> t;
  std::vector<double> c[4];
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    double x, y[4];
    if (s >> x >> y[0] >> y[1] >> y[2] >> y[3]) { t.push_back(x); for (int k = 0; k < 4; ++k) c[k].push_back(y[k]); }
  }
  if (t.size() < 100) { std::printf("Error: ring_taps: %s has %zu rows\n", argv[1], t.size()); return 1; }
  std::vector<double> up[4], dn[4];
  for (int k = 0; k < 4; ++k)
    for (size_t i = 1; i < t.size(); ++i) {
      if (t[i] < tstart) continue;
      double a = c[k][i - 1] - th, b = c[k][i] - th;
      if ((a < 0) == (b < 0)) continue;
      double tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a);
      (a < 0 ? up[k] : dn[k]).push_back(tc);
    }
  for (int k = 0; k < 4; ++k)
    if (up[k].size() < 5 || dn[k].size() < 5) { std::printf("Error: ring_taps: clk%d has %zu/%zu edges\n", 90 * k, up[k].size(), dn[k].size()); return 1; }
  const double T = (up[0].back() - up[0].front()) / (up[0].size() - 1);
  double dmin = 100, dmax = 0;
  for (int k = 0; k < 4; ++k) {
    double s = 0; int n = 0;
    for (double r : up[k]) {
      auto f = std::upper_bound(dn[k].begin(), dn[k].end(), r);
      if (f == dn[k].end()) break;
      s += *f - r; ++n;
    }
    double d = 100 * s / n / T;
    dmin = std::min(dmin, d); dmax = std::max(dmax, d);
  }
  // phase of clock k: mean delay from clk0's rise to clock k's next rise
  double ph[5];
  ph[0] = 0;
  for (int k = 1; k < 4; ++k) {
    double s = 0; int n = 0;
    for (size_t i = 0; i + 1 < up[0].size(); ++i) {
      auto f = std::upper_bound(up[k].begin(), up[k].end(), up[0][i]);
      if (f == up[k].end()) break;
      s += *f - up[0][i]; ++n;
    }
    ph[k] = 360 * s / n / T;
  }
  ph[4] = 360;
  double qe = 0;
  for (int k = 0; k < 4; ++k) qe = std::max(qe, std::fabs(ph[k + 1] - ph[k] - 90));
  std::printf("f_ghz_%s = %.4f\n", L.c_str(), 1e-9 / T);
  std::printf("duty_min_pct_%s = %.3f\n", L.c_str(), dmin);
  std::printf("duty_max_pct_%s = %.3f\n", L.c_str(), dmax);
  std::printf("quad_err_deg_%s = %.3f\n", L.c_str(), qe);
  return 0;
}
