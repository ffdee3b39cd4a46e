// Doubled-wire report
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

struct Log {
    std::string path;
    std::vector<std::string> lines;
};

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

Log read_log(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path.string());
    Log log{path.string(), {}};
    for (std::string line; std::getline(in, line);) log.lines.push_back(line);
    if (log.lines.empty()) throw std::runtime_error(path.string() + " is empty");
    return log;
}

double number(const std::string& text, const std::string& where) {
    const std::string t = trim(text);
    char* end = nullptr;
    const double x = std::strtod(t.c_str(), &end);
    if (t.empty() || end == t.c_str() || *end != '\0' || !std::isfinite(x))
        throw std::runtime_error(where + ": not a number: '" + t + "'");
    return x;
}

// the one `name = number` line of a log
double figure(const Log& log, const std::string& name) {
    std::optional<double> value;
    for (size_t i = 0; i < log.lines.size(); ++i) {
        const std::string line = trim(log.lines[i]);
        if (line.compare(0, name.size(), name) != 0) continue;
        const std::string rest = trim(line.substr(name.size()));
        if (rest.empty() || rest[0] != '=') continue;
        const std::string where = log.path + ":" + std::to_string(i + 1);
        if (value) throw std::runtime_error(where + ": " + name + " is given twice");
        value = number(rest.substr(1), where);
    }
    if (!value) throw std::runtime_error(log.path + ": no " + name);
    return *value;
}

// `.param NAME=value` from a run's header
double header_param(const fs::path& folder, const std::string& name) {
    const Log header = read_log(folder / "header.spice");
    const std::regex line("^\\.param\\s+" + name + "\\s*=\\s*(\\S+)\\s*$", std::regex::icase);
    std::smatch match;
    for (size_t i = 0; i < header.lines.size(); ++i)
        if (std::regex_match(header.lines[i], match, line))
            return number(match[1], header.path + ":" + std::to_string(i + 1));
    throw std::runtime_error(header.path + ": no .param " + name);
}

// open a run's log, its header checked for the wire
Log open_run(const fs::path& folder, const std::string& log_name, int wire) {
    const double found = header_param(folder, "wire");
    if (found != wire) {
        char text[160];
        std::snprintf(text, sizeof text, ": wire %g, expected %d", found, wire);
        throw std::runtime_error((folder / "header.spice").string() + text);
    }
    return read_log(folder / log_name);
}

// one figure at one wire, with its point
struct Value {
    double x = 0;
    std::string at;
};

struct Row {
    std::string name;
    std::optional<double> low, high;  // the limit
    std::string limit;
    int digits;
    Value wire1, wire2;
    std::string run;
};

std::string fixed(double x, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, x);
    std::string s = text;
    if (s.find_first_not_of("-0.") == std::string::npos && s[0] == '-') s.erase(0, 1);
    return s;
}

std::string signed_fixed(double x, int digits) {
    std::string s = fixed(x, digits);
    return s[0] == '-' ? s : "+" + s;
}

double margin(const Row& row, double x) {
    double m = INFINITY;
    if (row.low) m = std::min(m, x - *row.low);
    if (row.high) m = std::min(m, *row.high - x);
    return m;
}

std::string cell(const Value& v, int digits) {
    return v.at.empty() ? fixed(v.x, digits) : fixed(v.x, digits) + " (" + v.at + ")";
}

// osc bench points, six (corner, temperature) pairs a wire
struct Point {
    std::string name;
    Log log;
};

std::string point_label(std::string name) {
    const std::string temp = "_temp_";
    const auto at = name.find(temp);
    return at == std::string::npos ? name : name.substr(0, at) + " " + name.substr(at + temp.size()) + " C";
}

std::map<int, std::vector<Point>> osc_points(const fs::path& run) {
    const fs::path folder = run / "spec" / "osc";
    if (!fs::is_directory(folder)) throw std::runtime_error("no folder " + folder.string());
    std::map<int, std::set<std::string>> names;
    for (const auto& entry : fs::directory_iterator(folder)) {
        if (!entry.is_directory()) continue;
        std::string name = entry.path().filename().string();
        const std::string two = "_wire_2";
        if (name.size() > two.size() && name.compare(name.size() - two.size(), two.size(), two) == 0)
            names[2].insert(name.substr(0, name.size() - two.size()));
        else if (name.find("_wire_") != std::string::npos)
            throw std::runtime_error(folder.string() + ": a point at a wire other than 1 and 2: " + name);
        else
            names[1].insert(name);
    }
    for (const char* corner : {"tt", "ss", "ff"})
        for (const char* temp : {"-40", "125"})
            for (int wire : {1, 2}) {
                const std::string name = std::string(corner) + "_temp_" + temp;
                if (!names[wire].count(name))
                    throw std::runtime_error(folder.string() + ": no point " + name + (wire == 2 ? "_wire_2" : ""));
            }
    if (names[1] != names[2]) throw std::runtime_error(folder.string() + ": the points at wire 1 and wire 2 differ");

    std::map<int, std::vector<Point>> points;
    for (int wire : {1, 2})
        for (const auto& name : names[wire]) {
            const fs::path path = folder / (wire == 2 ? name + "_wire_2" : name);
            points[wire].push_back({name, open_run(path, "command.log", wire)});
        }
    return points;
}

// lowest or highest over points; a tie keeps the first
Value pick(const std::vector<Point>& points, const std::string& name, bool lowest) {
    Value best;
    for (size_t i = 0; i < points.size(); ++i) {
        const double x = figure(points[i].log, name);
        if (i == 0 || (lowest ? x < best.x : x > best.x)) best = {x, point_label(points[i].name)};
    }
    return best;
}

// worst of tap_duty, one set a bench current
struct TapDuty {
    double quad_max = 0, duty_min = 0, duty_max = 0, f_low = 0, f_high = 0;
    int currents = 0;
};

TapDuty tap_duty(const Log& log) {
    const std::regex label("^\\s*f_ghz_([0-9]+)\\s*=.*");
    std::set<int> labels;
    std::smatch match;
    for (const auto& line : log.lines)
        if (std::regex_match(line, match, label)) labels.insert(std::stoi(match[1]));
    if (labels.empty()) throw std::runtime_error(log.path + ": no f_ghz_1");
    if (*labels.begin() != 1 || *labels.rbegin() != static_cast<int>(labels.size()))
        throw std::runtime_error(log.path + ": the bench currents are not numbered 1 to " +
                                 std::to_string(*labels.rbegin()));
    TapDuty t;
    for (int k : labels) {
        const std::string s = "_" + std::to_string(k);
        const double f = figure(log, "f_ghz" + s), q = figure(log, "quad_err_deg" + s);
        const double dlow = figure(log, "duty_min_pct" + s), dhigh = figure(log, "duty_max_pct" + s);
        if (k == 1) t = {q, dlow, dhigh, f, f, 0};
        t.quad_max = std::max(t.quad_max, q);
        t.duty_min = std::min(t.duty_min, dlow);
        t.duty_max = std::max(t.duty_max, dhigh);
        t.f_low = std::min(t.f_low, f);
        t.f_high = std::max(t.f_high, f);
    }
    t.currents = static_cast<int>(labels.size());
    return t;
}

// power at the supply bench's 16 x 250 MHz
constexpr double supply_bench_ghz = 4.0;

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: wire_report RUN HAND (a signoff run folder and the hand runs of make report-2xwire)\n");
        return 2;
    }
    const fs::path run = argv[1], hand = argv[2];
    const fs::path spec = run / "spec";
    try {
        std::vector<Row> rows;

        // osc bench, worst of six points a wire
        std::cerr << "wire_report: osc bench points in " << (spec / "osc").string() << "\n";
        auto points = osc_points(run);
        const std::string osc_run = "osc bench, fewest or worst of six points";
        for (const auto& [ghz, name] : std::vector<std::pair<std::string, std::string>>{
                 {"3.6", "bands_3g6"}, {"4.0", "bands_4g0"}, {"4.4", "bands_4g4"}})
            rows.push_back({"Bands reaching " + ghz + " GHz", 2.0, std::nullopt, ">= 2", 0,
                            pick(points[1], name, true), pick(points[2], name, true), osc_run});
        rows.push_back({"Kc/Kf, lowest", 7.0, 14.0, "7 to 14", 3, pick(points[1], "gain_ratio", true),
                        pick(points[2], "gain_ratio", true), osc_run});
        rows.push_back({"Kc/Kf, highest", 7.0, 14.0, "7 to 14", 3, pick(points[1], "gain_ratio", false),
                        pick(points[2], "gain_ratio", false), osc_run});
        rows.push_back({"Kf, lowest (MHz/V)", std::nullopt, std::nullopt, "", 1,
                        pick(points[1], "kf_mhz_per_v", true), pick(points[2], "kf_mhz_per_v", true), osc_run});
        rows.push_back({"Kf, highest (MHz/V)", std::nullopt, std::nullopt, "", 1,
                        pick(points[1], "kf_mhz_per_v", false), pick(points[2], "kf_mhz_per_v", false), osc_run});
        rows.push_back({"Coarse span, fewest band steps", 3.0, std::nullopt, ">= 3 (architecture)", 2,
                        pick(points[1], "span_steps_min", true), pick(points[2], "span_steps_min", true), osc_run});
        rows.push_back({"Lowest band at 0.2 V, highest of the points (GHz)", std::nullopt, 3.24, "<= 3.24 (architecture)",
                        3, pick(points[1], "f_min_ghz", false), pick(points[2], "f_min_ghz", false), osc_run});
        rows.push_back({"Highest band at 0.5 V, lowest of the points (GHz)", 4.84, std::nullopt, ">= 4.84 (architecture)",
                        3, pick(points[1], "f_max_ghz", true), pick(points[2], "f_max_ghz", true), osc_run});

        // quad bench at tt, worst seed
        std::cerr << "wire_report: quad bench at tt\n";
        const Log quad1 = open_run(spec / "quad" / "tt", "command.log", 1);
        const Log quad2 = open_run(spec / "quad" / "tt_wire_2", "command.log", 2);
        const double seeds1 = figure(quad1, "seeds"), seeds2 = figure(quad2, "seeds");
        const std::string quad_run = "quad bench, tt, worst of " + fixed(seeds1, 0) +
                                     (seeds2 == seeds1 ? "" : " and " + fixed(seeds2, 0)) + " seeds";
        rows.push_back({"Quadrature error (deg)", std::nullopt, 4.0, "<= 4", 3, {figure(quad1, "quad_err_deg"), ""},
                        {figure(quad2, "quad_err_deg"), ""}, quad_run});
        rows.push_back({"Duty, lowest (%)", 46.0, std::nullopt, ">= 46", 3, {figure(quad1, "duty_min_pct"), ""},
                        {figure(quad2, "duty_min_pct"), ""}, quad_run});
        rows.push_back({"Duty, highest (%)", std::nullopt, 54.0, "<= 54", 3, {figure(quad1, "duty_max_pct"), ""},
                        {figure(quad2, "duty_max_pct"), ""}, quad_run});

        // tap_duty at tt, no mismatch
        std::cerr << "wire_report: tap_duty block bench at tt\n";
        const TapDuty taps1 = tap_duty(open_run(hand / "tap_duty" / "tt_25_w1", "run.log", 1));
        const TapDuty taps2 = tap_duty(open_run(hand / "tap_duty" / "tt_25_w2", "run.log", 2));
        const std::string taps_run = "tap_duty block bench, tt, no mismatch, worst of " +
                                     std::to_string(taps1.currents) + " bench currents (" + fixed(taps1.f_low, 2) +
                                     " to " + fixed(taps1.f_high, 2) + " GHz at wire 1, " + fixed(taps2.f_low, 2) +
                                     " to " + fixed(taps2.f_high, 2) + " GHz at wire 2)";
        if (taps2.currents != taps1.currents)
            throw std::runtime_error("tap_duty: " + std::to_string(taps1.currents) + " bench currents at wire 1, " +
                                     std::to_string(taps2.currents) + " at wire 2");
        rows.push_back({"Quadrature error, no mismatch (deg)", std::nullopt, 4.0, "<= 4", 3, {taps1.quad_max, ""},
                        {taps2.quad_max, ""}, taps_run});
        rows.push_back({"Duty, lowest, no mismatch (%)", 46.0, std::nullopt, ">= 46", 3, {taps1.duty_min, ""},
                        {taps2.duty_min, ""}, taps_run});
        rows.push_back({"Duty, highest, no mismatch (%)", std::nullopt, 54.0, "<= 54", 3, {taps1.duty_max, ""},
                        {taps2.duty_max, ""}, taps_run});

        // model bench jitter estimate at tt
        std::cerr << "wire_report: model bench at tt\n";
        const Log model1 = open_run(spec / "model" / "tt", "command.log", 1);
        const Log model2 = open_run(hand / "model" / "tt_w2", "command.log", 2);
        rows.push_back({"Random jitter, estimate (ps rms)", std::nullopt, 5.0, "<= 5", 3, {figure(model1, "rj_ps"), ""},
                        {figure(model2, "rj_ps"), ""}, "model bench, tt, on parameters measured at the wire"});

        // vco_src supply sensitivity and ring current at tt
        std::cerr << "wire_report: src_supply block bench at tt\n";
        const fs::path supply1_dir = hand / "src_supply" / "tt_25_w1", supply2_dir = hand / "src_supply" / "tt_25_w2";
        const Log source1 = open_run(supply1_dir, "run.log", 1), source2 = open_run(supply2_dir, "run.log", 2);
        const std::string source_run = "src_supply block bench, tt";
        rows.push_back({"vco_src dI/I over dVDD at 100 MHz (/V)", std::nullopt, 0.2, "<= 0.2 (architecture)", 3,
                        {figure(source1, "didv_per_v"), ""}, {figure(source2, "didv_per_v"), ""}, source_run});
        const double current1 = figure(source1, "i_ring_ua"), current2 = figure(source2, "i_ring_ua");
        const double f1 = figure(source1, "f_ghz"), f2 = figure(source2, "f_ghz");
        rows.push_back({"Ring current (uA)", std::nullopt, std::nullopt, "", 1, {current1, ""}, {current2, ""},
                        source_run});
        rows.push_back({"Ring frequency (GHz)", std::nullopt, std::nullopt, "", 3, {f1, ""}, {f2, ""}, source_run});

        // ring's extra current for the same frequency, added to wire-1 power
        std::cerr << "wire_report: supply bench at tt\n";
        const Log supply1 = open_run(spec / "supply" / "tt", "command.log", 1);
        const double vdd = header_param(supply1_dir, "vdd");
        if (header_param(supply2_dir, "vdd") != vdd) throw std::runtime_error("src_supply: vdd differs between the wires");
        if (f1 <= 0 || f2 <= 0) throw std::runtime_error("src_supply: a ring frequency is not positive");
        const double power1 = figure(supply1, "power_mw");
        const double extra_ua = supply_bench_ghz * (current2 / f2 - current1 / f1);
        rows.push_back({"Power (mW)", std::nullopt, 13.0, "<= 13", 3, {power1, ""}, {power1 + 1e-3 * vdd * extra_ua, "estimate"},
                        "supply bench, tt; wire 2 is an estimate (below)"});

        // report
        std::printf("# Doubled-wire report\n\n");
        std::printf("Generated by meas/wire_report.cpp (`make report-2xwire`) from the signoff run in %s and the "
                    "hand runs in %s.\n\n",
                    run.string().c_str(), hand.string().c_str());
        std::printf("The ring and its tap buffers are the blocks most sensitive to parasitics, so their benches are "
                    "run again with every wire load doubled. The table sets each margin at wire 1 (0.15 fF on every "
                    "local net) beside the same figure at wire 2. Every figure is from the schematic. The osc bench's "
                    "rows give the fewest or the worst of its six points (tt, ss and ff, each at -40 and 125 C) with "
                    "the point that gave it, and the other rows are at tt and 25 C. A margin is the distance to the "
                    "nearer limit in the row's unit, negative where the limit is missed. Limits marked architecture "
                    "are the architecture's targets for the blocks, not rows of the specification.\n\n"
                    "To regenerate the report after a signoff run, use `make report-2xwire RUN=folder`.\n\n");
        std::printf("| Figure | Limit | Wire 1 | Wire 2 | Change | Margin, wire 1 | Margin, wire 2 | Run (schematic) |\n");
        std::printf("|---|---|---|---|---|---|---|---|\n");
        for (const Row& row : rows) {
            const std::string moved = signed_fixed(row.wire2.x - row.wire1.x, row.digits);
            const std::string room1 = row.limit.empty() ? "" : fixed(margin(row, row.wire1.x), row.digits);
            const std::string room2 = row.limit.empty() ? "" : fixed(margin(row, row.wire2.x), row.digits);
            std::printf("| %s | %s | %s | %s | %s | %s | %s | %s |\n", row.name.c_str(), row.limit.c_str(),
                        cell(row.wire1, row.digits).c_str(), cell(row.wire2, row.digits).c_str(), moved.c_str(),
                        room1.c_str(), room2.c_str(), row.run.c_str());
        }
        std::printf("\nThe supply bench runs at wire 1 only. Its power at wire 2 is estimated as the wire-1 power plus "
                    "the extra ring current that src_supply's slower ring would need to run at %.1f GHz again, "
                    "taking the ring's frequency as proportional to its current (%s uA at %s V). The change in "
                    "the other blocks' power is not in it.\n",
                    supply_bench_ghz, fixed(extra_ua, 1).c_str(), fixed(vdd, 3).c_str());
    } catch (const std::exception& e) {
        std::fprintf(stderr, "wire_report: %s\n", e.what());
        return 1;
    }
    return 0;
}
