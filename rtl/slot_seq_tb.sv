// ----------------------------------------------------------------------------
// slot_seq_tb.sv    Slot sequencer driving the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module slot_seq_tb;

  localparam int  SEED        = 41680;
  localparam int  PERIODS     = 400;
  localparam int  MIN_CHECKS  = PERIODS;
  localparam int  MIN_SAMPLES = PERIODS / 2;
  localparam time HALF        = 12_000;
  localparam real PERIOD_S    = 23.99e-6;
  localparam real PI          = 3.141592653589793;

  logic       seq_clk = 1'b0;
  logic       rst_n   = 1'b1;
  logic [3:0] slot;
  logic       clear;
  logic [1:0] out_slot;
  logic       out_valid;

  slot_seq dut (.*);

  // The model is served from the slot bus. The reference copy is served in
  // the order expected after reset, so a sample from the wrong slot shows
  // as a value that differs from the reference's.
  hunvox_model model ();
  hunvox_model reference ();

  int failures = 0;
  int checks   = 0;
  int samples  = 0;
  int live     = 0;
  int seed;

  task automatic fail(input string message);
    failures++;
    if (failures <= 10)
      $display("failure at %0t: %s", $time, message);
  endtask

  // --------------------------------------------------------------------------
  // Expected sequence
  // --------------------------------------------------------------------------

  int unsigned served;
  bit          cleared;
  int unsigned tag_slot;
  bit          tag_valid;

  task automatic expect_reset();
    served    = 0;
    cleared   = 1'b1;
    tag_slot  = 0;
    tag_valid = 1'b0;
  endtask

  task automatic expect_period();
    tag_slot  = served;
    tag_valid = !cleared;
    served    = (served + 1) % 4;
    cleared   = 1'b0;
  endtask

  task automatic compare(input string where);
    logic [3:0] want_slot;
    want_slot = 4'b0001 << served;
    checks++;
    if (slot !== want_slot || clear !== cleared ||
        out_slot !== tag_slot[1:0] || out_valid !== tag_valid)
      fail($sformatf("%s: slot %b/%b clear %b/%b out_slot %0d/%0d out_valid %b/%b",
                     where, slot, want_slot, clear, cleared,
                     out_slot, tag_slot, out_valid, tag_valid));
  endtask

  // --------------------------------------------------------------------------
  // Model around the sequencer
  // --------------------------------------------------------------------------

  int period_count = 0;
  int sample_slot  = -1;
  bit after_clear  = 1'b1;

  // clear empties every B and D while it is high
  always @(posedge clear) model.clear_state();

  function automatic int slot_number(input logic [3:0] bus);
    case (bus)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // integrator voltage of a slot: D1, B1, D2, B2
  function automatic real state(input int number, input int part);
    case (part)
      0:       return model.w1[number];
      1:       return model.w2[number];
      2:       return model.w3[number];
      default: return model.w4[number];
    endcase
  endfunction

  task automatic check_empty(input string where);
    int number, part;
    for (number = 0; number < 4; number++)
      for (part = 0; part < 4; part++)
        if (state(number, part) != 0.0)
          fail($sformatf("slot %0d holds %g V %s", number, state(number, part), where));
  endtask

  function automatic real test_input(input int count);
    return 0.15 * $sin(2.0 * PI * 1365.0 * PERIOD_S * count)
         + 0.10 * $sin(2.0 * PI *  250.0 * PERIOD_S * count);
  endfunction

  // The tag is checked against the slot served in the period before, then
  // the slot on the bus is served.
  task automatic serve_period();
    int  number, other;
    real x, y1, y2, y3, y4, rect, want_rect;
    real saved [0:15];

    if (sample_slot >= 0) begin
      if (out_valid !== 1'b1 || out_slot !== sample_slot[1:0])
        fail($sformatf("sample of slot %0d tagged %0d, out_valid %b",
                       sample_slot, out_slot, out_valid));
    end else if (out_valid !== 1'b0) begin
      fail("out_valid high with no sample held");
    end

    if (clear !== 1'b0) begin
      check_empty("while clear is high");
      sample_slot = -1;
      return;
    end

    number = slot_number(slot);
    if (number < 0) begin
      fail($sformatf("slot bus %b is not one-hot", slot));
      sample_slot = -1;
      return;
    end

    if (after_clear) check_empty("in the first period after clear");
    after_clear = 1'b0;

    for (other = 0; other < 16; other++)
      saved[other] = state(other / 4, other % 4);

    x = test_input(period_count);
    period_count++;
    model.serve(number, x, y1, y2, y3, y4);
    model.rectify(y4, rect);

    for (other = 0; other < 16; other++)
      if (other / 4 != number && state(other / 4, other % 4) != saved[other])
        fail($sformatf("serving slot %0d changed slot %0d", number, other / 4));

    reference.serve(served, x, y1, y2, y3, y4);
    reference.rectify(y4, want_rect);

    if (sample_slot >= 0) begin
      samples++;
      if (want_rect > 1e-6) live++;
      if (rect != want_rect)
        fail($sformatf("sample tagged %0d is %g V, expected %g V", sample_slot, rect, want_rect));
    end
    sample_slot = number;
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // Reset edges are kept 100 ns or more from a rising seq_clk, where the
  // flops' recovery and removal windows would make the outcome a race.
  task automatic reset_offset(output time offset);
    offset = 100 + $urandom_range(2 * HALF - 300);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    expect_reset();
    reference.clear_state();
    sample_slot = -1;
    after_clear = 1'b1;
  endtask

  task automatic pulse_reset();
    time offset;
    @(posedge seq_clk);
    reset_offset(offset);
    #(offset) assert_reset();
    #1 compare("reset asserted");
    if (clear === 1'b1) check_empty("while clear is high");

    repeat ($urandom_range(2)) @(posedge seq_clk);
    @(posedge seq_clk);
    reset_offset(offset);
    #(offset) rst_n = 1'b1;
    #1 compare("reset released");
    if (clear === 1'b1) check_empty("while clear is high");
  endtask

  initial begin
    reg [8*512:1] params;
    seed = SEED;
    void'($urandom(seed));
    if (!$value$plusargs("params=%s", params)) begin
      $display("ERROR: no +params");
      $finish(1);
    end
    model.read_params(params);
    reference.read_params(params);
    model.clear_state();
    reference.clear_state();
    expect_reset();

    #10 assert_reset();
    #1 compare("power-on reset");
    #(3 * HALF) rst_n = 1'b1;

    fork
      repeat (PERIODS) begin
        #(HALF) seq_clk = 1'b1;
        if (rst_n) expect_period();
        #1 compare("after edge");
        if (rst_n) serve_period();
        #(HALF - 1) seq_clk = 1'b0;
      end
      forever begin
        repeat ($urandom_range(12, 4)) @(posedge seq_clk);
        pulse_reset();
      end
    join_any
    disable fork;

    if (checks < MIN_CHECKS) fail($sformatf("only %0d checks made", checks));
    if (samples < MIN_SAMPLES) fail($sformatf("only %0d samples compared", samples));
    if (live < samples / 4) fail($sformatf("only %0d of %0d samples above 1 uV", live, samples));
    $display("checks = %0d", checks);
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
