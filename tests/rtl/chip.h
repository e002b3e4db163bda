// Lartic chip model around lartic_ctrl
#pragma once
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <vector>
#include "Vlartic_ctrl.h"
#include "verilated.h"

// DCO, dividers, detector and monitor front end, one reference cycle at a time
// f = f0 s(tap) (1 + drift) / (1 + kb band + kf code), GHz. The detector takes fb's level at
// each ref rising edge; the logic takes it by one flop at the next (D = 2). The monitor's
// div2 and ripple count DCO/2 while mon_en is high; q[3] falls once each 16 counts.
struct Chip {
  std::unique_ptr<Vlartic_ctrl> m{new Vlartic_ctrl};
  double f0 = 7.2;                             // GHz, tap scale 1, band 0, fine 0
  double tap_scale[5] = {0.8, 0.9, 1.0, 1.1, 1.2};  // vtrim 0..4: 0.68 .. 0.84 of vdd
  double kb = 0.0275;                          // band capacitance, share of the ring's
  double kf = 0.0009;                          // one fine unit, share of the ring's
  double drift = 0.0;                          // supply or temperature move of f
  double ref_ps = 4000.0;
  double ph = 0, mph = 0, ph0 = 0.75;          // fb phase, monitor DCO/2 phase, fb at release
  bool fb_held = true;
  int count = 0;                               // ripple4 state
  uint64_t k = 0;                              // reference cycles
  int m_moves_outside_reset = 0;
  int last_m = -1;
  int tap_codes_over = 0;                      // cycles with vtrim 5..7 driven

  int tap() const { return m->vtrim_o > 4 ? 4 : m->vtrim_o; }
  double f_ghz() const {
    int code = m->code_o;
    return f0 * tap_scale[tap()] * (1.0 + drift) / (1.0 + kb * m->band_o + kf * code);
  }
  // Fine code that puts band b on f_target, at the present tap
  double fine_for(int band, double f_target) const {
    return (f0 * tap_scale[tap()] * (1.0 + drift) / f_target - 1.0 - kb * band) / kf;
  }
  bool fb_level() const { return !fb_held && (ph - std::floor(ph)) < 0.5; }

  void set_count(int c) {
    count = c & 15;
    m->mon_q_i = count;
    m->eval();
  }
  // Count DCO/2 edges and move fb over dt ps
  void advance(double dt) {
    double f = f_ghz();
    if (m->mon_en_o) {
      mph += f / 2.0 * dt * 1e-3;
      while (mph >= 1.0) { mph -= 1.0; set_count(count + 1); }
    }
    if (!fb_held) {
      int n = 2 * m->m_o;
      double rate = f / n * 1e-3;             // fb cycles a ps
      double end = ph + rate * dt;
      double next = (std::floor(ph * 2.0) + 1.0) / 2.0;
      while (next <= end) {
        ph = next + 1e-12;
        m->fb_i = fb_level(); m->eval();
        next += 0.5;
      }
      ph = end;
      m->fb_i = fb_level(); m->eval();
    }
  }
  void cycle() {
    bool level = fb_level();
    m->ref_i = 1; m->eval();
    m->early_i = level; m->eval();
    if (m->mon_clr_o) set_count(0);
    if (fb_held && !m->div_rst_o) { fb_held = false; ph = ph0; m->fb_i = fb_level(); m->eval(); }
    if (m->div_rst_o) { fb_held = true; m->fb_i = 0; m->eval(); }
    if (last_m >= 0 && (int)m->m_o != last_m && !m->div_rst_o) ++m_moves_outside_reset;
    if (m->vtrim_o > 4) ++tap_codes_over;
    last_m = m->m_o;
    advance(ref_ps / 2);
    m->ref_i = 0; m->eval();
    advance(ref_ps / 2);
    ++k;
  }
  void reset() {
    m->rst_ni = 0; m->ref_i = 0; m->we_i = 0; m->re_i = 0; m->addr_i = 0; m->wdata_i = 0;
    m->early_i = 0; m->fb_i = 0; m->mon_q_i = 0;
    m->eval();
    for (int i = 0; i < 3; ++i) cycle();
    m->rst_ni = 1; m->eval();
    k = 0;
  }
  // Bus: a write takes one cycle, a read two
  void write(int addr, int data) {
    m->addr_i = addr; m->wdata_i = data; m->we_i = 1;
    cycle();
    m->we_i = 0;
  }
  int read(int addr) {
    m->addr_i = addr; m->re_i = 1;
    cycle();
    m->re_i = 0;
    return m->rdata_o;
  }
};

enum {
  CTRL = 0x0, RATIO = 0x1, GAINS = 0x2, LOCK = 0x3, MON_WINDOW = 0x4, MON_THRESH = 0x5,
  MON_COUNT = 0x6, TABLE_SEL = 0x7, BAND_TABLE = 0x8, STATUS = 0x9, VTRIM = 0xA,
  KEPT_FINE = 0xB
};

// DCO models: typical, a slow ring (tap 4), a fast ring (tap 1), the least fine span (R2)
struct Dco { const char* name; double f0, kb, kf; int tap; };
static const Dco kDcos[] = {
  {"typical", 7.2, 0.0275, 0.0009, 3},
  {"slow", 6.5, 0.0250, 0.00085, 4},
  {"fast", 8.6, 0.0330, 0.0011, 1},
  {"least span", 7.2, 0.0300, 0.000763, 3},
};

static void use(Chip& c, const Dco& d) { c.f0 = d.f0; c.kb = d.kb; c.kf = d.kf; }

// Run until STATUS.search_done; cycles from the call, or -1
static long start_up(Chip& c, long limit, std::vector<long>* tap_changes = nullptr,
                     long* byp_fall = nullptr, long* search_start = nullptr) {
  int last_tap = c.m->vtrim_o;
  bool last_byp = c.m->byp_o;
  c.m->addr_i = STATUS; c.m->re_i = 1;
  for (long i = 0; i < limit; ++i) {
    c.cycle();
    if (c.m->vtrim_o != last_tap && tap_changes) tap_changes->push_back(i);
    last_tap = c.m->vtrim_o;
    if (last_byp && !c.m->byp_o && byp_fall) *byp_fall = i;
    last_byp = c.m->byp_o;
    if (search_start && *search_start < 0 && ((c.m->rdata_o >> 13) & 7) == 3) *search_start = i;
    if (c.m->rdata_o & 4) { c.m->re_i = 0; return i; }
  }
  c.m->re_i = 0;
  return -1;
}

// Cycles until lock_o, or -1
static long until_lock(Chip& c, long limit) {
  for (long i = 0; i < limit; ++i) {
    c.cycle();
    if (c.m->lock_o) return i + 1;
  }
  return -1;
}

static int status_of(Chip& c) { return c.read(STATUS); }
static void clear_flags(Chip& c) { c.write(STATUS, (1 << 1) | (1 << 10) | (1 << 11)); }
