// Sequencer of the cyclic converter. A conversion is 64 cycles: auto-zero,
// sample, first transfer, a settling cycle, then six cycles (t1 to t6) for
// each of the ten bits. Every switch group has one enable for the phi1 half
// and one for the phi2 half of a cycle. Phi1 enables are registered on the
// rising edge of phi2 and phi2 enables on the rising edge of phi1, so an
// enable only ever changes while its own phase is low.
`timescale 1ns / 1ps

module caudal_seq (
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

  // switch groups, top-plate side first
  localparam int AZ    = 0;   // amplifier outputs to own gates
  localparam int C2RST = 1;   // S1 pair and A1 pair shorted
  localparam int C4RST = 2;   // S2 pair and A2 pair shorted
  localparam int C1TS  = 3;   // C1 top to S1
  localparam int C1TC  = 4;   // C1 top to VCMI
  localparam int C3TS  = 5;   // C3 top to S2
  localparam int C3TC  = 6;   // C3 top to VCMI
  localparam int C5TS  = 7;   // C5 top to S1
  localparam int C5TC  = 8;   // C5 top to VCMI
  localparam int PRST  = 9;   // preamp outputs shorted
  localparam int SCM   = 10;  // S1, S2 to VCMI and CO3 outer plates to VCM
  localparam int C1BR  = 11;  // C1 bottom to VREF
  localparam int C1BA  = 12;  // C1 bottom to A2
  localparam int C1BC  = 13;  // C1 bottom to VCM
  localparam int C3BV  = 14;  // C3 bottom to VIN
  localparam int C3BR  = 15;  // C3 bottom to VREF
  localparam int C3BC  = 16;  // C3 bottom to VCM
  localparam int C3BA  = 17;  // C3 bottom to A1
  localparam int C3BX  = 18;  // C3 bottom to A1 crossed
  localparam int C5BC  = 19;  // C5 bottom to VCM
  localparam int C5BS  = 20;  // C5 bottom to A2 straight
  localparam int C5BX  = 21;  // C5 bottom to A2 crossed
  localparam int CON   = 22;  // CO3 outer plates to A2
  localparam int LAT   = 23;  // latch fires

  localparam int HOLD_CYCLES = 32;

  typedef enum logic [1:0] {
    MODE_NORMAL = 2'b00,
    MODE_SHORT  = 2'b01,
    MODE_REF    = 2'b10,
    MODE_SPARE  = 2'b11
  } mode_t;

  logic [1:0] rst_sync;
  logic       rst_int_n;
  logic [5:0] hold_count;
  logic       holding;
  logic [5:0] cycle;
  logic [2:0] step;
  logic [2:0] step_next;
  logic [1:0] tm_meta, tm_sync;
  mode_t      mode;
  logic [9:0] bits;

  // reset: asynchronous assert, release on phi1
  always_ff @(posedge phi1 or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_int_n = rst_sync[1];

  // test-mode synchroniser, kept through reset on purpose
  always_ff @(posedge phi1) begin
    tm_meta <= tm;
    tm_sync <= tm_meta;
  end

  // post-reset hold, then free-running conversions
  always_ff @(posedge phi1 or negedge rst_int_n)
    if (!rst_int_n) begin
      hold_count <= '0;
      holding    <= 1'b1;
      cycle      <= '0;
      step       <= '0;
    end else if (holding) begin
      hold_count <= hold_count + 6'd1;
      if (hold_count == 6'(HOLD_CYCLES - 1)) holding <= 1'b0;
    end else begin
      cycle <= cycle + 6'd1;
      step  <= step_next;
    end

  // step of the bit cycle that the next phi1 starts, 0 in the first four cycles
  always_comb
    if (cycle + 6'd1 < 6'd4 || cycle == 6'd63) step_next = 3'd0;
    else if (step == 3'd0 || step == 3'd6)      step_next = 3'd1;
    else                                        step_next = step + 3'd1;

  // mode is taken at the edge that starts cycle 0
  always_ff @(posedge phi1 or negedge rst_int_n)
    if (!rst_int_n)                    mode <= MODE_NORMAL;
    else if (holding || cycle == 6'd63) mode <= mode_t'(tm_sync);

  // phase table
  function automatic logic [23:0] table_row(input logic [5:0] c, input logic [2:0] step,
                                            input logic second_half, input mode_t m, input logic b);
    logic [23:0] row;
    row = '0;

    case (c)
      6'd0: begin
        row[AZ] = 1'b1; row[SCM] = 1'b1; row[C5TC] = 1'b1; row[C5BC] = 1'b1;
      end
      6'd1: begin
        row[C2RST] = 1'b1; row[C4RST] = 1'b1;
        row[C1TC] = 1'b1; row[C1BR] = 1'b1; row[C3TC] = 1'b1;
        case (m)
          MODE_SHORT: row[C3BC] = 1'b1;
          MODE_REF:   row[C3BR] = 1'b1;
          default:    row[C3BV] = 1'b1;
        endcase
      end
      6'd2:
        if (!second_half) begin
          row[C2RST] = 1'b1; row[C4RST] = 1'b1;
        end else begin
          row[C1TS] = 1'b1; row[C1BC] = 1'b1; row[C3TS] = 1'b1; row[C3BC] = 1'b1;
        end
      6'd3: ;
      default:
        case (step)
          3'd1: begin
            row[CON] = 1'b1;
            if (!second_half) begin
              row[C1TC] = 1'b1; row[C1BA] = 1'b1; row[C3TC] = 1'b1; row[C3BA] = 1'b1;
              row[PRST] = 1'b1;
            end
          end
          3'd2:
            if (!second_half) begin
              row[C2RST] = 1'b1; row[C4RST] = 1'b1; row[C5TC] = 1'b1; row[C5BC] = 1'b1;
              row[LAT] = 1'b1;
            end else begin
              row[C1TS] = 1'b1; row[C1BC] = 1'b1; row[C3TS] = 1'b1; row[C3BC] = 1'b1;
            end
          3'd3: begin
            row[C5TS] = 1'b1; row[C1TC] = 1'b1; row[C1BA] = 1'b1;
            if (b) row[C5BS] = 1'b1;
            else   row[C5BX] = 1'b1;
          end
          3'd4:
            if (!second_half) begin
              row[C3TC] = 1'b1; row[C3BA] = 1'b1; row[C4RST] = 1'b1;
              row[C5TC] = 1'b1; row[C5BC] = 1'b1;
            end
          3'd5: begin
            row[C3TS] = 1'b1; row[C3BX] = 1'b1;
          end
          3'd6:
            if (!second_half) row[C2RST] = 1'b1;
            else begin
              row[C1TS] = 1'b1; row[C1BC] = 1'b1;
            end
          default: ;
        endcase
    endcase
    return row;
  endfunction

  // phi1 enables, for the next cycle; the decision of t2 goes straight to C5 in t3
  always_ff @(posedge phi2 or negedge rst_int_n)
    if (!rst_int_n)   en1 <= table_row(6'd0, 3'd0, 1'b0, MODE_NORMAL, 1'b0);
    else if (holding) en1 <= table_row(6'd0, 3'd0, 1'b0, MODE_NORMAL, 1'b0);
    else              en1 <= table_row(cycle + 6'd1, step_next, 1'b0, mode, cmp);

  // bit register, first decision ends up in bit 9
  always_ff @(posedge phi2 or negedge rst_int_n)
    if (!rst_int_n)                      bits <= '0;
    else if (!holding && step == 3'd2) bits <= {bits[8:0], cmp};

  // phi2 enables, for the cycle that this edge starts
  always_ff @(posedge phi1 or negedge rst_int_n)
    if (!rst_int_n)   en2 <= table_row(6'd0, 3'd0, 1'b1, MODE_NORMAL, 1'b0);
    else if (holding) en2 <= table_row(6'd0, 3'd0, 1'b1, MODE_NORMAL, 1'b0);
    else              en2 <= table_row(cycle + 6'd1, step_next, 1'b1, mode, bits[0]);

  // output register
  always_ff @(posedge phi1 or negedge rst_int_n)
    if (!rst_int_n) begin
      d    <= '0;
      done <= 1'b0;
    end else begin
      done <= !holding && cycle == 6'd63;
      if (!holding && cycle == 6'd63) d <= bits;
    end

endmodule
