// Loop filter bench
#include <cstdio>
#include <cstdint>
#include <cstdarg>
#include <cstdlib>
#include <cmath>
#include <cstring>
#include <memory>
#include "Vlartic_lf.h"
#include "verilated.h"
#include "check.h"


struct Bench {
  std::unique_ptr<Vlartic_lf> m{new Vlartic_lf};
  uint64_t thermo_errors = 0;
  void tick() {
    m->clk_i = 0; m->eval();
    m->clk_i = 1; m->eval();
    // thermometer: fine[k] = 1 for k < code, nothing else
    int code = m->code_o;
    for (int k = 0; k < 128; ++k) {
      bool bit = (m->fine_o[k / 32] >> (k % 32)) & 1;
      if (bit != (k < code)) { ++thermo_errors; break; }
    }
  }
  void reset() {
    m->rst_ni = 0; m->load_i = 0; m->e_i = 0; m->kick_i = 0; m->kick_up_i = 0;
    m->gear_i = 0; m->init_i = 0; m->kp_trk_i = 128; m->ki_trk_i = 4; m->boost_i = 0;
    m->hop_en_i = 0; m->band_min_i = 0; m->band_max_i = 0; m->step_i = 40;
    m->clk_i = 0; m->eval();
    m->rst_ni = 1; m->eval();
  }
  void load(int init) {
    m->load_i = 1; m->init_i = init; tick(); tick(); m->load_i = 0;
  }
};

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Bench b;
  b.reset();

  // R3, top: I at its top, acquisition gear (largest Kp), e = +1 for 100 cycles.
  {
    b.load(128);
    b.m->gear_i = 0; b.m->e_i = 1;
    int prev = b.m->code_o, drops = 0, out = 0, lo = 999, hi = -1;
    for (int i = 0; i < 100; ++i) {
      b.tick();
      int c = b.m->code_o;
      if (c < prev) ++drops;
      if (c > 128) ++out;
      lo = c < lo ? c : lo; hi = c > hi ? c : hi;
      prev = c;
    }
    check(drops == 0 && out == 0 && lo == 128, "r3_top_never_drops",
          "code %d..%d over 100 cycles, %d drops, %d outside 0..128, I = %u", lo, hi, drops,
          out, b.m->integ_o);
  }
  // R3, top approach: from I = 120 units, e = +1 in acquisition: code never drops.
  {
    b.load(120);
    b.m->gear_i = 0; b.m->e_i = 1;
    int prev = -1, drops = 0, out = 0;
    for (int i = 0; i < 100; ++i) {
      b.tick();
      int c = b.m->code_o;
      if (prev >= 0 && c < prev) ++drops;
      if (c > 128) ++out;
      prev = c;
    }
    check(drops == 0 && out == 0 && prev == 128, "r3_top_approach",
          "from 120 with e = +1: %d drops, %d outside 0..128, final code %d", drops, out, prev);
  }
  // R3, bottom: I = 0, acquisition gear, e = -1 for 100 cycles.
  {
    b.load(0);
    b.m->gear_i = 0; b.m->e_i = 0;
    int prev = b.m->code_o, rises = 0, out = 0, hi = -1;
    for (int i = 0; i < 100; ++i) {
      b.tick();
      int c = b.m->code_o;
      if (c > prev) ++rises;
      if (c > 128) ++out;
      hi = c > hi ? c : hi;
      prev = c;
    }
    check(rises == 0 && out == 0 && hi == 0 && b.m->integ_o == 0, "r3_bottom_never_rises",
          "max code %d over 100 cycles, %d rises, %d outside 0..128, I = %u", hi, rises, out,
          b.m->integ_o);
  }
  // R3, dither at both ends: every gear, e alternating in runs, from each end code.
  {
    int out = 0, cycles = 0;
    for (int start : {0, 1, 2, 126, 127, 128}) {
      for (int gear = 0; gear < 4; ++gear) {
        b.load(start);
        b.m->gear_i = gear;
        for (int i = 0; i < 300; ++i) {
          b.m->e_i = ((i / 3) % 2) ^ (start > 64);
          b.m->kick_i = (i % 37) == 0; b.m->kick_up_i = (start > 64);
          b.tick();
          ++cycles;
          if (b.m->code_o > 128) ++out;
        }
        b.m->kick_i = 0;
      }
    }
    check(out == 0, "r3_dsm_in_range", "%d of %d cycles outside 0..128", out, cycles);
  }
  // R4: tracking gear, e = +1 for 256 cycles: I moves by exactly 256 * 4 LSB.
  {
    b.load(64);
    b.m->gear_i = 2; b.m->e_i = 1;
    uint32_t i0 = b.m->integ_o;
    for (int i = 0; i < 256; ++i) b.tick();
    int32_t moved = (int32_t)b.m->integ_o - (int32_t)i0;
    check(moved == 256 * 4, "r4_tracking_ki_exact", "I moved %d LSB, expected %d", moved,
          256 * 4);
    b.m->e_i = 0;
    uint32_t i1 = b.m->integ_o;
    for (int i = 0; i < 256; ++i) b.tick();
    moved = (int32_t)b.m->integ_o - (int32_t)i1;
    check(moved == -256 * 4, "r4_tracking_ki_exact_down", "I moved %d LSB, expected %d",
          moved, -256 * 4);
  }
  // D2: the gain ladder, each step's Ki from I and its Kp from the code, e = +1 then -1
  {
    struct Step { int gear, level, kp, ki; };
    const Step steps[4] = {{0, 0, 32768, 2048}, {0, 1, 8192, 256}, {1, 0, 2048, 64}, {1, 1, 512, 16}};
    int bad = 0;
    char got[200] = "";
    for (const Step& st : steps) {
      b.load(64);
      b.m->gear_i = st.gear; b.m->level_i = st.level; b.m->e_i = 1;
      uint32_t i0 = b.m->integ_o;
      for (int i = 0; i < 8; ++i) b.tick();
      int32_t up = (int32_t)b.m->integ_o - (int32_t)i0;
      // the code holds I + Kp within the dither's one unit
      int want_code = (int)((b.m->integ_o + st.kp) >> 10);
      int code_up = b.m->code_o;
      b.m->e_i = 0;
      uint32_t i1 = b.m->integ_o;
      for (int i = 0; i < 8; ++i) b.tick();
      int32_t down = (int32_t)b.m->integ_o - (int32_t)i1;
      if (up != 8 * st.ki || down != -8 * st.ki || std::abs(code_up - want_code) > 1) ++bad;
      std::snprintf(got + std::strlen(got), sizeof got - std::strlen(got), " %d/%d: I %+d %+d, code %d (I + Kp %d);",
                    st.gear, st.level, up, down, code_up, want_code);
    }
    b.m->level_i = 0;
    check(bad == 0, "d2_gain_ladder", "gear/step, 8 cycles each sign:%s expected Ki x 8 = 16384, "
          "2048, 512, 128 LSB", got);
  }
  // R6, R7: slew gear, Kp x4 in both steps and Ki x32 in the second only, e = +1 then -1.
  // Kp is the mean of code - I over 64 cycles (the dither's error stays under 1/32 unit).
  {
    struct Step { int level, kp, ki; };
    const Step steps[2] = {{0, 512, 4}, {1, 512, 128}};
    int bad = 0;
    char got[240] = "";
    for (const Step& st : steps) {
      for (int e : {1, 0}) {
        b.load(64);
        b.m->gear_i = 3; b.m->level_i = st.level; b.m->e_i = e;
        uint32_t i0 = b.m->integ_o;
        long excess = 0;
        for (int i = 0; i < 64; ++i) {
          b.tick();
          excess += (long)b.m->code_o * 1024 - (long)b.m->integ_o;
        }
        int32_t moved = (int32_t)b.m->integ_o - (int32_t)i0;
        double kp = excess / 64.0;
        int sign = e ? 1 : -1;
        if (moved != sign * 64 * st.ki || std::abs(kp - sign * st.kp) > 64) ++bad;
        std::snprintf(got + std::strlen(got), sizeof got - std::strlen(got),
                      " step %d e %+d: I %+d, Kp %+.0f;", st.level, sign, moved, kp);
      }
    }
    b.m->gear_i = 0; b.m->level_i = 0;
    check(bad == 0, "slew_gear_gains", "64 cycles each:%s expected I +-256 and +-8192, Kp +-512 "
          "(tracking 128 and 4 LSB)", got);
  }
  // E2: the slew gear's Ki doubled per boost step in its second step only, e = +1
  {
    struct Boost { int gear, level, boost, ki; };
    const Boost cases[5] = {{3, 1, 1, 256}, {3, 1, 3, 1024}, {3, 0, 3, 4}, {2, 0, 3, 4},
                            {1, 1, 3, 16}};
    int bad = 0;
    char got[240] = "";
    for (const Boost& c : cases) {
      b.load(64);
      b.m->gear_i = c.gear; b.m->level_i = c.level; b.m->boost_i = c.boost; b.m->e_i = 1;
      uint32_t i0 = b.m->integ_o;
      for (int i = 0; i < 16; ++i) b.tick();
      int32_t moved = (int32_t)b.m->integ_o - (int32_t)i0;
      if (moved != 16 * c.ki) ++bad;
      std::snprintf(got + std::strlen(got), sizeof got - std::strlen(got),
                    " gear %d/%d boost %d: I %+d (want %+d);", c.gear, c.level, c.boost, moved,
                    16 * c.ki);
    }
    b.m->gear_i = 0; b.m->level_i = 0; b.m->boost_i = 0;
    check(bad == 0, "slew_boost_gains", "16 cycles each:%s", got);
  }
  // R6: band hop after 8 cycles beyond 7/8, I down by the step; and the mirror
  {
    b.m->hop_en_i = 1; b.m->step_i = 40; b.m->gear_i = 2;
    b.load(113);
    int up_at = -1, down = 0;
    uint32_t before = 0, after = 0;
    for (int i = 0; i < 20 && up_at < 0; ++i) {
      b.m->e_i = i & 1;
      b.m->clk_i = 0; b.m->eval();
      if (b.m->hop_up_o) { up_at = i; before = b.m->integ_o; }
      down += b.m->hop_down_o;
      b.tick();
      if (up_at >= 0) after = b.m->integ_o;
    }
    int32_t step = (int32_t)before - (int32_t)after;
    check(up_at == 8 && down == 0 && std::abs(step - 40 * 1024) <= 4, "r6_hop_up",
          "hop up at cycle %d beyond 7/8 (expected 8), I down by %d LSB (40 units = %d, "
          "+- Ki), %d hops down", up_at, step, 40 * 1024, down);
    b.load(15);
    int down_at = -1, up = 0;
    for (int i = 0; i < 20 && down_at < 0; ++i) {
      b.m->e_i = i & 1;
      b.m->clk_i = 0; b.m->eval();
      if (b.m->hop_down_o) { down_at = i; before = b.m->integ_o; }
      up += b.m->hop_up_o;
      b.tick();
      if (down_at >= 0) after = b.m->integ_o;
    }
    step = (int32_t)after - (int32_t)before;
    check(down_at == 8 && up == 0 && std::abs(step - 40 * 1024) <= 4, "r6_hop_down",
          "hop down at cycle %d below 1/8 (expected 8), I up by %d LSB, %d hops up", down_at,
          step, up);
    // No hop past band 63, none in the middle of the range
    b.m->band_max_i = 1;
    b.load(120);
    int hops = 0;
    for (int i = 0; i < 50; ++i) { b.m->clk_i = 0; b.m->eval(); hops += b.m->hop_up_o; b.tick(); }
    b.m->band_max_i = 0;
    b.load(100);
    for (int i = 0; i < 50; ++i) {
      b.m->e_i = i & 1; b.m->clk_i = 0; b.m->eval();
      hops += b.m->hop_up_o + b.m->hop_down_o; b.tick();
    }
    check(hops == 0, "r6_hop_limits", "%d hops at band 63 or with I at 100 units", hops);
    b.m->hop_en_i = 0;
  }
  check(b.thermo_errors == 0, "thermometer_matches_code", "%llu cycles with a wrong fine bus",
        (unsigned long long)b.thermo_errors);

  std::printf("BENCH %s tb_lf\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  b.m->final();
  return n_fail ? 1 : 0;
}
