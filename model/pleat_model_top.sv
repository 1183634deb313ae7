// The logic closed around the analog model, with the checks that need both sides.
`timescale 1ps/1fs

module pleat_model_top (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  output logic       clk_out,
  output logic       lock,
  output logic       ref_lost,
  output logic       fail
);

  logic [8:0] fc_q;
  logic       inwin, side, ref_ok, ack;
  logic       bias_en, cp_en, preset_en, shaped, div_rst, fc_gate, fc_clr, bp_sel, bp_rst_n, s;
  logic [1:0] preset_sel;
  logic [6:0] band_en;
  logic [2:0] trim, pump;
  logic [3:0] p;

  pleat_ctrl ctrl (.*);
  pleat_analog_model analog (.*);
  pleat_checks checks (.clk_ref, .clk_out, .lock, .cfg_we, .cfg_addr, .cfg_wdata,
                       .vctrl(analog.vctrl), .error_ps(analog.error_ps), .errors_seen(analog.errors_seen),
                       .window_ps(analog.window * 1e12));

endmodule

module pleat_checks (
  input logic       clk_ref,
  input logic       clk_out,
  input logic       lock,
  input logic       cfg_we,
  input logic [1:0] cfg_addr,
  input logic [7:0] cfg_wdata,
  input real        vctrl,
  input real        error_ps,
  input int         errors_seen,
  input real        window_ps
);

  localparam real FREF = 250e6;
  localparam int  LATENCY = 4;               // reference cycles from lockwin to the lock pin, synchronisers included
  localparam int  MUX_CYCLES = 8;            // reference cycles an ndiv write may take to move the output to ref
  localparam real PERIOD_TOLERANCE = 0.02;

  int failures = 0;

  // LOCK FLAG AGAINST THE PHASE ERROR
  logic [63:0] wide = '0;                    // 1: that PFD cycle was outside the window, newest in bit 0
  always @(errors_seen)
    wide = {wide[62:0], (error_ps >= window_ps || error_ps <= -window_ps)};

  always @(posedge lock)
    if (|wide[63 - LATENCY:LATENCY]) begin
      failures++;
      $display("ASSERT %0t ps: lock rose with out-of-window cycles among the last 64", $realtime);
    end

  always @(posedge clk_ref)
    if (lock && &wide[LATENCY + 7:LATENCY]) begin
      failures++;
      $display("ASSERT %0t ps: lock held through 8 out-of-window cycles (error %.1f ps)", $realtime, error_ps);
    end

  // CONTROL VOLTAGE WHILE LOCKED
  always @(posedge clk_ref)
    if (lock && (vctrl < 0.20 || vctrl > 0.50)) begin
      failures++;
      $display("ASSERT %0t ps: locked with vctrl %.3f V outside 0.20-0.50 V", $realtime, vctrl);
    end

  // OUTPUT NEVER FASTER THAN REQUESTED AFTER AN NDIV WRITE
  int  n_requested = 0;
  int  since_write = 0;
  logic watching = 0;
  real last_out = 0.0;
  always @(posedge clk_ref) begin
    if (cfg_we && cfg_addr == 2'd1 && cfg_wdata >= 8'd10 && cfg_wdata <= 8'd16) begin
      n_requested = cfg_wdata;
      since_write = 0;
      watching = 1;
    end else if (watching) begin
      since_write++;
      if (lock && since_write > MUX_CYCLES) watching = 0;
    end
  end

  always @(posedge clk_out) begin
    if (watching && since_write > MUX_CYCLES
        && ($realtime - last_out) * 1e-12 < (1.0 - PERIOD_TOLERANCE) / (n_requested * FREF)) begin
      failures++;
      $display("ASSERT %0t ps: clk_out period %.1f ps, faster than the requested %0d x 250 MHz", $realtime,
               $realtime - last_out, n_requested);
    end
    last_out = $realtime;
  end

endmodule
