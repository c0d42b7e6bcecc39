// Self-checking Icarus cases for the logic, from the second review of the plan.
//  back_to_back: a gateway sends another node's frame ending in 11, then ours with no gap; EN rises
//                10 us before ours, so the first whole marks the decoder sees are two 1s. WAKE must
//                rise (case 2: the threshold is learned only from a mark followed by a shorter one).
//  back_to_back_other: the same with our frame one bit off: WAKE must stay low.
//  all_ones_drift: ADDR = 0xFF with the CMP mark widths of a -30 dBm transistor frame at tt (frame
//                bench, schematic): the 1-marks shrink from 1545 ns to 1180 ns as THR climbs toward
//                the marks' mean, so a threshold learned from the first pair alone (1545/770 ns)
//                reads late 1s as 0s. WAKE must rise (case 1).
//  all_ones_drift_ss_hot: ADDR = 0xFF with 1-marks that shrink from 1550 ns to 1060 ns (8.5
//                cycles), as an all-ones frame at ss_hot, -30 dBm, did on transistors when THR climbed
//                toward two thirds of the step and the comparator's delay grew with the falling
//                overdrive. Both preamble pairs teach about 9.25 cycles, and no 1-then-0 pair
//                follows, so a threshold learned from pairs alone reads the late 1s as 0s; these
//                widths are written to that description (first and last 1-mark, the preamble's
//                threshold), not copied from a run. WAKE must rise (case 1).
//  cmpo_gated:   TEST high, CMP toggling while SETTLE is high (as a start-up offset could make it):
//                CMPO must show no edge until SETTLE falls (case 3), and follow CMP after.
// Prints "failures = N" for the sign-off row and one line per failed check.
`timescale 1ns / 1ps
module logic_cases;
  logic clk = 0, en = 0, cmp = 0, test = 0;
  logic [7:0] addr = 8'hA5;
  wire wake, data, strobe, cmpo, settle;
  integer failures = 0;
  integer i, cmpo_edges, settle_edges;
  real m;
  reg [23:0] bits;

  nunok_logic dut (.CLK(clk), .EN(en), .CMP(cmp), .TEST(test), .ADDR(addr), .WAKE(wake),
                   .DATA(data), .STROBE(strobe), .CMPO(cmpo), .SETTLE(settle));
  always #62.5 clk = ~clk;
  always @(cmpo) if ($time > 0) begin
    cmpo_edges = cmpo_edges + 1;
    if (settle) settle_edges = settle_edges + 1;
  end

  task automatic send(input [23:0] frames);
    for (i = 23; i >= 0; i = i - 1) begin
      m = frames[i] ? 1333.0 : 667.0;
      cmp = 1; #(m); cmp = 0; #(2000.0 - m);
    end
  endtask

  // Marks of the widths (ns) in widths[0..11], one every 2 us.
  real widths [0:11];
  task automatic send_widths;
    for (i = 0; i < 12; i = i + 1) begin
      cmp = 1; #(widths[i]); cmp = 0; #(2000.0 - widths[i]);
    end
  endtask

  // From reset: EN rises 1 us in, the marks of widths[] start 10 us after; WAKE must rise.
  task automatic widths_wake(input string name);
    en = 0; #1000;
    fork
      begin #1000 en = 1; end
      begin #11000 send_widths; end
    join
    #3000 check(wake === 1'b1, {name, ": WAKE did not rise"});
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end
  endtask

  initial begin
    // back_to_back: frames from t = 0; ours starts at 24 us; EN rises at 14 us.
    fork
      send({4'b1010, 8'h13, 4'b1010, 8'hA5});
      begin #14000 en = 1; end
    join
    #3000 check(wake === 1'b1, "back_to_back: WAKE did not rise");
    en = 0; #1000;
    fork
      send({4'b1010, 8'h13, 4'b1010, 8'hA4});
      begin #13000 en = 1; end
    join
    #3000 check(wake === 1'b0, "back_to_back_other: WAKE rose on a frame one bit away");
    // all_ones_drift: widths from the tt frame of 0xFF at -30 dBm (bit slots 0 to 11).
    addr = 8'hFF;
    widths[0] = 1545.0; widths[1] = 770.0;  widths[2] = 1390.0;  widths[3] = 670.0;
    widths[4] = 1345.0; widths[5] = 1280.0; widths[6] = 1240.0;  widths[7] = 1215.0;
    widths[8] = 1200.0; widths[9] = 1185.0; widths[10] = 1185.0; widths[11] = 1180.0;
    widths_wake("all_ones_drift");
    // all_ones_drift_ss_hot: preamble pairs (1550, 770) and (1500, 810) teach ~9.25 cycles.
    widths[0] = 1550.0; widths[1] = 770.0;  widths[2] = 1500.0;  widths[3] = 810.0;
    widths[4] = 1420.0; widths[5] = 1340.0; widths[6] = 1270.0;  widths[7] = 1210.0;
    widths[8] = 1160.0; widths[9] = 1110.0; widths[10] = 1080.0; widths[11] = 1060.0;
    widths_wake("all_ones_drift_ss_hot");
    addr = 8'hA5;
    // cmpo_gated: TEST high, CMP toggling every 300 ns from before EN rises.
    en = 0; test = 1; #1000;
    cmpo_edges = 0;
    settle_edges = 0;
    fork
      begin #500 en = 1; end
      repeat (40) begin cmp = ~cmp; #300; end
    join
    check(settle_edges == 0, "cmpo_gated: CMPO moved while SETTLE was high");
    check(settle === 1'b0, "cmpo_gated: SETTLE had not fallen 11.5 us after EN rose");
    cmpo_edges = 0;
    repeat (4) begin cmp = ~cmp; #300; end
    check(cmpo_edges == 4, "cmpo_gated: CMPO did not follow CMP once SETTLE fell");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
