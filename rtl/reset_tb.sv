// Reset test for the correction logic: no output may be unknown from reset on
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pd = 1'b0;
  logic [1:0] b1, b2, b3, b4, b5, b6, bf;
  logic [7:0] d;
  logic       valid;
  logic [8:0] outputs;

  betapipe_correct dut (.*);
  assign outputs = {valid, d};

  logic [8:0] ever_unknown = '0;
  int         unknown_outputs;
  int         failures = 0;
  int         samples = 0;
  int         code_seed = 5;
  logic       watching = 1'b0;
  logic       clock_on = 1'b1;

  // clock
  always begin
    #(PERIOD / 2);
    if (clock_on)
      clk = ~clk;
  end

  // Every output bit is sampled each nanosecond once reset has first been asserted.
  always #1 begin
    if (watching) begin
      samples++;
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if ($isunknown(outputs[bit_index]))
          ever_unknown[bit_index] = 1'b1;
    end
  end

  task automatic expect_cleared(input string when);
    if (d !== 8'd0 || valid !== 1'b0) begin
      failures++;
      $display("%s: d %b, valid %b, expected zero", when, d, valid);
    end
  endtask

  task automatic random_codes();
    {b1, b2, b3, b4, b5, b6, bf} = 14'($random(code_seed));
  endtask

  initial begin
    // Codes stay unknown through reset, as a comparator powering up would leave them.
    {b1, b2, b3, b4, b5, b6, bf} = 'x;
    rst_n = 1'bx;
    #3;
    rst_n = 1'b0;
    #0.5;
    watching = 1'b1;
    expect_cleared("reset asserted before any clock edge");

    #(3 * PERIOD);
    expect_cleared("reset held over three clock cycles with unknown codes");

    // codes known, reset released between edges
    random_codes();
    #20 rst_n = 1'b1;
    repeat (12) begin
      @(posedge clk) #5 random_codes();
      @(negedge clk) #5 random_codes();
    end
    if (valid !== 1'b1) begin
      failures++;
      $display("valid not asserted twelve cycles after reset");
    end

    // asynchronous reset with the clock stopped
    clock_on = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b0;
    #0.5;
    expect_cleared("reset asserted with the clock stopped");
    #(PERIOD);
    clock_on = 1'b1;
    #(2 * PERIOD);
    rst_n = 1'b1;
    repeat (8) @(posedge clk) #5 random_codes();

    unknown_outputs = $countones(ever_unknown);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
