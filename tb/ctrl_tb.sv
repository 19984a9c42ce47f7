// Self-checking testbench of the gain and range decode
`timescale 1ns / 1ps

module ctrl_tb;

  logic [1:0] gain;
  logic       range;
  logic [3:1] en;
  logic [3:1] en_b;
  logic       narrow;

  ctrl dut (.gain(gain), .range(range), .en(en), .en_b(en_b), .narrow(narrow));

  // unit mirrors on at each gain code, slice 0 included
  int units [4] = '{1, 2, 4, 8};

  // units each enable group brings in: en1 one, en2 two, en3 four
  int group_units [1:3] = '{1, 2, 4};

  int failures = 0;

  // an X or Z output fails against either level
  task automatic check(input string name, input logic actual, input logic expected);
    if ((actual !== 1'b0 && actual !== 1'b1) || actual !== expected) begin
      failures++;
      $display("FAIL gain %0d range %0d: %s is %b, expected %b", gain, range, name, actual, expected);
    end
  endtask

  initial begin
    for (int code = 0; code < 4; code++) begin
      for (int r = 0; r < 2; r++) begin
        int remaining;
        logic [3:1] expected;

        gain  = code[1:0];
        range = r[0];
        #10;

        // a group is on when the units above slice 0 still need it, lowest group first
        remaining = units[code] - 1;
        for (int k = 1; k <= 3; k++) begin
          expected[k] = remaining >= group_units[k];
          if (expected[k]) remaining -= group_units[k];
        end
        if (remaining != 0) begin
          failures++;
          $display("FAIL gain %0d: the reference leaves %0d units over", code, remaining);
        end

        for (int k = 1; k <= 3; k++) begin
          check($sformatf("en%0d", k), en[k], expected[k]);
          check($sformatf("en%0d_b", k), en_b[k], ~expected[k]);
          check($sformatf("en%0d_b against en%0d", k, k), en_b[k], ~en[k]);
        end
        check("narrow", narrow, r == 0);
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
