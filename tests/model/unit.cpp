// Model unit tests
#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>

#include "closed.hpp"
#include "cold.hpp"
#include "expm.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "operating.hpp"
#include "osc.hpp"
#include "params.hpp"
#include "pfd.hpp"
#include "pump.hpp"
#include "sampled.hpp"
#include "settle.hpp"

using namespace model;

namespace {

int failures = 0;

void check(bool ok, const std::string& what) {
    std::cerr << (ok ? "  pass  " : "  FAIL  ") << what << "\n";
    if (!ok) ++failures;
}

bool near(double x, double want, double tolerance) { return std::fabs(x - want) <= tolerance; }

const char* kParams = "tests/cases/params_tt.txt";

// phase-error sequence of a closed-loop run from the tt operating point at 250 MHz
struct Run {
    std::vector<double> err;
    std::vector<Sample> samples;
};

Run closed_run(const Params& p, double kick, double foff, long cycles, double& vc0) {
    Oscillator osc(p);
    int band = osc.nearest_band(4e9, p.vm);
    osc.solve_vc(band, 4e9, p.vm, vc0);
    Loop loop(p, nullptr);
    loop.foff = foff;
    start_closed(loop, p, osc, 250e6, band, vc0, p.vm, kick);
    loop.run_until(loop.reference.first + (cycles - 0.5) * loop.reference.period);
    return {phase_errors(loop), loop.samples};
}

}  // namespace

int main() {
    Params p = read_params(kParams);

    std::cerr << "unit: matrix exponential\n";
    {
        // dx/dt = -x / tau, phase' = 4 GHz: e^-1 after one tau, phase 4e9 tau
        Mat m{};
        double tau = 1e-9;
        m[kVq][kVq] = -1 / tau;
        m[kPhase][kOne] = 4e9;
        Vec x{};
        x[kVq] = 1;
        x[kOne] = 1;
        Vec y = times(expm(m, tau), x);
        check(near(y[kVq], std::exp(-1.0), 1e-12), "RC decay reaches e^-1 after one time constant");
        check(near(y[kPhase], 4.0, 1e-12), "phase grows by f t");
    }

    std::cerr << "unit: sampled loop gain, closed-form case\n";
    {
        // proportional path alone through Rp (C1, C3 negligible): L = K / (N s), K = Kf I1 Rp,
        // so wc = K / N and PM = 90 deg - wc Tref / 2
        LoopGain g;
        g.kf = 300e6;
        g.kc = 0;
        g.i1 = 300e-6;
        g.i2 = 0;
        g.fine = {400, 330e-12, 13.4e3, 13.4e3, 1e-21, 1.0, 1e-21};
        g.cc = 70e-12;
        g.ndiv = 16;
        g.tref = 4e-9;
        Margin m = margin(g);
        double wc = g.kf * g.i1 * 6.7e3 / 16;
        check(near(m.bw_hz, wc / (2 * M_PI), 1e-3 * wc / (2 * M_PI)), "bandwidth = Kf I1 Rp / (2 pi N) = 5.998 MHz (got " + std::to_string(m.bw_hz / 1e6) + ")");
        double pm = 90 - wc * g.tref / 2 * 180 / M_PI;
        check(near(m.pm_deg, pm, 0.05), "phase margin = 90 - wc Tref/2 = 85.68 deg (got " + std::to_string(m.pm_deg) + ")");
        check(near(std::abs(zf(p.fine, {0, 1.0})), 6.7e3, 1), "fine filter's DC transimpedance is R4 || R5");

        // with the coarse integrator: L = (K / N s)(1 + wz / s), wz = Kc I2 / (K Cc); |L| = 1 gives
        // wc^2 = [k^2 + sqrt(k^4 + 4 k^2 wz^2)] / 2 with k = K / N, PM = 90 - atan(wz / wc) - wc Tref / 2
        g.kc = 3e9;
        g.i2 = 30e-6;
        double k = g.kf * g.i1 * 6.7e3 / 16;
        double wz = g.kc * g.i2 / (g.kf * g.i1 * 6.7e3 * g.cc);
        double wc2 = std::sqrt((k * k + std::sqrt(k * k * k * k + 4 * k * k * wz * wz)) / 2);
        Margin both = margin(g);
        check(near(both.bw_hz, wc2 / (2 * M_PI), 1e-3 * wc2 / (2 * M_PI)),
              "with the coarse path: bandwidth " + std::to_string(wc2 / 2e6 / M_PI) + " MHz (got " + std::to_string(both.bw_hz / 1e6) + ")");
        double pm2 = 90 - std::atan(wz / wc2) * 180 / M_PI - wc2 * g.tref / 2 * 180 / M_PI;
        check(near(both.pm_deg, pm2, 0.05), "with the coarse path: phase margin " + std::to_string(pm2) + " deg (got " + std::to_string(both.pm_deg) + ")");
    }

    std::cerr << "unit: pumps and PFD\n";
    {
        Pump fine(p.iv_fine);
        double i, g;
        fine.current(p.vm, true, false, i, g);
        check(i > 250e-6 && i < 350e-6, "fine up current sources about 300 uA into out");
        fine.current(p.vm, false, true, i, g);
        check(i < -250e-6 && i > -350e-6, "fine down current sinks about 300 uA from out");
        fine.current(p.vdd, true, false, i, g);
        check(std::fabs(i) < 1e-9, "up current clips to zero at vdd");

        Pfd pfd(50e-12, 0);
        pfd.enable(true, 0);
        pfd.ref_edge(1e-9, 1e-9);
        check(pfd.up() && !pfd.dn(), "refb first sets up");
        pfd.fb_edge(1.1e-9, 1.1e-9);
        check(pfd.up() && pfd.dn() && near(pfd.reset_at(), 1.15e-9, 1e-18), "both on for the reset overlap after fdiv");
        check(near(pfd.pair_skew(), 100e-12, 1e-18), "pair skew positive when fdiv is late");
        pfd.reset(1.15e-9);
        check(!pfd.up() && !pfd.dn(), "reset clears both");
        pfd.enable(false, 2e-9);
        pfd.enable(true, 3e-9);
        pfd.ref_edge(3e-9, 3e-9);
        check(!pfd.up(), "the refb edge that raised pump_en is not seen");
    }

    std::cerr << "unit: divider from release\n";
    {
        Loop loop(p, nullptr);
        loop.reference.period = 4e-9;
        loop.reference.first = 4e-9;
        loop.set_state(vq_dc(p), p.vm, p.vm, p.vm, 0.3);
        Controls c;
        c.band = 9;
        c.cal = true;
        c.div_rstb = true;
        loop.set_controls(c);
        loop.run_until(40e-9);
        double f = Oscillator(p).f(9, p.vm, p.vm);
        bool enough = loop.fdiv_rises.size() >= 3;
        check(enough, "fdiv rises while the divider runs");
        if (enough) {
            check(near(loop.fdiv_rises[0], 16 / f + p.div_delay - 0.3 / f, 1e-12), "first fdiv rise 16 input edges after release");
            double period = loop.fdiv_rises[2] - loop.fdiv_rises[1];
            check(near(period * f, 16, 16e-4), "fdiv period is 16 oscillator cycles (got " + std::to_string(period * f) + ")");
        }
    }

    std::cerr << "unit: step responses' signs\n";
    {
        double vc0;
        Run late = closed_run(p, 150e-12, 0, 100, vc0);
        check(near(late.err[0], 150e-12, 1e-12), "kick +150 ps: first error +150 ps");
        check(late.samples[1].vf > p.vm + 1e-3, "kick +150 ps: divider late, vf rises");
        check(late.err[10] < late.err[0] / 2 && late.err[10] > 0, "kick +150 ps: error falls toward zero");
        Run early = closed_run(p, -150e-12, 0, 100, vc0);
        check(early.samples[1].vf < p.vm - 1e-3, "kick -150 ps: divider early, vf falls");
        check(early.err[10] > early.err[0] / 2 && early.err[10] < 0, "kick -150 ps: error rises toward zero");
        Run step = closed_run(p, 0, 60e6, 600, vc0);
        check(step.err[3] < -20e-12, "frequency step +60 MHz: divider runs early");
        check(step.samples.back().vc < vc0 - 0.01, "frequency step +60 MHz: vc falls to take it");
        check(std::fabs(step.err.back()) < 5e-12, "frequency step +60 MHz: settles within 5 ps");
    }

    std::cerr << "unit: PFD offset sets the settled error, both signs\n";
    {
        // matched pumps: the loop settles where the PFD's inputs align, so err = offset_s
        Params q = p;
        q.iv_fine.dn = q.iv_fine.up;
        q.iv_coarse.dn = q.iv_coarse.up;
        for (double offset : {10e-12, -10e-12}) {
            q.pfd_offset = offset;
            double vc0;
            Run run = closed_run(q, 0, 0, 3000, vc0);
            check(near(run.err.back(), offset, 0.5e-12), "offset_s " + std::to_string(offset * 1e12) +
                  " ps: settled error " + std::to_string(run.err.back() * 1e12) + " ps");
        }
    }

    std::cerr << "unit: lock time and peak, both orders\n";
    {
        std::vector<bool> on(4, true);
        check(settled_from({30e-12, 0, 0, 0}, on, 20e-12) == 1, "late error first: settles at 1");
        check(settled_from({0, 0, 30e-12, 0}, on, 20e-12) == 3, "late error third: settles at 3");
        check(settled_from({0, 0, 0, 30e-12}, on, 20e-12) == -1, "error at the end: not settled");
        check(settled_from({0, 0, 0, 0}, {true, false, true, true}, 20e-12) == 2, "pumps off counts as not locked");
        check(settled_from({0, std::nan(""), 0, 0}, on, 20e-12) == 2, "a missing fdiv edge counts as not locked");
        check(peak({-5, 10}) == 10 && peak({10, -5}) == 10, "peak +10 in both orders");
        check(peak({5, -10}) == -10 && peak({-10, 5}) == -10, "peak -10 in both orders, sign kept");
    }

    std::cerr << "unit: the logic's reset pulse\n";
    {
        // the reset values (band 16, cal high) differ from Verilator's zeroed flops
        Logic logic;
        logic.reset(true);
        Controls held = logic.outputs();
        check(held.band == 16 && held.cal && !held.pump_en, "reset asserted: band 16, cal high, pumps off");
        logic.reset(false);
        check(logic.outputs().band == 16 && logic.outputs().cal, "reset released: the same until refb runs");
    }

    std::cerr << "unit: the search picks the nearest band (tt example, 4.0 GHz)\n";
    {
        Oscillator osc(p);
        check(searched_band(p, 250e6) == osc.nearest_band(4e9, p.vm), "searched band is the nearest");
    }

    std::cerr << "unit: the band current's start-up scales the oscillator\n";
    {
        // ratio 0.5, 0.9, 1 at 0, 1, 2 us; A = 0.7
        BandStart start{{0, 1e-6, 2e-6}, {0.5, 0.9, 1.0}, 0.7};
        check(near(start.scale(0), 0.615572, 1e-6), "at the first row: 0.5^0.7 = 0.6156 (got " + std::to_string(start.scale(0)) + ")");
        check(near(start.scale(1e-6), 0.928902, 1e-6), "at a row: 0.9^0.7 = 0.9289 (got " + std::to_string(start.scale(1e-6)) + ")");
        check(near(start.scale(0.5e-6), 0.779056, 1e-6), "halfway between rows: 0.7^0.7 = 0.7792 (got " + std::to_string(start.scale(0.5e-6)) + ")");
        check(near(start.scale(1.75e-6), std::pow(0.975, 0.7), 1e-9), "a quarter before the last row: 0.975^0.7");
        check(start.scale(2.5e-6) == 1 && BandStart{}.scale(0) == 1, "1 after the table and with no table");

        // the loop's frequency and phase, band 9 held at vm by the cal ties
        Loop loop(p, nullptr);
        loop.reference.period = 4e-9;
        loop.reference.first = 4e-9;
        loop.band_start = start;
        loop.set_state(vq_dc(p), p.vm, p.vm, p.vm, 0);
        Controls c;
        c.band = 9;
        c.cal = true;
        loop.set_controls(c);
        double f9 = Oscillator(p).f(9, p.vm, p.vm);
        check(near(loop.frequency(), 0.615572 * f9, 1e-5 * f9), "loop frequency at power-up: f9 0.5^0.7");
        loop.run_until(0.5e-6);
        check(near(loop.frequency(), 0.779056 * f9, 1e-5 * f9), "loop frequency at 0.5 us: f9 0.7^0.7 (got " +
              std::to_string(loop.frequency() / f9) + " f9, vc " + std::to_string(loop.state()[kVc]) + ", vf " + std::to_string(loop.state()[kVf]) + ")");
        double cycles = 0;
        for (int k = 0; k < 5000; ++k) cycles += f9 * start.scale((k + 0.5) * 1e-10) * 1e-10;
        check(near(loop.state()[kPhase], cycles, 1e-5 * cycles), "phase over 0.5 us: the scaled frequency's integral, " +
              std::to_string(cycles) + " cycles (got " + std::to_string(loop.state()[kPhase]) + ")");
        loop.run_until(3e-6);
        check(near(loop.frequency(), f9, 1e-5 * f9), "loop frequency after the table: f9 (got " + std::to_string(loop.frequency() / f9) + " f9)");
    }

    std::cerr << "unit: a cold start with the oscillator starved through its first windows\n";
    {
        // 0.6^0.7 = 0.699 of the table until 6 us: band 19 runs 4.00 GHz then, where 9 is nearest
        auto cold_start = [&](double ratio, int& first_band, double& lock_s) {
            Params q = p;
            q.band_start_t = {0, 6e-6, 6.02e-6};
            q.band_start_ratio = {ratio, ratio, 1.0};
            ColdStart cold(q, 250e6);
            first_band = -1;
            bool searching = false;
            while (cold.loop.time() < 40e-6 && !(cold.loop.lock_rose >= 0 && cold.loop.time() > cold.loop.lock_rose + 2e-6)) {
                cold.loop.run_until(cold.loop.time() + 10e-9);
                const Controls& now = cold.loop.controls();
                if (now.div_rstb) searching = true;
                if (searching && !now.cal && first_band < 0) first_band = now.band;
            }
            std::vector<double> err = phase_errors(cold.loop);
            std::vector<bool> enabled;
            for (size_t n = 0; n < err.size(); ++n) enabled.push_back(cold.loop.samples[n].pump_en);
            long from = settled_from(err, enabled, 20e-12);
            lock_s = from < 0 ? -1 : cold.loop.ref_rises[from];
        };
        int band_full, band_starved;
        double lock_full, lock_starved;
        cold_start(1.0, band_full, lock_full);
        cold_start(0.6, band_starved, lock_starved);
        check(band_full == 9, "ratio 1: the first search picks band 9 (got " + std::to_string(band_full) + ")");
        check(band_starved == 19, "ratio 0.6: the first search picks band 19 (got " + std::to_string(band_starved) + ")");
        check(lock_full > 0 && lock_starved > lock_full + 1e-6, "ratio 0.6: lock " + std::to_string(lock_starved * 1e6) +
              " us, over 1 us later than with ratio 1 (" + std::to_string(lock_full * 1e6) + " us)");
    }

    std::cout << "unit_failures = " << failures << "\n";
    return failures == 0 ? 0 : 1;
}
