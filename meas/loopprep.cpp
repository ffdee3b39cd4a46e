// loopprep: the presets of the loop bench, from simulations of the same call.
//   loopprep band TUNE FTARGET
//       TUNE holds rows "band vc f" from the oscillator bench (fine control at mid-rail; '#' lines
//       are comments, f = 0 where the ring did not oscillate); FTARGET is in the unit of its f.
//       Prints the band code's five bits (LSB first) and the coarse voltage that give FTARGET:
//       of the bands that reach it with vc in 0.2..0.5 V, the one whose vc lies nearest the middle
//       of that window (most coarse range left either way).
//   loopprep kick RUN VDD TAFTER KICK TREF
//       RUN is wrdata of v(refb) v(fdiv) ... from a run with the pumps held off and the reference
//       source's delay at 0. Prints the reference source's delay that puts a refb rising edge KICK
//       seconds ahead of the first fdiv rising edge after TAFTER, and the time at which to raise
//       pump_en: half a reference period before that refb edge.
#include "common.hpp"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

[[noreturn]] static void fail(const std::string &why) {
    std::fprintf(stderr, "loopprep: %s\n", why.c_str());
    std::exit(1);
}

// Rising crossings of vector `col` (0-based) of a wrdata file through `level`.
static std::vector<double> rising(const std::string &path, int col, double level) {
    dolmen::Waves w;
    try {
        w = dolmen::read_wrdata(path);
    } catch (const std::exception &e) {
        fail(e.what());
    }
    if ((int)w.signals() <= col) fail(path + " has too few columns");
    return dolmen::rising_edges(w.t, w.v[col], level);
}

static int band(const std::string &path, double target) {
    std::ifstream in(path);
    if (!in) fail("cannot read " + path);
    std::map<int, std::vector<std::pair<double, double>>> curve;  // band -> (vc, f)
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream row(line);
        int b; double vc, f;
        if (!(row >> b >> vc >> f)) fail("unparsed line in " + path + ": " + line);
        curve[b].push_back({vc, f});
    }
    if (curve.empty()) fail(path + " holds no tuning curve");
    int best = -1; double bestvc = 0, bestdist = 1e9;
    for (auto &[b, pts] : curve) {
        for (size_t i = 1; i < pts.size(); ++i) {
            auto [v0, f0] = pts[i - 1];
            auto [v1, f1] = pts[i];
            if ((f0 - target) * (f1 - target) > 0 || f0 == f1) continue;
            double vc = v0 + (target - f0) * (v1 - v0) / (f1 - f0);
            if (vc < 0.2 || vc > 0.5) continue;
            if (std::fabs(vc - 0.35) < bestdist) { best = b; bestvc = vc; bestdist = std::fabs(vc - 0.35); }
        }
    }
    if (best < 0) fail("no band reaches the target with vc in 0.2..0.5 V");
    for (int k = 0; k < 5; ++k) std::printf("%d ", (best >> k) & 1);
    std::printf("%.4f\n", bestvc);
    return 0;
}

static int kick(const std::string &path, double vdd, double after, double lead, double tref) {
    auto refb = rising(path, 0, vdd / 2), fdiv = rising(path, 1, vdd / 2);
    if (refb.empty()) fail("no refb edge in " + path);
    double tf = -1;
    for (double t : fdiv) if (t > after) { tf = t; break; }
    if (tf < 0) fail("no fdiv edge after the given time in " + path);
    // refb edges of this run sit at refb[0] + k tref; the source's delay moves them all.
    double want = tf - lead;
    double delay = std::fmod(want - refb[0], tref);
    if (delay < 0) delay += tref;
    double edge = refb[0] + delay + std::floor((want - refb[0] - delay) / tref + 0.5) * tref;
    std::printf("%.6e %.6e\n", delay, edge - tref / 2);
    return 0;
}

int main(int argc, char **argv) {
    std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "band" && argc == 4) return band(argv[2], std::atof(argv[3]));
    if (mode == "kick" && argc == 7)
        return kick(argv[2], std::atof(argv[3]), std::atof(argv[4]), std::atof(argv[5]), std::atof(argv[6]));
    fail("usage: loopprep band TUNE FTARGET | loopprep kick RUN VDD TAFTER KICK TREF");
}
