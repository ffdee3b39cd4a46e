// Settling times
// Usage: settle FILE MAXNAME NAME:TOL [NAME:TOL ...]
// One NAME:TOL a vector of FILE, TOL a fraction of the final value, which is the mean over the
// last 10 % of the run. t_NAME is when |v - final| last falls to TOL x |final|. A vector that
// leaves TOL/4 of final in the last 20 % has not settled, so nothing is printed and the run
// fails.
#include "common.hpp"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

static void fail(const std::string& m) { std::printf("ERROR: settle: %s\n", m.c_str()); std::exit(1); }

int main(int argc, char** argv) {
  if (argc < 4) fail("usage: settle FILE MAXNAME NAME:TOL [NAME:TOL ...]");
  const std::string maxname = argv[2];
  std::vector<std::string> names;
  std::vector<double> tols;
  for (int k = 3; k < argc; ++k) {
    std::string a = argv[k];
    size_t c = a.find(':');
    char* end = nullptr;
    double tol = c == std::string::npos ? 0 : std::strtod(a.c_str() + c + 1, &end);
    if (c == std::string::npos || c == 0 || *end != '\0' || !(tol > 0 && tol < 1))
      fail("bad NAME:TOL '" + a + "'");
    names.push_back(a.substr(0, c));
    tols.push_back(tol);
  }

  dolmen::Waves w;
  try {
    w = dolmen::read_wrdata(argv[1]);
  } catch (const std::exception& e) {
    fail(e.what());
  }
  if (w.signals() != names.size())
    fail(std::to_string(w.signals()) + " vectors for " + std::to_string(names.size()) + " names");
  if (w.t.size() < 20) fail("too few points");
  const double tend = w.t.back();

  double worst = 0;
  for (size_t k = 0; k < names.size(); ++k) {
    const std::vector<double>& v = w.v[k];
    double fin = dolmen::mean_over(w.t, v, 0.9 * tend, tend);
    double band = tols[k] * std::fabs(fin);
    if (!(band > 0)) fail(names[k] + " has a final value of zero");

    // settled by the end
    for (size_t i = 0; i < v.size(); ++i)
      if (w.t[i] >= 0.8 * tend && std::fabs(v[i] - fin) > band / 4)
        fail(names[k] + " still moves over the last 20 % of the run (" + std::to_string(v[i]) +
             " against " + std::to_string(fin) + " at " + std::to_string(w.t[i]) + " s)");

    // last entry into the band
    size_t last = v.size();
    for (size_t i = v.size(); i-- > 0;)
      if (std::fabs(v[i] - fin) > band) { last = i; break; }
    double ts = w.t[0];
    if (last < v.size()) {
      double e0 = std::fabs(v[last] - fin), e1 = std::fabs(v[last + 1] - fin);
      ts = w.t[last] + (w.t[last + 1] - w.t[last]) * (e0 - band) / (e0 - e1);
    }
    std::printf("%s_final = %.6g\n", names[k].c_str(), fin);
    std::printf("t_%s_ns = %.1f\n", names[k].c_str(), ts * 1e9);
    worst = std::fmax(worst, ts * 1e9);
  }
  std::printf("%s = %.1f\n", maxname.c_str(), worst);
  return 0;
}
