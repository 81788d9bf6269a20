// Trim logic with one input and one output vector, for ngspice d_cosim

`timescale 1ns / 1ps

module coqlo_trim_cosim (
    input  wire [10:0] din,
    output wire [22:0] dout
);

  // d_cosim ties the first node of a list to the leftmost bit, so the deck
  // lists its nodes in the order of these concatenations.
  coqlo_trim trim (
      .CLK_TRIM(din[10]),
      .RST_N   (din[9]),
      .START   (din[8]),
      .OVR     (din[7]),
      .OVR_CODE(din[6:1]),
      .CLK_OSC (din[0]),
      .CODE    (dout[22:17]),
      .DONE    (dout[16]),
      .SEL_C   (dout[15:8]),
      .SEL_F   (dout[7:0])
  );

endmodule
