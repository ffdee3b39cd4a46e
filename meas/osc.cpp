// Oscillator bench reduction (the architecture, section Benches)
// Usage: osc VDD [all|rows|table|next|edges|span], osc VDD next span
// Mid-rail is VDD/2, the value the decks used. For every band and vc, with vf at mid-rail, the
// operating point is where the source's DC current at vr meets the ring's measured mean current
// at that vr, and f follows from the ring's measured f(I):
//   f(band, vc, vf) = f_ring( I* ),  I* : I_src(band, vc, vf; vr) = I_ring(vr)
// A bench that cannot measure fails, so too few oscillating points to build f(I) exit non-zero.
// all: every figure from every ring and check point. rows: the range counts and gains from ring
// points that reach below 3.6 and above 4.4 GHz, and next: the ring points to run for them.
// table: tune3.dat, tune.dat and ring.dat from every ring point. span: the same from ring points that
// reach below 3.6 and above 4.4 GHz, and next span: the ring points to run for them, predicted
// from the whole-rail table. ring.log lists the points that ran.
// edges.txt holds the (band, vc) points that decide each count, and `osc VDD edges` compares
// their predictions with transients there.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace {

[[noreturn]] void fail(const std::string& why) {
    std::fprintf(stderr, "osc: %s\n", why.c_str());
    std::exit(1);
}

// wrdata: (scale, value) column pairs
std::vector<std::vector<double>> read_rows(const std::string& name, size_t cols) {
    std::ifstream in(name);
    if (!in) fail("missing " + name);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::vector<double> r;
        double v;
        while (ls >> v) r.push_back(v);
        if (r.empty()) continue;
        if (r.size() != cols) fail("bad row in " + name);
        rows.push_back(r);
    }
    if (rows.size() < 2) fail("empty " + name);
    return rows;
}

// straight lines between sorted knots, end segments carried on
double interp(const std::vector<double>& x, const std::vector<double>& y, double at) {
    size_t n = x.size();
    if (n == 1) return y[0];
    size_t i = 1;
    while (i < n - 1 && x[i] < at) ++i;
    double t = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + t * (y[i] - y[i - 1]);
}

// one transient point of the real chain
struct Point {
    double band = 0, vc = 0, vf = 0;
    double i = 0, vr = 0, f = 0;  // mean ring current (A), mean vr (V), frequency (Hz); f = 0: none
};

// mean over [a, b] by trapezoids on the simulator's steps
double mean_over(const std::vector<double>& t, const std::vector<double>& y, double a, double b) {
    double s = 0;
    for (size_t k = 1; k < t.size(); ++k) {
        double t0 = std::max(t[k - 1], a), t1 = std::min(t[k], b);
        if (t1 <= t0) continue;
        auto at = [&](double tt) {
            return y[k - 1] + (y[k] - y[k - 1]) * (tt - t[k - 1]) / (t[k] - t[k - 1]);
        };
        s += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
    }
    return s / (b - a);
}

Point read_point(const std::string& name) {
    auto rows = read_rows(name, 12);  // time p0, time vr, time i, time band, time vc, time vf
    const double t_settle = 1.2e-9;
    std::vector<double> t, p0, vr, ir;
    for (auto& r : rows) {
        t.push_back(r[0]);
        p0.push_back(r[1]);
        vr.push_back(r[3]);
        ir.push_back(r[5]);
    }
    Point p;
    p.band = rows.back()[7];
    p.vc = rows.back()[9];
    p.vf = rows.back()[11];
    // threshold: middle of p0's swing after settling
    double lo = 1e9, hi = -1e9;
    for (size_t k = 0; k < t.size(); ++k)
        if (t[k] >= t_settle) lo = std::min(lo, p0[k]), hi = std::max(hi, p0[k]);
    double th = 0.5 * (lo + hi);
    std::vector<double> rise;
    if (hi - lo > 0.1) {
        for (size_t k = 1; k < t.size(); ++k)
            if (t[k - 1] >= t_settle && p0[k - 1] < th && p0[k] >= th)
                rise.push_back(t[k - 1] + (th - p0[k - 1]) * (t[k] - t[k - 1]) / (p0[k] - p0[k - 1]));
    }
    if (rise.size() >= 3) {  // two whole periods at least
        double a = rise.front(), b = rise.back();
        p.f = (rise.size() - 1) / (b - a);
        p.i = mean_over(t, ir, a, b);
        p.vr = mean_over(t, vr, a, b);
    } else {  // no oscillation: f = 0; means over the settled part
        p.i = mean_over(t, ir, t_settle, t.back());
        p.vr = mean_over(t, vr, t_settle, t.back());
    }
    return p;
}

// source DC table for one band: I into vr over (vr, x), x = vc or vf
struct Table {
    std::vector<double> xs;                          // vc or vf values, ascending
    std::vector<std::vector<double>> vr, cur;        // per x: vr ascending, current
};

Table read_table(const std::string& name) {
    auto rows = read_rows(name, 6);  // scale vr, scale x, scale I
    Table tb;
    for (auto& r : rows) {
        double x = r[3];
        size_t j = 0;
        while (j < tb.xs.size() && std::fabs(tb.xs[j] - x) > 1e-6) ++j;
        if (j == tb.xs.size()) {
            tb.xs.push_back(x);
            tb.vr.emplace_back();
            tb.cur.emplace_back();
        }
        tb.vr[j].push_back(r[1]);
        tb.cur[j].push_back(r[5]);
    }
    // sort by x
    std::vector<size_t> idx(tb.xs.size());
    for (size_t k = 0; k < idx.size(); ++k) idx[k] = k;
    std::sort(idx.begin(), idx.end(), [&](size_t a, size_t b) { return tb.xs[a] < tb.xs[b]; });
    Table s;
    for (size_t k : idx) {
        s.xs.push_back(tb.xs[k]);
        s.vr.push_back(tb.vr[k]);
        s.cur.push_back(tb.cur[k]);
    }
    return s;
}

struct Ring {
    std::vector<double> vr, i;   // oscillating points, by vr: the ring's load line
    std::vector<double> fi, ff;  // by current: f(I)
    double i_dead = -1;          // highest current of a point that did not oscillate (-1: none)
};

// operating point: the source's I(vr) meets the ring's
// Both curves are lines between their knots (the table's vr grid, the ring points), so their
// difference is a line between the union of the knots, and its zero is exact. On the table's
// grid alone a crossing between two grid points took the ring's line as straight over 25 mV,
// three ring points wide. The ring's end segments carry on past its points.
double meet(const std::vector<double>& vr_s, const std::vector<double>& i_s, const Ring& rg) {
    std::vector<double> vs(vr_s);
    for (double v : rg.vr)
        if (v > vr_s.front() && v < vr_s.back()) vs.push_back(v);
    std::sort(vs.begin(), vs.end());
    // d(vr) = I_src(vr) - I_ring(vr) falls with vr; its first zero
    double prev_v = 0, prev_d = 0;
    for (size_t k = 0; k < vs.size(); ++k) {
        double d = interp(vr_s, i_s, vs[k]) - interp(rg.vr, rg.i, vs[k]);
        if (k > 0 && prev_d > 0 && d <= 0) {
            double v = prev_v + prev_d * (vs[k] - prev_v) / (prev_d - d);
            return interp(rg.vr, rg.i, v);
        }
        prev_v = vs[k];
        prev_d = d;
    }
    return -1;  // no crossing inside the table's vr range
}

// the same, failing where the curves do not cross; WHERE names the point
double meet_at(const std::vector<double>& vr_s, const std::vector<double>& i_s, const Ring& rg, const std::string& where) {
    double i = meet(vr_s, i_s, rg);
    if (i < 0) fail("no crossing of the source and the ring within " + where);
    return i;
}

double f_of_i(const Ring& rg, double i) {
    if (i < 0) return 0;
    if (rg.i_dead >= 0 && i <= rg.i_dead) return 0;  // at or below a point that did not start
    return interp(rg.fi, rg.ff, i);
}

// f between table columns, by a line
double f_at(const Table& tb, const Ring& rg, double x) {
    size_t n = tb.xs.size();
    size_t j = 1;
    while (j < n - 1 && tb.xs[j] < x) ++j;
    const std::string near = "the table's vr near " + std::to_string(x);
    double f0 = f_of_i(rg, meet_at(tb.vr[j - 1], tb.cur[j - 1], rg, near));
    double f1 = f_of_i(rg, meet_at(tb.vr[j], tb.cur[j], rg, near));
    double t = (x - tb.xs[j - 1]) / (tb.xs[j] - tb.xs[j - 1]);
    return f0 + t * (f1 - f0);
}

// whole-rail table for the loop model: tune3.dat, and in a table run tune.dat from its slice at
// vf = mid-rail; with PART1, its difference from part 1; ring.dat, the ring's f(I) points
// The coarse and fine V-to-I are separate branches into vr, so the current is taken as
//   I(vr; vc, vf) = I(vr; vc, mid) + I(vr; mid, vf) - I(vr; mid, mid)
// This first cut leaves out any interaction of the two branches through vr's headroom.
// Outside the ring points' current range f(I) carries on along its end segment (f >= 0).
void tune3(const Ring& rg, double vm, const std::vector<Table>* part1) {
    const int nbands = 32;
    FILE* tr = std::fopen("ring.dat", "w");
    if (!tr) fail("cannot write ring.dat");
    std::fprintf(tr, "# I_A f_Hz   (osc bench: the ring points that oscillate, by current)\n");
    for (size_t k = 0; k < rg.fi.size(); ++k) std::fprintf(tr, "%.6e %.6e\n", rg.fi[k], rg.ff[k]);
    std::fclose(tr);
    FILE* t3 = std::fopen("tune3.dat", "w");
    if (!t3) fail("cannot write tune3.dat");
    FILE* td = part1 ? nullptr : std::fopen("tune.dat", "w");
    if (!part1 && !td) fail("cannot write tune.dat");
    if (td) std::fprintf(td, "# band vc_V f_GHz   (osc bench, part 3 at vf mid-rail %.4f V; f = 0: no oscillation)\n", vm);
    std::fprintf(t3, "# band vc_V vf_V f_GHz   (osc bench, part 3: I(vc, mid) + I(mid, vf) - I(mid, mid);"
                     " f = 0: no oscillation)\n");
    double worst3 = 0, worst_sum = 0;
    for (int b = 0; b < nbands; ++b) {
        Table wc = read_table("dcw" + std::to_string(b));
        Table wf = read_table("dfw" + std::to_string(b));
        auto mid = [&](const Table& tb) {
            for (size_t j = 0; j < tb.xs.size(); ++j)
                if (std::fabs(tb.xs[j] - vm) < 1e-6) return j;
            fail("part 3 grid has no mid-rail column");
        };
        size_t jc = mid(wc), jf = mid(wf);
        const std::vector<double>& vr = wc.vr[jc];
        for (auto* tb : {&wc, &wf})
            for (size_t j = 0; j < tb->xs.size(); ++j)
                if (tb->vr[j] != vr) fail("part 3 tables on different vr grids");
        for (size_t j = 0; j < wc.xs.size(); ++j)
            for (size_t k = 0; k < wf.xs.size(); ++k) {
                std::vector<double> cur(vr.size());
                for (size_t r = 0; r < vr.size(); ++r) cur[r] = wc.cur[j][r] + wf.cur[k][r] - wc.cur[jc][r];
                double im = meet_at(vr, cur, rg, "part 3's vr at band " + std::to_string(b) + ", vc " +
                                    std::to_string(wc.xs[j]) + ", vf " + std::to_string(wf.xs[k]));
                double fr = std::max(0.0, f_of_i(rg, im));
                std::fprintf(t3, "%d %.5f %.5f %.5f\n", b, wc.xs[j], wf.xs[k], fr * 1e-9);
                if (td && k == jf) std::fprintf(td, "%d %.4f %.5f\n", b, wc.xs[j], fr * 1e-9);
                // the same point from part 1
                if (part1 && k == jf && wc.xs[j] >= 0.2 - 1e-6 && wc.xs[j] <= 0.5 + 1e-6) {
                    double f1 = f_at((*part1)[b], rg, wc.xs[j]);
                    if (f1 > 0) worst3 = std::max(worst3, std::fabs(fr - f1) / f1 * 100);
                }
            }
        std::fflush(t3);

        // the sum against the source with both controls at a rail (bands 0, 16, 31)
        if (b != 0 && b != 16 && b != 31) continue;
        for (int c = 0; c < 2; ++c)
            for (int d = 0; d < 2; ++d) {
                std::string name = "dxw" + std::to_string(4 * b + 2 * c + d);
                auto rows = read_rows(name, 8);  // scale vr: vc, vf, band, I
                double vc = rows[0][1], vf = rows[0][3];
                if (std::lround(rows[0][5]) != b || std::fabs(vc - c * 2 * vm) > 1e-6 || std::fabs(vf - d * 2 * vm) > 1e-6)
                    fail(name + " is not at its band and rail point");
                if (rows.size() != vr.size()) fail(name + " not on part 3's vr grid");
                std::vector<double> direct, sum;
                size_t j = 0, k = 0;
                while (j < wc.xs.size() && std::fabs(wc.xs[j] - vc) > 1e-6) ++j;
                while (k < wf.xs.size() && std::fabs(wf.xs[k] - vf) > 1e-6) ++k;
                if (j == wc.xs.size() || k == wf.xs.size()) fail(name + ": rail point not on part 3's grid");
                for (size_t r = 0; r < vr.size(); ++r) {
                    if (std::fabs(rows[r][0] - vr[r]) > 1e-9) fail(name + " not on part 3's vr grid");
                    direct.push_back(rows[r][7]);
                    sum.push_back(wc.cur[j][r] + wf.cur[k][r] - wc.cur[jc][r]);
                }
                double fd = std::max(0.0, f_of_i(rg, meet(vr, direct, rg)));
                double fs = std::max(0.0, f_of_i(rg, meet(vr, sum, rg)));
                if (!(fd > 0)) fail(name + ": no oscillation with both controls at a rail");
                double e = (fs - fd) / fd * 100;
                std::fprintf(stderr, "osc: tune3 sum check band %d vc %.3f vf %.3f: f_sum_ghz %.4f f_direct_ghz %.4f err_pct %.3f\n",
                             b, vc, vf, fs * 1e-9, fd * 1e-9, e);
                worst_sum = std::max(worst_sum, std::fabs(e));
            }
    }
    std::fclose(t3);
    if (td) std::fclose(td);
    if (part1)
        std::fprintf(stderr, "osc: tune3.dat against part 1 at vf mid-rail, vc 0.2-0.5 V: largest difference %.3f %%\n",
                     worst3);
    std::fprintf(stderr, "osc: tune3.dat's sum against both controls at a rail: largest difference %.3f %%\n",
                 worst_sum);
}

// ring points that ran: "osc_ring_point = K" in ring.log, ascending
std::vector<int> points_run() {
    std::ifstream in("ring.log");
    if (!in) fail("missing ring.log");
    std::vector<int> ks;
    std::string line;
    const std::string key = "osc_ring_point = ";
    while (std::getline(in, line))
        if (line.compare(0, key.size(), key) == 0) ks.push_back(std::stoi(line.substr(key.size())));
    std::sort(ks.begin(), ks.end());
    ks.erase(std::unique(ks.begin(), ks.end()), ks.end());
    return ks;
}

// ring.sp's point list: "compose NAME values ..."
std::vector<double> deck_list(const std::string& name) {
    std::ifstream in("ring.sp");
    if (!in) fail("missing ring.sp");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string c, n, v;
        if (!(ls >> c >> n >> v) || c != "compose" || n != name || v != "values") continue;
        std::vector<double> xs;
        double x;
        while (ls >> x) xs.push_back(x);
        return xs;
    }
    fail("no " + name + " in ring.sp");
}

}  // namespace

int main(int argc, char** argv) {
    const std::string mode = argc >= 3 ? argv[2] : "all";
    const bool span = (argc == 3 && mode == "span") || (argc == 4 && mode == "next" && std::string(argv[3]) == "span");
    if (argc < 2 || argc > 4 || (argc == 4 && !span) ||
        (mode != "all" && mode != "rows" && mode != "table" && mode != "next" && mode != "edges" && mode != "span"))
        fail("usage: osc VDD [all|rows|table|next|edges|span] or osc VDD next span");
    const bool edges = mode == "edges", whole = mode == "all" || mode == "table";
    const double vm = 0.5 * std::atof(argv[1]);
    if (!(vm > 0.2 && vm < 0.5)) fail("mid-rail out of range");
    const int nbands = 32, nring = 11, nchk = 3;
    const double f_low = 3.6e9, f_high = 4.4e9;

    // the ring points that ran: every one for the whole rail, else one unbroken run of them
    std::vector<int> ring_ks, chk_ks;
    if (mode != "next" || std::ifstream("ring.log"))
        for (int k : points_run()) (k < nring ? ring_ks : chk_ks).push_back(k);
    if (whole && static_cast<int>(ring_ks.size()) != nring) fail("the whole rail needs all 11 ring points");
    if (mode == "all" && static_cast<int>(chk_ks.size()) != nchk) fail("missing check points");
    if (!ring_ks.empty() && ring_ks.back() - ring_ks.front() + 1 != static_cast<int>(ring_ks.size()))
        fail("the ring points run leave a gap");

    // first round: bands 8 and 10 at mid-rail, next to 4.0 GHz at tt
    if (mode == "next" && ring_ks.empty()) {
        std::printf("5 6\n");
        return 0;
    }

    // the ring's side
    std::vector<Point> pts;
    for (int k : ring_ks) {
        pts.push_back(read_point("ring" + std::to_string(k)));
        std::fprintf(stderr, "osc: ring point %d: band %.0f vc %.3f: f %.4f GHz, %.1f uA, vr %.4f V\n", k,
                     pts.back().band, pts.back().vc, pts.back().f * 1e-9, pts.back().i * 1e6, pts.back().vr);
    }
    Ring rg;
    std::vector<Point> osc;
    for (auto& p : pts) {
        if (p.f > 0)
            osc.push_back(p);
        else
            rg.i_dead = std::max(rg.i_dead, p.i);
    }
    if (!edges && mode != "next") std::printf("ring_points_osc = %zu\n", osc.size());
    if (osc.size() < (whole ? 4u : 2u)) fail("too few ring points oscillate: no f(I)");
    std::sort(osc.begin(), osc.end(), [](const Point& a, const Point& b) { return a.vr < b.vr; });
    for (auto& p : osc) rg.vr.push_back(p.vr), rg.i.push_back(p.i);
    std::sort(osc.begin(), osc.end(), [](const Point& a, const Point& b) { return a.i < b.i; });
    for (auto& p : osc) rg.fi.push_back(p.i), rg.ff.push_back(p.f);
    for (size_t k = 1; k < rg.vr.size(); ++k)
        if (rg.i[k] <= rg.i[k - 1]) fail("ring current not rising with vr: no load line");

    // A range run needs ring points below 3.6 and above 4.4 GHz. Between them every figure comes
    // from the same points as on the whole rail; outside them only the side of F is used.
    const double f_first = pts.front().f, f_last = pts.back().f;
    const bool below = f_first <= f_low, above = f_last >= f_high;

    // whole-rail table for the loop model, and tune.dat at vf = mid-rail from it
    if (mode == "table") {
        tune3(rg, vm, nullptr);
        return 0;
    }
    if (mode == "span") {
        if (!(below && above)) fail("the ring points run do not reach 3.6 and 4.4 GHz");
        tune3(rg, vm, nullptr);
        return 0;
    }

    // the source's side, and the grid at vf = mid-rail; a span run predicts from the whole rail
    std::vector<Table> tc, tf;
    for (int b = 0; b < nbands; ++b) {
        tc.push_back(read_table((span ? "dcw" : "dc") + std::to_string(b)));
        if (mode != "next") tf.push_back(read_table("df" + std::to_string(b)));
    }

    // next ring points: outward from those run, on the ring's end segments so far, down to the
    // first predicted below 1.02 x 3.6 GHz and up to the first above 1.02 x 4.4 GHz. The
    // segments bend down (f rises slower than I), so a prediction runs high on either side.
    if (mode == "next") {
        const std::vector<double> pband = deck_list("pband"), pvc = deck_list("pvc");
        if (static_cast<int>(pband.size()) < nring || pvc.size() != pband.size()) fail("ring.sp's point list is short");
        auto predicted = [&](int k) {
            int b = static_cast<int>(pband[k]);
            if (b < 0 || b >= nbands) fail("ring.sp's point list leaves the bands");
            return f_at(tc[b], rg, pvc[k] == 0 ? vm : pvc[k]);
        };
        std::vector<int> more;
        if (!below) {
            if (ring_ks.front() == 0) fail("the lowest ring point runs above 3.6 GHz");
            for (int k = ring_ks.front() - 1; k >= 0; --k) {
                more.push_back(k);
                if (predicted(k) <= 1.02 * f_low) break;
            }
        }
        if (!above) {
            if (ring_ks.back() == nring - 1) fail("the highest ring point runs below 4.4 GHz");
            for (int k = ring_ks.back() + 1; k < nring; ++k) {
                more.push_back(k);
                if (predicted(k) >= 1.02 * f_high) break;
            }
        }
        std::sort(more.begin(), more.end());
        for (size_t k = 0; k < more.size(); ++k) std::printf(k ? " %d" : "%d", more[k]);
        std::printf("\n");
        return 0;
    }
    if (mode == "rows" && !(below && above)) fail("the ring points run do not reach 3.6 and 4.4 GHz");

    const std::vector<double>& vcs = tc[0].xs;
    std::vector<std::vector<double>> f(nbands, std::vector<double>(vcs.size()));
    for (int b = 0; b < nbands; ++b)
        for (size_t j = 0; j < vcs.size(); ++j)
            f[b][j] = f_of_i(rg, meet_at(tc[b].vr[j], tc[b].cur[j], rg,
                                         "part 1's vr at band " + std::to_string(b) + ", vc " + std::to_string(vcs[j])));
    if (mode == "all") {
        FILE* td = std::fopen("tune.dat", "w");
        if (!td) fail("cannot write tune.dat");
        std::fprintf(td, "# band vc_V f_GHz   (osc bench, vf at mid-rail %.4f V; f = 0: no oscillation)\n", vm);
        for (int b = 0; b < nbands; ++b)
            for (size_t j = 0; j < vcs.size(); ++j) std::fprintf(td, "%d %.4f %.5f\n", b, vcs[j], f[b][j] * 1e-9);
        std::fclose(td);
    }

    // range counts: the frequency lies in the band's span over vc 0.2..0.5 V
    auto count = [&](double F) {
        int n = 0;
        for (int b = 0; b < nbands; ++b) {
            double lo = 1e30, hi = 0;
            for (size_t j = 0; j < vcs.size(); ++j) {
                if (vcs[j] < 0.2 - 1e-6 || vcs[j] > 0.5 + 1e-6 || f[b][j] <= 0) continue;
                lo = std::min(lo, f[b][j]);
                hi = std::max(hi, f[b][j]);
            }
            if (lo <= F && F <= hi) ++n;
        }
        return n;
    };

    // deciding points: each band's margin inside its span at the end nearer F (negative
    // outside), the counted band with the least margin and the missed band with the least
    // shortfall
    struct Edge { double F; int band; double vc, fpred; };
    std::vector<Edge> deciding;
    for (double F : {3.6e9, 4.0e9, 4.4e9}) {
        Edge in{F, -1, 0, 0}, out{F, -1, 0, 0};
        double m_in = 1e30, m_out = -1e30;
        for (int b = 0; b < nbands; ++b) {
            size_t jlo = 0, jhi = 0;
            bool any = false;
            for (size_t j = 0; j < vcs.size(); ++j) {
                if (vcs[j] < 0.2 - 1e-6 || vcs[j] > 0.5 + 1e-6) continue;
                if (!any) jlo = j;
                jhi = j;
                any = true;
            }
            if (!any || f[b][jlo] <= 0) continue;
            double dlo = F - f[b][jlo], dhi = f[b][jhi] - F;
            size_t j = dlo < dhi ? jlo : jhi;
            double m = std::min(dlo, dhi);
            if (m >= 0 && m < m_in) m_in = m, in = {F, b, vcs[j], f[b][j]};
            if (m < 0 && m > m_out) m_out = m, out = {F, b, vcs[j], f[b][j]};
        }
        if (in.band >= 0) deciding.push_back(in);
        if (out.band >= 0) deciding.push_back(out);
    }
    if (edges) {
        // transients at the deciding points, edge<k> in the order above
        double worst = 0;
        int flips = 0;
        for (size_t k = 0; k < deciding.size(); ++k) {
            const Edge& e = deciding[k];
            Point c = read_point("edge" + std::to_string(k));
            if (std::lround(c.band) != e.band || std::fabs(c.vc - e.vc) > 1e-3 || std::fabs(c.vf - vm) > 1e-3)
                fail("edge" + std::to_string(k) + " is not at its deciding point");
            if (!(c.f > 0)) fail("edge" + std::to_string(k) + " does not oscillate");
            double err = (e.fpred - c.f) / c.f * 100;
            bool flip = (e.fpred >= e.F) != (c.f >= e.F);
            std::printf("edge_%zu: %.1f GHz band %d vc %.3f f_pred_ghz %.4f f_tran_ghz %.4f err_pct %.3f%s\n", k,
                        e.F * 1e-9, e.band, e.vc, e.fpred * 1e-9, c.f * 1e-9, err, flip ? " (other side)" : "");
            worst = std::max(worst, std::fabs(err));
            flips += flip;
        }
        std::printf("edge_points = %zu\n", deciding.size());
        std::printf("edge_err_pct = %.3f\n", worst);
        std::printf("edge_flips = %d\n", flips);
        return 0;
    }
    FILE* te = std::fopen("edges.txt", "w");
    if (!te) fail("cannot write edges.txt");
    std::fprintf(te, "# F_GHz band vc_V f_pred_GHz   (points deciding bands_3g6/4g0/4g4; vf at mid-rail)\n");
    for (auto& e : deciding) std::fprintf(te, "%.1f %d %.4f %.5f\n", e.F * 1e-9, e.band, e.vc, e.fpred * 1e-9);
    std::fclose(te);

    // gains at mid-rail in the band nearest 4.0 GHz
    int best = -1;
    double bestd = 1e30;
    for (int b = 0; b < nbands; ++b) {
        double fm = f_at(tc[b], rg, vm);
        if (fm > 0 && std::fabs(fm - 4e9) < bestd) bestd = std::fabs(fm - 4e9), best = b;
    }
    if (best < 0) fail("no band oscillates at mid-rail");
    const double dv = 0.025;
    double kc = (f_at(tc[best], rg, vm + dv) - f_at(tc[best], rg, vm - dv)) / (2 * dv);
    double kf = (f_at(tf[best], rg, vm + dv) - f_at(tf[best], rg, vm - dv)) / (2 * dv);
    if (!(kf > 0) || !(kc > 0)) fail("oscillator gain not positive at mid-rail");
    // the table columns that the gains read lie between the ring points' frequencies
    for (const Table* tb : {&tc[best], &tf[best]})
        for (double x : {vm - dv, vm + dv}) {
            size_t j = 1;
            while (j < tb->xs.size() - 1 && tb->xs[j] < x) ++j;
            double t = (x - tb->xs[j - 1]) / (tb->xs[j] - tb->xs[j - 1]);
            for (size_t i : {j - 1, j}) {
                if (std::fabs(i == j ? t : 1 - t) < 1e-9) continue;
                double fc = f_of_i(rg, meet(tb->vr[i], tb->cur[i], rg));
                if (!(fc >= rg.ff.front() && fc <= rg.ff.back())) fail("the gains lie outside the ring points run");
            }
        }
    // the range counts and gains, as the rows read them
    auto print_rows = [&]() {
        std::printf("bands_3g6 = %d\n", count(3.6e9));
        std::printf("bands_4g0 = %d\n", count(4.0e9));
        std::printf("bands_4g4 = %d\n", count(4.4e9));
        std::printf("gain_ratio = %.3f\n", kc / kf);
        std::printf("band_4g0 = %d\n", best);
        std::printf("kc_mhz_per_v = %.1f\n", kc * 1e-6);
        std::printf("kf_mhz_per_v = %.1f\n", kf * 1e-6);
    };
    if (mode == "rows") {
        print_rows();
        return 0;
    }

    double fmin = 1e30, fmax = 0;
    for (int b = 0; b < nbands; ++b) {
        if (f[b].front() > 0) fmin = std::min(fmin, f[b].front());
        fmax = std::max(fmax, f[b].back());
    }
    if (fmin > 1e29) fail("no band oscillates at vc = 0.2 V");

    // coarse span over vc 0.2..0.5 V in band steps at mid-rail
    // smallest over the bands that oscillate over the whole span, and at band_4g0
    double span_min = 1e30, span_4g0 = 0;
    for (int b = 0; b + 1 < nbands; ++b) {
        if (f[b].front() <= 0) continue;
        double step = f_at(tc[b + 1], rg, vm) - f_at(tc[b], rg, vm);
        if (!(step > 0)) continue;
        double sp = (f[b].back() - f[b].front()) / step;
        span_min = std::min(span_min, sp);
        if (b == best) span_4g0 = sp;
    }
    if (span_min > 1e29) fail("no band step to measure the coarse span against");

    // prediction against transients off the ring set
    double err = 0;
    for (int k = 0; k < nchk; ++k) {
        Point c = read_point("chk" + std::to_string(nring + k));
        int b = static_cast<int>(std::lround(c.band));
        if (b < 0 || b >= nbands || std::fabs(c.vf - vm) > 1e-3) fail("check point off the grid");
        double fp = f_at(tc[b], rg, c.vc);
        double e = (c.f > 0) ? std::fabs(fp - c.f) / c.f * 100 : 100;
        std::printf("check_%d: band %d vc %.3f f_tran_ghz %.4f f_pred_ghz %.4f\n", k, b, c.vc,
                    c.f * 1e-9, fp * 1e-9);
        err = std::max(err, e);
    }

    tune3(rg, vm, &tc);

    print_rows();
    std::printf("f_min_ghz = %.4f\n", fmin * 1e-9);
    std::printf("f_max_ghz = %.4f\n", fmax * 1e-9);
    std::printf("span_steps_min = %.2f\n", span_min);
    std::printf("span_steps_4g0 = %.2f\n", span_4g0);
    std::printf("check_err_pct = %.2f\n", err);
    return 0;
}
