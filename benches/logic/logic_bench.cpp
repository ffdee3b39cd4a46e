// dolmen_ctrl around the loop model: self-checking scenarios
#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "cold.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "osc.hpp"
#include "params.hpp"
#include "settle.hpp"

using namespace model;

namespace {

constexpr double kLockLimit = 10e-6;   // lock time of the specification
constexpr double kLockError = 20e-12;
constexpr int kWindow = 64;            // dolmen_ctrl's default count window

enum Register { kCtrl = 0x0, kOverride = 0x1, kStatus = 0x2, kBand = 0x3, kCount = 0x4, kCountHigh = 0x5 };

struct Result {
    std::string name;
    bool pass = true;
    std::ostringstream detail;

    void expect(bool ok, const std::string& what) {
        if (!ok) {
            pass = false;
            detail << " [missed: " << what << "]";
        }
    }
};

// the loop from power-up, as the model's cold start
struct Bench : ColdStart {
    using ColdStart::ColdStart;

    // run in steps until cond holds or t_end; returns the time it first held, -1 if never
    double run_until(double t_end, const std::function<bool(const Loop&)>& cond) {
        while (loop.time() < t_end) {
            loop.run_until(std::min(t_end, loop.time() + 50e-9));
            if (cond(loop)) return loop.time();
        }
        return -1;
    }

    int count() { return logic.read(kCount) | (logic.read(kCountHigh) & 0x3) << 8; }
};

bool locked(const Loop& l) { return l.controls().lock; }

// phase lock and flag from time `since`: error within 20 ps from some cycle to the end
struct LockTimes {
    double phase = -1, flag = -1;
};

LockTimes lock_times(const Loop& loop, double since) {
    std::vector<double> err = phase_errors(loop);
    std::vector<double> tail;
    std::vector<bool> enabled;
    std::vector<double> times;
    for (size_t n = 0; n < err.size(); ++n) {
        if (loop.samples[n].t < since) continue;
        tail.push_back(err[n]);
        enabled.push_back(loop.samples[n].pump_en);
        times.push_back(loop.samples[n].t);
    }
    LockTimes lt;
    long from = settled_from(tail, enabled, kLockError);
    if (from >= 0) lt.phase = times[from];
    lt.flag = loop.lock_rose;
    return lt;
}

// lock from power-up at 16 x fref, checked end to end
void lock_at(Result& r, const Params& p, double fref) {
    Oscillator osc(p);
    double target = p.ndiv * fref;
    int nearest_band = osc.nearest_band(target, p.vm);
    Bench b(p, fref);

    // controls against vm while STATUS says search (states 1 to 5)
    double worst = 0;
    int search_cycles = 0;
    b.loop.on_ref_rise = [&](Loop& l, long) {
        int state = l.logic()->read(kStatus) >> 4;
        if (state < 1 || state > 5) return;
        ++search_cycles;
        worst = std::max({worst, std::fabs(l.state()[kVf] - p.vm), std::fabs(l.state()[kVc] - p.vm)});
    };
    double t_flag = b.run_until(20e-6, locked);
    r.expect(t_flag > 0, "lock within 20 us");
    if (t_flag < 0) return;
    b.loop.run_until(t_flag + 2e-6);

    LockTimes lt = lock_times(b.loop, 0);
    const Controls& c = b.loop.controls();
    double picked = osc.f(c.band, p.vm, p.vm) / target - 1, nearest = osc.f(nearest_band, p.vm, p.vm) / target - 1;
    r.detail << "band " << c.band << " (" << picked * 100 << " %), nearest " << nearest_band << " (" << nearest * 100
             << " %), phase lock " << lt.phase * 1e6 << " us, flag " << lt.flag * 1e6 << " us, count " << b.count()
             << ", vf and vc within " << worst * 1e3 << " mV of vm over " << search_cycles << " search cycles";
    r.expect(search_cycles > 0 && worst <= 10e-3, "vf and vc within 10 mV of vm throughout the search");
    r.expect(c.lock && lt.flag > 0, "lock held for 2 us");
    r.expect(lt.phase > 0 && lt.phase <= kLockLimit, "phase error within 20 ps by 10 us");
    r.expect(lt.flag >= lt.phase, "lock flag no earlier than phase lock");
    r.expect(c.band == nearest_band, "the band nearest the target");
    r.expect(!c.err_noband && !c.lol, "no err_noband, no lol");
    r.expect(b.count() == kWindow, "COUNT reads the window");
}

// a reference far above every band, with fdiv near `ratio` x refb in the top band
void no_band_at(Result& r, const Params& p, double ratio) {
    Oscillator osc(p);
    int top = osc.bands() - 1;
    double fref = osc.f(top, p.vm, p.vm) / p.ndiv / ratio;
    Bench b(p, fref);
    double t_err = b.run_until(30e-6, [](const Loop& l) { return l.controls().err_noband; });
    r.detail << "refb " << fref / 1e6 << " MHz";
    r.expect(t_err > 0, "err_noband within 30 us");
    if (t_err < 0) return;
    size_t mark = b.loop.samples.size();
    b.loop.run_until(t_err + 10e-6);
    bool closed = false, moved = false, lol = false;
    for (const Sample& s : b.loop.samples) {
        closed = closed || s.pump_en || s.lock;
        lol = lol || s.lol;
    }
    for (size_t n = mark + 1; n < b.loop.samples.size(); ++n)
        moved = moved || b.loop.samples[n].band != b.loop.samples[n - 1].band;
    r.detail << ", err_noband at " << t_err * 1e6 << " us";
    r.expect(!closed, "pump_en and lock stay low");
    r.expect(!lol, "no lol with the reference present");
    r.expect(moved, "the search runs again after err_noband");
    r.expect(b.loop.controls().err_noband, "err_noband still set 10 us later");
}

// `edges` reference edges missing in lock: pumps held, no new search, lock again
void gap_at(Result& r, const Params& p, int edges) {
    Bench b(p, 250e6);
    double t_lock = b.run_until(20e-6, locked);
    r.expect(t_lock > 0, "first lock");
    if (t_lock < 0) return;
    b.loop.run_until(t_lock + 1e-6);
    int band0 = b.loop.controls().band;
    double period = b.loop.reference.period;
    // the next rise is already queued, so the gap starts after it
    double from = b.loop.ref_rises.back() + period * 1.75;
    double to = from + edges * period;
    double vc0 = b.loop.state()[kVc];
    b.loop.reference.gaps.push_back({from, to});
    size_t mark = b.loop.samples.size();

    // pumps off within two periods of the first missing edge; vc through the gap
    double t_off = -1;
    double vc_low = vc0, vc_high = vc0;
    while (b.loop.time() < to + 3 * period) {
        b.loop.run_until(b.loop.time() + period / 20);
        if (t_off < 0 && !b.loop.controls().pump_en) t_off = b.loop.time();
        vc_low = std::min(vc_low, b.loop.state()[kVc]);
        vc_high = std::max(vc_high, b.loop.state()[kVc]);
    }
    double t_relock = b.run_until(to + 20e-6, locked);
    bool searched = false;
    for (size_t n = mark; n < b.loop.samples.size(); ++n) {
        searched = searched || b.loop.samples[n].cal || b.loop.samples[n].band != band0;
        vc_low = std::min(vc_low, b.loop.samples[n].vc);
        vc_high = std::max(vc_high, b.loop.samples[n].vc);
    }
    r.expect(t_off > 0 && t_off - (from + period / 4) <= 2 * period,
             "pump_en low within two periods of the first missing edge");
    r.expect(t_relock > 0, "lock again after the reference returns");
    r.expect(!searched, "no new search, the band kept");
    r.expect(vc_high - vc_low <= 20e-3, "vc within 20 mV through the gap and the close");
    if (t_relock < 0) return;
    b.loop.run_until(t_relock + 2e-6);
    LockTimes lt = lock_times(b.loop, to);
    r.detail << "lock " << t_lock * 1e6 << " us, pumps off " << (t_off - from - period / 4) * 1e9
             << " ns after the first missing edge, vc " << vc_low << " to " << vc_high << " V, flag "
             << (t_relock - to) * 1e6 << " us after the return, phase " << (lt.phase - to) * 1e6 << " us";
    r.expect(lt.phase > 0 && lt.flag >= lt.phase, "lock flag no earlier than phase lock");
    r.expect(!b.loop.controls().lol, "lol cleared on relock");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: dolmen_logic_bench PARAMS\n";
        return 2;
    }
    Params p;
    try {
        p = read_params(argv[1]);
    } catch (const std::exception& e) {
        std::cerr << "logic bench: " << e.what() << "\n";
        return 1;
    }

    std::vector<std::pair<std::string, std::function<void(Result&)>>> scenarios;

    // lock at both ends and the middle
    scenarios.push_back({"lock_3g6", [&](Result& r) { lock_at(r, p, 225e6); }});
    scenarios.push_back({"lock_4g0", [&](Result& r) { lock_at(r, p, 250e6); }});
    scenarios.push_back({"lock_4g4", [&](Result& r) { lock_at(r, p, 275e6); }});

    // cold starts off the 25 MHz grid: the band against the nearest, the flag against lock
    for (double fref : {230e6, 237.5e6, 242.5e6, 257.5e6, 260e6, 265e6, 270e6}) {
        std::ostringstream name;
        name << "lock_" << fref / 1e6 << "mhz";
        scenarios.push_back({name.str(), [&p, fref](Result& r) { lock_at(r, p, fref); }});
    }

    // a reference far above every band: err_noband, no close, the search keeps running
    scenarios.push_back({"no_band", [&](Result& r) {
        Bench b(p, 600e6);
        double t_err = b.run_until(30e-6, [](const Loop& l) { return l.controls().err_noband; });
        r.expect(t_err > 0, "err_noband within 30 us");
        if (t_err < 0) return;
        size_t mark = b.loop.samples.size();
        b.loop.run_until(t_err + 10e-6);
        bool closed = false, moved = false;
        for (const Sample& s : b.loop.samples) closed = closed || s.pump_en || s.lock;
        for (size_t n = mark + 1; n < b.loop.samples.size(); ++n)
            moved = moved || b.loop.samples[n].band != b.loop.samples[n - 1].band;
        r.detail << "err_noband at " << t_err * 1e6 << " us, band " << b.loop.controls().band;
        r.expect(!closed, "pump_en and lock stay low");
        r.expect(moved, "the search runs again after err_noband");
        r.expect(b.loop.controls().err_noband, "err_noband still set 10 us later");
    }});

    // no band, fdiv near half of refb in the top band: the ratio swept through 0.5
    for (double ratio : {0.47, 0.49, 0.5, 0.51, 0.53}) {
        std::ostringstream name;
        name << "no_band_half_" << ratio;
        scenarios.push_back({name.str(), [&p, ratio](Result& r) { no_band_at(r, p, ratio); }});
    }

    // gaps of a few and of many reference edges in lock
    scenarios.push_back({"gap_3", [&](Result& r) { gap_at(r, p, 3); }});
    scenarios.push_back({"gap_100", [&](Result& r) { gap_at(r, p, 100); }});

    // reference removed for 1 us, then restored
    scenarios.push_back({"lol_relock", [&](Result& r) {
        Bench b(p, 250e6);
        double t_lock = b.run_until(20e-6, locked);
        r.expect(t_lock > 0, "first lock");
        if (t_lock < 0) return;
        double gap = t_lock + 1e-6;
        b.loop.reference.gaps.push_back({gap, gap + 1e-6});
        b.loop.run_until(gap + 1e-6);
        Controls during = b.loop.controls();
        r.expect(!during.lock && during.lol, "lock dropped and lol set with the reference gone");
        double t_relock = b.run_until(gap + 1e-6 + 20e-6, locked);
        r.expect(t_relock > 0, "lock again after the reference returns");
        if (t_relock < 0) return;
        b.loop.run_until(t_relock + 2e-6);
        LockTimes lt = lock_times(b.loop, gap + 1e-6);
        r.detail << "lock " << t_lock * 1e6 << " us, gap " << gap * 1e6 << " us, relock flag "
                 << (t_relock - gap - 1e-6) * 1e6 << " us after the reference returned, phase "
                 << (lt.phase - gap - 1e-6) * 1e6 << " us";
        r.expect(lt.phase > 0 && lt.phase - gap - 1e-6 <= kLockLimit, "phase lock within 10 us of the reference's return");
        r.expect(lt.flag >= lt.phase, "lock flag no earlier than phase lock");
        r.expect(!b.loop.controls().lol, "lol cleared on relock");
    }});

    // the oscillator drifts 1 GHz up at 4 MHz/us (12 ps of tracking error), past the coarse reach
    scenarios.push_back({"slow_slip", [&](Result& r) {
        Bench b(p, 250e6);
        double t_lock = b.run_until(20e-6, locked);
        r.expect(t_lock > 0, "first lock");
        if (t_lock < 0) return;
        int band0 = b.loop.controls().band;
        double start = t_lock + 1e-6;
        b.loop.drift = [start](double t) { return t < start ? 0.0 : std::min(1e9, 4e12 * (t - start)); };
        double t_lol = b.run_until(start + 300e-6, [](const Loop& l) { return l.controls().lol; });
        r.expect(t_lol > 0, "lol once the loop slips");
        if (t_lol < 0) return;
        std::vector<double> err = phase_errors(b.loop);
        double first_slip = -1;
        for (size_t n = 0; n < err.size(); ++n)
            if (b.loop.samples[n].t > start && (std::isnan(err[n]) || std::fabs(err[n]) > 1e-9)) {
                first_slip = b.loop.samples[n].t;
                break;
            }
        double t_relock = b.run_until(start + 320e-6, locked);
        r.expect(t_relock > 0, "lock again in another band");
        if (t_relock < 0) return;
        b.loop.run_until(t_relock + 2e-6);
        LockTimes lt = lock_times(b.loop, t_lol);
        r.detail << "drift from " << start * 1e6 << " us, first error > 1 ns at " << first_slip * 1e6 << " us, lol at "
                 << t_lol * 1e6 << " us, relock at " << t_relock * 1e6 << " us in band " << b.loop.controls().band
                 << " (was " << band0 << ")";
        r.expect(first_slip < 0 || t_lol - first_slip < 1e-6, "lol within 1 us of the first slip");
        r.expect(b.loop.controls().band < band0, "a lower band after the oscillator drifted up");
        r.expect(lt.phase > 0 && lt.flag >= lt.phase, "phase lock before the flag");
    }});

    // the divider stops in lock: lol, no hang, the searches end with err_noband
    scenarios.push_back({"stopped_divider", [&](Result& r) {
        Bench b(p, 250e6);
        double t_lock = b.run_until(20e-6, locked);
        r.expect(t_lock > 0, "first lock");
        if (t_lock < 0) return;
        double stop = t_lock + 1e-6;
        b.loop.divider_stops = stop;
        double t_lol = b.run_until(stop + 5e-6, [](const Loop& l) { return l.controls().lol; });
        r.expect(t_lol > 0, "lol within 5 us of the stop");
        double t_err = b.run_until(stop + 30e-6, [](const Loop& l) { return l.controls().err_noband; });
        r.expect(t_err > 0, "err_noband from the searches that follow");
        size_t mark = b.loop.samples.size();
        b.loop.run_until(b.loop.time() + 5e-6);
        bool moved = false;
        for (size_t n = mark + 1; n < b.loop.samples.size(); ++n)
            moved = moved || b.loop.samples[n].band != b.loop.samples[n - 1].band;
        r.detail << "stop at " << stop * 1e6 << " us, lol " << (t_lol - stop) * 1e6 << " us later, err_noband at "
                 << t_err * 1e6 << " us";
        r.expect(!b.loop.controls().lock, "lock stays low");
        r.expect(moved, "the logic keeps searching");
    }});

    // register access: status in lock, then a band override and back
    scenarios.push_back({"registers", [&](Result& r) {
        Bench b(p, 250e6);
        double t_lock = b.run_until(20e-6, locked);
        r.expect(t_lock > 0, "first lock");
        if (t_lock < 0) return;
        b.loop.run_until(t_lock + 0.5e-6);
        int band0 = b.loop.controls().band;
        int status = b.logic.read(kStatus);
        r.expect((status & 0x7) == 0x1, "STATUS reads lock, no lol, no err_noband");
        r.expect(b.logic.read(kBand) == band0, "BAND reads the band in use");
        r.expect(b.count() == kWindow, "COUNT reads the window");

        // override one band up: OVERRIDE, then CTRL two cycles later
        int target = band0 + 1;
        long at = static_cast<long>(b.loop.ref_rises.size()) + 2;
        b.loop.on_ref_rise = [&, at, target](Loop& l, long n) {
            if (n == at) l.logic()->write(kOverride, target);
            if (n == at + 2) l.logic()->write(kCtrl, 1);
        };
        double t_drop = b.run_until(b.loop.time() + 2e-6, [](const Loop& l) { return !l.controls().lock; });
        r.expect(t_drop > 0, "the override starts a new search");
        double t_over = b.run_until(b.loop.time() + 20e-6, locked);
        r.expect(t_over > 0, "lock on the override band");
        if (t_over < 0) return;
        b.loop.run_until(t_over + 0.5e-6);
        r.expect(b.loop.controls().band == target, "band output is the override");
        r.expect(b.logic.read(kBand) == target, "BAND reads the override");
        r.expect(b.logic.read(kCtrl) == 1 && b.logic.read(kOverride) == target, "CTRL and OVERRIDE read back");
        r.expect((b.logic.read(kStatus) & 0x7) == 0x1, "STATUS reads lock on the override");

        // override off: the search picks the first band again
        long off = static_cast<long>(b.loop.ref_rises.size()) + 2;
        b.loop.on_ref_rise = [off](Loop& l, long n) {
            if (n == off) l.logic()->write(kCtrl, 0);
        };
        b.run_until(b.loop.time() + 2e-6, [](const Loop& l) { return !l.controls().lock; });
        double t_back = b.run_until(b.loop.time() + 20e-6, locked);
        r.expect(t_back > 0 && b.loop.controls().band == band0, "searched band again with the override off");
        r.detail << "band " << band0 << ", override " << target << " locked at " << t_over * 1e6 << " us, back to band "
                 << b.loop.controls().band;
    }});

    // run every scenario; one that throws is a failed one
    int failed = 0;
    for (auto& [name, body] : scenarios) {
        std::cerr << "logic bench: running " << name << "\n";
        Result r;
        r.name = name;
        try {
            body(r);
        } catch (const std::exception& e) {
            r.pass = false;
            r.detail << " [error: " << e.what() << "]";
        }
        if (!r.pass) ++failed;
        std::cerr << "scenario " << name << ": " << (r.pass ? "pass" : "FAIL") << ": " << r.detail.str() << "\n";
    }
    std::cout << "scenarios_run = " << scenarios.size() << "\n";
    std::cout << "scenarios_failed = " << failed << "\n";
    return 0;
}
