module seq_aon (
  input  logic clk_g,
  input  logic bias_en,
  output logic rst_n
);

  logic release_meta;

  // pd release synchroniser, held in reset while bias_en is low
  always_ff @(posedge clk_g or negedge bias_en) begin
    if (!bias_en) begin
      release_meta <= 1'b0;
      rst_n        <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      rst_n        <= release_meta;
    end
  end

endmodule
