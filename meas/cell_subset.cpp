// Subcircuits a deck uses
// Usage: cell_subset CELL... < NETLIST > NETLIST
// Passes the lines outside subcircuits and every definition of the named cells and of the cells
// they call, in the netlist's order, so that ngspice still keeps each cell's first definition.
#include <cctype>
#include <cstdio>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

static std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

struct Cell { std::string name; std::vector<std::string> lines; std::set<std::string> calls; };

// an instance's cell: its last word that is no parameter, before any $ comment
static std::string called(const std::string& card) {
  std::istringstream in(card);
  std::string word, last;
  while (in >> word) {
    if (word[0] == '$') break;
    if (word.find('=') == std::string::npos) last = word;
  }
  return lower(last);
}

int main(int argc, char** argv) {
  if (argc < 2) { std::fprintf(stderr, "cell_subset: usage: cell_subset CELL... < NETLIST > NETLIST\n"); return 2; }

  // read: top-level lines, and each definition with the cells its instances call
  std::vector<std::string> lines;
  while (true) {
    std::string line;
    if (!std::getline(std::cin, line)) break;
    lines.push_back(line);
  }
  std::vector<Cell> cells;
  std::vector<int> owner(lines.size(), -1);
  int open = -1;
  std::string card;
  auto finish_card = [&]() {
    if (open >= 0 && !card.empty() && (card[0] == 'x' || card[0] == 'X')) cells[open].calls.insert(called(card));
    card.clear();
  };
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& l = lines[i];
    std::string head = lower(l.substr(0, 8));
    if (!l.empty() && l[0] == '+') { if (open >= 0) { card += ' ' + l.substr(1); owner[i] = open; } continue; }
    finish_card();
    if (head.rfind(".subckt", 0) == 0) {
      if (open >= 0) { std::fprintf(stderr, "cell_subset: line %zu: .subckt inside %s\n", i + 1, cells[open].name.c_str()); return 1; }
      std::istringstream in(l);
      std::string dot, name;
      in >> dot >> name;
      cells.push_back({lower(name), {}, {}});
      open = static_cast<int>(cells.size()) - 1;
      owner[i] = open;
      continue;
    }
    if (open >= 0) {
      owner[i] = open;
      if (head.rfind(".ends", 0) == 0) open = -1;
      else card = l;
    }
  }
  finish_card();
  if (open >= 0) { std::fprintf(stderr, "cell_subset: %s has no .ends\n", cells[open].name.c_str()); return 1; }

  // keep: the named cells and every cell they call, at any depth
  std::map<std::string, std::vector<int>> by_name;
  for (size_t k = 0; k < cells.size(); ++k) by_name[cells[k].name].push_back(static_cast<int>(k));
  std::set<std::string> keep;
  std::vector<std::string> todo;
  for (int i = 1; i < argc; ++i) todo.push_back(lower(argv[i]));
  while (!todo.empty()) {
    std::string name = todo.back();
    todo.pop_back();
    if (keep.count(name)) continue;
    auto it = by_name.find(name);
    if (it == by_name.end()) { std::fprintf(stderr, "cell_subset: no definition of %s\n", name.c_str()); return 1; }
    keep.insert(name);
    for (int k : it->second)
      for (const std::string& c : cells[k].calls) todo.push_back(c);
  }

  // write in the netlist's order
  for (size_t i = 0; i < lines.size(); ++i)
    if (owner[i] < 0 || keep.count(cells[owner[i]].name)) std::cout << lines[i] << '\n';
  std::fprintf(stderr, "cell_subset: %zu of %zu cells kept\n", keep.size(), by_name.size());
  return 0;
}
