// Loop plant around lartic_ctrl
#pragma once
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <random>
#include "Vlartic_ctrl.h"
#include "dco_sets.h"

// Register map
enum Reg : int {
  CTRL = 0x0, RATIO = 0x1, GAINS = 0x2, LOCK = 0x3, MON_WINDOW = 0x4, MON_THRESH = 0x5,
  MON_COUNT = 0x6, TABLE_SEL = 0x7, BAND_TABLE = 0x8, STATUS = 0x9, VTRIM = 0xA, KEPT_FINE = 0xB
};

// CTRL fields
const int CTRL_ENABLE = 1 << 0, CTRL_WARM = 1 << 1, CTRL_RESEARCH = 1 << 2, CTRL_FORCE = 1 << 3,
          CTRL_MON_RUN = 1 << 6;

// STATUS fields
inline int status_lock(int s) { return s & 1; }
inline int status_lol(int s) { return (s >> 1) & 1; }
inline int status_done(int s) { return (s >> 2) & 1; }
inline int status_band_fail(int s) { return (s >> 3) & 0x7f; }
inline int status_mon_flag(int s) { return (s >> 10) & 1; }
inline int status_bad_write(int s) { return (s >> 11) & 1; }
inline int status_tap_flag(int s) { return (s >> 12) & 1; }
inline int status_state(int s) { return (s >> 13) & 7; }

// VTRIM fields
inline int vtrim_tap(int v) { return v & 7; }
inline int vtrim_low_flag(int v) { return (v >> 3) & 1; }

// Loop around the logic, one reference cycle a step
struct Plant {
  std::unique_ptr<Vlartic_ctrl> m{new Vlartic_ctrl};
  const DcoSet& set;
  const double tref = 4000.0;       // ps
  double t = 0;                     // ps
  uint64_t k = 0;                   // reference rising edges so far

  // Supply and temperature
  std::function<double(uint64_t)> vdd_of;   // vdd by reference cycle; the corner's if empty
  double vdd, temp;
  double ref_v = 0;                 // regulator reference, as the vdd it stands for
  double tau_ref;                   // ps
  double bias_v = 0;                // regulator bias after its filters, as the vdd it stands for
  double tau_bias;                  // ps
  double drift = 0;                 // fractional f moved since the search (a case's knob)

  // DCO, divider, detector
  double f_dco = 0;                 // DCO cycles a ps
  int ratio = 0;                    // 2 M, the divider's ratio
  bool div_held = true;
  double release_at = -1;           // ps; a pending release
  double fb_ph = 0;                 // fb cycles since the release
  double start_ps = -30.0;          // fb-to-ref time at the first edge after the release, + = fb early
  double d_release = 30.0;          // ps from ref's edge to the divider's start
  double det_offset = 1.5;          // ps; detector offset
  double noise_ps = 0.2;            // rms fb phase noise a reference cycle
  std::mt19937_64 rng;
  std::normal_distribution<double> gauss{0.0, 1.0};

  // Monitor front end
  // The DCO runs freely, so a window's first count falls wherever its phase then is.
  double mon_ph = 0;                // DCO cycles counted since clear, from the DCO/2 phase then
  double dco_ph = 0;                // DCO/2 phase, DCO cycles mod 2

  // Records
  double theta = 0;                 // fb-to-ref time at the last edge, ps, + = fb early
  long k_release = -1;
  double fb_hist[64] = {0};         // fb phase at each edge since the release, by k mod 64
  long last_edge = -1;              // edge of the newest fb_hist entry
  bool trace = std::getenv("LOGIC_TRACE") != nullptr;
  bool last_lock = false;
  int last_m = -1;
  bool last_div_rst = true;
  int last_band = -1;

  // Checks that hold in every case, counted over the plant's life
  long m_outside_reset = 0;         // m changed while the divider ran
  long tap_over = 0;                // half cycles with vtrim 5..7 driven
  long fine_mismatch = 0;           // fine thermometer against code
  long lock_off_500 = 0;            // lock rose on a window 500 ppm or more off
  long lock_rises = 0;
  double lock_ppm_worst = 0;
  double last_lock_ppm = 0;

  explicit Plant(const DcoSet& s, uint64_t seed = 20261220)
      : set(s), vdd(s.vdd), temp(s.temp), tau_ref(s.tau_ref_us * 1e6), bias_v(s.vdd),
        tau_bias(s.fast.tau_bias_us * 1e6), rng(seed) {}

  // DCO frequency at the logic's present outputs, cycles a ps
  double dco_rate() const {
    if (!m->reg_en_o) return 0.0;
    int band = m->band_o & 63;
    double code = std::fmin(128.0, (double)m->code_o);
    double p0 = 1000.0 / set.f0[band], p1 = 1000.0 / set.f128[band];
    double period = p0 + code / 128.0 * (p1 - p0) + set.extra_ps;
    int tap = m->vtrim_o > 4 ? 4 : m->vtrim_o;
    double gain = set.tap_gain[tap] / set.tap_gain[set.table_tap];
    // Supply: all of it through the reference, less what acts at once or through the bias
    double supply = 1.0 + set.kv * (ref_v - set.vdd) + set.fast.kv * (vdd - ref_v)
                    + set.fast.kv_bias * (bias_v - ref_v);
    double scale = gain * supply * (1.0 + set.kt * (temp - set.temp)) * (1.0 + drift);
    return std::fmax(0.0, scale / period);
  }
  double fb_rate() const { return ratio > 0 ? f_dco / ratio : 0.0; }
  double high_part() const { int mm = ratio / 2; return mm > 0 ? double(mm / 2) / mm : 0.5; }
  // Level of fb at phase p, and the next edge's phase after p
  // Phases within EDGE_EPS of an edge count as past it, so a step never lands short of one.
  static constexpr double EDGE_EPS = 1e-9;
  bool level_at(double p) const {
    double fr = p - std::floor(p), h = high_part();
    return fr < h - EDGE_EPS || fr > 1.0 - EDGE_EPS;
  }
  double next_edge(double p) const {
    double base = std::floor(p), fr = p - base, h = high_part();
    if (fr > 1.0 - EDGE_EPS) return base + 1.0 + h;
    return fr < h - EDGE_EPS ? base + h : base + 1.0;
  }
  bool fb_level() const { return !div_held && level_at(fb_ph); }
  int mon_q() const { return (int)((uint64_t)std::floor(mon_ph / 2.0) & 15); }

  void eval() {
    m->fb_i = fb_level();
    m->mon_q_i = mon_q();
    m->eval();
  }

  // Advance to time T through fb edges, q[3] toggles and the divider's release
  void advance_to(double T) {
    for (;;) {
      double tn = T, rf = fb_rate();
      int what = 0;
      double fb_next = 0, mon_next = 0;
      if (!div_held && rf > 0) {
        fb_next = next_edge(fb_ph);
        double te = t + (fb_next - fb_ph) / rf;
        if (te < tn) { tn = te; what = 1; }
      }
      bool counting = m->mon_en_o && !m->mon_clr_o && f_dco > 0;
      if (counting) {
        mon_next = (std::floor(mon_ph / 16.0) + 1.0) * 16.0;   // q[3] toggles every 8 counts
        double te = t + (mon_next - mon_ph) / f_dco;
        if (te < tn) { tn = te; what = 2; }
      }
      if (div_held && release_at >= 0 && release_at < tn) { tn = release_at; what = 3; }
      if (what == 0) break;
      double dt = tn - t;
      if (!div_held) fb_ph += rf * dt;
      if (counting) mon_ph += f_dco * dt;
      dco_ph = std::fmod(dco_ph + f_dco * dt, 2.0);
      t = tn;
      if (what == 1) fb_ph = fb_next;
      if (what == 2) mon_ph = mon_next;
      if (what == 3) {
        div_held = false;
        release_at = -1;
        double ph0 = std::fmod(1.0 + (start_ps + d_release) / tref, 1.0);
        fb_ph = ph0;
      }
      eval();
    }
    double dt = T - t;
    if (!div_held) fb_ph += fb_rate() * dt;
    if (m->mon_en_o && !m->mon_clr_o) mon_ph += f_dco * dt;
    dco_ph = std::fmod(dco_ph + f_dco * dt, 2.0);
    t = T;
  }

  // Take the logic's outputs after an edge
  // The divider starts d_release after the edge that drops div_rst, with the M of that edge.
  void take_outputs(double t_edge) {
    if (m->mon_clr_o) mon_ph = dco_ph;
    if (m->div_rst_o) {
      if (!div_held) { div_held = true; fb_ph = 0; eval(); }
      release_at = -1;
    } else if (div_held && release_at < 0 && last_div_rst) {
      release_at = t_edge + d_release;
      ratio = 2 * (m->m_o & 15);
    }
    if (m->vtrim_o > 4) ++tap_over;
    int mm = m->m_o & 15;
    if (last_m >= 0 && mm != last_m && !(m->div_rst_o && last_div_rst)) ++m_outside_reset;
    last_m = mm;
    last_div_rst = m->div_rst_o;
    f_dco = dco_rate();

    // Shift the ring's phase at a band hop: the lines' edges kick the ring nodes
    int band = m->band_o & 63;
    if (last_band >= 0 && std::abs(band - last_band) == 1) {
      double shift = set.fast.hop_ps[band > last_band ? 0 : 1];
      if (m->mon_en_o && !m->mon_clr_o) mon_ph -= shift * f_dco;
      // Show the logic at once an fb edge that the shift moved to before now
      if (!div_held) { fb_ph -= shift * fb_rate(); eval(); }
    }
    last_band = band;
  }

  // One reference cycle: rising edge, then falling edge
  void cycle() {
    vdd = vdd_of ? vdd_of(k) : set.vdd;
    if (!m->reg_en_o) ref_v = 0.0;
    else if (m->byp_o) ref_v = vdd;
    else ref_v += (vdd - ref_v) * (1.0 - std::exp(-tref / tau_ref));
    if (!m->reg_en_o) bias_v = vdd;
    else bias_v += (vdd - bias_v) * (1.0 - std::exp(-tref / tau_bias));
    f_dco = dco_rate();

    double t_rise = (double)k * tref;
    advance_to(t_rise);

    // Move fb's phase by the ring's noise, within its half cycle
    if (!div_held && noise_ps > 0) {
      double np = fb_ph + noise_ps / tref * gauss(rng);
      double hi = next_edge(fb_ph);
      double lo = hi - (level_at(fb_ph) ? high_part() : 1.0 - high_part());
      fb_ph = std::fmin(std::fmax(np, lo + 2 * EDGE_EPS), hi - 2 * EDGE_EPS);
    }

    // Decide early: fb's level det_offset after the edge
    bool early = false;
    if (!div_held) {
      early = level_at(fb_ph + fb_rate() * det_offset);
      double f = fb_ph - std::floor(fb_ph);
      theta = (f < 0.5 ? f : f - 1.0) / std::fmax(fb_rate(), 1e-12);
      if (theta > tref / 2 || theta < -tref / 2) theta = 0;
      fb_hist[k % 64] = fb_ph;
      last_edge = (long)k;
    }

    m->ref_i = 1; eval();                   // flops take the previous decision
    m->early_i = early; eval();             // this edge's decision
    take_outputs(t_rise);
    check_lock();

    advance_to(t_rise + tref / 2);
    m->ref_i = 0; eval();
    take_outputs(t_rise + tref / 2);
    if (k_release < 0 && !div_held) k_release = (long)k;
    if (div_held) k_release = -1;
    if (trace)
      std::fprintf(stderr, "k=%llu th=%.1f e=%d gear=%d band=%d code=%d lock=%d rst=%d "
                   "vtrim=%d byp=%d mon=%d f=%.4f\n", (unsigned long long)k, theta, (int)early,
                   m->gear_o, m->band_o, m->code_o, m->lock_o, m->div_rst_o, m->vtrim_o,
                   m->byp_o, m->mon_en_o, f_dco * 1000.0);
    ++k;
  }

  // Mean fb frequency error over the last n edges, ppm; NaN before n edges of a running divider
  double window_ppm(int n = 32) const {
    if (k_release < 0 || div_held || last_edge - n <= k_release) return NAN;
    double a = fb_hist[(last_edge - n) % 64], b = fb_hist[last_edge % 64];
    return ((b - a) / n - 1.0) * 1e6;
  }

  // Judge a lock rise's window and the thermometer
  void check_lock() {
    bool lk = m->lock_o;
    if (lk && !last_lock) {
      ++lock_rises;
      last_lock_ppm = window_ppm();
      if (!(std::fabs(last_lock_ppm) < 500.0)) ++lock_off_500;
      if (!std::isnan(last_lock_ppm)) lock_ppm_worst = std::fmax(lock_ppm_worst, std::fabs(last_lock_ppm));
    }
    last_lock = lk;
    uint32_t want[4] = {0, 0, 0, 0};
    int code = m->code_o;
    for (int i = 0; i < 128 && i < code; ++i) want[i / 32] |= 1u << (i % 32);
    for (int w = 0; w < 4; ++w)
      if (m->fine_o[w] != want[w]) { ++fine_mismatch; break; }
  }

  // Bus: one write, sampled at the next rising edge
  void write(int addr, int data) {
    m->addr_i = addr; m->wdata_i = data; m->we_i = 1;
    cycle();
    m->we_i = 0;
  }

  // Bus: one read; rdata is registered at the edge that samples re
  int read(int addr) {
    m->addr_i = addr; m->re_i = 1;
    cycle();
    m->re_i = 0;
    return m->rdata_o;
  }

  void run(long n) { for (long i = 0; i < n; ++i) cycle(); }

  // Hold rst_n low for 4 cycles, then release it
  void reset() {
    m->rst_ni = 0; m->we_i = 0; m->re_i = 0; m->early_i = 0;
    m->addr_i = 0; m->wdata_i = 0;
    eval();
    run(4);
    m->rst_ni = 1;
    eval();
  }
};
