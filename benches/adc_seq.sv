// Sequencer as the adc benches run it. The adc bench starts at power-up, so in
// place of the post-reset hold it steps through the sample and first transfer
// of a conversion in reference mode (A1 and A2 end at full scale) and then
// jumps to the end of that conversion. The judged conversion therefore
// auto-zeroes from the same large outputs as in continuous running. Built with
// RAMPED_START, for adc_ramp, the sequencer runs from its own reset and hold.
`timescale 1ns / 1ps

module adc_seq (
    input  logic        phi1,
    input  logic        phi2,
    input  logic        rst_n,
    input  logic [1:0]  tm,
    input  logic        cmp,
    output logic [23:0] en1,
    output logic [23:0] en2,
    output logic [9:0]  d,
    output logic        done
);

  caudal_seq seq (.*);

`ifndef RAMPED_START
  // Phi1 edges since the reset release. The state is set at the falling edge
  // of phi1, half a cycle away from every register's clock edge.
  int edges = 0;
  always @(posedge phi1) if (rst_n) edges <= edges + 1;

  always @(negedge phi1) begin
    if (edges == 2) begin
      seq.rst_sync = 2'b11;
      seq.holding = 1'b0;
      seq.hold_count = '0;
      seq.cycle = 6'd0;
      seq.step = 3'd0;
      seq.bits = '0;
      seq.mode = seq.MODE_REF;
    end

    // the next phi1 closes the preparatory conversion
    if (edges == 4) seq.cycle = 6'd63;
  end
`endif

endmodule
