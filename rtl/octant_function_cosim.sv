// Code sequencer around the decoder for the function bench in d_cosim.
`timescale 1ns/1ps

// sel_n stays inside: the bench makes it from sel in inverting output bridges, because ngspice's
// parser overruns a fixed token table on an A-device card with all 391 outputs (Simulation notes,
// "Decoder cosimulation"). The check below stops the simulation if sel_n is ever not ~sel.
module octant_function_cosim (
  input  [1:0]   din,   // {rst_n, clk}
  output [206:0] dout   // {off, sel}
);

  `include "pa_function_codes.svh"

  localparam int INDEX_BITS = CODE_COUNT > 1 ? $clog2(CODE_COUNT) : 1;

  logic                  clk;
  logic                  rst_n;
  logic [INDEX_BITS-1:0] index;
  logic [14:0]           code;   // {full, amp, phase}
  logic [183:0]          sel_n;

  assign clk   = din[0];
  assign rst_n = din[1];

  // CODE SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      index <= '0;
    else if (index != INDEX_BITS'(CODE_COUNT - 1))
      index <= index + 1'b1;

  assign code = CODE_TABLE[15*index +: 15];

  // DECODER
  octant_decoder decoder (
    .clk    (clk),
    .clk_en (1'b1),
    .rst_n  (rst_n),
    .full   (code[14]),
    .amp    (code[13:6]),
    .phase  (code[5:0]),
    .sel    (dout[183:0]),
    .sel_n  (sel_n),
    .off    (dout[206:184])
  );

  // SEL_N CHECK
  always @(negedge clk)
    if (rst_n && sel_n !== ~dout[183:0])
      $fatal(1, "octant_function_cosim: sel_n is not the complement of sel at %t", $time);

endmodule

// ivlng carries at most 32 bits of a port, so d_cosim sees dout as 32-bit words, top word first.
module octant_function_cosim_ivlng (
  input  [1:0]  din,
  output [14:0] dout6,   // dout[206:192]
  output [31:0] dout5,
  output [31:0] dout4,
  output [31:0] dout3,
  output [31:0] dout2,
  output [31:0] dout1,
  output [31:0] dout0    // dout[31:0]
);

  wire [206:0] dout;

  octant_function_cosim sequencer (
    .din  (din),
    .dout (dout)
  );

  assign {dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

endmodule
