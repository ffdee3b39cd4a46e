// sj: supply jitter for a tone on vdd
#include "supply.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "commands.hpp"
#include "filter.hpp"
#include "operating.hpp"
#include "osc.hpp"

namespace model {

std::complex<double> Rejection::at(double freq) const {
    if (f.size() < 2 || freq < f.front() * (1 - 1e-9) || freq > f.back() * (1 + 1e-9))
        throw std::runtime_error("rejection table does not cover " + std::to_string(freq) + " Hz");
    size_t k = 1;
    while (k + 1 < f.size() && f[k] < freq) ++k;
    double w = std::log(freq / f[k - 1]) / std::log(f[k] / f[k - 1]);
    double m = mag[k - 1] > 0 && mag[k] > 0 ? mag[k - 1] * std::pow(mag[k] / mag[k - 1], w)
                                            : mag[k - 1] + (mag[k] - mag[k - 1]) * w;
    double d = deg[k - 1] + (deg[k] - deg[k - 1]) * w;
    return std::polar(m, d * M_PI / 180);
}

Rejection read_rejection(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    Rejection r;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto bad = [&](const std::string& why) {
            return std::runtime_error(path + ":" + std::to_string(number) + ": " + why);
        };
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string text[3], extra;
        if (!(words >> text[0] >> text[1] >> text[2]) || (words >> extra)) throw bad("expected F MAG DEG");
        double x[3];
        for (int k = 0; k < 3; ++k) {
            char* end = nullptr;
            x[k] = std::strtod(text[k].c_str(), &end);
            if (end == text[k].c_str() || *end != '\0' || !std::isfinite(x[k])) throw bad("not a number: '" + text[k] + "'");
        }
        if (x[0] <= 0 || x[1] < 0) throw bad("frequency and magnitude must not be negative");
        if (!r.f.empty() && x[0] <= r.f.back()) throw bad("frequency does not rise");
        r.f.push_back(x[0]);
        r.mag.push_back(x[1]);
        r.deg.push_back(x[2]);
    }
    if (r.f.size() < 2) throw std::runtime_error(path + ": fewer than two points");
    return r;
}

std::complex<double> vq_path(const FineFilter& f, double w) {
    std::complex<double> s(0, w);

    // pump node: R4 from vq, R5, C1 and the R3-C3 section
    std::complex<double> y_section = 1.0 / (f.r3 + 1.0 / (s * f.c3));
    std::complex<double> y_in = 1.0 / f.r4 + 1.0 / f.r5 + s * f.c1 + y_section;

    // vq: Rq from vdd into Cq, loaded by R4 into the pump node
    std::complex<double> vq = (1.0 / f.rq) / (1.0 / f.rq + s * f.cq + 1.0 / f.r4 - 1.0 / (f.r4 * f.r4 * y_in));
    std::complex<double> vin = vq / (f.r4 * y_in);
    return vin / (1.0 + s * f.r3 * f.c3);
}

double supply_jitter_pp(const LoopGain& g, std::complex<double> rejection, double f, double vpp, double fout) {
    double w = 2 * M_PI * f;
    std::complex<double> s(0, w);

    // frequency disturbance per volt, as df/f: the oscillator's own and Kf through vq
    std::complex<double> dfrac = rejection + g.kf * vq_path(g.fine, w) / fout;

    // edge time = phase / (2 pi fout), high-passed by the loop
    std::complex<double> t = dfrac / (s * (1.0 + g.sampled(w)));
    return vpp * std::abs(t);
}

// a tone's figure name: MHz to three digits with m for the point (0m126, 12m6, 100m)
std::string tone_name(double tone) {
    char text[16];
    double mhz = tone / 1e6;
    int decimals = mhz < 1 ? 3 : mhz < 10 ? 2 : mhz < 100 ? 1 : 0;
    std::snprintf(text, sizeof text, "%.*f", decimals, mhz);
    std::string name = text;
    auto dot = name.find('.');
    if (dot == std::string::npos) return name + "m";
    name[dot] = 'm';
    return name;
}

int run_sj(const Args& args) {
    if (args.size() != 3) throw std::runtime_error("usage: dolmen_model sj PARAMS REJECTION FREF_HZ");
    double fref = number_arg(args[2], "FREF_HZ");
    std::cerr << "sj: reading " << args[0] << " and " << args[1] << "\n";
    Params p = read_params(args[0]);
    Rejection rej = read_rejection(args[1]);
    Oscillator osc(p);

    // the loop at the searched operating point, as ac
    OperatingPoint op = operating_point(p, osc, fref);
    LoopGain g = loop_gain(p, osc, op);
    double fout = p.ndiv * fref;
    std::cerr << "sj: " << fout / 1e9 << " GHz in band " << op.band << ", 10 mV pp on vdd\n";

    // ten tones a decade from 0.1 to 100 MHz, then the worst
    const double vpp = 10e-3;
    double worst = 0, worst_f = 0;
    for (int k = 0; k <= 30; ++k) {
        double tone = 0.1e6 * std::pow(10.0, k / 10.0);
        double pp = supply_jitter_pp(g, rej.at(tone), tone, vpp, fout);
        std::cout << "sj_" << tone_name(tone) << "_pp_ps = " << pp * 1e12 << "\n";
        if (pp > worst) worst = pp, worst_f = tone;
    }
    double vq = std::abs(g.kf * vq_path(g.fine, 2 * M_PI * worst_f) / fout);
    std::cout << "sj_sweep_rej_per_v = " << std::abs(rej.at(worst_f)) << "\n";
    std::cout << "sj_sweep_vq_per_v = " << vq << "\n";
    std::cout << "sj_sweep_pp_ps = " << worst * 1e12 << "\n";
    std::cout << "sj_sweep_worst_mhz = " << worst_f / 1e6 << "\n";
    return 0;
}

}  // namespace model
