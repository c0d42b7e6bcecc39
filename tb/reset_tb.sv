// Reset test of the logic (rtl/nunok_logic.sv) from an unknown state, in Icarus, around the
// behavioural model of the analog core (model/nunok_afe_model.sv, committed parameters).
//
// Two copies of the logic run side by side, each with its own model: TEST low and TEST high
// (ADDR 0xA5 on both). What the test assumes:
// - Every register of the logic starts at X (Icarus's default for logic); nothing initialises it.
// - EN is unknown at time 0 and low from 1 ps: the datasheet requires EN low while the supplies
//   come up. Its fall from X is the event that asserts the asynchronous reset, as a low EN pin
//   holds the reset flops in silicon (level-sensitive) whatever the clock does.
// - CMP from the analog is unknown (X) while EN is low and for the first 3 us after EN rises (the
//   model's bias settles in about 2 to 3 us; the plan allows 2 us, the row 5 us), and is the
//   model's output after that. SETTLE is still high then (it falls about 5.2 us after EN), so the
//   test assumes CMP is defined by the time SETTLE falls. With TEST low CMPO = CMP && TEST &&
//   !SETTLE is 0 whatever CMP is; with TEST high it is 0 while SETTLE is high even with CMP at X.
// - TEST and ADDR are straps, defined from time 0; the 8 MHz clock runs from time 0.
// Sequence: EN low 20 cycles; EN high, an own frame at -30 dBm 10 us after EN, 4 us quiet; EN low
// again 3 cycles with CMP unknown again; EN high with no input for 10 us.
// Counted: each of WAKE, DATA, STROBE, CMPO, SETTLE that is X or Z at each clock edge (rising and
// falling) from the first edge on, in both copies: "unknown_outputs = N".
// Also checked, in both copies ("failures = N", one line per failed check): the outputs at their
// reset values (WAKE, DATA, STROBE, CMPO low, SETTLE high) at every edge while EN is low; SETTLE
// falls after EN rises; WAKE rises on the own frame.
`timescale 1ns / 1ps
module reset_tb;
  localparam real TCLK = 125.0;
  logic clk = 1'b0;
  logic en;                   // X at time 0, low from 1 ps
  logic rf_on = 1'b0;
  logic cmp_known = 1'b0;     // CMP is X until 3 us after EN rises
  logic [7:0] addr = 8'hA5;
  logic signed [7:0] pin_dbm = -8'sd30;
  wire cmp_m0, cmp_m1;
  wire cmp0 = cmp_known ? cmp_m0 : 1'bx;
  wire cmp1 = cmp_known ? cmp_m1 : 1'bx;
  wire [4:0] o0, o1;          // {WAKE, DATA, STROBE, CMPO, SETTLE}

  nunok_afe_model m0 (.en(en), .settle(o0[0]), .rf_on(rf_on), .pin_dbm(pin_dbm), .cmp(cmp_m0));
  nunok_logic u0 (.CLK(clk), .EN(en), .CMP(cmp0), .TEST(1'b0), .ADDR(addr), .WAKE(o0[4]),
                  .DATA(o0[3]), .STROBE(o0[2]), .CMPO(o0[1]), .SETTLE(o0[0]));
  nunok_afe_model m1 (.en(en), .settle(o1[0]), .rf_on(rf_on), .pin_dbm(pin_dbm), .cmp(cmp_m1));
  nunok_logic u1 (.CLK(clk), .EN(en), .CMP(cmp1), .TEST(1'b1), .ADDR(addr), .WAKE(o1[4]),
                  .DATA(o1[3]), .STROBE(o1[2]), .CMPO(o1[1]), .SETTLE(o1[0]));

  always #(TCLK / 2.0) clk = ~clk;

  integer unknown [0:1];
  integer bad_reset [0:1];
  integer samples = 0, failures = 0;
  bit woke [0:1];
  bit settled [0:1];

  function automatic integer count_xz(input logic [4:0] v);
    integer n;
    n = 0;
    for (int i = 0; i < 5; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n = n + 1;
    return n;
  endfunction

  task automatic sample();
    samples = samples + 1;
    unknown[0] = unknown[0] + count_xz(o0);
    unknown[1] = unknown[1] + count_xz(o1);
    if (en === 1'b0) begin
      if (o0 !== 5'b00001) bad_reset[0] = bad_reset[0] + 1;
      if (o1 !== 5'b00001) bad_reset[1] = bad_reset[1] + 1;
    end
    if (o0[4] === 1'b1) woke[0] = 1;
    if (o1[4] === 1'b1) woke[1] = 1;
    if (en === 1'b1 && o0[0] === 1'b0) settled[0] = 1;
    if (en === 1'b1 && o1[0] === 1'b0) settled[1] = 1;
  endtask
  // Values at the edge, as a next stage clocked on either edge would see them.
  always @(posedge clk) sample();
  always @(negedge clk) sample();

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL reset: %s", what);
    end
  endtask

  // Own frame 0xA5: mark 2/3 of the 2 us bit for a 1, 1/3 for a 0.
  task automatic frame(input logic [11:0] f);
    real m;
    for (int k = 11; k >= 0; k--) begin
      m = f[k] ? 1333.3 : 666.7;
      rf_on = 1'b1;
      #(m);
      rf_on = 1'b0;
      #(2000.0 - m);
    end
  endtask

  // A test that hangs fails: the sequence is about 51 us.
  initial begin
    #1_000_000;
    $fatal(1, "reset_tb: watchdog, not finished after 1 ms of simulated time");
  end

  initial begin
    unknown[0] = 0; unknown[1] = 0; bad_reset[0] = 0; bad_reset[1] = 0;
    woke[0] = 0; woke[1] = 0; settled[0] = 0; settled[1] = 0;
    #0.001 en = 1'b0;
    #(20.0 * TCLK + 37.3);
    // EN rises; CMP becomes the model's 3 us later; the frame starts 10 us after EN.
    en = 1'b1;
    #3000 cmp_known = 1'b1;
    #7000 frame({4'b1010, 8'hA5});
    #4000;
    check(settled[0] && settled[1], "SETTLE did not fall after EN rose from the unknown state");
    check(woke[0], "TEST low: WAKE did not rise on the own frame after the reset from the unknown state");
    check(woke[1], "TEST high: WAKE did not rise on the own frame after the reset from the unknown state");
    // Reset again, with CMP unknown again, then EN high with no input.
    en = 1'b0;
    cmp_known = 1'b0;
    #(3.0 * TCLK);
    en = 1'b1;
    #3000 cmp_known = 1'b1;
    #7000;
    check(bad_reset[0] == 0, $sformatf("TEST low: outputs off their reset values at %0d edges while EN was low", bad_reset[0]));
    check(bad_reset[1] == 0, $sformatf("TEST high: outputs off their reset values at %0d edges while EN was low", bad_reset[1]));
    check(samples > 600, $sformatf("only %0d clock edges sampled", samples));
    $display("reset_tb: %0d clock edges sampled; unknown outputs: TEST low %0d, TEST high %0d",
             samples, unknown[0], unknown[1]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown[0] + unknown[1]);
    $finish;
  end
endmodule
