// rx_bist
`timescale 1ns / 100ps

module rx_bist #(
    parameter int SETTLE_BITS = 2500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       rx_data,
    output logic       inj_data,
    output logic [7:0] err_count,
    output logic       done,
    output logic       pass
);

  // Fill the checker history with received bits before the first count
  localparam int START = (SETTLE_BITS < 8) ? 8 : SETTLE_BITS;
  localparam int LAST = START + 127;
  localparam int COUNT_WIDTH = $clog2(LAST + 1);

  logic [6:0] prbs;
  logic [6:0] history;
  logic       sample;
  logic [COUNT_WIDTH-1:0] count;
  logic [6:0] ones;
  logic       error;
  logic [7:0] errors_next;
  logic [6:0] ones_next;
  logic       locked;

  // Capture the slicer output on the falling edge, half a period after it decides
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample <= 1'b0;
    else if (!test_en) sample <= 1'b0;
    else sample <= rx_data;
  end

  // Generate PRBS7 (x^7 + x^6 + 1) on the rising edge, so d[n] = d[n-6] ^ d[n-7]
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prbs <= 7'h7e;
    else if (!test_en) prbs <= 7'h7e;
    else prbs <= {prbs[5:0], prbs[5] ^ prbs[6]};
  end

  assign inj_data = prbs[0];

  // Check the received stream against its own history
  assign error = sample ^ history[5] ^ history[6];
  assign errors_next = err_count + {7'd0, error};
  assign ones_next = ones + {6'd0, sample};
  assign locked = (ones_next == 7'd64);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 7'd0;
      count <= '0;
      ones <= 7'd0;
      err_count <= 8'd0;
      done <= 1'b0;
      pass <= 1'b0;
    end else if (!test_en) begin
      history <= 7'd0;
      count <= '0;
      ones <= 7'd0;
      err_count <= 8'd0;
      done <= 1'b0;
      pass <= 1'b0;
    end else if (!done) begin
      history <= {history[5:0], sample};
      count <= count + 1'b1;
      if (count >= COUNT_WIDTH'(START)) begin
        ones <= ones_next;
        err_count <= errors_next;
      end

      // Flag a window without 64 ones as lost lock in the top bit, so a stuck input fails
      if (count == COUNT_WIDTH'(LAST - 1)) begin
        done <= 1'b1;
        pass <= locked && (errors_next == 8'd0);
        err_count <= {!locked, errors_next[6:0]};
      end
    end
  end

endmodule
