module seq_aon (
  input  logic clk,
  input  logic pd,
  input  logic fs_gate_c,
  input  logic fs_c,
  input  logic ready_c,
  input  logic mode_bias_c,
  output logic clk_g,
  output logic rst_n,
  output logic bias_en,
  output logic bias_en_b,
  output logic mode_bias,
  output logic fs_gate,
  output logic fs_gate_b,
  output logic fs,
  output logic fs_b,
  output logic ready
);

  logic release_meta;
  logic held;

  assign clk_g = clk & ~pd;

  // pd release synchroniser
  always_ff @(posedge clk_g or posedge pd) begin
    if (pd) begin
      release_meta <= 1'b0;
      rst_n        <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      rst_n        <= release_meta;
    end
  end

  // clamps to the power-down values
  assign held      = pd | ~rst_n;
  assign fs_gate   = fs_gate_c | held;
  assign fs_gate_b = ~fs_gate;
  assign fs        = fs_c | held;
  assign fs_b      = ~fs;
  assign ready     = ready_c & ~held;
  assign mode_bias = mode_bias_c & ~held;

  assign bias_en   = ~pd;
  assign bias_en_b = pd;

endmodule
