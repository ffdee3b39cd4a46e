// Flow figures from the flow's reports
// Usage: flow_report CORNERS FINISH SDC DRC ROUTE_LOG
// The stock final report's worst setup slack must agree with the worst of the per-corner
// report (flow/corners.tcl), and the router's markers must number as many as the route log's
// last count. The SDC gives the clock periods and derates that the final report timed.
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::runtime_error fail(const std::string &path, size_t line, const std::string &what) {
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

std::vector<std::string> read_lines(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

bool blank(const std::string &s) { return s.find_first_not_of(" \t") == std::string::npos; }

bool to_number(const std::string &s, double &v) {
    char *end = nullptr;
    v = std::strtod(s.c_str(), &end);
    return end != s.c_str() && *end == '\0' && std::isfinite(v);
}

// corner slacks
struct Corners {
    double ns_per_unit = 0;
    std::map<std::string, std::array<double, 2>> worst;   // corner: setup, hold, in the report's unit
    std::map<std::string, std::array<bool, 2>> seen;
};

Corners read_corners(const std::string &path) {
    const auto lines = read_lines(path);
    Corners c;
    static const std::regex unit_re(R"(time unit 1(ps|ns|fs))");
    std::smatch m;
    if (lines.empty() || !std::regex_match(lines[0], m, unit_re))
        throw fail(path, 1, "no time unit line (want 'time unit 1ps')");
    c.ns_per_unit = m[1] == "ps" ? 1e-3 : m[1] == "ns" ? 1.0 : 1e-6;

    static const std::regex head_re(R"(corner (\S+) (setup|hold))");
    static const std::regex group_re(R"(Group\s+Slack)");
    static const std::regex rule_re(R"(-+)");
    static const std::regex row_re(R"((\S.*\S|\S)\s+(\S+))");
    size_t i = 1;
    while (i < lines.size()) {
        if (blank(lines[i])) { ++i; continue; }
        if (!std::regex_match(lines[i], m, head_re)) throw fail(path, i + 1, "not a corner heading: " + lines[i]);
        const std::string corner = m[1];
        const int check = m[2] == "setup" ? 0 : 1;
        if (c.seen[corner][check]) throw fail(path, i + 1, "corner " + corner + " given twice");
        ++i;
        if (i >= lines.size() || !std::regex_match(lines[i], group_re)) throw fail(path, i + 1, "no group table");
        ++i;
        if (i >= lines.size() || !std::regex_match(lines[i], rule_re)) throw fail(path, i + 1, "no rule under the table's heading");
        ++i;
        double worst = INFINITY;
        size_t rows = 0;
        for (; i < lines.size() && !blank(lines[i]); ++i) {
            double v;
            if (!std::regex_match(lines[i], m, row_re) || !to_number(m[2], v))
                throw fail(path, i + 1, "not a group and its slack: " + lines[i]);
            worst = std::min(worst, v);
            ++rows;
        }
        if (rows == 0) throw fail(path, i, "corner " + corner + ": an empty table");
        c.seen[corner][check] = true;
        if (c.worst.find(corner) == c.worst.end()) c.worst[corner] = {INFINITY, INFINITY};
        c.worst[corner][check] = worst;
    }
    if (c.seen.size() < 2) throw std::runtime_error(path + ": fewer than two corners");
    for (const auto &[corner, s] : c.seen)
        for (int check = 0; check < 2; ++check)
            if (!s[check])
                throw std::runtime_error(path + ": corner " + corner + " has no " + (check ? "hold" : "setup") + " table");
    return c;
}

// stock final report, worst setup slack
double read_finish(const std::string &path) {
    const auto lines = read_lines(path);
    static const std::regex value_re(R"(worst slack max (\S+))");
    std::smatch m;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (lines[i] != "finish report_worst_slack") continue;
        for (size_t j = i + 1; j < lines.size() && j < i + 4; ++j)
            if (std::regex_match(lines[j], m, value_re)) {
                double v;
                if (!to_number(m[1], v)) throw fail(path, j + 1, "not a slack: " + lines[j]);
                return v;
            }
        throw fail(path, i + 1, "no worst slack under the section");
    }
    throw std::runtime_error(path + ": no section 'finish report_worst_slack'");
}

// SDC periods and derates
struct Sdc {
    double period = 0;   // longest, in the SDC's unit
    double derate_pct = INFINITY;
};

std::vector<std::string> words(const std::string &s) {
    std::istringstream in(s);
    std::vector<std::string> w;
    std::string t;
    while (in >> t) w.push_back(t);
    return w;
}

Sdc read_sdc(const std::string &path) {
    const auto raw = read_lines(path);
    // join continued lines
    std::vector<std::pair<size_t, std::string>> cmds;
    std::string cur;
    size_t start = 0;
    for (size_t i = 0; i < raw.size(); ++i) {
        std::string l = raw[i];
        if (cur.empty()) start = i + 1;
        const bool more = !l.empty() && l.back() == '\\';
        if (more) l.pop_back();
        cur += l + " ";
        if (!more) { cmds.push_back({start, cur}); cur.clear(); }
    }
    if (!cur.empty()) throw fail(path, start, "a command continues past the end");

    Sdc s;
    size_t clocks = 0;
    // coverage: early/late x cell/net x clock/data
    bool covered[2][2][2] = {};
    for (const auto &[line, cmd] : cmds) {
        const auto w = words(cmd);
        if (w.empty() || w[0][0] == '#') continue;
        if (w[0] == "create_clock") {
            double p = -1;
            for (size_t k = 1; k + 1 < w.size(); ++k)
                if (w[k] == "-period" && !to_number(w[k + 1], p)) throw fail(path, line, "not a period: " + w[k + 1]);
            if (!(p > 0)) throw fail(path, line, "a clock without a period");
            s.period = std::max(s.period, p);
            ++clocks;
        } else if (w[0] == "set_timing_derate") {
            bool early = false, late = false, cell = false, net = false, check = false, clock = false, data = false;
            double v = NAN;
            size_t k = 1;
            for (; k < w.size() && w[k][0] == '-'; ++k) {
                const auto &f = w[k];
                if (f == "-early") early = true;
                else if (f == "-late") late = true;
                else if (f == "-cell_delay") cell = true;
                else if (f == "-net_delay") net = true;
                else if (f == "-cell_check") check = true;
                else if (f == "-clock") clock = true;
                else if (f == "-data") data = true;
                else if (f == "-rise" || f == "-fall") throw fail(path, line, "a derate of one edge only");
                else throw fail(path, line, "unknown derate option " + f);
            }
            if (k >= w.size() || !to_number(w[k], v) || v <= 0) throw fail(path, line, "no derate value");
            if (early == late) throw fail(path, line, "a derate must be early or late");
            if (check) continue;   // timing checks, not delays
            if (!cell && !net) cell = net = true;
            if (!clock && !data) clock = data = true;
            const double pct = early ? (1 - v) * 100 : (v - 1) * 100;
            s.derate_pct = std::min(s.derate_pct, pct);
            for (int c = 0; c < 2; ++c)
                for (int p = 0; p < 2; ++p)
                    if ((c ? net : cell) && (p ? data : clock)) covered[late][c][p] = true;
        }
    }
    if (clocks == 0) throw std::runtime_error(path + ": no clock");
    for (int e = 0; e < 2; ++e)
        for (int c = 0; c < 2; ++c)
            for (int p = 0; p < 2; ++p)
                if (!covered[e][c][p])
                    throw std::runtime_error(path + ": no " + (e ? "late" : "early") + " derate on " +
                                             (c ? "net" : "cell") + " delays of " + (p ? "data" : "clock") + " paths");
    return s;
}

// router markers and the route log's last count
size_t read_drc(const std::string &path) {
    const auto lines = read_lines(path);
    static const std::regex detail_re(R"(\t(srcs|bbox).*)");
    size_t markers = 0;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (lines[i].rfind("violation type:", 0) == 0) ++markers;
        else if (blank(lines[i])) continue;
        else if (markers == 0 || !std::regex_match(lines[i], detail_re))
            throw fail(path, i + 1, "not a marker line: " + lines[i]);
    }
    return markers;
}

long read_route_log(const std::string &path) {
    const auto lines = read_lines(path);
    static const std::regex count_re(R"(\[INFO DRT-0199\]\s+Number of violations = (\d+)\.)");
    std::smatch m;
    long last = -1;
    for (const auto &l : lines)
        if (std::regex_search(l, m, count_re)) last = std::stol(m[1]);
    if (last < 0) throw std::runtime_error(path + ": no 'Number of violations' line");
    return last;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        if (argc != 6) throw std::runtime_error("usage: flow_report CORNERS FINISH SDC DRC ROUTE_LOG");
        const Corners c = read_corners(argv[1]);
        const double finish = read_finish(argv[2]);
        const Sdc sdc = read_sdc(argv[3]);
        const size_t markers = read_drc(argv[4]);
        const long logged = read_route_log(argv[5]);

        double setup = INFINITY, hold = INFINITY;
        for (const auto &[corner, w] : c.worst) {
            setup = std::min(setup, w[0]);
            hold = std::min(hold, w[1]);
        }
        // both reports print two decimals
        if (std::fabs(finish - setup) > 0.011)
            throw std::runtime_error("the final report's worst setup slack " + std::to_string(finish) +
                                     " differs from the corners' " + std::to_string(setup));
        if (static_cast<long>(markers) != logged)
            throw std::runtime_error(std::string(argv[4]) + " holds " + std::to_string(markers) +
                                     " markers, the route log counts " + std::to_string(logged));

        std::printf("setup_slack_ns = %.6f\n", setup * c.ns_per_unit);
        std::printf("hold_slack_ns = %.6f\n", hold * c.ns_per_unit);
        std::printf("route_violations = %zu\n", markers);
        std::printf("derate_pct = %.3f\n", sdc.derate_pct);
        std::printf("period_ns = %.6f\n", sdc.period * c.ns_per_unit);
        return 0;
    } catch (const std::exception &e) {
        std::cerr << "flow_report: " << e.what() << "\n";
        return 1;
    }
}
