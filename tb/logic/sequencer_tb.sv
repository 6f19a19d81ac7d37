// Self-checking bench for the wake-up sequencer.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int N_BIAS = 40;
  localparam int N_SETTLE = 64;
  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic en, clamp, ready;
  int failures = 0;

  // reference state, counted in rising edges since PD fell
  int edges_since_release = -1;
  logic exp_en, exp_clamp, exp_ready;

  sequencer #(.N_BIAS(N_BIAS), .N_SETTLE(N_SETTLE)) dut (
      .clk(clk), .pd(pd), .en(en), .clamp(clamp), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk or posedge pd)
    if (pd) edges_since_release <= -1;
    else edges_since_release <= edges_since_release + 1;

  // EN after two synchroniser edges, CLAMP low N_BIAS edges later, READY N_SETTLE after that
  always_comb begin
    exp_en = !pd && edges_since_release >= 1;
    exp_clamp = !(!pd && edges_since_release >= 1 + N_BIAS);
    exp_ready = !pd && edges_since_release >= 1 + N_BIAS + N_SETTLE;
  end

  task automatic check(input string where);
    if ((^{en, clamp, ready}) === 1'bx) begin
      failures++;
      $display("miss: %s: unknown output en=%b clamp=%b ready=%b at %0t", where, en, clamp, ready, $time);
    end else if (en !== exp_en || clamp !== exp_clamp || ready !== exp_ready) begin
      failures++;
      $display("miss: %s: en=%b clamp=%b ready=%b, expected %b %b %b at %0t", where, en, clamp, ready,
             exp_en, exp_clamp, exp_ready, $time);
    end
  endtask

  // compare in the middle of every low phase, away from both edges
  always @(negedge clk) check("clock");

  // PD must act at once, without a clock
  task automatic raise_pd(input real offset);
    @(posedge clk);
    #(offset);
    pd = 1'b1;
    #0.1;
    check("asynchronous PD");
  endtask

  task automatic release_pd(input real offset);
    @(posedge clk);
    #(offset);
    pd = 1'b0;
  endtask

  initial begin
    // first wake-up, PD released in the low phase
    repeat (3) @(posedge clk);
    release_pd(6.0);
    repeat (N_BIAS + N_SETTLE + 20) @(posedge clk);
    if (ready !== 1'b1) begin
      failures++;
      $display("miss: READY did not rise");
    end

    // PD while the clamp is still held, then while settling, with the clock high
    raise_pd(2.0);
    repeat (4) @(posedge clk);
    release_pd(7.5);
    repeat (10) @(posedge clk);
    raise_pd(3.0);
    repeat (2) @(posedge clk);
    release_pd(1.0);
    repeat (N_BIAS + 10) @(posedge clk);
    raise_pd(8.0);
    repeat (2) @(posedge clk);

    // a second full wake-up after a short PD pulse
    release_pd(4.0);
    repeat (N_BIAS + N_SETTLE + 10) @(posedge clk);
    if (ready !== 1'b1) begin
      failures++;
      $display("miss: READY did not rise on the second wake-up");
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
