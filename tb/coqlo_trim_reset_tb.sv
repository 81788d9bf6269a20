// Reset test of the trim logic: every output bit must be known after reset

`timescale 1ns / 1ps

module coqlo_trim_reset_tb;

  localparam real CLOCK_PERIOD = 62.5;

  logic       clk_trim;
  logic       rst_n;
  logic       start;
  logic       ovr;
  logic [5:0] ovr_code;
  logic       clk_osc;
  logic [5:0] code;
  logic       done;
  logic [7:0] sel_c;
  logic [7:0] sel_f;

  logic [22:0] unknown = '0;
  bit          clock_on = 1'b0;

  coqlo_trim dut (
      .CLK_TRIM(clk_trim),
      .RST_N   (rst_n),
      .START   (start),
      .OVR     (ovr),
      .OVR_CODE(ovr_code),
      .CLK_OSC (clk_osc),
      .CODE    (code),
      .DONE    (done),
      .SEL_C   (sel_c),
      .SEL_F   (sel_f)
  );

  always begin
    wait (clock_on);
    clk_trim = 1'b0;
    #(CLOCK_PERIOD / 2) clk_trim = 1'b1;
    #(CLOCK_PERIOD / 2);
  end

  // A bit counts once, however many samples find it unknown.
  task automatic sample(string name);
    logic [22:0] outputs = {code, done, sel_c, sel_f};
    for (int index = 0; index < 23; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    $display("%s: CODE %b DONE %b SEL_C %b SEL_F %b", name, code, done, sel_c, sel_f);
  endtask

  initial begin
    // every input unknown, clock stopped
    #20 rst_n = 1'b0;

    // inputs settle while reset is held and the clock is still stopped
    #20;
    start = 1'b0;
    ovr = 1'b0;
    ovr_code = 6'd0;
    clk_osc = 1'b0;
    clk_trim = 1'b0;
    #20 sample("in reset, no clock");

    clock_on = 1'b1;
    #500 sample("in reset, clock running");

    rst_n = 1'b1;
    #200 sample("after reset");

    // a few oscillator edges, with no search started
    repeat (4) #5000 clk_osc = ~clk_osc;
    #200 sample("idle after reset");

    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
