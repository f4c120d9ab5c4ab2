// Reset test: every output known from reset assertion on, clocks stopped or running
`timescale 1ns / 1ps

module seq_reset;

  logic phi1 = 0, phi2 = 0, rst_n = 1, cmp = 1'bx;
  logic [1:0] tm = 2'bxx;
  logic [23:0] en1, en2;
  logic [9:0] d;
  logic done;
  int unknown = 0;
  int checks = 0;

  caudal_seq dut (.*);

  task automatic look(string when);
    checks++;
    if (^{en1, en2, d, done} === 1'bx) begin
      unknown++;
      $display("unknown output %s: en1=%b en2=%b d=%b done=%b", when, en1, en2, d, done);
    end
  endtask

  task automatic cycle();
    #2 phi1 = 1;
    #152 phi1 = 0;
    #2 phi2 = 1;
    #152 phi2 = 0;
    #4;
  endtask

  initial begin
    // asynchronous assert with no clock at all
    #10 rst_n = 0;
    #1 look("at reset, no clock");

    // clocks running in reset, inputs unknown
    repeat (4) begin
      cycle();
      look("in reset");
    end

    // release with known inputs; a whole conversion after the hold
    tm = 2'b00;
    cmp = 1'b0;
    rst_n = 1;
    repeat (200) begin
      cycle();
      cmp = ~cmp;
      look("after release");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
