`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int ROUNDS = 40;

  logic        clk;
  logic        rst_n;
  logic        en;
  logic        we;
  logic [3:0]  addr;
  logic [15:0] din;
  wire  [3:0]  a_q;
  wire  [15:0] d_q;
  wire         pch_n;
  wire         wlen;
  wire         wden;
  wire         sen;

  gomra_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .we    (we),
    .addr  (addr),
    .din   (din),
    .a_q   (a_q),
    .d_q   (d_q),
    .pch_n (pch_n),
    .wlen  (wlen),
    .wden  (wden),
    .sen   (sen)
  );

  int unsigned seed;
  int unsigned samples = 0;
  int unsigned unknown_outputs = 0;
  int unsigned reset_value_errors = 0;
  bit          cleared = 1'b0;  // RST_N has been low across a rising edge
  bit          edge_in_reset = 1'b0;
  bit          running = 1'b0;

  // CLOCK
  initial begin
    clk = 1'bx;
    #3;
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  always @(posedge clk)
    if (rst_n === 1'b0) begin
      cleared = 1'b1;
      edge_in_reset = 1'b1;
    end

  always @(negedge rst_n)
    edge_in_reset = 1'b0;

  // CHECKS
  // Every output is sampled four times a cycle, away from the edges, from
  // the first rising edge in reset on. In reset the enables must be low, and
  // the registers cleared once a rising edge has passed, because their clear
  // is synchronous.
  task automatic sample(input string where);
    logic [23:0] outputs;
    outputs = {a_q, d_q, pch_n, wlen, wden, sen};
    samples++;
    for (int i = 0; i < 24; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_outputs++;
    if (rst_n === 1'b0 && (outputs[3:0] !== 4'd0 || (edge_in_reset && outputs !== 24'd0))) begin
      reset_value_errors++;
      if (reset_value_errors <= 10)
        $display("seq_reset: %0.3f ns %s: outputs %b in reset", $realtime, where, outputs);
    end else if ($isunknown(outputs) && unknown_outputs <= 240)
      $display("seq_reset: %0.3f ns %s: outputs %b", $realtime, where, outputs);
  endtask

  initial begin
    wait (running);
    forever begin
      #(PERIOD_NS / 4);
      #0.37;
      if (cleared)
        sample(rst_n === 1'b0 ? "in reset" : "after release");
    end
  end

  // STIMULUS
  function automatic logic random_bit(input bit allow_unknown);
    int unsigned pick;
    pick = $urandom(seed) % 3;
    seed = seed + 1;
    if (allow_unknown && pick == 2)
      return 1'bx;
    return pick[0];
  endfunction

  task automatic drive_inputs(input bit allow_unknown);
    en = random_bit(allow_unknown);
    we = random_bit(allow_unknown);
    for (int i = 0; i < 4; i++)
      addr[i] = random_bit(allow_unknown);
    for (int i = 0; i < 16; i++)
      din[i] = random_bit(allow_unknown);
  endtask

  task automatic wait_random(input real low, input real high);
    real span;
    span = low + (high - low) * ($urandom(seed) % 1000) / 1000.0;
    seed = seed + 1;
    #(span);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    // POWER-UP
    rst_n = 1'bx;
    en = 1'bx;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    #7;
    running = 1'b1;

    for (int round = 0; round < ROUNDS; round++) begin

      // RESET WITH UNKNOWN AND RANDOM INPUTS
      // Reset falls anywhere in the cycle and is held for two to five edges
      // while the inputs change, X or not, at random times.
      rst_n = 1'b0;
      repeat (8 + $urandom(seed) % 12) begin
        seed = seed + 1;
        drive_inputs(1'b1);
        wait_random(0.4, PERIOD_NS / 2);
      end
      seed = seed + 1;

      // RELEASE AND TRAFFIC
      // Known inputs from 1 ns before the release, which falls anywhere in
      // the cycle, then random known traffic.
      drive_inputs(1'b0);
      #1;
      rst_n = 1'b1;
      repeat (6 + $urandom(seed) % 20) begin
        seed = seed + 1;
        wait_random(0.4, PERIOD_NS);
        drive_inputs(1'b0);
      end
      seed = seed + 1;
      wait_random(0.0, PERIOD_NS);
    end

    rst_n = 1'b0;
    #(3 * PERIOD_NS);
    $display("samples = %0d", samples);
    $display("reset_value_errors = %0d", reset_value_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("seq_reset: done");
    $finish;
  end

endmodule
