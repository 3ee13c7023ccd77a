// Conversion testbench of the real-number model: parameter file and input list in, codes out
`timescale 1ns/1ps

module convert_tb;

  localparam real PERIOD = 100.0;
  localparam int  LATENCY = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [1:0] b1, b2, b3, b4, b5, b6, bf;
  logic [7:0] d;
  logic       valid;

  betapipe_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  string           params_path, inputs_path, out_path, list_path, line, rest;
  int              dies, noise, mismatch, repair, file, out_file, fields, line_number, number;
  longint unsigned seed;
  real             value;
  real             inputs [$];
  int              die_numbers [$];

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("inputs=%s", inputs_path))
      $fatal(1, "no +inputs=FILE given");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no +out=FILE given");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "no +seed=S given");
    if (!$value$plusargs("dies=%d", dies))
      dies = 1;
    if (!$value$plusargs("noise=%d", noise))
      noise = 1;
    if (!$value$plusargs("mismatch=%d", mismatch))
      mismatch = 1;
    if (!$value$plusargs("repair=%d", repair))
      repair = 0;
    if (dies < 1)
      $fatal(1, "+dies must be at least 1");

    // die numbers to convert, one a line, in place of dies 0 to dies - 1
    if ($value$plusargs("die_list=%s", list_path)) begin
      file = $fopen(list_path, "r");
      if (file == 0)
        $fatal(1, "cannot open %s", list_path);
      line_number = 0;
      while ($fgets(line, file)) begin
        line_number++;
        fields = $sscanf(line, "%d%s", number, rest);
        if (fields != 1 || number < 0)
          $fatal(1, "%s line %0d: '%s' is not one die number", list_path, line_number, line);
        die_numbers.push_back(number);
      end
      $fclose(file);
      if (die_numbers.size() == 0)
        $fatal(1, "%s holds no die numbers", list_path);
    end else begin
      for (int die = 0; die < dies; die++)
        die_numbers.push_back(die);
    end

    model.read_parameters(params_path);
    model.noise_enabled = (noise != 0);
    model.mismatch_enabled = (mismatch != 0);

    // inputs, one voltage a line
    file = $fopen(inputs_path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", inputs_path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      fields = $sscanf(line, "%g%s", value, rest);
      if (fields != 1)
        $fatal(1, "%s line %0d: '%s' is not one voltage", inputs_path, line_number, line);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "%s holds no inputs", inputs_path);

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write %s", out_path);

    @(negedge clk);
    foreach (die_numbers[index]) begin
      int die;
      die = die_numbers[index];
      rst_n = 1'b0;
      model.draw_die(seed, die);
      if (repair != 0)
        model.make_ideal(repair);
      vin = inputs[0];
      $fdisplay(out_file, "# die %0d", die);

      // Reset is released between edges, so the next rising edge takes sample 0.
      #(PERIOD / 4) rst_n = 1'b1;
      for (int sample = 0; sample < inputs.size() + LATENCY; sample++) begin
        @(posedge clk);
        #1;
        if (sample >= LATENCY) begin
          if ($isunknown(d))
            $fatal(1, "die %0d: unknown code for input %0d", die, sample - LATENCY);
          if (valid !== 1'b1)
            $fatal(1, "die %0d: valid low at the code of input %0d", die, sample - LATENCY);
          $fdisplay(out_file, "%0d", d);
        end
        @(negedge clk);
        if (sample + 1 < inputs.size())
          vin = inputs[sample + 1];
      end
    end

    $fclose(out_file);
    $display("converted %0d inputs on %0d dies", inputs.size(), die_numbers.size());
    $finish;
  end

endmodule
