// ----------------------------------------------------------------------------
// slot_seq_reset_tb.sv    Unknown outputs of the slot sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module slot_seq_reset_tb;

  localparam time HALF        = 12_000;
  localparam time SAMPLE      = 500;
  localparam int  MIN_SAMPLES = 1000;

  logic       seq_clk = 1'b0;
  logic       rst_n   = 1'b1;
  logic [3:0] slot;
  logic       clear;
  logic [1:0] out_slot;
  logic       out_valid;

  slot_seq dut (.*);

  int  samples = 0;
  int  unknown = 0;
  bit  armed   = 1'b0;

  // Outputs are sampled from the first reset assertion to the end
  always #(SAMPLE) if (armed) begin
    samples++;
    if ((^{slot, clear, out_slot, out_valid}) === 1'bx) begin
      unknown++;
      if (unknown <= 10)
        $display("unknown output at %0t: slot %b clear %b out_slot %b out_valid %b",
                 $time, slot, clear, out_slot, out_valid);
    end
  end

  task automatic periods(input int count);
    repeat (count) begin
      #(HALF) seq_clk = 1'b1;
      #(HALF) seq_clk = 1'b0;
    end
  endtask

  initial begin
    // Power-up with the clock stopped
    #(HALF / 2) rst_n = 1'b0;
    #1 armed = 1'b1;
    #(4 * HALF);

    // Clock running through reset, then released
    periods(3);
    #(HALF / 3) rst_n = 1'b1;
    periods(9);

    // Assertion mid-period, release in the low half
    #(HALF / 2) rst_n = 1'b0;
    periods(2);
    #(HALF / 4) rst_n = 1'b1;
    periods(7);

    if (samples < MIN_SAMPLES) begin
      $display("only %0d samples taken", samples);
      unknown++;
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
