// Code sequencer around the decoder for the function bench in d_cosim.
`timescale 1ns/1ps

module octant_function_cosim (
  input  [1:0]   din,   // {rst_n, clk}
  output [390:0] dout   // {off, sel_n, sel}
);

  `include "pa_function_codes.svh"

  localparam int INDEX_BITS = CODE_COUNT > 1 ? $clog2(CODE_COUNT) : 1;

  logic                  clk;
  logic                  rst_n;
  logic [INDEX_BITS-1:0] index;
  logic [14:0]           code;   // {full, amp, phase}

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
    .sel_n  (dout[367:184]),
    .off    (dout[390:368])
  );

endmodule

// ivlng carries at most 32 bits of a port, so d_cosim sees dout as 32-bit words, top word first.
module octant_function_cosim_ivlng (
  input  [1:0]  din,
  output [6:0]  dout12,   // dout[390:384]
  output [31:0] dout11,
  output [31:0] dout10,
  output [31:0] dout9,
  output [31:0] dout8,
  output [31:0] dout7,
  output [31:0] dout6,
  output [31:0] dout5,
  output [31:0] dout4,
  output [31:0] dout3,
  output [31:0] dout2,
  output [31:0] dout1,
  output [31:0] dout0     // dout[31:0]
);

  wire [390:0] dout;

  octant_function_cosim sequencer (
    .din  (din),
    .dout (dout)
  );

  assign {dout12, dout11, dout10, dout9, dout8, dout7, dout6,
          dout5, dout4, dout3, dout2, dout1, dout0} = dout;

endmodule
