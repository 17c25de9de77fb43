// Self-checking testbench of the decoder against vectors from the Python model.
`timescale 1ns/1ps

module decoder_bench;

  localparam int  MAX_VECTORS = 65536;
  localparam real PERIOD      = 36.873;   // 27.12 MHz

  logic         clk = 1'b0;
  logic         clk_en = 1'b1;
  logic         rst_n;
  logic         full;
  logic [7:0]   amp;
  logic [5:0]   phase;
  logic [183:0] sel;
  logic [183:0] sel_n;
  logic [22:0]  off;

  logic [14:0]  codes    [MAX_VECTORS];   // {full, amp, phase}
  logic [390:0] expected [MAX_VECTORS];   // {off, sel_n, sel}
  logic [390:0] held;
  string        codes_file;
  string        expected_file;
  int           count;
  int           failures = 0;
  int           vectors = 0;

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

  always #(PERIOD / 2) clk = ~clk;

  task automatic compare(input logic [390:0] want, input string what, input int index);
    if ({off, sel_n, sel} !== want) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %s %0d: got %h want %h", what, index, {off, sel_n, sel}, want);
    end
  endtask

  initial begin
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("expected=%s", expected_file) ||
        !$value$plusargs("count=%d", count) || count < 1 || count > MAX_VECTORS) begin
      $fatal(1, "+codes=FILE +expected=FILE +count=N (1..%0d) are required", MAX_VECTORS);
    end
    $readmemh(codes_file, codes, 0, count - 1);
    $readmemh(expected_file, expected, 0, count - 1);

    // RESET
    {full, amp, phase} = codes[0];
    rst_n = 1'b0;
    #(PERIOD / 4);
    compare({23'h7fffff, {184{1'b1}}, 184'b0}, "reset", 0);
    rst_n = 1'b1;

    // EVERY CODE
    for (int index = 0; index < count; index++) begin
      @(negedge clk);
      {full, amp, phase} = codes[index];
      @(posedge clk);
      #1;
      compare(expected[index], "vector", index);
      vectors++;
    end

    // CLOCK GATED
    held = {off, sel_n, sel};
    @(negedge clk);
    clk_en = 1'b0;
    {full, amp, phase} = ~codes[count - 1];
    repeat (3) @(posedge clk);
    #1;
    compare(held, "gated clock", 0);

    $display("failures = %0d", failures);
    $display("vectors = %0d", vectors);
    $finish;
  end

endmodule
