// Wake-up sequencer for the modulator core.
// PD is asynchronous and forces EN low, CLAMP high and READY low at once. After PD falls it is
// synchronised on two flops, EN rises, and a counter releases CLAMP after N_BIAS clocks and
// raises READY N_SETTLE clocks later. PD must be high while VDD ramps, so every flop starts reset.
`timescale 1ns / 1ps

module sequencer #(
    parameter int N_BIAS = 40,
    parameter int N_SETTLE = 64
) (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic clamp,
    output logic ready
);

  localparam int LAST = N_BIAS + N_SETTLE;
  localparam int WIDTH = $clog2(LAST + 1);

  logic [1:0] sync;
  logic [WIDTH-1:0] count;

  // PD release synchroniser
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign en = sync[1];

  // clamp release and ready
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      clamp <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (en && !ready) begin
      count <= count + 1'b1;
      if (count == WIDTH'(N_BIAS - 1)) clamp <= 1'b0;
      if (count == WIDTH'(LAST - 1)) ready <= 1'b1;
    end

endmodule
