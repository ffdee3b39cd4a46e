// Shared by the measurement programs: reading an ngspice wrdata file and finding edges.
// wrdata writes, for each vector, a (time, value) pair of columns on every row:
//   t v1 t v2 t v3 ...
// A header row (set wr_vecnames) is skipped; blank rows are skipped. Any other non-numeric row,
// a row of odd or changing width, or time going backwards is an error: nothing is guessed.
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace dolmen {

struct Waves {
    std::vector<double> t;                   // time of each row (the first column)
    std::vector<std::vector<double>> v;      // v[k][row]: the k-th vector
    size_t signals() const { return v.size(); }
};

inline Waves read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    Waves w;
    std::string line;
    size_t ncol = 0, lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream ss(line);
        std::vector<double> row;
        std::string tok;
        bool numeric = true;
        while (ss >> tok) {
            char* end = nullptr;
            double x = std::strtod(tok.c_str(), &end);
            if (end == tok.c_str() || *end != '\0') { numeric = false; break; }
            row.push_back(x);
        }
        if (row.empty() && numeric) continue;                    // blank row
        if (!numeric) {
            if (w.t.empty() && lineno == 1) continue;            // vector names
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": not a number");
        }
        if (row.size() % 2 != 0)
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": odd column count");
        if (ncol == 0) {
            ncol = row.size();
            w.v.assign(ncol / 2, {});
        } else if (row.size() != ncol) {
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": column count changes");
        }
        if (!w.t.empty() && row[0] < w.t.back())
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": time goes backwards");
        w.t.push_back(row[0]);
        for (size_t k = 0; k < ncol / 2; ++k) w.v[k].push_back(row[2 * k + 1]);
    }
    if (w.t.empty()) throw std::runtime_error(path + ": no data");
    return w;
}

// Times at which x crosses level going up, by linear interpolation between rows.
inline std::vector<double> rising_edges(const std::vector<double>& t, const std::vector<double>& x,
                                        double level) {
    std::vector<double> e;
    for (size_t i = 1; i < x.size(); ++i)
        if (x[i - 1] < level && x[i] >= level) {
            double f = (level - x[i - 1]) / (x[i] - x[i - 1]);
            e.push_back(t[i - 1] + f * (t[i] - t[i - 1]));
        }
    return e;
}

// Mean of x over [a, b) by the trapezoidal rule on the simulator's own (uneven) time points.
inline double mean_over(const std::vector<double>& t, const std::vector<double>& x, double a, double b) {
    double area = 0, span = 0;
    size_t i = std::lower_bound(t.begin(), t.end(), a) - t.begin();
    for (i = std::max<size_t>(i, 1); i < t.size() && t[i - 1] < b; ++i) {
        double t0 = std::max(t[i - 1], a), t1 = std::min(t[i], b);
        if (t1 <= t0) continue;
        double dt = t[i] - t[i - 1];
        auto at = [&](double tt) { return dt > 0 ? x[i - 1] + (x[i] - x[i - 1]) * (tt - t[i - 1]) / dt : x[i]; };
        area += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
        span += t1 - t0;
    }
    if (span <= 0) throw std::runtime_error("mean over an empty interval");
    return area / span;
}

}  // namespace dolmen
