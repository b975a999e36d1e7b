// Access sequencer of the GOMRA macro.
module gomra_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [3:0]  a_q,
  output logic [15:0] d_q,
  output logic        pch_n,
  output logic        wlen,
  output logic        wden,
  output logic        sen
);

  logic access_gate;
  logic write_gate;
  logic read_gate;
  logic armed;

  // ADDRESS AND DATA REGISTERS
  // The clear is synchronous on purpose. An asynchronous clear would move the
  // address while a wordline is still up and write a second word.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      a_q <= '0;
      d_q <= '0;
    end else if (en) begin
      a_q <= addr;
      if (we)
        d_q <= din;
    end
  end

  // PHASE GATE LATCHES
  // Transparent while clk is low and closed through the high phase, as in a
  // latch clock gate, so the enables cannot glitch at a write-to-read change.
  always_latch begin
    if (!clk) begin
      access_gate = en;
      write_gate  = en & we;
      read_gate   = en & ~we;
    end
  end

  // RESET ARMING
  // The latches carry no clear of their own. read_slang lowers a latch with
  // a clear into a plain latch whose gate and data both follow rst_n, and that
  // pair races when rst_n rises with clk high. armed is cleared at once by
  // rst_n and set again only at a rising edge out of reset, so a release in
  // the high phase keeps every enable low until the next cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      armed <= 1'b0;
    else
      armed <= 1'b1;
  end

  // PHASE ENABLES
  // rst_n also gates the outputs directly, so they fall without waiting for
  // the flop and stay known before the first clock edge.
  assign wlen  = clk & rst_n & armed & access_gate;
  assign pch_n = clk & rst_n & armed & access_gate;
  assign wden  = clk & rst_n & armed & write_gate;
  assign sen   = clk & rst_n & armed & read_gate;

endmodule
