// Sequencer as the adc bench runs it. The run starts from the operating point,
// so in place of the post-reset hold the bench steps through the sample and
// first transfer of a conversion in reference mode (A1 and A2 end at full
// scale) and then jumps to the end of that conversion. The judged conversion
// therefore auto-zeroes from the same large outputs as in continuous running.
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

  initial begin
    @(posedge seq.rst_int_n);
    #1;
    seq.holding = 1'b0;
    seq.cycle = 6'd0;
    seq.mode = seq.MODE_REF;

    // end of cycle 2: the next phi1 closes this conversion
    @(posedge phi1);
    @(posedge phi1);
    #1 seq.cycle = 6'd63;
  end

endmodule
