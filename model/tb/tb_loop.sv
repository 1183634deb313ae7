// Loop model from loop close: a start phase error, then an optional reference phase step and its -3 dB frequency.
`timescale 1ps/1fs

module tb_loop;

  localparam real TREF = 4000.0;             // ps
  localparam real F3DB_TOLERANCE = 0.10;

  int  n = 16;
  int  cycles = 400;
  int  step_cycle = 200;
  real start_ps = 0.0;
  real step_ps = 0.0;

  logic clk_ref = 0;
  logic bias_en = 1, cp_en = 0, preset_en = 0, shaped = 1, div_rst = 1;
  logic fc_gate = 0, fc_clr = 1, bp_sel = 0, bp_rst_n = 1;
  logic [1:0] preset_sel = 2'b00;
  logic [6:0] band_en = '0;
  logic [2:0] trim = 3'd0, pump = 3'd0;
  logic [3:0] p = 4'd8;
  logic       s = 0;
  logic [8:0] fc_q;
  logic inwin, side, ref_ok, ack, clk_out;

  pleat_analog_model dut (.*);

  // REFERENCE: edge k at k TREF + phase; a change of phase made while clk_ref is high moves the next edge
  int  ref_index = 1;
  real ref_phase = 0.0;
  always begin
    #(ref_index * TREF + ref_phase - $realtime);
    clk_ref = 1;
    #(TREF / 2);
    clk_ref = 0;
    ref_index++;
  end

  // RECORD: the phase error of every PFD resolution after loop close
  real errors [0:4095];
  int  count = 0;
  int  closed = 0;
  int  failures = 0;
  always @(dut.errors_seen)
    if (closed && count < 4096) begin
      errors[count] = dut.error_ps;
      count++;
    end

  function automatic real gain(input real f_hz, input int first, input int last);
    real re, im, y, y_prev, w;
    re = 0.0; im = 0.0; y_prev = 0.0;
    w = 2.0 * 3.14159265358979 * f_hz * TREF * 1e-12;
    for (int k = first; k <= last; k++) begin
      y = (errors[k] - errors[first - 1] + step_ps) / step_ps;
      re += (y - y_prev) * $cos(w * (k - first));
      im -= (y - y_prev) * $sin(w * (k - first));
      y_prev = y;
    end
    gain = $sqrt(re * re + im * im);
  endfunction

  initial begin
    int consecutive, done_cycle, band, first, last;
    real t_fb, target, f_lo, f_hi, f_mid, f3db, expected;
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("step_cycle=%d", step_cycle));
    void'($value$plusargs("start_ps=%f", start_ps));
    void'($value$plusargs("step_ps=%f", step_ps));
    #2;

    // CODES AND STATE AT LOOP CLOSE
    band = dut.lock_band[n];
    band_en = 7'((1 << band) - 1);
    trim = 3'($rtoi(dut.trim_fit));
    pump = 3'(n - 10);
    p = 4'(n / 2);
    s = n % 2;
    dut.v_c1 = dut.lock_v[n];
    dut.vcp = dut.lock_v[n];
    dut.vctrl = dut.lock_v[n];

    // DIVIDER RELEASED, REFERENCE ALIGNED so that its edges lead the fb edges by start_ps, then loop close
    @(posedge clk_ref);
    #(TREF / 4);
    div_rst = 0;
    @(posedge dut.fb);
    t_fb = $realtime;
    @(posedge clk_ref);
    #1;
    target = t_fb - start_ps;
    ref_phase = target - TREF * $floor((target - ref_phase) / TREF + 0.5);
    @(dut.errors_seen);
    @(dut.errors_seen);
    #(TREF / 4);
    cp_en = 1;
    closed = 1;

    // PHASE STEP: the reference's edges move later by step_ps
    if (step_ps != 0.0) begin
      wait (count == step_cycle);
      @(posedge clk_ref);
      #1;
      ref_phase += step_ps;
    end
    wait (count >= cycles);

    consecutive = 0;
    done_cycle = -1;
    for (int k = 0; k < count; k++) begin
      $display("cycle %0d error_ps %.3f", k + 1, errors[k]);
      consecutive = (errors[k] < dut.window * 1e12 && errors[k] > -dut.window * 1e12) ? consecutive + 1 : 0;
      if (consecutive == 64 && done_cycle < 0) done_cycle = k + 1;
    end
    $display("lock_count_cycle = %0d", done_cycle);

    if (step_ps != 0.0) begin
      first = step_cycle + 1;
      last = count - 1;
      f_lo = 0.2e6;
      f_hi = 0.2e6;
      while (f_hi < 120e6 && gain(f_hi, first, last) >= 0.70710678) f_hi += 0.5e6;
      f_lo = f_hi - 0.5e6;
      for (int k = 0; k < 40; k++) begin
        f_mid = (f_lo + f_hi) / 2;
        if (gain(f_mid, first, last) >= 0.70710678) f_lo = f_mid; else f_hi = f_mid;
      end
      f3db = (f_lo + f_hi) / 2;
      expected = dut.lock_f3db[n];
      $display("step_f3db_mhz = %.4f", f3db / 1e6);
      $display("loop_f3db_mhz = %.4f", expected / 1e6);
      if (f3db > expected * (1 + F3DB_TOLERANCE) || f3db < expected * (1 - F3DB_TOLERANCE)) begin
        failures++;
        $display("ASSERT -3 dB frequency %.3f MHz against the loop equations' %.3f MHz", f3db / 1e6, expected / 1e6);
      end
    end
    $display("failures = %0d", failures + dut.failures);
    $finish;
  end

endmodule
