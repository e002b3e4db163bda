// tb_loop: self-checking Verilator bench of lartic_loop closed around a phase-domain
// loop (second review, case 2; design review R6, R7, R9; architecture, Loop and budgets).
//
// Loop model: one fine unit moves f by `unit` (0.09 % at N = 24, 6.0 GHz; 0.045 % at
// N = 12, 3.0 GHz, where the same capacitor is half the share of a twice larger tank),
// i.e. 3.6 ps (1.8 ps) of fb phase per 4 ns reference cycle. f(c) = f0 (1 - unit (c - c_t))
// with the target code c_t between units (the delta-sigma must dither); c_t may ramp (a
// slow supply move, R6). fb = DCO/N, held while div_rst is high, released at phase ph0
// (fb's first rise (1 - ph0) x 4 ns after the releasing ref edge). The detector takes fb's
// level at each ref rising edge (early = 1 when fb rose within the last half period), the
// logic samples early by one flop at the next edge, as in the real loop (D = 2). Optional
// white frequency noise of the ring: `noise_ps` rms of fb phase a reference cycle, fixed
// seed.
//
// Runs and checks (each prints PASS or FAIL with its figures):
//  1. Lock from a 3.3-unit error (N = 24, 0.2 ps rms noise): lock within 250 cycles; 1500
//     locked cycles: no slew gear, fb-to-ref swing <= 6 ps pp, lock held; a 25 ps
//     reference step: lock held, integrator back in its locked band within 500 cycles,
//     swing not growing. Prints runs of equal signs and sign changes in 32 cycles.
//  2. Trimmed start (R9, architecture relock budget): residual -1..+1 unit in 1/4 steps
//     by 16 starting phases, N = 24 and 12, with noise: lock within 180 cycles of rst_n.
//  3. R9 sweep: noiseless loop, target fraction swept in 1/64-unit steps, N = 24 and 12:
//     lock within 180 cycles, never lost over 4000 cycles; worst swing and longest run.
//  4. R6 supply move: the target ramps by 4.9 % of f (35 mV at 1.4 % per 10 mV) over
//     5 us, up and down, and as a 35 mV step through the regulator's 5 us reference
//     filter; N = 24 from lock: lock held, no loss of lock.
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
#include "verilated.h"

static int n_pass = 0, n_fail = 0;
static void check(bool ok, const char* name, const char* fmt, ...) {
  char buf[400];
  va_list ap;
  va_start(ap, fmt);
  vsnprintf(buf, sizeof buf, fmt, ap);
  va_end(ap);
  std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name, buf);
  (ok ? n_pass : n_fail)++;
}

struct Loop {
  std::unique_ptr<Vlartic_loop> m{new Vlartic_loop};
  const double tref = 4000.0;       // ps
  double unit = 0.0009;             // fraction of f per fine unit
  double c_t = 64.0;                // target (locking) code
  std::function<double(uint64_t)> target;   // optional: c_t by reference cycle
  double t = 0, ph = 0;             // time (ps), fb phase (fb cycles)
  double ref_shift = 0;             // reference phase step (ps, + = ref later)
  bool fb_held = true;              // divider in reset
  double ph0 = 0.75;                // fb phase at divider release
  double noise_ps = 0.2;            // rms fb phase noise a reference cycle
  std::mt19937_64 rng;
  std::normal_distribution<double> gauss{0.0, 1.0};
  uint64_t k = 0;                   // reference rising edges so far
  double theta = 0;                 // fb-to-ref time at the last ref edge (ps, + = fb early)
  bool trace = std::getenv("TB_TRACE") != nullptr;

  explicit Loop(uint64_t seed = 20240611) : rng(seed) {}

  double rate() const {             // fb cycles per ps at the present code
    return (1.0 - unit * (m->code_o - c_t)) / tref;
  }
  bool fb_level() const {
    double f = ph - std::floor(ph);
    return !fb_held && f < 0.5;
  }
  void eval() { m->fb_i = fb_level(); m->eval(); }

  // Advance to time T, toggling fb on the way (the code is constant in between).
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

  // One reference cycle: rising edge (the logic's clock), then the falling edge.
  void cycle() {
    if (target) c_t = target(k);
    double t_rise = (double)k * tref + ref_shift;
    advance_to(t_rise);
    if (!fb_held && noise_ps > 0) {         // noise moves edges, never makes one:
      double np = ph + noise_ps / tref * gauss(rng);   // stay inside this half cycle
      double lo = std::floor(ph * 2.0) / 2.0;
      ph = std::fmin(std::fmax(np, lo + 1e-12), lo + 0.5 - 1e-12);
    }
    bool level = fb_level();
    double f = ph - std::floor(ph);
    theta = (f < 0.5 ? f : f - 1.0) * tref;
    m->ref_i = 1; eval();                   // flops take the previous decision
    m->early_i = level; eval();             // detector decision of this edge
    if (fb_held && !m->div_rst_o) { fb_held = false; ph = ph0; eval(); }
    if (m->div_rst_o) fb_held = true;
    advance_to(t_rise + tref / 2);
    m->ref_i = 0; eval();
    if (trace) std::printf("k=%llu th=%.2f e=%d gear=%d code=%d I=%u lock=%d slip=%d ct=%.3f\n",
                           (unsigned long long)k, theta, (int)m->early_i, m->gear_o, m->code_o,
                           m->integ_o, m->lock_o, m->slip_o, c_t);
    ++k;
  }

  // Reset, then release rst_n; returns the cycle (after rst_n rose) at which lock first
  // rose, or -1 within max_cycles.
  int start(int fine_init, int ratio, int max_cycles) {
    m->rst_ni = 0; m->ref_i = 0; m->early_i = 0; m->fb_i = 0;
    m->band_init_i = 32; m->fine_init_i = fine_init; m->ratio_i = ratio;
    m->eval();
    for (int i = 0; i < 3; ++i) cycle();
    m->rst_ni = 1;
    for (int i = 0; i < max_cycles; ++i) {
      cycle();
      if (m->lock_o) return i;
    }
    return -1;
  }
};

// Statistics of a locked stretch: runs of equal signs, sign changes, swing, rms.
struct Stats {
  int longest = 0, run = 0, last_e = -1, chg = 0, min_chg = 99, windows = 0, n = 0;
  int unlocked = 0, slews = 0, lol = 0;
  double chg_sum = 0, th_min = 1e9, th_max = -1e9, s1 = 0, s2 = 0;
  uint32_t i_min = 1u << 20, i_max = 0;
  void take(const Loop& L, bool swing = true) {
    int e = L.m->early_i;
    if (e == last_e) ++run; else { if (last_e >= 0) ++chg; run = 1; }
    last_e = e;
    if (run > longest) longest = run;
    if ((++n % 32) == 0) { chg_sum += chg; ++windows; if (chg < min_chg) min_chg = chg; chg = 0; }
    if (!L.m->lock_o) ++unlocked;
    if (L.m->gear_o == 3) ++slews;
    lol = L.m->lol_o;
    if (swing) {
      th_min = std::fmin(th_min, L.theta); th_max = std::fmax(th_max, L.theta);
      s1 += L.theta; s2 += L.theta * L.theta;
      i_min = std::min(i_min, L.m->integ_o); i_max = std::max(i_max, L.m->integ_o);
    }
  }
  double pp() const { return th_max - th_min; }
  double rms(int cnt) const { double mu = s1 / cnt; return std::sqrt(std::fmax(0.0, s2 / cnt - mu * mu)); }
  double chg_mean() const { return windows ? chg_sum / windows : 0.0; }
};

static double unit_of(int ratio) { return ratio == 12 ? 0.00045 : 0.0009; }

// ---- 1. lock from 3.3 units, steady state, 25 ps step (second review, case 2) ----------
static void run_lock_and_step() {
  Loop L;
  L.c_t = 67.3;                             // 3.3 units (3 %) from the trimmed code
  auto& m = *L.m;
  int lock_at = L.start(64, 24, 600);
  check(lock_at >= 0 && lock_at <= 250, "lock_from_3_units",
        "lock %d cycles after rst_n (budget 250), gear %d, code %d", lock_at, m.gear_o,
        m.code_o);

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

  // 25 ps reference phase step in tracking.
  uint32_t band_lo = S.i_min, band_hi = S.i_max;
  uint32_t margin = std::max<uint32_t>(16, (band_hi - band_lo) / 4);
  L.ref_shift = 25.0;
  int last_out = -1, lost_step = 0, slew_cycles = 0, longest_step = 0, run = 0, last_e = -1;
  double sw_early_min = 1e9, sw_early_max = -1e9, sw_late_min = 1e9, sw_late_max = -1e9;
  for (int i = 0; i < 1000; ++i) {
    L.cycle();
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

// ---- 2. trimmed start: residual -1..+1 unit, 16 starting phases, N = 24 and 12 ---------
static void run_trimmed_start() {
  for (int ratio : {24, 12}) {
    int worst = -1, fails = 0, cases = 0;
    double worst_res = 0, worst_ph = 0;
    std::vector<int> all;
    for (int r = -4; r <= 4; ++r) {
      for (int p = 0; p < 16; ++p) {
        Loop L(1000 + 37 * (r + 4) + p);
        L.unit = unit_of(ratio);
        L.c_t = 64.0 + 0.25 * r + 0.01;     // 0.01: never exactly on a unit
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

// ---- 3. R9: noiseless loop, target fraction in 1/64 steps, N = 24 and 12 --------------
static void run_r9_sweep() {
  for (int ratio : {24, 12}) {
    int late = 0, lost = 0, worst_lock = -1, worst_run = 0, slew = 0;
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
    check(late == 0 && lost == 0, name,
          "64 target fractions: %d lock later than 180 cycles (worst %d), %d lost lock "
          "within 4000 cycles", late, worst_lock, lost);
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

// ---- 4. R6: slow supply move, 4.9 % of f, N = 24 ----------------------------------------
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

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  run_lock_and_step();
  run_trimmed_start();
  run_r9_sweep();
  run_supply_ramp();
  std::printf("BENCH %s tb_loop\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
