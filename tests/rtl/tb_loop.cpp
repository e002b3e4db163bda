// Loop logic in a phase-domain loop
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <vector>
#include "Vlartic_loop.h"
#include "Vlartic_loop_ki0.h"
#include "verilated.h"
#include "check.h"


// Phase-domain loop around the logic
// f(code) = f0 (1 - unit (code - c_t)); one unit is 3.6 ps of fb phase a reference cycle
// at N = 24 and 1.8 ps at N = 12. The detector takes fb's level at each ref rising edge and
// the logic takes it by one flop at the next (D = 2).
template <class Model>
struct LoopOf {
  std::unique_ptr<Model> m{new Model};
  const double tref = 4000.0;       // ps
  double unit = 0.0009;             // fraction of f a fine unit
  double c_t = 64.0;                // target (locking) code
  std::function<double(uint64_t)> target;   // c_t by reference cycle, for a drift
  double t = 0, ph = 0;             // time in ps, fb phase in fb cycles
  double ref_shift = 0;             // reference phase step, ps, + = ref later
  bool fb_held = true;              // divider in reset
  double ph0 = 0.75;                // fb phase at the divider's release
  double noise_ps = 0.2;            // rms fb phase noise a reference cycle
  std::mt19937_64 rng;
  std::normal_distribution<double> gauss{0.0, 1.0};
  uint64_t k = 0;                   // reference rising edges so far
  double theta = 0;                 // fb-to-ref time at the last edge, ps, + = fb early
  long k_release = -1;              // edge that released the divider
  long k_tracking = -1;             // edge of the last entry into tracking
  long k_lock = -1;                 // first edge after which lock was high
  long tracking_entries = 0;
  bool trace = std::getenv("TB_TRACE") != nullptr;

  explicit LoopOf(uint64_t seed = 20240611) : rng(seed) {}

  double rate() const {             // fb cycles a ps at the present code
    return (1.0 - unit * (m->code_o - c_t)) / tref;
  }
  bool fb_level() const {
    double f = ph - std::floor(ph);
    return !fb_held && f < 0.5;
  }
  void eval() { m->fb_i = fb_level(); m->eval(); }

  // Advance to time T, fb toggling on the way
  void advance_to(double T) {
    while (!fb_held) {
      double next = (std::floor(ph * 2.0) + 1.0) / 2.0;   // next half-cycle boundary
      double tn = t + (next - ph) / rate();
      if (tn >= T) break;
      ph = next + 1e-12; t = tn;
      eval();
    }
    if (!fb_held) ph += (T - t) * rate();
    t = T;
  }

  // One reference cycle: rising edge, then falling edge
  void cycle() {
    if (target) c_t = target(k);
    double t_rise = (double)k * tref + ref_shift;
    advance_to(t_rise);
    // Noise moves an edge within its half cycle, never makes one
    if (!fb_held && noise_ps > 0) {
      double np = ph + noise_ps / tref * gauss(rng);
      double lo = std::floor(ph * 2.0) / 2.0;
      ph = std::fmin(std::fmax(np, lo + 1e-12), lo + 0.5 - 1e-12);
    }
    bool level = fb_level();
    double f = ph - std::floor(ph);
    theta = (f < 0.5 ? f : f - 1.0) * tref;
    int gear_before = m->gear_o;
    m->ref_i = 1; eval();                   // flops take the previous decision
    m->early_i = level; eval();             // detector decision of this edge
    if (fb_held && !m->div_rst_o) { fb_held = false; ph = ph0; k_release = (long)k; eval(); }
    if (m->div_rst_o) fb_held = true;
    advance_to(t_rise + tref / 2);
    m->ref_i = 0; eval();
    if (m->gear_o >= 2 && (gear_before < 2 || k_tracking < 0)) {
      k_tracking = (long)k;
      ++tracking_entries;
    }
    if (m->lock_o && k_lock < 0) k_lock = (long)k;
    if (trace) std::printf("k=%llu th=%.2f e=%d gear=%d code=%d I=%u lock=%d slip=%d ct=%.3f\n",
                           (unsigned long long)k, theta, (int)m->early_i, m->gear_o, m->code_o,
                           m->integ_o, m->lock_o, m->slip_o, c_t);
    ++k;
  }

  // Reset, release rst_n; cycles after rst_n rose until lock, or -1
  int start(int fine_init, int ratio, int max_cycles, int frac = 0, int force_gear = -1) {
    m->rst_ni = 0; m->ref_i = 0; m->early_i = 0; m->fb_i = 0;
    m->band_init_i = 32; m->fine_init_i = fine_init; m->fine_frac_i = frac;
    m->ratio_i = ratio;
    m->force_i = force_gear >= 0; m->force_gear_i = force_gear < 0 ? 0 : force_gear;
    m->eval();
    for (int i = 0; i < 3; ++i) cycle();
    k_release = k_tracking = k_lock = -1;
    tracking_entries = 0;
    m->rst_ni = 1;
    for (int i = 0; i < max_cycles; ++i) {
      cycle();
      if (m->lock_o) return i;
    }
    return -1;
  }
};
using Loop = LoopOf<Vlartic_loop>;
using LoopKi0 = LoopOf<Vlartic_loop_ki0>;

// Runs of equal signs, sign changes, swing and rms of a stretch
struct Stats {
  int longest = 0, run = 0, last_e = -1, chg = 0, min_chg = 99, windows = 0, n = 0;
  int unlocked = 0, slews = 0, lol = 0, locked = 0, slips = 0;
  double chg_sum = 0, th_min = 1e9, th_max = -1e9, s1 = 0, s2 = 0;
  uint32_t i_min = 1u << 20, i_max = 0;
  template <class L>
  void take(const L& loop, bool swing = true) {
    int e = loop.m->early_i;
    if (e == last_e) ++run; else { if (last_e >= 0) ++chg; run = 1; }
    last_e = e;
    if (run > longest) longest = run;
    if ((++n % 32) == 0) { chg_sum += chg; ++windows; if (chg < min_chg) min_chg = chg; chg = 0; }
    if (!loop.m->lock_o) ++unlocked; else ++locked;
    if (loop.m->gear_o == 3) ++slews;
    slips += loop.m->slip_o;
    lol = loop.m->lol_o;
    if (swing) {
      th_min = std::fmin(th_min, loop.theta); th_max = std::fmax(th_max, loop.theta);
      s1 += loop.theta; s2 += loop.theta * loop.theta;
      i_min = std::min(i_min, loop.m->integ_o); i_max = std::max(i_max, loop.m->integ_o);
    }
  }
  double pp() const { return th_max - th_min; }
  double rms(int cnt) const { double mu = s1 / cnt; return std::sqrt(std::fmax(0.0, s2 / cnt - mu * mu)); }
  double chg_mean() const { return windows ? chg_sum / windows : 0.0; }
};

static double unit_of(int ratio) { return ratio == 12 ? 0.00045 : 0.0009; }

// Fb phase at the release for a phase error of err ps at the next edge
static double phase_for(double err_ps) { return std::fmod(1.0 + err_ps / 4000.0, 1.0); }

// ---- Lock from 3.3 units, steady state, 25 ps step ------------------------------------
static void run_lock_and_step() {
  Loop L;
  L.c_t = 67.3;                             // 3.3 units (3 %) from the trimmed code
  auto& m = *L.m;
  int lock_at = L.start(64, 24, 600);
  check(lock_at >= 0 && lock_at <= 250, "lock_from_3_units",
        "lock %d cycles after rst_n (budget 250), %ld after entering tracking, gear %d, "
        "code %d", lock_at, L.k_lock - L.k_tracking, m.gear_o, m.code_o);

  Stats S;
  for (int i = 0; i < 1500; ++i) { L.cycle(); S.take(L, i >= 500); }
  std::printf("steady: longest run of equal signs = %d\n", S.longest);
  std::printf("steady: sign changes in 32 cycles = %.1f mean, %d min\n", S.chg_mean(),
              S.min_chg);
  std::printf("steady: fb-to-ref swing = %.2f ps pp, %.2f ps rms; integrator %u..%u LSB "
              "(%.3f units pp)\n", S.pp(), S.rms(1000), S.i_min, S.i_max,
              (S.i_max - S.i_min) / 1024.0);
  check(S.slews == 0, "steady_no_slew_gear",
        "%d of 1500 locked cycles in the slew gear (a locked, noiseless-reference loop "
        "should never need it)", S.slews);
  check(S.pp() <= 6.0, "steady_swing_budget",
        "fb-to-ref swing %.2f ps pp over cycles 500..1500 (architecture budget: limit cycle "
        "and delta-sigma <= 6 ps pp)", S.pp());
  check(S.unlocked == 0, "lock_held_steady", "%d of 1500 cycles unlocked, %d in the slew gear",
        S.unlocked, S.slews);

  // 25 ps reference phase step in tracking
  uint32_t band_lo = S.i_min, band_hi = S.i_max;
  uint32_t margin = std::max<uint32_t>(16, (band_hi - band_lo) / 4);
  L.ref_shift = 25.0;
  int last_out = -1, lost_step = 0, slew_cycles = 0, longest_step = 0, run = 0, last_e = -1;
  double sw_early_min = 1e9, sw_early_max = -1e9, sw_late_min = 1e9, sw_late_max = -1e9;
  double overshoot = 0;
  int last_outside = -1;
  for (int i = 0; i < 1000; ++i) {
    L.cycle();
    // Take the overshoot below the steady swing and the last cycle outside it
    if (i < 200) {
      overshoot = std::fmax(overshoot, S.th_min - L.theta);
      if (L.theta < S.th_min - 1.0 || L.theta > S.th_max + 1.0) last_outside = i;
    }
    if (!m.lock_o) ++lost_step;
    if (m.gear_o == 3) ++slew_cycles;
    int e = m.early_i;
    if (e == last_e) ++run; else run = 1;
    last_e = e;
    if (run > longest_step) longest_step = run;
    uint32_t I = m.integ_o;
    if (I + margin < band_lo || I > band_hi + margin) last_out = i;
    if (i >= 100 && i < 300) { sw_early_min = std::fmin(sw_early_min, L.theta); sw_early_max = std::fmax(sw_early_max, L.theta); }
    if (i >= 800) { sw_late_min = std::fmin(sw_late_min, L.theta); sw_late_max = std::fmax(sw_late_max, L.theta); }
  }
  int settle = last_out + 1;
  std::printf("step: fb-to-ref swing = %.2f ps pp (cycles 100..300), %.2f ps pp (800..1000)\n",
              sw_early_max - sw_early_min, sw_late_max - sw_late_min);
  std::printf("step: longest run of equal signs = %d; %d cycles in the slew gear\n",
              longest_step, slew_cycles);
  std::printf("step: overshoot %.2f ps below the steady swing; back within it +- 1 ps %d "
              "cycles after the step\n", overshoot, last_outside + 1);
  check(overshoot <= 0.3 * 25.0 && last_outside + 1 <= 48, "step_recovers",
        "25 ps step: overshoot %.2f ps below the steady swing (limit 30 %%, 7.5 ps), back "
        "within %.2f..%.2f ps %d cycles after the step (limit 48)", overshoot, S.th_min - 1.0,
        S.th_max + 1.0, last_outside + 1);
  check(lost_step == 0 && !m.lol_o, "step_lock_holds",
        "%d of 1000 cycles unlocked after the 25 ps step, loss-of-lock flag %d", lost_step,
        m.lol_o);
  check(settle <= 500, "step_integrator_settles",
        "integrator back within %u..%u LSB (locked band +- %u) %d cycles after the step "
        "(limit 500)", band_lo, band_hi, margin, settle);
  check(sw_late_max - sw_late_min <= 2.0 * S.pp() + 2.0, "step_swing_not_growing",
        "swing %.2f ps pp at the end against %.2f ps pp before the step",
        sw_late_max - sw_late_min, S.pp());
}

// ---- Trimmed start: residual -1..+1 unit, 16 starting phases --------------------------
static void run_trimmed_start() {
  for (int ratio : {24, 12}) {
    int worst = -1, fails = 0, cases = 0;
    double worst_res = 0, worst_ph = 0;
    std::vector<int> all;
    for (int r = -4; r <= 4; ++r) {
      for (int p = 0; p < 16; ++p) {
        Loop L(1000 + 37 * (r + 4) + p);
        L.unit = unit_of(ratio);
        L.c_t = 64.0 + 0.25 * r + 0.01;     // never exactly on a unit
        L.ph0 = p / 16.0;
        int at = L.start(64, ratio, 400);
        ++cases;
        all.push_back(at < 0 ? 9999 : at);
        if (at < 0 || at > 180) ++fails;
        if (at < 0 || at > worst) {
          worst = at < 0 ? 9999 : at; worst_res = 0.25 * r; worst_ph = L.ph0;
        }
      }
    }
    std::sort(all.begin(), all.end());
    check(fails == 0, ratio == 24 ? "trimmed_start_lock_n24" : "trimmed_start_lock_n12",
          "%d of %d starts over 180 cycles; lock after rst_n: median %d, worst %d "
          "(residual %+.2f unit, start phase %.4f)", fails, cases, all[all.size() / 2],
          worst, worst_res, worst_ph);
  }
}

// ---- Noiseless loop, target fraction in 1/64 steps (R9, D1) ----------------------------
static void run_r9_sweep() {
  for (int ratio : {24, 12}) {
    int late = 0, late_track = 0, lost = 0, worst_lock = -1, worst_run = 0, slew = 0;
    long worst_track = -1, reentries = 0;
    double worst_pp = 0, worst_rms = 0, min_chg = 99;
    int worst_j = -1;
    for (int j = 0; j < 64; ++j) {
      Loop L;
      L.noise_ps = 0.0;
      L.unit = unit_of(ratio);
      L.c_t = 64.0 + j / 64.0;
      L.ph0 = 0.97;                         // fb's first rise 120 ps after the release
      int at = L.start(64, ratio, 400);
      if (at < 0 || at > 180) ++late;
      worst_lock = std::max(worst_lock, at < 0 ? 9999 : at);
      long after_track = (at < 0 || L.k_tracking < 0) ? 9999 : L.k_lock - L.k_tracking;
      if (after_track > 64) ++late_track;
      worst_track = std::max(worst_track, after_track);
      reentries += std::max(0L, L.tracking_entries - 1);
      Stats S;
      for (int i = 0; i < 4000; ++i) { L.cycle(); S.take(L, i >= 500); }
      if (S.unlocked || S.lol) ++lost;
      slew += S.slews;
      if (S.pp() > worst_pp) { worst_pp = S.pp(); worst_j = j; }
      worst_rms = std::fmax(worst_rms, S.rms(3500));
      worst_run = std::max(worst_run, S.longest);
      min_chg = std::fmin(min_chg, S.chg_mean());
    }
    char name[64];
    std::snprintf(name, sizeof name, "r9_sweep_n%d_lock", ratio);
    check(late_track == 0 && lost == 0, name,
          "64 target fractions: %d lock later than 64 cycles after entering tracking (worst "
          "%ld; %ld re-entries before lock), %d lost lock within 4000 cycles", late_track,
          worst_track, reentries, lost);
    std::snprintf(name, sizeof name, "r9_sweep_n%d_relock", ratio);
    check(late == 0, name, "64 target fractions: %d lock later than 180 cycles after rst_n "
          "(worst %d; relock budget 180)", late, worst_lock);
    std::printf("r9 N = %d: worst swing %.2f ps pp at fraction %d/64, worst %.2f ps rms; "
                "longest run %d; sign changes in 32 cycles >= %.1f (mean of the worst "
                "fraction); %d slew-gear cycles in all\n", ratio, worst_pp, worst_j,
                worst_rms, worst_run, min_chg, slew);
    std::snprintf(name, sizeof name, "r9_sweep_n%d_swing", ratio);
    check(worst_pp <= 6.0 && worst_rms <= 1.7, name,
          "worst over 64 fractions %.2f ps pp, %.2f ps rms (budget 6 ps pp, 1.7 ps rms)",
          worst_pp, worst_rms);
  }
}

// ---- Slow supply move, 4.9 % of f, N = 24 (R6) -----------------------------------------
static void run_supply_ramp() {
  const double span = 0.049 / 0.0009;       // 54.4 units of fine code
  struct Case { const char* name; double sign; bool expo; };
  for (Case c : {Case{"ramp_up_5us", +1, false}, Case{"ramp_down_5us", -1, false},
                 Case{"step_up_filtered_5us", +1, true}, Case{"step_down_filtered_5us", -1, true}}) {
    Loop L(777);
    double c0 = 64.0 - c.sign * span / 2 + 0.3;
    L.c_t = c0;
    int at = L.start(static_cast<int>(std::lround(c0)), 24, 600);
    uint64_t k0 = L.k + 100;                // the move starts 100 cycles after lock
    L.target = [=](uint64_t k) {
      if (k < k0) return c0;
      double n = double(k - k0);            // reference cycles into the move
      double x = c.expo ? 1.0 - std::exp(-n / 1250.0) : std::fmin(1.0, n / 1250.0);
      return c0 + c.sign * span * x;
    };
    Stats S;
    double th_max = 0;
    for (int i = 0; i < 5000; ++i) {
      L.cycle(); S.take(L, false);
      th_max = std::fmax(th_max, std::fabs(L.theta));
    }
    check(at >= 0 && S.unlocked == 0 && !S.lol, c.name,
          "lock at %d; %d of 5000 cycles unlocked, loss-of-lock %d; |fb-to-ref| <= %.1f ps; "
          "longest run %d; %d cycles in the slew gear; code %d for target %.2f", at, S.unlocked,
          S.lol, th_max, S.longest, S.slews, L.m->code_o, L.c_t);
  }
}

// ---- 500 ppm off with no integrator: no lock (D1) ---------------------------------------
// Tracking forced from a code 0.56 unit off the target, with Ki = 0 in tracking and slew:
// nothing pulls the frequency in, and even the slew gear's Kp (1/2 unit) falls short.
static void run_offset_no_integrator() {
  for (int ratio : {24, 12}) {
    int locked = 0, runs = 0, slips = 0, longest = 0, min_chg = 99;
    for (double off : {+0.56, -0.56}) {
      for (int p = 0; p < 4; ++p) {
        LoopKi0 L(500 + p);
        L.unit = unit_of(ratio);
        L.c_t = 64.3 + off;
        L.ph0 = phase_for(-30.0 + 20.0 * p);
        L.start(64, ratio, 0, 19, 2);       // 64 + 19/64 = 64.30
        Stats S;
        for (int i = 0; i < 4000; ++i) { L.cycle(); S.take(L, false); }
        locked += S.locked;
        slips += S.slips;
        longest = std::max(longest, S.longest);
        min_chg = std::min(min_chg, S.min_chg);
        ++runs;
      }
    }
    char name[64];
    std::snprintf(name, sizeof name, "offset_no_integrator_n%d_no_lock", ratio);
    check(locked == 0, name,
          "code held 0.56 unit (%.0f ppm) off, Ki = 0, %d starts of 4000 cycles: %d cycles "
          "locked; %d slips, longest run %d, fewest sign changes in 32 cycles %d",
          0.56 * unit_of(ratio) * 1e6, runs, locked, slips, longest, min_chg);
  }
}

// ---- Forced tracking from a trimmed code, 20..30 ps from ref (D4) -----------------------
static void run_forced_start() {
  for (int ratio : {24, 12}) {
    int cases = 0, late = 0, lost = 0;
    long worst = -1;
    double worst_res = 0, worst_err = 0, worst_theta = 0;
    std::vector<long> all;
    for (int t = 0; t < 2; ++t) {
      for (int r = -4; r <= 4; ++r) {
        for (double err : {-30.0, -25.0, -20.0, 20.0, 25.0, 30.0}) {
          Loop L(3000 + 97 * cases);
          L.unit = unit_of(ratio);
          double code = 64.0 + (t ? 37.0 : 11.0) / 64.0;   // loaded code
          L.c_t = code + r / 16.0;                         // residual -1/4..+1/4 unit
          L.ph0 = phase_for(err);
          int frac = (int)std::lround((code - 64.0) * 64.0);
          L.start(64, ratio, 0, frac, 2);
          double theta0 = 0;
          for (int i = 0; i < 300; ++i) {
            L.cycle();
            if (L.k_release >= 0 && (long)L.k == L.k_release + 2) theta0 = L.theta;
          }
          long after = L.k_lock < 0 ? 9999 : L.k_lock - L.k_release;
          bool held = L.k_lock >= 0 && L.m->lock_o && !L.m->lol_o;
          ++cases;
          all.push_back(after);
          if (after > 100) ++late;
          if (!held) ++lost;
          if (after > worst) {
            worst = after; worst_res = r / 16.0; worst_err = err; worst_theta = theta0;
          }
        }
      }
    }
    std::sort(all.begin(), all.end());
    char name[64];
    std::snprintf(name, sizeof name, "forced_start_lock_n%d", ratio);
    check(late == 0 && lost == 0, name,
          "%d starts (residual -1/4..+1/4 unit, phase error +-20..30 ps): %d lock later "
          "than 100 cycles after the release, %d not locked at 300; cycles to lock: median "
          "%ld, worst %ld (residual %+.4f unit, phase error %+.0f ps, first edge %+.1f ps)",
          cases, late, lost, all[all.size() / 2], worst, worst_res, worst_err, worst_theta);
  }
}

// ---- Forced gears hold (D4) ------------------------------------------------------------
// Acquisition and settle never shift down; tracking keeps its slew gear and stays through
// a loss of lock, here from a 1 ns reference step.
static void run_forced_gear() {
  int moved[3] = {0, 0, 0}, locked[3] = {0, 0, 0};
  bool relocked = false, lol = false;
  int lost = 0, slew = 0;
  for (int gear = 0; gear < 3; ++gear) {
    Loop L(900 + gear);
    L.c_t = 64.3 + 0.05;
    L.ph0 = phase_for(25.0);
    L.start(64, 24, 0, 19, gear);
    for (int i = 0; i < 3000; ++i) {
      if (gear == 2 && i == 1000) L.ref_shift = 1000.0;
      L.cycle();
      int g = L.m->gear_o;
      bool in_gear = gear == 2 ? (g == 2 || g == 3) : (g == gear);
      if (!in_gear && L.k_release >= 0) ++moved[gear];
      if (L.m->lock_o) ++locked[gear];
      if (gear == 2 && i >= 1000) {
        if (!L.m->lock_o) ++lost;
        if (g == 3) ++slew;
      }
    }
    if (gear == 2) { relocked = L.m->lock_o; lol = L.m->lol_o; }
  }
  check(moved[0] == 0 && moved[1] == 0 && locked[0] == 0 && locked[1] == 0,
        "forced_acquisition_settle_hold", "3000 cycles each: %d and %d cycles out of the "
        "forced acquisition and settle after the release, %d and %d cycles locked", moved[0], moved[1],
        locked[0], locked[1]);
  check(moved[2] == 0 && locked[2] > 0 && lost > 0 && lol && relocked, "forced_tracking_holds",
        "3000 cycles, 1 ns reference step at 1000: %d cycles out of tracking and slew after "
        "the release; after the step %d cycles unlocked, %d in the slew gear, sticky flag %d, locked at the end %d",
        moved[2], lost, slew, lol, relocked);

  // Force raised after the reset sequence
  Loop L(950);
  L.c_t = 64.3;
  int at = L.start(64, 24, 600);
  L.m->force_i = 1; L.m->force_gear_i = 1;
  L.cycle();
  int out = 0;
  for (int i = 0; i < 1000; ++i) { L.cycle(); if (L.m->gear_o != 1) ++out; }
  check(at >= 0 && out == 0, "forced_gear_raised_late",
        "force to settle raised 1 cycle after lock (lock at %d): %d of the next 1000 cycles "
        "out of settle, lock %d", at, out, L.m->lock_o);
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  run_lock_and_step();
  run_trimmed_start();
  run_r9_sweep();
  run_supply_ramp();
  run_offset_no_integrator();
  run_forced_start();
  run_forced_gear();
  std::printf("BENCH %s tb_loop\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
