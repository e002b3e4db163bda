// Start-up sequencer bench
#include <algorithm>
#include <cstdarg>
#include <cstdio>
#include <vector>
#include "chip.h"
#include "check.h"

// Start up one DCO model; judge the tap, the flags, byp and the times
// The low end's window, the last before byp falls, must count at band 63, fine 128.
static void start(const Dco& d, int expected_tap, bool expected_flag, bool expected_low,
                  long* worst) {
  Chip c;
  use(c, d);
  c.reset();
  for (int i = 0; i < 4; ++i) c.cycle();
  bool reg_en = c.m->reg_en_o, byp_first = c.m->byp_o;
  std::vector<long> taps;
  long byp_fall = -1, done = -1;
  int last_tap = c.m->vtrim_o, top_tap = 0;
  bool last_byp = c.m->byp_o;
  int low_window = 0, low_window_bad = 0;
  c.m->addr_i = STATUS; c.m->re_i = 1;
  for (long i = 0; i < 20000; ++i) {
    c.cycle();
    if (c.m->vtrim_o != last_tap) taps.push_back(i);
    last_tap = c.m->vtrim_o;
    top_tap = std::max(top_tap, (int)c.m->vtrim_o);
    if (last_byp && !c.m->byp_o) byp_fall = i;
    last_byp = c.m->byp_o;
    // Cycles counted at band 63 before the search: the low end's window
    if (c.m->mon_en_o && c.m->band_o == 63 && c.m->byp_o) {
      ++low_window;
      bool all_on = true;
      for (int w = 0; w < 4; ++w) all_on = all_on && c.m->fine_o[w] == 0xffffffffu;
      low_window_bad += c.m->code_o != 128 || !all_on;
    }
    if (c.m->rdata_o & 4) { done = i + 4; break; }
  }
  c.m->re_i = 0;
  int vtrim = c.read(VTRIM), status = status_of(c);
  bool flag = status & (1 << 12), low = (vtrim >> 3) & 1;
  int tap = vtrim & 7;
  double f_low = c.f0 * c.tap_scale[std::min(tap, 4)] / (1.0 + 63 * c.kb + 128 * c.kf);
  std::printf("seq %s: tap %d after %zu changes, tap_flag %d, low_flag %d (band 63, fine 128 at "
              "%.3f GHz, %.1f counts); byp fell at %ld; search done at %ld (%.2f us)\n", d.name,
              tap, taps.size(), flag, low, f_low, f_low * 128.0, byp_fall, done, done * 0.004);
  if (done < 0 || done > *worst) *worst = done < 0 ? 1L << 30 : done;

  // byp high from the start until the tap is final, 150 cycles after each change
  long last_change = taps.empty() ? -1 : taps.back();
  bool byp_ok = byp_first && byp_fall >= 10000 && (last_change < 0 || byp_fall >= last_change + 150);
  for (size_t i = 1; i < taps.size(); ++i) byp_ok = byp_ok && taps[i] >= taps[i - 1] + 150;
  char name[80];
  std::snprintf(name, sizeof name, "seq_tap_%s", d.name);
  for (char* p = name; *p; ++p) if (*p == ' ') *p = '_';
  check(reg_en && tap == expected_tap && flag == expected_flag && low == expected_low &&
        byp_ok && (int)taps.size() == expected_tap && top_tap == expected_tap &&
        low_window == 64 && low_window_bad == 0 && c.tap_codes_over == 0 && vtrim >> 4 == 0,
        name, "reg_en %d; tap %d (expected %d; highest driven %d), tap_flag %d (expected %d), "
        "low_flag %d (expected %d); %zu tap changes; byp high from the start, fell at %ld, last "
        "tap change at %ld; low end counted %d cycles (64) at band 63 with byp high, %d of "
        "them not at fine 128; %d cycles with vtrim 5..7; VTRIM 0x%04x", reg_en, tap, expected_tap,
        top_tap, flag, expected_flag, low, expected_low, taps.size(), byp_fall, last_change,
        low_window, low_window_bad, c.tap_codes_over, vtrim);
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  long worst = 0;
  // Taps at band 0, fine 0 against F_thr = 7.6 GHz (S1); low end against 3.0 GHz, 384 counts
  start(kDcos[0], 3, false, false, &worst); // 5.76, 6.48, 7.20, 7.92 GHz; low end 2.78 GHz
  start(kDcos[1], 4, false, false, &worst); // 5.20, 5.85, 6.50, 7.15, 7.80 GHz
  start(kDcos[2], 1, false, false, &worst); // 6.88, 7.74 GHz
  Dco fastest = {"fastest", 9.8, 0.0330, 0.0011, 0};
  start(fastest, 0, false, false, &worst);  // 7.84 GHz at the 0.68 tap; low end 2.43 GHz there
  Dco weak = {"none reaches", 4.5, 0.0275, 0.0009, 4};
  start(weak, 4, true, false, &worst);      // 5.40 GHz at tap 4: the highest tap and the flag
  // Low end out of reach: the band bank too small; the tap stays the one band 0 chose
  Dco short_bank = {"low end out of reach", 7.2, 0.0180, 0.0009, 3};
  start(short_bank, 3, false, true, &worst);   // 3.52 GHz at band 63, fine 128
  Dco below = {"low end 2.99 GHz", 7.2, 0.024346, 0.0009, 3};
  start(below, 3, false, false, &worst);    // 382.7 counts: within reach
  Dco above = {"low end 3.03 GHz", 7.2, 0.023789, 0.0009, 3};
  start(above, 3, false, true, &worst);     // 387.8 counts: above 385, out of reach
  std::printf("seq: slowest start-up %.2f us (%ld cycles) from the reset's release to search "
              "done\n", worst * 0.004, worst);
  check(worst <= 15000, "seq_start_up_60us",
        "slowest start-up %.2f us from the reset's release to search done (limit 60 us)",
        worst * 0.004);

  // Enable low stops everything; high again starts over
  {
    Chip c;
    c.reset();
    start_up(c, 20000);
    c.write(RATIO, 24);
    until_lock(c, 1000);
    c.write(CTRL, 0);
    for (int i = 0; i < 4; ++i) c.cycle();
    bool off = !c.m->reg_en_o && c.m->div_rst_o && !c.m->lock_o && ((status_of(c) >> 13) == 0);
    c.write(CTRL, 1);
    long again = start_up(c, 20000);
    check(off && again > 10000, "seq_enable_restarts",
          "enable low: regulator off, dividers held, lock low, state 0: %d; enable high: "
          "search done again after %ld cycles", off, again);
  }

  // Enable low during the search stops the search and its windows
  {
    Chip c;
    c.reset();
    long search_start = -1;
    c.m->addr_i = STATUS; c.m->re_i = 1;
    for (int i = 0; i < 20000 && search_start < 0; ++i) {
      c.cycle();
      if (((c.m->rdata_o >> 13) & 7) == 3) search_start = i;
    }
    c.m->re_i = 0;
    for (int i = 0; i < 500; ++i) c.cycle();
    c.write(CTRL, 0);
    int windows = 0;
    for (int i = 0; i < 300; ++i) {
      c.cycle();
      if (i >= 100) windows += c.m->mon_en_o || c.m->mon_clr_o;
    }
    c.write(CTRL, 1);
    long again = start_up(c, 20000);
    check(search_start > 0 && windows == 0 && again > 10000, "seq_enable_low_in_search",
          "%d cycles with mon_en or mon_clr high 100..300 cycles after enable fell in the search; "
          "search done again %ld cycles after enable rose", windows, again);
  }

  std::printf("BENCH %s tb_seq\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
