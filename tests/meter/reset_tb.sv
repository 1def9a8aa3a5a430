// Reset testbench of the meter: outputs known and low after reset, and known through a short run.
`timescale 1ns/1ps

module reset_tb;

  localparam int unsigned GATE = 64;
  localparam realtime PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic fin = 1'bx, start = 1'bx, sdi = 1'bx, load = 1'bx;
  logic sdo, pass, done;

  int unknowns = 0;
  int failures = 0;
  bit watching = 1'b0;

  livquad_meter #(.GATE_CYCLES(GATE)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // UNKNOWN OUTPUTS
  // Every output is sampled on both CLK edges once the first reset has been asserted.
  function automatic int unknown_outputs();
    return int'($isunknown(sdo)) + int'($isunknown(pass)) + int'($isunknown(done));
  endfunction

  always @(clk)
    if (watching) begin
      #1;
      unknowns += unknown_outputs();
    end

  task automatic expect_low(input string what);
    unknowns += unknown_outputs();
    if (sdo !== 1'b0 || pass !== 1'b0 || done !== 1'b0) begin
      failures++;
      $display("FAIL %s: sdo %b pass %b done %b at %0t ns", what, sdo, pass, done, $realtime);
    end
  endtask

  initial begin
    // Power-up with every input unknown and the clock running.
    repeat (5) @(posedge clk);

    // Reset asserted between edges acts at once.
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    expect_low("asynchronous reset");
    watching = 1'b1;
    repeat (6) @(posedge clk);
    #1;
    expect_low("held in reset with unknown inputs");

    // Release with FIN and SDI still unknown, the gate closed and no load.
    start = 1'b0;
    load = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    expect_low("after release");

    // A short count with known inputs, a window and the shift-out.
    @(negedge clk);
    sdi = 1'b0;
    fin = 1'b0;
    load = 1'b1;
    for (int i = 31; i >= 0; i--) begin
      sdi = i == 16 || i < 16;
      @(negedge clk);
    end
    load = 1'b0;
    start = 1'b1;
    fork
      repeat (60) begin
        #(PERIOD * 2.3) fin = 1'b1;
        #(PERIOD * 2.3) fin = 1'b0;
      end
      repeat (GATE + 40) @(posedge clk);
    join
    if (done !== 1'b1) begin
      failures++;
      $display("FAIL no DONE after the short gate at %0t ns", $realtime);
    end

    // Reset in the middle of the shift-out clears the outputs at once.
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    repeat (GATE + 6) @(posedge clk);
    if (done !== 1'b1 || pass !== 1'b1) begin
      failures++;
      $display("FAIL no DONE and PASS after the second gate at %0t ns", $realtime);
    end
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    expect_low("reset during the shift-out");
    repeat (3) @(posedge clk);
    #1;
    expect_low("held in reset after a count");

    watching = 1'b0;
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_failures = %0d", failures);
    $finish(0);
  end

endmodule
