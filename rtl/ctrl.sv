// Gain and range decode: thermometer enables for the gain array, and the narrow-range switch drive
module ctrl (
    input  logic [1:0] gain,
    input  logic       range,
    output logic [3:1] en,
    output logic [3:1] en_b,
    output logic       narrow
);

  // en1 adds one unit, en2 two more, en3 four more
  assign en[1]  = |gain;
  assign en[2]  = gain[1];
  assign en[3]  = &gain;
  assign en_b   = ~en;

  assign narrow = ~range;

endmodule
