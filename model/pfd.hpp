// Tri-state phase-frequency detector with enable
#pragma once
#include <limits>

namespace model {

class Pfd {
public:
    Pfd(double overlap, double offset) : overlap_(overlap), offset_(offset) {}

    // delays from an edge to its input of the flip-flops; the static offset lands on one side
    double ref_delay() const { return offset_ > 0 ? offset_ : 0; }
    double fb_delay() const { return offset_ < 0 ? -offset_ : 0; }

    void enable(bool on, double t);
    // edge: the time the edge left refb or fdiv; at: the time it reaches the flip-flop
    void ref_edge(double edge, double at);
    void fb_edge(double edge, double at);
    void reset(double t);

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    double reset_at() const { return reset_at_; }

    // last pair of edges seen by the flip-flops: when it completed and fdiv's lag
    double pair_time() const { return pair_time_; }
    double pair_skew() const { return pair_skew_; }

private:
    static constexpr double kNever = std::numeric_limits<double>::infinity();
    double overlap_, offset_;
    bool en_ = false, up_ = false, dn_ = false;
    double en_since_ = kNever;
    double reset_at_ = kNever;
    double up_time_ = 0, dn_time_ = 0;
    double pair_time_ = -kNever, pair_skew_ = 0;

    bool accepts(double edge) const { return en_ && edge > en_since_ && reset_at_ == kNever; }
    void both_high(double at);
};

}  // namespace model
