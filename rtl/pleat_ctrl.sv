// PLEAT control logic: start-up sequencer, band search, lock detection and reference-loss hold, on clk_ref alone.
`timescale 1ns / 1ps

module pleat_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  input  logic [8:0] fc_q,
  input  logic       inwin,
  input  logic       side,
  input  logic       ref_ok,
  input  logic       ack,
  output logic       bias_en,
  output logic       cp_en,
  output logic       preset_en,
  output logic [1:0] preset_sel,
  output logic [6:0] band_en,
  output logic       shaped,
  output logic [2:0] trim,
  output logic [2:0] pump,
  output logic [3:0] p,
  output logic       s,
  output logic       div_rst,
  output logic       fc_gate,
  output logic       fc_clr,
  output logic       bp_sel,
  output logic       bp_rst_n,
  output logic       lock,
  output logic       ref_lost,
  output logic       fail
);

  // TIMING (reference cycles)
  localparam int BIAS_CYCLES   = 64;
  localparam int CHARGE_CYCLES = 76;      // three R1*C1 time constants at vmid before close
  localparam int LOCK_COUNT    = 64;
  localparam int CLOSE_TIMEOUT = 512;
  localparam int LOSS_WINDOW   = 16;
  localparam int LOSS_COUNT    = 4;
  localparam int SETTLE        = 8;
  localparam int GATE          = 32;
  localparam int READ          = 4;
  localparam int ACK_WAIT      = 16;      // for ack to fall after a switch

  localparam logic [8:0] TRIM_TARGET = 9'd198;   // band 4 at vmid, 3.099 GHz

  localparam logic [1:0] VMID = 2'b00;
  localparam logic [1:0] VLO  = 2'b01;
  localparam logic [1:0] VHI  = 2'b10;

  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,
    S_BIAS   = 4'd1,
    S_PARK   = 4'd2,
    S_TRIM   = 4'd3,
    S_BAND   = 4'd4,
    S_ACCEPT = 4'd5,
    S_CHARGE = 4'd6,
    S_CLOSE  = 4'd7,
    S_LOCK   = 4'd8,
    S_HOLD   = 4'd9,
    S_WAIT   = 4'd10,
    S_FAIL   = 4'd11
  } state_t;

  state_t state;

  // REGISTERS
  logic       enable, shaped_req, bypass, pump_ovr, band_ovr, trim_ovr, restart;
  logic [2:0] pump_val, band_val, trim_val;
  logic [4:0] ndiv;
  logic       lock_q, fail_q, mux_fault;
  logic       inwin_s, side_s, ack_s;
  logic [8:0] count_s;
  logic [2:0] band_q;

  pleat_regs regs (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .cfg_we    (cfg_we),
    .cfg_addr  (cfg_addr),
    .cfg_wdata (cfg_wdata),
    .cfg_rdata (cfg_rdata),
    .enable    (enable),
    .shaped    (shaped_req),
    .bypass    (bypass),
    .pump_ovr  (pump_ovr),
    .pump_val  (pump_val),
    .band_ovr  (band_ovr),
    .band_val  (band_val),
    .trim_ovr  (trim_ovr),
    .trim_val  (trim_val),
    .ndiv      (ndiv),
    .restart   (restart),
    .band_used (band_q),
    .trim_used (trim),
    .pump_used (pump),
    .lock      (lock),
    .fail      (fail_q),
    .ref_lost  (ref_lost),
    .state     (state),
    .side      (side_s),
    .inwin     (inwin_s),
    .fault     (mux_fault)
  );

  // SYNCHRONISERS
  pleat_sync #(.WIDTH(12)) sync_in (
    .clk   (clk_ref),
    .rst_n (rst_n),
    .d     ({fc_q, inwin, side, ack}),
    .q     ({count_s, inwin_s, side_s, ack_s})
  );

  // A low ref_ok clears the chain at once, so ref_lost, lock and cp_en drop without a clock edge, and it reads
  // lost until two reference edges after the return.
  logic [1:0] ref_seen;
  wire        ref_clr_n = rst_n & ref_ok;

  always_ff @(posedge clk_ref or negedge ref_clr_n) begin
    if (!ref_clr_n)
      ref_seen <= 2'b00;
    else
      ref_seen <= {ref_seen[0], 1'b1};
  end

  wire lost = !ref_seen[1];

  // COUNT ENGINE
  // settle 8, gate 32, read 4: fcount cleared in the first half of the settle, its count read after two
  // synchroniser stages behind the gate's fall
  logic       count_start, counting, count_done;
  logic [5:0] count_time;
  logic [8:0] count_val;
  logic       fc_gate_q, fc_clr_q;

  localparam int COUNT_LAST = SETTLE + GATE + READ - 1;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      counting   <= 1'b0;
      count_time <= '0;
      count_done <= 1'b0;
      count_val  <= '0;
      fc_gate_q  <= 1'b0;
      fc_clr_q   <= 1'b0;
    end else begin
      count_done <= 1'b0;
      if (lost || !(state == S_TRIM || state == S_BAND || state == S_ACCEPT)) begin
        counting  <= 1'b0;
        fc_gate_q <= 1'b0;
        fc_clr_q  <= 1'b0;
      end else if (count_start) begin
        counting   <= 1'b1;
        count_time <= '0;
        fc_clr_q   <= 1'b1;
        fc_gate_q  <= 1'b0;
      end else if (counting) begin
        count_time <= count_time + 6'd1;
        if (count_time == 6'(SETTLE / 2 - 1))
          fc_clr_q <= 1'b0;
        if (count_time == 6'(SETTLE - 1))
          fc_gate_q <= 1'b1;
        if (count_time == 6'(SETTLE + GATE - 1))
          fc_gate_q <= 1'b0;
        if (count_time == 6'(COUNT_LAST)) begin
          counting   <= 1'b0;
          count_done <= 1'b1;
          count_val  <= count_s;
        end
      end
    end
  end

  assign fc_gate = fc_gate_q;
  assign fc_clr  = fc_clr_q;

  // OUTPUT MUX TRACKING
  // bp_sel moves only once the previous switch has been acknowledged. The mux holds ack low for at least one and a
  // half reference periods on every switch, so an ack that never falls within ACK_WAIT cycles belongs to a mux that
  // did not switch: the mux is then held in reset, which puts the output on the reference, and the error bit is
  // set until enable is cleared.
  logic sel_want, sel_q, mux_done, switched, ack_low_seen, bp_rst_q;
  logic [4:0] ack_wait;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      sel_q        <= 1'b0;
      mux_done     <= 1'b0;
      switched     <= 1'b0;
      ack_low_seen <= 1'b0;
      mux_fault    <= 1'b0;
      ack_wait     <= '0;
    end else if (!bp_rst_q) begin
      sel_q        <= 1'b0;
      mux_done     <= 1'b0;
      switched     <= 1'b0;
      ack_low_seen <= 1'b0;
      mux_fault    <= 1'b0;
      ack_wait     <= '0;
    end else if (mux_fault) begin
      sel_q    <= 1'b0;
      mux_done <= 1'b1;
    end else if (mux_done && sel_q != sel_want) begin
      sel_q        <= sel_want;
      mux_done     <= 1'b0;
      switched     <= 1'b1;
      ack_low_seen <= 1'b0;
      ack_wait     <= '0;
    end else if (!mux_done && !lost) begin
      if (ack_wait != 5'(ACK_WAIT))
        ack_wait <= ack_wait + 5'd1;
      if (!ack_s)
        ack_low_seen <= 1'b1;

      // out of reset no switch is pending, so ack high is enough
      if (ack_s && (ack_low_seen || !switched))
        mux_done <= 1'b1;
      else if (ack_s && ack_wait == 5'(ACK_WAIT))
        mux_fault <= 1'b1;
    end
  end

  wire parked = !sel_q && mux_done && !sel_want;

  assign bp_sel   = sel_q;
  assign bp_rst_n = bp_rst_q && !mux_fault;

  // SEQUENCER
  logic [9:0] timer;
  logic [6:0] run;                 // consecutive in-window cycles
  logic [LOSS_WINDOW-1:0] history; // out-of-window cycles while locked
  logic [4:0] outs;
  logic       locked_once, retried;
  logic [2:0] step, acc, bit_mask;
  logic       step_dir_up, step_dir_dn;
  logic [1:0] dest;                // 0 table, 1 low count, 2 high count
  logic       waiting;
  logic [8:0] table_q [8];
  logic [7:0] valid;
  logic [8:0] count_lo, count_hi;
  logic [3:0] p_q;
  logic       s_q, shaped_q, bias_q, cp_q, preset_q, div_rst_q;
  logic [1:0] preset_sel_q;
  logic [2:0] trim_q, pump_q;

  wire [8:0] target     = {p_q, s_q, 4'b0000};   // N * 16 counts
  wire [2:0] trial      = acc | bit_mask;
  wire [2:0] acc_next   = acc + 3'd1;
  wire [8:0] diff_acc   = table_q[acc] > target ? table_q[acc] - target : target - table_q[acc];
  wire [8:0] diff_next  = table_q[acc_next] > target ? table_q[acc_next] - target : target - table_q[acc_next];
  wire [8:0] tdiff_acc  = table_q[acc] > TRIM_TARGET ? table_q[acc] - TRIM_TARGET : TRIM_TARGET - table_q[acc];
  wire [8:0] tdiff_next = table_q[acc_next] > TRIM_TARGET ? table_q[acc_next] - TRIM_TARGET
                                                          : TRIM_TARGET - table_q[acc_next];
  wire [6:0] out_sum    = 7'(outs) + {6'd0, !inwin_s} - {6'd0, history[LOSS_WINDOW-1]};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_IDLE;
      timer        <= '0;
      run          <= '0;
      history      <= '0;
      outs         <= '0;
      locked_once  <= 1'b0;
      retried      <= 1'b0;
      step         <= '0;
      acc          <= '0;
      bit_mask     <= 3'b100;
      step_dir_up  <= 1'b0;
      step_dir_dn  <= 1'b0;
      dest         <= '0;
      waiting      <= 1'b0;
      valid        <= '0;
      count_lo     <= '0;
      count_hi     <= '0;
      count_start  <= 1'b0;
      sel_want     <= 1'b0;
      lock_q       <= 1'b0;
      fail_q       <= 1'b0;
      bp_rst_q     <= 1'b0;
      p_q          <= 4'd8;
      s_q          <= 1'b0;
      shaped_q     <= 1'b1;
      bias_q       <= 1'b0;
      cp_q         <= 1'b0;
      preset_q     <= 1'b1;
      preset_sel_q <= VMID;
      div_rst_q    <= 1'b1;
      band_q       <= 3'd4;
      trim_q       <= 3'd4;
      pump_q       <= 3'd6;
      for (int i = 0; i < 8; i++)
        table_q[i] <= '0;
    end else begin
      count_start <= 1'b0;

      // finished counts
      if (count_done && waiting && !lost) begin
        waiting <= 1'b0;
        case (dest)
          2'd0: begin
            table_q[band_or_trim_index()] <= count_val;
            valid[band_or_trim_index()]   <= 1'b1;
          end
          2'd1:    count_lo <= count_val;
          default: count_hi <= count_val;
        endcase
      end

      if (!enable) begin
        state        <= S_IDLE;
        bias_q       <= 1'b0;
        cp_q         <= 1'b0;
        preset_q     <= 1'b1;
        preset_sel_q <= VMID;
        div_rst_q    <= 1'b1;
        bp_rst_q     <= 1'b0;
        sel_want     <= 1'b0;
        lock_q       <= 1'b0;
        fail_q       <= 1'b0;
        locked_once  <= 1'b0;
        retried      <= 1'b0;
        waiting      <= 1'b0;
      end else if (restart && state != S_IDLE && state != S_BIAS) begin
        go_park();
        retried     <= 1'b0;
        fail_q      <= 1'b0;
      end else begin
        case (state)

          S_IDLE: begin
            state    <= S_BIAS;
            timer    <= '0;
            bias_q   <= 1'b1;
            bp_rst_q <= 1'b1;
          end

          S_BIAS: begin
            if (lost)
              timer <= '0;
            else if (timer == 10'(BIAS_CYCLES - 1))
              go_park();
            else
              timer <= timer + 10'd1;
          end

          S_PARK: begin
            if (lost) begin
              state <= S_WAIT;
            end else if (parked) begin
              // codes move only here, with the output on the reference
              shaped_q     <= shaped_req;
              p_q          <= ndiv[4:1];
              s_q          <= ndiv[0];
              pump_q       <= pump_ovr ? pump_val : 3'(ndiv - 5'd10);
              cp_q         <= 1'b0;
              preset_q     <= 1'b1;
              preset_sel_q <= VMID;
              div_rst_q    <= 1'b1;
              band_q       <= 3'd4;
              state        <= S_TRIM;
              valid        <= '0;
              acc          <= '0;
              bit_mask     <= 3'b100;
              step         <= '0;
              waiting      <= 1'b0;
              if (trim_ovr)
                trim_q <= trim_val;
            end
          end

          // trim: band 4 at vmid, binary over 3 bits, then the nearer of the last two by count
          S_TRIM: begin
            if (lost) begin
              state <= S_WAIT;
            end else if (trim_ovr) begin
              trim_q <= trim_val;
              start_band();
            end else if (step == 3'd0) begin
              if (valid[trial]) begin
                if (table_q[trial] <= TRIM_TARGET)
                  acc <= trial;
                if (bit_mask == 3'b001)
                  step <= 3'd1;
                bit_mask <= bit_mask >> 1;
              end else if (!waiting) begin
                trim_q <= trial;
                measure(2'd0, VMID);
              end
            end else begin
              if (acc == 3'd7) begin
                trim_q <= acc;
                start_band();
              end else if (!valid[acc]) begin
                if (!waiting) begin
                  trim_q <= acc;
                  measure(2'd0, VMID);
                end
              end else if (!valid[acc_next]) begin
                if (!waiting) begin
                  trim_q <= acc_next;
                  measure(2'd0, VMID);
                end
              end else begin
                trim_q <= tdiff_next < tdiff_acc ? acc_next : acc;
                start_band();
              end
            end
          end

          // band: binary at vmid, then the nearer of the two bracketing bands by count
          S_BAND: begin
            if (lost) begin
              state <= S_WAIT;
            end else if (band_ovr) begin
              band_q <= band_val;
              start_charge();
            end else if (step == 3'd0) begin
              if (valid[trial]) begin
                if (table_q[trial] >= target)
                  acc <= trial;
                if (bit_mask == 3'b001)
                  step <= 3'd1;
                bit_mask <= bit_mask >> 1;
              end else if (!waiting) begin
                band_q <= trial;
                measure(2'd0, VMID);
              end
            end else begin
              if (acc == 3'd7) begin
                band_q <= acc;
                start_accept();
              end else if (!valid[acc]) begin
                if (!waiting) begin
                  band_q <= acc;
                  measure(2'd0, VMID);
                end
              end else if (!valid[acc_next]) begin
                if (!waiting) begin
                  band_q <= acc_next;
                  measure(2'd0, VMID);
                end
              end else begin
                band_q <= diff_next < diff_acc ? acc_next : acc;
                start_accept();
              end
            end
          end

          // accept: the counts at 0.20 and 0.50 V must bracket the target, else one band is stepped; a step
          // past either end band, or back against the last step, ends in FAIL
          S_ACCEPT: begin
            if (lost) begin
              state <= S_WAIT;
            end else if (step == 3'd0) begin
              if (!waiting) begin
                measure(2'd1, VLO);
                step <= 3'd1;
              end
            end else if (step == 3'd1) begin
              if (!waiting) begin
                measure(2'd2, VHI);
                step <= 3'd2;
              end
            end else if (!waiting) begin
              if (count_lo <= target && target <= count_hi) begin
                start_charge();
              end else if (count_lo > target) begin
                if (band_q == 3'd7 || step_dir_dn) begin
                  go_fail();
                end else begin
                  band_q      <= band_q + 3'd1;
                  step_dir_up <= 1'b1;
                  step        <= 3'd0;
                end
              end else begin
                if (band_q == 3'd0 || step_dir_up) begin
                  go_fail();
                end else begin
                  band_q      <= band_q - 3'd1;
                  step_dir_dn <= 1'b1;
                  step        <= 3'd0;
                end
              end
            end
          end

          S_CHARGE: begin
            if (lost) begin
              state <= S_WAIT;
            end else if (timer == 10'(CHARGE_CYCLES - 1)) begin
              // close: preset released, pump on, divider out of reset on this reference edge
              state     <= S_CLOSE;
              preset_q  <= 1'b0;
              cp_q      <= 1'b1;
              div_rst_q <= 1'b0;
              timer     <= '0;
              run       <= '0;
            end else begin
              timer <= timer + 10'd1;
            end
          end

          S_CLOSE: begin
            if (lost) begin
              if (locked_once)
                state <= S_HOLD;
              else
                state <= S_WAIT;
              cp_q      <= 1'b0;
              div_rst_q <= 1'b1;
            end else if (inwin_s && run == 7'(LOCK_COUNT - 1)) begin
              state       <= S_LOCK;
              lock_q      <= 1'b1;
              locked_once <= 1'b1;
              retried     <= 1'b0;
              sel_want    <= !bypass;
              history     <= '0;
              outs        <= '0;
            end else if (timer == 10'(CLOSE_TIMEOUT - 1)) begin
              if (retried) begin
                go_fail();
              end else begin
                retried <= 1'b1;
                go_park();
              end
            end else begin
              timer <= timer + 10'd1;
              run   <= inwin_s ? run + 7'd1 : 7'd0;
            end
          end

          // locked: 4 out-of-window cycles in any 16 clear lock and restart the 64-count
          S_LOCK: begin
            sel_want <= !bypass;
            if (lost) begin
              state     <= S_HOLD;
              lock_q    <= 1'b0;
              cp_q      <= 1'b0;
              div_rst_q <= 1'b1;
            end else if (out_sum >= 7'(LOSS_COUNT)) begin
              state  <= S_CLOSE;
              lock_q <= 1'b0;
              timer  <= '0;
              run    <= '0;
            end else begin
              history <= {history[LOSS_WINDOW-2:0], !inwin_s};
              outs    <= out_sum[4:0];
            end
          end

          // reference gone after a lock: codes kept, pump off, divider held. Both are released on the same edge
          // when it returns, so the pump never runs against a held divider.
          S_HOLD: begin
            lock_q <= 1'b0;
            if (!lost) begin
              state     <= S_CLOSE;
              cp_q      <= 1'b1;
              div_rst_q <= 1'b0;
              timer     <= '0;
              run       <= '0;
            end
          end

          // reference gone before the first lock: the search starts again at trim
          S_WAIT: begin
            waiting <= 1'b0;
            if (!lost)
              go_park();
          end

          default: begin   // S_FAIL
            fail_q <= 1'b1;
          end
        endcase

        if (bypass)
          sel_want <= 1'b0;
      end
    end
  end

  function automatic logic [2:0] band_or_trim_index();
    return state == S_TRIM ? trim_q : band_q;
  endfunction

  task automatic measure(input logic [1:0] to, input logic [1:0] level);
    dest         <= to;
    preset_sel_q <= level;
    waiting      <= 1'b1;
    count_start  <= 1'b1;
  endtask

  task automatic go_park();
    state       <= S_PARK;
    sel_want    <= 1'b0;
    lock_q      <= 1'b0;
    locked_once <= 1'b0;
    waiting     <= 1'b0;
    timer       <= '0;
  endtask

  task automatic go_fail();
    state        <= S_FAIL;
    fail_q       <= 1'b1;
    lock_q       <= 1'b0;
    sel_want     <= 1'b0;
    cp_q         <= 1'b0;
    preset_q     <= 1'b1;
    preset_sel_q <= VMID;
    div_rst_q    <= 1'b1;
  endtask

  task automatic start_band();
    state    <= S_BAND;
    valid    <= '0;
    acc      <= '0;
    bit_mask <= 3'b100;
    step     <= '0;
  endtask

  task automatic start_accept();
    state       <= S_ACCEPT;
    step        <= '0;
    step_dir_up <= 1'b0;
    step_dir_dn <= 1'b0;
  endtask

  task automatic start_charge();
    state        <= S_CHARGE;
    preset_sel_q <= VMID;
    timer        <= '0;
  endtask

  // OUTPUTS
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      band_en <= 7'b0001111;
    end else begin
      for (int k = 0; k < 7; k++)
        band_en[k] <= band_q > 3'(k);
    end
  end

  assign bias_en    = bias_q;
  assign cp_en      = cp_q && !lost;
  assign preset_en  = preset_q;
  assign preset_sel = preset_sel_q;
  assign shaped     = shaped_q;
  assign trim       = trim_q;
  assign pump       = pump_q;
  assign p          = p_q;
  assign s          = s_q;
  assign div_rst    = div_rst_q || lost;
  assign lock       = lock_q && !lost;
  assign ref_lost   = lost;
  assign fail       = fail_q;

endmodule
