module seq #(parameter int N_BIAS = 4, N_GATE = 2, N_FS = 4) (
  input  logic clk,
  input  logic pd,
  input  logic mode,
  output logic clk_g,
  output logic rst_n,
  output logic bias_en,
  output logic mode_bias,
  output logic fs_gate,
  output logic fs,
  output logic fs_b,
  output logic ready
);

  logic fs_gate_c;
  logic fs_c;
  logic ready_c;
  logic mode_bias_c;

  seq_clamp u_clamp (
    .clk,
    .pd,
    .rst_n,
    .fs_gate_c,
    .fs_c,
    .ready_c,
    .mode_bias_c,
    .clk_g,
    .bias_en,
    .fs_gate,
    .fs,
    .fs_b,
    .ready,
    .mode_bias
  );

  seq_aon u_aon (
    .clk_g,
    .bias_en,
    .rst_n
  );

  seq_count #(.N_BIAS(N_BIAS), .N_GATE(N_GATE), .N_FS(N_FS)) u_count (
    .clk         (clk_g),
    .rst_n,
    .mode,
    .fs_gate_c,
    .fs_c,
    .ready_c,
    .mode_bias_c
  );

endmodule
