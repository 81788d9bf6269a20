// Trim logic for ngspice d_cosim, clocked by the tester's 16 MHz CLK_TRIM

`timescale 1ns / 1ps

module coqlo_trim_cosim (
    input  wire [10:0] din,
    output wire [22:0] dout
);

  // CLK_TRIM is made here rather than in the deck. As an analog source, each
  // of its edges forced a simulator time point, which made the trim deck
  // nearly three times slower, and Icarus counts the same edges on its own.
  logic clk_trim = 1'b0;

  always #31.25 clk_trim = ~clk_trim;

  // An output that changed between two simulator time points would have to
  // move the analog solution back to that instant, which d_cosim cannot do.
  // So the outputs are passed on at the rising edges of the deck's 1 MHz
  // strobe, and a new code reaches the string within 1 us, inside the one
  // oscillator period that the logic lets settle after each change.
  logic [22:0] outputs;
  logic [22:0] held = '0;

  always @(posedge din[10]) held <= outputs;

  assign dout = held;

  // d_cosim ties the first node of a list to the leftmost bit, so the deck
  // lists its nodes in the order of these concatenations.
  coqlo_trim trim (
      .CLK_TRIM(clk_trim),
      .RST_N   (din[9]),
      .START   (din[8]),
      .OVR     (din[7]),
      .OVR_CODE(din[6:1]),
      .CLK_OSC (din[0]),
      .CODE    (outputs[22:17]),
      .DONE    (outputs[16]),
      .SEL_C   (outputs[15:8]),
      .SEL_F   (outputs[7:0])
  );

endmodule
