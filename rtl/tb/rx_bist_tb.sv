// rx_bist testbench
`timescale 1ns / 100ps

module rx_bist_tb #(
    parameter int SETTLE_BITS = 16
);

  // The RTL floors the settle count at eight so the checker history is full.
  // Its counter starts at 0 on the first enabled rising edge and the window
  // holds counts START to LAST - 1, so done rises on enabled edge LAST.
  localparam int START = (SETTLE_BITS < 8) ? 8 : SETTLE_BITS;
  localparam int WINDOW = 127;
  localparam int LAST = START + WINDOW;
  localparam int LENGTH = LAST + 3 * WINDOW;
  localparam int HOLD = 16;
  localparam int GRACE = 32;

  localparam int FOLLOW = 0;
  localparam int STUCK_0 = 1;
  localparam int STUCK_1 = 2;
  localparam int INVERT = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  // PRBS7 reference from its recurrence, seeded with seven ones
  logic reference[0:LENGTH-1];

  initial begin
    for (int n = 0; n < LENGTH; n++) begin
      reference[n] = ((n >= 6) ? reference[n-6] : 1'b1) ^ ((n >= 7) ? reference[n-7] : 1'b1);
    end
  end

  // Count enabled rising edges since the last restart
  int bit_index = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || !test_en) bit_index <= 0;
    else bit_index <= bit_index + 1;
  end

  // Stop a run that hangs, by clock count
  int most_clocks;
  int clocks = 0;

  initial begin
    if (!$value$plusargs("most_clocks=%d", most_clocks)) most_clocks = 1000000;
  end

  always @(posedge clk) begin
    clocks <= clocks + 1;
    if (clocks >= most_clocks) begin
      $display("timeout: %0d clocks", clocks);
      $fatal(1, "rx_bist_tb ran past its clock limit");
    end
  end

  // Receiver model
  // The slicer decides on the rising edge and holds DOUT until the next one. The
  // received bit with index m is the one the BIST counts when bit_index reaches m.
  int latency = 2;
  int behaviour = FOLLOW;
  logic [31:0] sent = '0;
  logic flip_at[0:LENGTH-1];

  always @(posedge clk) begin : receiver
    int index;
    logic decided;
    sent = {sent[30:0], inj_data};
    index = (rst_n && test_en) ? bit_index + 1 : 0;
    case (behaviour)
      STUCK_0: decided = 1'b0;
      STUCK_1: decided = 1'b1;
      INVERT:  decided = !sent[latency-1];
      default: decided = sent[latency-1];
    endcase
    if (index < LENGTH && flip_at[index]) decided = !decided;
    rx_data <= decided;
  end

  // Output monitor
  int inj_misses = 0;
  int output_misses = 0;
  logic captured[0:LENGTH-1];

  always @(negedge clk) begin
    if (bit_index < LENGTH) begin
      captured[bit_index] = inj_data;
      if (inj_data !== reference[bit_index]) inj_misses++;
    end
    if (done !== (bit_index >= LAST)) output_misses++;
    if (done !== 1'b1 && pass !== 1'b0) output_misses++;
    if (!rst_n && (err_count !== 8'd0 || pass !== 1'b0)) output_misses++;
  end

  // Case bookkeeping
  int cases = 0;
  int failures = 0;
  int expected_errors;
  int expected_ones;

  task automatic report(input string name, input string problem);
    cases++;
    if (problem == "") begin
      $display("case %s: PASS", name);
    end else begin
      failures++;
      $display("case %s: FAIL %s", name, problem);
    end
  endtask

  task automatic clear_plan;
    for (int n = 0; n < LENGTH; n++) flip_at[n] = 1'b0;
    expected_errors = 0;
    expected_ones = 64;
  endtask

  // Idle the BIST, set up the receiver, then raise TEST_EN
  task automatic restart(input int latency_bits, input int behaviour_kind);
    @(posedge clk);
    #1 test_en = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    latency = latency_bits;
    behaviour = behaviour_kind;
    clear_plan();
    inj_misses = 0;
    output_misses = 0;
    test_en = 1'b1;
  endtask

  // Flip received bit m and count what the checker sees of it
  // A flip gives errors at m, m + 6 and m + 7, so flips must lie eight bits apart.
  task automatic plant(input int index);
    for (int n = index - 7; n <= index + 7; n++) begin
      if (n >= 0 && n < LENGTH && flip_at[n]) $fatal(1, "planted flips at %0d and %0d overlap", n, index);
    end
    if (index < latency) $fatal(1, "flip at %0d lies before the first received PRBS bit", index);
    flip_at[index] = 1'b1;
    if (index >= START && index < LAST) expected_errors++;
    if (index + 6 >= START && index + 6 < LAST) expected_errors++;
    if (index + 7 >= START && index + 7 < LAST) expected_errors++;
    if (index >= START && index < LAST) expected_ones += reference[index-latency] ? -1 : 1;
  endtask

  task automatic wait_index(input int index);
    while (bit_index < index) @(posedge clk);
    #1;
  endtask

  // Wait for done, check that the result holds, and report
  task automatic finish_case(input string name);
    int rise;
    logic [7:0] want_count;
    logic want_pass;
    logic [7:0] got_count;
    logic got_pass;
    int changes;
    string problem;

    rise = -1;
    while (rise < 0 && bit_index <= LAST + GRACE) begin
      @(negedge clk);
      if (done === 1'b1) rise = bit_index;
    end
    got_count = err_count;
    got_pass = pass;
    changes = 0;
    repeat (HOLD) begin
      @(negedge clk);
      if (err_count !== got_count || pass !== got_pass || done !== 1'b1) changes++;
    end

    want_count = {expected_ones != 64, 7'(expected_errors)};
    want_pass = (expected_ones == 64) && (expected_errors == 0);
    problem = "";
    if (rise != LAST || got_count !== want_count || got_pass !== want_pass || changes != 0 ||
        inj_misses != 0 || output_misses != 0) begin
      problem = $sformatf(
          "expected err_count %02h pass %0d done after %0d clocks, got err_count %02h pass %0b done after %0d clocks (%0d result changes, %0d inj_data misses, %0d output misses)",
          want_count, want_pass, LAST, got_count, got_pass, rise, changes, inj_misses, output_misses);
    end
    report(name, problem);
  endtask

  // Check inj_data against the reference and against PRBS7's own properties
  task automatic check_prbs(input string name);
    int bits;
    int ones;
    int misses;
    string problem;

    bits = 2 * WINDOW + 7;
    wait_index(bits);
    ones = 0;
    misses = 0;
    for (int n = 0; n < WINDOW; n++) ones += captured[n];
    for (int n = 7; n < bits; n++) begin
      if (captured[n] !== (captured[n-6] ^ captured[n-7])) misses++;
    end
    for (int n = 0; n + WINDOW < bits; n++) begin
      if (captured[n] !== captured[n+WINDOW]) misses++;
    end
    problem = "";
    if (inj_misses != 0 || misses != 0 || ones != 64) begin
      problem = $sformatf("expected inj_data to match the reference with 64 ones in 127, got %0d reference misses, %0d recurrence or period misses, %0d ones",
                          inj_misses, misses, ones);
    end
    report(name, problem);
  endtask

  initial begin
    clear_plan();

    // Hold reset over the first clocks
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;

    restart(2, FOLLOW);
    check_prbs("prbs_sequence");

    restart(2, FOLLOW);
    finish_case("clean_latency_2");

    restart(5, FOLLOW);
    finish_case("clean_latency_5");

    restart(2, FOLLOW);
    plant(START + 40);
    finish_case("one_error");

    restart(3, FOLLOW);
    plant(START + 20);
    plant(START + 61);
    plant(START + 100);
    finish_case("three_errors");

    // Settle count: a flip eight bits before the window must not count
    restart(2, FOLLOW);
    plant(START - 8);
    finish_case("settle_error");

    // The last settle bit still reaches the window through the checker history
    restart(2, FOLLOW);
    plant(START - 1);
    finish_case("settle_boundary");

    restart(2, FOLLOW);
    plant(START);
    finish_case("window_first_bit");

    restart(2, FOLLOW);
    plant(LAST - 1);
    finish_case("window_last_bit");

    restart(2, FOLLOW);
    plant(LAST);
    finish_case("window_after");

    // A stuck or inverted DOUT, with the checker sums and ones worked out by hand
    restart(2, STUCK_0);
    expected_errors = 0;
    expected_ones = 0;
    finish_case("stuck_at_0");

    restart(2, STUCK_1);
    expected_errors = WINDOW;
    expected_ones = WINDOW;
    finish_case("stuck_at_1");

    restart(2, INVERT);
    expected_errors = WINDOW;
    expected_ones = WINDOW - 64;
    finish_case("inverted");

    // Drop TEST_EN mid-window after a flip, which must be forgotten
    restart(2, FOLLOW);
    plant(START + 30);
    wait_index(START + 60);
    test_en = 1'b0;
    clear_plan();
    repeat (5) @(posedge clk);
    #1 test_en = 1'b1;
    finish_case("test_en_drop");

    // Assert reset mid-window with TEST_EN held high
    restart(2, FOLLOW);
    plant(START + 30);
    wait_index(START + 60);
    #9 rst_n = 1'b0;
    clear_plan();
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    finish_case("reset_mid_window");

    $display("summary: %0d cases, %0d failed", cases, failures);
    $finish(0);
  end

endmodule
