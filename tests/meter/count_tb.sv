// Self-checking testbench of the meter's gate edges, window, shift-out, restart and saturation.
`timescale 1ns/1ps

module count_tb;

  localparam int unsigned GATE = 8192;
  localparam int unsigned SATURATION_GATE = 140000;
  localparam realtime PERIOD = 100.0;
  localparam realtime PULSE = 200.0;       // FIN high time
  localparam realtime SPACING = 990.0;     // FIN period of the regular pulses
  localparam int unsigned PULSES = 820;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fin = 1'b0, start = 1'b0, sdi = 1'b0, load = 1'b0;
  logic sdo, pass, done;

  logic fin_fast = 1'b0, start_fast = 1'b0, sdi_fast = 1'b0, load_fast = 1'b0;
  logic sdo_fast, pass_fast, done_fast;

  int failures = 0;
  int checks = 0;

  livquad_meter #(.GATE_CYCLES(GATE)) dut (
    .clk, .rst_n, .fin, .start, .sdi, .load, .sdo, .pass, .done);

  livquad_meter #(.GATE_CYCLES(SATURATION_GATE)) dut_saturation (
    .clk, .rst_n, .fin(fin_fast), .start(start_fast), .sdi(sdi_fast), .load(load_fast),
    .sdo(sdo_fast), .pass(pass_fast), .done(done_fast));

  // Rising CLK edge n is at n*PERIOD + PERIOD/2.
  always #(PERIOD / 2) clk = ~clk;

  function automatic realtime edge_time(input longint n);
    return n * PERIOD + PERIOD / 2;
  endfunction

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $realtime);
    end
  endtask

  // WINDOW LOAD
  // SDI changes on falling edges, low bound first and MSB first.
  task automatic load_window(input logic [15:0] low, input logic [15:0] high);
    logic [31:0] bits;
    bits = {low, high};
    @(negedge clk);
    load = 1'b1;
    for (int i = 31; i >= 0; i--) begin
      sdi = bits[i];
      @(negedge clk);
    end
    load = 1'b0;
    sdi = 1'b0;
  endtask

  // START
  // START rises 30 ns ahead of edge s, so edge s is the first one that sees it.
  task automatic raise_start(input longint s);
    wait_until(edge_time(s) - 30.0);
    start = 1'b1;
    wait_until(edge_time(s) + 470.0);
    start = 1'b0;
  endtask

  // FIN
  task automatic fin_pulse(input realtime rise);
    wait_until(rise);
    fin = 1'b1;
    #(PULSE);
    fin = 1'b0;
  endtask

  task automatic fin_train(input realtime first, input int unsigned count);
    for (int i = 0; i < count; i++)
      fin_pulse(first + i * SPACING);
  endtask

  // SHIFT-OUT
  // Bit 15-k is read in the middle of the k-th period after DONE rises at edge d.
  task automatic read_count(input longint d, output logic [15:0] value, output int trailing);
    value = '0;
    trailing = 0;
    for (int k = 0; k < 16; k++) begin
      wait_until(edge_time(d + k) + PERIOD / 2);
      value = {value[14:0], sdo};
    end
    for (int k = 16; k < 20; k++) begin
      wait_until(edge_time(d + k) + PERIOD / 2);
      if (sdo !== 1'b0) trailing++;
    end
  endtask

  // ONE GATE
  // The gate opens at the first edge s that sees START high and closes G edges later. A FIN
  // edge counts when it comes after edge s and no later than edge s+G. DONE rises on edge s+G+2,
  // after the two-flop synchroniser and the edge detector.
  task automatic gate_run(input string name, input longint s, input realtime boundary,
                          input logic [15:0] low, input logic [15:0] high,
                          input logic [15:0] expected, input bit expected_pass);
    longint d;
    logic [15:0] value;
    int trailing;

    d = s + 2 + GATE;
    load_window(low, high);
    fork
      raise_start(s);
      fin_pulse(boundary);
      fin_train(edge_time(s) + 2000.0, PULSES);
      begin
        wait_until(edge_time(s + 2) + 1.0);
        check(done === 1'b0 && pass === 1'b0, {name, ": DONE and PASS clear after START"});
        wait_until(edge_time(d) - 1.0);
        check(done === 1'b0, {name, ": DONE low before the gate closes"});
        wait_until(edge_time(d) + 1.0);
        check(done === 1'b1, {name, ": DONE high when the gate closes"});
        check(pass === expected_pass, $sformatf("%s: PASS %b, expected %b", name, pass, expected_pass));
        read_count(d, value, trailing);
        check(value === expected, $sformatf("%s: count %0d (0x%h), expected %0d (0x%h)",
                                            name, value, value, expected, expected));
        check(trailing == 0, {name, ": SDO low after the sixteenth bit"});
        check(done === 1'b1, {name, ": DONE held until the next START"});
      end
    join
  endtask

  // RESTART WHILE COUNTING
  task automatic restart_run(input longint s);
    longint s2, d;
    int unsigned expected;
    realtime first;
    logic [15:0] value;
    int trailing;

    s2 = s + 3000;
    d = s2 + 2 + GATE;
    first = edge_time(s) + 2000.0;
    expected = 0;
    for (int i = 0; i < 1100; i++)
      if (first + i * SPACING > edge_time(s2) && first + i * SPACING <= edge_time(s2 + GATE))
        expected++;
    load_window(16'd0, 16'd0);
    fork
      begin
        raise_start(s);
        raise_start(s2);
      end
      fin_train(first, 1100);
      begin
        wait_until(edge_time(s + 2 + GATE) + 1.0);
        check(done === 1'b0, "restart: first gate cut short by the second START");
        wait_until(edge_time(d) - 1.0);
        check(done === 1'b0, "restart: DONE low before the second gate closes");
        wait_until(edge_time(d) + 1.0);
        check(done === 1'b1, "restart: DONE high when the second gate closes");
        check(pass === 1'b0, "restart: PASS low outside the window");
        read_count(d, value, trailing);
        check(value === 16'(expected), $sformatf("restart: count %0d, expected %0d", value, expected));
      end
    join
  endtask

  // SATURATION
  // FIN at half the CLK rate gives 70000 edges in a 140000-period gate, more than 65535.
  task automatic saturation_run();
    logic [31:0] bits;
    logic [15:0] value;
    bit finished;

    bits = {16'd65000, 16'hffff};
    @(negedge clk);
    load_fast = 1'b1;
    for (int i = 31; i >= 0; i--) begin
      sdi_fast = bits[i];
      @(negedge clk);
    end
    load_fast = 1'b0;
    start_fast = 1'b1;
    finished = 1'b0;
    fork
      repeat (SATURATION_GATE / 2 + 100) begin
        #(PERIOD) fin_fast = 1'b1;
        #(PERIOD) fin_fast = 1'b0;
      end
      begin
        @(posedge done_fast);
        finished = 1'b1;
        start_fast = 1'b0;
        @(negedge clk);
        check(pass_fast === 1'b1, "saturation: PASS at the top of the window");
        value = '0;
        for (int k = 0; k < 16; k++) begin
          value = {value[14:0], sdo_fast};
          @(negedge clk);
        end
        check(value === 16'hffff, $sformatf("saturation: count %0d, expected 65535", value));
      end
    join_any
    disable fork;
    fin_fast = 1'b0;
    check(finished, "saturation: DONE rises");
  endtask

  // SEQUENCE
  // The regular train gives 820 counts, and the boundary pulse makes 821 (0x0335) when inside.
  // Each window puts the count on one of its bounds or just outside it.
  initial begin
    longint s;

    wait_until(edge_time(3) + 20.0);
    rst_n = 1'b1;

    s = 100;
    gate_run("start edge inside", s, edge_time(s) + 10.0, 16'd821, 16'd829, 16'h0335, 1'b1);
    s += GATE + 200;
    gate_run("start edge outside", s, edge_time(s) - 10.0, 16'd821, 16'd829, 16'h0334, 1'b0);
    s += GATE + 200;
    gate_run("end edge inside", s, edge_time(s + GATE) - 10.0, 16'd813, 16'd821, 16'h0335, 1'b1);
    s += GATE + 200;
    gate_run("end edge outside", s, edge_time(s + GATE) + 10.0, 16'd813, 16'd819, 16'h0334, 1'b0);
    s += GATE + 200;
    restart_run(s);

    saturation_run();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
