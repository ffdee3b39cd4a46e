// Divider bench figures
// Usage: div_meas FILE VDD T_COUNT T_RST_LO T_RST_HI TAG
// FILE holds the wrdata columns in rstb o1 o2 o3 o4 ob4.
// From T_COUNT to T_RST_LO, or to rstb's fall if earlier because reset raises every out, each
// stage must see exactly two input rises per output period, and o4 exactly 16. While rstb is
// low o1..o4 must stay above 0.9 vdd and ob4 below vdd/10, and o4 must count again after
// T_RST_HI. The first rise of o4 after the release is given in input periods, and every stage
// starts high, so it comes on the 16th rising edge of in.
#include "common.hpp"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

struct Wave { std::vector<double> t, v; };
static void fail(const std::string& m) { std::printf("ERROR: div_meas: %s\n", m.c_str()); std::exit(1); }

static std::vector<double> rising(const Wave& w, double th) {
  std::vector<double> out;
  for (size_t i = 1; i < w.t.size(); ++i)
    if (w.v[i - 1] < th && w.v[i] >= th)
      out.push_back(w.t[i - 1] + (w.t[i] - w.t[i - 1]) * (th - w.v[i - 1]) / (w.v[i] - w.v[i - 1]));
  return out;
}

static std::vector<double> falling(const Wave& w, double th) {
  Wave m{w.t, w.v};
  for (double& x : m.v) x = -x;
  return rising(m, -th);
}

static int count_in(const std::vector<double>& e, double a, double b) {
  int n = 0;
  for (double x : e) if (x > a && x <= b) ++n;
  return n;
}

int main(int argc, char** argv) {
  if (argc != 7) fail("usage: div_meas FILE VDD T_COUNT T_RST_LO T_RST_HI TAG");
  const double vdd = std::atof(argv[2]), t0 = std::atof(argv[3]), th = std::atof(argv[5]);
  double tl = std::atof(argv[4]);
  const std::string tag = argv[6];
  const int n = 7;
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
  std::vector<std::vector<double>> e(5);
  e[0] = rising(w[0], vdd / 2);
  for (int k = 1; k <= 4; ++k) e[k] = rising(w[k + 1], vdd / 2);

  // count: every stage, every output period in the window
  for (double x : falling(w[1], vdd / 2))
    if (x > t0) { tl = std::fmin(tl, x); break; }
  int bad = 0, periods = 0;
  for (int k = 1; k <= 4; ++k) {
    std::vector<double> o;
    for (double x : e[k]) if (x > t0 && x < tl) o.push_back(x);
    if (o.size() < 2) fail("stage " + std::to_string(k) + " has fewer than two rising edges in the count window");
    for (size_t i = 1; i < o.size(); ++i) { ++periods; if (count_in(e[k - 1], o[i - 1], o[i]) != 2) ++bad; }
  }
  std::vector<double> o4;
  for (double x : e[4]) if (x > t0 && x < tl) o4.push_back(x);
  int ratio = count_in(e[0], o4[0], o4[1]);
  double tin = (e[0].back() - e[0].front()) / (e[0].size() - 1);
  double tout = o4[1] - o4[0];

  // reset: every out high, ob4 low
  double omin = vdd, obmax = 0;
  int inside = 0;
  for (size_t i = 0; i < w[0].t.size(); ++i) {
    double t = w[0].t[i];
    if (t < tl + 200e-12 || t > th) continue;
    ++inside;
    for (int k = 2; k <= 5; ++k) omin = std::fmin(omin, w[k].v[i]);
    obmax = std::fmax(obmax, w[6].v[i]);
  }
  if (inside == 0) fail("no samples inside the reset window");
  int after = count_in(e[4], th, 1e9);
  int reset_ok = (omin > 0.9 * vdd && obmax < 0.1 * vdd && after >= 1) ? 1 : 0;

  // release to the first rise of o4
  double t_rel = -1;
  for (double x : rising(w[1], vdd / 2)) if (x > tl) { t_rel = x; break; }
  if (t_rel < 0) fail("rstb is not released after T_RST_LO");
  double t_first = -1;
  for (double x : e[4]) if (x > t_rel) { t_first = x; break; }
  if (t_first < 0) fail("o4 does not rise after the release");
  int count_ok = (bad == 0 && ratio == 16) ? 1 : 0;

  std::printf("f_in_%s_ghz = %.3f\n", tag.c_str(), 1e-9 / tin);
  std::printf("div_ratio_%s = %d\n", tag.c_str(), ratio);
  std::printf("f_out_%s_mhz = %.2f\n", tag.c_str(), 1e-6 / tout);
  std::printf("count_errors_%s = %d\n", tag.c_str(), bad);
  std::printf("periods_checked_%s = %d\n", tag.c_str(), periods);
  std::printf("reset_out_min_%s_v = %.4f\n", tag.c_str(), omin);
  std::printf("reset_outb_max_%s_v = %.4f\n", tag.c_str(), obmax);
  std::printf("first_rise_periods_%s = %.2f\n", tag.c_str(), (t_first - t_rel) / tin);
  std::printf("reset_ok_%s = %d\n", tag.c_str(), reset_ok);
  std::printf("f_in_%s_ok = %d\n", tag.c_str(), count_ok && reset_ok);
  return 0;
}
