// Loop filters: fine third-order network and coarse integrator
#include "filter.hpp"

namespace model {

void filter_rows(const Params& p, const PumpDrive& drive, bool cal, Mat& m) {
    const FineFilter& f = p.fine;
    for (int r = kVq; r <= kVc; ++r) m[r].fill(0);

    // vq: RC copy of vdd, loaded by R4
    m[kVq][kVq] = (-1 / f.rq - 1 / f.r4) / f.cq;
    m[kVq][kVin] = 1 / (f.r4 * f.cq);
    m[kVq][kOne] = p.vdd / (f.rq * f.cq);

    // vin: R4 from vq, R5 to vss, C1, R3 to vf, the fine pump
    m[kVin][kVq] = 1 / (f.r4 * f.c1);
    m[kVin][kVin] = (-1 / f.r4 - 1 / f.r5 - 1 / f.r3 + drive.g_fine) / f.c1;
    m[kVin][kVf] = 1 / (f.r3 * f.c1);
    m[kVin][kOne] = (drive.i_fine - drive.g_fine * drive.v_fine) / f.c1;

    // vf: R3 and C3
    m[kVf][kVin] = 1 / (f.r3 * f.c3);
    m[kVf][kVf] = -1 / (f.r3 * f.c3);

    // vc: Cc and the coarse pump
    m[kVc][kVc] = drive.g_coarse / p.cc;
    m[kVc][kOne] = (drive.i_coarse - drive.g_coarse * drive.v_coarse) / p.cc;

    // cal ties to vm
    if (cal) {
        double gf = 1 / p.cal_r_fine, gc = 1 / p.cal_r_coarse;
        m[kVin][kVin] -= gf / f.c1;
        m[kVin][kOne] += gf * p.vm / f.c1;
        m[kVf][kVf] -= gf / f.c3;
        m[kVf][kOne] += gf * p.vm / f.c3;
        m[kVc][kVc] -= gc / p.cc;
        m[kVc][kOne] += gc * p.vm / p.cc;
    }
}

double vq_dc(const Params& p) {
    const FineFilter& f = p.fine;
    return p.vdd * (f.r4 + f.r5) / (f.rq + f.r4 + f.r5);
}

std::complex<double> zf(const FineFilter& f, std::complex<double> s) {
    // Thevenin of R4 || R5 with C1, then the R3-C3 section
    std::complex<double> y_section = 1.0 / (f.r3 + 1.0 / (s * f.c3));
    std::complex<double> z_in = 1.0 / (1.0 / rp(f) + s * f.c1 + y_section);
    return z_in / (1.0 + s * f.r3 * f.c3);
}

double rp(const FineFilter& f) { return f.r4 * f.r5 / (f.r4 + f.r5); }

}  // namespace model
