`timescale 1ns / 1ps

module reset_tb;

  logic       clk_ref = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cm_hi = 1'b0;
  logic       late = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic       pd, cp_en, sel_lo, sel_mid, sel_hi, lock, lol;
  logic [2:0] band;
  logic [4:0] cm_code;
  logic [3:0] icp;

  mobiq_ctrl dut (.*);

  always #3.2 clk_ref = ~clk_ref;
  always #3.1 fb_clk = ~fb_clk;

  logic [36:0] outputs;
  assign outputs = {reg_rdata, pd, cp_en, band, cm_code, icp, sel_lo, sel_mid, sel_hi, lock, lol};

  // every output bit that is ever unknown once reset has been asserted
  logic [36:0] unknown = '0;
  logic        checking = 1'b0;

  always @(clk_ref or fb_clk or outputs)
    if (checking)
      for (int index = 0; index < $bits(outputs); index++)
        if ($isunknown(outputs[index]))
          unknown[index] = 1'b1;

  int seed = 7;

  initial begin
    // inputs are left unknown until reset, as after power-up
    cm_hi = 1'bx;
    late = 1'bx;
    reg_we = 1'bx;
    #20 rst_n = 1'b0;
    #0.1 checking = 1'b1;
    cm_hi = 1'b0;
    late = 1'b0;
    reg_we = 1'b0;
    #50 rst_n = 1'b1;

    // every register read back, then a start with a random comparator
    for (int address = 0; address < 8; address++) begin
      @(negedge clk_ref) reg_addr = address[2:0];
    end
    @(negedge clk_ref) begin
      reg_addr = 3'd0;
      reg_wdata = 8'h03;
      reg_we = 1'b1;
    end
    @(negedge clk_ref) reg_we = 1'b0;
    repeat (3000) @(negedge clk_ref) begin
      cm_hi = $random(seed);
      late = $random(seed);
      reg_addr = $random(seed);
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
