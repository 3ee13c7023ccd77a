// Replays stage codes recorded from the transistor chain through the correction logic
`timescale 1ns/1ps

module replay_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [1:0] b1 = '0, b2 = '0, b3 = '0, b4 = '0, b5 = '0, b6 = '0, bf = '0;
  logic [7:0] d;
  logic       valid;

  betapipe_correct dut (.*);

  string      codes_path, out_path;
  int         codes_file, out_file, line_number, fields, rising_edges;
  byte        edge_kind;
  realtime    edge_time;
  logic [1:0] code [7];

  initial begin
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "no +codes=FILE given");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no +out=FILE given");
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "cannot open %s", codes_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write %s", out_path);

    // one line per edge
    line_number = 0;
    rising_edges = 0;
    while (!$feof(codes_file)) begin
      fields = $fscanf(codes_file, " %c %b %b %b %b %b %b %b",
                       edge_kind, code[0], code[1], code[2], code[3], code[4], code[5], code[6]);
      if (fields <= 0)
        break;
      line_number++;
      if (fields != 8)
        $fatal(1, "%s line %0d: expected an edge and seven codes", codes_path, line_number);
      if (edge_kind != (clk ? "f" : "r"))
        $fatal(1, "%s line %0d: edge '%c' out of turn", codes_path, line_number, edge_kind);

      // Edges are placed on an absolute 50 ns grid, so the writes below never stretch the period.
      edge_time = 50.0 * line_number;
      #(edge_time - 25.0 - $realtime);
      {b1, b2, b3, b4, b5, b6, bf} = {code[0], code[1], code[2], code[3], code[4], code[5], code[6]};
      #(edge_time - $realtime);
      clk = ~clk;

      if (clk) begin
        rising_edges++;
        #1 $fdisplay(out_file, "%0d %0d", d, valid);
        // Reset is held through the first two rising edges, then released between edges.
        if (rising_edges == 2)
          #9 rst_n = 1'b1;
      end
    end

    if (line_number == 0)
      $fatal(1, "%s holds no codes", codes_path);
    $fclose(codes_file);
    $fclose(out_file);
    $display("replayed %0d edges, %0d rising", line_number, rising_edges);
    $finish;
  end

endmodule
