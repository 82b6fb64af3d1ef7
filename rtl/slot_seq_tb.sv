// ----------------------------------------------------------------------------
// slot_seq_tb.sv    Self-checking slot sequencer testbench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module slot_seq_tb;

  localparam int    SEED       = 41680;
  localparam int    PERIODS    = 400;
  localparam int    MIN_CHECKS = PERIODS;
  localparam time   HALF       = 12_000;

  logic       seq_clk = 1'b0;
  logic       rst_n   = 1'b1;
  logic [3:0] slot;
  logic       clear;
  logic [1:0] out_slot;
  logic       out_valid;

  slot_seq dut (.*);

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  int unsigned served;
  bit          cleared;
  int unsigned tag_slot;
  bit          tag_valid;

  task automatic model_reset();
    served    = 0;
    cleared   = 1'b1;
    tag_slot    = 0;
    tag_valid = 1'b0;
  endtask

  task automatic model_period();
    tag_slot    = served;
    tag_valid = !cleared;
    served    = (served + 1) % 4;
    cleared   = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Comparison
  // --------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;
  int seed;

  task automatic compare(input string where);
    logic [3:0] want_slot;
    want_slot = 4'b0001 << served;
    checks++;
    if (slot !== want_slot || clear !== cleared ||
        out_slot !== tag_slot[1:0] || out_valid !== tag_valid) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t (%s): slot %b/%b clear %b/%b out_slot %0d/%0d out_valid %b/%b",
                 $time, where, slot, want_slot, clear, cleared,
                 out_slot, tag_slot, out_valid, tag_valid);
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // Reset edges are kept 100 ns or more from a rising seq_clk, where the
  // flops' recovery and removal windows would make the outcome a race.
  task automatic reset_offset(output time offset);
    offset = 100 + $urandom_range(2 * HALF - 300);
  endtask

  task automatic pulse_reset();
    time offset;
    @(posedge seq_clk);
    reset_offset(offset);
    #(offset) rst_n = 1'b0;
    model_reset();
    #1 compare("reset asserted");

    repeat ($urandom_range(2)) @(posedge seq_clk);
    @(posedge seq_clk);
    reset_offset(offset);
    #(offset) rst_n = 1'b1;
    #1 compare("reset released");
  endtask

  initial begin
    seed = SEED;
    void'($urandom(seed));
    model_reset();

    #10 rst_n = 1'b0;
    #1 compare("power-on reset");
    #(3 * HALF) rst_n = 1'b1;

    fork
      repeat (PERIODS) begin
        #(HALF) seq_clk = 1'b1;
        if (rst_n) model_period();
        #1 compare("after edge");
        #(HALF - 1) seq_clk = 1'b0;
      end
      forever begin
        repeat ($urandom_range(12, 4)) @(posedge seq_clk);
        pulse_reset();
      end
    join_any
    disable fork;

    if (checks < MIN_CHECKS) begin
      $display("only %0d checks made", checks);
      failures++;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
