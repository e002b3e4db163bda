// Logic bench around lartic_ctrl
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>
#include "verilated.h"
#include "check.h"
#include "plant.h"

static const int RATIOS[7] = {12, 14, 16, 18, 20, 22, 24};
static const double F_REF_GHZ = 0.25;
static const double F_THR_GHZ = 7.6;       // tap threshold at band 0, fine 0
static const int TOP_TAP = 4;              // taps 0..4: vdd x (0.68 + 0.04 tap)
static const double F_LOW_GHZ = 3.0;       // range's low end, N = 12
static const int LOW_COUNT = 385;          // lartic_seq's: 3.0 GHz reads 384 +- 1 over 64 cycles
static const long START_LIMIT = 15000;     // 60 us of start-up
static const long RELOCK_LIMIT = 250;      // cycles a relock may take
static const long RELOCK_BUDGET = 180;     // cycles a relock is budgeted, reported
static const long WAIT_LIMIT = 2000;       // cycles a case waits for lock before it gives up
static const int KEPT_HOLD = 64;           // cycles held in lock before the next write
// fb-to-ref at the first edge after the release, ps, + = fb early: the divider's natural
// release phase (about 30 ps) of either sign, and a far phase of either sign
static const double NEAR_STARTS[2] = {30.0, -30.0};
static const double FAR_STARTS[2] = {1000.0, -1000.0};

static long total_steps = 0;
static FILE* csv = nullptr;
static const char* only = nullptr;         // run only the case of this name

// Case selection: every case runs unless --case names one
static bool wanted(const std::string& name) { return !only || name == only; }

// Checks of every run, summed over a corner
struct Invariants { long m_out = 0, fine_bad = 0, off500 = 0, rises = 0, tap_over = 0; };
static Invariants inv;

// Count a finished plant's cycles and its standing checks
static void tally(const Plant& P) {
  total_steps += (long)P.k;
  inv.m_out += P.m_outside_reset;
  inv.fine_bad += P.fine_mismatch;
  inv.off500 += P.lock_off_500;
  inv.rises += P.lock_rises;
  inv.tap_over += P.tap_over;
}

// Fine unit at band, code: fractional f of one unit
static double unit_at(const DcoSet& s, int band, double code) {
  double p0 = 1000.0 / s.f0[band], p1 = 1000.0 / s.f128[band];
  double p = p0 + code / 128.0 * (p1 - p0) + s.extra_ps;
  return (p1 - p0) / 128.0 / p;
}

// f of the set at band, code, tap, in GHz, at the corner's supply and temperature
static double f_at(const DcoSet& s, int band, double code, int tap) {
  double p0 = 1000.0 / s.f0[band], p1 = 1000.0 / s.f128[band];
  double p = p0 + code / 128.0 * (p1 - p0) + s.extra_ps;
  return 1000.0 / p * s.tap_gain[tap] / s.tap_gain[s.table_tap];
}

// Lowest tap whose band 0, fine 0 reaches the threshold; the top tap if none does
static int expected_tap(const DcoSet& s) {
  for (int tap = 0; tap <= TOP_TAP; ++tap)
    if (f_at(s, 0, 0, tap) >= F_THR_GHZ) return tap;
  return TOP_TAP;
}

// DCO/2 counts of band 63, fine 128 over the sequencer's 64 cycles at the set's own tap
static double low_counts(const DcoSet& s) {
  return f_at(s, 63, 128, expected_tap(s)) / 2.0 * 64 * 4.0;
}
static bool expected_low_flag(const DcoSet& s) { return low_counts(s) > LOW_COUNT; }

// Ratios whose target lies outside the set's range at its tap (fine 0..128, band 0..63)
static int unreachable_mask(const DcoSet& s) {
  int tap = expected_tap(s), mask = 0;
  for (int i = 0; i < 7; ++i) {
    double ft = RATIOS[i] * F_REF_GHZ;
    if (ft > f_at(s, 0, 0, tap) || ft < f_at(s, 63, 128, tap)) mask |= 1 << i;
  }
  return mask;
}

static int ratio_bit(int n) { return (n - 12) / 2; }

// ---- Start-up ---------------------------------------------------------------------------
struct Start {
  long cycles = -1;                 // enable to search done, or -1
  int status = 0;
  int states_seen = 0;              // mask of sequencer states
  int refused = 0, taken = 0;       // RATIO writes before the search was done
};

// Reset, enable the sequencer, read STATUS each cycle until the search is done
// With probe, write RATIO once in each new sequencer state; each must be refused. With taps,
// record each tap the logic drives, in order.
static Start cold_start(Plant& P, bool probe = false, std::vector<int>* taps = nullptr) {
  Start r;
  P.reset();
  P.write(CTRL, CTRL_ENABLE);
  long k0 = (long)P.k;
  int last_state = -1;
  while ((long)P.k - k0 < 2 * START_LIMIT) {
    int s = P.read(STATUS);
    if (taps && (taps->empty() || taps->back() != (int)P.m->vtrim_o)) taps->push_back(P.m->vtrim_o);
    r.status = s;
    r.states_seen |= 1 << status_state(s);
    if (status_done(s)) { r.cycles = (long)P.k - k0; break; }
    if (probe && status_state(s) != last_state) {
      int m_before = P.m->m_o, band_before = P.m->band_o;
      P.write(RATIO, 20);
      int s2 = P.read(STATUS);
      bool refused = status_bad_write(s2) && P.m->m_o == m_before && P.m->band_o == band_before
                     && !P.m->lock_o;
      (refused ? r.refused : r.taken)++;
      P.write(STATUS, 1 << 11);
    }
    last_state = status_state(s);
  }
  return r;
}

// ---- Ratio writes -----------------------------------------------------------------------
struct Relock {
  long cycles = -1;                 // write to lock, or -1
  double ppm = NAN;                 // the window that raised lock
  bool dropped = false;             // lock low in the cycle after the write
  long low = 0;                     // cycles lock stayed low after the write
  bool refused = false;
  int band = 0, code = 0;
};

// Write RATIO and count cycles until lock
static Relock write_ratio(Plant& P, int n, long limit = WAIT_LIMIT) {
  Relock r;
  long rises = P.lock_rises;
  P.write(RATIO, n);
  long k_w = (long)P.k - 1;
  r.dropped = !P.m->lock_o;
  while ((long)P.k - k_w < limit) {
    if (P.lock_rises > rises) {
      r.cycles = (long)P.k - 1 - k_w;
      r.ppm = P.last_lock_ppm;
      break;
    }
    P.cycle();
    if (P.lock_rises > rises) continue;
    ++r.low;
  }
  if (r.cycles < 0 && P.lock_rises > rises) {
    r.cycles = (long)P.k - 1 - k_w;
    r.ppm = P.last_lock_ppm;
  }
  r.band = P.m->band_o;
  r.code = P.m->code_o;
  return r;
}

static void csv_row(const char* corner, const char* name, int from, int to, const char* path,
                    double offset, const char* unit, double start_ps, const Relock& r) {
  if (!csv) return;
  std::fprintf(csv, "%s,%s,%d,%d,%s,%g,%s,%g,%ld,%.1f,%ld,%d,%d\n", corner, name, from, to,
               path, offset, unit, start_ps, r.cycles, r.ppm, r.low, r.band, r.code);
}

// Judge a relock: lock within the limit, on a window under 500 ppm, lock cleared at
// once and low for at least 32 cycles
static bool relock_ok(const Relock& r) {
  return r.cycles >= 0 && r.cycles <= RELOCK_LIMIT && std::fabs(r.ppm) < 500.0 && r.dropped
         && r.low >= 32;
}

// Tally of relocks over a case
struct Tally {
  int n = 0, bad = 0, over_budget = 0;
  long worst = 0;
  double worst_ppm = 0;
  std::string worst_at;
  void take(const Relock& r, const std::string& at) {
    ++n;
    if (!relock_ok(r)) ++bad;
    long c = r.cycles < 0 ? 99999 : r.cycles;   // 99999: no lock within WAIT_LIMIT
    if (c > RELOCK_BUDGET) ++over_budget;
    if (c > worst) { worst = c; worst_at = at; }
    if (!std::isnan(r.ppm)) worst_ppm = std::fmax(worst_ppm, std::fabs(r.ppm));
  }
};

// Search, then lock at N; false if either fails
static bool search_and_lock(Plant& P, int n) {
  Start s = cold_start(P);
  if (s.cycles < 0) return false;
  Relock r = write_ratio(P, n);
  if (r.cycles < 0) return false;
  P.run(KEPT_HOLD);
  return true;
}

// ---- Cases ------------------------------------------------------------------------------

// Cold start: the tap, the search of all 7 ratios, RATIO refused in every state before it
static void case_cold_start(const DcoSet& s) {
  std::string name = std::string("cold_start_") + s.name;
  std::string name_w = std::string("ratio_write_each_state_") + s.name;
  if (!wanted(name) && !wanted(name_w)) return;
  Plant P(s);
  Start r = cold_start(P, true);
  int vtrim = P.read(VTRIM), tap = vtrim_tap(vtrim), want_tap = expected_tap(s);
  int low = vtrim_low_flag(vtrim), want_low = expected_low_flag(s);
  int fail = status_band_fail(r.status), want_fail = unreachable_mask(s);

  // Read the band table and judge each entry's fine start against the target
  int worst_i = -1;
  double worst_units = 0;
  int not_found = 0;
  char entries[400] = "";
  for (int i = 0; i < 7; ++i) {
    P.write(TABLE_SEL, RATIOS[i]);
    int e = P.read(BAND_TABLE);
    int band = e & 63, fine = (e >> 6) & 255, found = (e >> 15) & 1;
    if (!found) { if (!((want_fail >> i) & 1)) ++not_found; continue; }
    double ft = RATIOS[i] * F_REF_GHZ;
    double f = f_at(s, band, fine, tap);
    double units = (f / ft - 1.0) / unit_at(s, band, fine);
    if (std::fabs(units) > std::fabs(worst_units)) { worst_units = units; worst_i = i; }
    std::snprintf(entries + std::strlen(entries), sizeof entries - std::strlen(entries),
                  " %d:%d/%d", RATIOS[i], band, fine);
  }
  bool ok = r.cycles >= 0 && r.cycles <= START_LIMIT && tap == want_tap && fail == want_fail
            && status_tap_flag(r.status) == (f_at(s, 0, 0, TOP_TAP) < F_THR_GHZ)
            && low == want_low && not_found == 0 && std::fabs(worst_units) <= 6.0;
  if (wanted(name))
    check(ok, name.c_str(), "search done %ld cycles after enable (budget %ld), tap %d (want %d), "
          "band_fail 0x%02x (want 0x%02x), tap_flag %d, low_flag %d (want %d: %.1f counts at band "
          "63, fine 128 against %d); fine start off by %+.1f units worst (N = %d; limit 6); "
          "N:band/fine%s", r.cycles, START_LIMIT, tap, want_tap, fail, want_fail,
          status_tap_flag(r.status), low, want_low, low_counts(s), LOW_COUNT, worst_units,
          worst_i < 0 ? 0 : RATIOS[worst_i], entries);

  // Write RATIO again in acquisition, settle and tracking: each write is taken cleanly
  Tally T;
  int gears_seen = 0;
  for (int gear = 0; gear < 3 && r.cycles >= 0; ++gear) {
    P.write(RATIO, 16);
    for (long i = 0; i < WAIT_LIMIT && P.m->gear_o != gear; ++i) P.cycle();
    if (P.m->gear_o != gear) continue;
    ++gears_seen;
    Relock q = write_ratio(P, 20);
    char at[24];
    std::snprintf(at, sizeof at, "in gear %d", gear);
    T.take(q, at);
    csv_row(s.name, name_w.c_str(), 16, 20, "cold", NAN, "", NAN, q);
    P.run(KEPT_HOLD);
  }
  if (wanted(name_w))
    check(r.cycles >= 0 && r.taken == 0 && r.refused >= 3 && gears_seen == 3 && T.bad == 0,
          name_w.c_str(), "RATIO written once in each sequencer state before the search was "
          "done: %d refused with nothing changed, %d not; states seen 0x%02x; then in %d of the "
          "3 gears: %d relock misses, worst %ld cycles (%s)", r.refused, r.taken, r.states_seen,
          gears_seen, T.bad, T.worst, T.worst_at.c_str());
  tally(P);
}

// Band edges 1.5 counts either side of the target at N = 12 and 24
// The DCO is moved before the search, so that the band nearest the target at fine 64 counts
// 1.5 above or below it over the search's 64-cycle window (128 counts a GHz).
static int tap_with_drift(const DcoSet& s, double drift) {
  for (int tap = 0; tap <= TOP_TAP; ++tap)
    if (f_at(s, 0, 0, tap) * (1.0 + drift) >= F_THR_GHZ) return tap;
  return TOP_TAP;
}

static void case_band_edge(const DcoSet& s) {
  std::string name = std::string("band_edge_") + s.name;
  if (!wanted(name)) return;
  Tally T;
  bool ok = true;
  std::string list;
  for (int n : {12, 24}) {
    for (double side : {+1.5, -1.5}) {
      double target = 32.0 * n;
      int tap = expected_tap(s), best = 0;
      double drift = 0;
      for (int pass = 0; pass < 2; ++pass) {
        for (int b = 0; b < 64; ++b)
          if (std::fabs(f_at(s, b, 64, tap) * 128.0 - target)
              < std::fabs(f_at(s, best, 64, tap) * 128.0 - target)) best = b;
        drift = (target + side) / (f_at(s, best, 64, tap) * 128.0) - 1.0;
        tap = tap_with_drift(s, drift);
      }
      Plant P(s, 1100 + n);
      P.drift = drift;
      Start r = cold_start(P);
      int vtrim = vtrim_tap(P.read(VTRIM));
      P.write(TABLE_SEL, n);
      int e = P.read(BAND_TABLE);
      int band = e & 63, fine = (e >> 6) & 255, found = (e >> 15) & 1;
      double f = f_at(s, band, fine, vtrim) * (1.0 + drift);
      double units = (f / (n * F_REF_GHZ) - 1.0) / unit_at(s, band, fine);
      Relock q = write_ratio(P, n);
      char at[48];
      std::snprintf(at, sizeof at, "N=%d %+.1f counts", n, side);
      T.take(q, at);
      csv_row(s.name, name.c_str(), 0, n, "cold", side, "counts", NAN, q);
      bool good = r.cycles >= 0 && found && std::fabs(units) <= 6.0 && relock_ok(q);
      ok &= good;
      char b[120];
      std::snprintf(b, sizeof b, " [N=%d %+.1f counts at band %d: chose band %d fine %d, start "
                    "off %+.1f units, relock %ld]", n, side, best, band, fine, units, q.cycles);
      list += b;
      tally(P);
    }
  }
  check(ok, name.c_str(), "search with a band 1.5 counts either side of the target: found, fine "
        "start within 6 units, relock <= %ld cycles;%s", RELOCK_LIMIT, list.c_str());
}

// All 42 ratio steps, cold or warm: an Euler circuit of the complete directed graph
static std::vector<int> euler_walk(int start = 0) {
  std::vector<int> walk;
  bool used[7][7] = {};
  std::vector<int> stack{start};
  while (!stack.empty()) {
    int v = stack.back(), w = -1;
    for (int j = 0; j < 7; ++j) if (j != v && !used[v][j]) { w = j; break; }
    if (w < 0) { walk.push_back(v); stack.pop_back(); }
    else { used[v][w] = true; stack.push_back(w); }
  }
  std::reverse(walk.begin(), walk.end());
  return walk;
}

static void case_ratio_steps(const DcoSet& s, bool warm) {
  std::string name = std::string(warm ? "ratio_steps_warm_" : "ratio_steps_cold_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 101 + warm);
  bool ok = search_and_lock(P, 12);
  P.write(CTRL, CTRL_ENABLE | (warm ? CTRL_WARM : 0));

  // Visit every ratio once first, so that each has a kept code
  if (warm)
    for (int n : RATIOS) { write_ratio(P, n); P.run(KEPT_HOLD); }
  std::vector<int> walk = euler_walk();
  Tally T;
  int from = RATIOS[walk[0]];
  if (P.m->m_o * 2 != from) { write_ratio(P, from); P.run(KEPT_HOLD); }
  for (size_t i = 1; i < walk.size(); ++i) {
    int to = RATIOS[walk[i]];
    Relock r = write_ratio(P, to);
    char at[32];
    std::snprintf(at, sizeof at, "%d->%d", from, to);
    T.take(r, at);
    csv_row(s.name, name.c_str(), from, to, warm ? "warm" : "cold", NAN, "", NAN, r);
    P.run(KEPT_HOLD);
    from = to;
  }
  check(ok && T.n == 42 && T.bad == 0, name.c_str(),
        "%d steps: %d miss (relock <= %ld cycles, < 500 ppm, lock low >= 32); worst %ld cycles "
        "at %s, %d over the %ld-cycle budget; worst lock window %.0f ppm", T.n, T.bad,
        RELOCK_LIMIT, T.worst, T.worst_at.c_str(), T.over_budget, RELOCK_BUDGET, T.worst_ppm);
  tally(P);
}

// Cold relock from the search's fine start with a residual of -26..+26 units
// The DCO is moved by the residual after the search, so the table's start is off by it.
static void case_residual(const DcoSet& s, bool far) {
  std::string name = std::string(far ? "residual_far_phase_" : "residual_") + s.name;
  if (!wanted(name)) return;
  const double* starts = far ? FAR_STARTS : NEAR_STARTS;
  Tally T;
  bool ok = true;
  for (int n : {12, 24}) {
    Plant P(s, 300 + n);
    ok &= search_and_lock(P, 18);
    P.write(TABLE_SEL, n);
    int e = P.read(BAND_TABLE);
    double u = unit_at(s, e & 63, (e >> 6) & 255);
    for (int res = -26; res <= 26; res += 2) {
      for (double start : {starts[0], starts[1]}) {
        P.drift = 0;
        write_ratio(P, 18);
        P.run(KEPT_HOLD);
        P.drift = res * u;                 // the target's code moves up by res
        P.start_ps = start;
        Relock r = write_ratio(P, n);
        char at[48];
        std::snprintf(at, sizeof at, "N=%d res=%+d start=%+.0f", n, res, start);
        T.take(r, at);
        csv_row(s.name, name.c_str(), 18, n, "cold", res, "fine units", start, r);
        P.start_ps = -30.0;
      }
    }
    tally(P);
  }
  check(ok && T.bad == 0, name.c_str(),
        "%d relocks (N = 12, 24; residual -26..+26 units; fb %.0f ps early or late): %d miss; "
        "worst %ld cycles at %s, %d over the %ld-cycle budget; worst lock window %.0f ppm",
        T.n, starts[0], T.bad, T.worst, T.worst_at.c_str(), T.over_budget, RELOCK_BUDGET, T.worst_ppm);
}

// Warm start from a kept code 0, +-2, +-4, +-8, +-16 units stale
static void case_kept_stale(const DcoSet& s, bool far) {
  std::string name = std::string(far ? "kept_stale_far_phase_" : "kept_stale_") + s.name;
  if (!wanted(name)) return;
  const double* starts = far ? FAR_STARTS : NEAR_STARTS;
  Tally T;
  bool ok = true;
  for (int n : {12, 24}) {
    Plant P(s, 400 + n);
    ok &= search_and_lock(P, 18);
    P.write(CTRL, CTRL_ENABLE | CTRL_WARM);
    for (int stale : {0, 2, -2, 4, -4, 8, -8, 16, -16}) {
      for (double start : {starts[0], starts[1]}) {
        P.drift = 0;
        write_ratio(P, n);                  // keep a code at N
        P.run(KEPT_HOLD);
        write_ratio(P, 18);
        P.run(KEPT_HOLD);
        P.write(TABLE_SEL, n);
        int kept = P.read(KEPT_FINE);
        double u = unit_at(s, P.m->band_o, kept & 255);
        P.drift = stale * u;
        P.start_ps = start;
        Relock r = write_ratio(P, n);
        char at[48];
        std::snprintf(at, sizeof at, "N=%d stale=%+d start=%+.0f", n, stale, start);
        T.take(r, at);
        if (!((kept >> 15) & 1)) ok = false;
        csv_row(s.name, name.c_str(), 18, n, "warm", stale, "fine units", start, r);
        P.start_ps = -30.0;
      }
    }
    tally(P);
  }
  check(ok && T.bad == 0, name.c_str(),
        "%d warm relocks (N = 12, 24; kept code 0, +-2, +-4, +-8, +-16 units stale; fb %.0f ps "
        "early or late): %d miss; worst %ld cycles at %s, %d over the %ld-cycle budget; worst "
        "lock window %.0f ppm", T.n, starts[0], T.bad, T.worst, T.worst_at.c_str(), T.over_budget,
        RELOCK_BUDGET, T.worst_ppm);
}

// A re-search drops the kept codes, searches again and relocks
static void case_research(const DcoSet& s) {
  std::string name = std::string("research_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 450);
  bool ok = search_and_lock(P, 12);
  P.write(CTRL, CTRL_ENABLE | CTRL_WARM);
  int kept_before = 0, kept_after = 0;
  for (int n : RATIOS) { write_ratio(P, n); P.run(KEPT_HOLD); }
  for (int n : RATIOS) { P.write(TABLE_SEL, n); kept_before += (P.read(KEPT_FINE) >> 15) & 1; }
  P.write(CTRL, CTRL_ENABLE | CTRL_WARM | CTRL_RESEARCH);
  long k0 = (long)P.k, done = -1;
  int st = 0;
  while ((long)P.k - k0 < 2 * START_LIMIT) {
    st = P.read(STATUS);
    if (status_done(st)) { done = (long)P.k - k0; break; }
  }
  for (int n : RATIOS) { P.write(TABLE_SEL, n); kept_after += (P.read(KEPT_FINE) >> 15) & 1; }
  int ctrl = P.read(CTRL);
  Relock r = write_ratio(P, 18);
  check(ok && kept_before == 7 && kept_after == 0 && done >= 0 && !(ctrl & CTRL_RESEARCH)
        && relock_ok(r), name.c_str(), "kept codes valid before / after the re-search %d / %d "
        "(want 7 / 0); search done %ld cycles after the write; CTRL reads 0x%x; relock to N = 18 "
        "%ld cycles", kept_before, kept_after, done, ctrl, r.cycles);
  tally(P);
}

// Snapshot of every register, with the table entries of all 7 ratios
struct Snapshot {
  int reg[12];
  int table[7], kept[7];
  int band, m;
};

static Snapshot snapshot(Plant& P) {
  Snapshot z;
  for (int a = 0; a < 12; ++a) z.reg[a] = P.read(a);
  int sel = z.reg[TABLE_SEL];
  for (int i = 0; i < 7; ++i) {
    P.write(TABLE_SEL, RATIOS[i]);
    z.table[i] = P.read(BAND_TABLE);
    z.kept[i] = P.read(KEPT_FINE);
  }
  P.write(TABLE_SEL, sel);
  z.band = P.m->band_o;
  z.m = P.m->m_o;
  return z;
}

// Leave out what the loop moves by itself: LOCK's gear and code, MON_COUNT, STATUS's lock and
// bad_write, KEPT_FINE's code
static std::string differs(const Snapshot& a, const Snapshot& b) {
  std::string d;
  const int stable_mask[12] = {0xffff, 0xffff, 0xffff, 0x0003, 0xffff, 0xffff, 0x0000,
                               0xffff, 0xffff, 0xf7fe, 0xffff, 0xff00};
  for (int r = 0; r < 12; ++r)
    if ((a.reg[r] ^ b.reg[r]) & stable_mask[r]) d += " reg" + std::to_string(r);
  for (int i = 0; i < 7; ++i) {
    if (a.table[i] != b.table[i]) d += " table" + std::to_string(RATIOS[i]);
    if ((a.kept[i] ^ b.kept[i]) & 0xff00) d += " kept" + std::to_string(RATIOS[i]);
  }
  if (a.band != b.band) d += " band";
  if (a.m != b.m) d += " m";
  return d;
}

// Every kind of bad write: refused, bad_write set, nothing changed
static void case_bad_writes(const DcoSet& s) {
  std::string name = std::string("bad_writes_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 500);
  bool ok = search_and_lock(P, 20);
  struct Bad { int addr, data; const char* what; };
  std::vector<Bad> bads = {
      {RATIO, 13, "odd N"},             {RATIO, 11, "odd N below"},
      {RATIO, 10, "N below 12"},        {RATIO, 26, "N above 24"},
      {RATIO, 0, "N = 0"},              {RATIO, 31, "N = 31"},
      {MON_WINDOW, 0, "W = 0"},         {TABLE_SEL, 15, "odd table N"},
      {TABLE_SEL, 26, "table N above"}, {TABLE_SEL, 8, "table N below"},
      {MON_WINDOW, 2049, "W = 2049"},   {GAINS, 0x00ff, "gains 15, 15"},
      {GAINS, 0x002f, "kp shift 15"},   {GAINS, 0x00c7, "ki shift 12"},
      {BAND_TABLE, (129 << 6) | 9, "table fine 129"},
      {KEPT_FINE, 0x8000 | 129, "kept fine 129"},
  };
  int unreachable = unreachable_mask(s);
  for (int i = 0; i < 7; ++i)
    if ((unreachable >> i) & 1) bads.push_back({RATIO, RATIOS[i], "N whose band failed"});
  int missed = 0;
  std::string which;
  for (const Bad& b : bads) {
    P.write(STATUS, 1 << 11);
    Snapshot before = snapshot(P);
    bool lock_before = P.m->lock_o;
    P.write(b.addr, b.data);
    int st = P.read(STATUS);
    Snapshot after = snapshot(P);
    std::string d = differs(before, after);
    bool good = status_bad_write(st) && d.empty() && (P.m->lock_o || !lock_before);
    if (!good) {
      ++missed;
      which += std::string(" [") + b.what + ": bad_write " + std::to_string(status_bad_write(st))
               + (d.empty() ? "" : ", changed" + d) + "]";
    }
  }
  check(ok && missed == 0, name.c_str(), "%zu bad writes at lock (N = 20): %d not refused "
        "cleanly%s", bads.size(), missed, which.c_str());
  tally(P);
}

// RATIO written at each cycle of a monitor window: no flag, a clean relock, a right count
static void case_ratio_write_monitor(const DcoSet& s) {
  std::string name = std::string("ratio_write_monitor_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 600);
  bool ok = search_and_lock(P, 20);
  const int W = 32;
  P.write(MON_WINDOW, W);
  P.write(MON_THRESH, 2);
  P.write(CTRL, CTRL_ENABLE | CTRL_MON_RUN);
  Tally T;
  int flags = 0, bad_count = 0, phases = 0;
  std::string bad_at;
  for (int j = 0; j < W + 8; ++j) {
    int to = (j % 2) ? 20 : 22;
    // Find a window's start: mon_en rising
    bool prev = P.m->mon_en_o;
    long guard = 0;
    while (!(P.m->mon_en_o && !prev) && guard++ < 4 * W) { prev = P.m->mon_en_o; P.cycle(); }
    P.run(j);
    Relock r = write_ratio(P, to);
    char at[32];
    std::snprintf(at, sizeof at, "cycle %d", j);
    T.take(r, at);
    ++phases;
    csv_row(s.name, name.c_str(), to == 22 ? 20 : 22, to, "cold", j, "window cycle", NAN, r);
    P.run(3 * W);                           // two whole windows in lock
    int st = P.read(STATUS);
    if (status_mon_flag(st)) { ++flags; P.write(STATUS, 1 << 10); }
    int count = P.read(MON_COUNT);
    if (std::abs(count - W * to / 2) > 1) {
      ++bad_count;
      bad_at += " " + std::to_string(j) + ":" + std::to_string(count);
    }
  }
  check(ok && flags == 0 && bad_count == 0 && T.bad == 0, name.c_str(),
        "%d writes, one at each cycle of a %d-cycle window and the read after: %d monitor "
        "flags, %d counts off W N/2 by more than 1%s; %d relock misses, worst %ld cycles at %s",
        phases, W, flags, bad_count, bad_at.c_str(), T.bad, T.worst, T.worst_at.c_str());
  tally(P);
}

// The monitor's count in lock at every ratio: 16 N +- 1 over W = 32, 32 N +- 1 over 64
static void case_monitor_count(const DcoSet& s) {
  std::string name = std::string("monitor_count_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 700);
  bool ok = search_and_lock(P, 12);
  P.write(MON_THRESH, 2);
  int off = 0, flags = 0, reads = 0;
  std::string list;
  for (int W : {32, 64}) {
    P.write(MON_WINDOW, W);
    P.write(CTRL, CTRL_ENABLE | CTRL_MON_RUN);
    for (int n : RATIOS) {
      if ((unreachable_mask(s) >> ratio_bit(n)) & 1) continue;
      Relock r = write_ratio(P, n);
      if (r.cycles < 0) { ok = false; continue; }
      P.run(3 * W + 8);
      int c = P.read(MON_COUNT);
      ++reads;
      if (std::abs(c - W * n / 2) > 1) ++off;
      list += " " + std::to_string(n) + ":" + std::to_string(c);
      int st = P.read(STATUS);
      if (status_mon_flag(st)) { ++flags; P.write(STATUS, 1 << 10); }
    }
    P.write(CTRL, CTRL_ENABLE);
  }
  check(ok && off == 0 && flags == 0 && reads > 0, name.c_str(),
        "%d counts in lock, W = 32 then 64: %d off W N/2 by more than one, %d flags (T = 2); "
        "N:count%s", reads, off, flags, list.c_str());
  tally(P);
}

// vdd stepped or ramped 35 mV after the search: lock held or regained within the relock
// limit, locked at the end, a band hop seen
static void case_vdd(const DcoSet& s, bool ramp) {
  std::string name = std::string(ramp ? "vdd_ramp_" : "vdd_step_") + s.name;
  if (!wanted(name)) return;
  bool ok = true;
  int subcases = 0, long_losses = 0;
  long worst = 0;
  std::string worst_at, list;
  for (int n : RATIOS) {
    if ((unreachable_mask(s) >> ratio_bit(n)) & 1) continue;
    for (double dv : {+0.035, -0.035}) {
      Plant P(s, 800 + n);
      bool locked = search_and_lock(P, n) && P.m->lock_o;
      int band0 = P.m->band_o;
      long k0 = (long)P.k, rises0 = P.lock_rises, off0 = P.lock_off_500;
      const long ramp_cycles = 2500;       // 10 us
      P.vdd_of = [&](uint64_t k) {
        double x = (long)k < k0 ? 0.0 : ramp ? std::fmin(1.0, double((long)k - k0) / ramp_cycles) : 1.0;
        return s.vdd + dv * x;
      };

      // Count the cycles unlocked: in all, and the longest stretch
      int hops = 0, last_band = band0;
      long unlocked = 0, stretch = 0, longest = 0, losses = 0;
      bool was_locked = true;
      for (long i = 0; i < 12000; ++i) {   // 48 us: 6 filter time constants
        P.cycle();
        bool lk = P.m->lock_o;
        if (!lk) {
          ++unlocked;
          longest = std::max(longest, ++stretch);
          if (was_locked) ++losses;
        } else {
          stretch = 0;
        }
        was_locked = lk;
        if (P.m->band_o != last_band) { ++hops; last_band = P.m->band_o; }
      }
      int st = P.read(STATUS);
      double ppm = P.window_ppm();
      long rises = P.lock_rises - rises0, rises_off = P.lock_off_500 - off0;
      bool good = locked && P.m->lock_o && std::fabs(ppm) < 500.0 && hops > 0
                  && longest <= RELOCK_LIMIT;
      ok &= good;
      ++subcases;
      if (longest > RELOCK_LIMIT) ++long_losses;
      char at[32];
      std::snprintf(at, sizeof at, "N=%d %+.0f mV", n, dv * 1e3);
      if (longest > worst || worst_at.empty()) { worst = longest; worst_at = at; }
      char b[260];
      std::snprintf(b, sizeof b, " [%s: band %d->%d, %d hops, unlocked %ld longest, %ld in all, "
                    "%ld losses, %ld lock rises (%ld on a window 500 ppm or more off), sticky %d, end "
                    "%.0f ppm, lock %d%s]", at, band0, P.m->band_o, hops, longest, unlocked,
                    losses, rises, rises_off, status_lol(st), ppm, P.m->lock_o,
                    locked ? "" : ", not locked before the move");
      list += b;
      tally(P);
    }
  }
  check(ok && subcases > 0, name.c_str(), "%s, 48 us after the move, %d sub-cases: %d unlocked "
        "over %ld cycles at a stretch, worst %ld at %s; each locked before the move and at the "
        "end under 500 ppm, band hop seen;%s", ramp ? "ramp over 10 us" : "step through the "
        "reference filter", subcases, long_losses, RELOCK_LIMIT, worst, worst_at.c_str(),
        list.c_str());
}

// Relock with vdd 35 mV or the other temperature end away from the search's
// The supply steps through the reference filter; the temperature ramps over 40 us.
static void case_drift_relock(const DcoSet& s) {
  std::string name = std::string("drift_relock_") + s.name;
  if (!wanted(name)) return;
  Tally T;
  bool ok = true;
  double other_end = s.temp > 0 ? -40.0 : 125.0;
  struct Move { double dv, temp; };
  for (Move mv : {Move{+0.035, s.temp}, Move{-0.035, s.temp}, Move{0.0, other_end}}) {
    Plant P(s, 900);
    ok &= search_and_lock(P, 18);
    long k0 = (long)P.k;
    P.vdd_of = [&](uint64_t) { return s.vdd + mv.dv; };
    for (long i = 0; i < 12000; ++i) {
      P.temp = s.temp + (mv.temp - s.temp) * std::fmin(1.0, double((long)P.k - k0) / 10000.0);
      P.cycle();
    }
    for (int n : RATIOS) {
      if (n == 18 || ((unreachable_mask(s) >> ratio_bit(n)) & 1)) continue;
      Relock r = write_ratio(P, n);
      char at[48];
      std::snprintf(at, sizeof at, "18->%d %+.0f mV %.0f C", n, mv.dv * 1e3, mv.temp);
      T.take(r, at);
      csv_row(s.name, name.c_str(), 18, n, "cold", mv.dv != 0 ? mv.dv * 1e3 : mv.temp,
              mv.dv != 0 ? "mV of vdd" : "C", NAN, r);
      write_ratio(P, 18);
      P.run(KEPT_HOLD);
    }
    tally(P);
  }
  check(ok && T.bad == 0, name.c_str(), "%d relocks from N = 18 with vdd 35 mV above or below "
        "the search's, or at %.0f C: %d miss; worst %ld cycles at %s, %d over the %ld-cycle "
        "budget", T.n, other_end, T.bad, T.worst, T.worst_at.c_str(), T.over_budget,
        RELOCK_BUDGET);
}

// ---- Relock after a supply and temperature move ---------------------------------------
struct Judged {
  long cycles = -1;                 // write to the lock that holds through 1 us, or -1
  double ppm_rise = NAN;            // the window that raised that lock
  double ppm_1us = NAN;             // the 32 cycles ending 1 us after the write
  bool lock_1us = false;            // lock high 1 us after the write
  bool dropped = false;             // lock low in the cycle after the write
  long low = 0;                     // cycles lock stayed low after the write
  int band = 0, code = 0;
};

// Write RATIO and judge it as the relock row: lock asserted 1 us after the write and held
// since it rose, the frequency within 500 ppm over the lock window and over the 32 cycles
// ending at 1 us
static Judged judged_relock(Plant& P, int n) {
  Judged r;
  P.write(RATIO, n);
  long k_w = (long)P.k - 1;
  r.dropped = !P.m->lock_o;
  bool seen_high = false;
  long rise = -1;
  double rise_ppm = NAN;
  while ((long)P.k - k_w <= RELOCK_LIMIT) {
    long rises = P.lock_rises;
    bool was = P.m->lock_o;
    P.cycle();
    if (P.lock_rises > rises) { rise = (long)P.k - 1 - k_w; rise_ppm = P.last_lock_ppm; }
    if (!P.m->lock_o && was) rise = -1;
    if (P.m->lock_o) seen_high = true;
    if (!seen_high) ++r.low;
  }
  r.lock_1us = P.m->lock_o;
  r.ppm_1us = P.window_ppm(32);
  if (r.lock_1us && rise >= 0) { r.cycles = rise; r.ppm_rise = rise_ppm; }
  r.band = P.m->band_o;
  r.code = P.m->code_o;
  return r;
}

static bool judged_ok(const Judged& r) {
  return r.lock_1us && r.cycles >= 0 && r.cycles <= RELOCK_LIMIT && std::fabs(r.ppm_rise) < 500.0
         && std::fabs(r.ppm_1us) < 500.0 && r.dropped && r.low >= 32;
}

// Search at a power-up point at the far ends of the supply and temperature ranges, lock at
// N = 24, move slowly to the corner's own point while locked, then all 42 ratio steps twice
// Each pass opens with a restart of the running ratio: 86 writes a run. The DCO/2 runs from
// each of four phases at reset, so the search's windows see four quantisations.
static void case_relock_after_move(const DcoSet& s) {
  std::string name = std::string("relock_after_move_") + s.name;
  if (!wanted(name)) return;
  struct Point { double vdd, temp; };
  std::vector<Point> points;
  if (s.vdd > 0.7)      points = {{0.665, s.temp}, {0.665, 125.0}};
  else if (s.vdd < 0.7) points = {{0.735, s.temp}, {0.735, -40.0}};
  else                  points = {{0.735, -40.0}, {0.665, 125.0}};
  const double phases[4] = {0.0, 0.5, 1.0, 1.5};   // DCO cycles of the DCO/2 phase
  const long ramp_cycles = 10000;                  // 40 us
  const long hold_cycles = 10000;                  // 40 us at the corner's point before the steps
  std::vector<int> walk = euler_walk(6);           // from N = 24 back to N = 24
  int writes = 0, misses = 0;
  long worst = -2;
  std::string worst_at, list;
  bool ok = true;
  for (const Point& pu : points) {
    int point_misses = 0, point_writes = 0, taps = 0;
    long point_worst = -2;
    std::string point_at, trouble;
    for (double phase : phases) {
      Plant P(s, 1500 + (int)pu.temp);
      P.temp = pu.temp;
      P.dco_ph = phase;
      long k_end = -1;
      P.vdd_of = [&](uint64_t k) {
        if (k_end < 0) return pu.vdd;
        double x = std::fmin(1.0, double((long)k - k_end) / ramp_cycles);
        return pu.vdd + (s.vdd - pu.vdd) * x;
      };
      bool locked = search_and_lock(P, 24) && P.m->lock_o;
      taps |= 1 << vtrim_tap(P.read(VTRIM));
      k_end = (long)P.k;
      for (long i = 0; i < ramp_cycles + hold_cycles; ++i) {
        P.temp = pu.temp + (s.temp - pu.temp) * std::fmin(1.0, double((long)P.k - k_end) / ramp_cycles);
        P.cycle();
      }
      bool held = P.m->lock_o;
      if (!locked) trouble += " not locked at the search's point (phase " + std::to_string(phase) + ");";
      else if (!held) trouble += " lock lost in the move (phase " + std::to_string(phase) + ");";
      ok &= locked && held;
      for (int pass = 1; pass <= 2; ++pass) {
        int from = RATIOS[walk[0]];
        for (size_t i = 0; i < walk.size(); ++i) {
          int to = RATIOS[walk[i]];
          Judged r = judged_relock(P, to);
          ++writes;
          ++point_writes;
          long c = r.cycles < 0 ? 99999 : r.cycles;
          char at[200];
          std::snprintf(at, sizeof at, "search at %.3f V %.0f C, DCO/2 phase %.1f, pass %d, "
                        "%d->%d: %ld cycles, %.0f ppm at 1 us, lock %d at 1 us", pu.vdd, pu.temp,
                        phase, pass, from, to, c, r.ppm_1us, (int)r.lock_1us);
          if (!judged_ok(r)) { ++misses; ++point_misses; }
          if (c > point_worst) { point_worst = c; point_at = at; }
          if (c > worst) { worst = c; worst_at = at; }
          Relock q;
          q.cycles = r.cycles; q.ppm = r.ppm_1us; q.low = r.low; q.band = r.band; q.code = r.code;
          char unit[64];
          std::snprintf(unit, sizeof unit, "mV of vdd at the search at %.0f C from DCO/2 phase %.1f",
                        pu.temp, phase);
          csv_row(s.name, name.c_str(), from, to, "cold", pu.vdd * 1e3, unit, NAN, q);
          P.run(KEPT_HOLD);
          from = to;
        }
      }
      tally(P);
    }
    std::string tap_list;
    for (int t = 0; t <= TOP_TAP; ++t) if ((taps >> t) & 1) tap_list += (tap_list.empty() ? "" : " ") + std::to_string(t);
    char b[400];
    std::snprintf(b, sizeof b, " [search at %.3f V %.0f C, tap %s:%s %d of %d miss, worst %ld "
                  "cycles (%s)]", pu.vdd, pu.temp, tap_list.c_str(),
                  trouble.empty() ? " locked through each move;" : trouble.c_str(), point_misses,
                  point_writes, point_worst, point_at.c_str());
    list += b;
  }
  check(ok && misses == 0 && writes == 688, name.c_str(), "%d writes after a 40 us move to "
        "%.3f V %.0f C while locked at N = 24: %d miss (lock held from its rise through 1 us, "
        "<= %ld cycles, < 500 ppm at its rise and at 1 us); worst %ld cycles at %s;%s", writes,
        s.vdd, s.temp, misses, RELOCK_LIMIT, worst, worst_at.c_str(), list.c_str());
}

// The ratio whose band search fails: flagged, refused, nothing changed
static int band_fail_flagged = 0;
static void case_band_fail(const DcoSet& s) {
  std::string name = std::string("band_fail_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 1000);
  Start r = cold_start(P);
  int want = unreachable_mask(s);
  int fail = status_band_fail(r.status);
  bool others = true;
  for (int n : RATIOS) {
    if ((want >> ratio_bit(n)) & 1) continue;
    Relock q = write_ratio(P, n);
    others &= q.cycles >= 0;
  }
  P.run(KEPT_HOLD);
  P.write(STATUS, 1 << 11);
  Snapshot before = snapshot(P);
  int fail_n = 0;
  for (int n : RATIOS) if ((want >> ratio_bit(n)) & 1) fail_n = n;
  P.write(RATIO, fail_n);
  int st = P.read(STATUS);
  Snapshot after = snapshot(P);
  std::string d = differs(before, after);
  bool flagged = r.cycles >= 0 && want != 0 && fail == want;
  bool refused = status_bad_write(st) && d.empty();
  band_fail_flagged = flagged && refused;
  check(band_fail_flagged && others, name.c_str(),
        "search done %ld cycles after enable; band_fail 0x%02x (want 0x%02x, N = %d), tap_flag %d; "
        "RATIO %d: bad_write %d%s; the other ratios %s", r.cycles, fail, want, fail_n,
        status_tap_flag(r.status), fail_n, status_bad_write(st),
        d.empty() ? ", nothing changed" : (", changed" + d).c_str(),
        others ? "lock" : "do not all lock");
  tally(P);
}

// ---- Taps ------------------------------------------------------------------------------

static std::string list_of(const std::vector<int>& v) {
  std::string out;
  for (int x : v) out += (out.empty() ? "" : " ") + std::to_string(x);
  return out;
}

// Lock at every ratio in reach and try every ratio out of reach
struct Next { int locked = 0, reachable = 0, refused = 0, failed = 0; long worst = 0; };
static Next lock_each_ratio(Plant& P, int fail_mask) {
  Next x;
  for (int n : RATIOS) {
    if ((fail_mask >> ratio_bit(n)) & 1) {
      ++x.failed;
      P.write(STATUS, 1 << 11);
      int m_before = P.m->m_o, band_before = P.m->band_o;
      P.write(RATIO, n);
      int st = P.read(STATUS);
      x.refused += status_bad_write(st) && P.m->m_o == m_before && P.m->band_o == band_before;
      continue;
    }
    ++x.reachable;
    Relock q = write_ratio(P, n);
    x.locked += relock_ok(q);
    x.worst = std::max(x.worst, q.cycles < 0 ? 99999L : q.cycles);
    P.run(KEPT_HOLD);
  }
  return x;
}

// A die with no valid tap: band 0, fine 0 under F_thr at every tap
// The sequencer keeps the top tap and sets tap_flag; the logic then goes on at that tap.
static void case_no_tap(const DcoSet& s) {
  std::string name = std::string("no_tap_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 1200);
  std::vector<int> taps;
  Start r = cold_start(P, false, &taps);
  int vtrim = P.read(VTRIM);
  bool every_under = true;
  std::string f_top;
  for (int t = 0; t <= TOP_TAP; ++t) {
    every_under = every_under && f_at(s, 0, 0, t) < F_THR_GHZ;
    char b[16];
    std::snprintf(b, sizeof b, " %.2f", f_at(s, 0, 0, t));
    f_top += b;
  }
  int want = unreachable_mask(s), fail = status_band_fail(r.status);
  Next x = lock_each_ratio(P, fail);
  bool kept = P.m->vtrim_o == TOP_TAP;
  check(every_under && r.cycles >= 0 && r.cycles <= START_LIMIT && list_of(taps) == "0 1 2 3 4"
        && vtrim_tap(vtrim) == TOP_TAP && status_tap_flag(r.status)
        && vtrim_low_flag(vtrim) == expected_low_flag(s) && fail == want && want != 0
        && x.refused == x.failed && x.locked == x.reachable && kept && P.tap_over == 0,
        name.c_str(), "band 0, fine 0 at taps 0..4:%s GHz, none at %.1f: taps driven %s, kept "
        "%d, tap_flag %d, low_flag %d; search done %ld cycles after enable (budget %ld). Next, "
        "at that tap: band_fail 0x%02x (want 0x%02x), %d of %d ratios out of reach refused, %d of "
        "%d in reach locked (worst %ld cycles); tap %d at the end", f_top.c_str(), F_THR_GHZ,
        list_of(taps).c_str(), vtrim_tap(vtrim), status_tap_flag(r.status),
        vtrim_low_flag(vtrim), r.cycles, START_LIMIT, fail, want, x.refused, x.failed, x.locked,
        x.reachable, x.worst, (int)P.m->vtrim_o);
  tally(P);
}

// A fast die that needs the 0.68 tap: its low end is above 3.0 GHz at the 0.72 tap
static void case_fast_die(const DcoSet& s) {
  std::string name = std::string("fast_die_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 1300);
  std::vector<int> taps;
  Start r = cold_start(P, false, &taps);
  int vtrim = P.read(VTRIM), fail = status_band_fail(r.status);
  double low0 = f_at(s, 63, 128, 0), low1 = f_at(s, 63, 128, 1);
  Next x = lock_each_ratio(P, fail);
  check(low1 > F_LOW_GHZ && low0 < F_LOW_GHZ && r.cycles >= 0 && r.cycles <= START_LIMIT
        && list_of(taps) == "0" && vtrim_tap(vtrim) == 0 && !status_tap_flag(r.status)
        && !vtrim_low_flag(vtrim) && fail == 0 && x.locked == 7 && P.m->vtrim_o == 0
        && P.tap_over == 0, name.c_str(), "band 63, fine 128 at the 0.72 tap %.3f GHz (above "
        "%.1f: N = 12 out of reach there), at the 0.68 tap %.3f GHz; band 0, fine 0 at the 0.68 "
        "tap %.2f GHz: taps driven %s, kept %d, tap_flag %d, low_flag %d (%.1f counts against "
        "%d); search done %ld cycles after enable; band_fail 0x%02x; %d of 7 ratios locked "
        "(worst %ld cycles)", low1, F_LOW_GHZ, low0, f_at(s, 0, 0, 0), list_of(taps).c_str(),
        vtrim_tap(vtrim), status_tap_flag(r.status), vtrim_low_flag(vtrim), low_counts(s),
        LOW_COUNT, r.cycles, fail, x.locked, x.worst);
  tally(P);
}

// A die whose low end is out of reach at its tap: low_flag set, the tap the rule chose kept
static void case_low_end(const DcoSet& s) {
  std::string name = std::string("low_end_") + s.name;
  if (!wanted(name)) return;
  Plant P(s, 1400);
  std::vector<int> taps;
  Start r = cold_start(P, false, &taps);
  int vtrim = P.read(VTRIM), tap = vtrim_tap(vtrim), want_tap = expected_tap(s);
  int fail = status_band_fail(r.status), want = unreachable_mask(s);
  Next x = lock_each_ratio(P, fail);
  double low = f_at(s, 63, 128, want_tap);
  check(expected_low_flag(s) && r.cycles >= 0 && r.cycles <= START_LIMIT
        && tap == want_tap && taps.back() == want_tap && (int)taps.size() == want_tap + 1
        && vtrim_low_flag(vtrim) && !status_tap_flag(r.status) && fail == want && (fail & 1)
        && x.refused == x.failed && x.locked == x.reachable && P.m->vtrim_o == want_tap
        && P.tap_over == 0, name.c_str(), "band 63, fine 128 at tap %d %.3f GHz (%.1f counts "
        "against %d), at the 0.68 tap %.3f GHz: taps driven %s, kept %d (want %d, the lowest "
        "whose band 0, fine 0 reaches %.1f GHz), tap_flag %d, low_flag %d; search done %ld "
        "cycles after enable. Next, at that tap: band_fail 0x%02x (want 0x%02x), %d of %d "
        "ratios out of reach refused, %d of %d in reach locked (worst %ld cycles); tap %d at "
        "the end", want_tap, low, low_counts(s), LOW_COUNT, f_at(s, 63, 128, 0),
        list_of(taps).c_str(), tap, want_tap, F_THR_GHZ, status_tap_flag(r.status),
        vtrim_low_flag(vtrim), r.cycles, fail, want, x.refused, x.failed, x.locked,
        x.reachable, x.worst, (int)P.m->vtrim_o);
  tally(P);
}

// Checks that held in every run of a corner
static void case_invariants(const DcoSet& s) {
  std::string name = std::string("invariants_") + s.name;
  if (only) return;
  check(inv.m_out == 0 && inv.fine_bad == 0 && inv.off500 == 0 && inv.rises > 0
        && inv.tap_over == 0, name.c_str(),
        "over every run: m changed outside the divider's reset %ld times; fine thermometer "
        "unlike the code in %ld cycles; %ld of %ld lock rises on a window 500 ppm or more off; "
        "vtrim 5..7 driven in %ld half cycles", inv.m_out, inv.fine_bad, inv.off500, inv.rises,
        inv.tap_over);
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  const char* csv_path = nullptr;
  for (int i = 1; i < argc; ++i) {
    if (!std::strcmp(argv[i], "--csv") && i + 1 < argc) csv_path = argv[++i];
    else if (!std::strcmp(argv[i], "--case") && i + 1 < argc) only = argv[++i];
  }
  if (csv_path) {
    csv = std::fopen(csv_path, "w");
    if (!csv) { std::fprintf(stderr, "cannot write %s\n", csv_path); return 2; }
    std::fprintf(csv, "corner,case,from,to,path,offset,offset_unit,start_ps,relock_cycles,lock_ppm,"
                      "lock_low_cycles,band,code\n");
  }
  std::setvbuf(stdout, nullptr, _IOLBF, 0);
  for (const DcoSet* s : {&dco_tt, &dco_ss, &dco_ff}) {
    std::printf("corner %s\n", s->name);
    inv = Invariants();
    case_cold_start(*s);
    case_band_edge(*s);
    case_ratio_steps(*s, false);
    case_ratio_steps(*s, true);
    case_residual(*s, false);
    case_residual(*s, true);
    case_kept_stale(*s, false);
    case_kept_stale(*s, true);
    case_research(*s);
    case_bad_writes(*s);
    case_ratio_write_monitor(*s);
    case_monitor_count(*s);
    case_vdd(*s, false);
    case_vdd(*s, true);
    case_drift_relock(*s);
    case_relock_after_move(*s);
    case_invariants(*s);
  }
  std::printf("corner %s\n", dco_tt_cut.name);
  case_band_fail(dco_tt_cut);
  case_no_tap(dco_tt_cut);
  std::printf("corner %s\n", dco_ff_fast.name);
  case_fast_die(dco_ff_fast);
  for (const DcoSet* s : {&dco_ss_short_bank, &dco_ff_fastest}) {
    std::printf("corner %s\n", s->name);
    case_low_end(*s);
  }
  std::printf("figure band_fail_flagged %d\n", band_fail_flagged);
  std::printf("figure steps %ld\n", total_steps);
  if (csv) std::fclose(csv);
  std::printf("END\n");
  return 0;
}
