// rx_bist reset testbench
`timescale 1ns / 100ps

module rx_bist_reset_tb;

  localparam int SETTLE_BITS = 16;
  localparam int LAST = SETTLE_BITS + 127;
  localparam int WIDTH = 11;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic rx_data = 1'b0;
  logic inj_data;
  logic [7:0] err_count;
  logic done;
  logic pass;

  rx_bist #(
      .SETTLE_BITS(SETTLE_BITS)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .rx_data(rx_data),
      .inj_data(inj_data),
      .err_count(err_count),
      .done(done),
      .pass(pass)
  );

  // 20 MHz bit clock
  always #25 clk = ~clk;

  // Stop a run that hangs, by clock count
  int most_clocks;
  int clocks = 0;

  initial begin
    if (!$value$plusargs("most_clocks=%d", most_clocks)) most_clocks = 100000;
  end

  always @(posedge clk) begin
    clocks <= clocks + 1;
    if (clocks >= most_clocks) begin
      $display("timeout: %0d clocks", clocks);
      $fatal(1, "rx_bist_reset_tb ran past its clock limit");
    end
  end

  // Drive a known received pattern
  always @(posedge clk) rx_data <= clocks[0] ^ clocks[2];

  // Record every output bit found at x or z once reset has been asserted
  logic watching = 1'b0;
  logic [WIDTH-1:0] unknown = '0;
  int checks = 0;

  task automatic check_outputs;
    logic [WIDTH-1:0] outputs;
    outputs = {inj_data, err_count, done, pass};
    checks++;
    for (int k = 0; k < WIDTH; k++) begin
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
    end
  endtask

  always @(negedge clk) if (watching) check_outputs();
  always @(posedge clk) if (watching) #1 check_outputs();

  function automatic string bit_name(input int k);
    if (k == 10) return "inj_data";
    if (k >= 2) return $sformatf("err_count[%0d]", k - 2);
    if (k == 1) return "done";
    return "pass";
  endfunction

  initial begin
    string names;
    int count;

    // Assert reset before the first clock edge
    #5 rst_n = 1'b0;
    #1 watching = 1'b1;
    check_outputs();

    // Reset held, then released with TEST_EN low
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // A whole test with TEST_EN high
    #1 test_en = 1'b1;
    repeat (LAST + 16) @(posedge clk);

    // Reset again with TEST_EN held high, then idle
    #10 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 test_en = 1'b0;
    repeat (4) @(posedge clk);
    #1 watching = 1'b0;

    names = "";
    count = 0;
    for (int k = WIDTH - 1; k >= 0; k--) begin
      if (unknown[k]) begin
        count++;
        names = {names, " ", bit_name(k)};
      end
    end
    if (checks == 0) $display("case reset_known: FAIL no output was checked");
    else if (count == 0) $display("case reset_known: PASS");
    else $display("case reset_known: FAIL expected no unknown output over %0d checks, got x or z on%s", checks, names);
    $display("unknown outputs: %0d", count);
    $display("summary: 1 cases, %0d failed", (checks == 0 || count != 0) ? 1 : 0);
    $finish(0);
  end

endmodule
