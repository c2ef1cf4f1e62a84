`timescale 1ns / 1ps

module gain_tb;

  localparam real PI        = 3.141592653589793;
  localparam real FREQUENCY = 20.0;
  localparam real AMPLITUDE = 1.0e-3;
  localparam real SAMPLE_NS = 100.0e3;
  localparam real RELEASE_NS = 100.0e3;
  localparam real START_NS  = 50.0e6;
  localparam int  SAMPLES   = 2500;

  real  inp, inn, outp, outn;
  real  ready_ns;
  integer file;
  integer index;

  awake_model #(.RELEASE_NS(RELEASE_NS)) model (.inp, .inn, .outp, .outn, .ready_ns);

  // 20 Hz differential sine at the pins, about mid-supply
  always #(1000.0) begin
    inp = 0.45 + 0.5 * AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1.0e-9);
    inn = 0.45 - 0.5 * AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1.0e-9);
  end

  initial begin
    file = $fopen("model_gain.dat", "w");
    #(START_NS);
    if (ready_ns < 0.0) begin
      $display("ready never rose");
      $fatal(1);
    end
    $display("ready_ms = %.6g", (ready_ns - RELEASE_NS) * 1.0e-6);
    $fwrite(file, "time vin vout\n");
    for (index = 0; index < SAMPLES; index++) begin
      $fwrite(file, "%.9e %.9e %.9e\n", $realtime * 1.0e-9, inp - inn, outp - outn);
      #(SAMPLE_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
