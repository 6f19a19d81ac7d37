// Reset test: every flop starts unknown, PD is high as while VDD ramps.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic pd = 1'bx;
  logic en, clamp, ready;
  int unknown_outputs = 0;
  int samples = 0;

  sequencer dut (.clk(clk), .pd(pd), .en(en), .clamp(clamp), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  task automatic sample();
    logic [2:0] outputs;
    outputs = {en, clamp, ready};
    samples++;
    for (int i = 0; i < 3; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if ((^outputs) === 1'bx)
      $display("miss: unknown output en=%b clamp=%b ready=%b at %0t", en, clamp, ready, $time);
  endtask

  initial begin
    // supply ramping, PD rises before the first clock edge
    #1 pd = 1'b1;
    #0.5 sample();

    // PD held, then released, through a whole wake-up
    repeat (5) begin
      @(negedge clk);
      sample();
    end
    @(posedge clk);
    #3 pd = 1'b0;
    repeat (130) begin
      @(negedge clk);
      sample();
    end
    if (ready !== 1'b1) begin
      unknown_outputs++;
      $display("miss: READY did not rise after the reset test");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
