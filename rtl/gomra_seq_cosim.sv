// Single-vector wrapper of the sequencer for the ngspice d_cosim model.
module gomra_seq_cosim (
  input  logic [23:0] in,   // {clk, rst_n, en, we, addr[3:0], din[15:0]}
  output logic [23:0] out   // {a_q[3:0], d_q[15:0], pch_n, wlen, wden, sen}
);

  gomra_seq sequencer (
    .clk   (in[23]),
    .rst_n (in[22]),
    .en    (in[21]),
    .we    (in[20]),
    .addr  (in[19:16]),
    .din   (in[15:0]),
    .a_q   (out[23:20]),
    .d_q   (out[19:4]),
    .pch_n (out[3]),
    .wlen  (out[2]),
    .wden  (out[1]),
    .sen   (out[0])
  );

endmodule
