// PLEAT control logic for ngspice d_cosim: one input vector and one output vector, so the port order survives.
`timescale 1ns / 1ps

module pleat_ctrl_cosim (
  input  logic [25:0] din,
  output logic [31:0] dout
);

  // din, MSB first: clk_ref rst_n cfg_we cfg_addr[1:0] cfg_wdata[7:0] fc_q[8:0] inwin side ref_ok ack
  // dout, MSB first: bias_en cp_en preset_en preset_sel[1:0] band_en[6:0] shaped trim[2:0]
  //                  pump[2:0] p[3:0] s div_rst fc_gate fc_clr bp_sel bp_rst_n lock ref_lost fail
  // ngspice's Verilator shim tests output bits with an int mask (1 << i), which is wrong above bit 31 of a wider
  // port, so the register read-back stays out of dout and each vector keeps to 32 bits.
  pleat_ctrl ctrl (
    .clk_ref    (din[25]),
    .rst_n      (din[24]),
    .cfg_we     (din[23]),
    .cfg_addr   (din[22:21]),
    .cfg_wdata  (din[20:13]),
    .fc_q       (din[12:4]),
    .inwin      (din[3]),
    .side       (din[2]),
    .ref_ok     (din[1]),
    .ack        (din[0]),
    /* verilator lint_off PINCONNECTEMPTY */
    .cfg_rdata  (),
    /* verilator lint_on PINCONNECTEMPTY */
    .bias_en    (dout[31]),
    .cp_en      (dout[30]),
    .preset_en  (dout[29]),
    .preset_sel (dout[28:27]),
    .band_en    (dout[26:20]),
    .shaped     (dout[19]),
    .trim       (dout[18:16]),
    .pump       (dout[15:13]),
    .p          (dout[12:9]),
    .s          (dout[8]),
    .div_rst    (dout[7]),
    .fc_gate    (dout[6]),
    .fc_clr     (dout[5]),
    .bp_sel     (dout[4]),
    .bp_rst_n   (dout[3]),
    .lock       (dout[2]),
    .ref_lost   (dout[1]),
    .fail       (dout[0])
  );

endmodule
