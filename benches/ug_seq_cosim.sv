// Vector ports around ug_seq for the d_cosim instance of the route bench.
`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the most significant bit, so the
// deck lists clk, rst_n, pd, io_ok, tr, gap_sel, wake_sel and en, iso_tx, iso_rx, ready.
module ug_seq_cosim (
  input  logic [8:0] pins,
  output logic [3:0] flags
);

  ug_seq sequencer (
    .clk      (pins[8]),
    .rst_n    (pins[7]),
    .pd       (pins[6]),
    .io_ok    (pins[5]),
    .tr       (pins[4]),
    .gap_sel  (pins[3:2]),
    .wake_sel (pins[1:0]),
    .en       (flags[3]),
    .iso_tx   (flags[2]),
    .iso_rx   (flags[1]),
    .ready    (flags[0])
  );

endmodule
