// PFD bench figures
// Usage: pfd_meas FILE VDD T_EN_HIGH
// FILE holds the wrdata columns ref fb en up upb dn dnb, at the PFD's pins.
//   reset_overlap   narrowest up or dn pulse in a cycle with |skew| <= 2 ps
//   skew_k, net_k   t_fb - t_ref at vdd/2, and width(up) - width(dn), per cycle after en rises
//   gain            least-squares slope of net against skew over |skew| <= 25 ps
//   gain_resid_max  largest distance of a point from that line
//   en_low_max      highest up or dn voltage from 0.8 ns until en rises (must stay near 0)
//   pair_skew_max   largest time between a crossing of up and the matching one of upb (and dn)
#include "common.hpp"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

struct Wave { std::vector<double> t, v; };

static void fail(const std::string& m) { std::printf("ERROR: pfd_meas: %s\n", m.c_str()); std::exit(1); }

// crossings of th, dir +1 rising or -1 falling
static std::vector<double> crossings(const Wave& w, double th, int dir) {
  std::vector<double> out;
  for (size_t i = 1; i < w.t.size(); ++i) {
    double a = w.v[i - 1] - th, b = w.v[i] - th;
    bool hit = dir > 0 ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (hit) out.push_back(w.t[i - 1] + (w.t[i] - w.t[i - 1]) * a / (a - b));
  }
  return out;
}

// first crossing at or after t0 (NAN if none)
static double first_after(const std::vector<double>& c, double t0) {
  for (double x : c) if (x >= t0) return x;
  return NAN;
}

int main(int argc, char** argv) {
  if (argc != 4) fail("usage: pfd_meas FILE VDD T_EN_HIGH");
  const double vdd = std::atof(argv[2]), t_en = std::atof(argv[3]), th = vdd / 2;
  const int n = 7;  // ref fb en up upb dn dnb
  dolmen::Waves all;
  try {
    all = dolmen::read_wrdata(argv[1]);
  } catch (const std::exception& e) {
    fail(e.what());
  }
  if ((int)all.signals() != n) fail("expected 7 vectors");
  std::vector<Wave> w(n);
  for (int k = 0; k < n; ++k) { w[k].t = all.t; w[k].v = all.v[k]; }
  if (w[0].t.size() < 100) fail("too few points");
  const Wave &ref = w[0], &fb = w[1], &up = w[3], &upb = w[4], &dn = w[5], &dnb = w[6];

  // en low: up and dn held low
  double en_low_max = 0;
  for (size_t i = 0; i < up.t.size() && up.t[i] < t_en; ++i) if (up.t[i] > 0.8e-9)
    en_low_max = std::fmax(en_low_max, std::fmax(up.v[i], dn.v[i]));

  auto rr = crossings(ref, th, +1), fr = crossings(fb, th, +1);
  auto ur = crossings(up, th, +1), uf = crossings(up, th, -1);
  auto dr = crossings(dn, th, +1), df = crossings(dn, th, -1);
  auto ubf = crossings(upb, th, -1), ubr = crossings(upb, th, +1);
  auto dbf = crossings(dnb, th, -1), dbr = crossings(dnb, th, +1);

  std::vector<double> sk, net;
  double overlap = INFINITY, pair = 0, pk[4] = {0, 0, 0, 0};
  int cyc = 0;
  for (double tr : rr) {
    if (tr < t_en) continue;
    // fb edge nearest this ref edge
    double tf = NAN, best = INFINITY;
    for (double x : fr) if (std::fabs(x - tr) < best) { best = std::fabs(x - tr); tf = x; }
    if (std::isnan(tf) || best > 1e-9) continue;
    double t0 = std::fmin(tr, tf) - 50e-12;
    double a = first_after(ur, t0), b = first_after(uf, a);
    double c = first_after(dr, t0), e = first_after(df, c);
    if (std::isnan(a) || std::isnan(b) || std::isnan(c) || std::isnan(e))
      fail("missing up or dn pulse in cycle at " + std::to_string(tr));
    double wu = b - a, wd = e - c, s = tf - tr;
    std::printf("cycle%d_skew_ps = %.2f\ncycle%d_up_ps = %.2f\ncycle%d_dn_ps = %.2f\n",
                cyc, s * 1e12, cyc, wu * 1e12, cyc, wd * 1e12);
    if (std::fabs(s) <= 2e-12) overlap = std::fmin(overlap, std::fmin(wu, wd));
    if (std::fabs(s) <= 25e-12) { sk.push_back(s); net.push_back(wu - wd); }
    // complements: up rise vs upb fall, up fall vs upb rise (same for dn)
    double p[4] = {first_after(ubf, t0) - a, first_after(ubr, a) - b,
                   first_after(dbf, t0) - c, first_after(dbr, c) - e};
    for (int j = 0; j < 4; ++j) {
      if (std::isnan(p[j])) fail("missing complement edge");
      pair = std::fmax(pair, std::fabs(p[j]));
      if (std::fabs(p[j]) > std::fabs(pk[j])) pk[j] = p[j];
    }
    ++cyc;
  }
  if (!std::isfinite(overlap)) fail("no aligned cycle");
  if (sk.size() < 5) fail("too few cycles near zero skew");
  double mx = 0, my = 0;
  for (size_t i = 0; i < sk.size(); ++i) { mx += sk[i]; my += net[i]; }
  mx /= sk.size(); my /= sk.size();
  double sxy = 0, sxx = 0;
  for (size_t i = 0; i < sk.size(); ++i) { sxy += (sk[i] - mx) * (net[i] - my); sxx += (sk[i] - mx) * (sk[i] - mx); }
  double g = sxy / sxx, off = my - g * mx, res = 0;
  for (size_t i = 0; i < sk.size(); ++i) res = std::fmax(res, std::fabs(net[i] - (g * sk[i] + off)));
  std::printf("reset_overlap_ps = %.2f\n", overlap * 1e12);
  std::printf("gain = %.4f\n", g);
  std::printf("gain_offset_ps = %.2f\n", off * 1e12);
  std::printf("gain_resid_max_ps = %.2f\n", res * 1e12);
  std::printf("en_low_max_v = %.4f\n", en_low_max);
  std::printf("pair_skew_max_ps = %.2f\n", pair * 1e12);
  // signed worst of each complement pair
  std::printf("pair_skew_up_on_ps = %.2f\npair_skew_up_off_ps = %.2f\n", pk[0] * 1e12, pk[1] * 1e12);
  std::printf("pair_skew_dn_on_ps = %.2f\npair_skew_dn_off_ps = %.2f\n", pk[2] * 1e12, pk[3] * 1e12);
  return 0;
}
