// Event-driven loop: edges are events, the network is integrated in closed form between them
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "filter.hpp"

namespace model {

namespace {

// a step moves no node by more than this, so the tables' slopes hold over it
constexpr double kStepVolts = 0.02;
constexpr double kLongestStep = 2e-9;
constexpr double kShortestStep = 1e-13;

}  // namespace

Loop::Loop(const Params& p, Logic* logic)
    : p_(p), osc_(p), fine_(p.iv_fine), coarse_(p.iv_coarse), pfd_(p.pfd_overlap, p.pfd_offset),
      divider_(p.ndiv, p.div_first_rise, p.div_delay), logic_(logic) {
    x_.fill(0);
    x_[kOne] = 1;
    fdiv_ = divider_.reset_level();
    if (logic_) take(logic_->outputs());
}

void Loop::set_state(double vq, double vin, double vf, double vc, double phase) {
    x_[kVq] = vq;
    x_[kVin] = vin;
    x_[kVf] = vf;
    x_[kVc] = vc;
    x_[kPhase] = phase;
}

void Loop::set_controls(const Controls& c) { take(c); }

void Loop::start_divider(double next_phase, bool rise) {
    divider_.start_at(next_phase, rise);
    fdiv_ = !rise;
}

void Loop::ramp_to(const Params& to, double start, double length) {
    if (!(length > 0)) throw std::invalid_argument("ramp_to: the ramp needs a positive length");
    osc_to_ = std::make_unique<Oscillator>(to);
    if (osc_to_->bands() != osc_.bands()) throw std::invalid_argument("ramp_to: the two tables have different bands");
    fine_to_ = std::make_unique<Pump>(to.iv_fine);
    coarse_to_ = std::make_unique<Pump>(to.iv_coarse);
    ramp_start_ = start;
    ramp_length_ = length;
}

// w = 0 before the ramp, 1 after; tables are (1 - w) from + w to
double Loop::ramp_weight() const {
    if (!osc_to_) return 0;
    return std::clamp((t_ - ramp_start_) / ramp_length_, 0.0, 1.0);
}

// both interpolants are linear in their table values, so blending them blends the tables; the
// band current's start-up is read at start_at
Loop::Tuning Loop::tuning(double start_at) const {
    int band = controls_.band;
    double vc = x_[kVc], vf = x_[kVf];
    double s = band_start.scale(start_at);
    Tuning from{osc_.f(band, vc, vf), osc_.kc(band, vc, vf), osc_.kf(band, vc, vf)};
    double w = ramp_weight();
    if (w == 0) return {s * from.f, s * from.kc, s * from.kf};
    Tuning to{osc_to_->f(band, vc, vf), osc_to_->kc(band, vc, vf), osc_to_->kf(band, vc, vf)};
    return {s * ((1 - w) * from.f + w * to.f), s * ((1 - w) * from.kc + w * to.kc), s * ((1 - w) * from.kf + w * to.kf)};
}

void Loop::pump_current(const Pump& from, const Pump* to, double v, bool up, bool dn, double& i, double& g) const {
    from.current(v, up, dn, i, g);
    double w = ramp_weight();
    if (w == 0) return;
    double i_to, g_to;
    to->current(v, up, dn, i_to, g_to);
    i = (1 - w) * i + w * i_to;
    g = (1 - w) * g + w * g_to;
}

double Loop::frequency() const { return tuning(t_).f + foff + (drift ? drift(t_) : 0.0); }

// dx/dt = M x over the next interval: pumps and oscillator linearised at its start, the
// oscillator's start-up read at start_at
void Loop::build(Mat& m, double start_at) const {
    bool ready = t_ >= up_ready;
    PumpDrive drive;
    drive.v_fine = x_[kVin];
    drive.v_coarse = x_[kVc];
    pump_current(fine_, fine_to_.get(), x_[kVin], pfd_.up() && ready, pfd_.dn(), drive.i_fine, drive.g_fine);
    pump_current(coarse_, coarse_to_.get(), x_[kVc], pfd_.up() && ready, pfd_.dn(), drive.i_coarse, drive.g_coarse);
    filter_rows(p_, drive, controls_.cal, m);

    double vc = x_[kVc], vf = x_[kVf];
    Tuning osc = tuning(start_at);
    m[kPhase].fill(0);
    m[kPhase][kVc] = osc.kc;
    m[kPhase][kVf] = osc.kf;
    m[kPhase][kOne] = osc.f + foff + (drift ? drift(t_) : 0.0) - osc.kc * vc - osc.kf * vf;
    m[kOne].fill(0);
}

void Loop::clip() {
    for (int k : {kVin, kVf, kVc}) x_[k] = std::clamp(x_[k], 0.0, p_.vdd);
}

// Integrate to t_target; stop early at a divider threshold, whose edge is then queued.
bool Loop::advance(double t_target) {
    while (t_ < t_target) {
        Mat m;
        build(m, t_);
        Vec slope = times(m, x_);
        double rate = std::max({std::fabs(slope[kVq]), std::fabs(slope[kVin]), std::fabs(slope[kVf]),
                                std::fabs(slope[kVc])});
        double h = std::min(t_target - t_, kLongestStep);
        if (rate > 0) h = std::min(h, std::max(kStepVolts / rate, kShortestStep));

        // Read the start-up at the interval's middle. Read at its start, a ratio rising 0.4 a
        // microsecond put the phase 0.05 % behind over 2 ns intervals, half a count of a window.
        if (!band_start.t.empty() && t_ < band_start.t.back()) build(m, t_ + h / 2);

        Vec next = times(expm(m, h), x_);
        bool counting = divider_.running() && t_ < divider_stops;
        double target = divider_.next_phase();
        if (counting && next[kPhase] >= target) {
            // Newton on the closed form; the phase's slope is the frequency
            double tau = h * (target - x_[kPhase]) / (next[kPhase] - x_[kPhase]);
            for (int k = 0; k < 40; ++k) {
                Vec at = times(expm(m, tau), x_);
                double f = 0;
                for (int j = 0; j < kStates; ++j) f += m[kPhase][j] * at[j];
                double step = (at[kPhase] - target) / f;
                tau = std::clamp(tau - step, 0.0, h);
                if (std::fabs(step) < 1e-17) break;
            }
            x_ = times(expm(m, tau), x_);
            x_[kPhase] = target;
            t_ += tau;
            clip();
            queue_.emplace(t_ + divider_.delay(), Event{Kind::FdivEdge, t_, divider_.next_is_rise(), 0});
            divider_.advance();
            return true;
        }
        x_ = next;
        t_ = (h == t_target - t_) ? t_target : t_ + h;
        clip();
    }
    return false;
}

void Loop::schedule_ref() {
    long n = next_ref_;
    while (!reference.present(reference.rise(n))) {
        if (reference.rise(n) > 1.0) return;
        ++n;
    }
    double rise = reference.rise(n);
    queue_.emplace(rise, Event{Kind::RefRise, rise, true, n});
    double fall = rise + reference.period / 2;
    if (reference.present(fall)) queue_.emplace(fall, Event{Kind::RefFall, fall, false, n});
    next_ref_ = n + 1;
}

void Loop::run_until(double t_end) {
    if (!ref_scheduled_) {
        schedule_ref();
        ref_scheduled_ = true;
    }
    // interval boundaries where the equations change, each queued once
    for (double at : {divider_stops, up_ready})
        if (std::isfinite(at) && at > t_ && !boundaries_.count(at)) {
            boundaries_.insert(at);
            queue_.emplace(at, Event{Kind::Wake, 0, false, 0});
        }

    while (true) {
        double t_next = t_end;
        if (!queue_.empty()) t_next = std::min(t_next, queue_.begin()->first);
        if (t_ < t_next) {
            advance(t_next);
            continue;
        }
        if (!queue_.empty() && queue_.begin()->first <= t_) {
            Event e = queue_.begin()->second;
            queue_.erase(queue_.begin());
            handle(e);
            continue;
        }
        break;
    }
}

bool Loop::phase_ok() const {
    return t_ - pfd_.pair_time() < 1.5 * reference.period && std::fabs(pfd_.pair_skew()) <= lock_window;
}

void Loop::handle(const Event& e) {
    auto queue_reset = [&](double before) {
        if (pfd_.reset_at() != before && std::isfinite(pfd_.reset_at()))
            queue_.emplace(pfd_.reset_at(), Event{Kind::PfdReset, 0, false, 0});
    };

    switch (e.kind) {
    case Kind::RefRise: {
        ref_rises.push_back(t_);
        if (logic_) {
            logic_->ref_edge(true, phase_ok());
            take(logic_->outputs());
        }
        queue_.emplace(t_ + pfd_.ref_delay(), Event{Kind::PfdRef, t_, true, e.n});
        schedule_ref();
        if (on_ref_rise) {
            on_ref_rise(*this, e.n);
            if (logic_) take(logic_->outputs());
        }
        samples.push_back({t_, x_[kVin], x_[kVf], x_[kVc], controls_.band, controls_.cal, controls_.pump_en,
                           controls_.lock, controls_.lol, controls_.err_noband});
        break;
    }
    case Kind::RefFall:
        if (logic_) {
            logic_->ref_edge(false, phase_ok());
            take(logic_->outputs());
        }
        break;
    case Kind::FdivEdge:
        fdiv_ = e.level;
        if (e.level) {
            fdiv_rises.push_back(t_);
            queue_.emplace(t_ + pfd_.fb_delay(), Event{Kind::PfdFb, t_, true, 0});
        }
        if (logic_) {
            logic_->fdiv_edge(e.level);
            take(logic_->outputs());
        }
        break;
    case Kind::PfdRef: {
        double before = pfd_.reset_at();
        pfd_.ref_edge(e.stamp, t_);
        queue_reset(before);
        break;
    }
    case Kind::PfdFb: {
        double before = pfd_.reset_at();
        pfd_.fb_edge(e.stamp, t_);
        queue_reset(before);
        break;
    }
    case Kind::PfdReset:
        pfd_.reset(t_);
        break;
    case Kind::Wake:
        break;
    }
}

void Loop::take(const Controls& c) {
    if (c.pump_en != controls_.pump_en) pfd_.enable(c.pump_en, t_);

    if (c.div_rstb && !controls_.div_rstb) {
        divider_.release(x_[kPhase]);
    } else if (!c.div_rstb && controls_.div_rstb) {
        // asynchronous reset: edges in flight are lost, fdiv goes to its reset level
        divider_.hold();
        for (auto it = queue_.begin(); it != queue_.end();)
            it = it->second.kind == Kind::FdivEdge ? queue_.erase(it) : std::next(it);
        if (fdiv_ != divider_.reset_level())
            queue_.emplace(t_ + divider_.delay(), Event{Kind::FdivEdge, t_, divider_.reset_level(), 0});
    }

    if (c.lock && !controls_.lock) lock_rose = t_;
    if (!c.lock) lock_rose = -1;
    controls_ = c;
}

std::vector<double> phase_errors(const Loop& loop) {
    std::vector<double> err;
    const auto& f = loop.fdiv_rises;
    double half = loop.reference.period / 2;
    for (double r : loop.ref_rises) {
        if (r + half > loop.time()) break;
        auto it = std::lower_bound(f.begin(), f.end(), r);
        double best = std::nan("");
        if (it != f.end()) best = *it - r;
        if (it != f.begin() && (std::isnan(best) || r - *std::prev(it) < best)) best = *std::prev(it) - r;
        err.push_back(std::fabs(best) <= half ? best : std::nan(""));
    }
    return err;
}

}  // namespace model
