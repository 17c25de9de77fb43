// Registered amplitude and phase decoder for the 23-cell capacitor array.
`timescale 1ns/1ps

module octant_decoder (
  input  logic         clk,
  input  logic         clk_en,
  input  logic         rst_n,
  input  logic         full,
  input  logic [7:0]   amp,
  input  logic [5:0]   phase,
  output logic [183:0] sel,
  output logic [183:0] sel_n,
  output logic [22:0]  off
);

  localparam int CELLS       = 23;
  localparam int UNARY_CELLS = 15;
  localparam int LINES       = 8;
  localparam int FACTOR_BITS = 18;
  localparam int GROUP_A     = 15;
  localparam int GROUP_B     = 19;

  // CLOCK GATE
  // A latch-and-AND gate is used because a register enable would leave all 391 register clock pins
  // toggling in sleep. The flow can map the pair to sky130_fd_sc_hd__dlclkp.
  logic enable_latched;
  logic gated_clk;

  always_latch
    if (!clk)
      enable_latched = clk_en;

  assign gated_clk = clk & enable_latched;

  // OFFSET FACTORS
  // cos(22.5) sin(5.625 step) / sin(45) in Q0.18. Fewer bits round some products differently
  // from the real value.
  function automatic logic [FACTOR_BITS-1:0] factor(input logic [3:0] step);
    case (step)
      4'd0:    factor = 18'd0;
      4'd1:    factor = 18'd33572;
      4'd2:    factor = 18'd66820;
      4'd3:    factor = 18'd99425;
      4'd4:    factor = 18'd131072;
      4'd5:    factor = 18'd161457;
      4'd6:    factor = 18'd190287;
      4'd7:    factor = 18'd217285;
      default: factor = 18'd242189;
    endcase
  endfunction

  // COUNTS
  logic [2:0]             sector;
  logic [2:0]             offset;
  logic [2:0]             line_a;
  logic [2:0]             line_b;
  logic [FACTOR_BITS+7:0] product_a;
  logic [FACTOR_BITS+7:0] product_b;
  logic [7:0]             count_a;
  logic [7:0]             rounded_b;
  logic [8:0]             count_sum;
  logic [7:0]             count_b;

  assign sector = phase[5:3];
  assign offset = phase[2:0];
  assign line_a = 3'd0 - sector;
  assign line_b = 3'd7 - sector;

  assign product_a = amp * factor(4'd8 - {1'b0, offset}) + (1 << (FACTOR_BITS - 1));
  assign product_b = amp * factor({1'b0, offset}) + (1 << (FACTOR_BITS - 1));
  assign count_a   = product_a[FACTOR_BITS +: 8];
  assign rounded_b = product_b[FACTOR_BITS +: 8];

  // Only amp 255 at offset 4 sums to 256, and cutting b back to 255 - a keeps the sixteens of
  // both counts within the unary cells.
  assign count_sum = count_a + rounded_b;
  assign count_b   = count_sum[8] ? 8'd255 - count_a : rounded_b;

  // CELL ASSIGNMENT
  logic [3:0]            sixteens_a;
  logic [3:0]            sixteens_b;
  logic [3:0]            remainder_a;
  logic [3:0]            remainder_b;
  logic [4:0]            unary_end;
  logic [CELLS-1:0]      cell_on;
  logic [CELLS-1:0][2:0] cell_line;
  logic [8*CELLS-1:0]    sel_next;

  assign {sixteens_a, remainder_a} = count_a;
  assign {sixteens_b, remainder_b} = count_b;
  assign unary_end = sixteens_a + sixteens_b;

  always_comb begin
    for (int c = 0; c < UNARY_CELLS; c++) begin
      cell_on[c]   = full || c < unary_end;
      cell_line[c] = (full || c < sixteens_a) ? line_a : line_b;
    end

    for (int i = 0; i < 4; i++) begin
      cell_on[GROUP_A + i]   = full || remainder_a[i];
      cell_line[GROUP_A + i] = line_a;
      cell_on[GROUP_B + i]   = full || remainder_b[i];
      cell_line[GROUP_B + i] = full ? line_a : line_b;
    end

    for (int c = 0; c < CELLS; c++)
      sel_next[LINES*c +: LINES] = cell_on[c] ? 8'b1 << cell_line[c] : 8'b0;
  end

  // OUTPUT REGISTERS
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      sel   <= '0;
      sel_n <= '1;
      off   <= '1;
    end else begin
      sel   <= sel_next;
      sel_n <= ~sel_next;
      off   <= ~cell_on;
    end

endmodule
