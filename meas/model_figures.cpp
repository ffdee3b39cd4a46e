// Model bench figures
// Usage: model_figures {cold|ac|drift} FREF_HZ FILE [{cold|ac|drift} FREF_HZ FILE ...]
// Each FILE is one dolmen_model run's stdout. drift_lock_held is 1 only if every drift run
// held. A missing run, figure or number fails.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

[[noreturn]] void fail(const std::string& why) {
    std::fprintf(stderr, "model_figures: %s\n", why.c_str());
    std::exit(1);
}

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::map<std::string, double> out;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string name, eq, value, rest;
        if (!(ls >> name >> eq >> value) || eq != "=" || (ls >> rest)) continue;
        char* end = nullptr;
        double x = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(x)) fail(path + ": " + name + " is not a finite number: " + value);
        out[name] = x;
    }
    return out;
}

double need(const std::map<std::string, double>& f, const std::string& name, const std::string& path) {
    auto it = f.find(name);
    if (it == f.end()) fail(path + ": no " + name);
    return it->second;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 4 || (argc - 1) % 3 != 0) fail("usage: model_figures {cold|ac|drift} FREF_HZ FILE ...");
    struct Cold { int mhz; double lock_us, band; };
    struct Ac { int mhz; double bw, pm; };
    struct Drift { int mhz; double held, searches, err, margin; };
    std::vector<Cold> cold;
    std::vector<Ac> ac;
    std::vector<Drift> drift;
    for (int a = 1; a < argc; a += 3) {
        std::string kind = argv[a], path = argv[a + 2];
        double fref = std::atof(argv[a + 1]);
        if (!(fref > 1e6)) fail("bad reference frequency " + std::string(argv[a + 1]));
        int mhz = static_cast<int>(std::lround(fref * 1e-6));
        auto f = read_figures(path);
        if (kind == "cold") {
            cold.push_back({mhz, need(f, "lock_us", path), need(f, "band", path)});
        } else if (kind == "ac") {
            ac.push_back({mhz, need(f, "bw_mhz", path), need(f, "pm_deg", path)});
        } else if (kind == "drift") {
            double held = need(f, "lock_held", path), searches = need(f, "searches", path);
            if (held != 0 && held != 1) fail(path + ": lock_held must be 0 or 1");
            if (searches < 0 || searches != std::floor(searches)) fail(path + ": searches must be a count");
            drift.push_back({mhz, held, searches, need(f, "err_max_ps", path), need(f, "vc_margin_v", path)});
        } else {
            fail("unknown run kind " + kind);
        }
    }
    if (cold.empty() || ac.empty()) fail("need at least one cold and one ac run");

    // worst over the references
    double lock = cold[0].lock_us, bw_min = ac[0].bw, bw_max = ac[0].bw, pm_min = ac[0].pm;
    for (auto& c : cold) lock = std::fmax(lock, c.lock_us);
    for (auto& r : ac) {
        bw_min = std::fmin(bw_min, r.bw);
        bw_max = std::fmax(bw_max, r.bw);
        pm_min = std::fmin(pm_min, r.pm);
    }
    std::printf("lock_us = %.4g\n", lock);
    std::printf("bw_min_mhz = %.4g\n", bw_min);
    std::printf("bw_max_mhz = %.4g\n", bw_max);
    std::printf("pm_min_deg = %.4g\n", pm_min);

    // each reference
    for (auto& c : cold) {
        std::printf("lock_us_%d = %.4g\n", c.mhz, c.lock_us);
        std::printf("band_%d = %.0f\n", c.mhz, c.band);
    }
    for (auto& r : ac) {
        std::printf("bw_%d_mhz = %.4g\n", r.mhz, r.bw);
        std::printf("pm_%d_deg = %.4g\n", r.mhz, r.pm);
    }

    // temperature ramp: worst over the references, then each
    if (drift.empty()) return 0;
    double held = 1, searches = 0, err = drift[0].err, margin = drift[0].margin;
    for (auto& d : drift) {
        held = std::fmin(held, d.held);
        searches += d.searches;
        err = std::fmax(err, d.err);
        margin = std::fmin(margin, d.margin);
    }
    std::printf("drift_lock_held = %.0f\n", held);
    std::printf("drift_searches = %.0f\n", searches);
    std::printf("drift_err_max_ps = %.4g\n", err);
    std::printf("drift_vc_margin_v = %.4g\n", margin);
    for (auto& d : drift) {
        std::printf("drift_err_%d_ps = %.4g\n", d.mhz, d.err);
        std::printf("drift_vc_margin_%d_v = %.4g\n", d.mhz, d.margin);
    }
    return 0;
}
