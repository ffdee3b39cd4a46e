// Pump mismatch over seeds
// Usage: pumpmm OVERLAP_PS SEED:FILE... > figures
// Each FILE holds one seed's fine up, fine dn, coarse up and coarse dn currents over out (A,
// all positive). The coarse integrator holds its net charge at zero in lock, so the reference
// settles leading by overlap x (I_dn / I_up - 1), the static phase offset.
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

// worst up/dn mismatch (% of mean) and static offset (s) over [lo, hi]
static Worst worst(const dolmen::Waves& w, int up, int dn, double lo, double hi, double overlap,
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
    const double mm = 100 * (iu - id) / ((iu + id) / 2), off = overlap * (id / iu - 1);
    if (std::fabs(mm) > std::fabs(r.mm)) r.mm = mm;
    if (std::fabs(off) > std::fabs(r.offset)) r.offset = off;
    ++points;
  }
  if (points < 3) fail(name + ": too few points in range");
  return r;
}

int main(int argc, char** argv) {
  if (argc < 3) fail("usage: pumpmm OVERLAP_PS SEED:FILE...");
  double overlap;
  if (!number(argv[1], overlap) || overlap <= 0 || overlap > 1000) fail(std::string("bad overlap: ") + argv[1]);
  overlap *= 1e-12;

  Worst cw, fw;
  std::string c_seed, f_seed, o_seed;
  double sum2 = 0;
  int seeds = 0;
  std::fprintf(stderr, "pumpmm: seed, coarse mm %%, fine mm %%, offset ps (worst over the range)\n");
  for (int k = 2; k < argc; ++k) {
    const std::string a = argv[k];
    const auto colon = a.find(':');
    if (colon == std::string::npos || colon == 0) fail("not SEED:FILE: " + a);
    const std::string seed = a.substr(0, colon), file = a.substr(colon + 1);
    double sv;
    if (!number(seed, sv) || sv < 0 || sv != std::floor(sv)) fail("seed is not a whole number: " + a);
    dolmen::Waves w;
    try { w = dolmen::read_wrdata(file); } catch (const std::exception& e) { fail(e.what()); }
    if (w.signals() != 4) fail(file + ": expected 4 vectors (fine up, fine dn, coarse up, coarse dn)");
    const Worst c = worst(w, 2, 3, coarse_lo, coarse_hi, overlap, file);
    const Worst f = worst(w, 0, 1, fine_lo, fine_hi, overlap, file);
    std::fprintf(stderr, "pumpmm: %s %.3f %.3f %.3f\n", seed.c_str(), c.mm, f.mm, c.offset * 1e12);
    if (std::fabs(c.mm) > std::fabs(cw.mm)) { cw.mm = c.mm; c_seed = seed; }
    if (std::fabs(c.offset) > std::fabs(cw.offset)) { cw.offset = c.offset; o_seed = seed; }
    if (std::fabs(f.mm) > std::fabs(fw.mm)) { fw.mm = f.mm; f_seed = seed; }
    sum2 += c.mm * c.mm;
    ++seeds;
  }

  std::printf("coarse_mm_pct = %.4f\n", std::fabs(cw.mm));
  std::printf("coarse_mm_signed_pct = %.4f\n", cw.mm);
  std::printf("coarse_mm_seed = %s\n", c_seed.empty() ? "0" : c_seed.c_str());
  std::printf("coarse_mm_rms_pct = %.4f\n", std::sqrt(sum2 / seeds));
  std::printf("fine_mm_pct = %.4f\n", std::fabs(fw.mm));
  std::printf("fine_mm_seed = %s\n", f_seed.empty() ? "0" : f_seed.c_str());
  std::printf("overlap_ps = %.2f\n", overlap * 1e12);
  std::printf("offset_ps = %.3f\n", std::fabs(cw.offset) * 1e12);
  std::printf("offset_signed_ps = %.3f\n", cw.offset * 1e12);
  std::printf("offset_seed = %s\n", o_seed.empty() ? "0" : o_seed.c_str());
  std::printf("seeds = %d\n", seeds);
  return 0;
}
