// Reset state of the decoder with unknown inputs and no clock edge.
`timescale 1ns/1ps

module decoder_reset;

  logic         clk = 1'b0;
  logic         clk_en = 1'b1;
  logic         rst_n;
  logic         full = 1'bx;
  logic [7:0]   amp = 'x;
  logic [5:0]   phase = 'x;
  logic [183:0] sel;
  logic [183:0] sel_n;
  logic [22:0]  off;
  logic [390:0] outputs;
  int           unknown = 0;

  octant_decoder dut (
    .clk    (clk),
    .clk_en (clk_en),
    .rst_n  (rst_n),
    .full   (full),
    .amp    (amp),
    .phase  (phase),
    .sel    (sel),
    .sel_n  (sel_n),
    .off    (off)
  );

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    #5;
    outputs = {off, sel_n, sel};
    for (int i = 0; i < 391; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown++;
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
