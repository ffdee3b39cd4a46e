// Parameter file reader
#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

struct Line {
    std::string path;
    int number;
    std::vector<std::string> words;

    [[noreturn]] void fail(const std::string& why) const {
        throw std::runtime_error(path + ":" + std::to_string(number) + ": " + why);
    }

    double number_at(size_t k) const {
        if (k >= words.size()) fail("too few fields for '" + words[0] + "'");
        const char* s = words[k].c_str();
        char* end = nullptr;
        double x = std::strtod(s, &end);
        if (end == s || *end != '\0' || !std::isfinite(x)) fail("not a number: '" + words[k] + "'");
        return x;
    }

    int integer_at(size_t k) const {
        double x = number_at(k);
        if (x != std::floor(x)) fail("not an integer: '" + words[k] + "'");
        return static_cast<int>(x);
    }

    void expect_fields(size_t n) const {
        if (words.size() != n)
            fail("'" + words[0] + "' takes " + std::to_string(n - 1) + " fields, got " +
                 std::to_string(words.size() - 1));
    }

    // keyed record: tag key1 value1 key2 value2 ... in this exact order
    std::vector<double> keyed(const std::vector<std::string>& keys, size_t first = 1) const {
        expect_fields(first + 2 * keys.size());
        std::vector<double> values;
        for (size_t k = 0; k < keys.size(); ++k) {
            if (words[first + 2 * k] != keys[k])
                fail("expected '" + keys[k] + "', got '" + words[first + 2 * k] + "'");
            values.push_back(number_at(first + 2 * k + 1));
        }
        return values;
    }
};

void positive(const Line& line, double x, const std::string& what) {
    if (!(x > 0)) line.fail(what + " must be positive");
}

}  // namespace

Params read_params(const std::string& path, bool start_up) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open parameter file " + path);

    Params p;
    std::set<std::string> seen;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        Line line{path, number, {}};
        std::istringstream ss(text);
        for (std::string w; ss >> w;) line.words.push_back(w);
        if (line.words.empty()) continue;
        const std::string& tag = line.words[0];

        // keep a repeated single record out: the second one would silently win
        std::string key = tag;
        if (tag == "cal_r" || tag == "iv") key += " " + (line.words.size() > 1 ? line.words[1] : "");
        bool repeatable = tag == "iv" || tag == "osc" || tag == "band_start";
        if (!repeatable && seen.count(key)) line.fail("repeated record '" + key + "'");
        seen.insert(key);

        if (tag == "corner") {
            line.expect_fields(2);
            p.corner = line.words[1];
        } else if (tag == "temp") {
            line.expect_fields(2);
            p.temp = line.number_at(1);
        } else if (tag == "vdd") {
            line.expect_fields(2);
            p.vdd = line.number_at(1);
            positive(line, p.vdd, "vdd");
        } else if (tag == "vm") {
            line.expect_fields(2);
            p.vm = line.number_at(1);
            positive(line, p.vm, "vm");
        } else if (tag == "ndiv") {
            line.expect_fields(2);
            p.ndiv = line.integer_at(1);
            if (p.ndiv < 2 || p.ndiv % 2) line.fail("ndiv must be even and >= 2");
        } else if (tag == "lf_fine") {
            auto v = line.keyed({"rq", "cq", "r4", "r5", "c1", "r3", "c3"});
            for (double x : v) positive(line, x, "every lf_fine value");
            p.fine = {v[0], v[1], v[2], v[3], v[4], v[5], v[6]};
        } else if (tag == "lf_coarse") {
            p.cc = line.keyed({"cc"})[0];
            positive(line, p.cc, "cc");
        } else if (tag == "cal_r") {
            line.expect_fields(3);
            double r = line.number_at(2);
            positive(line, r, "cal_r");
            if (line.words[1] == "fine") p.cal_r_fine = r;
            else if (line.words[1] == "coarse") p.cal_r_coarse = r;
            else line.fail("cal_r takes fine or coarse");
        } else if (tag == "pfd") {
            auto v = line.keyed({"overlap_s", "offset_s"});
            p.pfd_overlap = v[0];
            p.pfd_offset = v[1];
            if (p.pfd_overlap < 0) line.fail("overlap_s must not be negative");
        } else if (tag == "div") {
            line.expect_fields(5);
            if (line.words[1] != "delay_s" || line.words[3] != "first_rise_edges")
                line.fail("div takes delay_s T first_rise_edges N");
            p.div_delay = line.number_at(2);
            p.div_first_rise = line.integer_at(4);
            if (p.div_delay < 0) line.fail("delay_s must not be negative");
            if (p.div_first_rise < 1) line.fail("first_rise_edges must be >= 1");
        } else if (tag == "pump_startup_s") {
            line.expect_fields(2);
            p.pump_startup = line.number_at(1);
            if (p.pump_startup < 0) line.fail("pump_startup_s must not be negative");
        } else if (tag == "band_start") {
            line.expect_fields(3);
            double t = line.number_at(1), ratio = line.number_at(2);
            if (!p.band_start_t.empty() && t <= p.band_start_t.back()) line.fail("band_start times must rise");
            if (!(ratio >= 0)) line.fail("band_start ratio must not be negative");
            p.band_start_t.push_back(t);
            p.band_start_ratio.push_back(ratio);
        } else if (tag == "ring_exponent") {
            line.expect_fields(2);
            p.ring_exponent = line.number_at(1);
            if (!(p.ring_exponent > 0 && p.ring_exponent < 3)) line.fail("ring_exponent must lie between 0 and 3");
        } else if (tag == "iv") {
            line.expect_fields(5);
            IvTable* t = nullptr;
            if (line.words[1] == "fine") t = &p.iv_fine;
            else if (line.words[1] == "coarse") t = &p.iv_coarse;
            else line.fail("iv takes fine or coarse");
            double v = line.number_at(2), up = line.number_at(3), dn = line.number_at(4);
            if (!t->v.empty() && v <= t->v.back()) line.fail("iv voltages must rise");
            if (up < 0 || dn < 0) line.fail("iv currents are positive magnitudes");
            t->v.push_back(v);
            t->up.push_back(up);
            t->dn.push_back(dn);
        } else if (tag == "osc") {
            line.expect_fields(5);
            OscPoint o{line.integer_at(1), line.number_at(2), line.number_at(3), line.number_at(4)};
            if (o.band < 0 || o.band > 31) line.fail("band must be 0 to 31");
            positive(line, o.f, "f");
            p.osc.push_back(o);
        } else {
            line.fail("unknown record '" + tag + "'");
        }
    }

    // every record present
    std::vector<std::string> needed = {
        "corner", "temp", "vdd", "vm", "ndiv", "lf_fine", "lf_coarse", "cal_r fine", "cal_r coarse",
        "pfd", "div", "pump_startup_s", "iv fine", "iv coarse", "osc"};
    if (start_up) needed.insert(needed.end(), {"band_start", "ring_exponent"});
    for (const auto& k : needed)
        if (!seen.count(k)) throw std::runtime_error(path + ": missing record '" + k + "'");

    // tables span the rail within 1 mV (the writer rounds the sweep)
    auto spans = [&](const IvTable& t, const std::string& name) {
        if (t.v.size() < 2 || t.v.front() > 1e-3 || t.v.back() < p.vdd - 1e-3)
            throw std::runtime_error(path + ": iv " + name + " must run from 0 to vdd");
    };
    spans(p.iv_fine, "fine");
    spans(p.iv_coarse, "coarse");
    if (p.vm >= p.vdd) throw std::runtime_error(path + ": vm must be below vdd");
    return p;
}

}  // namespace model
