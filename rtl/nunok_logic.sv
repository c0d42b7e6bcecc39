`timescale 1ns / 1ps
// NUNOK logic: PWM decoder and address match of the wake-up receiver.
//
// Clocked at 8 MHz (125 ns) from the chip. A frame is a 4-bit preamble 1010 and an
// 8-bit address, MSB first, at 500 kb/s: one bit is 16 cycles, a mark (carrier on,
// CMP high) of about 5.3 cycles is a 0 and of about 10.7 cycles is a 1.
//
// - EN low resets everything (asynchronous assert, synchronous release): WAKE, DATA and
//   STROBE low, SETTLE high. SETTLE falls 40 cycles (5 us) after EN rises; until then the
//   decoder ignores CMP while the threshold network settles.
// - CMP passes a two-stage synchroniser.
// - The bit threshold is learned from the data itself: the first mark that is followed by
//   one at least 3 cycles shorter gives a 1 and a 0, and the threshold is their midpoint,
//   so a width distortion common to both cancels (design review R9). Until such a pair
//   arrives the older mark is dropped and the next pair is tried, so two 1s of an earlier
//   frame never teach a wrong threshold. Once learned, the threshold follows the decisions:
//   each decoded mark replaces the remembered width of its class (0 or 1), and the threshold is
//   the midpoint of the latest 0-mark and the latest 1-mark (a mark at the midpoint is a 1), so it follows the marks' widths as
//   they drift while the adaptive threshold THR settles, also through a run of 1s (an all-ones
//   address has no 1-then-0 pair after the preamble).
// - Marks of 2 to 16 cycles are valid; shorter ones are glitches and are ignored; a longer
//   one, a rising-edge period outside 12 to 20 cycles, or 24 cycles without a rising edge
//   clears the history and the learned threshold. The ceiling is a bit (16 cycles): a mark that
//   fills its bit still needs a low cycle before the next rise, so two marks run together are at
//   least 21 cycles and are still cleared.
// - When the last 12 decoded bits equal {1010, ADDR}, WAKE rises and stays until EN falls.
// - TEST high: CMPO shows CMP through gates (no register) once SETTLE has fallen, and each
//   decoded bit is presented on DATA with a one-cycle STROBE. ADDR and TEST are static straps.
module nunok_logic (
    input  logic       CLK,
    input  logic       EN,
    input  logic       CMP,
    input  logic       TEST,
    input  logic [7:0] ADDR,
    output logic       WAKE,
    output logic       DATA,
    output logic       STROBE,
    output logic       CMPO,
    output logic       SETTLE
);
  localparam int SETTLE_CYCLES = 40;
  localparam int MARK_MIN = 2;     // shorter marks are glitches
  localparam int MARK_MAX = 16;    // longer marks clear the history (a bit: two marks run together are longer)
  localparam int PERIOD_MIN = 12;  // rising-edge period window of a 16-cycle bit
  localparam int PERIOD_MAX = 20;
  localparam int GAP_MAX = 24;     // cycles without a rising edge that end a frame
  localparam int LEARN_GAP = 3;    // a 1-mark is at least this much longer than a 0-mark

  // Reset: asynchronous assert, synchronous release.
  logic rst_meta, rst_n;
  always_ff @(posedge CLK or negedge EN)
    if (!EN) {rst_n, rst_meta} <= 2'b00;
    else     {rst_n, rst_meta} <= {rst_meta, 1'b1};

  // SETTLE: high in reset and for SETTLE_CYCLES cycles after.
  logic [5:0] settle_cnt;
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      settle_cnt <= '0;
      SETTLE     <= 1'b1;
    end else if (SETTLE) begin
      settle_cnt <= settle_cnt + 6'd1;
      if (settle_cnt == 6'(SETTLE_CYCLES - 1)) SETTLE <= 1'b0;
    end

  // Two-stage synchroniser for the comparator output, and its previous value.
  logic cmp_meta, cmp_s, cmp_d;
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) {cmp_d, cmp_s, cmp_meta} <= 3'b000;
    else        {cmp_d, cmp_s, cmp_meta} <= {cmp_s, cmp_meta, CMP};

  wire listening = !SETTLE;
  wire rise = listening && cmp_s && !cmp_d;
  wire fall = listening && !cmp_s && cmp_d;

  // Mark width, cycles since the last valid rising edge, and the period at this rise.
  logic [4:0] width;       // saturates at 31
  logic [4:0] since_rise;  // cycles since the last rising edge, saturates at 31
  logic [4:0] since_valid; // cycles since the last valid mark's rising edge, saturates at 31
  logic [4:0] rise_period; // since_valid's rise-to-rise period, taken at each rise
  logic       have_edge;   // a valid mark has been seen since the last clear

  // Learning and history.
  logic       learned, have_prev, pend0;
  logic [4:0] prev_w;
  logic [4:0] last0_w, last1_w; // latest decoded 0-mark and 1-mark (up to MARK_MAX)
  logic [5:0] thr_sum;     // 1-mark + 0-mark width: a mark is a 1 when 2*width >= thr_sum
  logic [11:0] hist;
  logic [3:0] nbits;       // decoded bits held, saturates at 12

  // The closing mark, judged at its falling edge (width counts the cycles CMP was high).
  wire [4:0] w        = width;
  wire       glitch   = fall && (w < 5'(MARK_MIN));
  wire       too_long = fall && (w > 5'(MARK_MAX));
  wire       valid    = fall && !glitch && !too_long;
  wire       bad_period = valid && have_edge &&
                          ((rise_period < 5'(PERIOD_MIN)) || (rise_period > 5'(PERIOD_MAX)));
  wire       gap      = listening && !cmp_s && have_edge && (since_rise >= 5'(GAP_MAX));
  wire       clear    = too_long || gap;
  // A pair that teaches the threshold: the previous valid mark at least LEARN_GAP longer.
  wire       teach    = valid && !bad_period && have_prev && (prev_w >= w + 5'(LEARN_GAP));

  // A bit to push this cycle.
  logic push, push_bit;

  always_comb begin
    push = 1'b0;
    push_bit = 1'b0;
    if (pend0) begin
      push = 1'b1;
      push_bit = 1'b0;
    end else if (valid && !bad_period && learned) begin
      push = 1'b1;
      // a 1 when the mark is at least the midpoint: a tie goes to 1, since the 1-marks shrink toward
      // the 0-marks as THR climbs (an all-ones frame at ss_hot) while the 0-marks do not grow
      push_bit = ({w, 1'b0} >= thr_sum);
    end else if (teach) begin
      push = 1'b1;   // the older mark of the first teaching pair is a 1; its 0 follows next cycle
      push_bit = 1'b1;
    end
  end

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      width       <= '0;
      since_rise  <= '0;
      since_valid <= '0;
      rise_period <= '0;
      have_edge   <= 1'b0;
      learned     <= 1'b0;
      have_prev   <= 1'b0;
      pend0       <= 1'b0;
      prev_w      <= '0;
      last0_w     <= '0;
      last1_w     <= '0;
      thr_sum     <= '0;
      hist        <= '0;
      nbits       <= '0;
    end else begin
      // Width of the running mark.
      if (rise) width <= 5'd1;
      else if (cmp_s && width != 5'd31) width <= width + 5'd1;

      // Cycles since the last rising edge (the gap timer) and since the last valid one
      // (the period, taken at each rise).
      if (rise) since_rise <= '0;
      else if (since_rise != 5'd31) since_rise <= since_rise + 5'd1;
      if (since_valid != 5'd31) since_valid <= since_valid + 5'd1;
      if (rise) rise_period <= since_valid + 5'd1;

      pend0 <= 1'b0;
      if (push) begin
        hist  <= {hist[10:0], push_bit};
        if (nbits != 4'd12) nbits <= nbits + 4'd1;
      end

      if (clear) begin
        have_edge <= 1'b0;
        learned   <= 1'b0;
        have_prev <= 1'b0;
        nbits     <= '0;
      end else if (valid) begin
        // This mark's rise becomes the reference for the next period.
        since_valid <= w;
        have_edge  <= 1'b1;
        // Every valid mark becomes the previous one of the next pair.
        have_prev   <= 1'b1;
        prev_w      <= w;
        if (bad_period) begin
          // Out of step: start again from this mark.
          learned <= 1'b0;
          nbits   <= '0;
        end else if (teach) begin
          // A 1-mark and the shorter mark after it: (re)learn the threshold from the pair.
          thr_sum <= 6'(prev_w) + 6'(w);
          last1_w <= prev_w;
          last0_w <= w;
          if (!learned) begin
            learned <= 1'b1;
            pend0   <= 1'b1;
          end
        end else if (learned) begin
          // A decoded mark: it replaces the latest mark of its class, and the threshold moves to
          // the midpoint of the latest 0 and 1, so it follows drifting widths (second review, case 1).
          if (push_bit) begin
            last1_w <= w;
            thr_sum <= 6'(last0_w) + 6'(w);
          end else begin
            last0_w <= w;
            thr_sum <= 6'(last1_w) + 6'(w);
          end
        end
      end
    end

  // Address match and the outputs.
  wire match = (nbits == 4'd12) && (hist == {4'b1010, ADDR});

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      WAKE   <= 1'b0;
      DATA   <= 1'b0;
      STROBE <= 1'b0;
    end else begin
      if (match) WAKE <= 1'b1;
      STROBE <= TEST && push;
      if (TEST && push) DATA <= push_bit;
    end

  // Test pad: the comparator through gates, quiet while the receiver settles.
  assign CMPO = CMP && TEST && !SETTLE;

endmodule
