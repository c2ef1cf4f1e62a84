module seq_count #(parameter int N_BIAS = 8, N_GATE = 2, N_FS = 4) (
  input  logic clk,
  input  logic rst_n,
  input  logic mode,
  output logic fs_gate_c,
  output logic fs_c,
  output logic ready_c,
  output logic mode_bias_c
);

  localparam int N_MAX = (N_BIAS > N_GATE) ? ((N_BIAS > N_FS) ? N_BIAS : N_FS)
                                           : ((N_GATE > N_FS) ? N_GATE : N_FS);
  localparam int WIDTH = (N_MAX > 1) ? $clog2(N_MAX) : 1;

  localparam logic [WIDTH-1:0] LAST_BIAS = WIDTH'(N_BIAS - 1);
  localparam logic [WIDTH-1:0] LAST_GATE = WIDTH'(N_GATE - 1);
  localparam logic [WIDTH-1:0] LAST_FS   = WIDTH'(N_FS - 1);

  // state bits {fs_gate, fs, ready, bias} drive the outputs directly
  localparam logic [3:0] POWERDOWN = 4'b1100;
  localparam logic [3:0] BIAS      = 4'b1101;
  localparam logic [3:0] GATE      = 4'b0100;
  localparam logic [3:0] SETTLE    = 4'b0000;
  localparam logic [3:0] READY     = 4'b0010;

  logic [3:0]       state, state_next;
  logic [WIDTH-1:0] count, count_next;
  logic             mode_meta, mode_sync;
  logic             mode_bias_next;
  logic             mode_moved;

  // mode synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
    end else begin
      mode_meta <= mode;
      mode_sync <= mode_meta;
    end
  end

  assign mode_moved = mode_sync != mode_bias_c;

  // next state
  always_comb begin
    state_next     = state;
    count_next     = count + 1'b1;
    mode_bias_next = mode_bias_c;

    case (state)
      POWERDOWN: begin
        state_next = BIAS;
        count_next = '0;
      end

      BIAS: begin
        if (mode_moved) begin
          mode_bias_next = mode_sync;
          count_next     = '0;
        end else if (count == LAST_BIAS) begin
          state_next = GATE;
          count_next = '0;
        end
      end

      GATE: begin
        if (mode_moved) begin
          state_next = BIAS;
          count_next = '0;
        end else if (count == LAST_GATE) begin
          state_next = SETTLE;
          count_next = '0;
        end
      end

      SETTLE: begin
        if (mode_moved) begin
          state_next = BIAS;
          count_next = '0;
        end else if (count == LAST_FS) begin
          state_next = READY;
          count_next = '0;
        end
      end

      READY: begin
        count_next = '0;
        if (mode_moved)
          state_next = BIAS;
      end

      default: begin
        state_next = POWERDOWN;
        count_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= POWERDOWN;
      count       <= '0;
      mode_bias_c <= 1'b0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      mode_bias_c <= mode_bias_next;
    end
  end

  assign fs_gate_c = state[3];
  assign fs_c      = state[2];
  assign ready_c   = state[1];

endmodule
