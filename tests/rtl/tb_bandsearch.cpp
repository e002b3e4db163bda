// Band search bench
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <vector>
#include "chip.h"
#include "check.h"

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  double worst_res[2] = {0, 0};
  const char* worst_at[2] = {"", ""};
  int worst_n[2] = {0, 0}, far_bands = 0, not_found = 0;
  double worst_step = 0;
  long worst_time = 0;
  for (const Dco& d : kDcos) {
    Chip c;
    use(c, d);
    c.reset();
    long search_start = -1;
    long done = start_up(c, 20000, nullptr, nullptr, &search_start);
    long took = done - search_start;
    worst_time = std::max(worst_time, done < 0 ? 1L << 30 : took);
    for (int n = 12; n <= 24; n += 2) {
      c.write(TABLE_SEL, n);
      int entry = c.read(BAND_TABLE), kept = c.read(KEPT_FINE);
      int band = entry & 63, fine = (entry >> 6) & 255, found = entry >> 15;
      int step = (kept >> 8) & 127;
      double f_target = n * 0.25;
      double x = c.fine_for(band, f_target);
      double res = fine - x;
      int best = 0;
      for (int b = 0; b < 64; ++b)
        if (std::fabs(c.fine_for(b, f_target) - 64) < std::fabs(c.fine_for(best, f_target) - 64))
          best = b;
      // Two bands can sit nearly as far from fine 64: judge the distance, not the band
      double slack = std::fabs(x - 64) - std::fabs(c.fine_for(best, f_target) - 64);
      double true_step = c.kb / c.kf;
      std::printf("search %s N = %d: band %d (nearest %d), fine start %d, true %.2f, residual "
                  "%+.2f units; step %d (true %.1f); found %d\n", d.name, n, band, best, fine,
                  x, res, step, true_step, found);
      not_found += !found;
      far_bands += slack > 4.0;
      int side = n <= 18 ? 0 : 1;
      if (std::fabs(res) > std::fabs(worst_res[side])) {
        worst_res[side] = res; worst_n[side] = n; worst_at[side] = d.name;
      }
      worst_step = std::max(worst_step, std::fabs(step - true_step) / true_step);
    }
    std::printf("search %s: %ld cycles (%.2f us) for the seven ratios\n", d.name, took,
                took * 0.004);
  }
  check(worst_time <= 3250, "search_13us", "slowest search of the seven ratios %.2f us "
        "(limit 13 us, R2)", worst_time * 0.004);
  check(not_found == 0 && far_bands == 0, "search_nearest_band",
        "%d ratios not found; %d bands more than 4 units farther from fine 64 than the nearest",
        not_found, far_bands);
  check(std::fabs(worst_res[1]) <= 6.0, "search_fine_start_n20_24",
        "worst residual %+.2f units at N = %d, %s DCO (D2: within about 6)", worst_res[1],
        worst_n[1], worst_at[1]);
  check(std::fabs(worst_res[0]) <= 6.0, "search_fine_start_n12_18",
        "worst residual %+.2f units at N = %d, %s DCO (D2: within about 6; one count is "
        "0.26 %% at N = 12)", worst_res[0], worst_n[0], worst_at[0]);
  // 12 bands of a drift move then leave at most 20 units: the table's limit in tb_ctrl
  check(worst_step <= 0.05, "search_band_step", "worst band step error %.1f %% (limit 5 %%)",
        worst_step * 100);

  // No band within reach: the ratio's band_fail bit
  {
    Chip c;
    c.f0 = 4.5;                     // 5.40 GHz at tap 4, band 0, fine 0: N = 22, 24 too fast
    c.reset();
    start_up(c, 20000);
    int fail = (status_of(c) >> 3) & 127;
    check(fail == 0x60, "search_band_fail_fast_end",
          "band_fail 0x%02x (expected 0x60: N = 22, 24 above 5.40 GHz)", fail);
    Chip s;
    s.kb = 0.010;                   // 4.54 GHz at band 63, fine 128: N = 12..18 too slow
    s.reset();
    start_up(s, 20000);
    fail = (status_of(s) >> 3) & 127;
    int expected = 0;
    for (int i = 0; i < 7; ++i)
      if (s.fine_for(63, (12 + 2 * i) * 0.25) > 128) expected |= 1 << i;
    check(fail == expected && expected == 0x0f, "search_band_fail_slow_end",
          "band_fail 0x%02x (expected 0x%02x: N = 12..18 below 4.54 GHz)", fail, expected);

    // A fine bank that moves nothing gives no step: every entry takes the default
    Chip z;
    z.kf = 0.0;
    z.reset();
    start_up(z, 20000);
    int steps_default = 0;
    for (int n = 12; n <= 24; n += 2) {
      z.write(TABLE_SEL, n);
      steps_default += ((z.read(KEPT_FINE) >> 8) & 127) == 43;
    }
    check(steps_default == 7, "search_step_default", "fine bank with no gain: %d of 7 entries "
          "take the default step of 43 units", steps_default);
  }

  std::printf("BENCH %s tb_bandsearch\n", n_fail ? "FAIL" : "PASS");
  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
