// Loop parameters of one corner
#pragma once
#include <array>
#include <string>
#include <vector>

namespace model {

// Current against output voltage, both positive (up sourced into out, down sunk from out)
struct IvTable {
    std::vector<double> v, up, dn;
};

struct FineFilter {
    double rq = 0, cq = 0, r4 = 0, r5 = 0, c1 = 0, r3 = 0, c3 = 0;
};

struct OscPoint {
    int band;
    double vc, vf, f;
};

struct Params {
    std::string corner;
    double temp = 0, vdd = 0, vm = 0;
    int ndiv = 0;
    FineFilter fine;
    double cc = 0;
    double cal_r_fine = 0, cal_r_coarse = 0;
    double pfd_overlap = 0, pfd_offset = 0;
    double div_delay = 0;
    int div_first_rise = 0;
    double pump_startup = 0;
    std::vector<double> band_start_t, band_start_ratio;  // band current over its final value
    double ring_exponent = 0;                            // d ln f / d ln I of the ring
    IvTable iv_fine, iv_coarse;
    std::vector<OscPoint> osc;
};

// Throws std::runtime_error naming the file and line of a garbled or missing record. A loop
// started in lock (step) needs no start-up records, so with start_up false they may be absent.
Params read_params(const std::string& path, bool start_up = true);

}  // namespace model
