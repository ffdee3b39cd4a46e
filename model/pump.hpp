// Charge pump from its measured I-V table
#pragma once
#include "params.hpp"

namespace model {

class Pump {
public:
    explicit Pump(const IvTable& table) : table_(table) {}

    // net current into out (A) and its slope against out (A/V), linear between table rows
    void current(double v, bool up, bool dn, double& i, double& g) const;
    double up(double v) const;
    double dn(double v) const;

private:
    IvTable table_;
};

}  // namespace model
