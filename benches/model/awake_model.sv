`timescale 1ns / 1ps

// afe_model with the fitted parameters of the run folder, its 32.768 kHz clock, ECG mode and PD released
// at RELEASE_NS; ready_ns stays negative until READY rises
module awake_model #(
  parameter real RELEASE_NS = 100.0e3,
  parameter real STEP       = 10.0e-6,
  parameter int  NOISE_ON   = 0,
  parameter int  SEED       = 1
) (
  input  real inp, inn,
  output real outp, outn,
  output real ready_ns
);

  localparam real CLOCK_NS = 1.0e9 / 32768.0;

  logic clk  = 1'b0;
  logic mode = 1'b0;
  logic pd   = 1'b1;
  logic ready;

  // the model bench writes the fitted parameters into model_params.svh, one ".NAME(value)," a line
  afe_model #(
    `include "model_params.svh"
    .STEP(STEP),
    .NOISE_ON(NOISE_ON),
    .SEED(SEED)
  ) dut (
    .inp, .inn, .clk, .mode, .pd, .outp, .outn, .ready
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    ready_ns = -1.0;
    #(RELEASE_NS) pd = 1'b0;
    @(posedge ready) ready_ns = $realtime;
  end

endmodule
