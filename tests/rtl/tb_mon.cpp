// Frequency monitor bench
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <memory>
#include "Vlartic_mon.h"
#include "verilated.h"
#include "check.h"

// Monitor front end: div2 and ripple4 count DCO/2 while mon_en is high; clr clears them
struct Front {
  std::unique_ptr<Vlartic_mon> m{new Vlartic_mon};
  double rate = 12.0;          // DCO/2 counts a reference cycle (N/2 when on frequency)
  double phase = 0.3;          // DCO/2 phase, counts
  int count = 0;               // ripple4
  long en_cycles = 0, k = 0;
  long clr_at = -1, en_rise = -1, en_fall = -1, done_at = -1, mon_done_at = -1;
  int done_count = -1, mon_flag = -1, mon_done_count = -1;

  void set_count(int c) { count = c & 15; m->mon_q_i = count; m->eval(); }
  void cycle() {
    bool en_before = m->mon_en_o;
    // Sample the pulses in the cycle before the edge that ends the window
    // Ask for no further window once a result is in
    if (m->done_o) { done_at = k; done_count = m->count_o; m->req_i = 0; }
    if (m->mon_done_o) {
      mon_done_at = k; mon_flag = m->mon_flag_o; mon_done_count = m->count_o; m->run_i = 0;
    }
    m->eval();
    m->clk_i = 1; m->eval();
    if (m->mon_clr_o) { set_count(0); clr_at = k; }
    if (!en_before && m->mon_en_o) en_rise = k;
    if (en_before && !m->mon_en_o) en_fall = k;
    if (m->mon_en_o) {
      ++en_cycles;
      phase += rate;
      while (phase >= 1.0) { phase -= 1.0; set_count(count + 1); }
    }
    m->clk_i = 0; m->eval();
    ++k;
  }
  void reset() {
    m->rst_ni = 0; m->clk_i = 0; m->mon_q_i = 0; m->req_i = 0; m->req_window_i = 64;
    m->run_i = 0; m->abort_i = 0; m->ratio_i = 24; m->window_i = 64; m->thresh_i = 2;
    m->eval();
    m->rst_ni = 1; m->eval();
  }
  // One monitor window from idle; the count it reported, or -1
  int monitor_window(double r, int w, int n, int t) {
    rate = r; m->window_i = w; m->ratio_i = n; m->thresh_i = t; m->run_i = 1;
    mon_done_at = -1; en_cycles = 0;
    for (int i = 0; i < w + 10 && mon_done_at < 0; ++i) cycle();
    m->run_i = 0;
    for (int i = 0; i < w + 10; ++i) cycle();   // let a window started meanwhile end
    return mon_done_at < 0 ? -1 : mon_done_count;
  }
};

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Front f;
  f.reset();

  // Window length, clear, wait: W = 64 at N = 24, on frequency
  {
    f.rate = 12.0; f.m->window_i = 64; f.m->ratio_i = 24; f.m->thresh_i = 2; f.m->run_i = 1;
    f.en_cycles = 0; f.mon_done_at = -1;
    for (int i = 0; i < 70 && f.mon_done_at < 0; ++i) f.cycle();
    f.m->run_i = 0;
    for (int i = 0; i < 80; ++i) f.cycle();
    check(f.en_cycles == 64 && f.en_rise == f.clr_at + 1 && f.mon_done_at == f.en_fall + 2,
          "mon_window_timing", "en high %ld cycles (W = 64); clr at %ld, en rose at %ld; en fell "
          "at %ld, count read at edge %ld (2 cycles later)", f.en_cycles,
          f.clr_at, f.en_rise, f.en_fall, f.mon_done_at);
    check(f.mon_done_count == 768 && f.mon_flag == 0, "mon_count_on_frequency",
          "count %d (W N/2 = 768), flag %d", f.mon_done_count, f.mon_flag);
  }

  // Flag when off by more than T, in both directions, not at T
  {
    struct Case { double rate; int w, n, t; bool flag; } cases[] = {
      {12.0 + 3.0 / 64, 64, 24, 2, true},   // +3 counts
      {12.0 - 3.0 / 64, 64, 24, 2, true},   // -3 counts
      {12.0 + 2.0 / 64, 64, 24, 2, false},  // +2 counts
      {12.0 - 2.0 / 64, 64, 24, 2, false},  // -2 counts
      {6.0 * 1.01, 64, 12, 2, true},        // N = 12, +1 %: 3.84 counts
      {6.0 * 0.99, 64, 12, 2, true},        // N = 12, -1 %
      {12.0 * 1.01, 32, 24, 2, true},       // W = 32, +1 %: 3.84 counts
      {12.0, 2048, 24, 0, false},           // W = 2048: 24576 counts, 1536 overflows
      {12.0 * 1.001, 2048, 24, 10, true},   // +0.1 %: 24.6 counts against T = 10
    };
    int wrong = 0, n = 0;
    for (auto& cs : cases) {
      f.phase = 0.0;
      int count = f.monitor_window(cs.rate, cs.w, cs.n, cs.t);
      int expected = cs.w * cs.n / 2;
      bool ok = count >= 0 && (f.mon_flag == 1) == cs.flag;
      std::printf("mon: W = %d, N = %d, T = %d, rate %.4f: count %d (expected %d), flag %d "
                  "(should be %d)\n", cs.w, cs.n, cs.t, cs.rate, count, expected, f.mon_flag,
                  cs.flag);
      wrong += !ok;
      ++n;
    }
    check(wrong == 0, "mon_flag_rule", "%d of %d windows judged wrong", wrong, n);
  }

  // N and W latched at the window's start
  {
    f.rate = 12.0; f.phase = 0.0;
    f.m->window_i = 64; f.m->ratio_i = 24; f.m->thresh_i = 2; f.m->run_i = 1;
    f.mon_done_at = -1; f.en_cycles = 0;
    for (int i = 0; i < 5; ++i) f.cycle();
    f.m->window_i = 32; f.m->ratio_i = 12;
    for (int i = 0; i < 70 && f.mon_done_at < 0; ++i) f.cycle();
    f.m->run_i = 0;
    for (int i = 0; i < 80; ++i) f.cycle();
    check(f.mon_done_count == 768 && f.mon_flag == 0, "mon_latches_n_w",
          "N and W changed in the window: count %d, flag %d (W 64, N 24 kept)",
          f.mon_done_count, f.mon_flag);
  }

  // Abort: no result from the dropped window
  {
    f.rate = 20.0;
    f.m->window_i = 64; f.m->ratio_i = 24; f.m->thresh_i = 2; f.m->run_i = 1;
    f.mon_done_at = -1;
    for (int i = 0; i < 30; ++i) f.cycle();
    f.m->abort_i = 1; f.cycle(); f.m->abort_i = 0; f.m->run_i = 0;
    bool en_after = f.m->mon_en_o;
    for (int i = 0; i < 100; ++i) f.cycle();
    check(f.mon_done_at < 0 && !en_after, "mon_abort", "window dropped: en %d after the abort, "
          "%s", en_after, f.mon_done_at < 0 ? "no result" : "a result came");
  }

  // The sequencer's windows: its own length, its own result, never the monitor's flag
  {
    f.rate = 15.2;                // 7.6 GHz: 972.8 counts in 64 cycles
    f.phase = 0.0;
    f.m->run_i = 1; f.m->req_i = 1; f.m->req_window_i = 64;
    f.done_at = -1; f.mon_done_at = -1; f.en_cycles = 0;
    for (int i = 0; i < 70 && f.done_at < 0; ++i) f.cycle();
    f.m->req_i = 0; f.m->run_i = 0;
    long seq_en = f.en_cycles;
    bool mon_result = f.mon_done_at >= 0;
    for (int i = 0; i < 80; ++i) f.cycle();
    check(f.done_count == 972 && seq_en == 64 && !mon_result, "mon_sequencer_window",
          "count %d (972.8 expected, truncated), en %ld cycles, monitor result %d",
          f.done_count, seq_en, mon_result);
    f.phase = 0.0; f.m->req_i = 1; f.m->req_window_i = 32; f.done_at = -1; f.en_cycles = 0;
    for (int i = 0; i < 40 && f.done_at < 0; ++i) f.cycle();
    f.m->req_i = 0;
    for (int i = 0; i < 10; ++i) f.cycle();
    check(f.done_count == 486 && f.en_cycles == 32, "mon_sequencer_short_window",
          "count %d in a 32-cycle window (486.4 expected), en %ld cycles", f.done_count,
          f.en_cycles);
  }

  // A count far too high saturates rather than wraps
  {
    f.phase = 0.0;
    int count = f.monitor_window(40.0, 2048, 24, 2);
    check(count >= 65520 && f.mon_flag == 1, "mon_saturates",
          "81920 counts in the window: read %d (at least 65520), flag %d", count, f.mon_flag);
  }

  std::printf("BENCH %s tb_mon\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  f.m->final();
  return n_fail ? 1 : 0;
}
