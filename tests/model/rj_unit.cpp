// Jitter estimate tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

#include "jitter.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "sampled.hpp"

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

NoiseSource flat(NoiseKind kind, double s) { return {kind, {1e5, 1e10}, {s, s}}; }

// the first-cut example loop (tests/cases/params_tt.txt) at 4.0 GHz: Kf 308 MHz/V, I1 299 uA
LoopGain example_loop(const Params& p) {
    LoopGain g;
    g.kf = 307.84e6, g.kc = 3078.5e6, g.i1 = 299.1e-6, g.i2 = 29.46e-6;
    g.fine = p.fine, g.cc = p.cc, g.ndiv = p.ndiv, g.tref = 4e-9;
    return g;
}

bool refused(const std::string& text, const std::string& says) {
    std::string path = "build/model-test/noise_bad.txt";
    std::ofstream(path) << text;
    try {
        read_noise(path);
    } catch (const std::exception& e) {
        return std::string(e.what()).find(says) != std::string::npos;
    }
    return false;
}

}  // namespace

int main() {
    Params p = read_params("tests/cases/params_tt.txt");

    std::cerr << "rj: open loop, phase noise c / f^2 over 1 to 100 MHz\n";
    {
        LoopGain g = example_loop(p);
        g.kf = g.kc = 0;  // no loop: 1 / (1 + L) = 1
        NoiseSource s{NoiseKind::Phase, {1e5, 1e9}, {1e4 / 1e10, 1e4 / 1e18}};  // 1e4 / f^2
        double want = std::sqrt(1e4 * (1 / 1e6 - 1 / 1e8)) / (2 * M_PI * 4e9);
        double got = rms_jitter(s, g, 1e6, 1e8, 4e9);
        check(relative(got, want, 1e-3), "rms " + sci(got * 1e12) + " ps, want " + sci(want * 1e12));
    }

    std::cerr << "rj: the loop high-passes the oscillator and low-passes the reference\n";
    {
        LoopGain g = example_loop(p);
        NoiseSource phase = flat(NoiseKind::Phase, 1e-10), ref = flat(NoiseKind::Ref, 1e-30);
        double wide = std::pow(2 * M_PI * 4e9, 2) * 1e-30;
        check(output_phase_noise(phase, g, 1e5) < 1e-3 * 1e-10, "oscillator at 100 kHz below -30 dB");
        check(relative(output_phase_noise(phase, g, 1e9), 1e-10, 0.1), "oscillator at 1 GHz passes");
        check(relative(output_phase_noise(ref, g, 1e5), wide, 0.05), "reference at 100 kHz passes, times (2 pi fout)^2");
        check(output_phase_noise(ref, g, 1e9) < 1e-2 * wide, "reference at 1 GHz below -20 dB");
    }

    std::cerr << "rj: fine pump in band is 2 pi N i / I1 at the output\n";
    {
        // at 100 kHz the coarse path dominates the loop, so the fine share of the gain is what
        // carries the pump current; with the coarse path off, the in-band output is 2 pi N / I1
        LoopGain g = example_loop(p);
        g.kc = 0;
        double want = std::pow(2 * M_PI * 16 / g.i1, 2) * 1e-22;
        double got = output_phase_noise(flat(NoiseKind::Fine, 1e-22), g, 1e5);
        check(relative(got, want, 0.05), "fine pump " + sci(got) + " rad2/Hz, want " + sci(want));
        double vf = output_phase_noise(flat(NoiseKind::Vf, 1e-16), g, 1e9);
        check(relative(vf, std::pow(2 * M_PI * g.kf / (2 * M_PI * 1e9), 2) * 1e-16, 0.1), "vf noise at 1 GHz: 2 pi Kf v / s");
    }

    std::cerr << "rj: noise files\n";
    {
        check(refused("phase ring 1e6 1e-9\nphase ring 1e6 1e-10\n", "does not rise"), "repeated frequency refused");
        check(refused("phase ring 1e6 1e-9\nfine ring 1e7 1e-10\n", "two kinds"), "one name, two kinds refused");
        check(refused("hum ring 1e6 1e-9\n", "unknown kind"), "unknown kind refused");
        check(refused("phase ring 1e6 -1e-9\n", "bad spectrum"), "negative spectrum refused");
        check(refused("phase ring 1e6\n", "expected KIND NAME F S"), "short line refused");
        check(refused("# nothing\n", "no noise source"), "empty file refused");
        bool threw = false;
        try {
            flat(NoiseKind::Phase, 1).at(1e11);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a frequency outside the spectrum refused");
    }

    std::cerr << "rj: " << failures << " failed\n";
    return failures == 0 ? 0 : 1;
}
