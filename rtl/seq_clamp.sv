// The always-on gates are drawn by hand as long-channel transistors in the front end's netlist, because
// standard cells leak too much in power-down. This module is their logic, for the RTL testbench.
module seq_clamp (
  input  logic clk,
  input  logic pd,
  input  logic rst_n,
  input  logic fs_gate_c,
  input  logic fs_c,
  input  logic ready_c,
  input  logic mode_bias_c,
  output logic clk_g,
  output logic bias_en,
  output logic fs_gate,
  output logic fs,
  output logic fs_b,
  output logic ready,
  output logic mode_bias
);

  assign bias_en = ~pd;
  assign clk_g   = clk & bias_en;

  // gate resets open in power-down, closed from pd release until seq_count releases them
  assign fs_gate = ~pd & (~rst_n | fs_gate_c);

  // power-down values until the synchroniser releases seq_count
  assign fs        = ~rst_n | fs_c;
  assign fs_b      = ~fs;
  assign ready     = rst_n & ready_c;
  assign mode_bias = rst_n & mode_bias_c;

endmodule
