// Ring ISF from charge kicks
// Usage: isf WAVE CHARGE_C FIRST_S SPACING_S COUNT TABLE [SNAP J]
// A kick is a 2 ps triangle peaking 1 ps after its start. TABLE gets x (cycles after p0 - n0
// rises) and h (rad/C) for each kick, and SNAP gets the nine port voltages at J places of the
// cycle before the first kick.
// The phase between two kicks is the line through the rising zero crossings of p0 - n0. The
// first crossing after each kick is left out, so the amplitude has settled. A kick's phase
// shift is the difference of the two lines at its centre, positive when it advances the ring.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "common.hpp"

namespace {

[[noreturn]] void fail(const std::string& why) {
    std::fprintf(stderr, "isf: %s\n", why.c_str());
    std::exit(1);
}

double number(const char* text, const char* what) {
    char* end = nullptr;
    double x = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(x)) fail(std::string("bad ") + what + ": " + text);
    return x;
}

struct Line {
    double a = 0, period = 0;  // crossing n at a + n * period
    bool ok = false;
};

// least squares over crossings [from, to)
Line fit(const std::vector<double>& c, size_t from, size_t to) {
    Line l;
    size_t n = to > from ? to - from : 0;
    if (n < 2) return l;
    double sn = 0, st = 0, snn = 0, snt = 0;
    for (size_t k = from; k < to; ++k) {
        double x = double(k);
        sn += x, st += c[k], snn += x * x, snt += x * c[k];
    }
    double det = n * snn - sn * sn;
    l.period = (n * snt - sn * st) / det;
    l.a = (st - l.period * sn) / n;
    l.ok = l.period > 0;
    return l;
}

// place of t after the crossing, and phase at t, in cycles
double phase_at(const Line& l, double t) { return (t - l.a) / l.period; }

// mean and rms over one sorted cycle, trapezoids
void cycle_stats(const std::vector<std::pair<double, double>>& s, double& mean, double& rms) {
    double m = 0, q = 0;
    for (size_t i = 0; i < s.size(); ++i) {
        const auto& p = s[i];
        const auto& n = s[(i + 1) % s.size()];
        double dx = n.first - p.first + (i + 1 == s.size() ? 1.0 : 0.0);
        m += 0.5 * (p.second + n.second) * dx;
        q += 0.5 * (p.second * p.second + n.second * n.second) * dx;
    }
    mean = m;
    rms = std::sqrt(q);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 7 && argc != 9)
        fail("usage: isf WAVE CHARGE_C FIRST_S SPACING_S COUNT TABLE [SNAP J]");
    double q = number(argv[2], "charge");
    double first = number(argv[3], "first kick");
    double spacing = number(argv[4], "spacing");
    int count = int(number(argv[5], "count"));
    if (q == 0 || spacing <= 0 || count < 2) fail("charge, spacing or count out of range");

    dolmen::Waves w;
    try {
        w = dolmen::read_wrdata(argv[1]);
    } catch (const std::exception& e) {
        fail(e.what());
    }
    if (w.signals() != 9) fail("expected nine vectors in " + std::string(argv[1]));

    // zero crossings of p0 - n0
    std::vector<double> diff(w.t.size());
    for (size_t i = 0; i < diff.size(); ++i) diff[i] = w.v[0][i] - w.v[1][i];
    std::vector<double> c = dolmen::rising_edges(w.t, diff, 0.0);
    if (c.size() < 8) fail("the ring does not run (fewer than 8 crossings)");

    // one line a gap, from the second crossing after a kick
    const double width = 2e-12;
    auto first_after = [&](double t) {
        size_t k = 0;
        while (k < c.size() && c[k] <= t) ++k;
        return k;
    };
    std::vector<Line> lines;
    for (int k = 0; k <= count; ++k) {
        double start = k == 0 ? first - 4 * spacing : first + (k - 1) * spacing + width;
        double stop = k == count ? w.t.back() : first + k * spacing;
        size_t from = first_after(start) + 1, to = first_after(stop);
        if (k == 0) from = std::max(from, to > 6 ? to - 6 : size_t(0));
        lines.push_back(fit(c, from, to));
        if (!lines.back().ok) fail("too few crossings between kicks " + std::to_string(k - 1) + " and " + std::to_string(k));
    }

    // shift at each kick's centre
    std::vector<std::pair<double, double>> table;
    for (int k = 0; k < count; ++k) {
        double tc = first + k * spacing + width / 2;
        double before = phase_at(lines[k], tc), after = phase_at(lines[k + 1], tc);
        double x = before - std::floor(before);
        double dphi = 2 * M_PI * (after - before);
        table.push_back({x, dphi / q});
    }
    std::sort(table.begin(), table.end());

    std::ofstream out(argv[6]);
    if (!out) fail(std::string("cannot write ") + argv[6]);
    out << "# x_cycles h_rad_per_c\n";
    for (auto& p : table) out << p.first << " " << p.second << "\n";

    double period = lines[0].period, mean = 0, rms = 0;
    cycle_stats(table, mean, rms);

    // port voltages before the first kick
    if (argc == 9) {
        int j = int(number(argv[8], "J"));
        if (j < 4) fail("J below 4");
        std::ofstream snap(argv[7]);
        if (!snap) fail(std::string("cannot write ") + argv[7]);
        size_t last = first_after(first) - 1;
        if (last < 1) fail("no whole cycle before the first kick");
        double t0 = c[last - 1], t1 = c[last];
        // wrdata p0 n0 vr p1 p2 p3 n1 n2 n3 to ports p0 p1 p2 p3 n0 n1 n2 n3 vr
        const int order[9] = {0, 3, 4, 5, 1, 6, 7, 8, 2};
        snap << "# x p0 p1 p2 p3 n0 n1 n2 n3 vr\n";
        for (int s = 0; s < j; ++s) {
            double x = double(s) / j, t = t0 + x * (t1 - t0);
            size_t i = std::lower_bound(w.t.begin(), w.t.end(), t) - w.t.begin();
            if (i == 0 || i >= w.t.size()) fail("snapshot outside the wave");
            double f = (t - w.t[i - 1]) / (w.t[i] - w.t[i - 1]);
            snap << x;
            for (int m : order) snap << " " << w.v[m][i - 1] + f * (w.v[m][i] - w.v[m][i - 1]);
            snap << "\n";
        }
    }

    std::printf("f_hz = %.9g\n", 1 / period);
    std::printf("isf_rms = %.6g\n", rms * 1e-15);
    std::printf("isf_dc = %.6g\n", mean * 1e-15);
    std::printf("kicks_used = %d\n", count);
    return 0;
}
