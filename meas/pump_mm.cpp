// Charge pump transient, per cycle
// Usage: pump_mm FILE T0 TREF VDD TFROM LABEL
// FILE holds the wrdata columns t i vbp out dump isup, where i flows from out into the load and
// isup is the pump and dumpbuf supply (ngspice sign, negative when it delivers). A cycle runs
// from 0.1 ns before its edge to 0.1 ns before the next. Cycles that start before TFROM are
// printed but left out of the figures.
//   q          integral of i over the cycle                                   [fC]
//   vbp_pk     largest |vbp - vbp(cycle start)|                                [mV]
//   vbp_ring   largest excursion past the cycle-end value opposite the peak    [mV]
//   vbp_set    time until vbp stays within 0.5 mV of its cycle-end value       [ns]
//   vbp_drift  vbp(cycle end) - vbp(cycle start), for a slow tail              [mV]
//   out_pk     largest |out - out(cycle start)|                                [mV]
//   dump_out   largest |dump - out|                                            [mV]
// q is averaged over the cycles from TFROM on and the others are the worst, and power is
// -mean(isup) x VDD.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

struct Cyc { double ta, q, pk, ovs, set, drift, opk, dmax; };

int main(int argc, char** argv) {
  if (argc != 7) { std::fprintf(stderr, "Error: usage: pump_mm FILE T0 TREF VDD TFROM LABEL\n"); return 2; }
  const double t0 = std::atof(argv[2]), tref = std::atof(argv[3]), vdd = std::atof(argv[4]);
  const double tfrom = std::atof(argv[5]);
  const std::string L = argv[6];
  std::ifstream in(argv[1]);
  if (!in) { std::printf("Error: pump_mm: cannot open %s\n", argv[1]); return 1; }
  std::vector<double> t, I, vb, vo, vd, is;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    double x, y[5];
    if (s >> x >> y[0] >> y[1] >> y[2] >> y[3] >> y[4]) {
      t.push_back(x); I.push_back(y[0]); vb.push_back(y[1]); vo.push_back(y[2]); vd.push_back(y[3]); is.push_back(y[4]);
    }
  }
  if (t.size() < 1000) { std::printf("Error: pump_mm: %s has %zu rows\n", argv[1], t.size()); return 1; }
  auto at = [&](const std::vector<double>& v, double tt) {
    size_t i = std::lower_bound(t.begin(), t.end(), tt) - t.begin();
    if (i == 0) return v[0];
    if (i >= t.size()) return v.back();
    double f = (tt - t[i - 1]) / (t[i] - t[i - 1]);
    return v[i - 1] + f * (v[i] - v[i - 1]);
  };
  const double pre = 0.1e-9;
  std::vector<Cyc> cyc;
  double esum = 0, et = 0;
  for (int n = 0;; ++n) {
    const double te = t0 + n * tref, ta = te - pre, tb = ta + tref;
    if (tb > t.back() + 1e-15) break;
    Cyc r{ta, 0, 0, 0, 0, 0, 0, 0};
    const double vb0 = at(vb, ta), vb1 = at(vb, tb), vo0 = at(vo, ta);
    double pk = 0, tpk = ta, isum = 0;
    for (size_t i = 1; i < t.size(); ++i) {
      if (t[i] <= ta || t[i - 1] >= tb) continue;
      const double x0 = std::max(t[i - 1], ta), x1 = std::min(t[i], tb);
      r.q += 0.5 * (at(I, x0) + at(I, x1)) * (x1 - x0);
      isum += 0.5 * (at(is, x0) + at(is, x1)) * (x1 - x0);
      if (t[i] > tb) continue;
      const double d = vb[i] - vb0;
      if (std::fabs(d) > std::fabs(pk)) { pk = d; tpk = t[i]; }
      r.opk = std::max(r.opk, std::fabs(vo[i] - vo0));
      r.dmax = std::max(r.dmax, std::fabs(vd[i] - vo[i]));
      if (std::fabs(vb[i] - vb1) > 0.5e-3) r.set = t[i] - te;
    }
    // ringing past the cycle-end value, on the far side
    double ovs = 0;
    for (size_t i = 0; i < t.size(); ++i)
      if (t[i] > tpk && t[i] < tb) {
        const double d = vb[i] - vb1;
        if (pk > 0 ? d < 0 : d > 0) ovs = std::max(ovs, std::fabs(d));
      }
    r.q *= 1e15;
    r.pk = 1e3 * std::fabs(pk);
    r.ovs = 1e3 * ovs;
    r.set = std::max(0.0, r.set) * 1e9;
    r.drift = 1e3 * (vb1 - vb0);
    r.opk *= 1e3;
    r.dmax *= 1e3;
    cyc.push_back(r);
    if (ta >= tfrom) { esum += isum; et += tb - ta; }
  }
  for (size_t n = 0; n < cyc.size(); ++n) {
    const Cyc& r = cyc[n];
    std::printf("# %s cycle %zu (from %.2f ns): q %.3f fC, vbp pk %.3f mV ring %.3f mV settle %.2f ns drift %.3f mV, out pk %.1f mV, dump-out pk %.2f mV\n",
                L.c_str(), n, r.ta * 1e9, r.q, r.pk, r.ovs, r.set, r.drift, r.opk, r.dmax);
  }
  int used = 0;
  Cyc s{0, 0, 0, 0, 0, 0, 0, 0};
  for (const Cyc& r : cyc) {
    if (r.ta < tfrom) continue;
    ++used;
    s.q += r.q;
    s.pk = std::max(s.pk, r.pk);
    s.ovs = std::max(s.ovs, r.ovs);
    s.set = std::max(s.set, r.set);
    if (std::fabs(r.drift) > std::fabs(s.drift)) s.drift = r.drift;
    s.opk = std::max(s.opk, r.opk);
    s.dmax = std::max(s.dmax, r.dmax);
  }
  if (used == 0 || et <= 0) { std::printf("Error: pump_mm: no whole cycle after %g s\n", tfrom); return 1; }
  const char* l = L.c_str();
  std::printf("%s_q_fc = %.4f\n", l, s.q / used);
  std::printf("%s_vbp_pk_mv = %.3f\n", l, s.pk);
  std::printf("%s_vbp_ring_mv = %.3f\n", l, s.ovs);
  std::printf("%s_vbp_settle_ns = %.3f\n", l, s.set);
  std::printf("%s_vbp_drift_mv = %.3f\n", l, s.drift);
  std::printf("%s_out_pk_mv = %.2f\n", l, s.opk);
  std::printf("%s_dump_out_mv_pk = %.2f\n", l, s.dmax);
  std::printf("%s_power_uw = %.2f\n", l, -esum / et * vdd * 1e6);
  std::printf("%s_cycles_used = %d\n", l, used);
  return 0;
}
