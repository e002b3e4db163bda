// Start-up sequencer bench
#include <cstdarg>
#include <cstdio>
#include <vector>
#include "chip.h"
#include "check.h"

// Start up one DCO model; judge the tap, byp and the times
static void start(const Dco& d, int expected_tap, bool expected_flag, long* worst) {
  Chip c;
  use(c, d);
  c.reset();
  for (int i = 0; i < 4; ++i) c.cycle();
  bool reg_en = c.m->reg_en_o, byp_first = c.m->byp_o;
  std::vector<long> taps;
  long byp_fall = -1, search_start = -1;
  long done = start_up(c, 20000, &taps, &byp_fall, &search_start);
  if (done >= 0) done += 4;
  int vtrim = c.read(VTRIM), status = status_of(c);
  bool flag = status & (1 << 12);
  std::printf("seq %s: tap %d after %zu changes, tap_flag %d; byp fell at %ld; search done at "
              "%ld (%.2f us)\n", d.name, vtrim, taps.size(), flag, byp_fall, done, done * 0.004);
  if (done < 0 || done > *worst) *worst = done < 0 ? 1L << 30 : done;

  // byp high from the start until the tap is final, 150 cycles after each change
  long last_change = taps.empty() ? -1 : taps.back();
  bool byp_ok = byp_first && byp_fall >= 10000 && (last_change < 0 || byp_fall >= last_change + 150);
  for (size_t i = 1; i < taps.size(); ++i) byp_ok = byp_ok && taps[i] >= taps[i - 1] + 150;
  char name[80];
  std::snprintf(name, sizeof name, "seq_tap_%s", d.name);
  for (char* p = name; *p; ++p) if (*p == ' ') *p = '_';
  check(reg_en && vtrim == expected_tap && flag == expected_flag && byp_ok &&
        (int)taps.size() == expected_tap, name,
        "reg_en %d; tap %d (expected %d), tap_flag %d (expected %d); %zu tap changes; byp high "
        "from the start, fell at %ld, last tap change at %ld", reg_en, vtrim, expected_tap, flag,
        expected_flag, taps.size(), byp_fall, last_change);
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  long worst = 0;
  // Taps at band 0, fine 0 against F_thr = 7.6 GHz (S1)
  start(kDcos[0], 2, false, &worst);        // 6.48, 7.20, 7.92 GHz
  start(kDcos[1], 3, false, &worst);        // 5.85, 6.50, 7.15, 7.80 GHz
  start(kDcos[2], 0, false, &worst);        // 7.74 GHz at tap 0
  Dco weak = {"none reaches", 4.5, 0.0275, 0.0009, 3};
  start(weak, 3, true, &worst);             // 5.40 GHz at tap 3: the highest tap and the flag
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
