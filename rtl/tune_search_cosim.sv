// Vector wrapper of tune_search for ngspice d_cosim.

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list to the top bit
module tune_search_cosim (
    input  logic [2:0] digital_in,   // clk, rst_n, cmp
    output logic [8:0] digital_out   // code[4:0], track_a, track_b, strobe, done
);

  tune_search search (
      .clk    (digital_in[2]),
      .rst_n  (digital_in[1]),
      .cmp    (digital_in[0]),
      .code   (digital_out[8:4]),
      .track_a(digital_out[3]),
      .track_b(digital_out[2]),
      .strobe (digital_out[1]),
      .done   (digital_out[0])
  );

endmodule
