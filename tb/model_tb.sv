// The behavioural model's ENV step against input power, measured as benches/model/detector_law.sp
// measures the transistors: EN rises at 0.2 us, SETTLE falls 42 clock cycles later (the logic's
// timing), a 1333 ns mark starts at 16 us; the step is ENV's mean over the mark's last 100 ns
// (17.233-17.333 us) less its mean over 15.85-15.95 us. One such run (EN low, then high) at each power
// of POWERS, the list of scripts/model_char.py (fit powers and -30 dBm). Prints
// model_step_mv_m40 and so on. Run by scripts/model_char.py with +model_params=FILE.
`timescale 1ns / 1ps
module model_tb;
  logic en = 1'b0, settle = 1'b1, rf_on = 1'b0, cmp;
  logic signed [7:0] pin_dbm = -8'sd30;
  localparam int NP = 6;
  integer powers [NP];
  initial begin
    powers[0] = -40; powers[1] = -35; powers[2] = -25; powers[3] = -20; powers[4] = -10;
    powers[5] = -30;
  end

  nunok_afe_model u_model (.en(en), .settle(settle), .rf_on(rf_on), .pin_dbm(pin_dbm), .cmp(cmp));

  real t0, rest_sum, end_sum;
  integer rest_n, end_n, i;
  logic sampling_rest = 1'b0, sampling_end = 1'b0;

  // The model steps every 10 ns; sample ENV every 1 ns inside the windows.
  always #1 begin
    if (sampling_rest) begin rest_sum += u_model.env_v; rest_n++; end
    if (sampling_end)  begin end_sum  += u_model.env_v; end_n++;  end
  end

  initial begin
    #0;
    for (i = 0; i < NP; i++) begin
      pin_dbm = 8'(powers[i]);
      en = 1'b0; settle = 1'b1; rf_on = 1'b0;
      #2000;
      t0 = $realtime;
      rest_sum = 0; end_sum = 0; rest_n = 0; end_n = 0;
      #200 en = 1'b1;
      #(42 * 125) settle = 1'b0;
      #(15850 - 200 - 42 * 125) sampling_rest = 1'b1;
      #100 sampling_rest = 1'b0;
      #50 rf_on = 1'b1;
      #1233 sampling_end = 1'b1;
      #100 sampling_end = 1'b0; rf_on = 1'b0;
      #1000;
      $display("model_step_mv_%s%0d = %.4f", powers[i] < 0 ? "m" : "p", powers[i] < 0 ? -powers[i] : powers[i],
               1.0e3 * (end_sum / end_n - rest_sum / rest_n));
    end
    $finish;
  end
endmodule
