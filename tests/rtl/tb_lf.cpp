// Loop filter bench
#include <cstdio>
#include <cstdint>
#include <cstdarg>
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
    m->gear_i = 0; m->init_i = 0;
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
  check(b.thermo_errors == 0, "thermometer_matches_code", "%llu cycles with a wrong fine bus",
        (unsigned long long)b.thermo_errors);

  std::printf("BENCH %s tb_lf\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  b.m->final();
  return n_fail ? 1 : 0;
}
