`timescale 1ns / 1ps

module logic_tb;

  parameter int N_BIAS = 16;
  parameter int N_GATE = 2;
  parameter int N_FS   = 4;

  localparam realtime PERIOD  = 1.0e9 / 32768.0;
  localparam int      SETTLED = N_BIAS + N_GATE + N_FS;

  // clk_g edges from pd release to the first bias edge, in ECG and in EMG mode
  localparam int BIAS_ECG = 3;
  localparam int BIAS_EMG = 5;

  localparam real DIFF_LIMIT  = 10.0e-3;
  localparam real CM_LIMIT    = 20.0e-3;
  localparam real CLAMP_LIMIT = 50.0e-3;
  localparam real VDD         = 0.9;
  localparam real ELECTRODE   = 0.45;

  localparam logic [3:0] POWERDOWN = 4'b1100;

  logic clk = 1'b0;
  logic pd;
  logic mode = 1'b0;
  real  inp = ELECTRODE;
  real  inn = ELECTRODE;
  real  outp;
  real  outn;
  logic ready;

  // the model's seeded noise is left out: with the tt fit it alone moves the output past the 10 mV settle limit
  // over seconds, which is no settling error of the sequence
  afe_model #(.N_BIAS(N_BIAS), .N_GATE(N_GATE), .N_FS(N_FS), .NOISE_ON(0)) dut (.*);

  int checks    = 0;
  int failures  = 0;
  int x_outputs = 0;

  // edges of clk_g counted from pd release, and the first edge of each event
  int edges;
  int ready_rise;
  int ready_fall;
  int bias_move;

  // set from a deposit into seq_count's state until the next clk_g edge
  bit forced = 1'b0;

  always #(PERIOD / 2.0) clk = ~clk;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %t edge %0d: %s", $realtime, edges, message);
    end
  endtask

  function automatic bit unknown_real(input real value);
    return value != value;
  endfunction

  // every output of afe_model and of seq, a real counting as unknown when it is not a number
  task automatic check_known(input string where);
    logic [8:0] outputs;
    int         unknown;
    outputs = {ready, dut.u_seq.clk_g, dut.u_seq.rst_n, dut.u_seq.bias_en, dut.u_seq.mode_bias,
               dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.fs_b, dut.u_seq.ready};
    unknown = 0;
    foreach (outputs[index])
      if ($isunknown(outputs[index]))
        unknown++;
    if (unknown_real(outp))
      unknown++;
    if (unknown_real(outn))
      unknown++;
    checks++;
    if (unknown != 0) begin
      x_outputs += unknown;
      $display("UNKNOWN %t edge %0d: %0d outputs %s, seq %b, outp %f, outn %f",
               $realtime, edges, unknown, where, outputs, outp, outn);
    end
  endtask

  function automatic bit output_settled();
    real difference;
    real common;
    difference = outp - outn;
    common     = (outp + outn) / 2.0;
    return difference <= DIFF_LIMIT && difference >= -DIFF_LIMIT
        && common - VDD / 2.0 <= CM_LIMIT && common - VDD / 2.0 >= -CM_LIMIT;
  endfunction

  function automatic bit output_clamped();
    return outp <= CLAMP_LIMIT && outp >= -CLAMP_LIMIT && outn <= CLAMP_LIMIT && outn >= -CLAMP_LIMIT;
  endfunction

  task automatic check_clamped(input string where);
    check(dut.u_seq.bias_en === 1'b0, {"BIAS_EN not cleared ", where});
    check({dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.fs_b} === 3'b010, {"gate resets not open or FS not set ", where});
    check(dut.u_seq.ready === 1'b0 && ready === 1'b0, {"READY not cleared ", where});
    check(dut.u_seq.mode_bias === 1'b0, {"MODE_BIAS not cleared ", where});
    check(dut.u_seq.rst_n === 1'b0 && dut.u_seq.clk_g === 1'b0, {"clock or reset of seq_count not held ", where});
    check_known(where);
  endtask

  // values before an edge, read before any flip-flop moves
  logic       ready_before;
  logic       mode_bias_before;
  logic [2:0] steps;

  always @(posedge dut.u_seq.clk_g) begin
    ready_before     = dut.u_seq.ready;
    mode_bias_before = dut.u_seq.mode_bias;
    edges++;
    #1;

    check_known("after a clock edge");
    check(ready === dut.u_seq.ready, "READY of afe_model differs from the sequencer's");
    check(dut.u_seq.fs_b === ~dut.u_seq.fs, "FS_B is not the complement of FS");

    forced = 1'b0;
    steps  = {dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.ready};
    check(steps === 3'b110 || steps === 3'b010 || steps === 3'b000 || steps === 3'b001,
          $sformatf("FS_GATE FS READY %b is no step of the sequence", steps));

    if (dut.u_seq.mode_bias !== mode_bias_before) begin
      if (bias_move == 0)
        bias_move = edges;
      check(ready_before === 1'b0 && dut.u_seq.ready === 1'b0, "MODE_BIAS moved while READY was high");
      check(dut.u_seq.fs_gate === 1'b1 && dut.u_seq.fs === 1'b1, "MODE_BIAS moved outside the bias step");
    end
    if (ready_before === 1'b0 && dut.u_seq.ready === 1'b1 && ready_rise == 0)
      ready_rise = edges;
    if (ready_before === 1'b1 && dut.u_seq.ready === 1'b0 && ready_fall == 0)
      ready_fall = edges;
  end

  // while READY is high the output is sampled 16 times a clock period, one check for each READY interval.
  // Samples taken while a deposited encoding holds the flip-flops are left out, because the outputs come from
  // flip-flop pins, so an encoding with the READY bit and a reset bit shows both until the next edge.
  int  unsettled;
  int  samples;
  real worst_difference;
  real worst_common;

  always begin
    wait (ready === 1'b1);
    unsettled        = 0;
    samples          = 0;
    worst_difference = 0.0;
    worst_common     = 0.0;
    while (ready === 1'b1) begin
      samples++;
      if (!forced && !output_settled()) begin
        unsettled++;
        if ((outp - outn) * (outp - outn) > worst_difference * worst_difference)
          worst_difference = outp - outn;
        if (((outp + outn) / 2.0 - VDD / 2.0) ** 2 > worst_common ** 2)
          worst_common = (outp + outn) / 2.0 - VDD / 2.0;
      end
      #(PERIOD / 16.0);
    end
    check(unsettled == 0,
          $sformatf("READY high with the output unsettled in %0d of %0d samples (difference %.1f mV, common mode %.1f mV)",
                    unsettled, samples, worst_difference * 1.0e3, worst_common * 1.0e3));
  end

  task automatic clock_low();
    @(negedge clk);
    #(PERIOD / 8.0);
  endtask

  task automatic clock_high();
    @(posedge clk);
    #(PERIOD / 8.0);
  endtask

  task automatic clock_phase(input bit high);
    if (high)
      clock_high();
    else
      clock_low();
  endtask

  // clk_g stops in power-down, so the bench counts clk edges and reads clk_g's count
  task automatic run_to(input int edge_number);
    int limit;
    limit = 4 * (edge_number + 4);
    while (edges < edge_number && limit > 0) begin
      @(posedge clk);
      #2;
      limit--;
    end
    check(edges >= edge_number, $sformatf("clk_g stopped before edge %0d", edge_number));
  endtask

  task automatic raise_pd(input bit high, input string where);
    int edges_before;
    clock_phase(high);
    pd = 1'b1;
    #1;
    check_clamped(where);
    edges_before = edges;
    repeat (3) @(posedge clk);
    #(PERIOD / 8.0);
    check(edges == edges_before, {"clk_g ran in power-down ", where});
    check_clamped(where);
    check(output_clamped(), $sformatf("outputs not clamped low %s (outp %.3f V, outn %.3f V)", where, outp, outn));
  endtask

  task automatic release_pd(input bit high);
    clock_phase(high);
    edges      = 0;
    ready_rise = 0;
    ready_fall = 0;
    bias_move  = 0;
    pd = 1'b0;
    #1;
    check(dut.u_seq.bias_en === 1'b1, "BIAS_EN not set at pd release");
    check({dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.ready, dut.u_seq.mode_bias} === 4'b1100,
          "clamps released ahead of the synchroniser");
    check_known("at pd release");
  endtask

  function automatic int ready_edge(input logic mode_value);
    return (mode_value ? BIAS_EMG : BIAS_ECG) + SETTLED;
  endfunction

  // plain wake-up, with the step outputs compared at every edge
  task automatic wake(input bit high, input string name);
    int         first;
    logic [2:0] expected;
    release_pd(high);
    first = mode ? BIAS_EMG : BIAS_ECG;
    while (edges < first + SETTLED + 2) begin
      run_to(edges + 1);
      if (edges < first + N_BIAS)
        expected = 3'b110;
      else if (edges < first + N_BIAS + N_GATE)
        expected = 3'b010;
      else if (edges < first + SETTLED)
        expected = 3'b000;
      else
        expected = 3'b001;
      check({dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.ready} === expected,
            $sformatf("%s wake-up: FS_GATE FS READY %b, expected %b", name,
                      {dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.ready}, expected));
    end
    check(ready_rise == first + SETTLED,
          $sformatf("%s wake-up: READY at edge %0d, expected %0d", name, ready_rise, first + SETTLED));
    check(dut.u_seq.mode_bias === mode, {name, " wake-up: MODE_BIAS differs from MODE"});
    check(mode ? bias_move == BIAS_EMG : bias_move == 0,
          $sformatf("%s wake-up: MODE_BIAS moved at edge %0d", name, bias_move));
    $display("%s wake-up: READY at edge %0d, %.3f ms after pd release", name, ready_rise,
             ready_rise * PERIOD * 1.0e-6);
  endtask

  function automatic string step_name(input int index);
    case (index)
      0:       return "synchroniser";
      1:       return "POWERDOWN";
      2:       return "BIAS";
      3:       return "GATE";
      4:       return "SETTLE";
      default: return "READY";
    endcase
  endfunction

  // an edge after which the sequencer sits in the step, and the outputs it shows there
  function automatic int step_edge(input int index, input logic mode_value);
    int first;
    first = mode_value ? BIAS_EMG : BIAS_ECG;
    case (index)
      0:       return 1;
      1:       return 2;
      2:       return first + N_BIAS / 2;
      3:       return first + N_BIAS;
      4:       return first + N_BIAS + N_GATE + N_FS / 2;
      default: return first + SETTLED + 2;
    endcase
  endfunction

  function automatic logic [2:0] step_outputs(input int index);
    case (index)
      3:       return 3'b010;
      4:       return 3'b000;
      5:       return 3'b001;
      default: return 3'b110;
    endcase
  endfunction

  task automatic enter_step(input int index);
    run_to(step_edge(index, mode));
    check({dut.u_seq.fs_gate, dut.u_seq.fs, dut.u_seq.ready} === step_outputs(index),
          {"not in step ", step_name(index)});
    check(index == 0 ? dut.u_seq.rst_n === 1'b0 : dut.u_seq.rst_n === 1'b1,
          {"synchroniser not as expected in step ", step_name(index)});
  endtask

  // MODE moved after edge j is sampled at edge j + 1, and no earlier than edge 3, when rst_n releases the
  // synchroniser. It is seen two edges later, and MODE_BIAS moves on that edge in BIAS or one edge later elsewhere.
  task automatic mode_case(input int index, input logic start);
    int   changed;
    int   seen;
    logic was_ready;
    string name;

    mode = start;
    raise_pd(1'b0, "ahead of a mode change");
    release_pd(1'b0);
    enter_step(index);
    clock_low();
    changed   = edges;
    bias_move = 0;
    mode      = ~start;
    name      = $sformatf("MODE %b to %b in %s", start, mode, step_name(index));

    seen = (changed < 2 ? 2 : changed) + 3;
    run_to(seen - 1);
    was_ready  = dut.u_seq.ready;
    ready_rise = 0;
    ready_fall = 0;
    if (seen == 5 && mode == 1'b0) begin
      run_to(ready_edge(1'b0) + 2);
      check(bias_move == 0, {name, ": MODE_BIAS moved for a MODE it never sampled"});
      check(ready_rise == ready_edge(1'b0), $sformatf("%s: READY at edge %0d, expected %0d", name, ready_rise,
                                                      ready_edge(1'b0)));
    end else begin
      run_to(seen + 1 + SETTLED + 2);
      check(bias_move == seen || bias_move == seen + 1,
            $sformatf("%s: MODE_BIAS moved at edge %0d, expected %0d or %0d", name, bias_move, seen, seen + 1));
      if (was_ready === 1'b1)
        check(ready_fall == seen, $sformatf("%s: READY fell at edge %0d, expected %0d", name, ready_fall, seen));
      run_to(bias_move + SETTLED + 2);
      check(ready_rise == bias_move + SETTLED,
            $sformatf("%s: READY at edge %0d, expected %0d", name, ready_rise, bias_move + SETTLED));
    end
    check(dut.u_seq.mode_bias === mode && dut.u_seq.ready === 1'b1, {name, ": not ready in the new mode"});
    $display("%s: MODE_BIAS at edge %0d, READY at edge %0d", name, bias_move, ready_rise);
  endtask

  task automatic pd_case(input int index, input bit high);
    string name;
    name = $sformatf("PD in %s, %s MODE %b", step_name(index), high ? "clock high" : "clock low", mode);
    raise_pd(1'b0, "ahead of a pd case");
    release_pd(1'b0);
    enter_step(index);
    raise_pd(high, {"from ", step_name(index)});
    wake(~high, name);
  endtask

  // pd pulses shorter than a clock period, from READY, each resetting the sequencer
  task automatic pulse_case(input realtime start, input realtime width, input string name);
    mode = 1'b0;
    raise_pd(1'b0, "ahead of a pd pulse");
    wake(1'b0, "ahead of a pd pulse");
    clock_low();
    @(posedge clk);
    #(start);
    pd = 1'b1;
    #1;
    check_clamped({"during a pd pulse ", name});
    #(width - 1.0);
    edges      = 0;
    ready_rise = 0;
    bias_move  = 0;
    pd = 1'b0;
    #1;
    check(dut.u_seq.rst_n === 1'b0 && dut.u_seq.ready === 1'b0, {"sequencer not reset by a pd pulse ", name});
    run_to(ready_edge(1'b0) + 2);
    check(ready_rise == ready_edge(1'b0),
          $sformatf("pd pulse %s: READY at edge %0d, expected %0d", name, ready_rise, ready_edge(1'b0)));
    $display("pd pulse %s: READY at edge %0d after its end", name, ready_rise);
  endtask

  // an encoding of seq_count's state written into the flip-flops from READY, as an upset would
  task automatic unused_case(input logic [3:0] code);
    int deposit;
    clock_low();
    deposit    = edges;
    ready_rise = 0;
    ready_fall = 0;
    forced     = 1'b1;
    dut.u_seq.u_count.state = code;
    run_to(deposit + 1);
    check(dut.u_seq.u_count.state === POWERDOWN, $sformatf("state %b did not return to POWERDOWN", code));
    check(dut.u_seq.ready === 1'b0, $sformatf("READY still high one edge after state %b", code));
    run_to(deposit + 2 + SETTLED + 2);
    check(ready_rise == deposit + 2 + SETTLED,
          $sformatf("state %b: READY at edge %0d, expected %0d", code, ready_rise, deposit + 2 + SETTLED));
  endtask

  // a count past the last of its step, which must run round and leave the step
  task automatic count_case(input int index, input int count);
    int deposit;
    int longest;
    raise_pd(1'b0, "ahead of a count case");
    release_pd(1'b0);
    enter_step(index);
    clock_low();
    deposit    = edges;
    ready_rise = 0;
    dut.u_seq.u_count.count = count;
    longest = (1 << $bits(dut.u_seq.u_count.count)) + SETTLED;
    while (ready_rise == 0 && edges < deposit + longest + 2)
      run_to(edges + 1);
    check(ready_rise != 0 && ready_rise <= deposit + longest,
          $sformatf("count %0d in %s: READY at edge %0d, latest %0d", count, step_name(index), ready_rise,
                    deposit + longest));
    $display("count %0d in %s: READY at edge %0d", count, step_name(index), ready_rise);
  endtask

  function automatic bit is_used(input logic [3:0] code);
    return code == 4'b1100 || code == 4'b1101 || code == 4'b0100 || code == 4'b0000 || code == 4'b0010;
  endfunction

  initial begin
    int unused;
    edges      = 0;
    ready_rise = 0;
    ready_fall = 0;
    bias_move  = 0;
    $timeformat(-6, 3, " us", 12);

    // reset test with pd high and nothing else set, so every register of the sequencer starts unknown
    #(PERIOD / 8.0);
    pd = 1'b1;
    #1;
    check_clamped("at reset");
    repeat (4) @(posedge clk);
    #(PERIOD / 8.0);
    check_clamped("after reset");
    check(output_clamped(), $sformatf("outputs not clamped low after reset (outp %.3f V, outn %.3f V)", outp, outn));
    $display("reset: %0d unknown outputs", x_outputs);

    // wake-up in both modes
    wake(1'b0, "ECG");
    mode = 1'b1;
    raise_pd(1'b0, "between wake-ups");
    wake(1'b0, "EMG");

    // mode change in every step, both ways
    for (int start = 0; start < 2; start++)
      for (int index = 0; index < 6; index++)
        mode_case(index, start[0]);

    // pd raised and lowered in every step, in both modes and at both clock levels
    for (int start = 0; start < 2; start++)
      for (int index = 0; index < 6; index++) begin
        mode = start[0];
        pd_case(index, index[0] ^ start[0]);
      end

    pulse_case(PERIOD / 8.0, PERIOD / 4.0, "with the clock high");
    pulse_case(PERIOD * 5.0 / 8.0, PERIOD / 4.0, "with the clock low");
    pulse_case(PERIOD * 5.0 / 8.0, PERIOD * 3.0 / 4.0, "over a rising clock edge");
    pulse_case(PERIOD * 5.0 / 8.0, 2.0, "of 2 ns");

    // unused encodings of the state, and counts past the end of the short steps
    mode = 1'b0;
    raise_pd(1'b0, "ahead of the unused states");
    wake(1'b0, "ahead of the unused states");
    unused = 0;
    for (int code = 0; code < 16; code++)
      if (!is_used(4'(code))) begin
        unused_case(4'(code));
        unused++;
      end
    check(unused == 11, "unused encoding count");
    $display("recovered from %0d unused state encodings", unused);
    count_case(3, N_GATE);
    count_case(4, N_FS);

    raise_pd(1'b0, "at the end");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  // count-based limit on the whole run
  initial begin
    repeat (120 * (SETTLED + 10)) @(posedge clk);
    $fatal(1, "logic_tb did not finish within its clock limit");
  end

endmodule
