// cold: start from reset with the logic acting, until lock
#include <cmath>
#include <iostream>
#include <stdexcept>

#include "commands.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace model {

namespace {

constexpr double kLockError = 20e-12;
constexpr double kHoldAfterFlag = 2e-6;
constexpr double kLongest = 40e-6;

}  // namespace

int run_cold(const Args& args) {
    if (args.size() != 2) throw std::runtime_error("usage: dolmen_model cold PARAMS FREF_HZ");
    double fref = number_arg(args[1], "FREF_HZ");
    if (fref <= 0) throw std::runtime_error("FREF_HZ must be positive");
    std::cerr << "cold: reading " << args[0] << "\n";
    Params p = read_params(args[0]);

    // power-up: every node at 0 V, a valid reference from t = 0, reset released at once
    Logic logic;
    logic.reset(true);
    logic.reset(false);
    Loop loop(p, &logic);
    loop.reference.period = 1 / fref;
    loop.reference.first = 1 / fref;
    loop.up_ready = p.pump_startup;

    // run until the flag has held a while
    std::cerr << "cold: " << p.ndiv * fref / 1e9 << " GHz from power-up\n";
    double t = 0;
    int last_band = -1;
    bool last_cal = true, last_pump = false, last_lock = false;
    while (t < kLongest) {
        t += 0.25e-6;
        loop.run_until(t);
        const Controls& c = loop.controls();
        if (c.band != last_band || c.cal != last_cal || c.pump_en != last_pump || c.lock != last_lock) {
            std::cerr << "cold: " << t * 1e6 << " us: band " << c.band << ", cal " << c.cal << ", pump_en "
                      << c.pump_en << ", lock " << c.lock << ", vc " << loop.state()[3] << " V\n";
            last_band = c.band;
            last_cal = c.cal;
            last_pump = c.pump_en;
            last_lock = c.lock;
        }
        if (loop.lock_rose >= 0 && t > loop.lock_rose + kHoldAfterFlag) break;
    }

    // phase lock: the error stays within 20 ps from this cycle to the end
    std::vector<double> err = phase_errors(loop);
    long last_bad = -1;
    for (long n = 0; n < static_cast<long>(err.size()); ++n) {
        bool good = loop.samples[n].pump_en && !std::isnan(err[n]) && std::fabs(err[n]) <= kLockError;
        if (!good) last_bad = n;
    }
    long cycles = static_cast<long>(err.size());
    const Controls& c = loop.controls();
    std::cout << "band = " << c.band << "\n";
    if (c.err_noband) std::cerr << "cold: err_noband is set\n";
    if (last_bad >= cycles - 1) {
        std::cerr << "cold: the phase error is not within 20 ps at the end of " << t * 1e6 << " us\n";
        return 1;
    }
    double lock_s = loop.ref_rises[last_bad + 1];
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
