// Supply jitter tests
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

#include "params.hpp"
#include "sampled.hpp"
#include "supply.hpp"

using namespace model;

namespace {

int failures = 0;

void check(bool ok, const std::string& what) {
    std::cerr << (ok ? "  pass  " : "  FAIL  ") << what << "\n";
    if (!ok) ++failures;
}

std::string sci(double x) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", x);
    return text;
}

bool relative(double x, double want, double tolerance) { return std::fabs(x - want) <= tolerance * std::fabs(want); }

// the first-cut example loop (tests/cases/params_tt.txt) at 4.0 GHz: Kf 308 MHz/V, I1 299 uA
LoopGain example_loop(const Params& p) {
    LoopGain g;
    g.kf = 307.84e6, g.kc = 3078.5e6, g.i1 = 299.1e-6, g.i2 = 29.46e-6;
    g.fine = p.fine, g.cc = p.cc, g.ndiv = p.ndiv, g.tref = 4e-9;
    return g;
}

bool refused(const std::string& text, const std::string& says) {
    std::string path = "build/model-test/rejection_bad.txt";
    std::ofstream(path) << text;
    try {
        read_rejection(path);
    } catch (const std::exception& e) {
        return std::string(e.what()).find(says) != std::string::npos;
    }
    return false;
}

}  // namespace

int main() {
    Params p = read_params("tests/cases/params_tt.txt");
    const FineFilter& f = p.fine;
    const double fout = 4e9, vpp = 10e-3;

    std::cerr << "sj: vq's path, R5 / (Rq + R4 + R5) below its corner\n";
    {
        double want = f.r5 / (f.rq + f.r4 + f.r5);
        double got = std::abs(vq_path(f, 2 * M_PI * 1.0));
        check(relative(got, want, 1e-4), "1 Hz: " + sci(got) + ", want " + sci(want));
        double rpar = f.rq * (f.r4 + f.r5) / (f.rq + f.r4 + f.r5);
        double corner = 1 / (2 * M_PI * rpar * f.cq);
        got = std::abs(vq_path(f, 2 * M_PI * 10 * corner));
        check(relative(got, want / std::sqrt(101.0), 0.02),
              "ten times the " + sci(corner / 1e6) + " MHz corner: " + sci(got) + ", want " + sci(want / std::sqrt(101.0)));
    }

    std::cerr << "sj: open loop at 1 GHz, df/f of 0.1 /V\n";
    {
        LoopGain g = example_loop(p);
        double want = vpp * 0.1 / (2 * M_PI * 1e9);
        double got = supply_jitter_pp(g, 0.1, 1e9, vpp, fout);
        check(relative(got, want, 0.02), sci(got * 1e15) + " fs pp, want " + sci(want * 1e15));
    }

    std::cerr << "sj: proportional path alone, a move of vq/2 costs dv / (I1 Rp) of Tref\n";
    {
        LoopGain g = example_loop(p);
        g.kc = 0;
        double rp = f.r4 * f.r5 / (f.r4 + f.r5);
        double want = vpp * std::abs(vq_path(f, 2 * M_PI * 0.1e6)) * g.tref / (g.i1 * rp);
        double got = supply_jitter_pp(g, 0, 0.1e6, vpp, fout);
        check(relative(got, want, 0.03), "0.1 MHz: " + sci(got * 1e12) + " ps pp, want " + sci(want * 1e12));
    }

    std::cerr << "sj: the oscillator's own term and vq's add in phase at 0.1 MHz\n";
    {
        LoopGain g = example_loop(p), held = g;
        held.fine.rq = 1e15;  // vq no longer follows vdd; the loop filter is the same
        double own = supply_jitter_pp(held, 0.3, 0.1e6, vpp, fout);
        double vq = supply_jitter_pp(g, 0, 0.1e6, vpp, fout);
        double both = supply_jitter_pp(g, 0.3, 0.1e6, vpp, fout);
        check(own > 3 * vq && vq > 0, "own " + sci(own * 1e12) + " ps, vq " + sci(vq * 1e12) + " ps");
        check(relative(both, own + vq, 0.02), "both " + sci(both * 1e12) + " ps, want " + sci((own + vq) * 1e12));
    }

    std::cerr << "sj: the table's interpolation\n";
    {
        Rejection r{{1e3, 1e5}, {1, 0.01}, {0, -90}};
        std::complex<double> x = r.at(1e4);
        check(relative(std::abs(x), 0.1, 1e-9) && relative(std::arg(x) * 180 / M_PI, -45, 1e-9),
              "1e4 Hz: " + sci(std::abs(x)) + " at " + sci(std::arg(x) * 180 / M_PI) + " deg");
        bool thrown = false;
        try {
            r.at(2e5);
        } catch (const std::exception&) {
            thrown = true;
        }
        check(thrown, "outside the table: refused");
    }

    std::cerr << "sj: bad rejection tables\n";
    check(refused("# f mag deg\n1e3 0.7 -1\n1e4 0.6x -10\n", "rejection_bad.txt:3: not a number"), "garbled magnitude");
    check(refused("1e3 0.7 -1\n1e3 0.6 -10\n", ":2: frequency does not rise"), "repeated frequency");
    check(refused("1e3 0.7\n", ":1: expected F MAG DEG"), "two fields");
    check(refused("1e3 -0.7 0\n1e4 0.6 -10\n", ":1: frequency and magnitude"), "negative magnitude");
    check(refused("1e3 0.7 0\n", "fewer than two points"), "one point");

    std::cout << "sj_unit_failures = " << failures << "\n";
    return failures == 0 ? 0 : 1;
}
