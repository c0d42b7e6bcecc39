`timescale 1ns / 1ps
// The production tester's routine on the behavioural model and the logic, using the pins only as
// the tester has them: TEST high, ADDR strapped to 0xA5, an 8 MHz clock, EN, the RF source.
//
//  1. EN rises; a frame of the own address at +pin_dbm (default -30 dBm) starts 10 us later. The
//     word is read from DATA on each STROBE: DATA is sampled on the clock's rising edge at which
//     STROBE is high (the value the logic holds before that edge, as a tester strobes its inputs),
//     from EN's rise until EN falls, and compared with {1010, 0xA5}.
//     Word errors: the edit distance between the strobed bits (all of them, in order) and the 12
//     expected ones, the fewest single-bit changes that turn one into the other: a wrong bit counts
//     one, a missing strobe (an expected bit never strobed) one, an extra strobe (a bit more than
//     the word, e.g. decoded before the frame) one. So a lost bit is one error, not a shifted word.
//     A clean read is 12 strobes and 0 errors; no strobe at all is 12.
//  2. EN low 5 us, then EN high with no input (rf_on low) for 200 us counted from EN's rise. Both
//     edges of CMPO are counted from EN's rise (CMPO is gated by SETTLE in the logic, but the
//     tester counts from EN's rise as the pins allow), and WAKE rising in that window is noted.
//
// Prints "tester_word_errors = N", "quiet_edges = N", "quiet_wakes = N" (1 if WAKE rose in the
// quiet window, else 0), and comment lines starting with '#'. Plusargs: +pin_dbm=N (the frame's
// power, dBm, default -30); the model reads its own (+model_params=FILE, +model_seed=N,
// +model_noise=0). Internal errors (an unknown output after reset, a bad plusarg) end with $fatal;
// otherwise $finish.
//
//   iverilog -g2012 -o tester.vvp rtl/nunok_logic.sv model/nunok_afe_model.sv tb/tester.sv
//   vvp -n tester.vvp [+pin_dbm=-30] [+model_params=FILE] [+model_seed=N]
module tester;
  localparam logic [7:0]  OWN_ADDR = 8'hA5;
  localparam logic [11:0] WORD = {4'b1010, OWN_ADDR};
  localparam real CLK_HALF = 62.5;         // 8 MHz
  localparam real EN1_RISE = 2030.0;       // ns; off the clock's edges, as a tester's EN is
  localparam real FRAME_AFTER_EN = 10000.0;
  localparam real BIT = 2000.0;            // 500 kb/s
  localparam real EN1_HIGH = 40000.0;      // frame at 10-34 us, WAKE by ~36 us, 4 us to spare
  localparam real EN_LOW = 5000.0;         // EN low between the two parts (>= 1 us)
  localparam real QUIET = 200000.0;        // the quiet window, counted from EN's rise

  logic clk = 1'b0, en = 1'b0, rf_on = 1'b0;
  // Known from time 0 (the model reads it at time 0; +pin_dbm changes it at time 0 after that)
  logic signed [7:0] pin_dbm = -8'sd30;
  wire cmp, wake, data, strobe, cmpo, settle;

  nunok_afe_model u_model (.en(en), .settle(settle), .rf_on(rf_on), .pin_dbm(pin_dbm), .cmp(cmp));
  nunok_logic u_logic (.CLK(clk), .EN(en), .CMP(cmp), .TEST(1'b1), .ADDR(OWN_ADDR), .WAKE(wake),
                       .DATA(data), .STROBE(strobe), .CMPO(cmpo), .SETTLE(settle));

  always #(CLK_HALF) clk = ~clk;

  // Part 1: the strobed word.
  logic word_window = 1'b0;
  localparam int NMAX = 64;  // strobed bits kept; any beyond count as extra strobes
  logic got [NMAX];          // the strobed bits in order
  int n_strobes = 0;
  int frame_wake = 0;
  real frame_wake_ns = -1.0;

  always @(posedge clk)
    if (word_window && strobe === 1'b1) begin
      if (data !== 1'b0 && data !== 1'b1)
        $fatal(1, "tester: DATA is %b at a strobe at %0.3f ns", data, $realtime);
      if (n_strobes < NMAX) got[n_strobes] = data;
      n_strobes = n_strobes + 1;
    end

  // Part 2: CMPO edges and WAKE in the quiet window.
  logic quiet_window = 1'b0;
  int quiet_edges = 0;
  int quiet_wakes = 0;
  int quiet_strobes = 0;
  real first_edge_ns = -1.0;
  real quiet_t0 = 0.0;

  always @(cmpo)
    if (quiet_window) begin
      quiet_edges = quiet_edges + 1;
      if (first_edge_ns < 0.0) first_edge_ns = $realtime - quiet_t0;
    end
  always @(posedge wake) begin
    if (word_window && frame_wake == 0) begin
      frame_wake = 1;
      frame_wake_ns = $realtime - EN1_RISE;
    end
    if (quiet_window) quiet_wakes = 1;
  end
  always @(posedge clk) if (quiet_window && strobe === 1'b1) quiet_strobes = quiet_strobes + 1;

  // Every output known (the logic was reset by EN low); a tester's first check.
  task automatic check_known(input string when);
    // (Icarus 13's $isunknown of a concatenation reports 1 on any 1 bit: reduce with XOR instead)
    if ((^{wake, data, strobe, cmpo, settle, cmp}) === 1'bx)
      $fatal(1, "tester: unknown output %s (WAKE DATA STROBE CMPO SETTLE CMP = %b)", when,
             {wake, data, strobe, cmpo, settle, cmp});
  endtask

  task automatic wait_until(input real t);
    if (t < $realtime) $fatal(1, "tester: schedule runs backwards (%0.3f < %0.3f)", t, $realtime);
    #(t - $realtime);
  endtask

  // One frame of the 12 bits, MSB first, from t0: a bit is 2 us, its mark 1/3 (a 0) or 2/3 (a 1)
  // of the bit at the bit's start.
  task automatic send_frame(input logic [11:0] bits, input real t0);
    for (int k = 0; k < 12; k++) begin
      wait_until(t0 + k * BIT);
      rf_on = 1'b1;
      wait_until(t0 + k * BIT + (bits[11-k] ? 2.0 : 1.0) * BIT / 3.0);
      rf_on = 1'b0;
    end
  endtask

  // Edit distance (Levenshtein) between the first n strobed bits and WORD (MSB first).
  function automatic int edit_distance(input int n);
    int prev [13], cur [13];
    for (int j = 0; j <= 12; j++) prev[j] = j;
    for (int i = 1; i <= n; i++) begin
      cur[0] = i;
      for (int j = 1; j <= 12; j++) begin
        cur[j] = prev[j - 1] + ((got[i - 1] === WORD[12 - j]) ? 0 : 1);  // keep or change
        if (prev[j] + 1 < cur[j]) cur[j] = prev[j] + 1;                    // an extra strobe
        if (cur[j - 1] + 1 < cur[j]) cur[j] = cur[j - 1] + 1;              // a missing strobe
      end
      for (int j = 0; j <= 12; j++) prev[j] = cur[j];
    end
    return prev[12];
  endfunction

  int pin = -30;
  int word_errors, n_kept;
  string word_read;

  initial begin
    if ($value$plusargs("pin_dbm=%d", pin) && (pin < -128 || pin > 127))
      $fatal(1, "tester: +pin_dbm=%0d is outside -128..127", pin);
    pin_dbm = 8'(pin);
    $display("# tester: TEST high, ADDR 0x%h, frame at %0d dBm", OWN_ADDR, pin);

    // Part 1.
    wait_until(EN1_RISE - 10.0);
    check_known("before EN rose");
    word_window = 1'b1;
    wait_until(EN1_RISE);
    en = 1'b1;
    send_frame(WORD, EN1_RISE + FRAME_AFTER_EN);
    wait_until(EN1_RISE + EN1_HIGH);
    en = 1'b0;
    word_window = 1'b0;

    // Word errors: the edit distance; strobes beyond the NMAX kept count one each.
    n_kept = (n_strobes < NMAX) ? n_strobes : NMAX;
    word_errors = edit_distance(n_kept) + (n_strobes - n_kept);
    word_read = "";
    for (int i = 0; i < n_kept; i++) word_read = {word_read, (got[i] === 1'b1) ? "1" : "0"};
    if (n_kept == 0) word_read = "(none)";
    $display("# strobes = %0d (12 expected), word read = %s, expected %b", n_strobes, word_read,
             WORD);
    if (frame_wake != 0) $display("# frame: WAKE rose %0.3f us after EN", frame_wake_ns / 1000.0);
    else $display("# frame: WAKE did not rise");

    // Part 2.
    wait_until(EN1_RISE + EN1_HIGH + EN_LOW - 10.0);
    check_known("before EN rose again");
    quiet_t0 = EN1_RISE + EN1_HIGH + EN_LOW;
    wait_until(quiet_t0);
    quiet_window = 1'b1;  // CMPO and WAKE are counted from EN's rise, the same instant
    en = 1'b1;
    wait_until(quiet_t0 + QUIET);
    quiet_window = 1'b0;
    if (wake === 1'b1) quiet_wakes = 1;
    check_known("at the end of the quiet window");
    en = 1'b0;
    if (quiet_edges > 0)
      $display("# quiet: first CMPO edge %0.3f us after EN rose", first_edge_ns / 1000.0);
    if (quiet_strobes > 0) $display("# quiet: %0d strobes (bits decoded from no input)", quiet_strobes);

    $display("tester_word_errors = %0d", word_errors);
    $display("quiet_edges = %0d", quiet_edges);
    $display("quiet_wakes = %0d", quiet_wakes);
    #1000;
    $finish;
  end
endmodule
