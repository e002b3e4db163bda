// Lock detector bench
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <memory>
#include <string>
#include <vector>
#include "Vlartic_lockdet.h"
#include "verilated.h"
#include "check.h"


// Drive the detector as lartic_loop does
// run follows lartic_fac: the run of equal signs up to the previous cycle
struct Detector {
  std::unique_ptr<Vlartic_lockdet> m{new Vlartic_lockdet};
  int run = 0, last_e = -1, k = 0;

  void reset() {
    m->rst_ni = 0; m->clk_i = 0; m->start_i = 0; m->gear_i = 2; m->e_i = 0;
    m->slip_i = 0; m->run_i = 0; m->boost_i = 0;
    m->eval();
    m->rst_ni = 1; m->eval();
    run = 0; last_e = -1; k = 0;
  }
  // One reference cycle with this cycle's inputs; returns lock after the edge
  bool step(int e, int gear, bool slip = false, bool start = false) {
    m->e_i = e; m->gear_i = gear; m->slip_i = slip; m->start_i = start;
    m->run_i = run > 127 ? 127 : run;
    m->clk_i = 1; m->eval();
    m->clk_i = 0; m->eval();
    run = start ? 0 : (e != last_e ? 1 : run + 1);
    last_e = e;
    ++k;
    return m->lock_o;
  }
};

// Cycles until lock, or -1
static int cycles_to_lock(Detector& d, int max, const std::function<int(int)>& e_of,
                          int gear = 2) {
  for (int i = 0; i < max; ++i)
    if (d.step(e_of(i), gear)) return i + 1;
  return -1;
}

static void run_rule() {
  Detector d;

  // Alternating signs in tracking
  d.reset();
  int at = cycles_to_lock(d, 200, [](int i) { return i & 1; });
  check(at == 32, "rule_lock_after_window", "lock after %d cycles of alternating signs "
        "(expected 32)", at);

  // Runs of 15 and 16 equal signs
  d.reset();
  at = cycles_to_lock(d, 1000, [](int i) { return (i / 15) & 1; });
  check(at > 0 && at <= 64, "rule_runs_of_15_lock", "runs of 15: lock after %d cycles", at);
  d.reset();
  at = cycles_to_lock(d, 1000, [](int i) { return (i / 16) & 1; });
  check(at < 0, "rule_runs_of_16_never_lock", "runs of 16: %s over 1000 cycles",
        at < 0 ? "no lock" : "lock");

  // Acquisition and settle never lock
  d.reset();
  int any = 0;
  for (int gear : {0, 1})
    if (cycles_to_lock(d, 200, [](int i) { return i & 1; }, gear) >= 0) ++any;
  check(any == 0, "rule_no_lock_outside_tracking", "%d of 2 gears locked", any);

  // Slew is part of tracking
  d.reset();
  at = cycles_to_lock(d, 200, [](int i) { return i & 1; }, 3);
  int dropped = 0;
  for (int i = 0; i < 200; ++i)
    if (!d.step(i & 1, (i / 10) % 2 ? 3 : 2)) ++dropped;
  check(at == 32 && dropped == 0, "rule_slew_keeps_lock",
        "lock after %d cycles in the slew gear; %d of 200 cycles unlocked across tracking "
        "and slew", at, dropped);

  // A slip restarts the window
  d.reset();
  int lock_at = -1;
  for (int i = 0; i < 200 && lock_at < 0; ++i)
    if (d.step(i & 1, 2, i == 20)) lock_at = i + 1;
  check(lock_at == 53 && !d.m->lol_o, "rule_slip_restarts_window",
        "slip at cycle 20: lock after %d cycles (expected 53), sticky flag %d", lock_at,
        d.m->lol_o);

  // Loss on 64 equal signs sets the sticky flag
  d.reset();
  cycles_to_lock(d, 100, [](int i) { return i & 1; });
  int lost_at = -1;
  for (int i = 0; i < 200 && lost_at < 0; ++i)
    if (!d.step(1, 2)) lost_at = i + 2;
  check(lost_at == 65 && d.m->lol_o, "rule_loss_on_64_equal",
        "lock fell at sign %d of a run of equal signs (expected 65: lartic_fac's run "
        "counts to the cycle before), sticky flag %d", lost_at, d.m->lol_o);

  // A gear change out of tracking clears lock, not as a loss
  d.reset();
  cycles_to_lock(d, 100, [](int i) { return i & 1; });
  bool after_acq = d.step(0, 0);
  int relock = cycles_to_lock(d, 200, [](int i) { return i & 1; });
  check(!after_acq && !d.m->lol_o && relock == 32, "rule_gear_out_clears",
        "lock %d after leaving tracking, sticky flag %d, lock again after %d cycles "
        "(expected 32)", after_acq, d.m->lol_o, relock);

  // A boosted run holds off a lock rise for a window, and keeps a held lock
  d.reset();
  lock_at = -1;
  for (int i = 0; i < 200 && lock_at < 0; ++i) {
    d.m->boost_i = (i == 20);
    if (d.step(i & 1, 3)) lock_at = i + 1;
  }
  d.m->boost_i = 1;
  int held = 0;
  for (int i = 0; i < 100; ++i) held += d.step(i & 1, 3);
  d.m->boost_i = 0;
  check(lock_at == 53 && held == 100 && !d.m->lol_o, "rule_boost_holds_off_rise",
        "boost at cycle 20: lock after %d cycles (expected 53); boost held 100 cycles in "
        "lock: %d locked, sticky flag %d", lock_at, held, d.m->lol_o);

  // The reset sequence clears lock
  d.reset();
  cycles_to_lock(d, 100, [](int i) { return i & 1; });
  bool after_start = d.step(0, 2, false, true);
  check(!after_start && !d.m->lol_o, "rule_start_clears",
        "lock %d after the reset sequence, sticky flag %d", after_start, d.m->lol_o);
}

// Replay of a transistor loop run
// Row k: e taken at reference edge k, gear and lock after it. The detector takes that e
// at edge k + 2, through the early flop, with the gear of row k + 1.
// A row with no fb-to-ref time is before the divider ran: the reset sequence.
struct Row {
  int cycle, e, gear, lock;
  double fb_to_ref_ps;
};

static bool read_cycles(const char* path, std::vector<Row>& rows, std::string& why) {
  FILE* fh = std::fopen(path, "r");
  if (!fh) { why = "file missing"; return false; }
  char line[512];
  const char* header = "cycle,t_ref_ns,fb_to_ref_ps,ma16_ps,e,code,gear,lock";
  if (!std::fgets(line, sizeof line, fh) || std::strncmp(line, header, std::strlen(header)) != 0) {
    why = "header is not '" + std::string(header) + "'";
    std::fclose(fh);
    return false;
  }
  int n = 0;
  while (std::fgets(line, sizeof line, fh)) {
    ++n;
    char* f[8];
    int nf = 0;
    for (char* p = std::strtok(line, ",\r\n"); p && nf < 8; p = std::strtok(nullptr, ",\r\n"))
      f[nf++] = p;
    if (nf != 8) { why = "row " + std::to_string(n) + " has " + std::to_string(nf) + " fields"; break; }
    Row r{std::atoi(f[0]), std::atoi(f[4]), std::atoi(f[6]), std::atoi(f[7]), std::strtod(f[2], nullptr)};
    if ((r.e != 1 && r.e != -1) || r.gear < 0 || r.gear > 3 || r.cycle != (int)rows.size()) {
      why = "row " + std::to_string(n) + " is not cycle, e = +-1, gear 0..3";
      break;
    }
    rows.push_back(r);
  }
  std::fclose(fh);
  if (!why.empty()) return false;
  if (rows.size() < 33) { why = std::to_string(rows.size()) + " rows, fewer than a window"; return false; }
  return true;
}

static void run_replay(const char* path) {
  std::vector<Row> rows;
  std::string why;
  if (!read_cycles(path, rows, why)) {
    check(false, "replay_tt_lock", "%s: %s; the transistor loop bench at tt writes it",
          path, why.c_str());
    return;
  }
  // A slip: fb-to-ref jumps by more than half a reference period
  Detector d;
  d.reset();
  int first = -1, recorded = -1, slips = 0, agree = 0, tracking_from = -1, longest = 0;
  bool running = false;
  for (size_t k = 0; k + 2 < rows.size(); ++k) {
    const Row& r = rows[k];
    bool valid = !std::isnan(r.fb_to_ref_ps);
    bool slip = valid && k > 0 && !std::isnan(rows[k - 1].fb_to_ref_ps) &&
                std::fabs(r.fb_to_ref_ps - rows[k - 1].fb_to_ref_ps) > 2000.0;
    running = running || valid;
    slips += slip;
    bool lock = d.step(r.e > 0, rows[k + 1].gear, slip, !running);
    if (tracking_from < 0 && running && r.gear >= 2) tracking_from = r.cycle;
    longest = std::max(longest, d.run);
    if (lock && first < 0) first = rows[k + 2].cycle;
    if (rows[k + 2].lock && recorded < 0) recorded = rows[k + 2].cycle;
    agree += (lock == (rows[k + 2].lock != 0));
  }
  std::printf("replay: %zu cycles, tracking from cycle %d, longest run %d, %d slips; lock "
              "recorded by the run first at cycle %d; replayed and recorded lock agree on %d "
              "of %zu cycles\n", rows.size(), tracking_from, longest, slips, recorded, agree,
              rows.size() - 2);
  check(first >= 0, "replay_tt_lock", "replayed lock rises at cycle %d of %zu", first,
        rows.size());
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  const char* cases = argc > 1 ? argv[1] : "tests/cases/loop_tt_cycles.csv";
  run_rule();
  run_replay(cases);
  std::printf("BENCH %s tb_lockdet\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
