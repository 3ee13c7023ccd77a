// Digital correction for the Betapipe pipeline.
// Odd stages and the flash decide just after clk rises and are captured on the falling edge, even
// stages decide after clk falls and are captured on the rising edge. Shift registers in the rising
// domain line the seven codes of one sample up, and the redundant sum is registered four cycles
// after stage 1 samples. valid rises with the first output whose codes were all captured after reset.
// pd clears valid at once and holds d, as the stages hold their codes. When pd falls the count starts
// again, so valid returns with the first sample whose codes were all taken after pd fell.

module betapipe_correct (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] b1,
    input  logic [1:0] b2,
    input  logic [1:0] b3,
    input  logic [1:0] b4,
    input  logic [1:0] b5,
    input  logic [1:0] b6,
    input  logic [1:0] bf,
    output logic [7:0] d,
    output logic       valid
);

  // A 1.5-bit stage never gives 11. Read it as 10 so that a stray code cannot wrap the sum.
  function automatic logic [1:0] stage_code(input logic [1:0] code);
    return (code == 2'b11) ? 2'b10 : code;
  endfunction

  // falling-edge capture
  logic [1:0] b1_fall, b3_fall, b5_fall, bf_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b1_fall <= '0;
      b3_fall <= '0;
      b5_fall <= '0;
      bf_fall <= '0;
    end else begin
      b1_fall <= stage_code(b1);
      b3_fall <= stage_code(b3);
      b5_fall <= stage_code(b5);
      bf_fall <= bf;
    end
  end

  // rising-edge capture and alignment
  // Each shift register takes its newest code in the low bits and hands the oldest to the sum.
  logic [5:0] b1_shift;
  logic [5:0] b2_shift;
  logic [3:0] b3_shift;
  logic [3:0] b4_shift;
  logic [1:0] b5_shift;
  logic [1:0] b6_shift;
  logic [2:0] fill;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b1_shift <= '0;
      b2_shift <= '0;
      b3_shift <= '0;
      b4_shift <= '0;
      b5_shift <= '0;
      b6_shift <= '0;
      d        <= '0;
    end else if (!pd) begin
      b1_shift <= {b1_shift[3:0], b1_fall};
      b2_shift <= {b2_shift[3:0], stage_code(b2)};
      b3_shift <= {b3_shift[1:0], b3_fall};
      b4_shift <= {b4_shift[1:0], stage_code(b4)};
      b5_shift <= b5_fall;
      b6_shift <= stage_code(b6);

      d <= {b1_shift[5:4], 6'b0}
         + {1'b0, b2_shift[5:4], 5'b0}
         + {2'b0, b3_shift[3:2], 4'b0}
         + {3'b0, b4_shift[3:2], 3'b0}
         + {4'b0, b5_shift, 2'b0}
         + {5'b0, b6_shift, 1'b0}
         + {6'b0, bf_fall};
    end
  end

  // fill counts the rising edges since reset or power-down ended
  // The first sample taken after either reaches d on the fifth rising edge.
  logic run_n;
  assign run_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      fill  <= '0;
      valid <= 1'b0;
    end else begin
      if (fill != 3'd4)
        fill <= fill + 3'd1;
      valid <= (fill == 3'd4);
    end
  end

endmodule
