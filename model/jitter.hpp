// Random jitter from the sources' spectra through the sampled loop
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "noise.hpp"
#include "sampled.hpp"

namespace model {

// output phase noise (rad2/Hz at the oscillator) of one source at offset f, closed loop Ls
double output_phase_noise(const NoiseSource& source, const LoopGain& g, double f);

// rms jitter in s at fout from output phase noise integrated over [f1, f2] (trapezoids, log grid)
double rms_jitter(const NoiseSource& source, const LoopGain& g, double f1, double f2, double fout);

}  // namespace model
