// Tri-state phase-frequency detector with enable
#include "pfd.hpp"

namespace model {

void Pfd::enable(bool on, double t) {
    if (on == en_) return;
    en_ = on;
    if (on) {
        en_since_ = t;
    } else {
        en_since_ = kNever;
        up_ = dn_ = false;
        reset_at_ = kNever;
    }
}

// An edge already on its way when en rises is lost: en is the flip-flops' reset, released after
// the refb edge that raised it.
void Pfd::ref_edge(double edge, double at) {
    if (!accepts(edge) || up_) return;
    up_ = true;
    up_time_ = at;
    if (dn_) both_high(at);
}

void Pfd::fb_edge(double edge, double at) {
    if (!accepts(edge) || dn_) return;
    dn_ = true;
    dn_time_ = at;
    if (up_) both_high(at);
}

void Pfd::both_high(double at) {
    reset_at_ = at + overlap_;
    pair_time_ = at;
    pair_skew_ = dn_time_ - up_time_;
}

void Pfd::reset(double t) {
    if (t < reset_at_) return;
    up_ = dn_ = false;
    reset_at_ = kNever;
}

}  // namespace model
