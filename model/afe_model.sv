`timescale 1ns / 1ps

module afe_model #(
  parameter int N_BIAS = 16, N_GATE = 2, N_FS = 4,
  // the analog defaults are the model bench's fit at tt (signoff sim signoff/wimqfg.toml model --corner tt)
  parameter real VDD = 0.9,
  parameter real STEP = 10.0e-6,
  parameter real CIN = 61.809e-12,
  parameter real CF  = 0.60044e-12,
  parameter real C2  = 61.265e-12,
  parameter real CPA = 0.9793e-12,
  parameter real CPB = 0.91476e-12,
  parameter real GAIN_A_ECG = 5804.0,
  parameter real GAIN_B_ECG = 5796.4,
  parameter real POLE_ECG   = 20.092,
  parameter real GAIN_A_EMG = 10512.0,
  parameter real GAIN_B_EMG = 10485.0,
  parameter real POLE_EMG   = 24.963,
  parameter real GA_ECG = 2.2022e-12,
  parameter real GB_ECG = 0.62803e-12,
  parameter real GA_EMG = 4.4094e-12,
  parameter real GB_EMG = 1.6179e-12,
  parameter real VOCM   = 0.44838,
  parameter real TAU_CM = 68.84e-6,
  parameter real NOISE_WHITE   = 9.0582e-14,
  parameter real NOISE_FLICKER = 8.0949e-11,
  parameter real NOISE_LEAKAGE = 3.1077e-10,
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
