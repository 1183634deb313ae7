// Configuration and status registers of the PLEAT control logic.
`timescale 1ns / 1ps

module pleat_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,

  // settings
  output logic       enable,
  output logic       shaped,
  output logic       bypass,
  output logic       pump_ovr,
  output logic [2:0] pump_val,
  output logic       band_ovr,
  output logic [2:0] band_val,
  output logic       trim_ovr,
  output logic [2:0] trim_val,
  output logic [4:0] ndiv,
  output logic       restart,       // one cycle: restart bit, or a write that changes ndiv, mode or an override

  // read back
  input  logic [2:0] band_used,
  input  logic [2:0] trim_used,
  input  logic [2:0] pump_used,
  input  logic       lock,
  input  logic       fail,
  input  logic       ref_lost,
  input  logic [3:0] state,
  input  logic       side,
  input  logic       inwin,
  input  logic       fault          // output mux switch not acknowledged: holds the error bit set
);

  localparam logic [1:0] ADDR_CTRL = 2'd0;
  localparam logic [1:0] ADDR_NDIV = 2'd1;
  localparam logic [1:0] ADDR_CODE = 2'd2;
  localparam logic [1:0] ADDR_STAT = 2'd3;

  logic error;

  // WRITE DECODE
  wire we_ctrl = cfg_we && cfg_addr == ADDR_CTRL;
  wire we_ndiv = cfg_we && cfg_addr == ADDR_NDIV;
  wire we_code = cfg_we && cfg_addr == ADDR_CODE;
  wire we_stat = cfg_we && cfg_addr == ADDR_STAT;

  wire ctrl_ok = cfg_wdata[7:5] == 3'b000;
  wire ndiv_ok = cfg_wdata >= 8'd10 && cfg_wdata <= 8'd16;
  wire stat_ok = cfg_wdata[6:3] == 4'b0000;

  wire code_change = (cfg_wdata[7] != band_ovr) || (cfg_wdata[6] != trim_ovr)
                   || (cfg_wdata[7] && cfg_wdata[2:0] != band_val)
                   || (cfg_wdata[6] && cfg_wdata[5:3] != trim_val);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable   <= 1'b1;
      shaped   <= 1'b1;
      bypass   <= 1'b0;
      pump_ovr <= 1'b0;
      pump_val <= 3'd0;
      band_ovr <= 1'b0;
      band_val <= 3'd0;
      trim_ovr <= 1'b0;
      trim_val <= 3'd0;
      ndiv     <= 5'd16;
      restart  <= 1'b0;
      error    <= 1'b0;
    end else begin
      restart <= 1'b0;

      // ctrl: enable, mode, bypass, restart, pump override
      if (we_ctrl) begin
        if (ctrl_ok) begin
          enable   <= cfg_wdata[0];
          shaped   <= cfg_wdata[1];
          bypass   <= cfg_wdata[2];
          pump_ovr <= cfg_wdata[4];
          restart  <= cfg_wdata[3] || cfg_wdata[1] != shaped || cfg_wdata[4] != pump_ovr;
        end else begin
          error <= 1'b1;
        end
      end

      // ndiv: only 10 to 16 are taken
      if (we_ndiv) begin
        if (ndiv_ok) begin
          ndiv    <= cfg_wdata[4:0];
          restart <= cfg_wdata[4:0] != ndiv;
        end else begin
          error <= 1'b1;
        end
      end

      // band and trim overrides
      if (we_code) begin
        band_ovr <= cfg_wdata[7];
        trim_ovr <= cfg_wdata[6];
        trim_val <= cfg_wdata[5:3];
        band_val <= cfg_wdata[2:0];
        restart  <= code_change;
      end

      // pump override value, restarting when it is in use; bit 7 clears the error bit
      if (we_stat) begin
        if (stat_ok) begin
          pump_val <= cfg_wdata[2:0];
          restart  <= pump_ovr && cfg_wdata[2:0] != pump_val;
          if (cfg_wdata[7])
            error <= 1'b0;
        end else begin
          error <= 1'b1;
        end
      end

      if (fault)
        error <= 1'b1;
    end
  end

  // READ BACK
  always_comb begin
    case (cfg_addr)
      ADDR_CTRL: cfg_rdata = {inwin, side, 1'b0, pump_ovr, 1'b0, bypass, shaped, enable};
      ADDR_NDIV: cfg_rdata = {pump_used, ndiv};
      ADDR_CODE: cfg_rdata = {band_ovr, trim_ovr, trim_used, band_used};
      default:   cfg_rdata = {state, error, ref_lost, fail, lock};
    endcase
  end

endmodule
