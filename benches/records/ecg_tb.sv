`timescale 1ns / 1ps

module ecg_tb;

  localparam real PI         = 3.141592653589793;
  localparam real INPUT_NS   = 10.0e3;
  localparam real SAMPLE_NS  = 500.0e3;
  localparam real RELEASE_NS = 0.5e9;
  localparam real END_NS     = 10.0e9;
  localparam real MIDDLE     = 0.45;
  localparam real OFFSET     = 0.15;
  localparam real MAINS      = 10.0e-3;
  localparam real BEAT_S     = 1.0 / 1.2;

  // isoelectric instant of each beat, between the T wave and the next P wave
  localparam real QUIET_S = 0.05;

  // P, Q, R, S and T waves: amplitude V, centre and width s within the beat
  localparam int  WAVES = 5;
  real height [WAVES] = '{0.15e-3, -0.10e-3, 1.0e-3, -0.25e-3, 0.30e-3};
  real centre [WAVES] = '{0.20, 0.37, 0.40, 0.43, 0.70};
  real width  [WAVES] = '{0.025, 0.010, 0.010, 0.010, 0.040};

  real  inp, inn, outp, outn;
  real  ready_ns;
  integer trace;
  integer baseline;
  integer quiet;

  awake_model #(.RELEASE_NS(RELEASE_NS)) model (.inp, .inn, .outp, .outn, .ready_ns);

  function automatic real ecg(input real time_s);
    real phase;
    real level;
    phase = time_s - BEAT_S * $floor(time_s / BEAT_S);
    level = 0.0;
    for (int wave = 0; wave < WAVES; wave++)
      level = level + height[wave] * $exp(-0.5 * ((phase - centre[wave]) / width[wave]) ** 2);
    return level;
  endfunction

  // offsets of opposite sign on the two electrodes, mains on both
  always #(INPUT_NS) begin
    inp = MIDDLE + OFFSET + 0.5 * ecg($realtime * 1.0e-9) + MAINS * $sin(2.0 * PI * 50.0 * $realtime * 1.0e-9);
    inn = MIDDLE - OFFSET - 0.5 * ecg($realtime * 1.0e-9) + MAINS * $sin(2.0 * PI * 50.0 * $realtime * 1.0e-9);
  end

  initial begin
    trace = $fopen("ecg.dat", "w");
    $fwrite(trace, "time vin vout\n");
    #(INPUT_NS / 2.0);
    while ($realtime < END_NS) begin
      $fwrite(trace, "%.9e %.9e %.9e\n", $realtime * 1.0e-9, inp - inn, outp - outn);
      #(SAMPLE_NS);
    end
    $fclose(trace);
    $fclose(baseline);
    if (ready_ns < 0.0) begin
      $display("ready never rose");
      $fatal(1);
    end
    $display("release_s = %.9g", RELEASE_NS * 1.0e-9);
    $display("ready_s = %.9g", ready_ns * 1.0e-9);
    $finish;
  end

  initial begin
    baseline = $fopen("baseline.dat", "w");
    $fwrite(baseline, "time vout\n");
    for (quiet = 0; (quiet * BEAT_S + QUIET_S) * 1.0e9 < END_NS; quiet++) begin
      #((quiet * BEAT_S + QUIET_S) * 1.0e9 + INPUT_NS / 2.0 - $realtime);
      $fwrite(baseline, "%.9e %.9e\n", $realtime * 1.0e-9, outp - outn);
    end
  end

endmodule
