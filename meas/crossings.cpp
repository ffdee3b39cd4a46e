// Crossings table
// Usage: crossings HOLDS RUNS > docs/crossings.md
// HOLDS: one held figure a line, "block bench figure low high held-to text", low and high a
// number, '-' for no bound, or CASE.FIGURE*K (a figure of the same bench at another case).
// A figure is a name, name#k (its k-th line, for names a bench prints more than once) or a/b.
// RUNS: cases.txt (name corner temp vdd rfac cfac), commit.txt, changed.txt, started.txt,
// ended.txt, and CASE/BENCH/{status,figures.txt} for each run made. A figures.txt line without
// '=' is text and is skipped; a held figure whose value is not a number fails its cell.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

struct Case { std::string name, corner, temp, vdd, rfac, cfac; };

struct Hold { std::string block, bench, figure, low, high, text; };

struct Run {
    bool made = false;
    int status = -1;
    std::map<std::string, double> figures;
};

struct Cell { std::string text; bool miss = false; bool failed = false; };

static void fail(const std::string& message) {
    std::fprintf(stderr, "ERROR: crossings: %s\n", message.c_str());
    std::exit(1);
}

static std::vector<std::string> read_lines(const std::string& path, bool must) {
    std::ifstream in(path);
    if (!in) {
        if (must) fail("cannot open " + path);
        return {};
    }
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) lines.push_back(line);
    return lines;
}

static std::string first_line(const std::string& path) {
    auto lines = read_lines(path, true);
    if (lines.empty() || lines[0].empty()) fail(path + " is empty");
    return lines[0];
}

static bool to_number(const std::string& text, double& x) {
    char* end = nullptr;
    x = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && std::isfinite(x);
}

// Read figures.txt: "name = number [anything]". Every line is also stored as name#k (its k-th
// line); the plain name stands while every line of that name gives the same value (ngspice lists
// its measures twice).
static std::map<std::string, double> read_figures(const std::string& path) {
    std::map<std::string, double> figures;
    std::map<std::string, int> seen;
    std::set<std::string> ambiguous;
    int lineno = 0;
    for (const auto& line : read_lines(path, true)) {
        ++lineno;
        auto eq = line.find('=');
        if (eq == std::string::npos) continue;   // a bench's text line (osc: its check points)
        std::istringstream name_part(line.substr(0, eq)), value_part(line.substr(eq + 1));
        std::string name, value;
        name_part >> name;
        value_part >> value;
        double x;
        if (name.empty()) fail(path + ":" + std::to_string(lineno) + ": no name: " + line);
        if (!to_number(value, x)) x = NAN;   // held, it fails its cell (ring_latch echoes "4u")
        int k = ++seen[name];
        figures[name + "#" + std::to_string(k)] = x;
        if (k == 1) figures[name] = x;
        else if (!ambiguous.count(name) && figures[name] != x) {
            figures.erase(name);   // repeated with another value: only name#k is kept
            ambiguous.insert(name);
        }
    }
    return figures;
}

// Value of a figure (name, name#k or a/b) in one run; false when it is not there.
static bool figure_value(const Run& run, const std::string& figure, double& x) {
    auto slash = figure.find('/');
    if (slash != std::string::npos) {
        double a, b;
        if (!figure_value(run, figure.substr(0, slash), a)) return false;
        if (!figure_value(run, figure.substr(slash + 1), b) || b == 0) return false;
        x = a / b;
        return true;
    }
    auto it = run.figures.find(figure);
    if (it == run.figures.end()) return false;
    x = it->second;
    return true;
}

static std::string format(double x) {
    char buffer[32];
    if (x != 0 && (std::fabs(x) >= 1e5 || std::fabs(x) < 1e-3)) std::snprintf(buffer, sizeof buffer, "%.3g", x);
    else std::snprintf(buffer, sizeof buffer, "%.4g", x);
    return buffer;
}

int main(int argc, char** argv) {
    if (argc != 3) fail("usage: crossings HOLDS RUNS");
    std::string runs_dir = argv[2];

    // cases
    std::vector<Case> cases;
    for (const auto& line : read_lines(runs_dir + "/cases.txt", true)) {
        if (line.empty()) continue;
        std::istringstream in(line);
        Case c;
        if (!(in >> c.name >> c.corner >> c.temp >> c.vdd >> c.rfac >> c.cfac)) fail("cases.txt: garbled: " + line);
        cases.push_back(c);
    }
    if (cases.empty()) fail("cases.txt holds no case");
    std::map<std::string, const Case*> case_by_name;
    for (const auto& c : cases) case_by_name[c.name] = &c;

    // held figures
    std::vector<Hold> holds;
    int lineno = 0;
    for (const auto& line : read_lines(argv[1], true)) {
        ++lineno;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream in(line);
        Hold h;
        if (!(in >> h.block >> h.bench >> h.figure >> h.low >> h.high)) fail(std::string(argv[1]) + ":" + std::to_string(lineno) + ": garbled");
        std::getline(in >> std::ws, h.text);
        if (h.text.empty()) fail(std::string(argv[1]) + ":" + std::to_string(lineno) + ": no held-to text");
        holds.push_back(h);
    }
    if (holds.empty()) fail("no held figure");

    // runs
    std::map<std::string, Run> runs;   // key CASE/BENCH
    std::vector<std::string> benches;
    for (const auto& h : holds)
        if (std::find(benches.begin(), benches.end(), h.bench) == benches.end()) benches.push_back(h.bench);
    for (const auto& c : cases)
        for (const auto& b : benches) {
            std::string dir = runs_dir + "/" + c.name + "/" + b;
            Run run;
            auto status = read_lines(dir + "/status", false);
            if (!status.empty()) {
                run.made = true;
                double s;
                if (!to_number(status[0], s)) fail(dir + "/status: garbled");
                run.status = int(s);
                if (run.status == 0) run.figures = read_figures(dir + "/figures.txt");
            } else if (!read_lines(dir + "/figures.txt", false).empty()) {
                fail(dir + ": figures without a status");
            }
            runs[c.name + "/" + b] = run;
        }

    // limit LOW or HIGH at one case
    auto bound = [&](const Hold& h, const std::string& text, const Case& c, double& x, std::string& shown) -> int {
        if (text == "-") return 0;
        if (to_number(text, x)) { shown = text; return 1; }
        auto dot = text.find('.'), star = text.find('*');
        double k;
        if (dot == std::string::npos || star == std::string::npos || star < dot || !to_number(text.substr(star + 1), k))
            fail("limit not understood: " + text);
        std::string other = text.substr(0, dot), figure = text.substr(dot + 1, star - dot - 1);
        if (!case_by_name.count(other)) fail("limit names no case: " + text);
        double base;
        const Run& run = runs[other + "/" + h.bench];
        if (run.status != 0 || !figure_value(run, figure, base) || std::isnan(base)) {
            shown = text;
            return -1;   // its base is missing: the check cannot run
        }
        x = base * k;
        shown = format(x);
        (void)c;
        return 1;
    };

    // judge every cell
    struct Miss { std::string key, bench, figure, case_name, value, limit, text; };
    std::vector<Miss> misses, failures;
    std::map<std::string, size_t> first_hold;
    for (size_t i = holds.size(); i-- > 0;) first_hold[holds[i].bench] = i;
    std::map<std::string, Cell> cells;   // key hold index/case
    for (size_t i = 0; i < holds.size(); ++i) {
        const Hold& h = holds[i];
        for (const auto& c : cases) {
            const Run& run = runs[c.name + "/" + h.bench];
            Cell cell;
            std::string limit;
            if (!run.made) {
                cell.text = "not run";
            } else if (run.status != 0) {
                cell.text = run.status == 255 ? "did not finish" : "run failed (exit " + std::to_string(run.status) + ")";
                cell.failed = true;
            } else {
                double x, low, high;
                std::string low_shown, high_shown;
                if (!figure_value(run, h.figure, x)) {
                    cell.text = "no figure";
                    cell.failed = true;
                } else if (std::isnan(x)) {
                    cell.text = "not a number";
                    cell.failed = true;
                } else {
                    int has_low = bound(h, h.low, c, low, low_shown);
                    int has_high = bound(h, h.high, c, high, high_shown);
                    cell.text = format(x);
                    if (has_low < 0 || has_high < 0) {
                        cell.text += " (limit's base missing)";
                        cell.failed = true;
                    } else if ((has_low > 0 && x < low) || (has_high > 0 && x > high)) {
                        cell.text += " (miss)";
                        cell.miss = true;
                    }
                    limit = has_low > 0 && has_high > 0 ? low_shown + " to " + high_shown
                          : has_low > 0 ? ">= " + low_shown : has_high > 0 ? "<= " + high_shown : "";
                }
            }
            // a failed run is listed once, under its first held figure
            bool listed = cell.failed && run.made && run.status != 0 && first_hold[h.bench] != i;
            if ((cell.miss || cell.failed) && !listed) {
                // a case named after its corner is that corner's own point, not a crossing
                std::string key = c.name == c.corner ? "-" : "crossing_" + h.block + "_" + c.name;
                Miss m{key, h.bench, h.figure, c.name, cell.text, limit, h.text};
                (cell.miss ? misses : failures).push_back(m);
            }
            cells[std::to_string(i) + "/" + c.name] = cell;
        }
    }

    // header
    std::string commit = first_line(runs_dir + "/commit.txt");
    auto changed = read_lines(runs_dir + "/changed.txt", true);
    auto started = read_lines(runs_dir + "/started.txt", false);
    auto ended = read_lines(runs_dir + "/ended.txt", false);
    std::printf("# Block benches at the crossings\n\n");
    std::printf("Generated by benches/crossings.sh (`make crossings`) with build/bin/crossings (meas/crossings.cpp)\n");
    std::printf("from the run folders under build/crossings and the held figures of benches/crossings.txt.\n");
    std::printf("Do not edit it by hand: run `make crossings` again.\n\n");
    std::printf("Every figure is from the schematic: the block benches of benches/blocks and the oscillator\n");
    std::printf("bench, run by `make crossings` on commit %s", commit.c_str());
    if (!started.empty()) std::printf(", started %s", started[0].c_str());
    if (!ended.empty()) std::printf(" and ended %s", ended[0].c_str());
    else std::printf(" (no end recorded: the call did not finish)");
    std::printf(".\n");
    bool any_change = false;
    for (const auto& line : changed) any_change = any_change || !line.empty();
    if (any_change) {
        std::printf("The runs were made with these files changed from that commit:");
        for (const auto& line : changed) if (!line.empty()) std::printf(" `%s`", line.c_str());
        std::printf(".\n");
    }
    std::printf("Wire load is 1 at every case. A figure marked (miss) is outside the limit it is held to;\n");
    std::printf("\"run failed\", \"did not finish\", \"no figure\" and \"not a number\" are failures, never passes; a run that\n");
    std::printf("failed is listed once among the failures, under its bench's first figure.\n\n");

    // cases
    std::printf("## Cases\n\n| case | process | temperature (C) | vdd (V) | rfac | cfac |\n|---|---|---|---|---|---|\n");
    for (const auto& c : cases)
        std::printf("| %s | %s | %s | %s | %s | %s |\n", c.name.c_str(), c.corner.c_str(), c.temp.c_str(),
                    c.vdd == "-" ? "corner's" : c.vdd.c_str(), c.rfac == "-" ? "corner's" : c.rfac.c_str(),
                    c.cfac == "-" ? "corner's" : c.cfac.c_str());
    std::printf("\n");

    // one table a bench
    for (const auto& b : benches) {
        std::printf("## %s\n\n| figure | held to |", b.c_str());
        for (const auto& c : cases) std::printf(" %s |", c.name.c_str());
        std::printf("\n|---|---|");
        for (size_t k = 0; k < cases.size(); ++k) std::printf("---|");
        std::printf("\n");
        for (size_t i = 0; i < holds.size(); ++i) {
            const Hold& h = holds[i];
            if (h.bench != b) continue;
            std::printf("| %s | %s |", h.figure.c_str(), h.text.c_str());
            for (const auto& c : cases) std::printf(" %s |", cells[std::to_string(i) + "/" + c.name].text.c_str());
            std::printf("\n");
        }
        std::printf("\n");
    }

    // lists
    auto list = [](const char* title, const std::vector<Miss>& items) {
        std::printf("## %s\n\n", title);
        if (items.empty()) { std::printf("None.\n\n"); return; }
        std::printf("| key | bench | figure | case | value | limit | held to |\n|---|---|---|---|---|---|---|\n");
        for (const auto& m : items)
            std::printf("| %s | %s | %s | %s | %s | %s | %s |\n", m.key.c_str(), m.bench.c_str(), m.figure.c_str(),
                        m.case_name.c_str(), m.value.c_str(), m.limit.empty() ? "-" : m.limit.c_str(), m.text.c_str());
        std::printf("\n");
    };
    list("Misses", misses);
    list("Failures", failures);
    return 0;
}
