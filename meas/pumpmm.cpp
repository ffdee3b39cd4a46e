// Pump and PFD mismatch over seeds
// Usage: pumpmm VDD NOMINAL_PFD SEED:IV:PFD... > figures
// IV holds one seed's fine up, fine dn, coarse up and coarse dn currents over out (A, all
// positive). PFD holds ref, fb, up and dn over time with ref and fb rising together once, the
// nominal cells in NOMINAL_PFD. The coarse integrator holds its net charge at zero in lock,
// I_up (w_up + t) = I_dn w_dn, so the reference settles leading by t = w_dn I_dn / I_up - w_up,
// the static phase offset.
#include "common.hpp"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

static void fail(const std::string& m) { std::printf("ERROR: pumpmm: %s\n", m.c_str()); std::exit(1); }

static bool number(const std::string& s, double& v) {
  char* end = nullptr;
  v = std::strtod(s.c_str(), &end);
  return end != s.c_str() && *end == '\0' && std::isfinite(v);
}

// coarse (vc) and fine (vf) ranges
constexpr double coarse_lo = 0.2, coarse_hi = 0.5, fine_lo = 0.25, fine_hi = 0.45;

struct Worst { double mm = 0, offset = 0; };
struct Widths { double up = 0, dn = 0, skew = 0; };

// first crossing of th after t0, rising (dir +1) or falling (-1); NAN if none
static double cross(const dolmen::Waves& w, int k, double th, int dir, double t0) {
  for (size_t i = 1; i < w.t.size(); ++i) {
    if (w.t[i] < t0) continue;
    const double a = w.v[k][i - 1] - th, b = w.v[k][i] - th;
    if (dir > 0 ? (a < 0 && b >= 0) : (a > 0 && b <= 0)) return w.t[i - 1] + (w.t[i] - w.t[i - 1]) * a / (a - b);
  }
  return NAN;
}

// up and dn pulse widths at vdd/2 after the aligned ref and fb edges, and their skew
static Widths widths(const std::string& file, double vdd) {
  dolmen::Waves w;
  try { w = dolmen::read_wrdata(file); } catch (const std::exception& e) { fail(e.what()); }
  if (w.signals() != 4) fail(file + ": expected 4 vectors (ref, fb, up, dn)");
  const double th = vdd / 2, tr = cross(w, 0, th, 1, 0), tf = cross(w, 1, th, 1, 0);
  if (std::isnan(tr) || std::isnan(tf)) fail(file + ": no ref or fb edge");
  if (std::fabs(tr - tf) > 2e-12) fail(file + ": ref and fb edges " + std::to_string((tf - tr) * 1e12) + " ps apart");
  const double t0 = std::fmin(tr, tf) - 50e-12;
  const double ur = cross(w, 2, th, 1, t0), uf = cross(w, 2, th, -1, ur);
  const double dr = cross(w, 3, th, 1, t0), df = cross(w, 3, th, -1, dr);
  if (std::isnan(ur) || std::isnan(uf) || std::isnan(dr) || std::isnan(df)) fail(file + ": an up or dn pulse is not whole");
  return {uf - ur, df - dr, tf - tr};
}

// worst up/dn mismatch (% of mean) and static offset (s) over [lo, hi]
static Worst worst(const dolmen::Waves& w, int up, int dn, double lo, double hi, const Widths& pw,
                   const std::string& name) {
  const double step = w.t.size() > 1 ? w.t[1] - w.t[0] : 0;
  if (w.t.front() > lo + 1e-9 || w.t.back() < hi - 1e-9 || step <= 0 || step > 0.02)
    fail(name + ": the sweep does not cover " + std::to_string(lo) + " to " + std::to_string(hi) + " V");
  Worst r;
  int points = 0;
  for (size_t i = 0; i < w.t.size(); ++i) {
    if (w.t[i] < lo - 1e-9 || w.t[i] > hi + 1e-9) continue;
    const double iu = w.v[up][i], id = w.v[dn][i];
    if (!(iu > 0) || !(id > 0)) fail(name + ": a current is not positive at " + std::to_string(w.t[i]) + " V");
    const double mm = 100 * (iu - id) / ((iu + id) / 2), off = pw.skew + pw.dn * id / iu - pw.up;
    if (std::fabs(mm) > std::fabs(r.mm)) r.mm = mm;
    if (std::fabs(off) > std::fabs(r.offset)) r.offset = off;
    ++points;
  }
  if (points < 3) fail(name + ": too few points in range");
  return r;
}

int main(int argc, char** argv) {
  if (argc < 4) fail("usage: pumpmm VDD NOMINAL_PFD SEED:IV:PFD...");
  double vdd;
  if (!number(argv[1], vdd) || vdd < 0.3 || vdd > 1.2) fail(std::string("bad VDD: ") + argv[1]);
  const Widths nom = widths(argv[2], vdd);
  const double overlap = std::fmin(nom.up, nom.dn);
  if (!(overlap > 0) || overlap > 1e-9) fail("bad nominal overlap: " + std::to_string(overlap * 1e12) + " ps");

  Worst cw, fw;
  std::string c_seed, f_seed, o_seed, p_seed;
  double sum2 = 0, pump_worst = 0, net_worst = 0, net2 = 0;
  int seeds = 0;
  std::fprintf(stderr, "pumpmm: seed, coarse mm %%, fine mm %%, PFD up - dn ps, offset ps (worst over the range)\n");
  for (int k = 3; k < argc; ++k) {
    const std::string a = argv[k];
    const auto c1 = a.find(':'), c2 = c1 == std::string::npos ? c1 : a.find(':', c1 + 1);
    if (c1 == std::string::npos || c1 == 0 || c2 == std::string::npos) fail("not SEED:IV:PFD: " + a);
    const std::string seed = a.substr(0, c1), file = a.substr(c1 + 1, c2 - c1 - 1), pfd = a.substr(c2 + 1);
    double sv;
    if (!number(seed, sv) || sv < 0 || sv != std::floor(sv)) fail("seed is not a whole number: " + a);
    dolmen::Waves w;
    try { w = dolmen::read_wrdata(file); } catch (const std::exception& e) { fail(e.what()); }
    if (w.signals() != 4) fail(file + ": expected 4 vectors (fine up, fine dn, coarse up, coarse dn)");
    const Widths pw = widths(pfd, vdd);
    const Worst c = worst(w, 2, 3, coarse_lo, coarse_hi, pw, file);
    const Worst cp = worst(w, 2, 3, coarse_lo, coarse_hi, {overlap, overlap, 0}, file);
    const Worst f = worst(w, 0, 1, fine_lo, fine_hi, pw, file);
    const double net = pw.up - pw.dn - pw.skew;
    std::fprintf(stderr, "pumpmm: %s %.3f %.3f %.3f %.3f\n", seed.c_str(), c.mm, f.mm, net * 1e12, c.offset * 1e12);
    if (std::fabs(c.mm) > std::fabs(cw.mm)) { cw.mm = c.mm; c_seed = seed; }
    if (std::fabs(c.offset) > std::fabs(cw.offset)) { cw.offset = c.offset; o_seed = seed; }
    if (std::fabs(f.mm) > std::fabs(fw.mm)) { fw.mm = f.mm; f_seed = seed; }
    if (std::fabs(cp.offset) > std::fabs(pump_worst)) pump_worst = cp.offset;
    if (std::fabs(net) > std::fabs(net_worst)) { net_worst = net; p_seed = seed; }
    sum2 += c.mm * c.mm;
    net2 += net * net;
    ++seeds;
  }

  std::printf("coarse_mm_pct = %.4f\n", std::fabs(cw.mm));
  std::printf("coarse_mm_signed_pct = %.4f\n", cw.mm);
  std::printf("coarse_mm_seed = %s\n", c_seed.empty() ? "0" : c_seed.c_str());
  std::printf("coarse_mm_rms_pct = %.4f\n", std::sqrt(sum2 / seeds));
  std::printf("fine_mm_pct = %.4f\n", std::fabs(fw.mm));
  std::printf("fine_mm_seed = %s\n", f_seed.empty() ? "0" : f_seed.c_str());
  std::printf("overlap_ps = %.2f\n", overlap * 1e12);
  std::printf("pfd_net_nominal_ps = %.3f\n", (nom.up - nom.dn - nom.skew) * 1e12);
  std::printf("pfd_skew_nominal_ps = %.3f\n", nom.skew * 1e12);
  std::printf("pfd_net_rms_ps = %.3f\n", std::sqrt(net2 / seeds) * 1e12);
  std::printf("pfd_net_worst_ps = %.3f\n", net_worst * 1e12);
  std::printf("pfd_net_seed = %s\n", p_seed.empty() ? "0" : p_seed.c_str());
  std::printf("offset_pumps_ps = %.3f\n", std::fabs(pump_worst) * 1e12);
  std::printf("offset_ps = %.3f\n", std::fabs(cw.offset) * 1e12);
  std::printf("offset_signed_ps = %.3f\n", cw.offset * 1e12);
  std::printf("offset_seed = %s\n", o_seed.empty() ? "0" : o_seed.c_str());
  std::printf("seeds = %d\n", seeds);
  return 0;
}
