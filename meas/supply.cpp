// Supply tone jitter and spur
// Usage: supply FILE VDD FROM SPAN FTONE FREF [AMP_V]
// The rising edges of clk0 (FILE's first vector) in [FROM, FROM + SPAN) are fitted by least
// squares with a line and sinusoids at FTONE and FREF. The tone's amplitude A gives 2 A peak to
// peak. The reference sideband gives the phase deviation 2 pi f0 A_ref and the spur
// 20 log10(deviation / 2) dBc. SPAN must hold whole periods of both. With AMP_V, the amplitude
// of the supply tone, the frequency tone 2 pi FTONE A / AMP_V is printed as df/f per volt.
#include "common.hpp"

#include <cstdio>

static double number(const char *s) {
    char *end = nullptr;
    double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || !std::isfinite(v)) throw std::runtime_error(std::string("not a number: ") + s);
    return v;
}

// least squares by elimination with partial pivots
static std::vector<double> least_squares(const std::vector<std::vector<double>> &x, const std::vector<double> &y) {
    const size_t m = x[0].size();
    std::vector<std::vector<double>> a(m, std::vector<double>(m + 1, 0));
    for (size_t r = 0; r < x.size(); ++r)
        for (size_t i = 0; i < m; ++i) {
            for (size_t j = 0; j < m; ++j) a[i][j] += x[r][i] * x[r][j];
            a[i][m] += x[r][i] * y[r];
        }
    for (size_t c = 0; c < m; ++c) {
        size_t p = c;
        for (size_t i = c + 1; i < m; ++i) if (std::fabs(a[i][c]) > std::fabs(a[p][c])) p = i;
        std::swap(a[c], a[p]);
        if (std::fabs(a[c][c]) < 1e-300) throw std::runtime_error("singular fit");
        for (size_t i = 0; i < m; ++i) {
            if (i == c) continue;
            const double f = a[i][c] / a[c][c];
            for (size_t j = c; j <= m; ++j) a[i][j] -= f * a[c][j];
        }
    }
    std::vector<double> b(m);
    for (size_t i = 0; i < m; ++i) b[i] = a[i][m] / a[i][i];
    return b;
}

static bool whole(double span, double f) {
    double n = span * f;
    return n >= 1 && std::fabs(n - std::round(n)) < 1e-3;
}

int main(int argc, char **argv) {
    try {
        if (argc != 7 && argc != 8) throw std::runtime_error("usage: supply FILE VDD FROM SPAN FTONE FREF [AMP_V]");
        const double vdd = number(argv[2]), from = number(argv[3]), span = number(argv[4]);
        const double ftone = number(argv[5]), fref = number(argv[6]);
        const double amp = argc == 8 ? number(argv[7]) : 0;
        if (argc == 8 && !(amp > 0)) throw std::runtime_error("AMP_V must be above 0");
        if (!whole(span, ftone) || !whole(span, fref))
            throw std::runtime_error("the span holds no whole number of tone and reference periods");
        auto w = dolmen::read_wrdata(argv[1]);
        if (w.t.back() < from + span) throw std::runtime_error(std::string(argv[1]) + " ends before the span does");

        // edges in the span
        std::vector<double> t;
        for (double x : dolmen::rising_edges(w.t, w.v[0], vdd / 2))
            if (x >= from && x < from + span) t.push_back(x);
        if (t.size() < 16) throw std::runtime_error("fewer than 16 clk0 edges in the span");

        // line and both tones together (ns): t_k = t0 + T k + tone + reference sideband
        std::vector<std::vector<double>> x;
        std::vector<double> y;
        for (size_t k = 0; k < t.size(); ++k) {
            const double u = t[k] - from;
            x.push_back({1, double(k), std::cos(2 * M_PI * ftone * u), std::sin(2 * M_PI * ftone * u),
                         std::cos(2 * M_PI * fref * u), std::sin(2 * M_PI * fref * u)});
            y.push_back(u * 1e9);
        }
        const auto b = least_squares(x, y);
        const double period = b[1] * 1e-9;
        const double a_tone = std::hypot(b[2], b[3]) * 1e-9, a_ref = std::hypot(b[4], b[5]) * 1e-9;
        std::vector<double> e(t.size());
        double worst = 0;
        for (size_t k = 0; k < t.size(); ++k) {
            e[k] = t[k] - from - (b[0] + b[1] * k) * 1e-9;
            worst = std::max(worst, std::fabs(e[k]));
        }
        if (worst > period / 4) throw std::runtime_error("an edge lies a quarter period off the line (cycle slip)");

        const double f0 = 1 / period;
        const double dev = 2 * M_PI * f0 * a_ref;
        std::printf("edges = %zu\nf_out_ghz = %.6f\n", t.size(), f0 / 1e9);
        std::printf("sj_pp_ps = %.4f\n", 2 * a_tone * 1e12);
        std::printf("spur_dbc = %.2f\n", 20 * std::log10(std::max(dev / 2, 1e-12)));
        if (amp > 0) std::printf("tone_df_f_per_v = %.6g\n", 2 * M_PI * ftone * a_tone / amp);
        std::printf("error_pp_ps = %.4f\n",
                    (*std::max_element(e.begin(), e.end()) - *std::min_element(e.begin(), e.end())) * 1e12);
        return 0;
    } catch (const std::exception &x) {
        std::fprintf(stderr, "supply: %s\n", x.what());
        return 1;
    }
}
