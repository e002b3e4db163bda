// DCO parameter sets
#pragma once

// The DCO at a corner: f(band, fine) at the table's tap, corner supply and temperature,
// from the dco bench's sweep of band codes at fine 0 and fine 128. The period is linear in
// the fine code between the two (within 0.02 % at the sweep's fine-64 points).
struct DcoSet {
  const char* name;
  double vdd;                  // V, the corner's supply
  double temp;                 // C, the corner's temperature
  int table_tap;               // tap of the tables below
  double tap_gain[5];          // f at each tap over f at table_tap, band 0, fine 0
  double kv;                   // fractional f per volt of the reference's vdd
  double kt;                   // fractional f per C
  double extra_ps;             // period added at table_tap (a fixed load), divided by the tap's gain
  double tau_ref_us;           // regulator reference filter, R_f C_f at the corner
  double f0[64];               // GHz at fine 0, band 0..63
  double f128[64];             // GHz at fine 128
  struct {
    double kv;                 // fractional f per volt of vdd at once, the reference held
    double kv_bias;            // fractional f per volt of vdd through the regulator's bias filters
    double tau_bias_us;        // their time constant
    double hop_ps[2];          // the ring's shift at a band hop up, down (+ = late), ps
  } fast;                      // drive bench: means of the +-35 mV steps; hops at the worst
                               // of four ring phases
};

// dco bench, run tt25 of 2026-12-21 (*lartic_dco and lartic_buf*, "Results at the seven points"): sweep at tap 1 (0.72, the four-tap regulator's tap 0)
// tap gains: geometric mean of the four power-up crossings (0.665 and 0.735 V, -40 and 125 C), run tt25;
// the 0.68 tap's gain is an estimate, until the dco bench's run with the five-tap regulator: the
// ratio of the taps above extrapolated one step down, r(0.68, 0.72) = r(0.72, 0.76)^2 / r(0.76, 0.80)
// kv: power-up runs at the 0.72 tap, 0.665 to 0.735 V, over their mean f, mean of -40 C (8.8107 to 10.3608 GHz) and 125 C (8.4077 to 9.5024 GHz), run tt25
// kt: band 0, fine 0 at the 0.72 tap, -40 C (9.6057 GHz) against 125 C (8.9647 GHz), runs ttm40 and tt125, over tt25's 9.1687 GHz
static const DcoSet dco_tt = {
  "tt", 0.7, 25, 1, {0.9250, 1.0, 1.0730, 1.1427, 1.2087}, 2.03, -0.000424, 0.0, 8.17,
  {  // GHz at fine 0
     9.177561, 8.797028, 8.458295, 8.134116, 7.847623, 7.569667, 7.324160, 7.087229,
     6.865182, 6.658238, 6.466152, 6.284338, 6.113229, 5.948606, 5.797553, 5.651770,
     5.513916, 5.378724, 5.254101, 5.134604, 5.022018, 4.911994, 4.808618, 4.708650,
     4.613272, 4.521223, 4.434148, 4.348769, 4.267017, 4.186940, 4.110756, 4.038479,
     3.968923, 3.901400, 3.835416, 3.772444, 3.710539, 3.651720, 3.593907, 3.539472,
     3.485201, 3.433194, 3.382330, 3.333103, 3.282825, 3.236861, 3.192259, 3.151419,
     3.108440, 3.067218, 3.024032, 2.984610, 2.946413, 2.909126, 2.873055, 2.837668,
     2.802736, 2.768960, 2.736188, 2.704036, 2.672191, 2.641905, 2.611885, 2.582832,
  },
  {  // GHz at fine 128
     7.915094, 7.635004, 7.379563, 7.139464, 6.918873, 6.707833, 6.511881, 6.326561,
     6.151606, 5.985809, 5.831128, 5.683565, 5.543276, 5.410344, 5.285293, 5.163516,
     5.048573, 4.935354, 4.830198, 4.730015, 4.633796, 4.541697, 4.452063, 4.367035,
     4.285106, 4.206312, 4.129911, 4.056339, 3.986172, 3.915254, 3.848919, 3.785781,
     3.723989, 3.664856, 3.607059, 3.551074, 3.496616, 3.443955, 3.393174, 3.343995,
     3.295661, 3.249037, 3.203447, 3.159685, 3.114368, 3.073459, 3.032247, 2.995839,
     2.957260, 2.919511, 2.880174, 2.845364, 2.810251, 2.776486, 2.743234, 2.710560,
     2.679257, 2.648375, 2.618307, 2.589034, 2.560066, 2.531678, 2.504328, 2.477608,
  },
  {0.0154, 0.160, 0.106, {-14.8, -12.0}},   // drive bench, runs final and final_hops
};

// dco bench, run ss125 of 2026-12-21 (*lartic_dco and lartic_buf*, "Results at the seven points"): sweep at tap 3 (0.80, the four-tap regulator's tap 2), the tap chosen at 0.665 V, 125 C
// tap gains: power-up run at 0.665 V, 125 C (7.0230, 7.4945, 7.9563, 8.3991 GHz), run ss125;
// the 0.68 tap's gain is an estimate, until the dco bench's run with the five-tap regulator,
// extrapolated as at tt
// kv: power-up runs at the 0.80 tap, 125 C, 0.665 to 0.735 V (7.9563 to 8.9185 GHz), run ss125
// kt: band 0, fine 0 at the 0.80 tap, 125 C (7.9535 GHz) against -40 C (8.7460 GHz), runs ss125 and ssm40
static const DcoSet dco_ss = {
  "ss", 0.665, 125, 3, {0.8228, 0.8827, 0.9420, 1.0, 1.0557}, 1.73, -0.000604, 0.0, 11.76,
  {  // GHz at fine 0
     7.957054, 7.658961, 7.391199, 7.136935, 6.904729, 6.684520, 6.481835, 6.285786,
     6.104952, 5.930592, 5.773563, 5.617893, 5.477320, 5.337963, 5.210977, 5.084315,
     4.969894, 4.851041, 4.746969, 4.642417, 4.546496, 4.450359, 4.362803, 4.273784,
     4.193468, 4.111657, 4.036236, 3.960574, 3.891095, 3.818873, 3.753399, 3.687676,
     3.628497, 3.566979, 3.509597, 3.452986, 3.399719, 3.346617, 3.295912, 3.246060,
     3.198987, 3.151665, 3.107263, 3.062959, 3.017352, 2.977167, 2.937208, 2.897162,
     2.859972, 2.822647, 2.785989, 2.750539, 2.716055, 2.682790, 2.649736, 2.617909,
     2.587092, 2.556428, 2.526483, 2.497393, 2.469127, 2.441588, 2.414083, 2.387658,
  },
  {  // GHz at fine 128
     6.956107, 6.732277, 6.527072, 6.329722, 6.147461, 5.973622, 5.811405, 5.656416,
     5.509902, 5.369542, 5.240350, 5.113148, 4.995209, 4.880733, 4.773866, 4.669152,
     4.570629, 4.472872, 4.383209, 4.294349, 4.211808, 4.129618, 4.053976, 3.977840,
     3.906617, 3.836956, 3.770815, 3.705187, 3.642992, 3.579609, 3.522617, 3.466154,
     3.412411, 3.358128, 3.307693, 3.257389, 3.209424, 3.162457, 3.117098, 3.072372,
     3.030097, 2.987697, 2.947406, 2.907525, 2.867531, 2.830549, 2.794333, 2.758316,
     2.723511, 2.689786, 2.656748, 2.624644, 2.593823, 2.562524, 2.532793, 2.503794,
     2.475428, 2.447369, 2.419664, 2.393339, 2.367232, 2.341876, 2.316557, 2.292206,
  },
  {0.0168, 0.179, 0.154, {-13.5, -10.2}},   // drive bench, runs final and final_hops
};

// dco bench, run ffm40 of 2026-12-21 (*lartic_dco and lartic_buf*, "Results at the seven points"): sweep at tap 1 (0.72, the four-tap regulator's tap 0), the tap chosen there at 0.735 V, -40 C
// tap gains: power-up run at 0.735 V, -40 C (12.2787, 13.2019, 14.0726, 14.8985 GHz), run ffm40;
// the 0.68 tap's gain is an estimate, until the dco bench's run with the five-tap regulator,
// extrapolated as at tt
// kv: power-up runs at the 0.72 tap, -40 C, 0.665 to 0.735 V (10.4804 to 12.2787 GHz), run ffm40
// kt: band 0, fine 0 at the 0.72 tap, -40 C (12.2713 GHz) against 125 C (11.2541 GHz), runs ffm40 and ff125
static const DcoSet dco_ff = {
  "ff", 0.735, -40, 1, {0.9221, 1.0, 1.0752, 1.1461, 1.2134}, 2.09, -0.000502, 0.0, 5.23,
  {  // GHz at fine 0
     12.304957, 11.639222, 11.048898, 10.517426, 10.038886, 9.605493, 9.207902, 8.837742,
     8.503604, 8.195424, 7.909711, 7.640984, 7.394760, 7.161874, 6.943922, 6.738526,
     6.544284, 6.363829, 6.189324, 6.026562, 5.872791, 5.726461, 5.587684, 5.455905,
     5.329346, 5.209450, 5.094809, 4.982253, 4.877301, 4.776183, 4.680809, 4.586913,
     4.498739, 4.413567, 4.330696, 4.252146, 4.174724, 4.100513, 4.029791, 3.961767,
     3.894596, 3.830410, 3.768898, 3.706147, 3.647362, 3.591080, 3.536082, 3.483490,
     3.432115, 3.381945, 3.333685, 3.286935, 3.241118, 3.196566, 3.156246, 3.114108,
     3.072659, 3.029435, 2.990461, 2.952514, 2.915619, 2.878643, 2.843795, 2.809451,
  },
  {  // GHz at fine 128
     10.139147, 9.696175, 9.291838, 8.922106, 8.581111, 8.265559, 7.973802, 7.698486,
     7.445502, 7.211091, 6.990140, 6.782098, 6.588052, 6.404194, 6.229467, 6.064890,
     5.908444, 5.760545, 5.617716, 5.484242, 5.357132, 5.235357, 5.119590, 5.009042,
     4.903663, 4.801288, 4.704017, 4.608165, 4.516835, 4.431559, 4.348457, 4.268335,
     4.191373, 4.117114, 4.045593, 3.975999, 3.909297, 3.845041, 3.781729, 3.721698,
     3.662751, 3.606597, 3.551322, 3.494720, 3.442848, 3.392985, 3.344826, 3.296829,
     3.251053, 3.205715, 3.162582, 3.119512, 3.078086, 3.037594, 3.001880, 2.963508,
     2.926087, 2.886965, 2.851071, 2.816894, 2.782438, 2.749660, 2.717359, 2.686468,
  },
  {0.0142, 0.096, 0.068, {-16.9, -13.7}},   // drive bench, runs final and final_hops
};
// The typical set with the band bank's fixed load raised by 93.9 ps of period at the 0.72 tap:
// band 0, fine 0 at the top tap falls to 5.96 GHz, so no tap reaches the tap threshold and
// N = 24 (6.0 GHz) is out of reach, while N = 22 lies within band 0's fine reach (fine 125).
static const DcoSet dco_tt_cut = [] {
  DcoSet s = dco_tt;
  s.name = "tt_cut";
  s.extra_ps = 93.9;
  return s;
}();

// Every f of a set times k: a die whose regulator sits high (vreg's offset over mismatch)
static DcoSet scaled(const DcoSet& base, const char* name, double k) {
  DcoSet s = base;
  s.name = name;
  for (int b = 0; b < 64; ++b) { s.f0[b] *= k; s.f128[b] *= k; }
  return s;
}

// The ff set at mean + 3 sigma of the dco bench's 32 seeds at ff -40 C (sigma 4.6 % of f,
// design review G1): band 63, fine 128 at the 0.72 tap runs at 3.06 GHz, so the die needs
// the 0.68 tap to reach N = 12
static const DcoSet dco_ff_fast = scaled(dco_ff, "ff_fast", 1.14);

// The ff set 25 % fast, beyond the 0.68 tap's reach: band 63, fine 128 at 3.10 GHz there
static const DcoSet dco_ff_fastest = scaled(dco_ff, "ff_fastest", 1.25);

// The ss set with half the band bank's capacitance: every period's distance from band 0,
// fine 0 halved. Band 0 is unchanged, so the tap stays 0.80, where band 63, fine 128 runs at
// 3.56 GHz; the 0.68 tap would reach 2.93 GHz, but the tap rule judges band 0 alone
static const DcoSet dco_ss_short_bank = [] {
  DcoSet s = dco_ss;
  s.name = "ss_short_bank";
  double p00 = 1000.0 / dco_ss.f0[0];
  for (int b = 0; b < 64; ++b) {
    s.f0[b] = 1000.0 / (p00 + 0.5 * (1000.0 / dco_ss.f0[b] - p00));
    s.f128[b] = 1000.0 / (p00 + 0.5 * (1000.0 / dco_ss.f128[b] - p00));
  }
  return s;
}();

static const DcoSet* const dco_sets[] = {&dco_tt, &dco_ss, &dco_ff, &dco_tt_cut, &dco_ff_fast,
                                         &dco_ff_fastest, &dco_ss_short_bank};
