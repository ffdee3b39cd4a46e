// Noise spectra of the loop's sources
#pragma once
#include <map>
#include <string>
#include <vector>

namespace model {

// How a source enters the loop, and the unit of its one-sided spectrum
enum class NoiseKind {
    Phase,   // oscillator phase, free running (rad2/Hz)
    Fine,    // current into the fine filter's pump node (A2/Hz)
    Coarse,  // current into the coarse capacitor (A2/Hz)
    Vf,      // open-loop voltage on the fine control (V2/Hz)
    Ref,     // time of the reference edge (s2/Hz)
};

struct NoiseSource {
    NoiseKind kind;
    std::vector<double> f, s;  // rising f

    // log-log between points; throws outside the points' range
    double at(double freq) const;
};

// Sources by name, in the order they first appear. File: "KIND NAME F S" a line (kinds phase,
// fine, coarse, vf, ref), '#' comments. Throws naming the file and line on a bad line, a name
// given two kinds, a frequency that does not rise, a negative or non-finite value, or no source.
std::vector<std::pair<std::string, NoiseSource>> read_noise(const std::string& path);

}  // namespace model
