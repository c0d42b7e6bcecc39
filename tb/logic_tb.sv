// Self-checking Icarus bench of the logic (rtl/nunok_logic.sv) around the behavioural model of the
// analog core (model/nunok_afe_model.sv at its committed parameters: no +model_params). The model
// turns the carrier (rf_on) into CMP; the logic decodes it.
//
// Each session: EN low (the logic in reset, the analog powered down), EN high at a random phase
// against the 8 MHz clock (drift: on a grid of phases), one or two frames, then 4 us of quiet. The
// model's CMP pulses once at start-up while SETTLE is high (its ENV jumps with the bias ahead of
// THR), so TEST-high sessions see CMPO's gating at work. Sessions:
//   single      one frame 10 us after EN: the own address, one bit off, or another address;
//               random ADDR straps (0xFF, 0x00 and 0xA5 among them), rate at -5 %, +5 % or inside,
//               TEST high or low, -30 dBm (and some at -20 and -10 dBm).
//   all_ones    ADDR = 0xFF, own frame at -30 dBm: THR climbs toward two thirds of the step during
//               the frame and the 1-marks shrink (second review, case 1).
//   b2b         two frames with no gap, 10 us after EN: other-then-own, own-then-other and
//               other-then-other.
//   settling    EN rises in the middle of another node's frame ending in 11, so the first whole
//               marks the decoder sees are two 1s, and ours (or one a bit off) follows with no gap
//               about 10 us after EN, while the threshold still settles from what it held when
//               SETTLE fell (second review, case 2, around the model).
//   early       a frame that starts while SETTLE is still high (1 to 4.5 us after EN): another
//               address must not wake; with TEST high CMPO stays quiet until SETTLE falls.
//   broken      an own frame with a pause of more than 24 cycles inside: the pause clears the
//               history, so it must not wake.
//   en_drop     EN falls in the middle of an own frame (no WAKE from it), stays low 0.2 to 15 us
//               while the carrier goes on, rises; a clean own frame then wakes.
//   r9_dist     CMP driven by the bench (not the model): the marks with a common distortion of
//               +-300 ns (design review R9), rates and phases random.
//   drift       CMP driven by the bench: the all-ones frames of the second review's case 1 (the
//               1-marks shrinking as in the tt and ss_hot transistor runs), on a grid of rates
//               (-5 to +5 %) and clock phases.
//   limits      CMP driven by the bench on the clock's falling edges, so mark widths and periods
//               are exact cycle counts: marks of 2 and 16 cycles valid, 1 a glitch (ignored), 17
//               too long; rise-to-rise periods 12 and 20 valid, 11 and 21 not; a 1-mark at least
//               3 cycles longer than the 0-mark teaches the threshold, 2 does not; a 1-cycle glitch
//               in a space is ignored; a pause of 40 cycles clears the history; the two-stage
//               synchroniser's latency.
// Expected decoding: the bits of a stream (frames with no gap) are decoded from its first 1-mark
// followed by a 0-mark (the teaching pair); WAKE is expected when some 12 consecutive decoded bits
// equal {1010, ADDR} (the specification: "the last 12 decoded bits"), and must rise after that
// window's last mark starts and within 2 us after that bit ends, then stay high until EN falls.
// Checked in every session: no X or Z on an output at a clock edge; SETTLE falls on the 42nd clock
// edge after EN rises: 40 cycles counted from the reset's synchronous release, which takes two
// edges (the bench reads the plan's "SETTLE falls 40 cycles after EN rises" with its "synchronous
// release"); WAKE, DATA, STROBE, SETTLE change only at clock edges (or when EN falls); EN falling sets WAKE,
// DATA, STROBE low and SETTLE high at once (asynchronous assert); CMPO = CMP && TEST && !SETTLE at
// every change (gates, no register); TEST high: CMPO shows no edge while SETTLE is high, shows the
// frame's marks after, and DATA sampled at each clock edge where STROBE is high gives the decoded
// bits in order, one STROBE cycle each; TEST low: DATA, STROBE and CMPO stay low.
// Plusargs: +seed=N (frame randomness, default 1); +model_seed=N passes to the model (default 1).
// Prints one line per failed check and ends with "failures = N".
`timescale 1ns / 1ps
module logic_tb;
  localparam real TCLK = 125.0;
  localparam real BIT_NS = 2000.0;

  logic clk = 1'b0, en, rf_on = 1'b0, test = 1'b0;  // en starts unknown; the first session drives it low
  logic [7:0] addr = 8'hA5;
  logic signed [7:0] pin_dbm = -8'sd30;
  logic direct = 1'b0, cmp_direct = 1'b0;  // direct: the bench drives CMP (r9_dist, limits)
  wire cmp_model;
  wire cmp = direct ? cmp_direct : cmp_model;
  wire wake, data, strobe, cmpo, settle;

  // The model is powered down while the bench drives CMP itself (it costs most of the run time).
  wire en_model = en && !direct;
  nunok_afe_model u_model (.en(en_model), .settle(settle), .rf_on(rf_on), .pin_dbm(pin_dbm),
                           .cmp(cmp_model));
  nunok_logic dut (.CLK(clk), .EN(en), .CMP(cmp), .TEST(test), .ADDR(addr), .WAKE(wake),
                   .DATA(data), .STROBE(strobe), .CMPO(cmpo), .SETTLE(settle));

  always #(TCLK / 2.0) clk = ~clk;

  // random numbers (xorshift32)
  bit [31:0] rs;
  function automatic bit [31:0] rnd();
    rs = rs ^ (rs << 13);
    rs = rs ^ (rs >> 17);
    rs = rs ^ (rs << 5);
    return rs;
  endfunction
  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * (real'(rnd()) / 4294967296.0);
  endfunction
  function automatic int irand(input int n);  // 0 .. n-1
    return int'(rnd() % n);
  endfunction
  // Rate offset: half of the frames at exactly -5 % or +5 %, the others uniform inside.
  function automatic real rand_bit_ns();
    real r;
    if (rnd() & 1) r = (rnd() & 1) ? 0.05 : -0.05;
    else r = urand(-0.05, 0.05);
    return BIT_NS / (1.0 + r);
  endfunction

  // checks
  integer failures = 0, checks = 0, sessions = 0, frames = 0;
  string sc;  // the session's name, for the failure lines
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s: %s", sc, what);
    end
  endtask

  // monitors (reset each session)
  integer n_strobe, n_xz, n_wake_rise, n_wake_drop, n_cmpo_bad, n_cmpo_settle, n_cmpo_listen;
  integer n_testlow, n_async, edges_en, settle_edge, edge_no;
  realtime t_pos = 0.0, t_wake = 0.0, t_settle_up = 0.0, t_en = 0.0;
  bit sbits [0:63];
  integer fall_edge [0:63];
  integer strobe_edge [0:63];
  integer n_fall, n_strobe_rise;

  task automatic mon_reset();
    n_strobe = 0; n_xz = 0; n_wake_rise = 0; n_wake_drop = 0; n_cmpo_bad = 0;
    n_cmpo_settle = 0; n_cmpo_listen = 0; n_testlow = 0; n_async = 0; edges_en = 0;
    settle_edge = -1; n_fall = 0; n_strobe_rise = 0; t_wake = 0.0;
  endtask

  initial edge_no = 0;
  always @(posedge clk) begin
    t_pos = $realtime;
    edge_no = edge_no + 1;
    if (en === 1'b1) edges_en = edges_en + 1;
    // A tester samples DATA on the clock edge where STROBE is high (values before the edge).
    if (strobe === 1'b1) begin
      if (n_strobe < 64) sbits[n_strobe] = data;
      n_strobe = n_strobe + 1;
    end
    if ((^{wake, data, strobe, cmpo, settle}) === 1'bx) n_xz = n_xz + 1;  // X or Z on any of them
    if (test === 1'b0 && (data !== 1'b0 || strobe !== 1'b0)) n_testlow = n_testlow + 1;
  end
  always @(negedge settle) if (en === 1'b1) settle_edge = edges_en;
  always @(posedge settle) t_settle_up = $realtime;
  always @(posedge wake) begin
    if (n_wake_rise == 0) t_wake = $realtime;
    n_wake_rise = n_wake_rise + 1;
  end
  always @(negedge wake) if (en === 1'b1) n_wake_drop = n_wake_drop + 1;
  // Registered outputs move only at a clock edge (or when EN falls, the asynchronous reset).
  always @(wake or data or strobe or settle) if (en === 1'b1 && $realtime != t_pos) n_async = n_async + 1;
  // CMPO: gates, no register: it equals CMP && TEST && !SETTLE 10 ps after any change.
  always @(cmp or settle or test or cmpo) begin
    #0.01;
    if (cmpo !== (cmp && test && !settle)) n_cmpo_bad = n_cmpo_bad + 1;
  end
  always @(cmpo) begin
    if (settle === 1'b1 && $realtime > t_settle_up) n_cmpo_settle = n_cmpo_settle + 1;
    else if (settle === 1'b0) n_cmpo_listen = n_cmpo_listen + 1;
    if (test === 1'b0 && cmpo !== 1'b0) n_testlow = n_testlow + 1;
  end
  always @(negedge cmp_direct) if (n_fall < 64) begin fall_edge[n_fall] = edge_no; n_fall = n_fall + 1; end
  always @(posedge strobe) if (n_strobe_rise < 64) begin
    strobe_edge[n_strobe_rise] = edge_no;
    n_strobe_rise = n_strobe_rise + 1;
  end

  // streams and expectations
  // A stream: up to 32 bits, s[n-1] sent first.
  function automatic bit sbit(input logic [31:0] s, input int n, input int k);  // k-th bit sent
    return s[n - 1 - k];
  endfunction
  // First decoded bit: the first 1 followed by a 0 (the teaching pair); n if none.
  function automatic int first_decoded(input logic [31:0] s, input int n);
    for (int k = 0; k + 1 < n; k++) if (sbit(s, n, k) && !sbit(s, n, k + 1)) return k;
    return n;
  endfunction
  // Index of the last bit of the first window of 12 decoded bits equal to {1010, a}; -1 if none.
  function automatic int match_end(input logic [31:0] s, input int n, input logic [7:0] a);
    logic [11:0] want;
    int f;
    bit ok;
    want = {4'b1010, a};
    f = first_decoded(s, n);
    for (int e = f + 11; e < n; e++) begin
      ok = 1;
      for (int j = 0; j < 12; j++) if (sbit(s, n, e - 11 + j) != want[11 - j]) ok = 0;
      if (ok) return e;
    end
    return -1;
  endfunction
  function automatic string bits_str(input logic [31:0] s, input int n);
    string r;
    r = "";
    for (int k = 0; k < n; k++) r = {r, sbit(s, n, k) ? "1" : "0"};
    return r;
  endfunction
  function automatic string strobes_str(input int from, input int to);
    string r;
    r = "";
    for (int k = from; k < to && k < 64; k++) r = {r, sbits[k] ? "1" : "0"};
    return r;
  endfunction

  // stimulus
  // Play a stream on the carrier (or on CMP when direct): each bit a mark of 1/3 or 2/3 of the
  // bit, plus dist_ns, at its start.
  task automatic play(input logic [31:0] s, input int n, input real bit_ns, input real dist_ns);
    real m;
    for (int k = 0; k < n; k++) begin
      m = (sbit(s, n, k) ? 2.0 : 1.0) * bit_ns / 3.0 + dist_ns;
      if (direct) cmp_direct = 1'b1; else rf_on = 1'b1;
      #(m);
      if (direct) cmp_direct = 1'b0; else rf_on = 1'b0;
      #(bit_ns - m);
    end
  endtask

  // EN falls (checked: the reset state at once), stays low off_ns, rises; monitors restart.
  // With phase_ns >= 0, EN rises phase_ns after a rising clock edge, 1 to 2 us after it fell.
  task automatic en_low_then_high(input real off_ns, input real phase_ns = -1.0);
    en = 1'b0;
    #1;
    check(wake === 1'b0 && data === 1'b0 && strobe === 1'b0 && settle === 1'b1,
          "1 ns after EN fell, WAKE, DATA, STROBE were not low or SETTLE not high (asynchronous reset)");
    if (phase_ns < 0.0) begin
      #(off_ns - 1.0);
    end else begin
      repeat (8) @(posedge clk);
      #(phase_ns);
    end
    check(wake === 1'b0 && data === 1'b0 && strobe === 1'b0 && settle === 1'b1,
          "at the end of EN low, the outputs were not in their reset state");
    mon_reset();
    en = 1'b1;
    t_en = $realtime;
  endtask

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // Checks of every session, at its end. marks: marks played after SETTLE fell (CMPO edges).
  task automatic common_checks(input int marks_listened);
    check(n_xz == 0, $sformatf("an output was X or Z at %0d clock edges", n_xz));
    check(settle_edge == 42,
          $sformatf("SETTLE fell at clock edge %0d after EN rose, not 42 (40 cycles after the two-stage release)",
                    settle_edge));
    check(n_async == 0, $sformatf("WAKE, DATA, STROBE or SETTLE moved %0d times between clock edges", n_async));
    check(n_wake_drop == 0, "WAKE fell while EN was high");
    check(n_cmpo_bad == 0, $sformatf("CMPO differed from CMP && TEST && !SETTLE %0d times", n_cmpo_bad));
    if (test) begin
      check(n_cmpo_settle == 0, $sformatf("TEST high: CMPO moved %0d times while SETTLE was high", n_cmpo_settle));
      check(n_cmpo_listen >= 2 * marks_listened,
            $sformatf("TEST high: CMPO showed %0d edges after SETTLE fell for %0d marks", n_cmpo_listen,
                      marks_listened));
    end else begin
      check(n_testlow == 0, $sformatf("TEST low: DATA, STROBE or CMPO went high (%0d times)", n_testlow));
    end
  endtask

  // WAKE against the expectation for a stream s of n bits whose first bit started at t0.
  task automatic wake_checks(input logic [31:0] s, input int n, input realtime t0, input real bit_ns);
    int e;
    realtime lo, hi;
    e = match_end(s, n, addr);
    if (e < 0) begin
      check(n_wake_rise == 0, $sformatf("WAKE rose on %s with ADDR %h", bits_str(s, n), addr));
    end else begin
      lo = t0 + e * bit_ns;
      hi = t0 + (e + 1) * bit_ns + 2000.0;
      check(n_wake_rise > 0, $sformatf("WAKE did not rise on %s with ADDR %h", bits_str(s, n), addr));
      if (n_wake_rise > 0) begin
        check(t_wake > lo && t_wake <= hi,
              $sformatf("WAKE rose at %.0f ns after EN, outside %.0f to %.0f", t_wake - t_en, lo - t_en,
                        hi - t_en));
        check(wake === 1'b1, "WAKE was low at the end of the session");
      end
    end
  endtask

  // TEST high: the strobed bits equal the decoded stream (from its teaching pair), one each.
  task automatic strobe_checks(input logic [31:0] s, input int n);
    int f;
    bit ok;
    string want;
    f = first_decoded(s, n);
    want = "";
    for (int k = f; k < n; k++) want = {want, sbit(s, n, k) ? "1" : "0"};
    ok = (n_strobe == n - f);
    for (int k = 0; ok && k < n - f; k++) if (sbits[k] != sbit(s, n, f + k)) ok = 0;
    check(ok, $sformatf("TEST high: DATA at STROBE read %s, expected %s", strobes_str(0, n_strobe), want));
  endtask

  // One session with a stream of n bits starting start_ns after EN rises, through the model.
  task automatic session_stream(input string name, input logic [31:0] s, input int n, input real start_ns,
                                input real bit_ns, input real dist_ns);
    realtime t0;
    sc = name;
    sessions = sessions + 1;
    en_low_then_high(urand(1000.0, 3000.0));
    t0 = t_en + start_ns;
    wait_until(t0);
    play(s, n, bit_ns, dist_ns);
    #4000;
    common_checks(n);
    wake_checks(s, n, t0, bit_ns);
    if (test) strobe_checks(s, n);
  endtask

  function automatic logic [7:0] other_addr(input logic [7:0] a);
    logic [7:0] o;
    do o = 8'(rnd()); while (o == a);
    return o;
  endfunction
  function automatic logic [7:0] one_off(input logic [7:0] a);
    return a ^ (8'd1 << irand(8));
  endfunction
  function automatic logic [7:0] rand_strap();
    int k;
    k = irand(16);
    if (k < 2) return 8'hFF;
    if (k == 2) return 8'h00;
    if (k < 5) return 8'hA5;
    return 8'(rnd());
  endfunction

  // session kinds
  task automatic single_frames(input int count);
    logic [7:0] fa;
    int kind, p;
    string kn;
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      kind = irand(10);
      if (kind < 4) begin fa = addr; kn = "own"; end
      else if (kind < 7) begin fa = one_off(addr); kn = "one_off"; end
      else begin fa = other_addr(addr); kn = "other"; end
      test = rnd() & 1;
      p = irand(8);
      pin_dbm = (p == 0) ? -8'sd10 : (p == 1) ? -8'sd20 : -8'sd30;
      frames = frames + 1;
      session_stream($sformatf("single %0d (%s, ADDR %h, frame %h, %0d dBm, TEST %0d)", i, kn, addr, fa,
                               pin_dbm, test), {20'd0, 4'b1010, fa}, 12, 10000.0, rand_bit_ns(), 0.0);
    end
    pin_dbm = -8'sd30;
  endtask

  task automatic all_ones(input int count);
    for (int i = 0; i < count; i++) begin
      addr = 8'hFF;
      test = i & 1;
      frames = frames + 1;
      session_stream($sformatf("all_ones %0d (TEST %0d)", i, test), {20'd0, 12'b1010_1111_1111}, 12, 10000.0,
                     rand_bit_ns(), 0.0);
    end
  endtask

  task automatic back_to_back(input int count);
    logic [7:0] a1, a2;
    int kind;
    string kn;
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      kind = i % 3;
      if (kind == 0) begin a1 = other_addr(addr); a2 = addr; kn = "other_then_own"; end
      else if (kind == 1) begin a1 = addr; a2 = other_addr(addr); kn = "own_then_other"; end
      else begin a1 = other_addr(addr); a2 = other_addr(addr); kn = "other_then_other"; end
      test = rnd() & 1;
      frames = frames + 2;
      session_stream($sformatf("b2b %0d (%s, ADDR %h, frames %h %h, TEST %0d)", i, kn, addr, a1, a2, test),
                     {8'd0, 4'b1010, a1, 4'b1010, a2}, 24, 10000.0, rand_bit_ns(), 0.0);
    end
  endtask

  // Case 2 around the model: another node's frame (address bits 2..0 = 011, so its 10th bit is a
  // 0 and it ends in 11) is on when EN rises; SETTLE falls in the middle of its 10th bit's space,
  // so the decoder sees the two 1s whole, then ours (or one bit off) with no gap.
  task automatic settling(input int count);
    logic [7:0] a1, a2;
    real bit_ns, t_other, t_settle;
    sc = "";
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      a1 = {5'(rnd()), 3'b011};
      if (a1 == addr) a1 = a1 ^ 8'h80;
      a2 = (i & 1) ? one_off(addr) : addr;
      test = (i >> 1) & 1;
      bit_ns = rand_bit_ns();
      sc = $sformatf("settling %0d (ADDR %h, frames %h %h, TEST %0d)", i, addr, a1, a2, test);
      sessions = sessions + 1;
      frames = frames + 2;
      // EN rises so that SETTLE (41 to 42 cycles later) falls 0.72 of the way into bit 9 of the
      // other frame (its space: a 0-mark ends at 1/3).
      en = 1'b0;
      #(urand(1000.0, 2000.0));
      t_other = $realtime;
      t_settle = t_other + 9.72 * bit_ns;
      fork
        play({8'd0, 4'b1010, a1, 4'b1010, a2}, 24, bit_ns, 0.0);
        begin
          wait_until(t_settle - 41.5 * TCLK);
          mon_reset();
          en = 1'b1;
          t_en = $realtime;
        end
      join
      #4000;
      common_checks(14);
      // The decoder sees bits 10 and 11 of the other frame (two 1s), then ours.
      wake_checks({18'd0, 2'b11, 4'b1010, a2}, 14, t_other + 10.0 * bit_ns, bit_ns);
      if (test) strobe_checks({18'd0, 2'b11, 4'b1010, a2}, 14);
    end
  endtask

  // A frame starting while SETTLE is high: another address must not wake (its first marks are
  // lost, so it cannot show {1010, ADDR}); with TEST high CMPO stays quiet until SETTLE falls.
  task automatic early(input int count);
    logic [7:0] fa;
    real start;
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      fa = (i & 1) ? one_off(addr) : other_addr(addr);
      test = 1'b1;
      start = urand(1000.0, 4500.0);
      sc = $sformatf("early %0d (ADDR %h, frame %h at %.0f ns after EN)", i, addr, fa, start);
      sessions = sessions + 1;
      frames = frames + 1;
      en_low_then_high(urand(1000.0, 3000.0));
      wait_until(t_en + start);
      play({20'd0, 4'b1010, fa}, 12, rand_bit_ns(), 0.0);
      #4000;
      common_checks(8);
      check(n_wake_rise == 0, "WAKE rose on another address's frame that started while SETTLE was high");
    end
  endtask

  // An own frame broken by a pause of 3.5 to 6 us (more than 24 cycles without a rising edge)
  // before bit k: the pause clears the history, so fewer than 12 bits follow and nothing wakes.
  task automatic broken(input int count);
    real bit_ns;
    int k;
    logic [11:0] f;
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      test = i & 1;
      k = 2 + irand(9);
      bit_ns = rand_bit_ns();
      f = {4'b1010, addr};
      sc = $sformatf("broken %0d (ADDR %h, pause before bit %0d, TEST %0d)", i, addr, k, test);
      sessions = sessions + 1;
      frames = frames + 1;
      en_low_then_high(urand(1000.0, 3000.0));
      wait_until(t_en + 10000.0);
      play({20'd0, f >> (12 - k)}, k, bit_ns, 0.0);
      #(urand(3500.0, 6000.0));
      play({20'd0, f & ((12'd1 << (12 - k)) - 12'd1)}, 12 - k, bit_ns, 0.0);
      #4000;
      common_checks(12);
      check(n_wake_rise == 0, "WAKE rose on an own frame broken by a pause (the pause clears the history)");
    end
  endtask

  // EN falls in an own frame before its last mark ends, stays low, rises; the rest of the frame
  // plays on; a clean own frame then starts 10 us after EN rises (or 4 us after the interrupted
  // frame ends, if later) and must wake; nothing may wake before its last mark.
  task automatic en_drop(input int count);
    real bit_ns, t_drop, off, t0, t_clean;
    int wake_before;
    logic [31:0] s;
    string got, want;
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      test = i & 1;
      bit_ns = rand_bit_ns();
      sc = $sformatf("en_drop %0d (ADDR %h, TEST %0d)", i, addr, test);
      sessions = sessions + 1;
      frames = frames + 2;
      en_low_then_high(urand(1000.0, 3000.0));
      t0 = t_en + 10000.0;
      t_drop = t0 + urand(300.0, 11.0 * bit_ns + 300.0);
      off = (i % 4 == 0) ? urand(200.0, 1000.0) : urand(1000.0, 15000.0);
      wake_before = -1;
      fork
        play({20'd0, 4'b1010, addr}, 12, bit_ns, 0.0);
        begin
          wait_until(t_drop);
          wake_before = n_wake_rise;
          en = 1'b0;
          #1;
          check(wake === 1'b0 && data === 1'b0 && strobe === 1'b0 && settle === 1'b1,
                "1 ns after EN fell mid-frame, the outputs were not in their reset state");
          #(off - 1.0);
          mon_reset();
          en = 1'b1;
          t_en = $realtime;
        end
      join
      check(wake_before == 0, "WAKE rose on the frame before EN fell in it");
      t_clean = t_en + 10000.0;
      if (t_clean < t0 + 12.0 * bit_ns + 4000.0) t_clean = t0 + 12.0 * bit_ns + 4000.0;
      wait_until(t_clean);
      s = {20'd0, 4'b1010, addr};
      play(s, 12, bit_ns, 0.0);
      #4000;
      common_checks(12);
      // Only the clean frame may wake, after its last mark starts.
      wake_checks(s, 12, t_clean, bit_ns);
      if (test) begin
        got = strobes_str(n_strobe >= 12 ? n_strobe - 12 : 0, n_strobe);
        want = bits_str(s, 12);
        check(n_strobe >= 12 && got == want,
              $sformatf("TEST high: the last 12 bits at STROBE were %s, expected %s", got, want));
      end
    end
  endtask

  // R9: CMP from the bench with a common width distortion (+300 or -300 ns, or inside).
  task automatic r9_dist(input int count);
    logic [7:0] fa;
    real d;
    direct = 1'b1;
    for (int i = 0; i < count; i++) begin
      addr = rand_strap();
      fa = (i % 3 == 2) ? one_off(addr) : addr;
      d = (i % 4 == 0) ? 300.0 : (i % 4 == 1) ? -300.0 : urand(-300.0, 300.0);
      test = rnd() & 1;
      frames = frames + 1;
      session_stream($sformatf("r9_dist %0d (ADDR %h, frame %h, %.0f ns, TEST %0d)", i, addr, fa, d, test),
                     {20'd0, 4'b1010, fa}, 12, 10000.0, rand_bit_ns(), d);
    end
    direct = 1'b0;
  endtask

  // Case 1 on the bench's CMP: an all-ones frame whose 1-marks shrink as THR climbs, with the CMP
  // widths of tests/cases/logic_cases.sv (tt and ss_hot, -30 dBm), here at rates of -5, 0, +2.5
  // and +5 % (each width keeps its distortion against the nominal mark: the delays that make it
  // do not scale with the rate) and at eight phases of the frame against the clock (1/16, 3/16 ...
  // 15/16 of a period): a fixed grid, so the result does not hang on the seed. The
  // committed model is the typical corner, whose drift is milder (1-marks 1580 to 1360 ns at
  // -30 dBm).
  real dw [0:1][0:11];
  initial begin
    dw[0][0] = 1545.0; dw[0][1] = 770.0;  dw[0][2] = 1390.0;  dw[0][3] = 670.0;
    dw[0][4] = 1345.0; dw[0][5] = 1280.0; dw[0][6] = 1240.0;  dw[0][7] = 1215.0;
    dw[0][8] = 1200.0; dw[0][9] = 1185.0; dw[0][10] = 1185.0; dw[0][11] = 1180.0;
    dw[1][0] = 1550.0; dw[1][1] = 770.0;  dw[1][2] = 1500.0;  dw[1][3] = 810.0;
    dw[1][4] = 1420.0; dw[1][5] = 1340.0; dw[1][6] = 1270.0;  dw[1][7] = 1210.0;
    dw[1][8] = 1160.0; dw[1][9] = 1110.0; dw[1][10] = 1080.0; dw[1][11] = 1060.0;
  end
  task automatic drift();
    real bit_ns, nom, m, ph;
    real rates [0:3];
    logic [11:0] f;
    int c;
    f = 12'b1010_1111_1111;
    rates[0] = -0.05; rates[1] = 0.0; rates[2] = 0.025; rates[3] = 0.05;
    for (int i = 0; i < 64; i++) begin
      c = i >> 5;
      addr = 8'hFF;
      test = (i ^ (i >> 3)) & 1;
      bit_ns = BIT_NS / (1.0 + rates[(i >> 3) & 3]);
      ph = (0.0625 + 0.125 * (i & 7)) * TCLK;
      sc = $sformatf("drift %0d (%s widths, rate %+.1f %%, phase %.1f ns, TEST %0d)", i, c ? "ss_hot" : "tt",
                     100.0 * rates[(i >> 3) & 3], ph, test);
      sessions = sessions + 1;
      frames = frames + 1;
      direct = 1'b1;
      en_low_then_high(0.0, ph);
      wait_until(t_en + 10000.0);
      for (int k = 0; k < 12; k++) begin
        nom = (f[11 - k] ? 2.0 : 1.0) * BIT_NS / 3.0;
        m = dw[c][k] - nom + (f[11 - k] ? 2.0 : 1.0) * bit_ns / 3.0;
        cmp_direct = 1'b1;
        #(m);
        cmp_direct = 1'b0;
        #(bit_ns - m);
      end
      #4000;
      common_checks(12);
      wake_checks({20'd0, f}, 12, t_en + 10000.0, bit_ns);
      if (test) strobe_checks({20'd0, f}, 12);
      direct = 1'b0;
    end
  endtask

  // limits: exact cycle counts
  // Marks of w[k] cycles, rise-to-rise period p[k] cycles (the k-th bit sent), CMP moved on the
  // clock's falling edge, so the synchroniser sees exactly those counts. A glitch of gw cycles
  // starts gat cycles after the rise of mark gk (none when gw is 0).
  int lw [0:11];
  int lp [0:11];
  task automatic play_cycles(input int gk, input int gat, input int gw);
    for (int k = 0; k < 12; k++) begin
      cmp_direct = 1'b1;
      repeat (lw[k]) @(negedge clk);
      cmp_direct = 1'b0;
      if (k == gk && gw > 0) begin
        repeat (gat - lw[k]) @(negedge clk);
        cmp_direct = 1'b1;
        repeat (gw) @(negedge clk);
        cmp_direct = 1'b0;
        repeat (lp[k] - gat - gw) @(negedge clk);
      end else begin
        repeat (lp[k] - lw[k]) @(negedge clk);
      end
    end
  endtask
  // Nominal own frame of ADDR = 0xA5: 0-marks 5 cycles, 1-marks 11, period 16.
  task automatic nominal(input int w0, input int w1);
    logic [11:0] f;
    f = {4'b1010, 8'hA5};
    for (int k = 0; k < 12; k++) begin
      lw[k] = f[11 - k] ? w1 : w0;
      lp[k] = 16;
    end
  endtask
  task automatic limit_session(input string name, input bit expect_wake, input int gk, input int gat,
                               input int gw);
    realtime t0;
    sc = {"limits ", name};
    sessions = sessions + 1;
    frames = frames + 1;
    addr = 8'hA5;
    direct = 1'b1;
    en_low_then_high(urand(1000.0, 3000.0));
    repeat (80) @(negedge clk);
    t0 = $realtime;
    play_cycles(gk, gat, gw);
    repeat (40) @(negedge clk);
    common_checks(12);
    if (expect_wake) begin
      check(n_wake_rise > 0, "WAKE did not rise");
      check(wake === 1'b1, "WAKE was low at the end");
    end else begin
      check(n_wake_rise == 0, "WAKE rose");
    end
    direct = 1'b0;
  endtask

  task automatic limits();
    // Stream A5: 1 0 1 0 1 0 1 0 0 1 0 1 (bits 0..11 sent).
    test = 1'b0;
    nominal(5, 11);
    limit_session("nominal (5 and 11 cycles, period 16)", 1, -1, 0, 0);
    // Mark 6 (a 1) of 16 cycles is valid, of 17 too long; its period to mark 7 is 18.
    nominal(5, 11); lw[6] = 16; lp[6] = 18;
    limit_session("a 1-mark of 16 cycles", 1, -1, 0, 0);
    nominal(5, 11); lw[6] = 17; lp[6] = 18;
    limit_session("a 1-mark of 17 cycles", 0, -1, 0, 0);
    // Mark 7 (a 0) of 2 cycles is valid, of 1 a glitch (the bit is lost, so no WAKE).
    nominal(5, 11); lw[7] = 2;
    limit_session("a 0-mark of 2 cycles", 1, -1, 0, 0);
    nominal(5, 11); lw[7] = 1;
    limit_session("a 0-mark of 1 cycle", 0, -1, 0, 0);
    // Mark 8 (a 0 after a 0) earlier or later: periods 12 and 20 valid, 11 and 21 not.
    nominal(5, 11); lp[7] = 12; lp[8] = 20;
    limit_session("periods 12 then 20 cycles", 1, -1, 0, 0);
    nominal(5, 11); lp[7] = 11; lp[8] = 21;
    limit_session("periods 11 then 21 cycles", 0, -1, 0, 0);
    nominal(5, 11); lp[7] = 20; lp[8] = 12;
    limit_session("periods 20 then 12 cycles", 1, -1, 0, 0);
    nominal(5, 11); lp[7] = 21; lp[8] = 11;
    limit_session("periods 21 then 11 cycles", 0, -1, 0, 0);
    // Teaching: 1-marks 3 cycles longer than the 0-marks teach the threshold, 2 do not.
    nominal(5, 8);
    limit_session("1-marks of 8 and 0-marks of 5 cycles", 1, -1, 0, 0);
    nominal(5, 7);
    limit_session("1-marks of 7 and 0-marks of 5 cycles (never taught)", 0, -1, 0, 0);
    // A pause of 40 cycles between bits 5 and 6 clears the history: the 6 bits after it (a 1 and a
    // 0 first, so they are decoded) must not complete the 12 with the 6 before it.
    nominal(5, 11); lp[5] = 56;
    limit_session("a 40-cycle pause between bits 5 and 6", 0, -1, 0, 0);
    // A glitch of 1 cycle in the space of bit 3 (cycle 10 of 16) is ignored.
    nominal(5, 11);
    limit_session("a 1-cycle glitch in a space", 1, 3, 10, 1);
    // Latency (TEST high): each bit's STROBE rises on the 3rd clock edge after its mark's CMP fell
    // (two synchroniser stages, the edge detector, the registered STROBE); the first pair's 0
    // follows its 1 on the next cycle, so 11 STROBE pulses for the 11 marks after the first.
    test = 1'b1;
    nominal(5, 11);
    limit_session("STROBE latency", 1, -1, 0, 0);
    begin
      bit ok;
      ok = (n_fall == 12 && n_strobe_rise == 11);
      for (int k = 0; ok && k < 11; k++) if (strobe_edge[k] != fall_edge[k + 1] + 3) ok = 0;
      check(ok, $sformatf("STROBE did not rise on the 3rd clock edge after each mark fell (%0d falls, %0d pulses, first %0d edges)",
                          n_fall, n_strobe_rise, n_strobe_rise > 0 && n_fall > 1 ? strobe_edge[0] - fall_edge[1] : -1));
    end
    strobe_checks({20'd0, 12'hAA5}, 12);
    test = 1'b0;
  endtask

  // main
  // A bench that hangs fails: the whole run is about 10 ms of simulated time.
  initial begin
    #100_000_000;
    $fatal(1, "logic_tb: watchdog, not finished after 100 ms of simulated time");
  end
  integer seed, model_seed;
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("model_seed=%d", model_seed)) model_seed = 1;
    rs = 32'h9E3779B9 ^ seed;
    if (rs == 0) rs = 1;
    void'(rnd());
    $display("logic_tb: seed %0d, model_seed %0d (model defaults, no +model_params)", seed, model_seed);
    limits();
    single_frames(80);
    all_ones(8);
    back_to_back(18);
    settling(10);
    early(6);
    broken(8);
    en_drop(12);
    r9_dist(12);
    drift();
    $display("logic_tb: %0d sessions, %0d frames, %0d checks", sessions, frames, checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
