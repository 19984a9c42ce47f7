// Power-up test of the gain and range decode in Icarus
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic [1:0] gain;
  logic       range;
  logic [3:1] en;
  logic [3:1] en_b;
  logic       narrow;

  ctrl dut (.gain(gain), .range(range), .en(en), .en_b(en_b), .narrow(narrow));

  int unknown_outputs = 0;

  // Icarus 13 reads $isunknown of a variable bit-select or of a concatenation as 1,
  // so each bit is tested by case equality
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // The decode holds no state, so power-up is the time before the pins are driven. We start
  // every code from unknown inputs, then drive the code and count each output bit that is
  // still X or Z once it has settled.
  initial begin
    for (int code = 0; code < 8; code++) begin
      int unknown_bits;

      gain  = 'x;
      range = 'x;
      #10;

      {range, gain} = code[2:0];
      #10;

      unknown_bits = 0;
      for (int k = 1; k <= 3; k++) begin
        if (unknown(en[k])) unknown_bits++;
        if (unknown(en_b[k])) unknown_bits++;
      end
      if (unknown(narrow)) unknown_bits++;

      if (unknown_bits > 0)
        $display("UNKNOWN gain %b range %b: en %b, en_b %b, narrow %b", gain, range, en, en_b, narrow);
      unknown_outputs += unknown_bits;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
