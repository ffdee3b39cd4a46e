// drift: a locked loop under a die temperature ramp
#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <stdexcept>

#include "cold.hpp"
#include "commands.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace model {

namespace {

constexpr double kHoldAfterFlag = 2e-6;
constexpr double kLongest = 40e-6;
constexpr double kAfterRamp = 5e-6;

// coarse control window of the search (the specification's oscillator range)
constexpr double kWindowLow = 0.2;
constexpr double kWindowHigh = 0.5;

}  // namespace

int run_drift(const Args& args) {
    const char* usage = "usage: dolmen_model drift PARAMS_FROM PARAMS_TO FREF_HZ --ramp-us T [--out FILE]";
    if (args.size() < 3) throw std::runtime_error(usage);

    // options
    std::map<std::string, std::string> opt;
    for (size_t k = 3; k < args.size(); k += 2) {
        const std::string& key = args[k];
        if (key != "--ramp-us" && key != "--out") throw std::runtime_error("unknown option '" + key + "'\n" + usage);
        if (k + 1 >= args.size()) throw std::runtime_error(key + " needs a value");
        if (opt.count(key)) throw std::runtime_error(key + " given twice");
        opt[key] = args[k + 1];
    }
    if (!opt.count("--ramp-us")) throw std::runtime_error(std::string("missing --ramp-us\n") + usage);
    double fref = number_arg(args[2], "FREF_HZ");
    double ramp = number_arg(opt["--ramp-us"], "--ramp-us") * 1e-6;
    if (fref <= 0) throw std::runtime_error("FREF_HZ must be positive");
    if (ramp <= 0) throw std::runtime_error("--ramp-us must be positive");

    std::cerr << "drift: reading " << args[0] << " and " << args[1] << "\n";
    Params from = read_params(args[0]);
    Params to = read_params(args[1]);
    if (from.vdd != to.vdd || from.ndiv != to.ndiv || from.corner != to.corner)
        throw std::runtime_error("the two parameter files differ in corner, vdd or ndiv");

    // cold start on the first tables, as cold does
    ColdStart cold(from, fref);
    Loop& loop = cold.loop;
    std::cerr << "drift: " << from.ndiv * fref / 1e9 << " GHz from power-up at " << from.temp << " C\n";
    double t = 0;
    while (!(loop.lock_rose >= 0 && t > loop.lock_rose + kHoldAfterFlag)) {
        if (t >= kLongest)
            throw std::runtime_error("no lock within " + std::to_string(kLongest * 1e6) + " us, so no ramp");
        t += 0.25e-6;
        loop.run_until(t);
    }
    const Controls locked = loop.controls();
    const double start = t, vc_start = loop.state()[kVc];
    std::cerr << "drift: locked in band " << locked.band << " at " << start * 1e6 << " us, vc " << vc_start << " V\n";

    // the ramp, then the coarse path's settling
    loop.ramp_to(to, start, ramp);
    for (int k = 1; k <= 10; ++k) {
        loop.run_until(start + k * ramp / 10);
        const Controls& c = loop.controls();
        std::cerr << "drift: " << from.temp + k * (to.temp - from.temp) / 10 << " C: band " << c.band << ", cal " << c.cal
                  << ", lock " << c.lock << ", vc " << loop.state()[kVc] << " V, vf " << loop.state()[kVf] << " V\n";
    }
    loop.run_until(start + ramp + kAfterRamp);

    // re-searches (cal rises), band and lock flag over every cycle from the ramp's start
    std::vector<double> err = phase_errors(loop);
    long first = std::lower_bound(loop.ref_rises.begin(), loop.ref_rises.end(), start) - loop.ref_rises.begin();
    if (first < 1 || first >= static_cast<long>(err.size())) throw std::runtime_error("no reference cycles around the ramp");
    long searches = 0;
    bool held = true, cal = locked.cal;
    for (size_t n = first; n < loop.samples.size(); ++n) {
        const Sample& s = loop.samples[n];
        if (s.cal && !cal) ++searches;
        cal = s.cal;
        held = held && s.lock && s.band == locked.band;
    }

    // worst error; a cycle with no fdiv rise within half a period counts as half a period
    double err_start = err[first - 1], err_peak = 0;
    bool slipped = false;
    for (size_t n = first; n < err.size(); ++n) {
        if (std::isnan(err[n])) slipped = true;
        else if (std::fabs(err[n]) > std::fabs(err_peak)) err_peak = err[n];
    }
    double err_max = std::fabs(err_peak);
    if (slipped) {
        err_max = std::max(err_max, 0.5 / fref);
        std::cerr << "drift: a cycle slipped, so the error reached at least half a reference period\n";
    }

    // coarse window left at the end
    double vc_end = loop.state()[kVc];
    double margin = std::min(vc_end - kWindowLow, kWindowHigh - vc_end);

    if (opt.count("--out")) {
        std::ofstream out(opt["--out"]);
        if (!out) throw std::runtime_error("cannot write " + opt["--out"]);
        out << "# t_s temp_c err_ps vf_v vc_v band lock (model: dolmen_model drift)\n" << std::setprecision(10);
        for (size_t n = first; n < err.size(); ++n) {
            const Sample& s = loop.samples[n];
            double w = std::clamp((s.t - start) / ramp, 0.0, 1.0);
            out << s.t << " " << from.temp + w * (to.temp - from.temp) << " " << err[n] * 1e12 << " " << s.vf << " "
                << s.vc << " " << s.band << " " << s.lock << "\n";
        }
        if (!out) throw std::runtime_error("write failed on " + opt["--out"]);
        std::cerr << "drift: wrote " << opt["--out"] << "\n";
    }

    std::cout << "temp_from_c = " << from.temp << "\n";
    std::cout << "temp_to_c = " << to.temp << "\n";
    std::cout << "band = " << locked.band << "\n";
    std::cout << "band_end = " << loop.controls().band << "\n";
    std::cout << "vc_start_v = " << vc_start << "\n";
    std::cout << "vc_end_v = " << vc_end << "\n";
    std::cout << "vf_end_v = " << loop.state()[kVf] << "\n";
    std::cout << "err_start_ps = " << err_start * 1e12 << "\n";
    std::cout << "err_peak_ps = " << err_peak * 1e12 << "\n";
    std::cout << "err_max_ps = " << err_max * 1e12 << "\n";
    std::cout << "lock_held = " << (held && !slipped ? 1 : 0) << "\n";
    std::cout << "searches = " << searches << "\n";
    std::cout << "vc_margin_v = " << margin << "\n";
    return 0;
}

}  // namespace model
