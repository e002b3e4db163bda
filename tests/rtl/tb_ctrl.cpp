// Control logic bench
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <string>
#include <vector>
#include "chip.h"
#include "check.h"

// ---- RATIO writes, relock, warm start, monitor ------------------------------------------
static void run_ratio_writes() {
  Chip c;
  c.reset();
  start_up(c, 20000);
  c.write(MON_WINDOW, 64);
  c.write(MON_THRESH, 2);
  c.write(CTRL, 1 | (1 << 6));              // enable, monitor windows back to back

  // Cold start at N = 24
  c.write(RATIO, 24);
  long cold24 = until_lock(c, 2000);
  clear_flags(c);
  for (int i = 0; i < 600; ++i) c.cycle();
  int count = c.read(MON_COUNT), st = status_of(c);
  c.write(TABLE_SEL, 24);
  int kept24 = c.read(KEPT_FINE);
  std::printf("ratio: cold lock at N = 24 after %ld cycles; MON_COUNT %d (W N/2 = 768); "
              "kept code %d valid %d\n", cold24, count, kept24 & 255, kept24 >> 15);
  check(cold24 > 0 && cold24 <= 250, "ratio_cold_lock_n24", "lock %ld cycles after the RATIO "
        "write (relock limit 250)", cold24);
  check(std::abs(count - 768) <= 1 && !(st & (1 << 10)), "mon_count_locked_n24",
        "MON_COUNT %d against 768 +- 1, mon_flag %d", count, (st >> 10) & 1);
  check(kept24 >> 15, "kept_code_while_locked", "KEPT_FINE 0x%04x at N = 24", kept24);

  // Change to N = 12 in lock: watch the mode change cycle by cycle
  clear_flags(c);
  int lock_low = 0, div_rst_cycles = 0, gear_first = -1, lock_first = -1;
  c.m->addr_i = RATIO; c.m->wdata_i = 12; c.m->we_i = 1;
  c.cycle();
  c.m->we_i = 0;
  lock_first = c.m->lock_o;
  gear_first = c.m->gear_o;
  long relock12 = -1;
  bool lock_seen = false;
  for (int i = 0; i < 2000; ++i) {
    div_rst_cycles += c.m->div_rst_o;
    if (!lock_seen && !c.m->lock_o) ++lock_low;
    if (c.m->lock_o && !lock_seen) { lock_seen = true; relock12 = i + 1; }
    c.cycle();
  }
  st = status_of(c);
  std::printf("ratio: 24 -> 12: lock %d and gear %d after the write edge; div_rst %d cycles; "
              "relock %ld cycles\n", lock_first, gear_first, div_rst_cycles, relock12);
  check(lock_first == 0 && gear_first == 0 && div_rst_cycles == 2 && lock_low >= 32,
        "ratio_write_mode_change", "lock %d, gear %d at once; dividers in reset %d cycles "
        "(expected 2); lock low %d cycles (at least 32)", lock_first, gear_first,
        div_rst_cycles, lock_low);
  check(relock12 > 0 && relock12 <= 250, "ratio_cold_lock_n12", "lock %ld cycles after the "
        "RATIO write (relock limit 250)", relock12);
  check(!(st & (1 << 10)), "mon_no_flag_on_ratio_write",
        "mon_flag %d after a RATIO write inside monitor windows", (st >> 10) & 1);
  count = c.read(MON_COUNT);
  check(std::abs(count - 384) <= 1, "mon_count_locked_n12", "MON_COUNT %d against 384 +- 1",
        count);

  check(c.m_moves_outside_reset == 0, "ratio_m_in_reset_only",
        "%d moves of m outside div_rst", c.m_moves_outside_reset);

  // Search again: kept codes dropped, the ratio relocks from the new table
  c.write(TABLE_SEL, 12);
  bool kept_before = c.read(KEPT_FINE) >> 15;
  c.write(CTRL, 1 | (1 << 2) | (1 << 6));
  c.write(RATIO, 22);
  st = status_of(c);
  bool refused = st & (1 << 11);
  long done = start_up(c, 5000);
  c.write(TABLE_SEL, 24);
  int kept_after = c.read(KEPT_FINE);
  long relock = until_lock(c, 2000);
  check(kept_before && refused && done > 0 && !(kept_after >> 15) && relock > 0,
        "research_drops_kept", "kept valid %d before; RATIO refused during the search %d; "
        "search done after %ld cycles; kept valid %d after; relock %ld cycles after",
        kept_before, refused, done, kept_after >> 15, relock);
}

// Start up, lock at N = 24 and hold 200 cycles
static void lock_at_24(Chip& c) {
  c.reset();
  start_up(c, 20000);
  c.write(RATIO, 24);
  until_lock(c, 2000);
  for (int i = 0; i < 200; ++i) c.cycle();
}

// ---- Warm start and loss of lock ------------------------------------------------------
static void run_warm_and_loss() {
  Chip c;
  lock_at_24(c);
  c.write(TABLE_SEL, 24);
  int kept = c.read(KEPT_FINE) & 255;

  // Warm: the kept code loads, then the same phase pull-in as a cold start (upper step, Kp 32)
  c.write(CTRL, 1 | 2);
  c.write(RATIO, 24);
  int load = -1, swing = 0;
  for (int i = 0; i < 12; ++i) {
    c.cycle();
    if (i == 1) load = c.m->code_o;
    if (i >= 2) swing = std::max(swing, std::abs((int)c.m->code_o - kept));
  }
  // Cold: the table's fine start loads, same pull-in
  c.write(CTRL, 1);
  c.write(RATIO, 24);
  int cold_swing = 0;
  c.write(TABLE_SEL, 24);
  int start = (c.read(BAND_TABLE) >> 6) & 255;
  for (int i = 0; i < 10; ++i) {
    c.cycle();
    cold_swing = std::max(cold_swing, std::abs((int)c.m->code_o - start));
  }
  // Kp 32 swings the code 30 units or more either way; without the pull-in, 8 + a few
  check(load == kept && swing >= 30 && cold_swing >= 30, "warm_start_pull_in",
        "warm: code %d at the load (kept %d), swing %d units in 10 cycles (pull-in Kp 32: at "
        "least 30); cold: swing %d units", load, kept, swing, cold_swing);

  // Loss of lock: a 2 % jump of the DCO slips; the loop relocks from the present band
  until_lock(c, 2000);
  for (int i = 0; i < 100; ++i) c.cycle();
  clear_flags(c);
  int band = c.m->band_o;
  // Move the table's band away: a relock from the table would show it
  c.write(TABLE_SEL, 24);
  int entry = c.read(BAND_TABLE);
  c.write(BAND_TABLE, (entry & ~63) | (band + 3));
  c.drift = 0.02;
  bool lost = false, acquired = false;
  long relock = -1;
  for (int i = 0; i < 1500; ++i) {
    c.cycle();
    if (!c.m->lock_o) lost = true;
    if (lost && c.m->gear_o == 0) acquired = true;
    if (lost && c.m->lock_o) { relock = i; break; }
  }
  int st = status_of(c);
  check(lost && acquired && relock > 0 && c.m->band_o == band && (st & 2),
        "loss_relocks_from_band", "lock lost %d, acquisition %d, relock after %ld cycles, band "
        "%d (was %d; table band %d), loss-of-lock flag %d", lost, acquired, relock, c.m->band_o,
        band, band + 3, (st >> 1) & 1);
}

// ---- A relock that hops corrects its own entry alone --------------------------------------
// N = 12's entry written three bands fast: its relock hops to the band it locks in, and no
// other entry moves (a hop before the first lock is the entry's error, not a drift).
static void run_hop_own_entry() {
  Chip c;
  lock_at_24(c);
  int before[7];
  for (int i = 0; i < 7; ++i) { c.write(TABLE_SEL, 12 + 2 * i); before[i] = c.read(BAND_TABLE); }
  int band12 = before[0] & 63;
  c.write(TABLE_SEL, 12);
  c.write(BAND_TABLE, (before[0] & ~63) | (band12 - 3));
  c.write(RATIO, 12);
  long relock = until_lock(c, 2000);
  for (int i = 0; i < 300; ++i) c.cycle();
  int moved = 0;
  std::string list;
  for (int i = 1; i < 7; ++i) {
    c.write(TABLE_SEL, 12 + 2 * i);
    int e = c.read(BAND_TABLE);
    if (e != before[i]) {
      ++moved;
      char b[48];
      std::snprintf(b, sizeof b, " %d:%d/%d->%d/%d", 12 + 2 * i, before[i] & 63,
                    (before[i] >> 6) & 255, e & 63, (e >> 6) & 255);
      list += b;
    }
  }
  c.write(TABLE_SEL, 12);
  int own = c.read(BAND_TABLE);
  check(relock > 0 && c.m->band_o != band12 - 3 && (own & 63) == c.m->band_o && moved == 0,
        "hop_corrects_own_entry", "N = 12 written at band %d (searched %d): lock after %ld "
        "cycles in band %d, its entry now band %d; %d other entries moved%s", band12 - 3,
        band12, relock, (int)c.m->band_o, own & 63, moved, list.c_str());
}

// ---- Relock from a written table (D2) -----------------------------------------------------
// Cold: the fine start off by -26..+26 units; warm: the kept code off by 0..+-16 units.
// Both phase signs at the divider's release: fb 400 ps early (phase 0.1) or late (0.9).
static void sweep(bool warm) {
  const int cold_off[] = {-26, -20, -12, -6, 0, 6, 12, 20, 26};
  const int warm_off[] = {-16, -8, -4, -2, 0, 2, 4, 8, 16};
  const double phases[] = {0.1, 0.9};
  for (int n : {24, 12}) {
    Chip c;
    c.reset();
    start_up(c, 20000);
    c.write(CTRL, 1 | (warm ? 2 : 0));
    c.write(TABLE_SEL, n);
    int entry = c.read(BAND_TABLE), kept = c.read(KEPT_FINE);
    int band = entry & 63;
    double x = c.fine_for(band, n * 0.25);
    long worst = 0;
    int over_budget = 0, runs = 0;
    double worst_off = 0, worst_phase = 0;
    for (int off : warm ? warm_off : cold_off) {
      for (double ph : phases) {
        int code = std::max(0, std::min(128, (int)std::lround(x + off)));
        if (warm)
          c.write(KEPT_FINE, (1 << 15) | (kept & 0x7F00) | code);
        else
          c.write(BAND_TABLE, (1 << 15) | (code << 6) | band);
        c.ph0 = ph;
        c.write(RATIO, n);
        long at = until_lock(c, 1000);
        if (at < 0) at = 1L << 20;
        ++runs;
        if (std::getenv("TB_TRACE"))
          std::printf("%s N = %d: %+d units, phase %.1f: lock %ld\n", warm ? "warm" : "cold", n,
                      off, ph, at);
        over_budget += at > (warm ? 100 : 180);
        if (at > worst) { worst = at; worst_off = off; worst_phase = ph; }
      }
    }
    char name[64], budget[64];
    std::snprintf(name, sizeof name, "%s_relock_n%d", warm ? "warm" : "cold", n);
    std::snprintf(budget, sizeof budget, "%s_relock_budget_n%d", warm ? "warm" : "cold", n);
    check(worst <= 250, name, "%d starts: worst lock %ld cycles after the RATIO write (limit "
          "250, D2) at %+.0f units, fb %s", runs, worst, worst_off, worst_phase < 0.5 ?
          "400 ps early" : "400 ps late");
    check(over_budget == 0, budget, "%d of %d starts lock later than %d cycles (architecture "
          "budget); worst %ld", over_budget, runs, warm ? 100 : 180, worst);
  }
}
static void run_cold_relock() { sweep(false); }
static void run_warm_relock() { sweep(true); }

// ---- Band hop under a supply drift ------------------------------------------------------
static void run_hop() {
  Chip c;
  c.reset();
  start_up(c, 20000);
  c.write(RATIO, 24);
  long lock = until_lock(c, 2000);
  int band0 = c.m->band_o, unlocked = 0, hops = 0, last_band = band0;
  // 6 % faster over 25 us: the code must climb past 7/8 of the fine range
  for (int i = 0; i < 8000; ++i) {
    c.drift = 0.06 * std::min(1.0, i / 6250.0);
    c.cycle();
    if (c.m->band_o != last_band) ++hops;
    last_band = c.m->band_o;
    if (i > 200 && !c.m->lock_o) ++unlocked;
  }
  c.write(TABLE_SEL, 24);
  int entry = c.read(BAND_TABLE), st = status_of(c);
  std::printf("hop: lock %ld; band %d -> %d in %d hops; table band %d; code %d; %d cycles "
              "unlocked; loss of lock %d\n", lock, band0, c.m->band_o, hops, entry & 63,
              c.m->code_o, unlocked, (st >> 1) & 1);

  // The other ratios' entries moved with the drift (R6): each start against the model's
  // code for its band at the drifted DCO; unmoved, N = 12 would be about 130 units off
  double worst_start = 0;
  int worst_n = 0;
  std::string starts;
  for (int n = 12; n <= 22; n += 2) {
    c.write(TABLE_SEL, n);
    int e = c.read(BAND_TABLE);
    double off = ((e >> 6) & 255) - c.fine_for(e & 63, n * 0.25);
    if (std::fabs(off) > std::fabs(worst_start)) { worst_start = off; worst_n = n; }
    char b[40];
    std::snprintf(b, sizeof b, " %d:%d/%d(%+.1f)", n, e & 63, (e >> 6) & 255, off);
    starts += b;
  }
  check(std::fabs(worst_start) <= 20.0, "drift_moves_table", "after a 6 %% drift at N = 24, "
        "worst fine start %+.1f units from the model's at N = %d (limit 20: 8 units of drift at "
        "N = 24 before a move is 16 at N = 12, plus the search's residual); N:band/fine%s",
        worst_start, worst_n, starts.c_str());

  check(hops >= 1 && c.m->band_o > band0 && (entry & 63) == c.m->band_o, "hop_follows_drift",
        "band %d -> %d in %d hops, table band %d", band0, c.m->band_o, hops, entry & 63);
  check(unlocked == 0 && !(st & 2), "hop_keeps_lock", "%d cycles unlocked, loss of lock %d",
        unlocked, (st >> 1) & 1);

  // The drift undone at once: lock is lost, the loop relocks in another band, and the
  // entries move back, each drift counted once
  c.drift = 0.0;
  long back = -1;
  bool lost = false;
  for (int i = 0; i < 3000 && back < 0; ++i) {
    c.cycle();
    if (!c.m->lock_o) lost = true;
    if (lost && c.m->lock_o) back = i;
  }
  for (int i = 0; i < 200; ++i) c.cycle();
  double worst_back = 0;
  int worst_back_n = 0;
  std::string starts_back;
  for (int n = 12; n <= 22; n += 2) {
    c.write(TABLE_SEL, n);
    int e = c.read(BAND_TABLE);
    double off = ((e >> 6) & 255) - c.fine_for(e & 63, n * 0.25);
    if (std::fabs(off) > std::fabs(worst_back)) { worst_back = off; worst_back_n = n; }
    char b[40];
    std::snprintf(b, sizeof b, " %d:%d/%d(%+.1f)", n, e & 63, (e >> 6) & 255, off);
    starts_back += b;
  }
  check(back > 0 && std::fabs(worst_back) <= 20.0, "drift_back_moves_table", "drift undone at "
        "once: relock after %ld cycles in band %d; worst fine start %+.1f units from the "
        "model's at N = %d (limit 20); N:band/fine%s", back, c.m->band_o, worst_back,
        worst_back_n, starts_back.c_str());
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  run_ratio_writes();
  run_warm_and_loss();
  run_hop_own_entry();
  run_cold_relock();
  run_warm_relock();
  run_hop();
  std::printf("BENCH %s tb_ctrl\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
