`timescale 1ps / 1ps
// Frame statistics of the behavioural model and the logic: missed wakes over own-address frames and
// false wakes over off-address frames. Runs in Verilator (scripts/frames_run.sh) and in Icarus for a
// short check. Times are integer picoseconds, so every edge is placed to 1 ps in both simulators.
//
// For each frame: EN low for at least 1 us (the logic in reset, the analog powered down) with the
// ADDR strap set; EN rises a random phase after a clock rising edge (uniform over the 125 ns
// period, 1 ps steps); the frame starts 10 us after EN rises; EN falls 4 us after the frame's last
// bit ends. A frame is 1010 and the 8-bit frame address, MSB first; a bit lasts 2 us / (1 + r) for
// the frame's rate offset r, its mark 1/3 (a 0) or 2/3 (a 1) of the bit at the bit's start.
// Rate offsets, within each class of frame: frames 0, 4, 8, ... at exactly -5 %, frames 2, 6, ...
// at exactly +5 %, the odd ones uniform inside (-5 %, +5 %).
//  - own-address frames (+n_own, default 10000): a random ADDR strap, frame address = ADDR. A miss
//    when WAKE is not high 4 us after the last bit ends (WAKE stays high until EN falls).
//  - off-address frames (+n_other, default 100000): a random ADDR strap, frame address = ADDR ^ mask,
//    mask cycling 1, 2, ..., 255, 1, ... so every other address and every one-bit-off address
//    appears. A false wake when WAKE rose at any time while EN was high (checked as EN falls).
// TEST is low (the node in use). The randomness of the frames comes from +seed=N (splitmix64, the
// same sequence in every simulator); the model's noise from its own +model_seed=N.
//
// Prints: seed, model_seed, frames (simulated), frames_own, frames_other; missed_in_10000 = N when
// n_own = 10000, else missed = N; false_in_100000 = N when n_other = 100000, else false = N; and the
// first 20 missed and 20 false frames as comment lines starting with '#'.
// Plusargs: +n_own=N +n_other=N +seed=N (default 1) +pin_dbm=N (default -30), and the model's
// +model_params=FILE +model_seed=N +model_noise=0.
//
//   scripts/frames_run.sh PARAMS_FILE OUTDIR [plusargs]          (Verilator, the whole run)
//   iverilog -g2012 -o frames.vvp rtl/nunok_logic.sv model/nunok_afe_model.sv tb/frames_tb.sv
//   vvp -n frames.vvp +n_own=20 +n_other=40                       (Icarus, a short check)
module frames_tb;
  localparam longint CLK_HALF = 62_500;           // 8 MHz
  localparam longint CLK_PERIOD = 2 * CLK_HALF;
  localparam longint EN_LOW_MIN = 1_000_000;      // 1 us
  localparam longint FRAME_AFTER_EN = 10_000_000; // 10 us
  localparam longint WAKE_WINDOW = 4_000_000;     // 4 us after the last bit ends
  localparam real BIT_PS = 2_000_000.0;           // 500 kb/s
  localparam real RATE_EDGE = 0.05;
  localparam int LIST_MAX = 20;

  logic clk = 1'b0, en = 1'b0, rf_on = 1'b0;
  logic [7:0] addr = 8'h00;
  logic signed [7:0] pin_dbm = -8'sd30;
  wire cmp, wake, data, strobe, cmpo, settle;

  nunok_afe_model u_model (.en(en), .settle(settle), .rf_on(rf_on), .pin_dbm(pin_dbm), .cmp(cmp));
  nunok_logic u_logic (.CLK(clk), .EN(en), .CMP(cmp), .TEST(1'b0), .ADDR(addr), .WAKE(wake),
                       .DATA(data), .STROBE(strobe), .CMPO(cmpo), .SETTLE(settle));

  always #(CLK_HALF) clk = ~clk;  // rising edges at CLK_HALF + k CLK_PERIOD

  // splitmix64: the frames' randomness, identical in Icarus and Verilator.
  longint unsigned rng_s;
  function automatic longint unsigned rng_next();
    longint unsigned z;
    rng_s = rng_s + 64'h9E37_79B9_7F4A_7C15;
    z = rng_s;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction
  function automatic real rng_uniform();  // [0, 1), 53 bits
    longint unsigned z;
    z = rng_next() >> 11;
    return real'(z) / 9007199254740992.0;
  endfunction

  // When WAKE rose last (ps); -1 until it does in the current EN-high window.
  longint t_wake = -1;
  always @(posedge wake) if (en) t_wake = $time;

  task automatic wait_until(input longint t);
    if (t < longint'($time))
      $fatal(1, "frames_tb: schedule runs backwards (%0d < %0d ps)", t, $time);
    // Never #0 (Verilator then schedules without zero-delay support; see scripts/frames_run.sh).
    /* verilator lint_off ZERODLY */
    if (t > longint'($time)) #(t - longint'($time));
    /* verilator lint_on ZERODLY */
  endtask

  int n_own = 10000, n_other = 100000, pin = -30;
  longint unsigned seed = 1;
  int model_seed = 1;
  string model_params;
  int missed = 0, falses = 0, early = 0;
  longint lat_min = -1, lat_max = -1;
  real lat_sum = 0.0;
  int lat_n = 0;

  initial begin : run
    longint t_rise, t0, t_end, t_bit, t_fall, phase, k_edge;
    logic [7:0] strap, faddr, mask;
    logic [11:0] bits;
    real r, bit_ps;
    bit own;
    int j;

    void'($value$plusargs("n_own=%d", n_own));
    void'($value$plusargs("n_other=%d", n_other));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("model_seed=%d", model_seed));
    if (!$value$plusargs("model_params=%s", model_params)) model_params = "(committed defaults)";
    if ($value$plusargs("pin_dbm=%d", pin) && (pin < -128 || pin > 127))
      $fatal(1, "frames_tb: +pin_dbm=%0d is outside -128..127", pin);
    if (n_own < 0 || n_other < 0 || n_own + n_other == 0)
      $fatal(1, "frames_tb: no frames to run (+n_own=%0d +n_other=%0d)", n_own, n_other);
    pin_dbm = 8'(pin);
    rng_s = seed;
    $display("seed = %0d", seed);
    $display("model_seed = %0d", model_seed);
    $display("# model_params %s, pin_dbm %0d", model_params, pin);

    t_fall = 0;  // EN is low from time 0
    for (int k = 0; k < n_own + n_other; k++) begin
      own = (k < n_own);
      j = own ? k : k - n_own;
      strap = 8'(rng_next());
      mask = own ? 8'h00 : 8'(1 + j % 255);
      faddr = strap ^ mask;
      bits = {4'b1010, faddr};
      case (j % 4)
        0: r = -RATE_EDGE;
        2: r = RATE_EDGE;
        default: r = RATE_EDGE * (2.0 * rng_uniform() - 1.0);
      endcase
      phase = longint'(rng_next() % 64'(CLK_PERIOD));
      bit_ps = BIT_PS / (1.0 + r);

      // EN low (since t_fall) for at least 1 us; the strap changes while EN is low.
      addr = strap;
      k_edge = (t_fall + EN_LOW_MIN - CLK_HALF + CLK_PERIOD - 1) / CLK_PERIOD;
      t_rise = CLK_HALF + k_edge * CLK_PERIOD + phase;
      wait_until(t_rise);
      t_wake = -1;
      en = 1'b1;

      t0 = t_rise + FRAME_AFTER_EN;
      for (int b = 0; b < 12; b++) begin
        t_bit = t0 + longint'(b * bit_ps);
        wait_until(t_bit);
        rf_on = 1'b1;
        wait_until(t_bit + longint'((bits[11-b] ? 2.0 : 1.0) * bit_ps / 3.0));
        rf_on = 1'b0;
      end
      t_end = t0 + longint'(12.0 * bit_ps);
      t_fall = t_end + WAKE_WINDOW;
      wait_until(t_fall);

      if (own) begin
        if (wake !== 1'b1) begin
          missed++;
          if (missed <= LIST_MAX)
            $display("# missed own frame %0d: addr 0x%h, rate %.3f %%, phase %0d ps", j, faddr,
                     100.0 * r, phase);
        end else begin
          // WAKE's delay after the last bit ends (statistics only).
          if (t_wake < t0 + longint'(11.0 * bit_ps)) early++;
          if (lat_n == 0 || t_wake - t_end < lat_min) lat_min = t_wake - t_end;
          if (lat_n == 0 || t_wake - t_end > lat_max) lat_max = t_wake - t_end;
          lat_sum += real'(t_wake - t_end);
          lat_n++;
        end
      end else if (wake !== 1'b0 || t_wake >= 0) begin
        falses++;
        if (falses <= LIST_MAX)
          $display("# false wake, off frame %0d: addr 0x%h, frame addr 0x%h (mask 0x%h), rate %.3f %%, phase %0d ps, WAKE %0.3f us after EN",
                   j, strap, faddr, mask, 100.0 * r, phase, real'(t_wake - t_rise) / 1.0e6);
      end
      en = 1'b0;
    end

    if (lat_n > 0)
      $display("# WAKE after the own frame's last bit ends: min %0.3f, mean %0.3f, max %0.3f us",
               real'(lat_min) / 1.0e6, lat_sum / lat_n / 1.0e6, real'(lat_max) / 1.0e6);
    if (early > 0) $display("# own frames with WAKE before the last bit: %0d", early);
    $display("# simulated %0.6f s", real'($time) / 1.0e12);
    $display("frames = %0d", n_own + n_other);
    $display("frames_own = %0d", n_own);
    $display("frames_other = %0d", n_other);
    if (n_own == 10000) $display("missed_in_10000 = %0d", missed);
    else $display("missed = %0d", missed);
    if (n_other == 100000) $display("false_in_100000 = %0d", falses);
    else $display("false = %0d", falses);
    $finish;
  end
endmodule
