// Loop bench preparation
// Usage: loopprep band TUNE FTARGET
//        loopprep searcherr TUNE VM W
//        loopprep oscfit PARAMS F0 VC0 VF0 KC KF VDD
//        loopprep pre PRINT_ALL
//        loopprep saves PRE
//        loopprep ic PRE [START] [--drop PREFIX] [NODE=V ...]
//        loopprep fit VDD FTARGET P1 VC1 VF1 TREL1 P2 VC2 VF2 TREL2 [P3 VC3 VF3 TREL3]
//        loopprep flat P VDD
//        loopprep place VDD TREL TREF ERR DREF DDIV P1 VC1 VF1 P2 VC2 VF2 [P3 VC3 VF3] VC VF
//        loopprep delay FILE VDD
//        loopprep tr FILE VDD FROM TREF [CYCLES_OUT [CYCLES]]
#include "common.hpp"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

[[noreturn]] static void fail(const std::string &why) {
    std::fprintf(stderr, "loopprep: %s\n", why.c_str());
    std::exit(1);
}

static double number(const char *s) {
    char *end = nullptr;
    double x = std::strtod(s, &end);
    if (end == s || *end != '\0' || !std::isfinite(x)) fail(std::string("not a number: ") + s);
    return x;
}

static dolmen::Waves waves(const std::string &path, size_t need) {
    dolmen::Waves w;
    try {
        w = dolmen::read_wrdata(path);
    } catch (const std::exception &e) {
        fail(e.what());
    }
    if (w.signals() < need) fail(path + " has too few columns");
    return w;
}

static std::vector<double> after(std::vector<double> e, double t0) {
    e.erase(e.begin(), std::lower_bound(e.begin(), e.end(), t0));
    return e;
}

using Tuning = std::map<int, std::vector<std::pair<double, double>>>;   // band -> (vc, f)

static Tuning tuning(const std::string &path) {
    std::ifstream in(path);
    if (!in) fail("cannot read " + path);
    Tuning curve;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream row(line);
        std::string tb, tv, tf, extra;
        if (!(row >> tb >> tv >> tf) || (row >> extra)) fail("unparsed line in " + path + ": " + line);
        double b = number(tb.c_str());
        if (b != std::floor(b) || b < 0) fail("band is not a code in " + path + ": " + line);
        curve[static_cast<int>(b)].push_back({number(tv.c_str()), number(tf.c_str())});
    }
    if (curve.empty()) fail(path + " holds no tuning curve");
    return curve;
}

// The largest frequency error that the search can leave at 3.6, 4.0 and 4.4 GHz: half the band
// step there (bands at vc = VM) and half a count of a W-cycle window, the count's resolution.
static int search_error(const std::string &path, double vm, double window) {
    auto curve = tuning(path);
    std::vector<std::pair<int, double>> fm;   // band, f at vc = vm
    for (auto &[b, pts] : curve)
        for (size_t i = 1; i < pts.size(); ++i) {
            auto [v0, f0] = pts[i - 1];
            auto [v1, f1] = pts[i];
            if (v0 <= vm && v1 >= vm && v1 > v0 && f0 > 0 && f1 > 0) {
                fm.push_back({b, f0 + (vm - v0) * (f1 - f0) / (v1 - v0)});
                break;
            }
        }
    double worst = 0;
    for (double target : {3.6, 4.0, 4.4}) {
        double step = -1;
        for (size_t i = 1; i < fm.size(); ++i)
            if (fm[i].first == fm[i - 1].first + 1 && (fm[i - 1].second - target) * (fm[i].second - target) <= 0)
                step = std::fabs(fm[i].second - fm[i - 1].second);
        if (step < 0) fail("no pair of bands around the target at vc = vm in " + path);
        worst = std::max(worst, step / 2 + target / (2 * window));
    }
    std::printf("%.6e\n", worst);
    return 0;
}

// PARAMS with its osc records, if any, replaced by the fitted oscillator, f = f0 + kc (vc - vc0) +
// kf (vf - vf0) in every band, on the corners of the rail (the model interpolates bilinearly).
static int oscfit(char **argv) {
    std::ifstream in(argv[2]);
    if (!in) fail(std::string("cannot read ") + argv[2]);
    double f0 = number(argv[3]), vc0 = number(argv[4]), vf0 = number(argv[5]);
    double kc = number(argv[6]), kf = number(argv[7]), vdd = number(argv[8]);
    std::string line;
    bool ndiv = false;
    while (std::getline(in, line)) {
        if (line.rfind("osc ", 0) == 0) continue;
        if (line.rfind("ndiv ", 0) == 0) ndiv = true;
        std::printf("%s\n", line.c_str());
    }
    if (!ndiv) fail(std::string(argv[2]) + " holds no ndiv record: not a parameter file");
    std::printf("# osc: the settling run's behavioural oscillator, fitted to the transistor oscillator\n");
    for (int b = 0; b < 32; ++b)
        for (double vc : {0.0, vdd})
            for (double vf : {0.0, vdd})
                std::printf("osc %d %.6f %.6f %.6e\n", b, vc, vf, f0 + kc * (vc - vc0) + kf * (vf - vf0));
    return 0;
}

// Band and vc for FTARGET from the oscillator bench's "band vc f" rows. Of the bands that reach
// it with vc in 0.2..0.5 V, the one whose vc lies nearest the window's middle is taken.
static int band(const std::string &path, double target) {
    auto curve = tuning(path);
    int best = -1; double bestvc = 0, bestdist = 1e9;
    for (auto &[b, pts] : curve) {
        for (size_t i = 1; i < pts.size(); ++i) {
            auto [v0, f0] = pts[i - 1];
            auto [v1, f1] = pts[i];
            if ((f0 - target) * (f1 - target) > 0 || f0 == f1) continue;
            double vc = v0 + (target - f0) * (v1 - v0) / (f1 - f0);
            if (vc < 0.2 || vc > 0.5) continue;
            if (std::fabs(vc - 0.35) < bestdist) { best = b; bestvc = vc; bestdist = std::fabs(vc - 0.35); }
        }
    }
    if (best < 0) fail("no band reaches the target with vc in 0.2..0.5 V");
    for (int k = 0; k < 5; ++k) std::printf("%d ", (best >> k) & 1);
    std::printf("%.4f\n", bestvc);
    return 0;
}

struct Preset { std::string node; double value; bool slow; };

// The loop's slow nodes: their drift over the start is taken out of their presets.
constexpr double kDriftAt = 0.2e-9;
static const char *kSlow[] = {"xtop.nb", "xtop.xcore.pb", "xtop.xcore.xlff.vq", "xtop.vc",
                              "xtop.xcore.xcpf.vbp", "xtop.xcore.xcpc.vbp", "xtop.xosc.xsrc.pc"};

// PRE: rows "node value speed", speed slow or fast.
static std::vector<Preset> presets(const std::string &path) {
    std::ifstream in(path);
    if (!in) fail("cannot read " + path);
    std::vector<Preset> rows;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream row(line);
        std::string node, value, speed, extra;
        if (!(row >> node >> value >> speed) || (row >> extra) || (speed != "slow" && speed != "fast"))
            fail("unparsed line in " + path + ": " + line);
        rows.push_back({node, number(value.c_str()), speed == "slow"});
    }
    if (rows.empty()) fail(path + " holds no node");
    return rows;
}

// ngspice's `print all` of the preset deck, under the loop deck's names: its instances sit in
// dolmen_core (the source in dolmen_osc), its top nets are dolmen_top's.
static int pre(const std::string &path) {
    static const std::map<std::string, std::string> nets = {
        {"nb", "xtop.nb"}, {"vc", "xtop.vc"}, {"vf", "xtop.vf"}, {"vr", "xtop.xosc.vr"},
        {"pb", "xtop.xcore.pb"}, {"pf", "xtop.xcore.pf"}, {"dumpf", "xtop.xcore.dumpf"},
        {"dumpc", "xtop.xcore.dumpc"}, {"vmref", "xtop.xcore.vmref"}, {"vm", "xtop.xcore.vm"}};
    static const char *skip[] = {"vdd", "lo", "hi", "vcs", "b0", "b1", "b2", "b3", "b4"};
    std::ifstream in(path);
    if (!in) fail("cannot read " + path);
    std::string line;
    int n = 0;
    std::vector<std::string> seen;
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        std::istringstream row(line);
        std::string name, eq, value;
        if (!(row >> name >> eq >> value) || eq != "=") fail("unparsed line in " + path + ": " + line);
        if (name.rfind("n.", 0) == 0 || name.find('#') != std::string::npos) continue;   // device internals, currents
        if (std::find(std::begin(skip), std::end(skip), name) != std::end(skip)) continue;
        std::string node;
        if (nets.count(name)) node = nets.at(name);
        else if (name.rfind("xsrc.", 0) == 0) node = "xtop.xosc." + name;
        else if (name.rfind("x", 0) == 0 && name.find('.') != std::string::npos) node = "xtop.xcore." + name;
        else fail("node " + name + " of " + path + " has no place in the loop deck");
        bool slow = std::find(std::begin(kSlow), std::end(kSlow), node) != std::end(kSlow);
        std::printf("%s %.9g %s\n", node.c_str(), number(value.c_str()), slow ? "slow" : "fast");
        seen.push_back(node);
        ++n;
    }
    for (auto *s : kSlow)
        if (std::find(seen.begin(), seen.end(), s) == seen.end()) fail(std::string("no slow node ") + s + " in " + path);
    return 0;
}

// The wrdata vectors that read PRE's slow nodes back in a run, in PRE's order.
static int saves(const std::string &path) {
    for (auto &p : presets(path))
        if (p.slow) std::printf("v(%s) ", p.node.c_str());
    std::printf("\n");
    return 0;
}

// .ic lines for every node of PRE, each slow node moved against its drift in START (a run
// from the presets): v = want - drift, the drift being v(0.2 ns) - pre, or v(end) - pre for a
// node back within half of that by the end. --drop leaves out nodes starting with PREFIX.
static int ic(int argc, char **argv) {
    auto pre = presets(argv[2]);
    std::vector<double> drift(pre.size(), 0.0);
    std::map<std::string, double> set;
    std::string drop;
    bool start = false;
    for (int k = 3; k < argc; ++k) {
        std::string a = argv[k];
        if (a == "--drop" && k + 1 < argc) { drop = argv[++k]; continue; }
        auto eq = a.find('=');
        if (eq != std::string::npos) { set[a.substr(0, eq)] = number(a.c_str() + eq + 1); continue; }
        if (start) fail("two start files");
        start = true;
        size_t nslow = 0;
        for (auto &p : pre) nslow += p.slow;
        auto w = waves(a, nslow);
        if (w.signals() != nslow) fail(a + ": one column a slow node expected");
        // drift: the un-preset nodes' first picoseconds step each slow node. A node that its own
        // loop pulls back by the run's end (the pumps' vbp) keeps the end's drift; one still
        // displaced (nb, or the source's cascode gate relaxing over ns) takes its step at 0.2 ns.
        size_t at = std::lower_bound(w.t.begin(), w.t.end(), kDriftAt) - w.t.begin();
        if (at == w.t.size()) fail(a + " ends before " + std::to_string(kDriftAt * 1e9) + " ns");
        for (size_t i = 0, k = 0; i < pre.size(); ++i) {
            if (!pre[i].slow) continue;
            double early = w.v[k][at] - pre[i].value, end = w.v[k].back() - pre[i].value;
            drift[i] = std::fabs(end) < std::fabs(early) / 2 ? end : early;
            ++k;
        }
    }
    for (auto &[node, v] : set) {
        bool known = false;
        for (auto &r : pre) known |= r.node == node;
        if (!known) fail("no preset node " + node);
    }
    std::printf(".ic");
    for (size_t i = 0; i < pre.size(); ++i) {
        const auto &p = pre[i];
        if (!drop.empty() && p.node.rfind(drop, 0) == 0) continue;
        double x = (set.count(p.node) ? set[p.node] : p.value) - drift[i];
        std::printf("\n+ v(%s)=%.6f", p.node.c_str(), x);
    }
    std::printf("\n");
    return 0;
}

// One oscillator run: clk45 edges from TSTART, the divider's release and first rise.
struct OscRun {
    std::vector<double> clk;   // clk45 rising edges from TSTART
    double first_rise = -1;     // first fdiv rising edge after TSTART
    double vc = 0, vf = 0;
};

static OscRun osc_run(const std::string &path, double vdd, double tstart, double vc, double vf) {
    auto w = waves(path, 2);
    OscRun r;
    r.clk = after(dolmen::rising_edges(w.t, w.v[0], vdd / 2), tstart);
    auto fd = after(dolmen::rising_edges(w.t, w.v[1], vdd / 2), tstart);
    if (r.clk.size() < 24) fail(path + ": fewer than 24 clk45 edges");
    if (!fd.empty()) r.first_rise = fd[0];
    r.vc = vc; r.vf = vf;
    return r;
}

constexpr double kRampEnd = 0.5e-9;

// Edges are counted from here in every oscillator run, so index i is the same edge in each.
constexpr double kStart = 1.5e-9;

static double mean_freq(const std::vector<double> &e, size_t a, size_t b) {
    return (b - a) / (e[b] - e[a]);
}

// Edges at (vc, vf), linear in both from P1, P2 (vc moved) and P3 (vf moved); index by index.
// Without P3, vf must be P1's.
static std::vector<double> edges_at(const OscRun &p1, const OscRun &p2, const OscRun *p3, double vc, double vf) {
    if (!p3 && vf != p1.vf) fail("vf moved from P1's without a run that moves it (P3)");
    double tvco = (p1.clk.back() - p1.clk.front()) / (p1.clk.size() - 1);
    // Drop the edges before the latest run's first: an edge just past the counts' start in one
    // run can fall just before it in another (ss, 4 ps apart).
    double t0 = std::max(p1.clk[0], p2.clk[0]);
    if (p3) t0 = std::max(t0, p3->clk[0]);
    auto from = [&](const std::vector<double> &c) { return after(c, t0 - tvco / 2); };
    std::vector<double> a = from(p1.clk), b = from(p2.clk), c = p3 ? from(p3->clk) : std::vector<double>();
    size_t n = std::min(a.size(), b.size());
    if (p3) n = std::min(n, c.size());
    if (n < 20) fail("fewer than 20 clk45 edges common to the oscillator runs");
    std::vector<double> e(n);
    // the same start: the first edges line up, later ones part at the runs' frequency difference
    if (std::fabs(b[0] - a[0]) > tvco / 4 || (p3 && std::fabs(c[0] - a[0]) > tvco / 4))
        fail("the oscillator runs do not start alike: their first clk45 edges lie a quarter cycle apart");
    for (size_t i = 0; i < n; ++i) {
        e[i] = a[i] + (vc - p1.vc) * (b[i] - a[i]) / (p2.vc - p1.vc);
        if (p3) e[i] += (vf - p1.vf) * (c[i] - a[i]) / (p3->vf - p1.vf);
    }
    return e;
}

// Oscillator-alone runs: P2 moves vc and P3, if given, vf. div_delay_s, fdiv's first rise after
// the 16th clk45 edge from release, must lie within two ring cycles, since reset leaves out high.
static int fit(int runs, char **argv) {
    double vdd = number(argv[2]), target = number(argv[3]);
    OscRun p[3];
    double trel[3];
    for (int k = 0; k < runs; ++k) {
        p[k] = osc_run(argv[4 + 4 * k], vdd, kStart, number(argv[5 + 4 * k]), number(argv[6 + 4 * k]));
        trel[k] = number(argv[7 + 4 * k]);
    }
    if (p[1].vc == p[0].vc || (runs == 3 && p[2].vf == p[0].vf)) fail("P2 must move vc and P3 vf");
    const auto &e = p[0].clk;
    double f1 = mean_freq(e, 0, e.size() - 1);
    double f2 = mean_freq(p[1].clk, 0, p[1].clk.size() - 1);

    // divider: fdiv's first rise against the 16th clk45 edge after release, from the run whose
    // release lies farthest from a clk45 edge
    double best_margin = -1, ddiv = 0;
    for (int k = 0; k < runs; ++k) {
        const auto &c = p[k].clk;
        size_t j = std::lower_bound(c.begin(), c.end(), trel[k]) - c.begin();
        if (j == 0 || j + 15 >= c.size()) fail("release outside an oscillator run");
        if (p[k].first_rise < 0) fail("the divider never rose in an oscillator run");
        double margin = std::min(c[j] - trel[k], trel[k] - c[j - 1]);
        if (margin > best_margin) { best_margin = margin; ddiv = p[k].first_rise - c[j + 15]; }
    }
    double tvco = 1 / f1;
    if (ddiv <= 0 || ddiv > 2 * tvco)
        fail("fdiv's first rise is not 16 clk45 edges after release (" + std::to_string(ddiv * 1e12) + " ps after the 16th)");
    double kc = (f2 - f1) / (p[1].vc - p[0].vc);
    if (!(kc > 0)) fail("the oscillator's gains are not positive");
    std::printf("f_hz = %.6e\nkc_hz_per_v = %.6e\n", f1, kc);
    if (runs == 3) {
        double f3 = mean_freq(p[2].clk, 0, p[2].clk.size() - 1);
        double kf = (f3 - f1) / (p[2].vf - p[0].vf);
        if (!(kf > 0)) fail("the oscillator's gains are not positive");
        std::printf("kf_hz_per_v = %.6e\n", kf);
    }
    std::printf("vc_lock = %.6f\ndiv_delay_s = %.6e\nrelease_margin_s = %.3e\n", p[0].vc + (target - f1) / kc, ddiv, best_margin);
    return 0;
}

// Flatness over windows of 16 ring cycles (one reference cycle) from kStart, against the last.
static int flat(char **argv) {
    auto r = osc_run(argv[2], number(argv[3]), kStart, 0, 0);
    const auto &e = r.clk;
    std::vector<double> fw;
    for (size_t a = 0; a + 16 < e.size(); a += 16) fw.push_back(mean_freq(e, a, a + 16));
    if (fw.size() < 3) fail("fewer than three reference-length windows for the flatness");
    double worst = 0;
    for (double x : fw) worst = std::max(worst, std::fabs(x / fw.back() - 1));
    std::printf("flat_pct = %.4f\nflat_windows = %zu\n", worst * 100, fw.size());
    return 0;
}

// The divider is released at the middle of the ring cycle after TREL, so fdiv first rises
// DDIV after the 16th clk45 edge. The compared reference edge leads that fdiv edge by ERR, its
// source DREF ahead of refb, and pump_en rises 30 ps after the reference edge before.
static int place(int runs, char **argv) {
    double vdd = number(argv[2]), trel = number(argv[3]), tref = number(argv[4]);
    double err = number(argv[5]), dref = number(argv[6]), ddiv = number(argv[7]);
    OscRun p[3];
    for (int k = 0; k < runs; ++k)
        p[k] = osc_run(argv[8 + 3 * k], vdd, kStart, number(argv[9 + 3 * k]), number(argv[10 + 3 * k]));
    int at = 8 + 3 * runs;
    auto e = edges_at(p[0], p[1], runs == 3 ? &p[2] : nullptr, number(argv[at]), number(argv[at + 1]));
    size_t j = std::lower_bound(e.begin(), e.end(), trel) - e.begin();
    if (j == 0 || j + 15 >= e.size()) fail("release time outside the oscillator run");
    double tdr = 0.5 * (e[j - 1] + e[j]);
    double tfirst = e[j + 15] + ddiv;
    double tcmp = tfirst - err;                  // the refb edge compared with it
    double tsrc = std::fmod(tcmp - dref, tref);  // the source's delay
    if (tsrc < 0) tsrc += tref;
    std::printf("%.6e %.6e %.6e\n", tsrc, tcmp - tref + 30e-12, tdr);
    return 0;
}

// refb's first rise after the ramp, less the source's 50 % point (10 ps into a 20 ps edge)
static int delay(char **argv) {
    double vdd = number(argv[3]);
    auto w = waves(argv[2], 2);
    auto a = after(dolmen::rising_edges(w.t, w.v[0], vdd / 2), kRampEnd);
    if (a.empty()) fail("no source edge after the supply ramp");
    auto b = after(dolmen::rising_edges(w.t, w.v[1], vdd / 2), a[0]);
    if (b.empty()) fail("no refb edge after the source's");
    std::printf("%.6e\n", b[0] - a[0] + 10e-12);
    return 0;
}

// N reference cycles (ten unless given) of the whole transistor deck from the first compared
// edge, where lock gives exactly N fdiv edges. tr_sign is 1 when vf moved to cut the first error
// (up for a late divider) and the error shrank. A reference edge with no divider edge within
// half a period fails.
static int tr(char **argv, const char *out, size_t n) {
    double vdd = number(argv[3]), from = number(argv[4]), tref = number(argv[5]);
    auto w = waves(argv[2], 3);
    auto R = after(dolmen::rising_edges(w.t, w.v[0], vdd / 2), from);
    auto D = after(dolmen::rising_edges(w.t, w.v[1], vdd / 2), from);
    if (D.empty()) fail("no divider edge after the loop closed");
    // the first compared reference edge: the one nearest the first divider edge
    size_t i0 = 0;
    while (i0 + 1 < R.size() && std::fabs(R[i0 + 1] - D[0]) < std::fabs(R[i0] - D[0])) ++i0;
    if (R.size() < i0 + n + 1) fail("fewer than " + std::to_string(n) + " reference cycles after the first compared edge");
    double t0 = R[i0] - tref / 2, t1 = R[i0 + n] - tref / 2;
    int edges = 0;
    for (double d : D) edges += d >= t0 && d < t1;
    auto err = [&](size_t i) {
        size_t k = std::lower_bound(D.begin(), D.end(), R[i] - tref / 2) - D.begin();
        if (k == D.size() || D[k] >= R[i] + tref / 2) fail("no divider edge within half a period of a reference edge");
        return D[k] - R[i];
    };
    double e0 = err(i0), e9 = err(i0 + n - 1);
    // vf's move: its mean over the N cycles against its idle level in the half period before
    double idle = dolmen::mean_over(w.t, w.v[2], R[i0] - tref / 2, R[i0]);
    double move = dolmen::mean_over(w.t, w.v[2], R[i0], R[i0 + n]) - idle;
    bool sign = move * e0 > 0 && std::fabs(e9) < std::fabs(e0);
    std::printf("tr_edges = %d\ntr_err_first_ps = %.3f\ntr_err_last_ps = %.3f\n", edges, e0 * 1e12, e9 * 1e12);
    std::printf("tr_vf_move_mv = %.3f\ntr_sign = %d\n", move * 1e3, sign ? 1 : 0);
    if (out) {
        std::FILE *f = std::fopen(out, "w");
        if (!f) fail(std::string("cannot write ") + out);
        std::fprintf(f, "# t_ns phase_err_ps vf  (loopprep tr, from %s)\n", argv[2]);
        for (size_t i = i0; i < i0 + n; ++i)
            std::fprintf(f, "%.4f %.3f %.6f\n", R[i] * 1e9, err(i) * 1e12, dolmen::mean_over(w.t, w.v[2], R[i], R[i + 1]));
        std::fclose(f);
    }
    return 0;
}

static int run(int argc, char **argv) {
    std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "band" && argc == 4) return band(argv[2], number(argv[3]));
    if (mode == "ic" && argc >= 3) return ic(argc, argv);
    if (mode == "saves" && argc == 3) return saves(argv[2]);
    if (mode == "pre" && argc == 3) return pre(argv[2]);
    if (mode == "searcherr" && argc == 5) return search_error(argv[2], number(argv[3]), number(argv[4]));
    if (mode == "oscfit" && argc == 9) return oscfit(argv);
    if (mode == "fit" && (argc == 12 || argc == 16)) return fit(argc == 16 ? 3 : 2, argv);
    if (mode == "place" && (argc == 16 || argc == 19)) return place(argc == 19 ? 3 : 2, argv);
    if (mode == "flat" && argc == 4) return flat(argv);
    if (mode == "tr" && argc >= 6 && argc <= 8) {
        double n = argc == 8 ? number(argv[7]) : 10;
        if (n < 2 || n != std::floor(n)) fail("tr: CYCLES must be a whole number of 2 or more");
        return tr(argv, argc >= 7 ? argv[6] : nullptr, static_cast<size_t>(n));
    }
    if (mode == "delay" && argc == 4) return delay(argv);
    fail("usage: loopprep band TUNE F | ic PRE [RAMP] [--drop P] [N=V..] | fit ... | place ... | tr FILE VDD FROM TREF [OUT [CYCLES]]");
}

int main(int argc, char **argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception &e) {
        fail(e.what());
    }
}
