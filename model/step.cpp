// step: phase-kick and frequency-step responses of the closed loop
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <stdexcept>

#include "closed.hpp"
#include "commands.hpp"
#include "loop.hpp"
#include "osc.hpp"
#include "params.hpp"
#include "settle.hpp"

namespace model {

int run_step(const Args& args) {
    const char* usage =
        "usage: dolmen_model step PARAMS --fref F --band B --vc V --vf V [--kick-ps K] [--foff-hz D] --cycles N --out FILE";
    if (args.empty()) throw std::runtime_error(usage);

    // options
    std::map<std::string, std::string> opt;
    for (size_t k = 1; k < args.size(); k += 2) {
        const std::string& key = args[k];
        static const char* known[] = {"--fref", "--band", "--vc", "--vf", "--kick-ps", "--foff-hz", "--cycles", "--out"};
        bool ok = false;
        for (const char* name : known) ok = ok || key == name;
        if (!ok) throw std::runtime_error("unknown option '" + key + "'\n" + usage);
        if (k + 1 >= args.size()) throw std::runtime_error(key + " needs a value");
        if (opt.count(key)) throw std::runtime_error(key + " given twice");
        opt[key] = args[k + 1];
    }
    for (const char* needed : {"--fref", "--band", "--vc", "--vf", "--cycles", "--out"})
        if (!opt.count(needed)) throw std::runtime_error(std::string("missing ") + needed + "\n" + usage);

    double fref = number_arg(opt["--fref"], "--fref");
    double band_value = number_arg(opt["--band"], "--band");
    double vc = number_arg(opt["--vc"], "--vc");
    double vf = number_arg(opt["--vf"], "--vf");
    double kick = opt.count("--kick-ps") ? number_arg(opt["--kick-ps"], "--kick-ps") * 1e-12 : 0;
    double foff = opt.count("--foff-hz") ? number_arg(opt["--foff-hz"], "--foff-hz") : 0;
    double cycles_value = number_arg(opt["--cycles"], "--cycles");
    if (band_value != std::floor(band_value) || band_value < 0 || band_value > 31)
        throw std::runtime_error("--band must be an integer 0 to 31");
    if (cycles_value != std::floor(cycles_value) || cycles_value < 1)
        throw std::runtime_error("--cycles must be a positive integer");
    if (fref <= 0) throw std::runtime_error("--fref must be positive");
    if (std::fabs(kick) >= 0.5 / fref) throw std::runtime_error("--kick-ps must be within half a reference period");
    int band = static_cast<int>(band_value);
    long cycles = static_cast<long>(cycles_value);

    // the loop starts in lock, so the start-up records may be absent (the loop bench's file)
    std::cerr << "step: reading " << args[0] << "\n";
    Params p = read_params(args[0], false);
    Oscillator osc(p);
    if (band >= osc.bands()) throw std::runtime_error("--band beyond the table's bands");
    if (vc < 0 || vc > p.vdd || vf < 0 || vf > p.vdd) throw std::runtime_error("--vc and --vf must lie in 0 to vdd");

    // closed loop from the given state
    Loop loop(p, nullptr);
    loop.foff = foff;
    start_closed(loop, p, osc, fref, band, vc, vf, kick);
    std::cerr << "step: " << cycles << " cycles at " << fref / 1e6 << " MHz, band " << band << ", kick "
              << kick * 1e12 << " ps, frequency step " << foff / 1e6 << " MHz\n";
    loop.run_until(loop.reference.first + (cycles - 0.5) * loop.reference.period);

    std::vector<double> err = phase_errors(loop);
    if (static_cast<long>(err.size()) < cycles) throw std::runtime_error("fewer reference cycles than asked");

    // one row per reference cycle
    std::ofstream out(opt["--out"]);
    if (!out) throw std::runtime_error("cannot write " + opt["--out"]);
    out << "# t_s err_ps vf_v vc_v (model: dolmen_model step)\n" << std::setprecision(10);
    double vf_excursion = 0;
    for (long n = 0; n < cycles; ++n) {
        const Sample& s = loop.samples[n];
        if (std::isnan(err[n])) throw std::runtime_error("cycle " + std::to_string(n) + ": no fdiv rise within half a period (cycle slip)");
        out << s.t << " " << err[n] * 1e12 << " " << s.vf << " " << s.vc << "\n";
        if (std::fabs(s.vf - vf) > std::fabs(vf_excursion)) vf_excursion = s.vf - vf;
    }
    if (!out) throw std::runtime_error("write failed on " + opt["--out"]);
    std::cerr << "step: wrote " << opt["--out"] << "\n";

    std::cout << "err_first_ps = " << err[0] * 1e12 << "\n";
    err.resize(cycles);
    std::cout << "err_peak_ps = " << peak(err) * 1e12 << "\n";
    std::cout << "err_last_ps = " << err[cycles - 1] * 1e12 << "\n";
    std::cout << "vf_excursion_mv = " << vf_excursion * 1e3 << "\n";
    std::cout << "vc_last_v = " << loop.samples[cycles - 1].vc << "\n";
    return 0;
}

}  // namespace model
