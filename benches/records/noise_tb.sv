`timescale 1ns / 1ps

module noise_tb;

  parameter int SAMPLES = 1048576;
  parameter int SEED    = 1;

  localparam real STEP_NS    = 10.0e3;
  localparam int  AVERAGE    = 10;
  localparam real RELEASE_NS = 100.0e3;
  localparam real SETTLE_NS  = 1.0e9;

  real  inp = 0.45;
  real  inn = 0.45;
  real  outp, outn;
  real  ready_ns;
  real  noise_sum, output_sum;
  integer file;
  integer sample;
  integer step;

  awake_model #(.RELEASE_NS(RELEASE_NS), .STEP(STEP_NS * 1.0e-9), .NOISE_ON(1), .SEED(SEED)) model (
    .inp, .inn, .outp, .outn, .ready_ns
  );

  // each sample is the mean of AVERAGE model steps, read halfway between steps, so that
  // the noise above the sample rate's Nyquist frequency does not fold into the band
  initial begin
    file = $fopen("noise.dat", "w");
    #(RELEASE_NS + SETTLE_NS + STEP_NS / 2.0);
    if (ready_ns < 0.0) begin
      $display("ready never rose");
      $fatal(1);
    end
    $display("ready_ms = %.6g", (ready_ns - RELEASE_NS) * 1.0e-6);
    $display("start_s = %.9g", $realtime * 1.0e-9);
    $display("rate_hz = %.9g", 1.0e9 / (STEP_NS * AVERAGE));
    $fwrite(file, "time noise vout\n");
    for (sample = 0; sample < SAMPLES; sample++) begin
      noise_sum  = 0.0;
      output_sum = 0.0;
      for (step = 0; step < AVERAGE; step++) begin
        noise_sum  = noise_sum + model.dut.u_chan.noise;
        output_sum = output_sum + (outp - outn);
        #(STEP_NS);
      end
      $fwrite(file, "%.9e %.6e %.6e\n", $realtime * 1.0e-9, noise_sum / AVERAGE, output_sum / AVERAGE);
    end
    $fclose(file);
    $finish;
  end

endmodule
