// Ring start from a latched state
// Usage: ring_start FILE LABEL [WINDOW_NS]
// FILE holds the wrdata columns t v(p0) v(n0) v(vr) first. osc_L is 1 when the run's last
// WINDOW_NS (its last third if none is given) holds at least 3 rising crossings of p0 - n0 and
// a differential peak above half the mean vr there. The deck sets the window to 3 periods or
// more of the slowest ring at its current.
// tstart_ns_L is the first time |p0 - n0| exceeds half the final swing. A run that never
// started prints no tstart, a missing figure and never a zero.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

struct Row { double t, p, n, vr; };

int main(int argc, char** argv) {
  if (argc != 3 && argc != 4) { std::fprintf(stderr, "Error: usage: ring_start FILE LABEL [WINDOW_NS]\n"); return 2; }
  std::ifstream in(argv[1]);
  std::vector<Row> v;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    Row r;
    if (s >> r.t >> r.p >> r.n >> r.vr) v.push_back(r);
  }
  if (v.size() < 100) { std::printf("Error: ring_start: %s has %zu rows\n", argv[1], v.size()); return 1; }
  const double tend = v.back().t;
  const double window = argc == 4 ? std::atof(argv[3]) * 1e-9 : tend / 3.0;
  if (!(window > 0 && window < tend)) { std::printf("Error: ring_start: window %s ns outside the run\n", argv[3]); return 1; }
  const double tq = tend - window;
  int ups = 0;
  double peak = 0, vrsum = 0;
  int nq = 0;
  for (size_t k = 1; k < v.size(); ++k) {
    if (v[k].t < tq) continue;
    double d0 = v[k - 1].p - v[k - 1].n, d1 = v[k].p - v[k].n;
    if (d0 < 0 && d1 >= 0) ++ups;
    peak = std::max(peak, std::fabs(d1));
    vrsum += v[k].vr;
    ++nq;
  }
  const double vr = vrsum / std::max(nq, 1);
  const int osc = (ups >= 3 && peak > 0.5 * vr) ? 1 : 0;
  std::printf("osc_%s = %d\n", argv[2], osc);
  if (osc) {
    for (const Row& r : v)
      if (std::fabs(r.p - r.n) > 0.5 * peak) { std::printf("tstart_ns_%s = %.3f\n", argv[2], r.t * 1e9); break; }
  }
  return 0;
}
