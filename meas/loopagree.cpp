// Loop model against the transistors
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr size_t kMinCycles = 10;
constexpr double kPeriodTolerance = 0.01;

[[noreturn]] void fail(const std::string& msg) {
    std::cerr << "Error: loopagree: " << msg << "\n";
    std::exit(1);
}

struct Cycles {
    std::vector<double> t, err;   // reference edge (s), phase error (ps)
};

// header line, then rows "t err vf vc" (err in ps)
Cycles read_cycles(const std::string& path, const std::string& header, double unit) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    Cycles c;
    std::string line;
    size_t lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        const std::string where = path + ":" + std::to_string(lineno) + ": ";

        // check the header
        if (lineno == 1) {
            if (line.compare(0, header.size(), header) != 0)
                fail(where + "header is not '" + header + " ...'");
            continue;
        }

        // read t err vf vc
        std::istringstream row(line);
        std::string field;
        std::vector<double> x;
        while (row >> field) {
            char* end = nullptr;
            double v = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(v))
                fail(where + "not a number: '" + field + "'");
            x.push_back(v);
        }
        if (x.size() != 4) fail(where + std::to_string(x.size()) + " fields; need t err vf vc");
        if (!c.t.empty() && !(x[0] * unit > c.t.back())) fail(where + "time does not increase");
        c.t.push_back(x[0] * unit);
        c.err.push_back(x[1]);
    }
    if (lineno == 0) fail(path + ": empty");
    return c;
}

double median_period(const Cycles& c, size_t n) {
    std::vector<double> d;
    for (size_t k = 1; k < n; ++k) d.push_back(c.t[k] - c.t[k - 1]);
    std::nth_element(d.begin(), d.begin() + d.size() / 2, d.end());
    return d[d.size() / 2];
}

void figure(const char* name, double x) { std::printf("%s = %.6g\n", name, x); }

}  // namespace

int main(int argc, char** argv) {
    // per-cycle files of loopmeas and the model
    if (argc != 3) fail("usage: loopagree SPICE_CYCLES MODEL_CYCLES");
    const Cycles spice = read_cycles(argv[1], "# t_ns phase_err_ps", 1e-9);
    const Cycles model = read_cycles(argv[2], "# t_s err_ps", 1.0);

    // common cycles, 0 being each file's first row
    const size_t n = std::min(spice.err.size(), model.err.size());
    if (n < kMinCycles)
        fail(std::to_string(n) + " common cycles; need at least " + std::to_string(kMinCycles));

    // Refuse runs at different references, because their cycles do not line up.
    const double tspice = median_period(spice, n), tmodel = median_period(model, n);
    if (std::fabs(tmodel / tspice - 1) > kPeriodTolerance)
        fail("reference periods differ: " + std::to_string(tspice * 1e9) + " ns in " + argv[1] + ", " +
             std::to_string(tmodel * 1e9) + " ns in " + argv[2]);

    // agreement: largest |err_model - err_spice| in % of the largest |err_spice|
    double peak = 0, diff = 0;
    size_t worst = 0;
    for (size_t k = 0; k < n; ++k) {
        peak = std::max(peak, std::fabs(spice.err[k]));
        const double d = std::fabs(model.err[k] - spice.err[k]);
        if (d > diff) {
            diff = d;
            worst = k;
        }
    }
    if (peak == 0) fail(std::string(argv[1]) + ": the response's peak is zero");

    figure("agree_pct", 100 * diff / peak);
    figure("diff_ps", diff);
    figure("peak_ps", peak);
    figure("worst_cycle", static_cast<double>(worst));
    figure("cycles", static_cast<double>(n));
    return 0;
}
