// Behavioural analog side of PLEAT for the logic testbench, with the ports that pleat_ctrl sees.
`timescale 1ns / 1ps

module pleat_analog_beh (
  input  logic       clk_ref,
  input  logic       bias_en,
  input  logic       cp_en,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  input  logic [6:0] band_en,
  input  logic       shaped,
  input  logic [2:0] trim,
  input  logic [2:0] pump,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       div_rst,
  input  logic       fc_gate,
  input  logic       fc_clr,
  input  logic       bp_sel,
  input  logic       bp_rst_n,
  output logic [8:0] fc_q,
  output logic       inwin,
  output logic       side,
  output logic       ref_ok,
  output logic       ack
);

  // SETTINGS (the testbench writes these)
  real    fmap [8][9];            // MHz at trim 100, vctrl 0.15 to 0.55 V in 50 mV steps
  real    shift;                  // whole map, 1.0 nominal
  real    slow;                   // ring speed factor applied after the first lock in one case
  real    trim_step;              // ratio between neighbouring trim codes
  integer seed;
  integer settle_base;            // cycles from close to the first in-window cycle, plus the pull-in
  integer relock_base;            // the same after a reference loss, the loop having held its vctrl
  integer ack_cycles;             // mux switch time
  integer miss_period;            // while settled: one out-of-window cycle every miss_period cycles (0: none)
  integer settle_fixed;           // when not negative: cycles from close to the first in-window cycle, fixed
  logic   ack_stuck;              // the mux ignores bp_sel and its ack stays high

  // STATE AND RECORDS
  real    vctrl, vc1, v_lock;
  integer settle_left;
  logic   closed, settled, reachable;
  logic   mux_pll, mux_busy;
  integer errors, counts, close_events, park_violations;
  real    last_edge, gate_start, f_gate;
  integer cycle;
  logic   gate_bad;

  localparam real V_MID = 0.35;
  localparam real V_LO  = 0.20;
  localparam real V_HI  = 0.50;
  localparam real F_REF = 250.0;  // MHz

  // HELPERS
  function automatic integer band_of(input logic [6:0] en);
    integer b;
    b = 0;
    for (int k = 0; k < 7; k++)
      b += en[k];
    return b;
  endfunction

  function automatic logic thermometer(input logic [6:0] en);
    logic ok;
    ok = 1'b1;
    for (int k = 1; k < 7; k++)
      if (en[k] && !en[k-1])
        ok = 1'b0;
    return ok;
  endfunction

  function automatic real curve(input integer b, input real v);
    real x;
    integer i;
    x = (v - 0.15) / 0.05;
    if (x < 0.0) x = 0.0;
    if (x > 8.0) x = 8.0;
    i = $rtoi(x);
    if (i > 7) i = 7;
    return fmap[b][i] + (fmap[b][i+1] - fmap[b][i]) * (x - i);
  endfunction

  // Fallback: the switched branches sit at vfix, so only the base varactor tunes, with a share of the node's
  // capacitance that falls as (f_band / f_band0)^2.
  function automatic real ring_mhz(input integer b, input integer code, input logic mode, input real v);
    real f, base, ratio;
    if (mode) begin
      f = curve(b, v);
    end else begin
      ratio = curve(b, V_MID) / curve(0, V_MID);
      base  = curve(0, v) - curve(0, V_MID);
      f = curve(b, V_MID) + base * ratio * ratio;
    end
    return f * (trim_step ** (code - 4)) * shift * slow;
  endfunction

  function automatic real f_now(input real v);
    if (!bias_en)
      return 0.0;
    return ring_mhz(band_of(band_en), trim, shaped, v);
  endfunction

  function automatic integer n_div();
    return 2 * p + s;
  endfunction

  // control voltage that puts the ring on N times the reference, by bisection (-1.0 if out of 0.15 to 0.55 V)
  function automatic real solve_lock();
    real lo, hi, mid, target;
    target = n_div() * F_REF;
    lo = 0.15;
    hi = 0.55;
    if (f_now(lo) > target || f_now(hi) < target)
      return -1.0;
    for (int k = 0; k < 40; k++) begin
      mid = 0.5 * (lo + hi);
      if (f_now(mid) < target) lo = mid; else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  function automatic real uniform();
    return ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  task automatic error(input string msg);
    errors++;
    $display("ANALOG ERROR at %0t ns: %s", $time, msg);
  endtask

  task automatic reset_model();
    shift           = 1.0;
    slow            = 1.0;
    trim_step       = 1.047;
    settle_base     = 40;
    relock_base     = 20;
    ack_cycles      = 3;
    miss_period     = 0;
    settle_fixed    = -1;
    ack_stuck       = 1'b0;
    vctrl           = V_MID;
    vc1             = V_MID;
    v_lock          = -1.0;
    settle_left     = 0;
    closed          = 1'b0;
    settled         = 1'b0;
    reachable       = 1'b0;
    errors          = 0;
    counts          = 0;
    close_events    = 0;
    park_violations = 0;
    cycle           = 0;
  endtask

  initial begin
    seed = 1;
    reset_model();
    fc_q     = '0;
    inwin    = 1'b0;
    side     = 1'b0;
    ref_ok   = 1'b0;
    ack      = 1'b1;
    mux_pll  = 1'b0;
    mux_busy = 1'b0;
    last_edge = 0.0;
    gate_bad = 1'b0;
  end

  // REFMON
  // ref_ok rises soon after an edge and falls 1.3 Tref after the last one
  always @(posedge clk_ref) begin
    last_edge = $realtime;
    ref_ok <= #0.3 1'b1;
    fork
      begin
        #5.2;
        if ($realtime - last_edge >= 5.19)
          ref_ok = 1'b0;
      end
    join_none
  end

  // BYPASS MUX
  always @(negedge bp_rst_n) begin
    mux_pll  = 1'b0;
    mux_busy = 1'b0;
    ack      = 1'b1;
  end

  always @(bp_sel) begin
    if (bp_rst_n && !ack_stuck) begin
      if (mux_busy)
        error("bp_sel moved while the mux was still switching");
      mux_busy = 1'b1;
      fork
        begin
          #0.5 ack = 1'b0;
          #(ack_cycles * 4.0);
          mux_pll  = bp_sel;
          mux_busy = 1'b0;
          ack      = 1'b1;
        end
      join_none
    end
  end

  // CODE CHANGES
  // band, trim, pump, mode, P/S and the preset may move only with the output parked on the reference
  logic [6:0] band_d;
  logic [2:0] trim_d, pump_d;
  logic       shaped_d, s_d, preset_en_d;
  logic [3:0] p_d;
  logic [1:0] preset_sel_d;

  // Judged a moment after the change, because a reset moves the codes and clears the mux in the same time step.
  always @(band_en or trim or pump or shaped or p or s or preset_sel or preset_en) begin
    #0.01;
    if (bp_rst_n && (mux_pll || mux_busy || bp_sel)) begin
      park_violations++;
      error($sformatf("codes moved with the output not parked (mux_pll %0d busy %0d bp_sel %0d): band_en %b->%b trim %0d->%0d pump %0d->%0d shaped %0d->%0d p %0d->%0d s %0d->%0d preset %0d/%0d->%0d/%0d",
                      mux_pll, mux_busy, bp_sel, band_d, band_en, trim_d, trim, pump_d, pump, shaped_d, shaped, p_d, p,
                      s_d, s, preset_en_d, preset_sel_d, preset_en, preset_sel));
    end
    if (!thermometer(band_en))
      error($sformatf("band_en %b is not a thermometer code", band_en));
    band_d = band_en;
    trim_d = trim;
    pump_d = pump;
    shaped_d = shaped;
    p_d = p;
    s_d = s;
    preset_sel_d = preset_sel;
    preset_en_d = preset_en;
    if (fc_gate)
      gate_bad = 1'b1;
  end

  always @(preset_en or cp_en) begin
    #0.01;
    if (preset_en && cp_en)
      error("preset and pump both on");
  end

  // FCOUNT
  // counts VCO/2 over the gate, from a random phase; q is garbage while the gate is open
  always @(posedge fc_clr) fc_q = '0;

  always @(posedge fc_gate) begin
    gate_start = $realtime;
    f_gate     = f_now(vctrl);
    gate_bad   = 1'b0;
    if (!div_rst)
      error("count with the divider running");
    if (!preset_en)
      error("count with the preset off");
    if (!bias_en)
      error("count with the bias off");
    fc_q = 9'($unsigned($random(seed)));
  end

  always @(negedge fc_gate) begin
    real n;
    n = f_gate / 2.0 * 1.0e-3 * ($realtime - gate_start) + uniform();
    #0.5 fc_q = 9'($rtoi(n) % 512);
    counts++;
    if (gate_bad)
      error("codes moved during a count");
  end

  // CONTROL VOLTAGE AND LOOP
  // Each reference cycle: the preset holds vcp, C1 follows through R1 (100 ns); closed, the loop pulls vctrl to
  // the lock point in settle_left cycles and lockwin then reads in-window.
  always @(posedge clk_ref) begin
    real vp;
    cycle++;
    vp = preset_sel == 2'b01 ? V_LO : preset_sel == 2'b10 ? V_HI : V_MID;
    if (preset_en) begin
      vctrl = vp;
      vc1   = vc1 + (vp - vc1) * 0.0392;
    end

    if (cp_en && !preset_en && !div_rst) begin
      if (!closed) begin
        closed = 1'b1;
        close_events++;
        vctrl = vc1;
        v_lock = solve_lock();
        reachable = v_lock > 0.0;
        settled = 1'b0;
        settle_left = settle_base + $rtoi((reachable ? (v_lock > vctrl ? v_lock - vctrl : vctrl - v_lock) : 0.0)
                                          / 0.1 * 50.0);
        if (settle_fixed >= 0)
          settle_left = settle_fixed;
      end else if (settled || settle_left > 0) begin
        // a change of ring speed while closed moves the lock point
        real v_new;
        v_new = solve_lock();
        if (v_new < 0.0) begin
          reachable = 1'b0;
          settled = 1'b0;
        end else if (v_new > v_lock + 0.002 || v_new < v_lock - 0.002) begin
          settle_left = relock_base + $rtoi((v_new > v_lock ? v_new - v_lock : v_lock - v_new) / 0.1 * 50.0);
          settled = 1'b0;
          v_lock = v_new;
        end
      end
      if (reachable && !settled) begin
        if (settle_left > 0)
          settle_left--;
        else begin
          settled = 1'b1;
          vctrl = v_lock;
          vc1 = v_lock;
        end
      end
    end else if (closed && !cp_en && !preset_en) begin
      // pump off during a reference loss: vctrl held, a relock needs relock_base cycles after the return
      settled = 1'b0;
      settle_left = relock_base;
    end

    if (preset_en) begin
      closed = 1'b0;
      settled = 1'b0;
    end

    inwin <= #1.0 settled && !(miss_period > 0 && cycle % miss_period == 0);
    side  <= #1.0 settled ? uniform() > 0.5 : (reachable ? v_lock > vctrl : 1'b1);
  end

endmodule
