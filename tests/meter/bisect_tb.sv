// Tester that trims the oscillator by bisection through the meter, for co-simulation around the model.
`timescale 1ns/1ps

module bisect_tb (input logic clk, fin, output logic en, output logic [4:0] trim, output logic finished);

  localparam int unsigned GATE = 8192;
  localparam int TARGET = 819;                // 1.00 MHz over 819.2 us
  localparam logic [15:0] WINDOW_LOW = 16'd818;
  localparam logic [15:0] WINDOW_HIGH = 16'd820;
  localparam int MAX_READS = 6;

  // Datasheet sequence in CLK periods of 100 ns
  localparam int TRIM_SETUP = 10;             // EN low to the TRIM change
  localparam int EN_DELAY = 150;              // TRIM change to EN high
  localparam int START_DELAY = 605;           // EN high to START
  localparam int START_WIDTH = 4;

  logic rst_n, start, sdi, load;
  logic sdo, pass, done;

  int reads = 0;
  int failures = 0;
  int counts [32];

  // Icarus runs one simulation in a process, so the meter lives in the tester's d_cosim instance.
  livquad_meter #(.GATE_CYCLES(GATE)) meter (.clk, .rst_n, .fin, .start, .sdi, .load, .sdo, .pass, .done);

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic fail(input string what);
    failures++;
    $display("tester: FAIL %s", what);
  endtask

  // WINDOW LOAD
  task automatic load_window();
    logic [31:0] bits;
    bits = {WINDOW_LOW, WINDOW_HIGH};
    load = 1'b1;
    for (int i = 31; i >= 0; i--) begin
      sdi = bits[i];
      cycles(1);
    end
    load = 1'b0;
    sdi = 1'b0;
  endtask

  // ONE READ
  // TRIM changes only while EN is low, and START comes at least 60 us after EN rises.
  task automatic read_code(input int code, output bit passed);
    logic [15:0] count;
    int waited;

    en = 1'b0;
    cycles(TRIM_SETUP);
    trim = 5'(code);
    cycles(EN_DELAY);
    en = 1'b1;
    cycles(START_DELAY);
    start = 1'b1;
    cycles(START_WIDTH);
    start = 1'b0;

    waited = 0;
    while (done !== 1'b1 && waited < GATE + 20) begin
      cycles(1);
      waited++;
    end
    reads++;
    if (done !== 1'b1) begin
      fail($sformatf("no DONE for code %0d", code));
      counts[code] = -1;
      passed = 1'b0;
      return;
    end

    passed = pass;
    count = '0;
    for (int k = 0; k < 16; k++) begin
      count = {count[14:0], sdo};
      cycles(1);
    end
    counts[code] = count;
    $display("tester: read %0d code %0d count %0d pass %0d", reads, code, count, passed);
    if (passed !== (count >= WINDOW_LOW && count <= WINDOW_HIGH))
      fail($sformatf("PASS %0d does not match count %0d against window %0d to %0d",
                     passed, count, WINDOW_LOW, WINDOW_HIGH));
  endtask

  function automatic int distance(input int code);
    return counts[code] > TARGET ? counts[code] - TARGET : TARGET - counts[code];
  endfunction

  // BISECTION
  // The search keeps the largest code that counts no more than TARGET, starting at the untrimmed
  // code 16. Five reads find that code and its upper neighbour, and a sixth reads code 0 when
  // every code counts more.
  initial begin
    int low, high, middle, code;
    bit passed, hit;

    rst_n = 1'b0;
    en = 1'b0;
    trim = 5'd16;
    start = 1'b0;
    load = 1'b0;
    sdi = 1'b0;
    finished = 1'b0;
    foreach (counts[i]) counts[i] = -1;

    cycles(5);
    rst_n = 1'b1;
    cycles(5);
    load_window();

    low = 0;
    high = 31;
    hit = 1'b0;
    code = -1;
    while (low < high && !hit) begin
      middle = (low + high + 1) / 2;
      read_code(middle, passed);
      if (passed) begin
        hit = 1'b1;
        code = middle;
      end else if (counts[middle] >= 0 && counts[middle] <= TARGET) begin
        low = middle;
      end else begin
        high = middle - 1;
      end
    end

    if (!hit) begin
      code = low;
      if (counts[code] < 0) read_code(code, passed);
      if (code < 31 && counts[code + 1] >= 0 && (counts[code] < 0 || distance(code + 1) < distance(code)))
        code = code + 1;
    end

    // CHECKS
    for (int other = 0; other < 32; other++)
      if (counts[other] >= 0 && distance(other) < distance(code))
        fail($sformatf("code %0d counts %0d, nearer the target than the chosen code %0d at %0d",
                       other, counts[other], code, counts[code]));
    if (counts[code] < 0 || distance(code) * 1000 > TARGET * 15)
      fail($sformatf("chosen code %0d counts %0d, more than 1.5%% from %0d", code, counts[code], TARGET));
    if (reads > MAX_READS)
      fail($sformatf("%0d reads", reads));

    en = 1'b0;
    $display("tester: trim_code = %0d", code);
    $display("tester: trim_count = %0d", counts[code]);
    $display("tester: trim_reads = %0d", reads);
    $display("tester: failures = %0d", failures);
    finished = 1'b1;
  end

endmodule
