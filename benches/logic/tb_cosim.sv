// Icarus reference for the d_cosim smoke run: the same stimulus, the output word at 5 ns and 90 ns.
`timescale 1ns / 1ps

module tb_cosim;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  wire [31:0] dout;

  // the deck's clock: first rising edge at 2 ns, 4 ns period
  initial begin
    #2.0;
    forever begin
      clk_ref = 1'b1;
      #2.0 clk_ref = 1'b0;
      #2.0;
    end
  end

  pleat_ctrl_cosim wrapper (
    .din  ({clk_ref, rst_n, 1'b0, 2'b00, 8'd0, 9'd0, 1'b0, 1'b0, 1'b1, 1'b1}),
    .dout (dout)
  );

  initial begin
    #5.0 $display("WORD 5 %b", dout);
    #5.05 rst_n = 1'b1;
    #79.95 $display("WORD 90 %b", dout);
    $finish;
  end

endmodule
