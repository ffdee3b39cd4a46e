// Threshold mismatch copies
// Usage: mismatch SEED SIGMA_1FIN_MV CELL[:COPIES]... < NETLIST > NETLIST
// Every device line of a copy gets delvtrand = sigma / sqrt(nfin) x a normal draw. The netlist
// is passed through unchanged, so the plain cells stay for the instances a bench leaves alone.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

static std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// Box-Muller on mt19937_64 words, so every standard library gives the same draws
struct Normal {
  std::mt19937_64 gen;
  bool have = false;
  double spare = 0;
  explicit Normal(std::uint64_t seed) : gen(seed) {}
  double uniform() { return (static_cast<double>(gen() >> 11) + 0.5) / 9007199254740992.0; }
  double next() {
    if (have) { have = false; return spare; }
    const double r = std::sqrt(-2 * std::log(uniform())), a = 2 * M_PI * uniform();
    spare = r * std::sin(a); have = true;
    return r * std::cos(a);
  }
};

static bool number(const char* s, double& v) {
  char* end = nullptr;
  v = std::strtod(s, &end);
  return end != s && *end == '\0' && std::isfinite(v);
}

int main(int argc, char** argv) {
  if (argc < 4) {
    std::fprintf(stderr, "mismatch: usage: mismatch SEED SIGMA_1FIN_MV CELL[:COPIES]... < NETLIST > NETLIST\n");
    return 2;
  }
  double seed_v, sigma_mv;
  if (!number(argv[1], seed_v) || seed_v < 0 || seed_v != std::floor(seed_v)) {
    std::fprintf(stderr, "mismatch: seed is not a whole number: %s\n", argv[1]); return 2;
  }
  if (!number(argv[2], sigma_mv) || sigma_mv < 0) {
    std::fprintf(stderr, "mismatch: sigma is not a number: %s\n", argv[2]); return 2;
  }

  // cells asked for, in order
  std::vector<std::pair<std::string, int>> wanted;
  for (int i = 3; i < argc; ++i) {
    std::string a = argv[i];
    int copies = 1;
    const auto colon = a.find(':');
    if (colon != std::string::npos) {
      double c;
      if (!number(a.substr(colon + 1).c_str(), c) || c < 1 || c != std::floor(c)) {
        std::fprintf(stderr, "mismatch: bad copy count in %s\n", argv[i]); return 2;
      }
      copies = static_cast<int>(c);
      a = a.substr(0, colon);
    }
    wanted.emplace_back(lower(a), copies);
  }

  // read the netlist, joining continuation lines
  std::vector<std::string> lines;
  for (std::string l; std::getline(std::cin, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (!l.empty() && l[0] == '+' && !lines.empty()) lines.back() += " " + l.substr(1);
    else lines.push_back(l);
  }

  // each wanted cell's body
  std::map<std::string, std::vector<std::string>> body;
  std::string in;
  for (const auto& l : lines) {
    std::istringstream s(l);
    std::string w0, w1;
    s >> w0 >> w1;
    w0 = lower(w0);
    if (w0 == ".subckt") { in = lower(w1); if (!body.count(in)) body[in]; else in.clear(); continue; }
    if (w0 == ".ends") { in.clear(); continue; }
    if (!in.empty()) body[in].push_back(l);
  }

  for (const auto& l : lines) std::cout << l << "\n";

  // offset copies
  Normal draw(static_cast<std::uint64_t>(seed_v));
  const std::regex nfin_re("\\bnfin\\s*=\\s*([0-9.eE+-]+)", std::regex::icase);
  const std::regex dvt_re("\\bdelvtrand\\s*=", std::regex::icase);
  const std::regex comment_re("\\s+[$;]");
  int devices = 0;
  std::cout << "* offset copies: seed " << argv[1] << ", " << argv[2] << " mV at one fin\n";
  for (const auto& [cell, copies] : wanted) {
    const auto it = body.find(cell);
    if (it == body.end()) { std::fprintf(stderr, "mismatch: no cell %s in the netlist\n", cell.c_str()); return 1; }
    std::string header;
    for (const auto& l : lines) {
      std::istringstream s(l);
      std::string w0, w1;
      s >> w0 >> w1;
      if (lower(w0) == ".subckt" && lower(w1) == cell) { header = l; break; }
    }
    // ports: what follows the cell's name
    const auto name_at = header.find_first_not_of(" \t", header.find_first_of(" \t"));
    const std::string rest = header.substr(header.find_first_of(" \t", name_at));
    int in_cell = 0;
    for (int k = 0; k < copies; ++k) {
      std::cout << ".subckt " << cell << "_m" << k << rest << "\n";
      for (const auto& l : it->second) {
        const char c = static_cast<char>(std::tolower(static_cast<unsigned char>(l.empty() ? ' ' : l[0])));
        if (c != 'n' && c != 'm') { std::cout << l << "\n"; continue; }
        // The kit's lines end in $X=... $Y=... comments, and ngspice drops all of a line after
        // them, so the offset goes in before the comment.
        std::smatch cm;
        const auto cut = std::regex_search(l, cm, comment_re) ? static_cast<size_t>(cm.position(0)) : l.size();
        const std::string device = l.substr(0, cut), comment = l.substr(cut);
        if (std::regex_search(device, dvt_re)) {
          std::fprintf(stderr, "mismatch: %s already carries delvtrand: %s\n", cell.c_str(), l.c_str()); return 1;
        }
        std::smatch m;
        double nfin;
        if (!std::regex_search(device, m, nfin_re) || !number(m[1].str().c_str(), nfin) || nfin < 1) {
          std::fprintf(stderr, "mismatch: device without nfin in %s: %s\n", cell.c_str(), l.c_str()); return 1;
        }
        const double dv = sigma_mv * 1e-3 / std::sqrt(nfin) * draw.next();
        char buf[64];
        std::snprintf(buf, sizeof buf, " delvtrand=%.6e", dv);
        std::cout << device << buf << comment << "\n";
        ++in_cell;
      }
      std::cout << ".ends\n";
    }
    if (in_cell == 0) { std::fprintf(stderr, "mismatch: %s has no devices\n", cell.c_str()); return 1; }
    devices += in_cell;
  }
  std::fprintf(stderr, "mismatch: %d devices offset, seed %s\n", devices, argv[1]);
  return 0;
}
