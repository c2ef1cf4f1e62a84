`timescale 1ns / 1ps

module chan_model #(
  // every value is set by afe_model
  parameter real VDD,
  parameter real STEP,

  // gain network and node capacitances, F
  parameter real CIN,
  parameter real CF,
  parameter real C2,
  parameter real CPA,
  parameter real CPB,

  // open-loop gain from the A and B inputs and its pole, Hz
  parameter real GAIN_A_ECG,
  parameter real GAIN_B_ECG,
  parameter real POLE_ECG,
  parameter real GAIN_A_EMG,
  parameter real GAIN_B_EMG,
  parameter real POLE_EMG,

  // pseudo-resistor conductances on the A and B nodes, S
  parameter real GA_ECG,
  parameter real GB_ECG,
  parameter real GA_EMG,
  parameter real GB_EMG,

  // output common mode and its settling from bias enable, V and s
  parameter real VOCM,
  parameter real TAU_CM,

  // input-referred noise density WHITE + FLICKER / f + LEAKAGE / f^2, in V^2/Hz, V^2 and V^2 Hz
  parameter real NOISE_WHITE,
  parameter real NOISE_FLICKER,
  parameter real NOISE_LEAKAGE,
  parameter int  NOISE_ON,
  parameter int  SEED
) (
  input  real  vin,
  input  logic bias_en,
  input  logic mode_bias,
  input  logic reset,
  output real  vout_diff,
  output real  vout_cm
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = STEP * 1.0e9;

  // feedback factors
  localparam real ALPHA = CIN / (CIN + CPA);
  localparam real BETA  = CF / (CF + C2 + CPB);

  // closed-loop midband gain and upper corner, one pole, each mode
  localparam real LOOP_ECG  = 1.0 + GAIN_B_ECG * BETA;
  localparam real LOOP_EMG  = 1.0 + GAIN_B_EMG * BETA;
  localparam real GAIN_ECG  = ALPHA * GAIN_A_ECG / LOOP_ECG;
  localparam real GAIN_EMG  = ALPHA * GAIN_A_EMG / LOOP_EMG;
  localparam real FHIGH_ECG = POLE_ECG * LOOP_ECG;
  localparam real FHIGH_EMG = POLE_EMG * LOOP_EMG;

  // lower corners: the A nodes to VCM, the B nodes across cf
  localparam real TAU_A_ECG = (CIN + CPA) / GA_ECG;
  localparam real TAU_A_EMG = (CIN + CPA) / GA_EMG;
  localparam real TAU_B_ECG = CF / GB_ECG;
  localparam real TAU_B_EMG = CF / GB_EMG;

  // flicker as a sum of Lorentzians, two a decade from 1 mHz up to near the step's Nyquist frequency
  localparam int  BANDS    = 16;
  localparam real BAND_LOW = 1.0e-3;

  real gain, tau_high, tau_a, tau_b;
  real slow_a, slow_b, diff, common;
  real noise, white_sigma, band_sigma;
  real leakage, leakage_decay, leakage_sigma;
  real band [0:BANDS-1];
  real band_decay [0:BANDS-1];
  integer seed;
  integer index;

  function automatic real decay(input real tau);
    return $exp(-STEP / tau);
  endfunction

  // unit normal, in steps of 1e-6
  function real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    seed        = SEED;
    white_sigma = $sqrt(NOISE_WHITE / (2.0 * STEP));
    band_sigma  = $sqrt(NOISE_FLICKER * $ln(10.0) / 2.0);
    // leakage shot noise integrated on the B nodes, which flattens below their own corner
    leakage_decay = $exp(-STEP / TAU_B_ECG);
    leakage_sigma = $sqrt(NOISE_LEAKAGE * PI * PI * TAU_B_ECG);
    leakage       = leakage_sigma * gauss();
    for (index = 0; index < BANDS; index++) begin
      band[index]       = band_sigma * gauss();
      band_decay[index] = $exp(-2.0 * PI * BAND_LOW * 10.0 ** (index / 2.0) * STEP);
    end
    slow_a = 0.0;
    slow_b = 0.0;
    diff   = 0.0;
    common = 0.0;
  end

  // one step: mode, input-referred noise, then the channel
  always #(STEP_NS) begin
    if (mode_bias === 1'b1) begin
      gain     = GAIN_EMG;
      tau_high = 1.0 / (2.0 * PI * FHIGH_EMG);
      tau_a    = TAU_A_EMG;
      tau_b    = TAU_B_EMG;
    end else begin
      gain     = GAIN_ECG;
      tau_high = 1.0 / (2.0 * PI * FHIGH_ECG);
      tau_a    = TAU_A_ECG;
      tau_b    = TAU_B_ECG;
    end

    noise = 0.0;
    if (NOISE_ON != 0) begin
      leakage = leakage_decay * leakage + leakage_sigma * $sqrt(1.0 - leakage_decay ** 2) * gauss();
      noise = white_sigma * gauss() + leakage;
      for (index = 0; index < BANDS; index++) begin
        band[index] = band_decay[index] * band[index]
                      + band_sigma * $sqrt(1.0 - band_decay[index] ** 2) * gauss();
        noise = noise + band[index];
      end
    end

    if (!bias_en) begin
      common = 0.0;
      slow_a = vin;
      slow_b = 0.0;
      diff   = 0.0;
    end else begin
      common = VOCM + (common - VOCM) * decay(TAU_CM);

      // fast-settle holds the A nodes at VCM and the B nodes on the outputs, so the amplifier follows
      if (reset) begin
        slow_a = vin + noise;
        slow_b = 0.0;
        diff   = 0.0;
      end else begin
        slow_a = slow_a * decay(tau_a) + (vin + noise) * (1.0 - decay(tau_a));
        slow_b = slow_b * decay(tau_b) + (vin + noise - slow_a) * (1.0 - decay(tau_b));
        diff   = diff * decay(tau_high)
                 + gain * (vin + noise - slow_a - (1.0 - BETA) * slow_b) * (1.0 - decay(tau_high));
      end
    end
  end

  assign vout_diff = diff;
  assign vout_cm   = common;

endmodule
