// Known answers of the logic bench's plant
#include <cmath>
#include "verilated.h"
#include "check.h"
#include "plant.h"

// Stand-in addresses
enum { BAND = 0, CODE = 1, MOD = 2, DIV_RST = 3, MON_EN = 4, MON_CLR = 5, TAP = 6, BYPASS = 7 };

// Set the table's tap, band, code and M with the divider held, then release it
static void start(Plant& P, int band, int code, int m) {
  P.write(TAP, P.set.table_tap);
  P.write(DIV_RST, 1);
  P.write(BAND, band);
  P.write(CODE, code);
  P.write(MOD, m);
  P.write(DIV_RST, 0);
  P.run(40);
}

// fb frequency over n cycles as DCO GHz
static double f_measured(Plant& P, int n) {
  double ph = P.fb_ph;
  P.run(n);
  return (P.fb_ph - ph) / (n * P.tref) * P.ratio * 1000.0;
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  // Frequency from the tables, through both divider stages
  {
    Plant P(dco_tt);
    P.noise_ps = 0;
    P.reset();
    start(P, 9, 64, 12);
    double f = f_measured(P, 1000);
    double want = 1000.0 / (1000.0 / 6.658238 + 0.5 * (1000.0 / 5.985809 - 1000.0 / 6.658238));
    check(std::fabs(f / want - 1.0) < 1e-9, "dco_table_tt", "band 9, code 64: %.6f GHz, want "
          "%.6f GHz (period halfway between fine 0 and fine 128)", f, want);
    double ppm = P.window_ppm();
    double want_ppm = (want / 6.0 - 1.0) * 1e6;
    check(std::fabs(ppm - want_ppm) < 0.01, "window_ppm_fast", "%+.3f ppm, want %+.3f",
          ppm, want_ppm);
    P.write(TAP, 2);
    P.run(2);
    f = f_measured(P, 1000);
    check(std::fabs(f / (want * 1.0730) - 1.0) < 1e-9, "dco_tap_gain",
          "tap 2: %.6f GHz, want %.6f", f, want * 1.0730);
    P.write(TAP, 0);
    P.run(2);
    f = f_measured(P, 1000);
    check(std::fabs(f / (want * 0.9250) - 1.0) < 1e-9, "dco_tap_low",
          "tap 0 (0.68): %.6f GHz, want %.6f", f, want * 0.9250);
    P.write(TAP, 7);
    P.run(2);
    f = f_measured(P, 1000);
    check(P.tap_over > 0 && std::fabs(f / (want * 1.2087) - 1.0) < 1e-9, "dco_tap_over",
          "tap 7 driven: counted in %ld half cycles; f %.6f GHz, the top tap's %.6f", P.tap_over,
          f, want * 1.2087);
  }

  // A slow DCO reads a negative ppm
  {
    Plant P(dco_tt);
    P.noise_ps = 0;
    P.reset();
    start(P, 11, 64, 12);
    double ppm = P.window_ppm();
    double f = 1000.0 / (1000.0 / 6.284338 + 0.5 * (1000.0 / 5.683565 - 1000.0 / 6.284338));
    check(std::fabs(ppm - (f / 6.0 - 1.0) * 1e6) < 0.01 && ppm < 0, "window_ppm_slow",
          "%+.3f ppm, want %+.3f", ppm, (f / 6.0 - 1.0) * 1e6);
  }

  // Monitor count over 64 cycles: DCO/2 edges, 128 counts a GHz
  {
    Plant P(dco_ss);
    P.noise_ps = 0;
    P.reset();
    start(P, 9, 64, 12);
    P.write(MON_CLR, 1);
    P.write(MON_EN, 1);
    P.run(63);
    P.write(MON_EN, 0);
    P.run(2);
    int count = P.read(0);
    double f = 1000.0 / (1000.0 / 5.930592 + 0.5 * (1000.0 / 5.369542 - 1000.0 / 5.930592));
    double want = f * 128.0;
    check(std::fabs(count - want) <= 1.0, "monitor_count", "%d counts over 64 cycles, want "
          "%.2f", count, want);
  }

  // Divider duty at odd M: out high 3 of 7
  {
    Plant P(dco_tt);
    P.reset();
    start(P, 33, 64, 7);
    check(std::fabs(P.high_part() - 3.0 / 7.0) < 1e-12 && P.ratio == 14, "divider_odd_m",
          "N = %d, out high %.4f of a period, want 3/7", P.ratio, P.high_part());
  }

  // Detector sign: fb 100 ps early reads early, 100 ps late reads late
  for (double lead : {100.0, -100.0}) {
    Plant P(dco_tt);
    P.noise_ps = 0;
    P.start_ps = lead;
    P.reset();
    double f = 1000.0 / (1000.0 / 6.658238 + 0.5 * (1000.0 / 5.985809 - 1000.0 / 6.658238));
    P.drift = 6.0 / f - 1.0;                // on target at N = 24
    P.write(TAP, P.set.table_tap);
    P.write(DIV_RST, 1);
    P.write(BAND, 9);
    P.write(CODE, 64);
    P.write(DIV_RST, 0);
    P.cycle();                              // first edge after the release
    int early = P.m->early_i;
    check(early == (lead > 0), lead > 0 ? "detector_early" : "detector_late",
          "fb %+.0f ps at the first edge (theta %+.2f ps): early %d", lead, P.theta, early);
  }

  // Supply: kv with the bypass, tau_ref without it
  {
    Plant P(dco_tt);
    P.noise_ps = 0;
    P.reset();
    start(P, 9, 64, 12);
    double f0 = f_measured(P, 200);
    P.vdd_of = [](uint64_t) { return 0.71; };
    P.run(2 + (long)std::lround(20 * P.tau_bias / 4000.0));   // the bias filters settled
    double f1 = f_measured(P, 200);
    check(std::fabs(f1 / f0 - 1.0 - 0.0203) < 1e-9, "supply_kv", "+10 mV: f x %.5f, want "
          "1.02030", f1 / f0);
    P.vdd_of = nullptr;
    P.run(2);
    P.write(BYPASS, 0);
    P.vdd_of = [](uint64_t) { return 0.71; };
    P.run((long)std::lround(8.17e6 / 4000.0));
    double rise = (P.ref_v - 0.70) / 0.01;
    check(std::fabs(rise - (1.0 - std::exp(-1.0))) < 0.002, "reference_filter",
          "after tau_ref: %.4f of the step, want %.4f", rise, 1.0 - std::exp(-1.0));
  }

  // Supply's fast paths: at once, then through the bias filters, the reference held
  {
    Plant P(dco_tt);
    P.noise_ps = 0;
    P.reset();
    start(P, 9, 64, 12);
    P.write(BYPASS, 0);
    P.run(2);
    P.tau_ref = 1e15;
    double f0 = f_measured(P, 8);
    P.vdd_of = [](uint64_t) { return 0.71; };
    P.run(1);
    double f1 = f_measured(P, 1);
    double want = 1.0 + 0.01 * (dco_tt.fast.kv + dco_tt.fast.kv_bias
                                * (1.0 - std::exp(-2 * 4000.0 / P.tau_bias)));
    check(std::fabs(f1 / f0 - want) < 1e-6, "supply_fast", "+10 mV, second cycle: f x %.6f, "
          "want %.6f", f1 / f0, want);
    P.run((long)std::lround(20 * P.tau_bias / 4000.0));
    f1 = f_measured(P, 8);
    want = 1.0 + 0.01 * (dco_tt.fast.kv + dco_tt.fast.kv_bias);
    check(std::fabs(f1 / f0 - want) < 1e-6, "supply_bias", "+10 mV, 20 bias time constants: "
          "f x %.6f, want %.6f", f1 / f0, want);
  }

  // Band hop: the ring's phase shifts by the set's kick, up and down
  for (int up : {1, 0}) {
    DcoSet quiet = dco_tt;
    quiet.fast.hop_ps[0] = quiet.fast.hop_ps[1] = 0.0;
    Plant P(dco_tt), Q(quiet);
    for (Plant* x : {&P, &Q}) {
      x->noise_ps = 0;
      x->reset();
      start(*x, 9, 64, 12);
      x->write(BAND, up ? 10 : 8);
      x->run(4);
    }
    double shift = (Q.fb_ph - P.fb_ph) / P.fb_rate();
    double want = dco_tt.fast.hop_ps[up ? 0 : 1];
    check(std::fabs(shift - want) < 1e-6 && want != 0.0, up ? "hop_up_kick" : "hop_down_kick",
          "fb %+.4f ps later than without the kick, want %+.4f", shift, want);
  }

  std::printf("%d passed, %d failed\n", n_pass, n_fail);
  return n_fail ? 1 : 0;
}
