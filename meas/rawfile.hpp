// Reading an ngspice ASCII raw file (set filetype=ascii; write FILE)
// One plot a file: a header naming the variables, then "Values:" with one block a point, the
// point's index and first value on one line and every further value on a line of its own.
// Anything else (a binary file, a short block, a non-number, two plots) is an error.
#pragma once
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace dolmen {

struct Raw {
    std::vector<std::string> names;
    std::vector<std::vector<double>> values;  // values[variable][point]

    const std::vector<double>& operator[](const std::string& name) const {
        for (size_t k = 0; k < names.size(); ++k)
            if (names[k] == name) return values[k];
        throw std::runtime_error("no variable " + name);
    }
    bool has(const std::string& name) const {
        for (auto& n : names)
            if (n == name) return true;
        return false;
    }
};

inline double raw_number(const std::string& tok, const std::string& where) {
    char* end = nullptr;
    double x = std::strtod(tok.c_str(), &end);
    if (end == tok.c_str() || *end != '\0') throw std::runtime_error(where + ": not a number: " + tok);
    return x;
}

inline Raw read_raw(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    Raw r;
    std::string line;
    long nvar = -1, npoint = -1;
    bool values = false;
    while (!values && std::getline(in, line)) {
        if (line.rfind("No. Variables:", 0) == 0) {
            std::istringstream s(line.substr(line.find(':') + 1));
            s >> nvar;
        } else if (line.rfind("No. Points:", 0) == 0) {
            std::istringstream s(line.substr(line.find(':') + 1));
            s >> npoint;
        } else if (line.rfind("Flags:", 0) == 0 && line.find("real") == std::string::npos)
            throw std::runtime_error(path + ": only real data is read");
        else if (line.rfind("Variables:", 0) == 0) {
            if (nvar <= 0) throw std::runtime_error(path + ": variables before their count");
            for (long k = 0; k < nvar; ++k) {
                if (!std::getline(in, line)) throw std::runtime_error(path + ": short variable list");
                std::istringstream s(line);
                long index;
                std::string name;
                if (!(s >> index >> name) || index != k) throw std::runtime_error(path + ": bad variable line: " + line);
                r.names.push_back(name);
            }
        } else if (line.rfind("Values:", 0) == 0)
            values = true;
        else if (line.rfind("Binary:", 0) == 0)
            throw std::runtime_error(path + ": binary raw file (set filetype=ascii)");
    }
    if (!values || nvar <= 0 || npoint <= 0 || long(r.names.size()) != nvar)
        throw std::runtime_error(path + ": no ASCII values section");
    r.values.assign(nvar, std::vector<double>(npoint));
    std::string tok;
    for (long p = 0; p < npoint; ++p) {
        if (!(in >> tok) || long(raw_number(tok, path)) != p) throw std::runtime_error(path + ": point " + std::to_string(p) + " missing");
        for (long k = 0; k < nvar; ++k) {
            if (!(in >> tok)) throw std::runtime_error(path + ": point " + std::to_string(p) + " is short");
            r.values[k][p] = raw_number(tok, path);
        }
    }
    if (in >> tok) throw std::runtime_error(path + ": more than one plot, or trailing text");
    return r;
}

}  // namespace dolmen
