// Synthesizer logic with fixed codes, the quantizer and lock detect, for model runs that mirror the settling run.
module guarsyn_logic (
  input  logic ref_clk, div_clk, rst_n,
  input  logic [3:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_write, output logic [15:0] reg_rdata,
  input  logic early,
  input  logic [11:0] count,
  output logic bias_en, cp_en,
  output logic [3:0] p,
  output logic [4:0] band,
  output logic [3:0] gain,
  output logic [4:0] trim_up,
  output logic [1:0] preset,
  output logic fcount_en, fcount_clear, locked);

  // REGISTERS
  // 0 control (bias_en, cp_en, quantizer, lock detect, fcount_en, fcount_clear), 1 nint,
  // 2 frac[23:12], 3 frac[11:0], 4 band, 5 gain, 6 trim, 7 preset, 8 count, 9 status
  logic [5:0]  control, control_reset;
  logic [4:0]  nint, nint_reset, band_reset, trim_reset;
  logic [23:0] frac, frac_reset;
  logic [3:0]  gain_reset;
  logic [1:0]  preset_reset;
  logic        lost;
  int          value;

  initial begin
    control_reset = 6'b001111;
    nint_reset = 5'd24;
    frac_reset = '0;
    band_reset = 5'd16;
    gain_reset = 4'd7;
    trim_reset = 5'd16;
    preset_reset = 2'd0;
    if ($value$plusargs("control=%d", value)) control_reset = 6'(value);
    if ($value$plusargs("nint=%d", value)) nint_reset = 5'(value);
    if ($value$plusargs("frac=%d", value)) frac_reset = 24'(value);
    if ($value$plusargs("band=%d", value)) band_reset = 5'(value);
    if ($value$plusargs("gain=%d", value)) gain_reset = 4'(value);
    if ($value$plusargs("trim=%d", value)) trim_reset = 5'(value);
    if ($value$plusargs("preset=%d", value)) preset_reset = 2'(value);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= control_reset;
      nint <= nint_reset;
      frac <= frac_reset;
      band <= band_reset;
      gain <= gain_reset;
      trim_up <= trim_reset;
      preset <= preset_reset;
    end else if (reg_write) begin
      case (reg_addr)
        4'd0: control <= reg_wdata[5:0];
        4'd1: nint <= reg_wdata[4:0];
        4'd2: frac[23:12] <= reg_wdata[11:0];
        4'd3: frac[11:0] <= reg_wdata[11:0];
        4'd4: band <= reg_wdata[4:0];
        4'd5: gain <= reg_wdata[3:0];
        4'd6: trim_up <= reg_wdata[4:0];
        4'd7: preset <= reg_wdata[1:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (reg_addr)
      4'd0: reg_rdata = {10'd0, control};
      4'd1: reg_rdata = {11'd0, nint};
      4'd4: reg_rdata = {11'd0, band};
      4'd8: reg_rdata = {4'd0, count};
      4'd9: reg_rdata = {13'd0, early, lost, locked};
      default: reg_rdata = '0;
    endcase
  end

  assign bias_en = control[0];
  assign cp_en = control[1];
  assign fcount_en = control[4];
  assign fcount_clear = control[5];

  // QUANTIZER AND LOCK DETECT
  logic [4:0]        modulus;
  logic signed [3:0] step_out;
  logic signed [31:0] accumulated;

  quantizer quantizer (
    .clk(div_clk), .rst_n, .enable(control[2]), .nint, .frac, .breakpoint(6'sd0),
    .seed(63'h1D3A5C7E91B246F8), .modulus, .step_out, .accumulated
  );

  lock_detect lock_detect (.ref_clk, .div_clk, .rst_n, .enable(control[3]), .locked, .lost);

  assign p = modulus[3:0];

endmodule
