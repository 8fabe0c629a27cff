// Register block on the reference clock, with the ratio committed by the FRAC_LO write.
module regs (
  input  logic              clk,            // ref_clk
  input  logic              rst_n,
  input  logic [3:0]        addr,
  input  logic [15:0]       wdata,
  input  logic              write,
  output logic [15:0]       rdata,

  // CONTROL
  output logic              enable,
  output logic              track_enable,
  output logic              band_override,
  output logic              gain_override,
  output logic              trim_override,
  output logic              restart,        // start write or ratio commit, one cycle
  output logic              lost_clear,     // one cycle
  output logic [4:0]        nint,
  output logic [23:0]       frac,
  output logic [4:0]        band_value,
  output logic [3:0]        gain_value,
  output logic [4:0]        trim_value,

  // STATUS
  input  logic              locked,
  input  logic              lost,
  input  logic              cal_done,
  input  logic              cal_fail,
  input  logic              trim_done,
  input  logic [3:0]        state,
  input  logic [4:0]        band,
  input  logic [3:0]        gain,
  input  logic [4:0]        trim,
  input  logic signed [9:0] breakpoint
);

  localparam logic [3:0] AddrCtrl       = 4'h0;
  localparam logic [3:0] AddrNint       = 4'h1;
  localparam logic [3:0] AddrFracHi     = 4'h2;
  localparam logic [3:0] AddrFracLo     = 4'h3;
  localparam logic [3:0] AddrStatus     = 4'h4;
  localparam logic [3:0] AddrBand       = 4'h5;
  localparam logic [3:0] AddrGain       = 4'h6;
  localparam logic [3:0] AddrTrim       = 4'h7;
  localparam logic [3:0] AddrBreakpoint = 4'h8;

  localparam logic [4:0] NintLow  = 5'd20;  // quantizer swing keeps 16 + p inside 16..31
  localparam logic [4:0] NintHigh = 5'd26;

  // WRITE BUFFERS
  logic [4:0] nint_pending;
  logic [7:0] frac_hi_pending;

  logic [4:0] nint_clamped;
  always_comb begin
    if (nint_pending < NintLow)
      nint_clamped = NintLow;
    else if (nint_pending > NintHigh)
      nint_clamped = NintHigh;
    else
      nint_clamped = nint_pending;
  end

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b1;
      track_enable    <= 1'b1;
      band_override   <= 1'b0;
      gain_override   <= 1'b0;
      trim_override   <= 1'b0;
      restart         <= 1'b0;
      lost_clear      <= 1'b0;
      nint_pending    <= 5'd24;
      frac_hi_pending <= '0;
      nint            <= 5'd24;
      frac            <= '0;
      band_value      <= 5'd16;
      gain_value      <= 4'd6;
      trim_value      <= 5'd16;
    end else begin
      restart    <= 1'b0;
      lost_clear <= 1'b0;
      if (write) begin
        case (addr)
          AddrCtrl: begin
            enable        <= wdata[0];
            restart       <= wdata[1];
            track_enable  <= wdata[2];
            band_override <= wdata[3];
            gain_override <= wdata[4];
            trim_override <= wdata[5];
          end
          AddrNint:   nint_pending <= wdata[4:0];
          AddrFracHi: frac_hi_pending <= wdata[7:0];
          AddrFracLo: begin
            nint    <= nint_clamped;
            frac    <= {frac_hi_pending, wdata};
            restart <= 1'b1;
          end
          AddrStatus: lost_clear <= wdata[1];
          AddrBand:   band_value <= wdata[4:0];
          AddrGain:   gain_value <= wdata[3:0];
          AddrTrim:   trim_value <= wdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (addr)
      AddrCtrl:       rdata = {10'd0, trim_override, gain_override, band_override, track_enable, 1'b0, enable};
      AddrNint:       rdata = {11'd0, nint};
      AddrFracHi:     rdata = {8'd0, frac[23:16]};
      AddrFracLo:     rdata = frac[15:0];
      AddrStatus:     rdata = {2'd0, band, state, trim_done, cal_fail, cal_done, lost, locked};
      AddrBand:       rdata = {11'd0, band};
      AddrGain:       rdata = {12'd0, gain};
      AddrTrim:       rdata = {11'd0, trim};
      AddrBreakpoint: rdata = {{6{breakpoint[9]}}, breakpoint};
      default:        rdata = '0;
    endcase
  end

endmodule
