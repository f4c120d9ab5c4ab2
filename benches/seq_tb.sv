// Self-checking sequencer testbench around an ideal switch-level loop model
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 312.5;
  localparam real GAP = 2.0;
  localparam real VREF = 0.5;

  logic phi1 = 0, phi2 = 0, rst_n = 0, cmp = 0;
  logic [1:0] tm = 2'b00;
  logic [23:0] en1, en2;
  logic [9:0] d;
  logic done;

  caudal_seq dut (.*);

  int failures = 0;
  int done_count = 0;

  // non-overlapping phases
  initial forever begin
    #(GAP) phi1 = 1;
    #(PERIOD / 2 - 2 * GAP) phi1 = 0;
    #(2 * GAP) phi2 = 1;
    #(PERIOD / 2 - 2 * GAP) phi2 = 0;
    #(GAP);
  end

  // ideal loop: k1 = k3 = 1, C5/C2 = 1/2
  real vin = 0.0;
  real a1 = 0, a2 = 0, v1 = 0, v3 = 0;
  logic c3_on = 0, c5_on = 0;

  function automatic real input_mux(logic [23:0] en);
    if (en[14]) return vin;
    if (en[15]) return VREF;
    return 0.0;
  endfunction

  real held = 0;

  task automatic half(logic [23:0] en);
    // the latch reads what the preamp held through CO3
    if (en[23]) cmp = held > 0;

    if (en[1]) a1 = 0;
    if (en[2]) a2 = 0;

    // transfers, applied once when the top plate joins the summing node
    if (en[3] && en[13]) a1 = a1 + v1;
    if (en[7] && !c5_on) a1 = a1 - 0.5 * (en[20] ? a2 : en[21] ? -a2 : 0.0);
    if (en[5] && !c3_on) a2 = a2 + v3 - (en[18] ? -a1 : 0.0);
    c3_on = en[5];
    c5_on = en[7];

    // samples
    if (en[4] && en[11]) v1 = VREF;
    if (en[4] && en[12]) v1 = a2;
    if (en[6]) v3 = en[17] ? a1 : input_mux(en);
    if (en[22]) held = a2;
  endtask

  always @(negedge phi1) half(en1);
  always @(negedge phi2) half(en2);

  // no enable may change while its own phase is high
  always @(en1) if (phi1 && rst_n) begin
    failures++;
    $display("FAIL: phi1 enables changed while phi1 was high at %0t", $time);
  end
  always @(en2) if (phi2 && rst_n) begin
    failures++;
    $display("FAIL: phi2 enables changed while phi2 was high at %0t", $time);
  end

  always @(posedge phi1) if (done) done_count++;

  function automatic int ideal_code(real v);
    int code;
    code = $floor((v + 0.5) * 1024.0);
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  task automatic wait_done(output logic [9:0] code);
    @(posedge phi1);
    while (!done) @(posedge phi1);
    code = d;
  endtask

  task automatic check(string what, int got, int low, int high);
    if (got < low || got > high) begin
      failures++;
      $display("FAIL: %s: %0d, expected %0d to %0d", what, got, low, high);
    end else $display("ok: %s: %0d", what, got);
  endtask

  logic [9:0] code;
  int cycles;
  real inputs[5] = '{0.3, -0.0034, 0.4575, 0.0034, -0.4634};

  initial begin
    // hold after reset: no DONE, and the first code after 32 + 64 cycles
    #(3 * PERIOD) rst_n = 1;
    vin = inputs[0];
    cycles = 0;
    while (!done) begin
      @(posedge phi1);
      cycles++;
    end
    check("cycles from reset release to the first DONE", cycles, 98, 99);
    check("DONE pulses before the first code", done_count, 1, 1);
    check("first code", d, ideal_code(inputs[0]), ideal_code(inputs[0]));

    // codes of both signs; the input is taken in cycle 1 of the next conversion
    foreach (inputs[i]) begin
      vin = inputs[i];
      wait_done(code);
      wait_done(code);
      check($sformatf("code for %0.4f V", inputs[i]), code, ideal_code(inputs[i]), ideal_code(inputs[i]));
    end

    // a repeated code still raises DONE
    done_count = 0;
    wait_done(code);
    wait_done(code);
    @(posedge phi1);
    check("DONE pulses for two equal codes", done_count, 2, 2);

    // test modes, TM set together with the reset release
    rst_n = 0;
    tm = 2'b01;
    vin = 0.3;
    #(PERIOD) rst_n = 1;
    wait_done(code);
    check("input shorted", code, 511, 512);
    tm = 2'b10;
    vin = -0.3;
    wait_done(code);
    wait_done(code);
    check("reference as input", code, 1023, 1023);

    // TM changed three cycles before cycle 0 applies to that conversion
    wait_done(code);
    repeat (60) @(posedge phi1);
    tm = 2'b00;
    vin = 0.3;
    wait_done(code);
    wait_done(code);
    check("normal after a change in cycle 61", code, ideal_code(0.3), ideal_code(0.3));

    if (failures == 0) $display("seq_tb: all checks passed");
    $display("failures = %0d", failures);
    $finish;
  end

  // no enable, code or flag may be unknown once reset has released
  always @(posedge phi2) if (rst_n && ^{en1, en2, d, done} === 1'bx) begin
    failures++;
    $display("FAIL: unknown output at %0t: %b %b %b %b", $time, en1, en2, d, done);
  end

  initial begin
    #(2_000_000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
