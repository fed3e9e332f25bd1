// ---------------------------------------------------------------------------
// zm_seq.sv  test-mode sequencer: window verdicts at each LO polarity
// ---------------------------------------------------------------------------
// The sequence and its timing: doc/datasheet.md, section 6; the hold mode: section 5.
// Clock 50 MHz, logic supply vdd12 (1.2 V), sg13g2 standard cells.

module zm_seq (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       start,      // rising edge starts a sequence
    input  logic       hold,       // 1 = hold test mode at hold_pol, no strobe
    input  logic       hold_pol,   // LO polarity while holding
    input  logic [7:0] settle,     // IF settling wait, in clock cycles less one
    input  logic       above,      // comparator verdicts, 1 = outside
    input  logic       below,
    output logic       tm,         // test mode
    output logic       pol,        // static LO polarity
    output logic       strobe,     // comparator strobe, rising edge decides
    output logic       pass_pol0,  // inside the window at pol = 0
    output logic       pass_pol1,  // inside the window at pol = 1
    output logic       done        // results valid
);

  typedef enum logic [2:0] {IDLE, SETTLE, STROBE, DONE, HOLD} state_t;

  state_t     state;
  logic [7:0] count;
  logic       start_q;

  wire start_rise = start & ~start_q;
  wire in_window  = ~above & ~below;   // both read 1 until the latch resolves

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= 8'd0;
      start_q   <= 1'b1;   // a start held high through reset is no rising edge
      tm        <= 1'b0;
      pol       <= 1'b0;
      strobe    <= 1'b0;
      pass_pol0 <= 1'b0;
      pass_pol1 <= 1'b0;
      done      <= 1'b0;
    end else begin
      start_q <= start;
      // hold wins over a running sequence, which ends with no verdict; a start that
      // rises while holding is lost (start_q follows start throughout)
      if (hold) begin
        state     <= HOLD;
        tm        <= 1'b1;
        pol       <= hold_pol;
        strobe    <= 1'b0;
        pass_pol0 <= 1'b0;
        pass_pol1 <= 1'b0;
        done      <= 1'b0;
      end else begin
        case (state)
          IDLE, DONE, HOLD: begin
            if (start_rise) begin
              state     <= SETTLE;
              count     <= settle;
              tm        <= 1'b1;
              pol       <= 1'b0;
              pass_pol0 <= 1'b0;
              pass_pol1 <= 1'b0;
              done      <= 1'b0;
            end else if (state == HOLD) begin
              state <= IDLE;
              tm    <= 1'b0;
              pol   <= 1'b0;
            end
          end
          SETTLE: begin
            if (count == 8'd0) begin
              state  <= STROBE;
              strobe <= 1'b1;
            end else begin
              count <= count - 8'd1;
            end
          end
          STROBE: begin
            // sampled one cycle after strobe rises: an unresolved latch still reads 1, a fail
            strobe <= 1'b0;
            if (!pol) begin
              pass_pol0 <= in_window;
              pol       <= 1'b1;
              count     <= settle;
              state     <= SETTLE;
            end else begin
              pass_pol1 <= in_window;
              tm        <= 1'b0;
              pol       <= 1'b0;
              done      <= 1'b1;
              state     <= DONE;
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
