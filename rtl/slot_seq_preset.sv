// ----------------------------------------------------------------------------
// slot_seq_preset.sv    Bench-only sequencer started in slot 3
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module slot_seq_preset (
  input  wire [1:0] ctl,
  output wire [7:0] bus
);

  reg booting    = 1'b1;
  reg boot_clk   = 1'b0;
  reg boot_rst_n = 1'b0;

  wire seq_clk = booting ? boot_clk   : ctl[1];
  wire rst_n   = booting ? boot_rst_n : ctl[0];

  // Reset and three clocks at time zero leave slot 3 served and clear low.
  // The bench's own seq_clk and rst_n take over once they read low and high.
  // The flip-flops go unknown on an unknown clock or reset, and a reset
  // seen while ngspice solves the operating point would empty the presets.
  initial begin
    #0 boot_rst_n = 1'b1;
    repeat (3) begin
      #0 boot_clk = 1'b1;
      #0 boot_clk = 1'b0;
    end
    wait (ctl === 2'b01);
    booting = 1'b0;
  end

  slot_seq core (
    .seq_clk   (seq_clk),
    .rst_n     (rst_n),
    .slot      (bus[7:4]),
    .clear     (bus[3]),
    .out_slot  (bus[2:1]),
    .out_valid (bus[0])
  );

endmodule
