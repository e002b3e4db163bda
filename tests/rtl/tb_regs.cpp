// Register block bench
#include <cstdarg>
#include <cstdio>
#include <string>
#include "chip.h"
#include "check.h"

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  // Reset values
  {
    Chip c;
    c.reset();
    for (int i = 0; i < 4; ++i) c.cycle();
    int ctrl = c.read(CTRL), gains = c.read(GAINS), window = c.read(MON_WINDOW);
    int thresh = c.read(MON_THRESH), sel = c.read(TABLE_SEL), ratio = c.read(RATIO);
    int vtrim = c.read(VTRIM);
    check(ctrl == 0x0001 && gains == 0x0027 && window == 64 && thresh == 2 && sel == 12 &&
          ratio == 0 && vtrim == 0, "regs_reset_values",
          "CTRL 0x%04x (0x0001), GAINS 0x%04x (0x0027), MON_WINDOW %d (64), MON_THRESH %d (2), "
          "TABLE_SEL %d (12), RATIO %d (0), VTRIM 0x%04x (0)", ctrl, gains, window, thresh, sel,
          ratio, vtrim);

    // Any RATIO before the search is done
    c.write(RATIO, 24);
    int early = c.read(RATIO), status = status_of(c);
    check(early == 0 && (status & (1 << 11)), "regs_ratio_before_search",
          "RATIO 24 during start-up: RATIO reads %d, bad_write %d", early, (status >> 11) & 1);
    clear_flags(c);
    check(!(status_of(c) & (1 << 11)), "regs_bad_write_w1c", "bad_write %d after writing 1",
          (status_of(c) >> 11) & 1);
  }

  // Every bad write refused, nothing changed
  Chip c;
  c.f0 = 4.5;                       // N = 22, 24 out of reach: their band fails
  c.reset();
  start_up(c, 20000);
  c.write(RATIO, 20);
  struct Case { int addr, data; const char* what; } cases[] = {
    {RATIO, 13, "RATIO odd"}, {RATIO, 26, "RATIO 26"}, {RATIO, 10, "RATIO 10"},
    {RATIO, 24, "RATIO 24, band failed"}, {RATIO, 22, "RATIO 22, band failed"},
    {MON_WINDOW, 0, "MON_WINDOW 0"}, {MON_WINDOW, 2049, "MON_WINDOW 2049"},
    {GAINS, 0x2F, "GAINS kp_shift 15"}, {GAINS, 0xC7, "GAINS ki_shift 12"},
    {TABLE_SEL, 11, "TABLE_SEL 11"}, {TABLE_SEL, 26, "TABLE_SEL 26"},
    {BAND_TABLE, 129 << 6, "BAND_TABLE fine 129"}, {KEPT_FINE, 200, "KEPT_FINE 200"},
  };
  int refused = 0, changed = 0, total = 0;
  std::string first = "none";
  for (auto& cs : cases) {
    ++total;
    clear_flags(c);
    int before[12];
    for (int a = 0; a < 12; ++a) before[a] = (a == LOCK || a == STATUS || a == MON_COUNT) ? 0 : c.read(a);
    int table_before[14];
    for (int n = 12; n <= 24; n += 2) {
      c.write(TABLE_SEL, n);
      table_before[n - 12] = c.read(BAND_TABLE); table_before[n - 11] = c.read(KEPT_FINE);
    }
    c.write(TABLE_SEL, before[TABLE_SEL]);
    c.write(cs.addr, cs.data);
    bool bad = status_of(c) & (1 << 11);
    bool same = true;
    for (int a = 0; a < 12; ++a)
      if (!(a == LOCK || a == STATUS || a == MON_COUNT) && c.read(a) != before[a]) same = false;
    for (int n = 12; n <= 24; n += 2) {
      c.write(TABLE_SEL, n);
      if (c.read(BAND_TABLE) != table_before[n - 12] || c.read(KEPT_FINE) != table_before[n - 11])
        same = false;
    }
    c.write(TABLE_SEL, before[TABLE_SEL]);
    refused += bad;
    changed += !same;
    if ((!bad || !same) && first == "none") first = cs.what;
  }
  check(refused == total && changed == 0, "regs_bad_writes_refused",
        "%d of %d bad writes set bad_write, %d changed a register or table entry (first wrong: "
        "%s)", refused, total, changed, first.c_str());

  // The largest values held are taken
  clear_flags(c);
  c.write(GAINS, 0xBE);             // kp_shift 14, ki_shift 11
  c.write(MON_WINDOW, 2048);
  c.write(RATIO, 18);
  c.write(TABLE_SEL, 16);
  c.write(BAND_TABLE, (1 << 15) | (128 << 6) | 63);
  c.write(KEPT_FINE, (1 << 15) | (40 << 8) | 128);
  int st = status_of(c);
  int gains = c.read(GAINS), window = c.read(MON_WINDOW), ratio = c.read(RATIO);
  int entry = c.read(BAND_TABLE), kept = c.read(KEPT_FINE);
  check(!(st & (1 << 11)) && gains == 0xBE && window == 2048 && ratio == 18 &&
        entry == ((1 << 15) | (128 << 6) | 63) && kept == ((1 << 15) | (40 << 8) | 128),
        "regs_good_writes_taken", "GAINS 0x%02x, MON_WINDOW %d, RATIO %d, BAND_TABLE 0x%04x, "
        "KEPT_FINE 0x%04x, bad_write %d", gains, window, ratio, entry, kept, (st >> 11) & 1);

  // A written table entry makes a failed ratio acceptable
  clear_flags(c);
  c.write(TABLE_SEL, 24);
  c.write(BAND_TABLE, (1 << 15) | (64 << 6) | 0);
  c.write(RATIO, 24);
  st = status_of(c);
  check(c.read(RATIO) == 24 && !(st & (1 << 11)) && !(st & (1 << 9)), "regs_written_table_accepted",
        "RATIO %d after BAND_TABLE found for N = 24; bad_write %d; band_fail bit %d",
        c.read(RATIO), (st >> 11) & 1, (st >> 9) & 1);

  // The forced gear drives the controller
  {
    Chip f;
    f.reset();
    start_up(f, 20000);
    int out[3] = {0, 0, 0};
    for (int g = 0; g < 3; ++g) {
      f.write(CTRL, 1 | (1 << 3) | (g << 4));
      f.write(RATIO, 24);
      for (int i = 0; i < 400; ++i) {
        bool in = g == 2 ? f.m->gear_o >= 2 : f.m->gear_o == g;
        out[g] += !in;
        f.cycle();
      }
    }
    check(out[0] + out[1] + out[2] == 0, "regs_forced_gear",
          "cycles out of the forced gear: acquisition %d, settle %d, tracking %d (of 400)",
          out[0], out[1], out[2]);
  }

  // VTRIM is read-only: no write sets the tap, so no write can drive 5..7
  {
    Chip v;
    v.reset();
    start_up(v, 20000);
    clear_flags(v);
    int before = v.read(VTRIM), moved = 0, bad = 0;
    for (int data : {5, 6, 7, 0xffff}) {
      v.write(VTRIM, data);
      for (int i = 0; i < 4; ++i) { v.cycle(); moved += (int)v.m->vtrim_o != (before & 7); }
      bad += (status_of(v) >> 11) & 1;
    }
    int after = v.read(VTRIM);
    check(after == before && moved == 0 && bad == 0 && v.tap_codes_over == 0,
          "regs_vtrim_read_only", "VTRIM 0x%04x before and 0x%04x after writing 5, 6, 7 and "
          "0xffff; %d cycles with the tap moved; %d of those writes bad (read-only: ignored, not "
          "bad); %d cycles with vtrim 5..7", before, after, moved, bad, v.tap_codes_over);
  }

  std::printf("BENCH %s tb_regs\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
