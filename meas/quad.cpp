// Quadrature and duty of the lane clocks
// Usage: quad run FILE TSTART VDD
//        quad worst RUNFILE...
//        quad pick TABLE POINTS TARGET_HZ TOL VCMIN VCMAX
//        quad tune TABLE POINTS
//        quad match TABLE DRAWN CODE VC VCMIN VCMAX
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

[[noreturn]] static void fail(const std::string& why) {
  std::fprintf(stderr, "quad: %s\n", why.c_str());
  std::exit(1);
}

static double number(const std::string& s, const char* what) {
  char* end = nullptr;
  const double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end != '\0' || !std::isfinite(v)) fail(std::string("not a number for ") + what + ": " + s);
  return v;
}

// rows of exactly `columns` numbers
static std::vector<std::vector<double>> table(const std::string& path, size_t columns) {
  std::ifstream in(path);
  if (!in) fail("cannot read " + path);
  std::vector<std::vector<double>> rows;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream s(line);
    std::vector<double> row;
    for (std::string w; s >> w;) row.push_back(number(w, (path + ":" + std::to_string(n)).c_str()));
    if (row.size() != columns)
      fail(path + ":" + std::to_string(n) + ": " + std::to_string(row.size()) + " columns, not " + std::to_string(columns));
    rows.push_back(row);
  }
  if (rows.empty()) fail(path + " holds no rows");
  return rows;
}

// ---- run
// FILE holds the wrdata columns t clk0 clk90 clk180 clk270 and the taps' supply current.

struct Edges { std::vector<double> rise, fall; };

static int run(const std::string& path, double tstart, double vdd) {
  const auto rows = table(path, 6);
  if (rows.size() < 50) fail(path + ": " + std::to_string(rows.size()) + " rows, too short");
  const double th = vdd / 2;

  // crossings of vdd/2
  Edges e[4];
  for (size_t i = 1; i < rows.size(); ++i) {
    if (rows[i][0] <= rows[i - 1][0]) fail(path + ": time does not increase at row " + std::to_string(i + 1));
    if (rows[i][0] < tstart) continue;
    for (int k = 0; k < 4; ++k) {
      const double a = rows[i - 1][k + 1] - th, b = rows[i][k + 1] - th;
      if ((a < 0) == (b < 0)) continue;
      const double t = rows[i - 1][0] + (rows[i][0] - rows[i - 1][0]) * a / (a - b);
      (a < 0 ? e[k].rise : e[k].fall).push_back(t);
    }
  }

  // period from clk0's rising edges
  for (int k = 0; k < 4; ++k)
    if (e[k].rise.size() < 4 || e[k].fall.size() < 3)
      fail(path + ": clk" + std::to_string(90 * k) + " has " + std::to_string(e[k].rise.size()) + " rising and " +
           std::to_string(e[k].fall.size()) + " falling edges after tstart (4 and 3 needed)");
  const auto& r0 = e[0].rise;
  const double period = (r0.back() - r0.front()) / (r0.size() - 1);

  // duty: rise to next fall, whole cycles
  double duty[4];
  for (int k = 0; k < 4; ++k) {
    double sum = 0;
    int n = 0;
    for (size_t i = 0; i + 1 < e[k].rise.size(); ++i) {
      const auto f = std::upper_bound(e[k].fall.begin(), e[k].fall.end(), e[k].rise[i]);
      if (f == e[k].fall.end() || *f > e[k].rise[i + 1]) fail(path + ": clk" + std::to_string(90 * k) + " misses a falling edge");
      sum += *f - e[k].rise[i];
      ++n;
    }
    duty[k] = 100 * sum / n / period;
  }

  // phase of each lane: clk0's rise to the lane's next rise
  double phase[4] = {0, 0, 0, 0};
  for (int k = 1; k < 4; ++k) {
    double sum = 0;
    int n = 0;
    for (double t0 : r0) {
      const auto r = std::upper_bound(e[k].rise.begin(), e[k].rise.end(), t0);
      if (r == e[k].rise.end()) break;
      sum += *r - t0;
      ++n;
    }
    if (n < 2) fail(path + ": clk" + std::to_string(90 * k) + " has too few rising edges after clk0's");
    phase[k] = 360 * sum / n / period;
  }

  // spacing error: 0 -> 90 -> 180 -> 270 -> 360
  double err = 0;
  for (int k = 0; k < 4; ++k) {
    const double next = k == 3 ? 360 : phase[k + 1];
    err = std::max(err, std::fabs(next - phase[k] - 90));
  }
  std::printf("f_hz = %.6e\n", 1 / period);
  std::printf("duty_min_pct = %.4f\n", *std::min_element(duty, duty + 4));
  std::printf("duty_max_pct = %.4f\n", *std::max_element(duty, duty + 4));
  std::printf("quad_err_deg = %.4f\n", err);
  for (int k = 1; k < 4; ++k) std::printf("phase_%d_deg = %.4f\n", 90 * k, phase[k]);

  // taps' power over whole periods (supply current negative)
  double charge = 0;
  for (size_t i = 1; i < rows.size(); ++i) {
    const double a = std::max(rows[i - 1][0], r0.front()), b = std::min(rows[i][0], r0.back());
    if (b <= a) continue;
    const double span = rows[i][0] - rows[i - 1][0];
    const auto at = [&](double t) { return rows[i - 1][5] + (rows[i][5] - rows[i - 1][5]) * (t - rows[i - 1][0]) / span; };
    charge += 0.5 * (at(a) + at(b)) * (b - a);
  }
  std::printf("taps_mw = %.5f\n", -1e3 * vdd * charge / (r0.back() - r0.front()));
  return 0;
}

// ---- worst
// extremes of many runs' figures, and the number of runs

static int worst(int count, char** paths) {
  const char* keys[] = {"f_hz", "duty_min_pct", "duty_max_pct", "quad_err_deg", "taps_mw"};
  double fmin = 1e300, fmax = -1e300, dmin = 1e300, dmax = -1e300, qmax = -1, pmax = -1e300;
  for (int i = 0; i < count; ++i) {
    std::ifstream in(paths[i]);
    if (!in) fail(std::string("cannot read ") + paths[i]);
    std::map<std::string, double> v;
    std::string line;
    while (std::getline(in, line)) {
      std::istringstream s(line);
      std::string name, eq, value;
      if (!(s >> name >> eq >> value) || eq != "=") fail(std::string(paths[i]) + ": not a figure line: " + line);
      v[name] = number(value, name.c_str());
    }
    for (const char* k : keys)
      if (!v.count(k)) fail(std::string(paths[i]) + " has no " + k);
    fmin = std::min(fmin, v["f_hz"]);
    fmax = std::max(fmax, v["f_hz"]);
    dmin = std::min(dmin, v["duty_min_pct"]);
    dmax = std::max(dmax, v["duty_max_pct"]);
    qmax = std::max(qmax, v["quad_err_deg"]);
    pmax = std::max(pmax, v["taps_mw"]);
  }
  std::printf("runs = %d\n", count);
  std::printf("quad_err_deg = %.3f\n", qmax);
  std::printf("duty_min_pct = %.3f\n", dmin);
  std::printf("duty_max_pct = %.3f\n", dmax);
  std::printf("f_min_ghz = %.4f\n", fmin * 1e-9);
  std::printf("f_max_ghz = %.4f\n", fmax * 1e-9);
  std::printf("taps_mw = %.4f\n", pmax);
  return 0;
}

// ---- pick, match
// pick prints "done CODE VC" when a run lies within TOL (relative) of the target, else
// "next CODE VC". match finds where the source of a mismatch draw gives the current that the
// nominal table gives at CODE and VC.

// y at x on a polyline through (xs, ys), xs increasing; straight beyond the ends
static double interp(const std::vector<double>& xs, const std::vector<double>& ys, double x) {
  size_t i = 1;
  while (i + 1 < xs.size() && x > xs[i]) ++i;
  return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
}

// source DC current by band over vc (rows: code vc amps)
struct Source {
  std::string path;
  std::map<int, std::vector<double>> vc, amps;

  explicit Source(const std::string& p) : path(p) {
    std::map<int, std::vector<std::pair<double, double>>> curves;
    for (const auto& r : table(path, 3)) {
      if (r[0] != std::floor(r[0]) || r[0] < 0 || r[0] > 31) fail(path + ": band code not 0 to 31");
      curves[static_cast<int>(r[0])].push_back({r[1], std::fabs(r[2])});
    }
    for (auto& [code, curve] : curves) {
      std::sort(curve.begin(), curve.end());
      if (curve.size() < 2) fail(path + ": band " + std::to_string(code) + " has fewer than two vc points");
      for (size_t i = 0; i < curve.size(); ++i) {
        if (i > 0 && !(curve[i].second > curve[i - 1].second && curve[i].first > curve[i - 1].first))
          fail(path + ": band " + std::to_string(code) + ": current does not rise with vc");
        vc[code].push_back(curve[i].first);
        amps[code].push_back(curve[i].second);
      }
    }
  }
  double current(int code, double v) const {
    if (!vc.count(code)) fail(path + ": no band " + std::to_string(code));
    return interp(vc.at(code), amps.at(code), v);
  }
  // the band whose vc for `want` amps lies nearest the middle of [vcmin, vcmax]
  bool choose(double want, double vcmin, double vcmax, int& code, double& v) const {
    const double mid = (vcmin + vcmax) / 2;
    code = -1;
    for (const auto& [c, a] : amps) {
      if (want < a.front() || want > a.back()) continue;
      const double x = interp(a, vc.at(c), want);
      if (x < vcmin || x > vcmax) continue;
      if (code < 0 || std::fabs(x - mid) < std::fabs(v - mid)) { code = c; v = x; }
    }
    return code >= 0;
  }
};

// ring f over source current, from every run (rows: code vc f)
static void ring_curve(const Source& source, const std::vector<std::vector<double>>& points, const std::string& path,
                       std::vector<double>& ri, std::vector<double>& rf) {
  std::vector<std::pair<double, double>> ring;
  for (const auto& p : points) {
    if (p[0] != std::floor(p[0])) fail(path + ": band code not whole");
    if (!(p[2] > 0)) fail(path + ": a run with no frequency");
    ring.push_back({source.current(static_cast<int>(p[0]), p[1]), p[2]});
  }
  std::sort(ring.begin(), ring.end());
  for (const auto& [i, f] : ring) {
    if (!ri.empty() && i - ri.back() < 1e-3 * i) continue;  // same current twice: keep one
    ri.push_back(i);
    rf.push_back(f);
  }
  if (ri.size() < 2) fail(path + ": fewer than two runs at distinct currents");
  for (size_t i = 1; i < rf.size(); ++i)
    if (!(rf[i] > rf[i - 1])) fail(path + ": the ring's frequency does not rise with its current");
}

static int pick(const std::string& table_path, const std::string& points_path, double target, double tol,
                double vcmin, double vcmax) {
  if (!(target > 0) || !(tol > 0) || !(vcmax > vcmin)) fail("pick: target, tolerance or vc range out of order");
  const Source source(table_path);

  // runs so far: done when one is close enough
  const auto points = table(points_path, 3);
  const std::vector<double>* best = nullptr;
  for (const auto& p : points)
    if (std::fabs(p[2] / target - 1) <= tol && p[1] >= vcmin - 1e-9 && p[1] <= vcmax + 1e-9)
      if (!best || std::fabs(p[2] - target) < std::fabs((*best)[2] - target)) best = &p;
  if (best) { std::printf("done %d %.5f\n", static_cast<int>((*best)[0]), (*best)[1]); return 0; }

  // current for the target, then its band and vc
  std::vector<double> ri, rf;
  ring_curve(source, points, points_path, ri, rf);
  int code;
  double vc;
  if (!source.choose(interp(rf, ri, target), vcmin, vcmax, code, vc))
    fail("pick: no band reaches " + std::to_string(target * 1e-9) + " GHz within vc " + std::to_string(vcmin) + " to " +
         std::to_string(vcmax) + " V");
  std::printf("next %d %.5f\n", code, vc);
  return 0;
}

// ---- tune
// The tuning table "band vc f_GHz" at every band and vc of the source table, the ring's f(I)
// taken from the runs; it is close only near the runs' currents.
static int tune(const std::string& table_path, const std::string& points_path) {
  const Source source(table_path);
  std::vector<double> ri, rf;
  ring_curve(source, table(points_path, 3), points_path, ri, rf);
  for (const auto& [code, vcs] : source.vc)
    for (size_t k = 0; k < vcs.size(); ++k)
      std::printf("%d %.4f %.6f\n", code, vcs[k], interp(ri, rf, source.amps.at(code)[k]) * 1e-9);
  return 0;
}

// band and vc at which a mismatch draw gives the first source's current at CODE, VC
static int match(const std::string& nominal_path, const std::string& drawn_path, double code, double vc, double vcmin,
                 double vcmax) {
  if (code != std::floor(code)) fail("match: band code not whole");
  const Source nominal(nominal_path), drawn(drawn_path);
  const double want = nominal.current(static_cast<int>(code), vc);
  int c;
  double v;
  if (!drawn.choose(want, vcmin, vcmax, c, v))
    fail("match: no band of " + drawn_path + " gives " + std::to_string(want * 1e6) + " uA within vc range");
  std::printf("%d %.5f\n", c, v);
  return 0;
}

int main(int argc, char** argv) {
  const std::string mode = argc > 1 ? argv[1] : "";
  if (mode == "run" && argc == 5) return run(argv[2], number(argv[3], "tstart"), number(argv[4], "vdd"));
  if (mode == "worst" && argc >= 3) return worst(argc - 2, argv + 2);
  if (mode == "pick" && argc == 8)
    return pick(argv[2], argv[3], number(argv[4], "target"), number(argv[5], "tolerance"), number(argv[6], "vcmin"),
                number(argv[7], "vcmax"));
  if (mode == "tune" && argc == 4) return tune(argv[2], argv[3]);
  if (mode == "match" && argc == 8)
    return match(argv[2], argv[3], number(argv[4], "code"), number(argv[5], "vc"), number(argv[6], "vcmin"),
                 number(argv[7], "vcmax"));
  std::fprintf(stderr,
               "usage: quad run FILE TSTART VDD | quad worst RUNFILE... | "
               "quad pick TABLE POINTS TARGET_HZ TOL VCMIN VCMAX | quad tune TABLE POINTS | "
               "quad match TABLE DRAWN CODE VC VCMIN VCMAX\n");
  return 2;
}
