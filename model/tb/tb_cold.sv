// Cold start from reset and relock after a 2 us loss of reference, the logic closed around the loop model.
`timescale 1ps/1fs

module tb_cold;

  localparam real TREF = 4000.0;             // ps
  localparam real LOSS = 2.0e6;              // ps
  localparam real COLD_LIMIT = 10.0e6;       // ps: a run past this has failed
  localparam real RELOCK_LIMIT = 5.0e6;

  int n = 16;
  int relock = 1;                            // 0: cold start only
  real start_ps = 0.0;                       // the divider's first release held back, ps
  logic clk_ref = 0, rst_n = 0, cfg_we = 0, ref_on = 1;
  logic [1:0] cfg_addr = '0;
  logic [7:0] cfg_wdata = '0, cfg_rdata;
  logic clk_out, lock, ref_lost, fail;

  pleat_model_top top (.*);

  always begin
    #(TREF / 2);
    if (ref_on) clk_ref = ~clk_ref;
    else clk_ref = 0;
  end

  int  failures = 0;
  real t_release_at;
  int researches = 0;                        // searches started after the loop first closed
  logic closed_once = 0;
  always @(posedge top.cp_en) closed_once = 1;
  always @(posedge top.preset_en) if (closed_once) researches++;

  initial begin
    real t_release;
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("relock=%d", relock));
    void'($value$plusargs("start_ps=%f", start_ps));
    top.analog.start_delay = start_ps;
    #(10 * TREF);
    @(negedge clk_ref);
    rst_n = 1;
    t_release = $realtime;
    t_release_at = t_release;
    if (n != 16) begin
      @(negedge clk_ref);
      cfg_addr = 2'd1;
      cfg_wdata = 8'(n);
      cfg_we = 1;
      @(negedge clk_ref);
      cfg_we = 0;
    end

    // COLD START
    fork
      wait (lock === 1'b1 || fail === 1'b1);
      #(COLD_LIMIT);
    join_any
    disable fork;
    // The rest of the run sits in the else branch: a process can run on past $finish to its next wait
    if (lock !== 1'b1) begin
      failures++;
      $display("ASSERT no lock flag %.3f us after reset (fail %b)", ($realtime - t_release_at) * 1e-6, fail);
      $display("failures = %0d", failures + top.analog.failures + top.checks.failures);
      $finish;
    end else begin
      cold_and_relock();
    end
  end

  // charge on the filter's capacitors, VCO port included; only the pump changes it while the preset is off
  function automatic real filter_charge();
    int slot;
    slot = (top.shaped ? 8 : 0) + top.analog.band_of(top.band_en);
    return top.analog.c1 * top.analog.v_c1 + top.analog.c2 * top.analog.vcp
           + (top.analog.c3 + top.analog.cport[slot]) * top.analog.vctrl;
  endfunction

  task automatic cold_and_relock();
    real t_lock, t_back, cold_us, relock_us, q_back;
    t_lock = $realtime;
    cold_us = (t_lock - t_release_at) * 1e-6;
    $display("cold_start_us = %.4f", cold_us);
    $display("lock_vctrl_v = %.4f", top.analog.vctrl);
    $display("lock_band = %0d", top.analog.band_of(top.band_en));
    $display("lock_trim = %0d", top.trim);
    if (relock == 0) begin
      #(20 * TREF);
      $display("researches = %0d", researches);
      $display("failures = %0d", failures + top.analog.failures + top.checks.failures);
      $finish;
    end else begin
      // RELOCK AFTER A 2 US LOSS OF REFERENCE
      #(20 * TREF);
      ref_on = 0;
      #(LOSS);
      ref_on = 1;
      @(posedge clk_ref);
      t_back = $realtime;

      // the pump's charge from the return to the end of the detector's first reset with fb in it; 10 ps more, so
      // that the filter's last step has taken it
      q_back = filter_charge();
      fork
        begin
          @(negedge top.div_rst);
          @(posedge top.analog.fb);
          wait (!top.analog.up && !top.analog.dn);
          #10;
          $display("relock_first_pc = %.4f", (filter_charge() - q_back) * 1e12);
        end
        #(RELOCK_LIMIT);
      join_any
      disable fork;
      #(TREF / 2);
      fork
        begin
          if (lock === 1'b1) @(negedge lock);
          wait (lock === 1'b1);
        end
        #(RELOCK_LIMIT);
      join_any
      disable fork;
      if (lock !== 1'b1) begin
        failures++;
        $display("ASSERT no relock %.2f us after the reference returned", RELOCK_LIMIT * 1e-6);
      end else begin
        relock_us = ($realtime - t_back) * 1e-6;
        $display("relock_us = %.4f", relock_us);
      end
      $display("researches = %0d", researches);
      $display("failures = %0d", failures + top.analog.failures + top.checks.failures);
      $finish;
    end
  endtask

endmodule
