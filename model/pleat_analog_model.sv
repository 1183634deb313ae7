// Real-number model of the PLEAT analog side, fitted at one corner, on exactly the logic's analog ports.
`timescale 1ps/1fs

module pleat_analog_model (
  input  logic       clk_ref,
  output logic       clk_out,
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

  // TABLE GRID (model/fit.py writes the same)
  localparam int    POINTS = 41;
  localparam real   GRID_V0 = 0.10;
  localparam real   GRID_STEP = 0.0125;
  localparam real   TREF = 4000.0;           // ps
  localparam real   DT = 5.0;                // ps, filter step
  localparam int    EXTRA_POINTS = 64;       // model/fit.py holds the same

  // FITTED PARAMETERS
  int  grid_points;
  real r1, c1, c2, r3, c3, r_preset;
  real trim_fit, trim_step, t_reset, window;
  real div_latency;                          // VCO edge to fb edge, s
  real v_mid, v_lo, v_hi;
  real cport [0:15];                         // mode * 8 + band, F
  real vco_hz [0:16*POINTS-1];               // (mode * 8 + band) * POINTS + k
  real cp_up [0:8*POINTS-1];                 // pump * POINTS + k, A
  real cp_dn [0:8*POINTS-1];
  int  extra_points = 0;
  real cp_skew [0:EXTRA_POINTS-1];           // t_fb - t_ref, s, rising
  real cp_extra [0:EXTRA_POINTS-1];          // extra charge over the mean of the two sides' currents, s
  int  lock_band [10:16];
  real lock_v [10:16];
  real lock_f3db [10:16];

  logic loaded = 0;
  initial begin
    `include "pleat_model_params.svh"
    if (grid_points != POINTS) $fatal(1, "parameter file: grid of %0d points, the model has %0d", grid_points, POINTS);
    if (extra_points > EXTRA_POINTS) $fatal(1, "parameter file: %0d extra-charge points, the model holds %0d",
                                            extra_points, EXTRA_POINTS);
    #1 loaded = 1;
  end

  // STATE
  real v_c1, vcp, vctrl;                     // filter node voltages, V
  real q_pump;                               // pump charge not yet given to the filter, C
  real t_pump;                               // time up to which q_pump is counted, ps
  real error_ps;                             // last phase error at the PFD, ref leads positive
  int  errors_seen;                          // PFD resolutions so far
  logic ck, fb, pout, up, dn;
  logic en_pll, en_ref;
  real last_ref;

  function automatic real lookup(input real v, input int base, input int which);
    real x;
    int  k;
    x = (v - GRID_V0) / GRID_STEP;
    if (x < 0.0) x = 0.0;
    if (x > POINTS - 1.001) x = POINTS - 1.001;
    k = $rtoi(x);
    x = x - k;
    case (which)
      0: lookup = vco_hz[base + k] * (1.0 - x) + vco_hz[base + k + 1] * x;
      1: lookup = cp_up[base + k] * (1.0 - x) + cp_up[base + k + 1] * x;
      default: lookup = cp_dn[base + k] * (1.0 - x) + cp_dn[base + k + 1] * x;
    endcase
  endfunction

  function automatic int band_of(input logic [6:0] en);
    band_of = 0;
    for (int k = 0; k < 7; k++) if (en[k]) band_of = k + 1;
  endfunction

  function automatic real vco_freq(input real v);
    int slot;
    slot = (shaped ? 8 : 0) + band_of(band_en);
    vco_freq = lookup(v, slot * POINTS, 0) * (1.0 + trim_step * ($itor(trim) - trim_fit));
  endfunction

  // PUMP: charge counted between events, each side's current times the time it is on, and at the end of each
  // reset the extra charge that the pump gives at that skew
  task automatic count_pump();
    real dt, i_net;
    dt = $realtime - t_pump;
    i_net = 0.0;
    if (cp_en && up) i_net += lookup(vcp, pump * POINTS, 1);
    if (cp_en && dn) i_net -= lookup(vcp, pump * POINTS, 2);
    q_pump += i_net * dt * 1e-12;
    t_pump = $realtime;
  endtask

  function automatic real extra_charge(input real e);
    real x, i_mean;
    int  k;
    x = 0.0;
    if (extra_points > 0) begin
      if (e <= cp_skew[0]) x = cp_extra[0];
      else if (e >= cp_skew[extra_points - 1]) x = cp_extra[extra_points - 1];
      else begin
        k = 0;
        while (cp_skew[k + 1] < e) k++;
        x = cp_extra[k] + (cp_extra[k + 1] - cp_extra[k]) * (e - cp_skew[k]) / (cp_skew[k + 1] - cp_skew[k]);
      end
    end
    i_mean = (lookup(vcp, pump * POINTS, 1) + lookup(vcp, pump * POINTS, 2)) / 2.0;
    extra_charge = x * i_mean;
  endfunction

  // FILTER: R1-C1 and C2 on vcp, R3 on to C3 and the port on vctrl, the preset through its driver
  function automatic real preset_level();
    case (preset_sel)
      2'b01:   preset_level = v_lo;
      2'b10:   preset_level = v_hi;
      default: preset_level = v_mid;
    endcase
  endfunction

  task automatic derivatives(input real x1, input real x2, input real x3, input real i_in,
                             output real d1, output real d2, output real d3);
    real i_r1, i_r3, i_pre, c3t;
    c3t = c3 + cport[(shaped ? 8 : 0) + band_of(band_en)];
    i_r1 = (x2 - x1) / r1;
    i_r3 = (x2 - x3) / r3;
    i_pre = preset_en ? (preset_level() - x2) / r_preset : 0.0;
    d1 = i_r1 / c1;
    d2 = (i_in + i_pre - i_r1 - i_r3) / c2;
    d3 = i_r3 / c3t;
  endtask

  initial begin
    v_c1 = 0.35; vcp = 0.35; vctrl = 0.35;
    q_pump = 0.0; t_pump = 0.0; error_ps = 0.0; errors_seen = 0;
    ck = 0; fb <= 1'b0; pout = 0; up = 0; dn = 0;
    en_pll = 0; en_ref = 0; last_ref = -1e9;
    inwin = 0; side = 0; ref_ok = 0; fc_q = '0;
  end

  // Heun step of the three node equations; the pump's charge enters as its mean current over the step
  always begin : filter
    real i_in, a1, a2, a3, b1, b2, b3, h;
    #(DT);
    count_pump();
    h = DT * 1e-12;
    i_in = q_pump / h;
    q_pump = 0.0;
    derivatives(v_c1, vcp, vctrl, i_in, a1, a2, a3);
    derivatives(v_c1 + h * a1, vcp + h * a2, vctrl + h * a3, i_in, b1, b2, b3);
    v_c1 += h * (a1 + b1) / 2;
    vcp += h * (a2 + b2) / 2;
    vctrl += h * (a3 + b3) / 2;
    if (ref_ok && $realtime - last_ref > 1.3 * TREF) begin
      ref_ok = 0;
      count_pump();
      up = 0;
      dn = 0;
    end
  end

  // VCO: each half period from the frequency at its start; stopped without bias
  always begin : vco
    if (!(loaded && bias_en === 1'b1)) begin
      ck = 0;
      wait (loaded && bias_en === 1'b1);
    end
    #(0.5e12 / vco_freq(vctrl));
    ck = ~ck;
  end

  // START PHASE: a bench may hold the divider's first release after reset back by start_delay (ps), to sweep the
  // phase error at the first loop close
  real  start_delay = 0.0;
  logic first_release = 1;
  logic div_hold = 1;
  always @(div_rst)
    if (div_rst) div_hold = 1;
    else begin
      div_hold <= #(first_release ? start_delay : 0.0) 1'b0;
      first_release = 0;
    end

  // DIVIDER: N = 2P + S VCO cycles a fb period, P and S loaded at the terminal count, fb div_latency after the VCO
  // edge. The prescaler output pout is VCO/2 while the divider is held in reset, else a pulse at the end of each
  // prescaler cycle (S of 3, the rest of 2)
  int count, n_div, s_div, pres_count, pres_len, swallowed;
  logic fb_count = 0;                        // fb at the counter, before the latency
  always @(fb_count) fb <= #(div_latency * 1e12) fb_count;
  always @(posedge ck or posedge div_hold) begin
    if (div_hold) begin
      count = 0; fb_count = 0; n_div = 2 * p + s; s_div = s;
      swallowed = 0; pres_count = 0; pres_len = s ? 3 : 2;
      pout = ~pout;
    end else begin
      count++;
      pres_count++;
      pout = 0;
      if (pres_count == pres_len) begin
        pres_count = 0;
        pout = 1;
        swallowed++;
        pres_len = (swallowed < s_div) ? 3 : 2;
      end
      if (count == n_div) begin
        count = 0; fb_count = 1; n_div = 2 * p + s; s_div = s;
        swallowed = 0; pres_count = 0; pres_len = s_div ? 3 : 2;
      end else if (count == n_div / 2) begin
        fb_count = 0;
      end
    end
  end

  // FREQUENCY COUNTER: prescaler rising edges while the gate is open
  always @(posedge pout or posedge fc_clr)
    if (fc_clr) fc_q <= '0;
    else if (fc_gate) fc_q <= fc_q + 9'd1;

  // REFERENCE MONITOR, and the PFD's tri-state up side (the PFD is held reset while ref_ok is low)
  real t_up, t_dn;
  always @(posedge clk_ref) begin
    last_ref = $realtime;
    ref_ok = 1;
    if (!up) begin
      count_pump();
      up = 1;
      t_up = $realtime;
    end
  end

  // PFD down side; the LOCK WINDOW is latched at the end of reset

  always @(posedge fb) if (ref_ok && !dn) begin
    count_pump();
    dn = 1;
    t_dn = $realtime;
  end

  always begin : pfd_reset
    wait (up && dn);
    error_ps = t_dn - t_up;
    errors_seen++;
    #(t_reset * 1e12);
    count_pump();
    if (cp_en) q_pump += extra_charge(error_ps * 1e-12);
    up = 0;
    dn = 0;
    inwin = (error_ps < window * 1e12) && (error_ps > -window * 1e12);
    side = error_ps > 0.0;
  end

  // BYPASS MUX: the active side stops low after two of its own falling edges, then the other starts after two of
  // its own, so ack stays low across at least one reference edge, as the logic requires
  logic want_pll;
  assign want_pll = bp_sel && bp_rst_n;
  always begin : mux
    wait (want_pll != en_pll || (!en_pll && !en_ref));
    if (en_pll) begin
      repeat (2) @(negedge ck);
      en_pll = 0;
    end else if (en_ref) begin
      repeat (2) @(negedge clk_ref);
      en_ref = 0;
    end
    if (want_pll) begin
      repeat (2) @(negedge ck);
      en_pll = 1;
    end else begin
      repeat (2) @(negedge clk_ref);
      en_ref = 1;
    end
  end
  always @(negedge bp_rst_n) en_pll = 0;

  assign clk_out = (en_pll & ck) | (en_ref & clk_ref);
  assign ack = bp_sel ? en_pll : en_ref;

  // ASSERTION: no code change while the output is on the PLL
  int failures = 0;
  always @(band_en or trim or pump or p or s or shaped or preset_en or preset_sel)
    if (en_pll && $realtime > 0) begin
      failures++;
      $display("ASSERT %0t ps: codes changed while the output is on the PLL", $realtime);
    end

endmodule
