// cold: start from reset with the logic acting, until lock
#include <cmath>
#include <iostream>
#include <stdexcept>

#include "cold.hpp"
#include "commands.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "settle.hpp"

namespace model {

namespace {

constexpr double kLockError = 20e-12;
constexpr double kHoldAfterFlag = 2e-6;
constexpr double kLongest = 40e-6;

// reset pulse before the loop reads the outputs
Logic& released(Logic& logic) {
    logic.reset(true);
    logic.reset(false);
    return logic;
}

}  // namespace

ColdStart::ColdStart(const Params& p, double fref) : loop(p, &released(logic)) {
    loop.reference.period = 1 / fref;
    loop.reference.first = 1 / fref;
    loop.up_ready = p.pump_startup;
    loop.band_start = {p.band_start_t, p.band_start_ratio, p.ring_exponent};
}

int run_cold(const Args& args) {
    if (args.size() != 2) throw std::runtime_error("usage: dolmen_model cold PARAMS FREF_HZ");
    double fref = number_arg(args[1], "FREF_HZ");
    if (fref <= 0) throw std::runtime_error("FREF_HZ must be positive");
    std::cerr << "cold: reading " << args[0] << "\n";
    Params p = read_params(args[0]);

    ColdStart cold(p, fref);
    Loop& loop = cold.loop;
    Logic& logic = cold.logic;

    // run until the flag has held a while
    std::cerr << "cold: " << p.ndiv * fref / 1e9 << " GHz from power-up\n";
    double t = 0;
    Controls shown;
    shown.band = -1;
    while (t < kLongest) {
        t += 0.25e-6;
        loop.run_until(t);
        const Controls& now = loop.controls();
        if (now.band != shown.band || now.cal != shown.cal || now.pump_en != shown.pump_en || now.lock != shown.lock) {
            std::cerr << "cold: " << t * 1e6 << " us: band " << now.band << ", cal " << now.cal << ", pump_en "
                      << now.pump_en << ", lock " << now.lock << ", vc " << loop.state()[kVc] << " V\n";
            shown = now;
        }
        if (loop.lock_rose >= 0 && t > loop.lock_rose + kHoldAfterFlag) break;
    }

    // phase lock: the error stays within 20 ps from this cycle to the end
    std::vector<double> err = phase_errors(loop);
    std::vector<bool> enabled;
    for (size_t n = 0; n < err.size(); ++n) enabled.push_back(loop.samples[n].pump_en);
    long from = settled_from(err, enabled, kLockError);

    // last window's count from the COUNT registers
    const Controls& c = loop.controls();
    int count = logic.read(0x4) | (logic.read(0x5) & 0x3) << 8;
    std::cout << "band = " << c.band << "\n";
    std::cout << "count = " << count << "\n";
    if (c.err_noband) std::cerr << "cold: err_noband is set\n";
    if (from < 0) {
        std::cerr << "cold: the phase error is not within 20 ps at the end of " << t * 1e6 << " us\n";
        return 1;
    }
    double lock_s = loop.ref_rises[from];
    std::cout << "lock_us = " << lock_s * 1e6 << "\n";
    if (loop.lock_rose < 0) {
        std::cerr << "cold: the lock flag did not rise within " << kLongest * 1e6 << " us\n";
        return 1;
    }
    std::cout << "lock_flag_us = " << loop.lock_rose * 1e6 << "\n";
    if (loop.lock_rose < lock_s) std::cerr << "cold: the lock flag rose before the phase error settled\n";
    return 0;
}

}  // namespace model
