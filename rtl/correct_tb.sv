// Self-checking testbench for the correction logic with random stage codes
`timescale 1ns/1ps

module correct_tb;

  localparam int SAMPLES = 4000;
  localparam int STAGES = 7;  // b1..b6, then the flash at index 6
  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [1:0] b1 = '0, b2 = '0, b3 = '0, b4 = '0, b5 = '0, b6 = '0, bf = '0;
  logic [7:0] d;
  logic       valid;

  betapipe_correct dut (.*);

  logic [1:0] codes [SAMPLES][STAGES];
  int         failures = 0;
  int         checks = 0;
  int         edges_running = 0;
  logic [7:0] held_d;
  int         code_seed = 20251;
  int         delay_seed = 7;

  function automatic int stage_value(input logic [1:0] code);
    return (code == 2'b11) ? 2 : int'(code);
  endfunction

  function automatic int expected_d(input int sample);
    int total = 0;
    for (int stage = 0; stage < 6; stage++)
      total += stage_value(codes[sample][stage]) << (6 - stage);
    return total + int'(codes[sample][6]);
  endfunction

  function automatic logic [1:0] code_of(input int sample, input int stage);
    return (sample >= 0 && sample < SAMPLES) ? codes[sample][stage] : 2'b00;
  endfunction

  // codes, extremes first
  initial begin
    for (int sample = 0; sample < SAMPLES; sample++)
      for (int stage = 0; stage < STAGES; stage++)
        case (sample)
          0:       codes[sample][stage] = 2'b11;
          1:       codes[sample][stage] = (stage == 6) ? 2'b11 : 2'b10;
          2:       codes[sample][stage] = 2'b00;
          3:       codes[sample][stage] = (stage % 2) ? 2'b10 : 2'b01;
          default: codes[sample][stage] = 2'($random(code_seed) & 3);
        endcase
  end

  // clock, rising edge n at (n + 1) * PERIOD
  initial begin
    #(PERIOD / 2);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Sample n is taken at rising edge n. Each stage answers a few ns after the edge that
  // strobes it and holds its code for a period, as in the transistor chain.
  // The delays stay under 5.1 ns, well inside a half period, so each block is done before its next edge.
  int  rising_count = 0;
  int  falling_count = 0;
  int  rise_sample, fall_sample;
  real rise_delay, fall_delay;

  always @(posedge clk) begin
    rise_sample = rising_count;
    rise_delay = 0.5 + (($random(delay_seed) & 32'h7fff_ffff) % 46) / 10.0;
    rising_count++;
    #(rise_delay);
    b1 = code_of(rise_sample, 0);
    b3 = code_of(rise_sample - 1, 2);
    b5 = code_of(rise_sample - 2, 4);
    bf = code_of(rise_sample - 3, 6);
  end

  always @(negedge clk) begin
    fall_sample = falling_count;
    fall_delay = 0.5 + (($random(delay_seed) & 32'h7fff_ffff) % 46) / 10.0;
    falling_count++;
    #(fall_delay);
    b2 = code_of(fall_sample, 1);
    b4 = code_of(fall_sample - 1, 3);
    b6 = code_of(fall_sample - 2, 5);
  end

  // check after every rising edge
  // In power-down valid must stay low and d must keep its value while the codes run on.
  // edges_running counts the edges since reset or power-down ended.
  int   n;
  logic expect_valid;

  always @(posedge clk) begin
    n = int'($realtime / PERIOD) - 1;
    #1;
    if (rst_n && pd) begin
      edges_running = 0;
      checks++;
      if (valid !== 1'b0 || d !== held_d) begin
        failures++;
        if (failures < 10)
          $display("edge %0d in power-down: d %0d, valid %b, expected d %0d held and valid 0", n, d, valid, held_d);
      end
    end else if (rst_n) begin
      edges_running++;
      expect_valid = edges_running >= 5;
      checks++;
      if (valid !== expect_valid) begin
        failures++;
        if (failures < 10)
          $display("edge %0d: valid %b, expected %b", n, valid, expect_valid);
      end
      if (expect_valid && n >= 4 && d !== 8'(expected_d(n - 4))) begin
        failures++;
        if (failures < 10)
          $display("edge %0d: d %0d, expected %0d for sample %0d", n, d, expected_d(n - 4), n - 4);
      end
    end else begin
      edges_running = 0;
    end
  end

  // Power-down for twelve periods in the first half, set and cleared 3 ns after a falling edge
  // as the logic's constraints ask. valid must fall at once, without a clock edge.
  initial begin
    #(1000 * PERIOD + 53.0);
    held_d = d;
    pd = 1'b1;
    #1;
    checks++;
    if (valid !== 1'b0 || d !== held_d) begin
      failures++;
      $display("power-down did not clear valid at once or did not hold d");
    end
    #(12 * PERIOD - 1.0);
    pd = 1'b0;
  end

  // Reset is released between edges, then asserted again mid-run without waiting for a clock edge.
  initial begin
    #(2 * PERIOD + 63.0);
    rst_n = 1'b1;

    #((SAMPLES / 2) * PERIOD + 37.0);
    rst_n = 1'b0;
    #2;
    checks++;
    if (valid !== 1'b0 || d !== 8'd0) begin
      failures++;
      $display("asynchronous reset did not clear d and valid");
    end
    #(PERIOD + 20.0);
    rst_n = 1'b1;

    #((SAMPLES / 2 - 10) * PERIOD);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
