// ----------------------------------------------------------------------------
// slot_seq.sv    Slot sequencer for the shared biquads
// ----------------------------------------------------------------------------

module slot_seq (
  input  logic       seq_clk,
  input  logic       rst_n,
  output logic [3:0] slot,
  output logic       clear,
  output logic [1:0] out_slot,
  output logic       out_valid
);

  logic [1:0] slot_index;

  assign slot_index = {slot[3] | slot[2], slot[3] | slot[1]};

  // One-hot ring, advanced once per master period
  always_ff @(posedge seq_clk or negedge rst_n) begin
    if (!rst_n) begin
      slot  <= 4'b0001;
      clear <= 1'b1;
    end else begin
      slot  <= {slot[2:0], slot[3]};
      clear <= 1'b0;
    end
  end

  // Rectifier output tag, one period behind the slot bus
  always_ff @(posedge seq_clk or negedge rst_n) begin
    if (!rst_n) begin
      out_slot  <= 2'd0;
      out_valid <= 1'b0;
    end else begin
      out_slot  <= slot_index;
      out_valid <= !clear;
    end
  end

endmodule
