// Real-number model of the Betapipe pipeline
// Each 1.5-bit stage samples its input with kT/C noise, decides against its two thresholds with
// their comparator offsets, and amplifies the residue by 1 + C2/C1 with finite loop gain, settling
// and slewing over the amplification window, clipping and amplifier noise. The 2-bit flash takes
// the stage-6 residue, and the correction RTL adds the seven codes into d as on the chip.
// Parameters come from a parameter file (or set_parameter), and draw_die sets up one die.
`timescale 1ns/1ps

module betapipe_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [1:0] b1,
    output logic [1:0] b2,
    output logic [1:0] b3,
    output logic [1:0] b4,
    output logic [1:0] b5,
    output logic [1:0] b6,
    output logic [1:0] bf,
    output logic [7:0] d,
    output logic       valid
);

  localparam int STAGES = 6;
  localparam int GLOBAL_COUNT = 7;
  localparam int STAGE_FIELDS = 18;
  localparam int PARAMETER_COUNT = GLOBAL_COUNT + STAGES * STAGE_FIELDS;
  localparam real DECISION_DELAY = 2.0;

  localparam int MISMATCH_STREAM = 0;
  localparam int NOISE_STREAM = 1;

  // parameter file
  real   value_of [PARAMETER_COUNT];
  bit    given [PARAMETER_COUNT];
  string corner;

  // parameters in use
  real vref, t_amp, comparator_sigma;
  real flash_threshold [3];
  real c1p [1:STAGES], c1n [1:STAGES], c2p [1:STAGES], c2n [1:STAGES];
  real c1p_sigma [1:STAGES], c1n_sigma [1:STAGES], c2p_sigma [1:STAGES], c2n_sigma [1:STAGES];
  real a0 [1:STAGES], beta [1:STAGES], tau [1:STAGES], slew [1:STAGES], swing [1:STAGES];
  real offset [1:STAGES], threshold_low [1:STAGES], threshold_high [1:STAGES];
  real sampled_noise [1:STAGES], amplifier_noise [1:STAGES];
  real closed_loop_error [1:STAGES], knee [1:STAGES], linear_settling [1:STAGES];

  // the die
  bit  noise_enabled = 1'b1;
  bit  mismatch_enabled = 1'b1;
  real ratio [1:STAGES];
  real offset_high [1:STAGES], offset_low [1:STAGES];
  real flash_offset [3];

  // pipeline state
  real        residue [1:STAGES];
  logic [1:0] code [1:STAGES];
  logic [1:0] flash_code;

  initial begin
    for (int stage = 1; stage <= STAGES; stage++) begin
      residue[stage] = 0.0;
      code[stage] = 2'b01;
    end
    flash_code = 2'b01;
    {b1, b2, b3, b4, b5, b6, bf} = {7{2'b01}};
  end

  // Parameter names

  function string global_name(input int index);
    case (index)
      0: return "corner";
      1: return "vref";
      2: return "t_amp";
      3: return "comparator_sigma";
      4: return "flash_threshold_low";
      5: return "flash_threshold_mid";
      default: return "flash_threshold_high";
    endcase
  endfunction

  function string field_name(input int field);
    case (field)
      0: return "c1p";
      1: return "c1n";
      2: return "c2p";
      3: return "c2n";
      4: return "c1p_sigma";
      5: return "c1n_sigma";
      6: return "c2p_sigma";
      7: return "c2n_sigma";
      8: return "a0";
      9: return "beta";
      10: return "tau";
      11: return "slew";
      12: return "swing";
      13: return "offset";
      14: return "threshold_low";
      15: return "threshold_high";
      16: return "sampled_noise";
      default: return "amplifier_noise";
    endcase
  endfunction

  function string parameter_name(input int index);
    int field;
    if (index < GLOBAL_COUNT)
      return global_name(index);
    field = index - GLOBAL_COUNT;
    return $sformatf("s%0d_%s", field / STAGE_FIELDS + 1, field_name(field % STAGE_FIELDS));
  endfunction

  function int parameter_index(input string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_name(index) == name)
        return index;
    return -1;
  endfunction

  function real stage_value(input int stage, input int field);
    return value_of[GLOBAL_COUNT + (stage - 1) * STAGE_FIELDS + field];
  endfunction

  // Parameter file

  task set_parameter(input string name, input string text);
    int    index, fields;
    real   value;
    string rest;
    index = parameter_index(name);
    if (index < 0)
      $fatal(1, "unknown model parameter '%s'", name);
    if (given[index])
      $fatal(1, "model parameter %s given twice", name);
    if (index == 0) begin
      corner = text;
    end else begin
      fields = $sscanf(text, "%g%s", value, rest);
      if (fields != 1)
        $fatal(1, "model parameter %s: '%s' is not a number", name, text);
      value_of[index] = value;
    end
    given[index] = 1'b1;
  endtask

  task clear_parameters();
    for (int index = 0; index < PARAMETER_COUNT; index++)
      given[index] = 1'b0;
  endtask

  task read_parameters(input string path);
    int    file, fields, line_number, hash;
    string line, name, text, rest;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      hash = -1;
      for (int position = 0; position < line.len(); position++)
        if (hash < 0 && line[position] == "#")
          hash = position;
      if (hash >= 0)
        line = line.substr(0, hash - 1);
      name = "";
      text = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0 || name == "")
        continue;
      if (fields != 2)
        $fatal(1, "%s line %0d: expected 'name value'", path, line_number);
      set_parameter(name, text);
    end
    $fclose(file);
    apply_parameters();
  endtask

  localparam int ANY_SIGN = 0;
  localparam int NOT_NEGATIVE = 1;
  localparam int POSITIVE = 2;

  function int value_rule(input int index);
    int field;
    if (index < GLOBAL_COUNT)
      return (index == 3) ? NOT_NEGATIVE : (index >= 4) ? ANY_SIGN : POSITIVE;
    field = (index - GLOBAL_COUNT) % STAGE_FIELDS;
    if (field >= 13 && field <= 15)
      return ANY_SIGN;
    return (field >= 4 && field <= 7 || field >= 16) ? NOT_NEGATIVE : POSITIVE;
  endfunction

  // Every name is required, and each value must have its sign.
  task apply_parameters();
    for (int index = 1; index < PARAMETER_COUNT; index++) begin
      if (!given[index])
        $fatal(1, "model parameter %s is missing", parameter_name(index));
      if (value_rule(index) == NOT_NEGATIVE && value_of[index] < 0.0)
        $fatal(1, "model parameter %s is negative", parameter_name(index));
      if (value_rule(index) == POSITIVE && !(value_of[index] > 0.0))
        $fatal(1, "model parameter %s must be positive", parameter_name(index));
    end
    if (!given[0])
      $fatal(1, "model parameter corner is missing");

    vref = value_of[1];
    t_amp = value_of[2];
    comparator_sigma = value_of[3];
    for (int level = 0; level < 3; level++)
      flash_threshold[level] = value_of[4 + level];

    for (int stage = 1; stage <= STAGES; stage++) begin
      c1p[stage] = stage_value(stage, 0);
      c1n[stage] = stage_value(stage, 1);
      c2p[stage] = stage_value(stage, 2);
      c2n[stage] = stage_value(stage, 3);
      c1p_sigma[stage] = stage_value(stage, 4);
      c1n_sigma[stage] = stage_value(stage, 5);
      c2p_sigma[stage] = stage_value(stage, 6);
      c2n_sigma[stage] = stage_value(stage, 7);
      a0[stage] = stage_value(stage, 8);
      beta[stage] = stage_value(stage, 9);
      tau[stage] = stage_value(stage, 10);
      slew[stage] = stage_value(stage, 11);
      swing[stage] = stage_value(stage, 12);
      offset[stage] = stage_value(stage, 13);
      threshold_low[stage] = stage_value(stage, 14);
      threshold_high[stage] = stage_value(stage, 15);
      sampled_noise[stage] = stage_value(stage, 16);
      amplifier_noise[stage] = stage_value(stage, 17);
      closed_loop_error[stage] = 1.0 + 1.0 / (a0[stage] * beta[stage]);
      knee[stage] = slew[stage] * tau[stage];
      linear_settling[stage] = 1.0 - $exp(-t_amp / tau[stage]);
    end
  endtask

  // Random numbers

  // $dist_normal returns whole numbers, so we draw at 2^24 counts per sigma and scale back. Each die
  // seeds its two streams from the run's seed and its own number, so it never depends on the dies
  // before it, and noise on or off leaves its mismatch draws alone.
  localparam int NORMAL_SCALE = 1 << 24;

  integer mismatch_seed, noise_seed;

  function longint unsigned mix(input longint unsigned value);
    value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
    value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
    return value ^ (value >> 31);
  endfunction

  function integer stream_seed(input longint unsigned seed, input int die, input int stream);
    return 32'(mix(mix(seed + 64'h9E3779B97F4A7C15) + 64'(die) * 64'hD6E8FEB86659FD93
                   + 64'(stream) * 64'hA0761D6478BD642F));
  endfunction

  function real mismatch_normal();
    return $dist_normal(mismatch_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
  endfunction

  // Die

  function real drawn_capacitor(input real nominal, input real sigma);
    return mismatch_enabled ? nominal + sigma * mismatch_normal() : nominal;
  endfunction

  function real drawn_offset();
    return mismatch_enabled ? comparator_sigma * mismatch_normal() : 0.0;
  endfunction

  // Draws come in a fixed order: per stage C1p, C1n, C2p, C2n, then the high and low comparators,
  // then the flash from its low threshold up.
  task draw_die(input longint unsigned seed, input int die);
    real drawn_c1p, drawn_c1n, drawn_c2p, drawn_c2n;
    mismatch_seed = stream_seed(seed, die, MISMATCH_STREAM);
    noise_seed = stream_seed(seed, die, NOISE_STREAM);
    for (int stage = 1; stage <= STAGES; stage++) begin
      drawn_c1p = drawn_capacitor(c1p[stage], c1p_sigma[stage]);
      drawn_c1n = drawn_capacitor(c1n[stage], c1n_sigma[stage]);
      drawn_c2p = drawn_capacitor(c2p[stage], c2p_sigma[stage]);
      drawn_c2n = drawn_capacitor(c2n[stage], c2n_sigma[stage]);
      ratio[stage] = (drawn_c2p / drawn_c1p + drawn_c2n / drawn_c1n) / 2.0;
      offset_high[stage] = drawn_offset();
      offset_low[stage] = drawn_offset();
    end
    for (int level = 0; level < 3; level++)
      flash_offset[level] = drawn_offset();
  endtask

  // Repair

  // A repaired stage has a gain of exactly 2, settles fully, never clips, adds no offset or noise,
  // and decides on the nominal thresholds. Its noise draws are still taken, so every other stage
  // sees the same noise as on the unrepaired die. Call it after draw_die, which sets the ratio and
  // the comparator offsets again. Stage STAGES + 1 is the flash.
  task make_ideal(input int stage);
    if (stage >= 1 && stage <= STAGES) begin
      ratio[stage] = 1.0;
      closed_loop_error[stage] = 1.0;
      linear_settling[stage] = 1.0;
      knee[stage] = 1.0e30;
      swing[stage] = 1.0e30;
      offset[stage] = 0.0;
      threshold_low[stage] = -vref / 4.0;
      threshold_high[stage] = vref / 4.0;
      offset_low[stage] = 0.0;
      offset_high[stage] = 0.0;
      sampled_noise[stage] = 0.0;
      amplifier_noise[stage] = 0.0;
    end else if (stage == STAGES + 1) begin
      for (int level = 0; level < 3; level++) begin
        flash_threshold[level] = (level - 1) * vref / 2.0;
        flash_offset[level] = 0.0;
      end
    end else begin
      $fatal(1, "no stage %0d to repair", stage);
    end
  endtask

  // Stage equations

  // The output starts from 0 V, because ph1 shorts it. It slews while the linear rate would
  // exceed the slew rate, then settles with tau. Everything is inline, because each call costs
  // Icarus as much as several lines of arithmetic.
  task convert_stage(input int stage, input real stage_input);
    real sampled, target, settled, magnitude, sign, slewing_time;
    int  decision;

    // sampling
    sampled = stage_input;
    if (noise_enabled)
      sampled = sampled + sampled_noise[stage] * $dist_normal(noise_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);

    // sub-ADC
    if (sampled > threshold_high[stage] + offset_high[stage])
      decision = 1;
    else if (sampled < threshold_low[stage] + offset_low[stage])
      decision = -1;
    else
      decision = 0;
    code[stage] = 2'(decision + 1);

    // amplification
    target = ((1.0 + ratio[stage]) * sampled - ratio[stage] * decision * vref) / closed_loop_error[stage]
             + offset[stage];

    // settling and slewing
    sign = (target < 0.0) ? -1.0 : 1.0;
    magnitude = sign * target;
    if (magnitude <= knee[stage]) begin
      settled = target * linear_settling[stage];
    end else begin
      slewing_time = (magnitude - knee[stage]) / slew[stage];
      if (t_amp <= slewing_time)
        settled = sign * slew[stage] * t_amp;
      else
        settled = sign * (magnitude - knee[stage] * $exp((slewing_time - t_amp) / tau[stage]));
    end

    // clipping and amplifier noise
    if (settled > swing[stage])
      settled = swing[stage];
    else if (settled < -swing[stage])
      settled = -swing[stage];
    if (noise_enabled)
      settled = settled + amplifier_noise[stage] * $dist_normal(noise_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    residue[stage] = settled;
  endtask

  // A residue exactly on a flash threshold counts as above it, as floor() does in the ideal code.
  task convert_flash(input real stage_input);
    flash_code = 2'b00;
    for (int level = 0; level < 3; level++)
      if (stage_input >= flash_threshold[level] + flash_offset[level])
        flash_code = flash_code + 2'b01;
  endtask

  // Pipeline

  // Odd stages and the flash sample on the rising edge, even stages on the falling edge. Each
  // stage reads a residue that was written half a period earlier, so the two blocks never race.
  always @(posedge clk) begin
    convert_stage(1, vin);
    convert_stage(3, residue[2]);
    convert_stage(5, residue[4]);
    convert_flash(residue[6]);
    b1 <= #(DECISION_DELAY) code[1];
    b3 <= #(DECISION_DELAY) code[3];
    b5 <= #(DECISION_DELAY) code[5];
    bf <= #(DECISION_DELAY) flash_code;
  end

  always @(negedge clk) begin
    convert_stage(2, residue[1]);
    convert_stage(4, residue[3]);
    convert_stage(6, residue[5]);
    b2 <= #(DECISION_DELAY) code[2];
    b4 <= #(DECISION_DELAY) code[4];
    b6 <= #(DECISION_DELAY) code[6];
  end

  // Correction
  betapipe_correct correct (.clk, .rst_n, .pd(1'b0), .b1, .b2, .b3, .b4, .b5, .b6, .bf, .d, .valid);

endmodule
