`timescale 1ns / 1ps

module seq_tb;

  parameter int N_BIAS = 4;
  parameter int N_GATE = 2;
  parameter int N_FS   = 4;

  localparam realtime PERIOD  = 1.0e9 / 32768.0;
  localparam int      SETTLED = N_BIAS + N_GATE + N_FS;
  localparam int      NEVER   = 1 << 30;

  localparam logic [2:0] OUT_BIAS   = 3'b110;
  localparam logic [2:0] OUT_GATE   = 3'b010;
  localparam logic [2:0] OUT_SETTLE = 3'b000;
  localparam logic [2:0] OUT_READY  = 3'b001;

  logic clk = 1'b0;
  logic pd;
  logic mode = 1'b0;

  wire clk_g, rst_n, bias_en, mode_bias;
  wire fs_gate, fs, fs_b, ready;

  seq #(.N_BIAS(N_BIAS), .N_GATE(N_GATE), .N_FS(N_FS)) dut (.*);

  int checks    = 0;
  int failures  = 0;
  int x_outputs = 0;
  int skipped   = 0;

  // expected schedule, in edges of clk counted from pd release
  int   edge_index;
  int   bias_from;
  int   old_restart;
  int   restart;
  int   mode_edge;
  logic mode_old;
  logic mode_new;
  int   ready_rise;
  int   ready_fall;
  int   gated_edges;

  always #(PERIOD / 2.0) clk = ~clk;

  always @(posedge clk_g) gated_edges++;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t edge %0d: %s", $time, edge_index, message);
    end
  endtask

  task automatic check_known();
    logic [7:0] outputs;
    logic [3:0] inner;
    outputs = {clk_g, rst_n, bias_en, mode_bias, fs_gate, fs, fs_b, ready};
    inner   = {dut.fs_gate_c, dut.fs_c, dut.ready_c, dut.mode_bias_c};
    checks++;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index]))
        x_outputs++;
    if (rst_n === 1'b1)
      foreach (inner[bit_index])
        if ($isunknown(inner[bit_index]))
          x_outputs++;
    if ($isunknown(outputs) || (rst_n === 1'b1 && $isunknown(inner)))
      $display("FAIL %0t edge %0d: unknown output %b %b", $time, edge_index, outputs, inner);
  endtask

  task automatic check_complements();
    check(fs_b === ~fs, "fs_b is not the complement of fs");
  endtask

  // power-down values with the gate resets open, seq_count contents ignored
  task automatic check_held(input string where);
    check({fs_gate, fs, ready, mode_bias} === 4'b0100, {"clamps not applied ", where});
    check(bias_en === 1'b0, {"bias enable not cleared ", where});
    check(clk_g === 1'b0 && rst_n === 1'b0, {"clock or reset not held ", where});
    check_complements();
    check_known();
  endtask

  function automatic logic [2:0] phase(input int elapsed);
    if (elapsed < N_BIAS)
      return OUT_BIAS;
    if (elapsed < N_BIAS + N_GATE)
      return OUT_GATE;
    if (elapsed < SETTLED)
      return OUT_SETTLE;
    return OUT_READY;
  endfunction

  function automatic logic [2:0] expected_steps(input int edge_number);
    if (edge_number < bias_from)
      return phase(edge_number - old_restart);
    return phase(edge_number > restart ? edge_number - restart : 0);
  endfunction

  function automatic logic expected_mode_bias(input int edge_number);
    return edge_number < mode_edge ? mode_old : mode_new;
  endfunction

  // first edge of a step and the last edge that leaves the machine in it
  function automatic int step_first(input logic [2:0] code);
    case (code)
      OUT_BIAS:   return bias_from;
      OUT_GATE:   return restart + N_BIAS;
      OUT_SETTLE: return restart + N_BIAS + N_GATE;
      default:    return restart + SETTLED;
    endcase
  endfunction

  function automatic int step_last(input logic [2:0] code);
    case (code)
      OUT_BIAS:   return restart + N_BIAS - 1;
      OUT_GATE:   return restart + N_BIAS + N_GATE - 1;
      OUT_SETTLE: return restart + SETTLED - 1;
      default:    return NEVER;
    endcase
  endfunction

  function automatic string step_name(input logic [2:0] code);
    case (code)
      OUT_BIAS:   return "BIAS";
      OUT_GATE:   return "GATE";
      OUT_SETTLE: return "SETTLE";
      default:    return "READY";
    endcase
  endfunction

  function automatic logic [2:0] step_code(input int index);
    case (index)
      0:       return OUT_BIAS;
      1:       return OUT_GATE;
      2:       return OUT_SETTLE;
      default: return OUT_READY;
    endcase
  endfunction

  function automatic bit is_used(input logic [3:0] code);
    return code == 4'b1100 || code == 4'b1101 || code == 4'b0100 || code == 4'b0000 || code == 4'b0010;
  endfunction

  task automatic quiet_point();
    @(negedge clk);
    #(PERIOD / 8.0);
  endtask

  // one rising clock edge with every output compared to the schedule
  task automatic step();
    logic       ready_before;
    logic       mode_bias_before;
    logic       sync_before;
    logic       mode_bias_c_before;
    logic       ready_c_before;
    logic       rst_n_before;
    logic [2:0] outputs;

    @(posedge clk);
    ready_before       = ready;
    mode_bias_before   = mode_bias;
    sync_before        = dut.u_count.mode_sync;
    mode_bias_c_before = dut.mode_bias_c;
    ready_c_before     = dut.ready_c;
    rst_n_before       = rst_n;
    #1;
    edge_index++;

    outputs = {fs_gate, fs, ready};
    check(outputs === expected_steps(edge_index),
          $sformatf("fs_gate fs ready = %b, expected %b", outputs, expected_steps(edge_index)));
    check(mode_bias === expected_mode_bias(edge_index),
          $sformatf("mode_bias = %b, expected %b", mode_bias, expected_mode_bias(edge_index)));
    check(rst_n === (edge_index >= 2), "rst_n release edge");
    check(bias_en === 1'b1, "bias_en low while awake");
    check_complements();
    check_known();

    if (rst_n_before === 1'b1 && (mode_bias !== mode_bias_before || dut.mode_bias_c !== mode_bias_c_before))
      check(!ready_before && !ready && !ready_c_before && !dut.ready_c,
            "mode_bias moved while ready was high");
    if (ready && !ready_before) begin
      check(sync_before === mode_bias_c_before, "ready rose while the synchronised mode differed");
      ready_rise = edge_index;
    end
    if (!ready && ready_before)
      ready_fall = edge_index;
  endtask

  task automatic step_until(input int edge_number);
    check(edge_index <= edge_number, $sformatf("schedule already past edge %0d", edge_number));
    while (edge_index < edge_number)
      step();
  endtask

  task automatic power_down_count();
    dut.u_count.state       = 'x;
    dut.u_count.count       = 'x;
    dut.u_count.mode_meta   = 'x;
    dut.u_count.mode_sync   = 'x;
    dut.u_count.mode_bias_c = 'x;
  endtask

  // pd high for a few clock periods with seq_count unpowered
  task automatic hold_power_down(input string where);
    int edges_before;
    #1;
    check_held(where);
    check({dut.fs_gate_c, dut.fs_c, dut.ready_c, dut.mode_bias_c} === 4'b1100,
          {"seq_count not reset ", where});
    power_down_count();
    edges_before = gated_edges;
    repeat (3) begin
      @(posedge clk);
      #1;
      check_held(where);
    end
    check(gated_edges == edges_before, {"clk_g ran in power-down ", where});
  endtask

  // schedule for a pin change after edge j, seen at edge j + 3 once synchronised
  task automatic schedule_mode_change(input int j, input logic value);
    int detect;
    detect      = j + 3;
    old_restart = restart;
    bias_from   = detect;
    mode_old    = mode_new;
    mode_new    = value;
    restart     = (expected_steps(detect - 1) == OUT_BIAS) ? detect : detect + 1;
    mode_edge   = restart;
  endtask

  // mode_meta leaves reset at edge 3, as if the pin had changed after edge 2
  task automatic release_pd();
    quiet_point();
    pd = 1'b0;
    edge_index  = 0;
    ready_rise  = 0;
    ready_fall  = 0;
    bias_from   = 3;
    old_restart = 3;
    restart     = 3;
    mode_old    = 1'b0;
    mode_new    = 1'b0;
    mode_edge   = NEVER;
    if (mode)
      schedule_mode_change(2, 1'b1);
    #1;
    check(bias_en === 1'b1, "bias_en not set at once");
    check({fs_gate, fs, ready, mode_bias} === 4'b1100, "gate resets not closed at pd release, or clamps released before rst_n");
    check_known();
  endtask

  task automatic wake(input string name);
    release_pd();
    step_until(restart + SETTLED + 2);
    check(ready_rise == restart + SETTLED,
          $sformatf("%s wake-up: READY at edge %0d, expected %0d", name, ready_rise, restart + SETTLED));
    $display("%s wake-up: READY at edge %0d after pd release", name, ready_rise);
  endtask

  task automatic power_down_after(input int edge_number, input bit clock_high, input string where);
    step_until(edge_number);
    if (clock_high)
      #(PERIOD / 4.0);
    else
      quiet_point();
    pd = 1'b1;
    hold_power_down(where);
  endtask

  task automatic power_down_in(input logic [2:0] code, input bit clock_high);
    int middle;
    release_pd();
    middle = (code == OUT_READY) ? step_first(code) + 2 : (step_first(code) + step_last(code)) / 2;
    step_until(middle);
    check(expected_steps(edge_index) == code, {"not in ", step_name(code), " before pd"});
    power_down_after(middle, clock_high, {"in ", step_name(code)});
  endtask

  task automatic mode_case(input logic [2:0] code, input bit late);
    int         j;
    int         detect;
    logic [2:0] seen;

    release_pd();
    if (late)
      j = (code == OUT_READY) ? step_first(code) + 3 : step_last(code) - 2;
    else
      j = step_first(code);
    if (mode_edge != NEVER && j < mode_edge)
      j = mode_edge;
    if (j < 2)
      j = 2;
    detect = j + 3;
    seen   = expected_steps(detect - 1);

    if (late ? seen != code : expected_steps(j) != code) begin
      skipped++;
      $display("skipped: mode change %s in %s cannot be placed with these counts",
               late ? "seen" : "made", step_name(code));
    end else begin
      step_until(j);
      quiet_point();
      mode = ~mode;
      schedule_mode_change(j, mode);
      step_until(restart + SETTLED + 1);

      check(ready_rise == restart + SETTLED, "READY did not return after the mode change");
      if (seen == OUT_READY)
        check(ready_fall == detect, "READY did not fall when the mode change was seen");
      $display("mode %b to %b after edge %0d in %s, seen in %s: mode_bias at edge %0d, READY at edge %0d",
               mode_old, mode_new, j, step_name(expected_steps(j)), step_name(seen), mode_edge, ready_rise);
    end

    quiet_point();
    pd = 1'b1;
    hold_power_down("after a mode change");
  endtask

  task automatic recover_from(input logic [3:0] code);
    int j;
    j = edge_index;
    quiet_point();
    dut.u_count.state = code;
    bias_from = j + 1;
    restart   = j + 2;
    mode_old  = mode_new;
    mode_edge = NEVER;
    step();
    check(dut.u_count.state === 4'b1100, $sformatf("state %b did not return to POWERDOWN", code));
    step_until(restart + SETTLED + 1);
    check(ready_rise == restart + SETTLED, $sformatf("no wake-up after state %b", code));
  endtask

  initial begin
    int unused;
    edge_index  = 0;
    bias_from   = 3;
    old_restart = 3;
    restart     = 3;
    mode_edge   = NEVER;
    mode_old    = 1'b0;
    mode_new    = 1'b0;
    $timeformat(-6, 3, " us", 12);

    // power-up in power-down
    #(PERIOD / 8.0);
    pd = 1'b1;
    hold_power_down("at power-up");

    // wake-up in both modes
    wake("ECG");
    quiet_point();
    pd = 1'b1;
    mode = 1'b1;
    hold_power_down("before EMG wake-up");
    wake("EMG");
    quiet_point();
    pd = 1'b1;
    hold_power_down("after EMG wake-up");

    // mode change in every step, both directions
    for (int start = 0; start < 2; start++)
      for (int late = 0; late < 2; late++)
        for (int index = 0; index < 4; index++) begin
          mode = start[0];
          mode_case(step_code(index), late[0]);
        end
    mode = 1'b0;

    // pd in every step
    release_pd();
    power_down_after(1, 1'b0, "before rst_n release");
    release_pd();
    power_down_after(2, 1'b1, "in POWERDOWN");
    power_down_in(OUT_BIAS, 1'b0);
    power_down_in(OUT_GATE, 1'b1);
    power_down_in(OUT_SETTLE, 1'b0);
    power_down_in(OUT_READY, 1'b1);

    // unused state encodings
    wake("ECG");
    unused = 0;
    for (int code = 0; code < 16; code++) begin
      if (is_used(4'(code)))
        continue;
      recover_from(4'(code));
      unused++;
    end
    check(unused == 11, "unused encoding count");
    $display("recovered from %0d unused state encodings", unused);

    $display("skipped = %0d", skipped);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    if (failures != 0 || x_outputs != 0 || checks == 0)
      $fatal(1, "seq_tb failed");
    $finish;
  end

  // count-based limit on the whole run
  initial begin
    repeat (4000) @(posedge clk);
    $fatal(1, "seq_tb did not finish within 4000 clock periods");
  end

endmodule
