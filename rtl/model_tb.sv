// Self-checking testbench of the correction logic, driven by the real-number model's stage codes
`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 100.0;
  localparam int  LATENCY = 4;
  localparam int  STAGES = 6;
  localparam real VREF = 0.5;
  localparam real STAGE1_CAPACITOR = 94e-15;
  localparam int  DIE_SEED = 3;

  localparam int  RAMP_SAMPLES = 2600;
  localparam real RAMP_OVERRANGE = 1.02;
  localparam int  SINE_SAMPLES = 2048;
  localparam int  SINE_CYCLES = 97;
  localparam real SINE_AMPLITUDE = 1.01;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [1:0] b1, b2, b3, b4, b5, b6, bf;
  logic [7:0] d;
  logic       valid;

  betapipe_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  int  checks = 0;
  int  failures = 0;
  real inputs [$];

  // The rule: with exact capacitors and gain, and every stage comparator less than Vref/4 from its
  // nominal threshold, each code must equal the ideal code of its own input, exactly.
  function int ideal_code(input real voltage);
    real level;
    level = $floor(256.0 * (voltage / VREF + 1.0) / 2.0);
    return (level < 0.0) ? 0 : (level > 255.0) ? 255 : int'(level);
  endfunction

  // Threshold shifts of each set in volts, all inside the redundancy's +/-125 mV
  function real threshold_shift(input int set, input int stage, input bit high);
    case ({set[0], high})
      2'b00: return (stage % 2) ? -0.100 : 0.060;
      2'b01: return (stage % 2) ? 0.100 : -0.080;
      2'b10: return (stage % 3 == 0) ? 0.110 : -0.030;
      default: return (stage % 3 == 0) ? -0.110 : 0.045;
    endcase
  endfunction

  task set_real(input string name, input real value);
    model.set_parameter(name, $sformatf("%.17g", value));
  endtask

  task configure(input int set);
    real capacitor;
    model.clear_parameters();
    model.set_parameter("corner", "logic");
    set_real("vref", VREF);
    set_real("t_amp", 46e-9);
    set_real("comparator_sigma", 0.0);
    set_real("flash_threshold_low", -VREF / 2);
    set_real("flash_threshold_mid", 0.0);
    set_real("flash_threshold_high", VREF / 2);
    for (int stage = 1; stage <= STAGES; stage++) begin
      capacitor = STAGE1_CAPACITOR * ((stage == 1) ? 1.0 : (stage == 2) ? 0.5 : 0.405);
      set_real($sformatf("s%0d_c1p", stage), capacitor);
      set_real($sformatf("s%0d_c1n", stage), capacitor);
      set_real($sformatf("s%0d_c2p", stage), capacitor);
      set_real($sformatf("s%0d_c2n", stage), capacitor);
      set_real($sformatf("s%0d_c1p_sigma", stage), 0.0);
      set_real($sformatf("s%0d_c1n_sigma", stage), 0.0);
      set_real($sformatf("s%0d_c2p_sigma", stage), 0.0);
      set_real($sformatf("s%0d_c2n_sigma", stage), 0.0);
      set_real($sformatf("s%0d_a0", stage), 1e30);
      set_real($sformatf("s%0d_beta", stage), 0.5);
      set_real($sformatf("s%0d_tau", stage), 1e-15);
      set_real($sformatf("s%0d_slew", stage), 1e18);
      set_real($sformatf("s%0d_swing", stage), 10.0);
      set_real($sformatf("s%0d_offset", stage), 0.0);
      set_real($sformatf("s%0d_threshold_low", stage), -VREF / 4 + threshold_shift(set, stage, 1'b0));
      set_real($sformatf("s%0d_threshold_high", stage), VREF / 4 + threshold_shift(set, stage, 1'b1));
      set_real($sformatf("s%0d_sampled_noise", stage), 0.0);
      set_real($sformatf("s%0d_amplifier_noise", stage), 0.0);
    end
    model.apply_parameters();
    model.noise_enabled = 1'b0;
    model.mismatch_enabled = 1'b0;
    model.draw_die(DIE_SEED, 0);
  endtask

  task fail(input string message);
    failures++;
    if (failures <= 10)
      $display("%s", message);
  endtask

  // One record from reset: sample k enters at the k-th rising edge after release, and its code
  // is registered LATENCY edges later.
  task convert_record(input string name);
    rst_n = 1'b0;
    vin = inputs[0];
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    for (int edge_index = 0; edge_index < inputs.size() + LATENCY; edge_index++) begin
      @(posedge clk);
      #1;
      checks++;
      if (valid !== (edge_index >= LATENCY))
        fail($sformatf("%s edge %0d: valid %b", name, edge_index, valid));
      if (edge_index >= LATENCY) begin
        checks++;
        if ($isunknown(d) || d != ideal_code(inputs[edge_index - LATENCY]))
          fail($sformatf("%s sample %0d: d %0d for %.6f V, expected %0d", name, edge_index - LATENCY, d,
                         inputs[edge_index - LATENCY], ideal_code(inputs[edge_index - LATENCY])));
      end
      @(negedge clk);
      if (edge_index + 1 < inputs.size())
        vin = inputs[edge_index + 1];
    end
  endtask

  initial begin
    // slow ramp
    configure(0);
    inputs.delete();
    for (int sample = 0; sample < RAMP_SAMPLES; sample++)
      inputs.push_back(RAMP_OVERRANGE * VREF * (2.0 * sample / (RAMP_SAMPLES - 1) - 1.0));
    convert_record("ramp");

    // sine slightly over full scale
    configure(1);
    inputs.delete();
    for (int sample = 0; sample < SINE_SAMPLES; sample++)
      inputs.push_back(SINE_AMPLITUDE * VREF * $sin(6.283185307179586 * SINE_CYCLES * sample / SINE_SAMPLES + 0.3));
    convert_record("sine");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
