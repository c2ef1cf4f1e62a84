`timescale 1ns / 1ps

module afe_model #(
  parameter int N_BIAS = 16, N_GATE = 2, N_FS = 4,
  parameter real VDD = 0.9,
  parameter real STEP = 10.0e-6,
  parameter real CIN = 61.81e-12,
  parameter real CF  = 0.601e-12,
  parameter real C2  = 61.27e-12,
  parameter real CPA = 0.95e-12,
  parameter real CPB = 0.95e-12,
  parameter real GAIN_A_ECG = 5800.0,
  parameter real GAIN_B_ECG = 5800.0,
  parameter real POLE_ECG   = 19.6,
  parameter real GAIN_A_EMG = 5800.0,
  parameter real GAIN_B_EMG = 5800.0,
  parameter real POLE_EMG   = 59.0,
  parameter real GA_ECG = 2.2e-12,
  parameter real GB_ECG = 0.3e-12,
  parameter real GA_EMG = 2.2e-12,
  parameter real GB_EMG = 0.5e-12,
  parameter real VOCM   = 0.448,
  parameter real TAU_CM = 70.0e-6,
  parameter real NOISE_WHITE   = 0.0,
  parameter real NOISE_FLICKER = 1.14e-10,
  parameter real NOISE_LEAKAGE = 1.0e-10,
  parameter int  NOISE_ON      = 1,
  parameter int  SEED          = 1
) (
  input  real  inp, inn,
  input  logic clk, mode, pd,
  output real  outp, outn,
  output logic ready
);

  logic clk_g, rst_n, bias_en, mode_bias, fs_gate, fs, fs_b;
  real  diff, common;

  seq #(.N_BIAS(N_BIAS), .N_GATE(N_GATE), .N_FS(N_FS)) u_seq (
    .clk,
    .pd,
    .mode,
    .clk_g,
    .rst_n,
    .bias_en,
    .mode_bias,
    .fs_gate,
    .fs,
    .fs_b,
    .ready
  );

  chan_model #(
    .VDD(VDD), .STEP(STEP),
    .CIN(CIN), .CF(CF), .C2(C2), .CPA(CPA), .CPB(CPB),
    .GAIN_A_ECG(GAIN_A_ECG), .GAIN_B_ECG(GAIN_B_ECG), .POLE_ECG(POLE_ECG),
    .GAIN_A_EMG(GAIN_A_EMG), .GAIN_B_EMG(GAIN_B_EMG), .POLE_EMG(POLE_EMG),
    .GA_ECG(GA_ECG), .GB_ECG(GB_ECG), .GA_EMG(GA_EMG), .GB_EMG(GB_EMG),
    .VOCM(VOCM), .TAU_CM(TAU_CM),
    .NOISE_WHITE(NOISE_WHITE), .NOISE_FLICKER(NOISE_FLICKER), .NOISE_LEAKAGE(NOISE_LEAKAGE), .NOISE_ON(NOISE_ON), .SEED(SEED)
  ) u_chan (
    .vin       (inp - inn),
    .bias_en,
    .mode_bias,
    .reset     (fs | fs_gate),
    .vout_diff (diff),
    .vout_cm   (common)
  );

  // outputs held within the rails, and pulled to VSS by the clamps in power-down
  function automatic real rail(input real level);
    return (level < 0.0) ? 0.0 : (level > VDD) ? VDD : level;
  endfunction

  assign outp = pd ? 0.0 : rail(common + diff / 2.0);
  assign outn = pd ? 0.0 : rail(common - diff / 2.0);

endmodule
