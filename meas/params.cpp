// Loop model parameters from the block benches
// Usage: params lf LOG
//        params iv FILE
//        params pfd FILE
//        params div FILE VDD
//        params osc FILE VDD
//        params startup FILE
//        params bandstart FILE
//        params ring FILE
// Records go to stdout in the model's parameter format, in SI units. An input that is missing,
// garbled or off its grid exits 1 with the reason on stderr.
#include "common.hpp"
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

[[noreturn]] void fail(const std::string& why) {
    std::fprintf(stderr, "params: %s\n", why.c_str());
    std::exit(1);
}

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double x = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(x)) fail(what + ": not a number: '" + text + "'");
    return x;
}

// name = value lines; a name given twice is an error
std::map<std::string, double> read_values(const std::string& path) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::map<std::string, double> out;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string name, eq, value, rest;
        if (!(ls >> name >> eq >> value) || eq != "=") continue;
        if (ls >> rest) continue;
        if (name.find_first_not_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_") !=
            std::string::npos)
            continue;
        if (out.count(name)) fail(path + ": " + name + " given twice");
        out[name] = number(value, path + ": " + name);
    }
    return out;
}

double need(const std::map<std::string, double>& v, const std::string& name) {
    auto it = v.find(name);
    if (it == v.end()) fail("no " + name + " in the log");
    return it->second;
}

void positive(double x, const std::string& what) {
    if (!(x > 0) || !std::isfinite(x)) fail(what + " not positive: " + std::to_string(x));
}

// Filters and ties are linear, so each value follows from node equations:
//   Rq:    vq drop over the supply current, cal low (no other path from vdd)
//   R4,R5: in = k vq with no pump current (k = R5/(R4+R5)), and Rp = R4 || R5 from a pump-current
//          step with the vq movement taken out; R4 = Rp/k, R5 = Rp/(1-k)
//   R3:    the vf-in difference per test ampere into vf
//   Cq:    vdd/vq = 1 + Rq Gl + j w Rq Cq
//   C1:    KCL at in with 1 A AC:  1 = (in-vq)/R4 + in/R5 + (in-vf)/R3 + j w C1 in
//   C3:    KCL at vf:              (in-vf)/R3 = j w C3 vf
//   Cc:    1/vc = G + j w Cc with 1 A AC into vc
//   ties:  the vf tie takes the test current less what R3 carries (in held); the coarse tie all of it
int lf(const std::string& path) {
    auto v = read_values(path);
    if (need(v, "lf_done") != 1) fail(path + ": lf deck did not finish");
    using cx = std::complex<double>;
    const double pi = 3.14159265358979323846;
    double vdd = need(v, "lf_vdd"), idd = need(v, "lf_idd0"), vq0 = need(v, "lf_vq0");
    double vin0 = need(v, "lf_vin0"), vf0 = need(v, "lf_vf0");
    double rq = (vdd - vq0) / idd;
    positive(rq, "Rq");
    double k = vin0 / vq0;
    if (!(k > 0.05 && k < 0.95)) fail("divider ratio in/vq out of range: " + std::to_string(k));
    double iin = need(v, "lf_iin");
    double rp = ((need(v, "lf_vin1") - vin0) - k * (need(v, "lf_vq1") - vq0)) / iin;
    positive(rp, "Rp");
    double r4 = rp / k, r5 = rp / (1 - k);
    double itest = need(v, "lf_itest");
    double r3 = ((need(v, "lf_vf2") - vf0) - (need(v, "lf_vin2") - vin0)) / itest;
    positive(r3, "R3");
    double dvt = need(v, "lf_vft2") - need(v, "lf_vft0");
    double rtf = dvt / (itest - dvt / r3);
    positive(rtf, "fine tie resistance");
    double rtc = (need(v, "lf_vct2") - need(v, "lf_vct0")) / itest;
    positive(rtc, "coarse tie resistance");

    double wq = 2 * pi * need(v, "lf_fq");
    cx hq(need(v, "lf_hq_re"), need(v, "lf_hq_im"));
    if (std::abs(hq) == 0) fail("vq transfer is zero");
    double cq = std::imag(1.0 / hq) / (wq * rq);
    positive(cq, "Cq");
    double w = 2 * pi * need(v, "lf_fac");
    cx zin(need(v, "lf_zin_re"), need(v, "lf_zin_im"));
    cx zq(need(v, "lf_zq_re"), need(v, "lf_zq_im"));
    cx zf(need(v, "lf_zf_re"), need(v, "lf_zf_im"));
    cx zc(need(v, "lf_zc_re"), need(v, "lf_zc_im"));
    if (std::abs(zin) == 0 || std::abs(zf) == 0 || std::abs(zc) == 0) fail("zero AC node voltage");
    double c1 = std::imag((1.0 - (zin - zq) / r4 - zin / r5 - (zin - zf) / r3) / zin) / w;
    double c3 = std::imag((zin - zf) / (r3 * zf)) / w;
    double cc = std::imag(1.0 / zc) / w;
    positive(c1, "C1");
    positive(c3, "C3");
    positive(cc, "Cc");
    double vm = need(v, "lf_vm");
    if (!(vm > 0.1 * vdd && vm < 0.9 * vdd)) fail("vm off mid-rail: " + std::to_string(vm));

    std::printf("vm %.6g\n", vm);
    std::printf("lf_fine rq %.6g cq %.6g r4 %.6g r5 %.6g c1 %.6g r3 %.6g c3 %.6g\n", rq, cq, r4, r5, c1,
                r3, c3);
    std::printf("lf_coarse cc %.6g\n", cc);
    std::printf("cal_r fine %.6g\n", rtf);
    std::printf("cal_r coarse %.6g\n", rtc);
    return 0;
}

// a wrdata file, or fail with the reader's reason
dolmen::Waves waves(const std::string& path) {
    try {
        return dolmen::read_wrdata(path);
    } catch (const std::exception& e) {
        fail(e.what());
    }
}

// pump I-V: wrdata pairs of v(swp), fine up, fine dn, coarse up and coarse dn, each current
// positive as named, in rows from 0 to vdd
int iv(const std::string& path, double vdd) {
    dolmen::Waves w = waves(path);
    if (w.signals() != 5) fail(path + ": expected 5 vectors (v, fine up, fine dn, coarse up, coarse dn)");
    size_t n = w.t.size();
    if (n < 20) fail(path + ": fewer than 20 rows");
    const std::vector<double>& vo = w.v[0];
    if (std::fabs(vo.front()) > 1e-6 || std::fabs(vo.back() - vdd) > 1e-6 * vdd + 1e-6)
        fail(path + ": sweep does not run from 0 to vdd");
    for (size_t r = 1; r < n; ++r)
        if (!(vo[r] > vo[r - 1])) fail(path + ": output voltage not rising");
    // at mid-rail both pumps must source and sink as named
    for (int p = 0; p < 2; ++p) {
        double up = 0, dn = 0, best = 1e9;
        for (size_t r = 0; r < n; ++r)
            if (std::fabs(vo[r] - vdd / 2) < best) best = std::fabs(vo[r] - vdd / 2), up = w.v[1 + 2 * p][r],
                                                   dn = w.v[2 + 2 * p][r];
        positive(up, std::string(p ? "coarse" : "fine") + " up current at mid-rail");
        positive(dn, std::string(p ? "coarse" : "fine") + " down current at mid-rail");
    }
    // A pump pushing against the rail it drives toward can pass a small reverse current. The
    // format takes magnitudes, so one under 1 % of the mid-rail current is written as 0 and a
    // larger one fails.
    for (int p = 0; p < 2; ++p) {
        double floor_a = 0;
        for (size_t r = 0; r < n; ++r)
            floor_a = std::max({floor_a, w.v[1 + 2 * p][r], w.v[2 + 2 * p][r]});
        floor_a *= 0.01;
        for (size_t r = 0; r < n; ++r) {
            double i[2] = {w.v[1 + 2 * p][r], w.v[2 + 2 * p][r]};
            for (double& x : i) {
                if (x < -floor_a) fail(path + ": reverse current " + std::to_string(x) + " A at " + std::to_string(vo[r]) + " V");
                x = std::max(x, 0.0);
            }
            std::printf("iv %s %.6g %.6g %.6g\n", p ? "coarse" : "fine", vo[r], i[0], i[1]);
        }
    }
    return 0;
}

// PFD: reset overlap, and the skew of zero net pump time (fdiv late positive)
// net = gain * skew + offset, so skew0 = -offset / gain.
int pfd(const std::string& path) {
    auto v = read_values(path);
    double overlap = need(v, "reset_overlap_ps") * 1e-12;
    double gain = need(v, "gain"), off = need(v, "gain_offset_ps") * 1e-12;
    positive(overlap, "reset overlap");
    if (!(gain > 0.5 && gain < 2)) fail("PFD gain " + std::to_string(gain) + " is not near 1");
    std::printf("pfd overlap_s %.6g offset_s %.6g\n", overlap, -off / gain);
    return 0;
}

// Divider: each stage toggles on its input's rising edge, so an fdiv rise is traced back stage
// by stage to the latest rising edge before it. The delay runs from that input edge, and its
// index is counted from the release of rstb.
int div(const std::string& path, double vdd) {
    dolmen::Waves w = waves(path);
    if (w.signals() != 6) fail(path + ": expected 6 vectors (in, rstb, o1, o2, o3, fdiv)");
    std::vector<std::vector<double>> rise(6);
    for (int k = 0; k < 6; ++k) rise[k] = dolmen::rising_edges(w.t, w.v[k], vdd / 2);
    if (rise[1].size() != 1) fail(path + ": rstb must rise exactly once");
    double release = rise[1][0];
    std::vector<double> in_after;
    for (double x : rise[0])
        if (x > release) in_after.push_back(x);
    const int chain[5] = {5, 4, 3, 2, 0};  // fdiv <- o3 <- o2 <- o1 <- in
    std::vector<double> delays;
    std::vector<int> edges;
    for (double tf : rise[5]) {
        if (tf <= release) continue;
        double t = tf;
        for (int s = 1; s < 5; ++s) {
            double prev = -1;
            for (double x : rise[chain[s]])
                if (x < t) prev = x;
            if (prev < 0) fail(path + ": fdiv rise at " + std::to_string(tf) + " has no cause upstream");
            t = prev;
        }
        if (t <= release) fail(path + ": fdiv rise traced to an input edge before release");
        int idx = 0;
        while (idx < (int)in_after.size() && in_after[idx] < t - 1e-15) ++idx;
        delays.push_back(tf - t);
        edges.push_back(idx + 1);
    }
    if (delays.size() < 2) fail(path + ": fewer than two fdiv rises after release");
    for (size_t k = 1; k < edges.size(); ++k)
        if (edges[k] - edges[k - 1] != 16)
            fail(path + ": fdiv rises " + std::to_string(edges[k] - edges[k - 1]) + " input edges apart, not 16");
    double mean = 0;
    for (double d : delays) mean += d;
    mean /= delays.size();
    positive(mean, "divider delay");
    std::printf("div delay_s %.6g first_rise_edges %d\n", mean, edges[0]);
    return 0;
}

// a text table's rows of exactly n fields, blank and '#' lines skipped, each with its "path:line"
struct Row {
    std::vector<std::string> fields;
    std::string at;
};
std::vector<Row> rows(const std::string& path, size_t n, const std::string& count) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::vector<Row> out;
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream ls(line);
        Row row{{}, path + ":" + std::to_string(lineno)};
        for (std::string w; ls >> w;) row.fields.push_back(w);
        if (row.fields.size() != n) fail(row.at + ": not " + count + " fields");
        out.push_back(row);
    }
    return out;
}

// oscillator: tune3.dat rows "band vc_V vf_V f_GHz", bands 0..31 on one vc x vf grid from 0 to
// vdd, every point exactly once
int osc(const std::string& path, double vdd) {
    std::map<int, std::map<std::pair<long, long>, double>> grid;
    std::vector<double> vcs, vfs;
    auto key = [](double x) { return std::lround(x * 1e5); };
    for (const Row& row : rows(path, 4, "four")) {
        const auto& a = row.fields;
        const std::string& at = row.at;
        double band = number(a[0], at), vc = number(a[1], at), vf = number(a[2], at), f = number(a[3], at);
        if (band != std::floor(band) || band < 0 || band > 31) fail(at + ": band out of 0..31");
        if (f < 0) fail(at + ": negative frequency");
        auto& g = grid[(int)band];
        auto kk = std::make_pair(key(vc), key(vf));
        if (g.count(kk)) fail(at + ": grid point given twice");
        g[kk] = f * 1e9;
        if (std::find_if(vcs.begin(), vcs.end(), [&](double x) { return key(x) == key(vc); }) == vcs.end())
            vcs.push_back(vc);
        if (std::find_if(vfs.begin(), vfs.end(), [&](double x) { return key(x) == key(vf); }) == vfs.end())
            vfs.push_back(vf);
    }
    if (grid.size() != 32) fail(path + ": not every band 0..31");
    std::sort(vcs.begin(), vcs.end());
    std::sort(vfs.begin(), vfs.end());
    if (vcs.size() < 3 || vfs.size() < 3) fail(path + ": grid too coarse");
    for (auto* axis : {&vcs, &vfs})
        if (std::fabs(axis->front()) > 1e-4 || std::fabs(axis->back() - vdd) > 1e-4)
            fail(path + ": vc or vf grid does not span 0 to vdd");
    for (auto& [band, g] : grid) {
        if (g.size() != vcs.size() * vfs.size()) fail(path + ": band " + std::to_string(band) + " grid incomplete");
        for (double vc : vcs)
            for (double vf : vfs) {
                auto it = g.find({key(vc), key(vf)});
                if (it == g.end()) fail(path + ": band " + std::to_string(band) + " grid incomplete");
                std::printf("osc %d %.5g %.5g %.7g\n", band, vc, vf, it->second);
            }
    }
    return 0;
}

// pump start-up: the slower pump's up current
int startup(const std::string& path) {
    auto v = read_values(path);
    double tf = need(v, "t_up_fine_ns"), tc = need(v, "t_up_coarse_ns");
    positive(tf, "fine pump start-up");
    positive(tc, "coarse pump start-up");
    std::printf("pump_startup_s %.6g\n", std::max(tf, tc) * 1e-9);
    return 0;
}

// band current start-up: wrdata rows "t ratio", resampled onto a 20 ns grid from 0 to the end
// The ring-like load puts ripple on the current, so each record is the mean over its own cell.
int bandstart(const std::string& path) {
    dolmen::Waves w = waves(path);
    if (w.signals() != 1) fail(path + ": expected 1 vector (the band current's ratio to its final value)");
    const std::vector<double>& t = w.t;
    size_t n = t.size();
    if (n < 10) fail(path + ": fewer than 10 rows");
    // ngspice's first written row can follow t = 0 by a step (5 ps in the band_start deck)
    if (!(t.front() >= 0 && t.front() < 1e-9)) fail(path + ": does not start within 1 ns of t = 0");
    for (size_t r = 1; r < n; ++r)
        if (!(t[r] > t[r - 1])) fail(path + ": time not rising at row " + std::to_string(r + 1));
    // Under 0.1 % of final, the deck's resolution, a current of either sign is no current: the
    // ramp's displacement currents read -1e-5 of final at ff -40 C.
    std::vector<double> ratio = w.v[0];
    for (size_t r = 0; r < n; ++r) {
        if (ratio[r] < -1e-3) fail(path + ": ratio negative at row " + std::to_string(r + 1));
        ratio[r] = std::max(ratio[r], 0.0);
    }
    if (std::fabs(ratio.back() - 1) > 1e-3)
        fail(path + ": last ratio " + std::to_string(ratio.back()) + " is not within 0.1 % of 1");

    // one record a cell, the last at the table's end
    const double cell = 20e-9, end = t.back();
    if (end < 5 * cell) fail(path + ": shorter than five 20 ns cells");
    std::vector<double> at;
    for (long k = 0; k * cell < end - 0.5 * cell; ++k) at.push_back(k * cell);
    at.push_back(end);
    for (double x : at) {
        double a = std::max(0.0, x - cell / 2), b = std::min(end, x + cell / 2);
        double mean = dolmen::mean_over(t, ratio, a, b);
        std::printf("band_start %.6g %.6g\n", x, mean);
    }
    return 0;
}

// ring exponent d ln f / d ln I: a least-squares line through the osc bench's ring points
int ring(const std::string& path) {
    std::vector<double> x, y;
    for (const Row& row : rows(path, 2, "two")) {
        const std::string& at = row.at;
        double i = number(row.fields[0], at), f = number(row.fields[1], at);
        positive(i, at + ": ring current");
        positive(f, at + ": ring frequency");
        x.push_back(std::log(i));
        y.push_back(std::log(f));
    }
    size_t n = x.size();
    if (n < 3) fail(path + ": fewer than 3 ring points");
    double mx = 0, my = 0;
    for (size_t k = 0; k < n; ++k) mx += x[k] / n, my += y[k] / n;
    double sxx = 0, sxy = 0;
    for (size_t k = 0; k < n; ++k) sxx += (x[k] - mx) * (x[k] - mx), sxy += (x[k] - mx) * (y[k] - my);
    if (!(sxx > 0)) fail(path + ": every ring point at one current");
    double a = sxy / sxx;
    if (!(a > 0 && a < 3)) fail(path + ": ring exponent " + std::to_string(a) + " outside 0 to 3");
    std::printf("ring_exponent %.4f\n", a);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> a(argv + 1, argv + argc);
    if (a.size() == 2 && a[0] == "lf") return lf(a[1]);
    if (a.size() == 3 && a[0] == "iv") return iv(a[1], number(a[2], "vdd"));
    if (a.size() == 2 && a[0] == "pfd") return pfd(a[1]);
    if (a.size() == 3 && a[0] == "div") return div(a[1], number(a[2], "vdd"));
    if (a.size() == 3 && a[0] == "osc") return osc(a[1], number(a[2], "vdd"));
    if (a.size() == 2 && a[0] == "startup") return startup(a[1]);
    if (a.size() == 2 && a[0] == "bandstart") return bandstart(a[1]);
    if (a.size() == 2 && a[0] == "ring") return ring(a[1]);
    fail("usage: params lf LOG | iv FILE VDD | pfd FILE | div FILE VDD | osc FILE VDD | startup FILE | bandstart FILE | ring FILE");
}
