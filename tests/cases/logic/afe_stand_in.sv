`timescale 1ns / 1ps

// stand-in for afe_model in the runner's tests, with the sequencer and outputs that settle to mid-supply with one
// time constant from bias enable
module afe_model #(
  parameter int  N_BIAS  = 16, N_GATE = 2, N_FS = 4,
  parameter real VDD     = 0.9,
  parameter real TAU     = 20.0e3,
  parameter real OFFSET  = 0.0,
  parameter int  UNKNOWN = 0,
  // the model's noise switch, which the stand-in has no use for
  parameter int  NOISE_ON = 1
) (
  input  real  inp, inn,
  input  logic clk, mode, pd,
  output real  outp, outn,
  output logic ready
);

  logic clk_g, rst_n, bias_en, mode_bias, fs_gate, fs, fs_b;
  real  common = 0.0;

  seq #(.N_BIAS(N_BIAS), .N_GATE(N_GATE), .N_FS(N_FS)) u_seq (.*);

  always #(100.0) begin
    if (!bias_en)
      common = 0.0;
    else
      common = common + (VDD / 2.0 - common) * 100.0 / TAU;
  end

  assign outp = pd ? 0.0 : (UNKNOWN != 0 && rst_n) ? $sqrt(-1.0) : common + OFFSET / 2.0;
  assign outn = pd ? 0.0 : common - OFFSET / 2.0;

endmodule
