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

  // AM-PM TABLE
  // The include path is from the project root, where every tool compiles the decoder.
  `include "rtl/octant_amp_pm.svh"

  localparam int COUNT_BITS  = FACTOR_BITS + RATIO_BITS;
  localparam int EIGHTH_TURN = 8 * STEPS_PER_PHASE_STEP;

  // amp cos(22.5) sin(angle) / sin(spread), rounded to nearest, within 0..255
  function automatic logic [7:0] scaled_count(input logic [7:0] amp, input logic signed [11:0] angle,
                                              input logic signed [11:0] spread);
    logic [47:0] product;
    logic [11:0] ratio_index;

    ratio_index = spread - RATIO_FIRST;
    product = amp * angle_factor(angle[9:0]) * spread_ratio(ratio_index[9:0]) + (48'd1 << (COUNT_BITS - 1));
    if (angle < 0)
      scaled_count = 8'd0;
    else if (product[47:COUNT_BITS] > 255)
      scaled_count = 8'd255;
    else
      scaled_count = product[COUNT_BITS +: 8];
  endfunction

  // COUNTS
  // The table is read once, at the uncorrected counts. A second pass gains under one unit and would
  // double the logic between the codes and the registers. When a + b exceeds 255 (amp 255 near
  // offset 4), cutting b back to 255 - a keeps the sixteens of both counts within the unary cells.
  logic [2:0]         sector;
  logic [2:0]         offset;
  logic [2:0]         line_a;
  logic [2:0]         line_b;
  logic signed [11:0] target;
  logic [7:0]         nominal_a;
  logic [7:0]         rounded_nominal_b;
  logic [7:0]         nominal_b;
  logic signed [9:0]  below_reference;
  logic signed [21:0] rotation_product;
  logic signed [11:0] turn;
  logic signed [11:0] angle_a;
  logic signed [11:0] angle_b;
  logic [7:0]         count_a;
  logic [7:0]         rounded_b;
  logic [7:0]         count_b;

  assign sector = phase[5:3];
  assign offset = phase[2:0];
  assign line_a = 3'd0 - sector;
  assign line_b = 3'd7 - sector;
  assign target = $signed({3'b0, offset, 6'b0});

  // lines at 0 and 45 degrees
  assign nominal_a         = scaled_count(amp, EIGHTH_TURN - target, EIGHTH_TURN);
  assign rounded_nominal_b = scaled_count(amp, target, EIGHTH_TURN);
  assign nominal_b         = nominal_a + rounded_nominal_b > 255 ? 8'd255 - nominal_a : rounded_nominal_b;

  // each line turned by its own phase, both by the off-count rotation
  assign below_reference  = REFERENCE_UNITS - $signed({2'b0, nominal_a}) - $signed({2'b0, nominal_b});
  assign rotation_product = OFF_RATE * below_reference + (22'sd1 <<< (OFF_RATE_BITS - 1));
  assign turn             = rotation_product >>> OFF_RATE_BITS;
  assign angle_a          = own_phase(nominal_a) + turn;
  assign angle_b          = EIGHTH_TURN + own_phase(nominal_b) + turn;

  assign count_a   = scaled_count(amp, angle_b - target, angle_b - angle_a);
  assign rounded_b = scaled_count(amp, target - angle_a, angle_b - angle_a);
  assign count_b   = count_a + rounded_b > 255 ? 8'd255 - count_a : rounded_b;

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
