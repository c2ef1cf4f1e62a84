`timescale 1ns / 1ps

module linearity_tb;

  localparam real PI         = 3.141592653589793;
  localparam real FREQUENCY  = 20.0;
  localparam real INPUT_NS   = 10.0e3;
  localparam real SAMPLE_NS  = 100.0e3;
  localparam real RELEASE_NS = 100.0e3;
  localparam real START_NS   = 50.0e6;
  localparam real PERIOD_NS  = 1.0e9 / FREQUENCY;

  // peak differential input, V; the first is the small-signal reference
  localparam int  LEVELS = 14;
  real amplitudes [LEVELS] = '{0.5e-3, 1.0e-3, 2.0e-3, 4.0e-3, 6.0e-3, 8.0e-3, 9.0e-3,
                            10.0e-3, 11.0e-3, 12.0e-3, 14.0e-3, 16.0e-3, 20.0e-3, 30.0e-3};

  // each level runs for one period to settle, then two that are written
  localparam int  SETTLE  = 1;
  localparam int  WRITTEN = 2;

  real  inp, inn, outp, outn;
  real  amplitude = 0.0;
  real  ready_ns;
  integer file;
  integer level;
  integer sample;

  awake_model #(.RELEASE_NS(RELEASE_NS)) model (.inp, .inn, .outp, .outn, .ready_ns);

  // the sine's phase runs from START_NS, so every level starts at a zero crossing
  always #(INPUT_NS) begin
    inp = 0.45 + 0.5 * amplitude * $sin(2.0 * PI * FREQUENCY * ($realtime - START_NS) * 1.0e-9);
    inn = 0.45 - 0.5 * amplitude * $sin(2.0 * PI * FREQUENCY * ($realtime - START_NS) * 1.0e-9);
  end

  initial begin
    file = $fopen("linearity.dat", "w");
    $fwrite(file, "time amplitude vin vout\n");
    #(START_NS);
    if (ready_ns < 0.0) begin
      $display("ready never rose");
      $fatal(1);
    end
    for (level = 0; level < LEVELS; level++) begin
      amplitude = amplitudes[level];
      #(SETTLE * PERIOD_NS + INPUT_NS / 2.0);
      for (sample = 1; sample < WRITTEN * PERIOD_NS / SAMPLE_NS; sample++) begin
        $fwrite(file, "%.9e %.9e %.9e %.9e\n", $realtime * 1.0e-9, amplitude, inp - inn, outp - outn);
        #(SAMPLE_NS);
      end
      $fwrite(file, "%.9e %.9e %.9e %.9e\n", $realtime * 1.0e-9, amplitude, inp - inn, outp - outn);
      #(SAMPLE_NS - INPUT_NS / 2.0);
    end
    $fclose(file);
    $display("ready_ms = %.6g", (ready_ns - RELEASE_NS) * 1.0e-6);
    $finish;
  end

endmodule
