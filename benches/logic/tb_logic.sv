// Self-checking testbench of pleat_ctrl around the behavioural analog side.
`timescale 1ns / 1ps

module tb_logic;

  // DUT AND ANALOG SIDE
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       ref_run = 1'b1;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd0;
  logic [7:0] cfg_wdata = 8'd0;
  wire  [7:0] cfg_rdata;
  wire  [8:0] fc_q;
  wire        inwin, side, ref_ok, ack;
  wire        bias_en, cp_en, preset_en, shaped, s, div_rst, fc_gate, fc_clr, bp_sel, bp_rst_n;
  wire        lock, ref_lost, fail;
  wire  [1:0] preset_sel;
  wire  [6:0] band_en;
  wire  [2:0] trim, pump;
  wire  [3:0] p;

  pleat_ctrl dut (.*);

  pleat_analog_beh analog (
    .clk_ref, .bias_en, .cp_en, .preset_en, .preset_sel, .band_en, .shaped, .trim, .pump, .p, .s, .div_rst,
    .fc_gate, .fc_clr, .bp_sel, .bp_rst_n, .fc_q, .inwin, .side, .ref_ok, .ack
  );

  wire [39:0] outs = {cfg_rdata, bias_en, cp_en, preset_en, preset_sel, band_en, shaped, trim, pump, p, s, div_rst,
                      fc_gate, fc_clr, bp_sel, bp_rst_n, lock, ref_lost, fail};

  always #2.0 clk_ref = ref_run ? !clk_ref : 1'b0;

  // STATES (pleat_ctrl's encoding)
  localparam int S_IDLE = 0, S_BIAS = 1, S_PARK = 2, S_TRIM = 3, S_BAND = 4, S_ACCEPT = 5, S_CHARGE = 6,
                 S_CLOSE = 7, S_LOCK = 8, S_HOLD = 9, S_WAIT = 10, S_FAIL = 11;

  // BOOKKEEPING
  integer failures = 0, checks = 0, case_failures = 0, cases = 0, cycle = 0;
  integer map_failures = 0;                   // checks that judge the band map, not the logic
  integer trim_entries = 0, close_cycle = 0, trim_entry_cycle = 0, max_cycles_case = 0;
  string  case_name, group;
  real    base_map [8][9];
  logic   xcheck = 1'b0;
  integer xviolations = 0;
  logic [3:0] state_d = 4'd0;
  logic   lock_d = 1'b0;
  integer ref_trim [17], ref_band [17];
  integer fb_trim, fb_band, fb_fail;
  integer pump_held = 0;
  realtime t_pump_on = 0, t_div_on = 0;

  always @(posedge clk_ref) begin
    cycle++;
    if (dut.state == S_TRIM && state_d != S_TRIM) begin
      trim_entries++;
      trim_entry_cycle = cycle;
    end
    if (dut.state == S_CLOSE && state_d != S_CLOSE && state_d != S_LOCK && state_d != S_HOLD)
      close_cycle = cycle;
    state_d = dut.state;
  end

  task automatic check(input logic ok, input string msg);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      case_failures++;
      $display("CHECK FAIL [%s] %s (cycle %0d, t %0t ns)", case_name, msg, cycle, $time);
    end
  endtask

  // A lock point outside the window, or a target that the map cannot reach at the trim in use, is the VCO's miss:
  // the logic did what its rules say, so these are counted apart as well as in the total.
  task automatic check_map(input logic ok, input string msg);
    if (ok !== 1'b1)
      map_failures++;
    check(ok, {"band map: ", msg});
  endtask

  // the accept points bracket the target in no band at the trim and mode in use
  function automatic logic out_of_reach(input integer n);
    real target;
    target = n * 250.0;
    return analog.ring_mhz(7, trim, shaped, 0.20) > target || analog.ring_mhz(0, trim, shaped, 0.50) < target;
  endfunction

  // lock rises only on a loop that has settled; lock and fail never together
  always @(posedge lock) begin
    #0.01;
    check(analog.settled === 1'b1, "lock rose while the loop had not settled");
  end

  always @(lock or fail) begin
    #0.01;
    if (lock === 1'b1 && fail === 1'b1)
      check(1'b0, "lock and fail both high");
  end

  // lock and pump follow ref_ok at once
  always @(negedge ref_ok) begin
    #0.05;
    if (rst_n) begin
      check(lock === 1'b0, "lock high with ref_ok low");
      check(cp_en === 1'b0, "pump on with ref_ok low");
      check(ref_lost === 1'b1, "ref_lost low with ref_ok low");
    end
  end

  // the pump never runs while the divider is held, in any case; on and off together
  always @(cp_en or div_rst) begin
    #0.01;
    if (cp_en === 1'b1 && div_rst === 1'b1) begin
      pump_held++;
      if (pump_held <= 3)
        $display("INFO [%s] pump on while the divider is held (cycle %0d, t %0t ns)", case_name, cycle, $time);
    end
  end

  always @(posedge cp_en) t_pump_on = $realtime;
  always @(negedge div_rst) t_div_on = $realtime;

  // no unknown output from reset on
  always @(outs or posedge clk_ref) begin
    #0.01;
    if (xcheck && $isunknown(outs)) begin
      xviolations++;
      if (xviolations <= 5)
        check(1'b0, $sformatf("unknown output %b", outs));
    end
  end

  // HELPERS
  task automatic cycles(input integer n);
    repeat (n) @(posedge clk_ref);
  endtask

  task automatic wr(input logic [1:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    cfg_we = 1'b1;
    cfg_addr = addr;
    cfg_wdata = data;
    @(negedge clk_ref);
    cfg_we = 1'b0;
  endtask

  task automatic rd(input logic [1:0] addr, output logic [7:0] data);
    @(negedge clk_ref);
    cfg_addr = addr;
    #0.1 data = cfg_rdata;
  endtask

  task automatic load_map(input string path);
    integer fd, b, n, rows;
    string line;
    real f [9];
    rows = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("CHECK FAIL [setup] cannot open band map %s", path);
      $display("TB DONE cases=0 checks=1 failures=1 map_failures=0");
      $finish;
    end
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0 && line.substr(0, 0) != "#") begin
        n = $sscanf(line, "%d,%f,%f,%f,%f,%f,%f,%f,%f,%f", b, f[0], f[1], f[2], f[3], f[4], f[5], f[6], f[7], f[8]);
        if (n == 10 && b == rows) begin
          for (int i = 0; i < 9; i++)
            base_map[b][i] = f[i];
          rows++;
        end else begin
          rows = -100;
        end
      end
    end
    $fclose(fd);
    if (rows != 8) begin
      $display("CHECK FAIL [setup] band map %s: 8 rows of a band and 9 frequencies expected, in band order", path);
      $display("TB DONE cases=0 checks=1 failures=1 map_failures=0");
      $finish;
    end
  endtask

  task automatic set_map(input integer kind);
    // 0 nominal; 1 bands 5 to 7 squeezed to 90 MHz steps below band 4, so band 7 starts above 2.5 GHz;
    // 2 the plan's straight bands (1.05 GHz/V, 215 MHz apart, band 0 from 3.810 GHz at 0.15 V)
    for (int b = 0; b < 8; b++)
      for (int i = 0; i < 9; i++)
        if (kind == 2)
          analog.fmap[b][i] = 3810.0 - 215.0 * b + 52.5 * i;
        else if (kind == 1 && b > 4)
          analog.fmap[b][i] = base_map[4][i] - 90.0 * (b - 4);
        else
          analog.fmap[b][i] = base_map[b][i];
  endtask

  task automatic begin_case(input string name, input integer n, input integer map_kind);
    case_name = name;
    case_failures = 0;
    pump_held = 0;
    cases++;
    ref_run = 1'b1;
    rst_n = 1'b0;
    cfg_we = 1'b0;
    analog.reset_model();
    set_map(map_kind);
    cycles(3);
    @(negedge clk_ref);
    rst_n = 1'b1;
    trim_entries = 0;
    close_cycle = 0;
    if (n != 16)
      wr(2'd1, 8'(n));
  endtask

  task automatic end_case();
    check(pump_held == 0, $sformatf("pump on while the divider is held, %0d times", pump_held));
    check(analog.errors == 0, $sformatf("%0d errors in the analog side's checks", analog.errors));
    if (analog.errors > 1) begin
      failures += analog.errors - 1;
      case_failures += analog.errors - 1;
    end
    $display("CASE %s %s (cycle %0d, trims %0d, counts %0d)", case_failures ? "FAIL" : "PASS", case_name, cycle,
             trim_entries, analog.counts);
  endtask

  // run until lock or fail; returns the cycles taken (-1 on time-out)
  task automatic run_to_end(input integer limit, output integer taken);
    integer start;
    start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      @(posedge clk_ref);
      if (lock === 1'b1 || fail === 1'b1) begin
        taken = cycle - start;
        break;
      end
    end
  endtask

  task automatic wait_state(input integer st, input integer limit, output logic seen);
    integer start;
    start = cycle;
    seen = 1'b0;
    while (cycle - start < limit && !seen) begin
      @(posedge clk_ref);
      if (dut.state == st)
        seen = 1'b1;
    end
  endtask

  // the checks of a good lock at N
  task automatic check_lock(input integer n, input integer taken, input logic pump_free);
    check(taken >= 0, $sformatf("no lock or fail within the limit (state %0d)", dut.state));
    if (lock !== 1'b1 && fail === 1'b1 && out_of_reach(n))
      check_map(1'b0, $sformatf("ended in FAIL, N = %0d out of reach at trim %0d", n, trim));
    else
      check(lock === 1'b1, $sformatf("ended without lock (fail %b, state %0d)", fail, dut.state));
    if (lock === 1'b1) begin
      check_map(analog.v_lock >= 0.23 && analog.v_lock <= 0.47,
            $sformatf("lock voltage %.3f V outside 0.23-0.47 V (band %0d trim %0d)", analog.v_lock,
                      analog.band_of(band_en), trim));
      check(2 * p + s == n && p >= 5 && p <= 8, $sformatf("divider P %0d S %0d for N %0d", p, s, n));
      if (pump_free)
        check(pump == n - 10, $sformatf("pump %0d for N %0d", pump, n));
      check(cp_en && !preset_en && !div_rst && bias_en, "loop not closed at lock");
      cycles(12);
      check(bp_sel === 1'b1 && analog.mux_pll === 1'b1, "output not on the PLL after lock");
    end
  endtask

  // CASES
  task automatic cold(input integer n, input integer map_kind, input real shift, input integer trim_hold,
                      input logic fallback, input string name);
    integer taken;
    begin_case(name, n, map_kind);
    analog.shift = shift;
    if (trim_hold >= 0)
      wr(2'd2, 8'h40 | 8'(trim_hold << 3));
    if (fallback)
      wr(2'd0, 8'h01);
    run_to_end(3000, taken);
    if (!fallback) begin
      check_lock(n, taken, 1'b1);
      check(trim_entries == 1, $sformatf("%0d searches, one expected", trim_entries));
      if (trim_hold < 0 && map_kind == 0 && shift == 1.0) begin
        check(taken <= 1250, $sformatf("cold start took %0d cycles (5 us is 1250)", taken));
        ref_trim[n] = trim;
        ref_band[n] = analog.band_of(band_en);
      end
    end else begin
      fb_trim = trim;
      fb_band = analog.band_of(band_en);
      fb_fail = fail;
    end
    $display("INFO [%s] %s after %0d cycles: trim %0d band %0d vlock %.3f", name, lock ? "lock" : fail ? "FAIL" : "none",
             taken, trim, analog.band_of(band_en), analog.v_lock);
    end_case();
  endtask

  task automatic out_of_band(input integer n, input logic expect_fail, input integer map_kind, input real shift,
                             input integer trim_hold, input string name);
    integer taken;
    logic [7:0] st;
    begin_case(name, n, map_kind);
    analog.shift = shift;
    if (trim_hold >= 0)
      wr(2'd2, 8'h40 | 8'(trim_hold << 3));
    run_to_end(3000, taken);
    if (expect_fail) begin
      check(fail === 1'b1 && lock === 1'b0, $sformatf("target outside every band did not end in FAIL (state %0d)",
                                                      dut.state));
      cycles(20);
      rd(2'd3, st);
      check(st[1] === 1'b1 && st[0] === 1'b0, $sformatf("status %b does not flag the failure", st));
      check(bp_sel === 1'b0 && cp_en === 1'b0 && preset_en === 1'b1, "FAIL left the loop closed or on the PLL");
      cycles(2000);
      check(fail === 1'b1 && trim_entries == 1, "FAIL did not hold");
    end else begin
      check_lock(n, taken, 1'b1);
    end
    end_case();
  endtask

  // ring 25 % slower once locked: loss of lock, then a new search from trim
  task automatic slow_ring(input integer n, input logic expect_lock);
    integer taken, t_lock;
    begin_case($sformatf("slow25 N=%0d", n), n, 0);
    run_to_end(3000, taken);
    check_lock(n, taken, 1'b1);
    analog.slow = 0.75;
    run_until_lock_low(100);
    check(lock === 1'b0, "lock did not clear on the slowed ring");
    run_to_end(5000, taken);
    if (expect_lock) begin
      check_lock(n, taken, 1'b1);
      check(trim_entries == 2, $sformatf("%0d searches, two expected", trim_entries));
      check(trim == ref_trim[0] && analog.band_of(band_en) == ref_band[0],
            $sformatf("codes trim %0d band %0d, a cold start on the slowed ring gives %0d %0d", trim,
                      analog.band_of(band_en), ref_trim[0], ref_band[0]));
    end else begin
      check(fail === 1'b1, "no FAIL where the slowed ring cannot reach N");
    end
    end_case();
  endtask

  task automatic run_until_lock_low(input integer limit);
    integer start;
    start = cycle;
    while (cycle - start < limit && lock === 1'b1)
      @(posedge clk_ref);
  endtask

  // stop the reference for gap_ns, starting at the next falling edge
  task automatic ref_gap(input real gap_ns);
    @(negedge clk_ref);
    ref_run = 1'b0;
    #(7.0);
    check(lock === 1'b0 && ref_lost === 1'b1 && cp_en === 1'b0, "lock, ref_lost or pump did not follow ref_ok");
    #(gap_ns - 7.0);
    ref_run = 1'b1;
  endtask

  task automatic ref_loss(input integer st, input string name);
    integer taken, n, trims_before, t_return;
    realtime t_back;
    logic seen;
    n = st == S_FAIL ? 10 : 13;
    begin_case(name, n, st == S_FAIL ? 1 : 0);
    trims_before = 0;
    if (st == S_IDLE) begin
      wr(2'd0, 8'h02);
      wait_state(S_IDLE, 100, seen);
    end else if (st == S_PARK) begin
      // a slow mux keeps the sequencer parked after a restart from lock
      run_to_end(3000, taken);
      analog.ack_cycles = 50;
      wr(2'd0, 8'h0B);
      wait_state(S_PARK, 100, seen);
      cycles(5);
    end else begin
      wait_state(st == S_HOLD ? S_LOCK : st == S_WAIT ? S_TRIM : st, 3000, seen);
    end
    check(seen, $sformatf("state %0d never reached", st));
    if (st == S_TRIM || st == S_BAND || st == S_ACCEPT) begin
      // stop in the middle of a gate, so that the count wraps
      while (!fc_gate) @(posedge clk_ref);
      cycles(10);
    end
    trims_before = trim_entries;
    if (st == S_LOCK || st == S_HOLD)
      cycles(50);
    ref_gap(2000.0);
    analog.ack_cycles = 3;
    if (st == S_HOLD || st == S_WAIT) begin
      // back for two edges, seen as lost, then gone again
      cycles(2);
      check(dut.state == st, $sformatf("state %0d, not %0d, during the first edges back", dut.state, st));
      ref_gap(500.0);
    end
    if (st == S_LOCK || st == S_HOLD) begin
      check(bp_sel === 1'b1 && analog.mux_pll === 1'b1, "output left the PLL during the loss");
      t_return = cycle;
      t_back = $realtime;
    end
    if (st == S_IDLE)
      wr(2'd0, 8'h03);
    run_to_end(4000, taken);
    if (st == S_FAIL) begin
      check(fail === 1'b1, "FAIL lost with the reference");
    end else begin
      check_lock(n, taken, 1'b1);
      check(trim == ref_trim[n] && analog.band_of(band_en) == ref_band[n],
            $sformatf("codes trim %0d band %0d, the uninterrupted run gives %0d %0d", trim, analog.band_of(band_en),
                      ref_trim[n], ref_band[n]));
      if (st == S_LOCK || st == S_HOLD) begin
        check(t_pump_on == t_div_on && t_pump_on > t_back,
              $sformatf("relock: pump on at %0t ns, divider released at %0t ns", t_pump_on, t_div_on));
        check(trim_entries == trims_before, "a search ran after a loss in lock");
        check(taken <= 375, $sformatf("relock took %0d cycles after the return (1.5 us is 375)", taken));
      end else if (st != S_IDLE && st != S_BIAS) begin
        check(trim_entries == trims_before + 1, $sformatf("%0d searches after the loss, one expected",
                                                          trim_entries - trims_before));
      end
    end
    end_case();
  endtask

  // writes while locked: the output parks on the reference before any code moves (checked by the analog side)
  task automatic write_locked(input string name, input integer n, input logic [1:0] addr, input logic [7:0] data,
                              input integer expect_trims, input integer n_after);
    integer taken, trims_before;
    begin_case(name, n, 0);
    run_to_end(3000, taken);
    check_lock(n, taken, 1'b1);
    cycles(100);
    trims_before = trim_entries;
    wr(addr, data);
    if (expect_trims > 0) begin
      run_until_lock_low(50);
      run_to_end(4000, taken);
      check_lock(n_after, taken, addr != 2'd3);
    end else begin
      cycles(300);
      check(lock === 1'b1, "lost lock on a write that needs no restart");
    end
    check(trim_entries - trims_before == expect_trims, $sformatf("%0d searches, %0d expected",
                                                                 trim_entries - trims_before, expect_trims));
    if (expect_trims > 0 && addr == 2'd1)
      check(trim == ref_trim[n_after] && analog.band_of(band_en) == ref_band[n_after],
            $sformatf("codes trim %0d band %0d after the write, a cold start gives %0d %0d", trim,
                      analog.band_of(band_en), ref_trim[n_after], ref_band[n_after]));
    end_case();
  endtask

  task automatic mode_write(input integer n);
    integer taken;
    begin_case($sformatf("mode write N=%0d", n), n, 0);
    run_to_end(3000, taken);
    check_lock(n, taken, 1'b1);
    cycles(50);
    wr(2'd0, 8'h01);
    run_until_lock_low(50);
    run_to_end(4000, taken);
    check(shaped === 1'b0, "mode did not change");
    check(trim == fb_trim && analog.band_of(band_en) == fb_band && fail == fb_fail,
          $sformatf("fallback after the write: trim %0d band %0d fail %0d; a cold start gives %0d %0d %0d", trim,
                    analog.band_of(band_en), fail, fb_trim, fb_band, fb_fail));
    end_case();
  endtask

  // pump writes while locked: a change of the pump code in use restarts, and the code moves only in PARK (checked
  // by the analog side); the value and the enable are written in BIAS, before the first search
  task automatic pump_write(input string name, input logic [2:0] value_before, input logic override_before,
                            input logic [1:0] addr, input logic [7:0] data, input integer expect_trims,
                            input logic [2:0] pump_after);
    integer taken, trims_before;
    logic [7:0] v;
    begin_case(name, 13, 0);
    wr(2'd3, 8'(value_before));
    if (override_before)
      wr(2'd0, 8'h13);
    run_to_end(3000, taken);
    check_lock(13, taken, !override_before);
    if (override_before)
      check(pump == value_before, $sformatf("pump %0d at the first lock, override %0d", pump, value_before));
    cycles(100);
    trims_before = trim_entries;
    wr(addr, data);
    if (expect_trims > 0) begin
      run_until_lock_low(50);
      run_to_end(4000, taken);
      check_lock(13, taken, 1'b0);
    end else begin
      cycles(300);
      check(lock === 1'b1 && bp_sel === 1'b1, "lost lock on a pump write that changes no code in use");
    end
    check(pump == pump_after, $sformatf("pump %0d after the write, %0d expected", pump, pump_after));
    rd(2'd1, v);
    check(v[7:5] == pump_after, $sformatf("pump reads %0d", v[7:5]));
    check(trim_entries - trims_before == expect_trims, $sformatf("%0d searches, %0d expected",
                                                                 trim_entries - trims_before, expect_trims));
    end_case();
  endtask

  // a mux whose ack never falls: error bit set, mux held in reset with the output on the reference
  task automatic stuck_ack(input logic at_lock);
    integer taken, trims_before;
    logic [7:0] st;
    begin_case(at_lock ? "stuck ack: switch to the PLL at lock" : "stuck ack: switch to the reference on a restart",
               13, 0);
    analog.ack_stuck = at_lock;
    run_to_end(3000, taken);
    if (at_lock) begin
      check(lock === 1'b1, $sformatf("no lock (fail %b, state %0d)", fail, dut.state));
    end else begin
      check_lock(13, taken, 1'b1);
      analog.ack_stuck = 1'b1;
      trims_before = trim_entries;
      wr(2'd0, 8'h0B);
      run_until_lock_low(50);
      run_to_end(4000, taken);
      check(lock === 1'b1 && trim_entries == trims_before + 1,
            $sformatf("no relock after the restart (lock %b, %0d searches)", lock, trim_entries - trims_before));
    end
    cycles(30);
    rd(2'd3, st);
    check(st[3] === 1'b1, "stuck ack: error bit not set");
    check(bp_rst_n === 1'b0 && bp_sel === 1'b0 && analog.mux_pll === 1'b0,
          $sformatf("stuck ack: output not held on the reference (bp_rst_n %b bp_sel %b mux_pll %b)", bp_rst_n, bp_sel,
                    analog.mux_pll));
    wr(2'd3, 8'h80);
    cycles(100);
    rd(2'd3, st);
    check(st[3] === 1'b1 && bp_rst_n === 1'b0 && analog.mux_pll === 1'b0 && lock === 1'b1,
          "stuck ack: the error or the hold on the reference did not last");

    // enable cleared, mux repaired: a cold start onto the PLL
    analog.ack_stuck = 1'b0;
    wr(2'd0, 8'h02);
    cycles(5);
    wr(2'd0, 8'h03);
    trims_before = trim_entries;
    run_to_end(3000, taken);
    check_lock(13, taken, 1'b1);
    wr(2'd3, 8'h80);
    rd(2'd3, st);
    check(st[3] === 1'b0, "error bit not cleared once the mux switched");
    end_case();
  endtask

  // lock that completes close to the 512-cycle timer
  task automatic late_lock(input integer first_in, input logic expect_lock);
    integer taken, t_close;
    begin_case($sformatf("late lock, first in-window cycle %0d after close", first_in), 13, 0);
    analog.settle_fixed = first_in;
    run_to_end(4000, taken);
    if (expect_lock) begin
      check_lock(13, taken, 1'b1);
      check(trim_entries == 1, $sformatf("%0d searches before a lock inside the timer", trim_entries));
    end else begin
      check(fail === 1'b1, "no FAIL after two searches without lock");
      check(trim_entries == 2, $sformatf("%0d searches, two expected", trim_entries));
    end
    end_case();
  endtask

  task automatic late_timer();
    integer t_close;
    logic seen;
    begin_case("late lock, re-search at 512 cycles", 13, 0);
    analog.settle_fixed = 470;
    wait_state(S_CLOSE, 3000, seen);
    t_close = cycle;
    wait_state(S_PARK, 1000, seen);
    check(seen && cycle - t_close >= 511 && cycle - t_close <= 514,
          $sformatf("re-search %0d cycles after close, 512 expected", cycle - t_close));
    end_case();
  endtask

  // 3 out-of-window cycles in 16 keep lock, 4 clear it; the relock needs no search
  task automatic loss_of_lock();
    integer taken, trims_before;
    begin_case("loss of lock", 13, 0);
    run_to_end(3000, taken);
    check_lock(13, taken, 1'b1);
    trims_before = trim_entries;
    analog.miss_period = 6;
    cycles(400);
    check(lock === 1'b1 && dut.state == S_LOCK, "lock cleared by 3 out-of-window cycles in 16");
    analog.miss_period = 4;
    cycles(20);
    check(lock === 1'b0 && dut.state == S_CLOSE, "lock held through 4 out-of-window cycles in 16");
    analog.miss_period = 0;
    run_to_end(1000, taken);
    check_lock(13, taken, 1'b1);
    check(taken <= 80, $sformatf("relock after the misses took %0d cycles", taken));
    check(trim_entries == trims_before, "a search ran after a loss of lock inside the timer");
    end_case();
  endtask

  task automatic bad_writes();
    integer taken;
    logic [7:0] v, st, ctrl;
    logic [7:0] bad_ndiv [5] = '{8'd9, 8'd17, 8'd0, 8'd255, 8'd26};
    begin_case("bad register writes", 13, 0);
    run_to_end(3000, taken);
    check_lock(13, taken, 1'b1);
    for (int i = 0; i < 5; i++) begin
      wr(2'd3, 8'h80);
      wr(2'd1, bad_ndiv[i]);
      rd(2'd1, v);
      rd(2'd3, st);
      check(v[4:0] == 5'd13 && st[3] === 1'b1, $sformatf("ndiv %0d: reads %0d, error %b", bad_ndiv[i], v[4:0], st[3]));
    end
    rd(2'd0, ctrl);
    wr(2'd0, 8'hA3);
    rd(2'd0, v);
    rd(2'd3, st);
    check(v[4:0] == ctrl[4:0] && st[3] === 1'b1, "ctrl write with reserved bits was taken");
    wr(2'd3, 8'h80);
    wr(2'd3, 8'h0D);
    rd(2'd3, st);
    check(st[3] === 1'b1 && pump == 3, "status write with reserved bits was taken");
    wr(2'd3, 8'h80);
    rd(2'd3, st);
    check(st[3] === 1'b0, "error bit not cleared");
    check(lock === 1'b1 && trim_entries == 1 && dut.state == S_LOCK, "a refused write disturbed the lock");
    rd(2'd2, v);
    check(v[2:0] == analog.band_of(band_en) && v[5:3] == trim && v[7:6] == 2'b00, $sformatf("codes read %b", v));
    rd(2'd1, v);
    check(v[7:5] == pump, $sformatf("pump read %0d", v[7:5]));
    end_case();
  endtask

  task automatic reset_test();
    integer taken;
    logic [7:0] v;
    begin_case("reset: no unknown output", 13, 0);
    run_to_end(3000, taken);
    check_lock(13, taken, 1'b1);
    @(negedge clk_ref);
    rst_n = 1'b0;
    #1.0;
    check(lock === 1'b0 && bias_en === 1'b0 && bp_sel === 1'b0 && cp_en === 1'b0 && fail === 1'b0
          && bp_rst_n === 1'b0 && preset_en === 1'b1, $sformatf("outputs in reset %b", outs));
    cycles(3);
    @(negedge clk_ref);
    rst_n = 1'b1;
    cycles(1);
    rd(2'd1, v);
    check(v[4:0] == 5'd16, $sformatf("ndiv reads %0d after reset, 16 expected", v[4:0]));
    run_to_end(3000, taken);
    check_lock(16, taken, 1'b1);
    check(xviolations == 0, $sformatf("%0d unknown outputs seen", xviolations));
    end_case();
  endtask

  // RUN
  // +group=all, one name, or names joined by commas
  function automatic logic want(input string g);
    integer n;
    n = g.len();
    if (group == "all")
      return 1'b1;
    for (int i = 0; i + n <= group.len(); i++)
      if (group.substr(i, i + n - 1) == g && (i == 0 || group[i-1] == ",")
          && (i + n == group.len() || group[i+n] == ","))
        return 1'b1;
    return 1'b0;
  endfunction

  initial begin
    string map_path;
    integer timeout_cycles;
    if (!$value$plusargs("group=%s", group))
      group = "all";
    if (!$value$plusargs("map=%s", map_path))
      map_path = "tests/cases/logic_band_map.csv";
    if (!$value$plusargs("seed=%d", analog.seed))
      analog.seed = 1;
    load_map(map_path);

    // reset from time 0, with outputs watched for X and Z
    #1.0 xcheck = 1'b1;

    if (want("reset")) reset_test();

    // cold start at every N; also the reference runs for later cases
    for (int n = 10; n <= 16; n++)
      cold(n, 0, 1.0, -1, 1'b0, $sformatf("cold N=%0d", n));

    if (want("residue"))
      for (int n = 10; n <= 16; n++)
        for (int k = -8; k <= 8; k++)
          cold(n, 0, 1.0 + 0.005 * k, 4, 1'b0, $sformatf("residue N=%0d shift %+.1f%% trim held 100", n, 0.5 * k));

    if (want("plan"))
      for (int n = 10; n <= 16; n++)
        for (int k = -8; k <= 8; k++)
          cold(n, 2, 1.0 + 0.005 * k, 4, 1'b0, $sformatf("plan bands N=%0d shift %+.1f%% trim held 100", n, 0.5 * k));

    if (want("shift"))
      for (int n = 10; n <= 16; n++)
        for (int k = -8; k <= 8; k++)
          if (k != 0)
            cold(n, 0, 1.0 + 0.005 * k, -1, 1'b0, $sformatf("shift N=%0d map %+.1f%% trim searched", n, 0.5 * k));

    if (want("outofband")) begin
      out_of_band(10, 1'b1, 1, 1.0, -1, "out of band: band 7 from 2.64 GHz, N=10");
      out_of_band(11, 1'b0, 1, 1.0, -1, "out of band map, N=11 in reach");
      out_of_band(10, 1'b1, 0, 1.10, 4, "out of band: map +10% with trim held, N=10");
      out_of_band(16, 1'b1, 0, 0.90, 4, "out of band: map -10% with trim held, N=16");
    end

    if (want("slow")) begin
      begin_case("cold N=12 on the slowed ring (reference)", 12, 0);
      analog.slow = 0.75;
      run_to_end(3000, timeout_cycles);
      check_lock(12, timeout_cycles, 1'b1);
      ref_trim[0] = trim;
      ref_band[0] = analog.band_of(band_en);
      end_case();
      slow_ring(12, 1'b1);
      slow_ring(16, 1'b0);
    end

    if (want("refloss")) begin
      ref_loss(S_IDLE, "ref loss in IDLE");
      ref_loss(S_BIAS, "ref loss in BIAS");
      ref_loss(S_PARK, "ref loss in PARK");
      ref_loss(S_TRIM, "ref loss in TRIM, mid-gate");
      ref_loss(S_BAND, "ref loss in BAND, mid-gate");
      ref_loss(S_ACCEPT, "ref loss in ACCEPT, mid-gate");
      ref_loss(S_CHARGE, "ref loss in CHARGE");
      ref_loss(S_CLOSE, "ref loss in CLOSE");
      ref_loss(S_LOCK, "ref loss in LOCK");
      ref_loss(S_HOLD, "ref loss in HOLD");
      ref_loss(S_WAIT, "ref loss in WAIT");
      ref_loss(S_FAIL, "ref loss in FAIL");
    end

    if (want("writes")) begin
      write_locked("ndiv 16 -> 10 while locked", 16, 2'd1, 8'd10, 1, 10);
      write_locked("ndiv 10 -> 16 while locked", 10, 2'd1, 8'd16, 1, 16);
      write_locked("ndiv 13 -> 13 (no change) while locked", 13, 2'd1, 8'd13, 0, 13);
      write_locked("restart bit while locked", 13, 2'd0, 8'h0B, 1, 13);
      write_locked("band override while locked", 13, 2'd2, 8'h80 | 8'(ref_band[13]), 1, 13);
      write_locked("trim override while locked", 13, 2'd2, 8'h40 | 8'(ref_trim[13] << 3), 1, 13);
      write_locked("bypass while locked", 13, 2'd0, 8'h07, 0, 13);
      cold(13, 0, 1.0, -1, 1'b1, "cold N=13 fallback (reference)");
      mode_write(13);
    end

    if (want("pump")) begin
      pump_write("pump value write while locked, override off", 3'd0, 1'b0, 2'd3, 8'h05, 0, 3'd3);
      pump_write("pump override while locked", 3'd5, 1'b0, 2'd0, 8'h13, 1, 3'd5);
      pump_write("pump value write while locked, override on", 3'd5, 1'b1, 2'd3, 8'h01, 1, 3'd1);
      pump_write("pump value rewrite while locked, override on", 3'd5, 1'b1, 2'd3, 8'h05, 0, 3'd5);
      pump_write("pump override off while locked", 3'd5, 1'b1, 2'd0, 8'h03, 1, 3'd3);
    end

    if (want("stuckack")) begin
      stuck_ack(1'b1);
      stuck_ack(1'b0);
    end

    if (want("late")) begin
      late_lock(430, 1'b1);
      late_lock(470, 1'b0);
      late_timer();
    end

    if (want("lol")) loss_of_lock();
    if (want("badwrite")) bad_writes();

    check(xviolations == 0, $sformatf("%0d unknown outputs over the run", xviolations));
    $display("TB DONE cases=%0d checks=%0d failures=%0d map_failures=%0d", cases, checks, failures, map_failures);
    $finish;
  end

endmodule
