// Logic that acts in the closed-loop runs, joined to ngspice through d_cosim.
`timescale 1ps / 1ps
module loop_logic (
  input  wire [2:0] in,                     // ref_clk, div_clk, rst_n
  output wire [5:0] out                     // p3..p0, locked, lost
);

`ifndef NINT
  `define NINT 24
`endif
`ifndef FRAC
  `define FRAC 24'h000000
`endif
`ifndef BREAKPOINT
  `define BREAKPOINT 0
`endif
`ifndef CLOCK_TO_OUT
  `define CLOCK_TO_OUT 400
`endif

  wire ref_clk = in[2];
  wire div_clk = in[1];
  wire rst_n   = in[0];

  wire [4:0]        modulus;
  wire signed [3:0] step_out;
  wire              locked, lost;

  quantizer quantizer (
    .clk(div_clk), .rst_n(rst_n), .enable(1'b1), .nint(5'(`NINT)), .frac(`FRAC),
    .breakpoint(6'(`BREAKPOINT)), .seed(63'h1D3A5C7E91B246F8),
    .modulus(modulus), .step_out(step_out)
  );

  lock_detect lock_detect (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .enable(1'b1),
    .locked(locked), .lost(lost)
  );

  // FORCED MODULI
  // The ten-cycle run takes its first words from a list in the run folder.
  reg [4:0] forced [0:15];
  reg [4:0] forced_count;
  reg [4:0] forced_index;
  initial begin
    forced_count = 0;
`ifdef FORCED
    $readmemh("moduli.hex", forced);
    while (forced_count < 16 && forced[forced_count] !== 5'bx)
      forced_count = forced_count + 1;
`endif
  end

  always @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      forced_index <= 0;
    else if (forced_index < forced_count)
      forced_index <= forced_index + 1;
  end

  // The word for the next cycle: a listed one while the list lasts, then the quantizer's.
  wire [4:0] word = !rst_n ? 5'(`NINT) : (forced_index < forced_count ? forced[forced_index] : modulus);

  // OUTPUTS
  // Register outputs leave a clock-to-output delay after the divider edge, as a flop would.
  reg [4:0] word_out;
  always @(word) word_out <= #(`CLOCK_TO_OUT) word;

  wire [4:0] p = word_out - 5'd16;
  assign out = {p[3:0], locked, lost};

endmodule
