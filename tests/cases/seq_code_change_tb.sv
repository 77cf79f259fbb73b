// Sequencer case (second review, case 1): after READY, with the sequencer's clock gated off, a change of CODE
// must still move SEL. Also: READY is a defined 1, the sequencer's own clock has stopped, and BANKEN follows BANK
// (bank B joined at the first ABOVE past a below). Self-checking: prints "PASS" or "FAIL: ..." lines; run by tests/test_seq.py.
`timescale 1ns / 1ps
module seq_code_change_tb;
  logic clk = 0, pd = 0, above = 0, bank = 1;
  logic [2:0] code = 3'd0;
  logic park, run, ready, banken;
  logic [7:0] sel;
  int errors = 0;

  tonpump_seq dut (.clk, .pd, .above, .code, .bank, .park, .run, .sel, .ready, .banken);

  always #50 clk = ~clk;  // 10 MHz

  // gated-clock edges seen after READY: the sequencer's clock must be stopped at its root (design review, R1)
  int gclk_edges_after_ready = 0;
  always @(posedge dut.gclk) if (ready === 1'b1) gclk_edges_after_ready++;

  initial begin
    #1 pd = 1;  // a defined PD edge clears every flop (PD is high while VDD ramps)
    #999 pd = 0;
    // the comparator finds the output above its set point from the 10th cycle on
    repeat (10) @(posedge clk);
    above = 1;
    repeat (40) @(posedge clk);
    if (ready !== 1'b1) begin errors++; $display("FAIL: READY is %b 40 cycles after ABOVE", ready); end
    if (sel !== 8'b0000_0001) begin errors++; $display("FAIL: SEL %b at code 0", sel); end
    repeat (5) @(posedge clk);
    code = 3'd7;
    #1;
    if (sel !== 8'b1000_0000) begin errors++; $display("FAIL: SEL %b after CODE changed to 7 with READY high", sel); end
    if (ready !== 1'b1) begin errors++; $display("FAIL: READY is %b after the code change", ready); end
    if (gclk_edges_after_ready != 0) begin
      errors++; $display("FAIL: %0d gated-clock edges after READY", gclk_edges_after_ready);
    end
    code = 3'd3;
    #1;
    if (sel !== 8'b0000_1000) begin errors++; $display("FAIL: SEL %b after CODE changed to 3", sel); end
    if (banken !== 1'b1) begin errors++; $display("FAIL: BANKEN %b with BANK high after READY", banken); end
    bank = 0;
    #1;
    if (banken !== 1'b0) begin errors++; $display("FAIL: BANKEN %b after BANK fell, clock stopped", banken); end
    if (errors == 0) $display("PASS");
    $finish;
  end
endmodule
