// Noise spectra reader
#include "noise.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace model {

double NoiseSource::at(double freq) const {
    if (f.empty() || freq < f.front() || freq > f.back())
        throw std::runtime_error("noise spectrum does not cover " + std::to_string(freq) + " Hz");
    size_t k = 1;
    while (k + 1 < f.size() && f[k] < freq) ++k;
    if (s[k - 1] <= 0 || s[k] <= 0) return s[k - 1] + (s[k] - s[k - 1]) * (freq - f[k - 1]) / (f[k] - f[k - 1]);
    double w = std::log(freq / f[k - 1]) / std::log(f[k] / f[k - 1]);
    return s[k - 1] * std::pow(s[k] / s[k - 1], w);
}

std::vector<std::pair<std::string, NoiseSource>> read_noise(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<std::pair<std::string, NoiseSource>> sources;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto bad = [&](const std::string& why) {
            return std::runtime_error(path + ":" + std::to_string(number) + ": " + why);
        };
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string kind_word, name, fw, sw, extra;
        if (!(words >> kind_word >> name >> fw >> sw) || (words >> extra)) throw bad("expected KIND NAME F S");

        NoiseKind kind;
        if (kind_word == "phase") kind = NoiseKind::Phase;
        else if (kind_word == "fine") kind = NoiseKind::Fine;
        else if (kind_word == "coarse") kind = NoiseKind::Coarse;
        else if (kind_word == "vf") kind = NoiseKind::Vf;
        else if (kind_word == "ref") kind = NoiseKind::Ref;
        else throw bad("unknown kind '" + kind_word + "'");

        char* end = nullptr;
        double f = std::strtod(fw.c_str(), &end);
        if (end == fw.c_str() || *end != '\0' || !std::isfinite(f) || f <= 0) throw bad("bad frequency '" + fw + "'");
        double s = std::strtod(sw.c_str(), &end);
        if (end == sw.c_str() || *end != '\0' || !std::isfinite(s) || s < 0) throw bad("bad spectrum value '" + sw + "'");

        NoiseSource* source = nullptr;
        for (auto& [n, src] : sources)
            if (n == name) source = &src;
        if (!source) {
            sources.push_back({name, NoiseSource{kind, {}, {}}});
            source = &sources.back().second;
        }
        if (source->kind != kind) throw bad("'" + name + "' given two kinds");
        if (!source->f.empty() && f <= source->f.back()) throw bad("frequency of '" + name + "' does not rise");
        source->f.push_back(f);
        source->s.push_back(s);
    }
    if (sources.empty()) throw std::runtime_error(path + ": no noise source");
    return sources;
}

}  // namespace model
