// Behavioural model of the GOMRA macro for simulation in a chip.
`timescale 1ns / 1ps

module gomra_macro_model #(
  parameter real ACCESS_NS      = 8.0,    // CLK rise to DOUT valid, at most
  parameter real OUTPUT_HOLD_NS = 0.0,    // CLK rise to the first change of DOUT
  parameter real SETTLE_NS      = 200.0,  // RST_N and IREF on to the first access
  parameter bit  MESSAGES       = 1'b1    // report every misuse with $display
) (
  input  wire        CLK,
  input  wire        RST_N,
  input  wire        EN,
  input  wire        WE,
  input  wire [3:0]  ADDR,
  input  wire [15:0] DIN,
  output wire [15:0] DOUT,
  input  wire [2:0]  TRIM,
  input  wire        IREF    // 1 while the reference current flows
);

  // SEQUENCER
  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        pch_n;
  logic        wlen;
  logic        wden;
  logic        sen;

  gomra_seq sequencer (
    .clk   (CLK),
    .rst_n (RST_N),
    .en    (EN),
    .we    (WE),
    .addr  (ADDR),
    .din   (DIN),
    .a_q   (a_q),
    .d_q   (d_q),
    .pch_n (pch_n),
    .wlen  (wlen),
    .wden  (wden),
    .sen   (sen)
  );

  // ENABLES SEEN BY THE CORE
  // Zero-delay RTL can pulse an enable for a delta cycle when CLK and a phase
  // latch change together. The core sees the enables through a 1 ps inertial
  // delay, so such pulses are dropped and every real one is kept.
  localparam real GLITCH_NS = 0.001;
  wire #(GLITCH_NS) write_enable = wden;
  wire #(GLITCH_NS) sense_enable = sen;

  // ARRAY AND OUTPUT LATCHES
  logic [15:0] array [16];
  logic [15:0] dout_latch = 'x;
  assign DOUT = dout_latch;

  int unsigned read_count = 0;  // a new read or a reset cancels the pending read
  int unsigned cut_read = 0;    // read whose SEN fell before DOUT was valid
  realtime     poisoned_at = -1.0;
  realtime     trim_changed_at = -1.0;
  realtime     bias_lost_at = -1.0;
  realtime     settle_start = 0.0;
  bit          bias_on = 1'b0;
  bit          write_active = 1'b0;
  logic [3:0]  write_address;
  logic [15:0] write_old;
  logic [15:0] write_new;

  function automatic logic [15:0] merge(input logic [15:0] first, input logic [15:0] second);
    for (int i = 0; i < 16; i++)
      merge[i] = (first[i] === second[i]) ? first[i] : 1'bx;
  endfunction

  function automatic bit may_select(input logic [3:0] address, input int word);
    for (int i = 0; i < 4; i++)
      if ((address[i] === 1'b0 || address[i] === 1'b1) && address[i] !== word[i])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit ready();
    return RST_N === 1'b1 && IREF === 1'b1 && bias_on && $realtime - settle_start >= SETTLE_NS;
  endfunction

  function automatic void warn(input string text);
    string scope;
    scope = $sformatf("%m");
    if (MESSAGES)
      $display("%0.3f ns %s: %s", $realtime, scope.substr(0, scope.len() - 6), text);
  endfunction

  task automatic spoil_words(input logic [3:0] address, input logic [15:0] data);
    for (int word = 0; word < 16; word++)
      if (may_select(address, word))
        array[word] = merge(array[word], data);
  endtask

  // BIAS
  // The delay line needs SETTLE_NS from the later of RST_N and IREF rising.
  always @(RST_N or IREF) begin
    if (RST_N === 1'b1 && IREF === 1'b1) begin
      if (!bias_on) begin
        bias_on = 1'b1;
        settle_start = $realtime;
      end
    end else begin
      if (bias_on)
        bias_lost_at = $realtime;
      bias_on = 1'b0;
      if (RST_N === 1'b1)
        warn("IREF is off while RST_N is high");
    end
  end

  always @(TRIM) begin
    trim_changed_at = $realtime;
    if (RST_N !== 1'b0)
      warn("TRIM changed out of reset");
  end

  // RESET
  always @(RST_N) begin
    read_count = read_count + 1;
    if (RST_N === 1'b0)
      dout_latch = '0;
    else if (RST_N !== 1'b1) begin
      dout_latch = 'x;
      warn("RST_N is unknown");
    end
  end

  // INPUTS AT THE RISING EDGE
  // The sequencer's registers take an unknown EN as a hold in simulation, so
  // the model spoils the words and the output that the access may have reached.
  always @(posedge CLK) begin
    if (RST_N !== 1'b0) begin
      if (RST_N !== 1'b1 || (EN !== 1'b0 && EN !== 1'b1)) begin
        warn("EN or RST_N unknown at the rising edge");
        if (WE !== 1'b0) begin
          spoil_words(ADDR, DIN);
          spoil_words(a_q, d_q);
        end
        poisoned_at = $realtime;
        read_count = read_count + 1;
        dout_latch = 'x;
      end else if (EN === 1'b1) begin
        if (WE !== 1'b0 && WE !== 1'b1) begin
          warn("WE unknown at the rising edge");
          spoil_words(ADDR, DIN);
          poisoned_at = $realtime;
          read_count = read_count + 1;
          dout_latch = 'x;
        end
        if ($isunknown(ADDR))
          warn("ADDR unknown at the rising edge");
        if (WE === 1'b1 && $isunknown(DIN))
          warn("DIN unknown at the rising edge of a write");
        if (!ready())
          warn("access before the bias has settled or with IREF off");
      end
    end
  end

  // WRITE
  // A write drives its word for the whole high phase, so one that reset cuts
  // short leaves every bit that it was changing unknown.
  always @(write_enable or a_q or d_q) begin
    if (write_enable === 1'b1 && !write_active) begin
      write_active = 1'b1;
      write_address = a_q;
      write_old = $isunknown(a_q) ? 'x : array[a_q];
      write_new = d_q;
      if (ready() && !$isunknown(a_q))
        array[a_q] = d_q;
      else
        spoil_words(a_q, ready() ? d_q : 'x);
    end else if (write_enable === 1'b1) begin
      if (a_q !== write_address || d_q !== write_new)
        spoil_words(a_q, d_q);
    end else if (write_enable !== 1'b0) begin
      spoil_words(a_q, d_q);
    end else if (write_active) begin
      write_active = 1'b0;
      if (RST_N !== 1'b1 && !$isunknown(write_address))
        array[write_address] = merge(write_old, write_new);
    end
  end

  // READ
  always @(posedge sense_enable) begin : read_start
    logic [15:0] data;
    read_count = read_count + 1;
    if (sense_enable === 1'b1 && ready() && !$isunknown(TRIM) && !$isunknown(a_q))
      data = array[a_q];
    else
      data = 'x;
    fork
      finish_read(read_count, data, $realtime - GLITCH_NS);
    join_none
  end

  always @(negedge sense_enable) begin
    if (RST_N === 1'b1)
      cut_read = read_count;
  end

  task automatic finish_read(input int unsigned id, input logic [15:0] data, input realtime start);
    #(OUTPUT_HOLD_NS > GLITCH_NS ? OUTPUT_HOLD_NS - GLITCH_NS : 0.0);
    if (id != read_count)
      return;
    dout_latch = 'x;
    #(ACCESS_NS - (OUTPUT_HOLD_NS > GLITCH_NS ? OUTPUT_HOLD_NS : GLITCH_NS));
    if (id != read_count)
      return;
    if (cut_read == id) begin
      warn("the high phase ended before the access time");
      data = 'x;
    end
    if (poisoned_at >= start || trim_changed_at >= start || bias_lost_at >= start)
      data = 'x;
    dout_latch = data;
  endtask

endmodule
