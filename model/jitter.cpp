// rj: random jitter estimate from the noise benches' spectra
#include "jitter.hpp"

#include <cmath>
#include <complex>
#include <fstream>
#include <iostream>
#include <stdexcept>

#include "commands.hpp"
#include "filter.hpp"
#include "operating.hpp"
#include "osc.hpp"
#include "params.hpp"
#include "pump.hpp"

namespace model {

double output_phase_noise(const NoiseSource& source, const LoopGain& g, double f) {
    double w = 2 * M_PI * f;
    std::complex<double> s(0, w);
    std::complex<double> ls = g.sampled(w);
    double vco = std::norm(1.0 / (1.0 + ls));  // oscillator-side sources are high-passed
    double fout = g.ndiv / g.tref;
    switch (source.kind) {
        case NoiseKind::Phase:
            return source.at(f) * vco;
        case NoiseKind::Fine:
            return source.at(f) * std::norm(2 * M_PI * g.kf * zf(g.fine, s) / s) * vco;
        case NoiseKind::Coarse:
            return source.at(f) * std::norm(2 * M_PI * g.kc / (s * s * g.cc)) * vco;
        case NoiseKind::Vf:
            return source.at(f) * std::norm(2 * M_PI * g.kf / s) * vco;
        case NoiseKind::Ref:  // an edge time is the same time at the output, low-passed
            return source.at(f) * std::pow(2 * M_PI * fout, 2) * std::norm(ls / (1.0 + ls));
    }
    throw std::logic_error("unknown noise kind");
}

double rms_jitter(const NoiseSource& source, const LoopGain& g, double f1, double f2, double fout) {
    const int steps = 400;
    double sum = 0, prev_f = f1, prev = output_phase_noise(source, g, f1);
    for (int k = 1; k <= steps; ++k) {
        double f = f1 * std::pow(f2 / f1, double(k) / steps);
        double y = output_phase_noise(source, g, f);
        sum += 0.5 * (y + prev) * (f - prev_f);
        prev_f = f, prev = y;
    }
    return std::sqrt(sum) / (2 * M_PI * fout);
}

int run_rj(const Args& args) {
    const char* usage = "usage: dolmen_model rj PARAMS NOISE FREF_HZ [TABLE [F1_HZ F2_HZ]]";
    if (args.size() != 3 && args.size() != 4 && args.size() != 6) throw std::runtime_error(usage);
    double fref = number_arg(args[2], "FREF_HZ");
    double f1 = 1e6, f2 = 100e6;  // the specification's band
    if (args.size() == 6) f1 = number_arg(args[4], "F1_HZ"), f2 = number_arg(args[5], "F2_HZ");
    if (!(f1 > 0 && f2 > f1)) throw std::runtime_error("the band must rise from above 0 Hz");
    std::cerr << "rj: reading " << args[0] << " and " << args[1] << "\n";
    Params p = read_params(args[0]);
    auto sources = read_noise(args[1]);
    Oscillator osc(p);

    // the loop at the searched operating point, as ac
    OperatingPoint op = operating_point(p, osc, fref);
    LoopGain g = loop_gain(p, osc, op);
    double fout = p.ndiv * fref;
    std::cerr << "rj: " << fout / 1e9 << " GHz in band " << op.band << ", " << sources.size() << " sources\n";

    // each source over the band, then their root sum of squares
    double total = 0;
    for (auto& [name, source] : sources) {
        double rj = rms_jitter(source, g, f1, f2, fout);
        std::cout << "rj_" << name << "_ps = " << rj * 1e12 << "\n";
        total += rj * rj;
    }
    std::cout << "rj_ps = " << std::sqrt(total) * 1e12 << "\n";

    // phase noise by source, dBc/Hz, for the plot
    if (args.size() >= 4) {
        std::ofstream out(args[3]);
        if (!out) throw std::runtime_error("cannot write " + args[3]);
        // a header of plain names (gnuplot's columnhead); every column is L = S/2 in dBc/Hz
        out << "f_hz";
        for (auto& [name, source] : sources) out << " " << name;
        out << " total\n";
        for (int k = 0; k <= 80; ++k) {
            double f = f1 * std::pow(f2 / f1, k / 80.0), sum = 0;
            out << f;
            for (auto& [name, source] : sources) {
                double y = output_phase_noise(source, g, f);
                sum += y;
                out << " " << 10 * std::log10(y / 2);
            }
            out << " " << 10 * std::log10(sum / 2) << "\n";
        }
    }
    return 0;
}

}  // namespace model
