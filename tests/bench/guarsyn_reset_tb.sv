// Holds the logic in reset, releases it and prints every output bit, unknowns included.
`timescale 1ns / 1ps
module guarsyn_reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;                      // unknown until asserted, so the assertion is an edge
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic        early = 1'b0;
  logic [11:0] count = '0;
  logic [15:0] reg_rdata;
  logic        bias_en, cp_en, fcount_en, fcount_clear, locked;
  logic [3:0]  p;
  logic [4:0]  band, trim_up;
  logic [3:0]  gain;
  logic [1:0]  preset;

  guarsyn_logic dut (.*);

  always #5 ref_clk = ~ref_clk;
  always #5.2 div_clk = ~div_clk;           // a divider slightly off the reference

  task automatic show(input string phase);
    $display("%s_bias_en %b", phase, bias_en);
    $display("%s_cp_en %b", phase, cp_en);
    $display("%s_p %b", phase, p);
    $display("%s_band %b", phase, band);
    $display("%s_gain %b", phase, gain);
    $display("%s_trim_up %b", phase, trim_up);
    $display("%s_preset %b", phase, preset);
    $display("%s_fcount_en %b", phase, fcount_en);
    $display("%s_fcount_clear %b", phase, fcount_clear);
    $display("%s_locked %b", phase, locked);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1 $display("%s_reg_rdata_%0h %b", phase, address, reg_rdata);
    end
    reg_addr = '0;
  endtask

  initial begin
    #0.1 rst_n = 1'b0;
    repeat (8) @(posedge ref_clk);
    #1 show("held");
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1 show("released");
    $finish;
  end

endmodule
