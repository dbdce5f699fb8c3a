`timescale 1ps / 1ps

module tb_top;

  localparam int FB_WIDTH = 100;
  localparam int LATE_DELAY = 500;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb_clk = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;

  // reference period in ps, set before reset is released
  logic [15:0] ref_period = 16'd6400;

  // plant side, written between reference edges:
  // {late, cm_hi, edges[1:0], third[12:0], second[12:0], first[12:0]}
  logic [42:0] plant_drive = '0;
  logic        late = 1'b0;

  logic        pd, cp_en, sel_lo, sel_mid, sel_hi, lock, lol;
  logic [2:0]  band;
  logic [4:0]  cm_code;
  logic [3:0]  icp;
  logic [18:0] controls;

  assign controls = {lol, lock, sel_hi, sel_mid, sel_lo, icp, cm_code, band, cp_en, pd};

  mobiq_ctrl dut (
    .clk_ref, .rst_n, .fb_clk, .cm_hi(plant_drive[41]), .late,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .pd, .cp_en, .band, .cm_code, .icp, .sel_lo, .sel_mid, .sel_hi, .lock, .lol
  );

  initial begin
    #1000;
    forever begin
      clk_ref = 1'b1;
      #(ref_period / 2);
      clk_ref = 1'b0;
      #(ref_period - ref_period / 2);
    end
  end

  // divider edges of one reference cycle, at the times the plant gave after its rising edge
  logic [1:0]  edges;
  logic [12:0] first, second, third;

  initial begin
    forever begin
      @(posedge clk_ref);
      {edges, third, second, first} = plant_drive[40:0];
      if (edges != 2'd0) begin
        #(first) fb_clk = 1'b1;
        #(FB_WIDTH) fb_clk = 1'b0;
      end
      if (edges >= 2'd2) begin
        #(second - first - FB_WIDTH) fb_clk = 1'b1;
        #(FB_WIDTH) fb_clk = 1'b0;
      end
      if (edges == 2'd3) begin
        #(third - second - FB_WIDTH) fb_clk = 1'b1;
        #(FB_WIDTH) fb_clk = 1'b0;
      end
    end
  end

  // the pfd's window decision, from its delayed reference to the next one
  logic late_next;

  initial begin
    forever begin
      @(posedge clk_ref);
      late_next = plant_drive[42];
      #(LATE_DELAY) late = late_next;
    end
  end

endmodule
