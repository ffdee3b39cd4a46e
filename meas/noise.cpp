// Noise records from the noise benches
// Usage: noise ring F0 ISF_P0 ISF_VR SNAP PREFIX OUT
//        noise src F0 ISF_VR TOTAL_RAW SOURCE_RAW OUT
//        noise pump NAME DUTY ON_RAW OFF_RAW OUT
//        noise filter RAW OUT
//        noise ref SLEW_V_PER_S RAW OUT
//        noise jitter CYCLES FROM_NS
//        noise fom F0 POWER_W NOISE
// OUT gets "KIND NAME F S" records appended: phase (free-running phase noise at F0, rad2/Hz),
// fine and coarse (A2/Hz into the filter), vf (V2/Hz) and ref (s2/Hz of the reference edge).
// Note that the kit's model cards carry no noise parameters, so every spectrum comes from
// BSIM-CMG's defaults and is an estimate.
// The ring's phase follows dphi/dt = sum over nodes m of h_m(x) i_m(t), with h from the kicks.
// At snapshot j each device d gives g_dj = h_p0(x_j) T_p + h_vr(x_j) T_v, where T is its share
// of the current into p0 and vr and carries the device's noise at that bias. Slow noise enters
// through the cycle mean of g, and noise near the harmonics (at the grid point nearest F0)
// through the rest of its mean square:
//   S_dphi/dt(f) = 8 sum_d [ mean_j g_dj(f) ]^2 + mean_j g_dj(fw)^2 - [ mean_j g_dj(fw) ]^2
// The eight stage nodes load alike, so p0's devices stand for all of them.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "rawfile.hpp"

namespace {

[[noreturn]] void fail(const std::string& why) {
    std::fprintf(stderr, "noise: %s\n", why.c_str());
    std::exit(1);
}

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double x = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(x)) fail("bad " + what + ": " + text);
    return x;
}

dolmen::Raw raw(const std::string& path) {
    try {
        dolmen::Raw r = dolmen::read_raw(path);
        if (!r.has("frequency") || !r.has("onoise_spectrum")) fail(path + ": not a noise spectrum");
        return r;
    } catch (const std::exception& e) {
        fail(e.what());
    }
}

// PSD of a density vector (V/rtHz to V2/Hz)
std::vector<double> power(const std::vector<double>& density) {
    std::vector<double> p(density.size());
    for (size_t k = 0; k < p.size(); ++k) p[k] = density[k] * density[k];
    return p;
}

// value at f, log-log between grid points
double at(const std::vector<double>& f, const std::vector<double>& s, double x) {
    if (x < f.front() || x > f.back()) fail("frequency " + std::to_string(x) + " outside the grid");
    size_t k = 1;
    while (k + 1 < f.size() && f[k] < x) ++k;
    if (s[k - 1] <= 0 || s[k] <= 0) return s[k - 1] + (s[k] - s[k - 1]) * (x - f[k - 1]) / (f[k] - f[k - 1]);
    double w = std::log(x / f[k - 1]) / std::log(f[k] / f[k - 1]);
    return std::exp(std::log(s[k - 1]) + w * std::log(s[k] / s[k - 1]));
}

size_t nearest(const std::vector<double>& f, double x) {
    size_t best = 0;
    for (size_t k = 1; k < f.size(); ++k)
        if (std::fabs(std::log(f[k] / x)) < std::fabs(std::log(f[best] / x))) best = k;
    return best;
}

// ISF table: rows x h, x in [0, 1)
struct Isf {
    std::vector<double> x, h;
    double dc = 0, rms = 0;

    // linear between kicks, around the cycle
    double operator()(double at) const {
        at -= std::floor(at);
        size_t n = x.size(), k;
        double x0, x1;
        if (at < x[0]) {
            k = n - 1, x0 = x[n - 1] - 1, x1 = x[0];
        } else {
            k = size_t(std::upper_bound(x.begin(), x.end(), at) - x.begin()) - 1;
            x0 = x[k], x1 = k + 1 < n ? x[k + 1] : x[0] + 1;
        }
        return h[k] + (h[(k + 1) % n] - h[k]) * (at - x0) / (x1 - x0);
    }
};

Isf read_isf(const std::string& path) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    Isf t;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream s(line);
        std::string a, b, extra;
        if (!(s >> a >> b) || (s >> extra)) fail(path + ": bad row: " + line);
        double x = number(a, path), h = number(b, path);
        if (x < 0 || x >= 1 || (!t.x.empty() && x < t.x.back())) fail(path + ": places must rise within [0, 1)");
        t.x.push_back(x);
        t.h.push_back(h);
    }
    if (t.x.size() < 8) fail(path + ": fewer than 8 kicks");
    double m = 0, q = 0;
    for (size_t i = 0; i < t.x.size(); ++i) {
        size_t n = (i + 1) % t.x.size();
        double dx = t.x[n] - t.x[i] + (n == 0 ? 1 : 0);
        m += 0.5 * (t.h[i] + t.h[n]) * dx;
        q += 0.5 * (t.h[i] * t.h[i] + t.h[n] * t.h[n]) * dx;
    }
    t.dc = m;
    t.rms = std::sqrt(q);
    return t;
}

std::ofstream append(const std::string& path) {
    std::ofstream out(path, std::ios::app);
    if (!out) fail("cannot write " + path);
    out.precision(6);
    return out;
}

void record(std::ofstream& out, const std::string& kind, const std::string& name,
            const std::vector<double>& f, const std::vector<double>& s) {
    for (size_t k = 0; k < f.size(); ++k) out << kind << " " << name << " " << f[k] << " " << s[k] << "\n";
}

void figures(const std::string& name, const std::vector<double>& f, const std::vector<double>& s) {
    std::printf("%s_1mhz = %.4g\n", name.c_str(), at(f, s, 1e6));
    std::printf("%s_10mhz = %.4g\n", name.c_str(), at(f, s, 1e7));
    std::printf("%s_100mhz = %.4g\n", name.c_str(), at(f, s, 1e8));
}

// device totals: onoise_<device> without a noise-type suffix
std::map<std::string, std::vector<double>> devices(const dolmen::Raw& r) {
    static const char* kinds[] = {"_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs",
                                  "_rd", "_rg", "_rs", "_thermal", "_flicker", "_shot"};
    std::map<std::string, std::vector<double>> d;
    for (size_t k = 0; k < r.names.size(); ++k) {
        const std::string& n = r.names[k];
        if (n.rfind("onoise_", 0) != 0 || n == "onoise_spectrum") continue;
        bool part = false;
        for (const char* s : kinds) {
            std::string suf(s);
            if (n.size() > suf.size() && n.compare(n.size() - suf.size(), suf.size(), suf) == 0) part = true;
        }
        if (!part) d[n.substr(7)] = power(r.values[k]);
    }
    return d;
}

// ring devices: PREFIX<j>_{p,v,pv}.raw hold the .noise of the ring held at snapshot j of SNAP,
// into p0, into vr and their difference
int ring(const std::vector<std::string>& a) {
    if (a.size() != 6) fail("usage: noise ring F0 ISF_P0 ISF_VR SNAP PREFIX OUT");
    double f0 = number(a[0], "F0");
    Isf hp = read_isf(a[1]), hv = read_isf(a[2]);

    std::vector<double> xs;
    {
        std::ifstream in(a[3]);
        if (!in) fail("cannot open " + a[3]);
        std::string line;
        while (std::getline(in, line)) {
            if (line.empty() || line[0] == '#') continue;
            std::istringstream s(line);
            std::string x;
            s >> x;
            xs.push_back(number(x, a[3]));
        }
    }
    if (xs.size() < 4) fail(a[3] + ": fewer than 4 snapshots");

    // every device's share of the three outputs at every snapshot
    struct Shares {
        std::vector<double> p, v, pv;
    };
    std::vector<double> f;
    std::vector<std::map<std::string, Shares>> snaps(xs.size());
    double top = 0;
    for (size_t j = 0; j < xs.size(); ++j) {
        std::string base = a[4] + std::to_string(j);
        dolmen::Raw rp = raw(base + "_p.raw"), rv = raw(base + "_v.raw"), rpv = raw(base + "_pv.raw");
        if (j == 0) f = rp["frequency"];
        if (rp["frequency"] != f || rv["frequency"] != f || rpv["frequency"] != f) fail(base + ": frequency grids differ");
        auto dp = devices(rp), dv = devices(rv), dpv = devices(rpv);
        if (dp.empty()) fail(base + "_p.raw: no device spectra (noise needs its summary count)");
        if (j > 0 && dp.size() != snaps[0].size()) fail(base + ": a different set of devices");
        for (auto& [name, sp] : dp) {
            if (!dv.count(name) || !dpv.count(name)) fail(base + ": device " + name + " missing from an output");
            snaps[j][name] = {sp, dv[name], dpv[name]};
            for (double x : sp) top = std::max(top, x);
        }
    }

    // p0's devices that reach p0 somewhere in the cycle; g at every frequency
    std::map<std::string, std::vector<std::vector<double>>> g;
    for (auto& [name, first] : snaps[0]) {
        bool reaches = false;
        for (auto& snap : snaps) {
            if (!snap.count(name)) fail("device " + name + " missing at a snapshot");
            for (double x : snap[name].p) reaches |= x > 1e-6 * top;
        }
        if (!reaches) continue;
        auto& rows = g[name];
        for (size_t j = 0; j < xs.size(); ++j) {
            const Shares& d = snaps[j][name];
            std::vector<double> out(f.size());
            for (size_t k = 0; k < f.size(); ++k) {
                double tp = std::sqrt(d.p[k]), tv = std::sqrt(d.v[k]) * (d.p[k] + d.v[k] - d.pv[k] >= 0 ? 1 : -1);
                out[k] = hp(xs[j]) * tp + hv(xs[j]) * tv;
            }
            rows.push_back(out);
        }
    }
    if (g.empty()) fail("no device reaches p0");

    size_t w = nearest(f, f0);
    std::vector<double> sdot(f.size(), 0);
    for (auto& [name, rows] : g) {
        double mw = 0, qw = 0;
        for (auto& r : rows) mw += r[w] / rows.size(), qw += r[w] * r[w] / rows.size();
        for (size_t k = 0; k < f.size(); ++k) {
            double m = 0;
            for (auto& r : rows) m += r[k] / rows.size();
            sdot[k] += 8 * (m * m + std::max(qw - mw * mw, 0.0));
        }
    }
    std::vector<double> phase(f.size());
    for (size_t k = 0; k < f.size(); ++k) phase[k] = sdot[k] / std::pow(2 * M_PI * f[k], 2);
    auto out = append(a[5]);
    record(out, "phase", "ring", f, phase);

    std::printf("isf_p0_rms = %.6g\nisf_p0_dc = %.6g\n", hp.rms * 1e-15, hp.dc * 1e-15);
    std::printf("isf_vr_rms = %.6g\nisf_vr_dc = %.6g\n", hv.rms * 1e-15, hv.dc * 1e-15);
    std::printf("ring_devices_p0 = %zu\n", g.size());
    figures("ring_phase", f, phase);
    return 0;
}

// phase noise at F0 from a current into vr
// The slow part goes through the ISF's mean and the rest through its mean square at the
// harmonics.
std::vector<double> vr_phase(const Isf& hv, const std::vector<double>& f, const std::vector<double>& s, double f0) {
    size_t w = nearest(f, f0);
    std::vector<double> p(f.size());
    for (size_t k = 0; k < f.size(); ++k)
        p[k] = (hv.dc * hv.dc * s[k] + (hv.rms * hv.rms - hv.dc * hv.dc) * s[w]) / std::pow(2 * M_PI * f[k], 2);
    return p;
}

// current into vr, with the real bias (TOTAL) and with nb held (SOURCE)
int src(const std::vector<std::string>& a) {
    if (a.size() != 5) fail("usage: noise src F0 ISF_VR TOTAL_RAW SOURCE_RAW OUT");
    double f0 = number(a[0], "F0");
    Isf hv = read_isf(a[1]);
    dolmen::Raw total = raw(a[2]), own = raw(a[3]);
    const auto& f = total["frequency"];
    if (own["frequency"] != f) fail("frequency grids differ");
    auto st = power(total["onoise_spectrum"]), ss = power(own["onoise_spectrum"]);
    std::vector<double> sb(f.size());
    for (size_t k = 0; k < f.size(); ++k) sb[k] = std::max(st[k] - ss[k], 0.0);
    auto out = append(a[4]);
    record(out, "phase", "source", f, vr_phase(hv, f, ss, f0));
    record(out, "phase", "bias", f, vr_phase(hv, f, sb, f0));
    figures("src_in", f, st);
    figures("src_own_in", f, ss);
    std::printf("kvr_ghz_per_ma = %.6g\n", hv.dc / (2 * M_PI) * 1e-12);
    return 0;
}

// output current, both switches on and both steered to dump
int pump(const std::vector<std::string>& a) {
    if (a.size() != 5) fail("usage: noise pump NAME DUTY ON_RAW OFF_RAW OUT");
    std::string name = a[0];
    if (name != "fine" && name != "coarse") fail("pump name must be fine or coarse");
    double duty = number(a[1], "duty");
    if (duty < 0 || duty > 1) fail("duty outside 0..1");
    dolmen::Raw on = raw(a[2]), off = raw(a[3]);
    const auto& f = on["frequency"];
    if (off["frequency"] != f) fail("frequency grids differ");
    auto son = power(on["onoise_spectrum"]), soff = power(off["onoise_spectrum"]);
    std::vector<double> s(f.size());
    for (size_t k = 0; k < f.size(); ++k) s[k] = duty * son[k] + (1 - duty) * soff[k];
    auto out = append(a[4]);
    record(out, name, "pump_" + name, f, s);
    figures("pump_" + name + "_in", f, s);
    return 0;
}

// open-loop noise voltage on vf
int filter(const std::vector<std::string>& a) {
    if (a.size() != 2) fail("usage: noise filter RAW OUT");
    dolmen::Raw r = raw(a[0]);
    const auto& f = r["frequency"];
    auto s = power(r["onoise_spectrum"]);
    auto out = append(a[1]);
    record(out, "vf", "filter", f, s);
    figures("filter_vn", f, s);
    return 0;
}

// refbuf, input-referred at its switching point
int reference(const std::vector<std::string>& a) {
    if (a.size() != 3) fail("usage: noise ref SLEW_V_PER_S RAW OUT");
    double slew = number(a[0], "slew");
    if (slew <= 0) fail("slew must be positive");
    dolmen::Raw r = raw(a[1]);
    if (!r.has("inoise_spectrum")) fail(a[1] + ": no input-referred spectrum");
    const auto& f = r["frequency"];
    auto s = power(r["inoise_spectrum"]);
    for (double& x : s) x /= slew * slew;
    auto out = append(a[2]);
    record(out, "ref", "refbuf", f, s);
    figures("refbuf_st", f, s);
    return 0;
}

// ring figure of merit at 10 MHz from the free-running ring's record in NOISE
//   FOM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), with L = S_phi / 2
int fom(const std::vector<std::string>& a) {
    if (a.size() != 3) fail("usage: noise fom F0 POWER_W NOISE");
    double f0 = number(a[0], "F0"), watts = number(a[1], "POWER_W");
    if (f0 <= 0 || watts <= 0) fail("F0 and POWER_W must be positive");
    std::ifstream in(a[2]);
    if (!in) fail("cannot open " + a[2]);
    std::vector<double> f, s;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string kind, name, fw, sw;
        if (!(words >> kind >> name >> fw >> sw)) fail(a[2] + ": bad row: " + line);
        if (kind != "phase" || name != "ring") continue;
        f.push_back(number(fw, a[2]));
        s.push_back(number(sw, a[2]));
    }
    if (f.size() < 2) fail(a[2] + ": no ring phase record");
    const double df = 10e6;
    double l = 10 * std::log10(at(f, s, df) / 2);
    std::printf("ring_fom_db = %.2f\nring_fom_power_mw = %.4g\n", l - 20 * std::log10(f0 / df) + 10 * std::log10(watts / 1e-3),
                watts * 1e3);
    return 0;
}

// rms of loopmeas's per-cycle phase error from FROM_NS on, mean and slope removed
int jitter(const std::vector<std::string>& a) {
    if (a.size() != 2) fail("usage: noise jitter CYCLES FROM_NS");
    double from = number(a[1], "FROM_NS");
    std::ifstream in(a[0]);
    if (!in) fail("cannot open " + a[0]);
    std::vector<double> t, e;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream s(line);
        std::string tw, ew;
        if (!(s >> tw >> ew)) fail(a[0] + ": bad row: " + line);
        double tn = number(tw, a[0]), ep = number(ew, a[0]);
        if (tn >= from) t.push_back(tn), e.push_back(ep);
    }
    if (t.size() < 20) fail(a[0] + ": fewer than 20 cycles after " + a[1] + " ns");

    // least-squares line, then the rms of the rest
    double n = t.size(), st = 0, se = 0, stt = 0, ste = 0;
    for (size_t k = 0; k < t.size(); ++k) st += t[k], se += e[k], stt += t[k] * t[k], ste += t[k] * e[k];
    double slope = (n * ste - st * se) / (n * stt - st * st), offset = (se - slope * st) / n, sum = 0;
    for (size_t k = 0; k < t.size(); ++k) sum += std::pow(e[k] - offset - slope * t[k], 2);
    std::printf("rj_ps = %.4g\ncycles = %zu\n", std::sqrt(sum / n), t.size());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) fail("usage: noise ring|src|pump|filter|ref|jitter|fom ...");
    std::string what = argv[1];
    std::vector<std::string> a(argv + 2, argv + argc);
    if (what == "ring") return ring(a);
    if (what == "src") return src(a);
    if (what == "pump") return pump(a);
    if (what == "filter") return filter(a);
    if (what == "ref") return reference(a);
    if (what == "jitter") return jitter(a);
    if (what == "fom") return fom(a);
    fail("unknown part " + what);
}
