// Closed-loop phase error per reference cycle
// Usage: loopmeas FILE VDD FROM [CYCLES_OUT]
// FILE holds the wrdata pairs of refb, fdiv, vf and vc first. FROM is when pump_en rises, and
// edges before it are not compared. Each reference edge is paired with the nearest divider
// edge, and err = t(fdiv) - t(refb) is positive when the divider is late and the PFD pumps up.
// An unpaired edge is a cycle slip and fails. A run that has not settled is measured all the
// same, and its figures say so.
#include "common.hpp"

#include <algorithm>
#include <cstdio>

namespace {

constexpr double kWindowPs = 20.0;   // the lock window: the lock rows' residual limit
constexpr size_t kLast = 10;         // the last reference cycles of the lock rows
constexpr size_t kMinEdges = 20;

[[noreturn]] void fail(const std::string& msg) {
    std::cerr << "Error: loopmeas: " << msg << "\n";
    std::exit(1);
}

void figure(const char* name, double x) { std::printf("%s = %.6g\n", name, x); }

}  // namespace

int run(int argc, char** argv) {
    if (argc < 4 || argc > 5) fail("usage: loopmeas FILE VDD FROM [CYCLES_OUT]");
    const std::string path = argv[1];
    char* end = nullptr;
    const double vdd = std::strtod(argv[2], &end);
    if (end == argv[2] || *end != '\0' || !(vdd > 0)) fail(std::string("bad VDD '") + argv[2] + "'");
    const double from = std::strtod(argv[3], &end);
    if (end == argv[3] || *end != '\0' || !(from >= 0)) fail(std::string("bad FROM '") + argv[3] + "'");

    dolmen::Waves w;
    try {
        w = dolmen::read_wrdata(path);
    } catch (const std::exception& e) {
        fail(e.what());
    }
    if (w.signals() < 4)
        fail(path + ": " + std::to_string(w.signals()) + " vectors; need refb, fdiv, vf, vc");
    const auto& t = w.t;
    const auto& refb = w.v[0];
    const auto& fdiv = w.v[1];
    const auto& vf = w.v[2];
    const auto& vc = w.v[3];

    auto after = [from](std::vector<double> e) {
        e.erase(e.begin(), std::lower_bound(e.begin(), e.end(), from));
        return e;
    };
    const auto R = after(dolmen::rising_edges(t, refb, vdd / 2));
    const auto D = after(dolmen::rising_edges(t, fdiv, vdd / 2));
    if (R.size() < kMinEdges) fail(std::to_string(R.size()) + " reference edges; need at least 20");
    if (D.empty()) fail("no divider edge");

    // reference period, median edge spacing
    std::vector<double> dR;
    for (size_t i = 1; i < R.size(); ++i) dR.push_back(R[i] - R[i - 1]);
    std::nth_element(dR.begin(), dR.begin() + dR.size() / 2, dR.end());
    const double tref = dR[dR.size() / 2];

    // Pair from the first reference edge with a divider edge within tref/2. Reference edges
    // before it are allowed while the divider is held in reset, but no divider edge may go
    // unpaired inside the span.
    auto nearest = [&](double x) {
        auto it = std::lower_bound(D.begin(), D.end(), x);
        size_t j = it - D.begin();
        if (j == D.size() || (j > 0 && x - D[j - 1] < D[j] - x)) --j;
        return j;
    };
    size_t i0 = 0;
    while (i0 < R.size() && std::fabs(D[nearest(R[i0])] - R[i0]) >= tref / 2) ++i0;
    if (i0 == R.size()) fail("no reference edge has a divider edge within half a period");
    const size_t j0 = nearest(R[i0]);
    if (j0 != 0)
        fail("divider edge at " + std::to_string(D[0] * 1e9) + " ns before the first pair is unpaired");
    std::vector<double> tp, err;
    for (size_t i = i0, j = j0; i < R.size() && R[i] + tref / 2 <= t.back(); ++i, ++j) {
        if (j >= D.size())
            fail("reference edge at " + std::to_string(R[i] * 1e9) + " ns has no divider edge");
        if (std::fabs(D[j] - R[i]) >= tref / 2 || nearest(R[i]) != j)
            fail("unpaired edge near " + std::to_string(R[i] * 1e9) + " ns (cycle slip)");
        tp.push_back(R[i]);
        err.push_back((D[j] - R[i]) * 1e12);
    }
    const size_t n = err.size();
    if (n < kLast) fail(std::to_string(n) + " pairs; need at least 10");

    // figures (design review, R4 and R5), residual over the last 10 cycles as the lock rows
    const double kick = err[0];
    double residual = 0, skew = 0;
    for (size_t k = n - kLast; k < n; ++k) {
        residual = std::max(residual, std::fabs(err[k]));
        skew += err[k] / kLast;
    }
    const double tlast0 = tp.back(), tlast1 = std::min(tp.back() + tref, t.back());
    const double vf_final = dolmen::mean_over(t, vf, tlast0, tlast1);
    const double vc_final = dolmen::mean_over(t, vc, tlast0, tlast1);
    double vf_peak = 0;
    for (size_t k = 0; k < t.size(); ++k)
        if (t[k] >= from) vf_peak = std::max(vf_peak, std::fabs(vf[k] - vf_final));
    size_t last_out = n;   // index of the last pair outside the window
    for (size_t k = 0; k < n; ++k)
        if (std::fabs(err[k]) > kWindowPs) last_out = k;

    figure("kick_ps", std::fabs(kick));
    figure("kick_sign", kick >= 0 ? 1 : -1);
    figure("residual_ps", residual);
    figure("skew_mean_ps", skew);
    figure("vf_peak_mv", vf_peak * 1e3);
    figure("vf_final", vf_final);
    figure("vc_final", vc_final);
    figure("cycles", static_cast<double>(R.size()));
    figure("pairs", static_cast<double>(n));
    figure("tref_ns", tref * 1e9);

    if (argc == 5) {
        std::FILE* f = std::fopen(argv[4], "w");
        if (!f) fail(std::string("cannot write ") + argv[4]);
        std::fprintf(f, "# t_ns phase_err_ps vf vc  (loopmeas, from %s)\n", path.c_str());
        for (size_t k = 0; k < n; ++k) {
            double a = tp[k], b = std::min(a + tref, t.back());
            std::fprintf(f, "%.4f %.3f %.6f %.6f\n", a * 1e9, err[k],
                         dolmen::mean_over(t, vf, a, b), dolmen::mean_over(t, vc, a, b));
        }
        std::fclose(f);
    }

    const bool settled = last_out != n - 1;
    figure("settled", settled ? 1 : 0);
    if (settled) figure("settle_ns", ((last_out == n ? tp[0] : tp[last_out + 1]) - tp[0]) * 1e9);
    return 0;
}

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& e) {
        fail(e.what());
    }
}
