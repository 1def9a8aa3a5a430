// Test-mode frequency meter: counts FIN over a CLK gate, shifts the count out and checks it against a window.
`timescale 1ns/1ps

module livquad_meter #(parameter int unsigned GATE_CYCLES = 8192) (input logic clk, rst_n, fin, start, sdi, load, output logic sdo, pass, done);

  localparam int unsigned GATE_BITS = $clog2(GATE_CYCLES + 1);

  logic       reset_meta, reset_sync;   // internal reset, released on CLK
  logic       fin_meta, fin_sync, fin_last;
  logic       start_meta, start_sync, start_last;
  logic       fin_rise, start_rise;
  logic       gate_open;
  logic [GATE_BITS-1:0] gate_left;
  logic [15:0] count, count_next;
  logic [15:0] shift;
  logic [31:0] window;                  // {low, high}
  logic        closing, in_window;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // INPUT SYNCHRONISERS
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      {fin_last, fin_sync, fin_meta}       <= 3'b000;
      {start_last, start_sync, start_meta} <= 3'b000;
    end else begin
      {fin_last, fin_sync, fin_meta}       <= {fin_sync, fin_meta, fin};
      {start_last, start_sync, start_meta} <= {start_sync, start_meta, start};
    end

  assign fin_rise   = fin_sync & ~fin_last;
  assign start_rise = start_sync & ~start_last;

  // GATE AND COUNT
  // With the synchroniser latency, a FIN edge counts when it comes after the first CLK edge
  // that sees START high and no later than GATE_CYCLES edges after that one.
  assign closing    = gate_open && gate_left == '0;
  assign count_next = (gate_open && fin_rise && count != 16'hffff) ? count + 16'd1 : count;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      gate_open <= 1'b0;
      gate_left <= '0;
      count     <= '0;
    end else if (start_rise) begin
      gate_open <= 1'b1;
      gate_left <= GATE_BITS'(GATE_CYCLES - 1);
      count     <= '0;
    end else begin
      count <= count_next;
      if (closing)        gate_open <= 1'b0;
      else if (gate_open) gate_left <= gate_left - 1'b1;
    end

  // RESULT AND SHIFT-OUT
  // The count does not move once the gate has closed, so one compare on count_next serves
  // the closing edge and the rest of DONE.
  assign in_window = window[31:16] <= count_next && count_next <= window[15:0];

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      done  <= 1'b0;
      pass  <= 1'b0;
      shift <= '0;
    end else if (start_rise) begin
      done  <= 1'b0;
      pass  <= 1'b0;
      shift <= '0;
    end else begin
      if (closing) begin
        done  <= 1'b1;
        shift <= count_next;
      end else if (done) begin
        shift <= {shift[14:0], 1'b0};
      end
      pass <= (closing || done) && in_window;
    end

  assign sdo = shift[15];

  // WINDOW
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync)  window <= '0;
    else if (load)    window <= {window[30:0], sdi};

endmodule
