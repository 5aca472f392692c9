// Vector ports around ug_seq4 for a d_cosim instance in an array deck.
`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the most significant bit, so the deck lists
// clk, rst_n, pd, io_ok, tr, gap_sel, wake_sel, elem_en[3:0] and en, elem_on[3:0], iso_tx[3:0],
// iso_rx[3:0], ready, each bus from bit 3 down.
module ug_seq4_cosim (
  input  logic [12:0] pins,
  output logic [13:0] flags
);

  ug_seq4 sequencer (
    .clk      (pins[12]),
    .rst_n    (pins[11]),
    .pd       (pins[10]),
    .io_ok    (pins[9]),
    .tr       (pins[8]),
    .gap_sel  (pins[7:6]),
    .wake_sel (pins[5:4]),
    .elem_en  (pins[3:0]),
    .en       (flags[13]),
    .elem_on  (flags[12:9]),
    .iso_tx   (flags[8:5]),
    .iso_rx   (flags[4:1]),
    .ready    (flags[0])
  );

endmodule
