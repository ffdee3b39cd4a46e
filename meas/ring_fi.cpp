// Ring frequency, supply node and currents
// Usage: ring_fi FILE TSTART LABEL
// FILE holds the wrdata columns t v(p0) v(n0) v(vr) and the ring and tap supply currents.
// f = (n - 1) / (t_n - t_1) over the n rising crossings of p0 - n0 after tstart, and the means
// run over whole cycles. Fewer than 5 crossings means the ring stopped or never started, and
// is an error, never a zero.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

struct Row { double t, p, n, vr, ir, it; };

static std::vector<Row> load(const char* path) {
  std::ifstream in(path);
  std::vector<Row> rows;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    Row r;
    if (s >> r.t >> r.p >> r.n >> r.vr >> r.ir >> r.it) rows.push_back(r);
  }
  return rows;
}

// trapezoid mean of column x over [a, b]
template <class F> static double mean(const std::vector<Row>& v, double a, double b, F x) {
  double s = 0;
  for (size_t k = 1; k < v.size(); ++k) {
    double t0 = std::max(v[k - 1].t, a), t1 = std::min(v[k].t, b);
    if (t1 <= t0) continue;
    double dt = v[k].t - v[k - 1].t;
    auto at = [&](double t) { return x(v[k - 1]) + (x(v[k]) - x(v[k - 1])) * (t - v[k - 1].t) / dt; };
    s += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
  }
  return s / (b - a);
}

int main(int argc, char** argv) {
  if (argc != 4) { std::fprintf(stderr, "Error: usage: ring_fi FILE TSTART LABEL\n"); return 2; }
  const double tstart = std::atof(argv[2]);
  const std::string L = argv[3];
  auto v = load(argv[1]);
  if (v.size() < 100) { std::printf("Error: ring_fi: %s has %zu rows\n", argv[1], v.size()); return 1; }
  std::vector<double> up;  // rising crossings of p0 - n0
  for (size_t k = 1; k < v.size(); ++k) {
    if (v[k].t < tstart) continue;
    double d0 = v[k - 1].p - v[k - 1].n, d1 = v[k].p - v[k].n;
    if (d0 < 0 && d1 >= 0) up.push_back(v[k - 1].t + (v[k].t - v[k - 1].t) * (-d0) / (d1 - d0));
  }
  if (up.size() < 5) { std::printf("Error: ring_fi: %s: %zu crossings after %g s, ring not running\n", argv[1], up.size(), tstart); return 1; }
  const double a = up.front(), b = up.back();
  const double f = (up.size() - 1) / (b - a);
  std::printf("f_ghz_%s = %.4f\n", L.c_str(), f * 1e-9);
  std::printf("vr_%s = %.4f\n", L.c_str(), mean(v, a, b, [](const Row& r) { return r.vr; }));
  std::printf("i_ua_%s = %.2f\n", L.c_str(), 1e6 * mean(v, a, b, [](const Row& r) { return r.ir; }));
  std::printf("itap_ua_%s = %.2f\n", L.c_str(), 1e6 * std::fabs(mean(v, a, b, [](const Row& r) { return r.it; })));
  return 0;
}
