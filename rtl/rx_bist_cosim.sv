// rx_bist_cosim
`timescale 1ns / 100ps

// Bench-only wrapper for ngspice d_cosim. One vector each way, ascending,
// so that element k of the ngspice port list is bit k here.
module rx_bist_cosim #(
    parameter int SETTLE_BITS = 16
) (
    input  wire [0:3]  digital_in,
    output wire [0:10] digital_out
);

  wire [7:0] err_count;

  rx_bist #(
      .SETTLE_BITS(SETTLE_BITS)
  ) bist (
      .clk(digital_in[0]),
      .rst_n(digital_in[1]),
      .test_en(digital_in[2]),
      .rx_data(digital_in[3]),
      .inj_data(digital_out[0]),
      .err_count(err_count),
      .done(digital_out[1]),
      .pass(digital_out[2])
  );

  assign digital_out[3:10] = err_count;

endmodule
