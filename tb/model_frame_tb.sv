// One frame through the behavioural model and the logic, as the transistor frame bench
// (benches/frame.sp) runs it: EN rises at 2 us, the frame (1010 then the address, MSB first,
// 2 us a bit, marks of 667 and 1333 ns) starts at 12 us, the run ends at 40 us, CLK 8 MHz.
// Plusargs: +addr=N (the frame's address, default 165), +own=N (ADDR strap, default 165),
// +pin_dbm=N (default -30), and the model's own. Prints "wake = 0|1" and "wake_us = T".
// Run by scripts/model_char.py for the datasheet's model-against-transistors table.
`timescale 1ns / 1ps
module model_frame_tb;
  logic clk = 1'b0, en = 1'b0, rf_on = 1'b0;
  logic signed [7:0] pin_dbm = -8'sd30;
  logic [7:0] own = 8'd165, addr = 8'd165;
  wire cmp, wake, data, strobe, cmpo, settle;
  integer v, i;
  real wake_t = -1.0;
  logic [11:0] bits;

  nunok_afe_model u_model (.en(en), .settle(settle), .rf_on(rf_on), .pin_dbm(pin_dbm), .cmp(cmp));
  nunok_logic u_logic (.CLK(clk), .EN(en), .CMP(cmp), .TEST(1'b0), .ADDR(own), .WAKE(wake),
                       .DATA(data), .STROBE(strobe), .CMPO(cmpo), .SETTLE(settle));

  always #62.5 clk = ~clk;
  always @(posedge wake) if (wake_t < 0) wake_t = $realtime;

  initial begin
    if ($value$plusargs("addr=%d", v)) addr = 8'(v);
    if ($value$plusargs("own=%d", v)) own = 8'(v);
    if ($value$plusargs("pin_dbm=%d", v)) pin_dbm = 8'(v);
    bits = {4'b1010, addr};
    #2000 en = 1'b1;
    #10000;
    for (i = 11; i >= 0; i--) begin
      rf_on = 1'b1;
      #(bits[i] ? 1333.0 : 667.0) rf_on = 1'b0;
      #(bits[i] ? 667.0 : 1333.0);
    end
    #(40000 - $realtime);
    $display("wake = %0d", wake === 1'b1 ? 1 : 0);
    $display("wake_us = %.3f", wake_t < 0 ? 0.0 : wake_t / 1000.0);
    $finish;
  end
endmodule
