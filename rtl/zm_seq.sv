// ---------------------------------------------------------------------------
// zm_seq.sv  test-mode sequencer: window verdicts at each LO polarity
// ---------------------------------------------------------------------------
// On a rising edge of start the sequencer enters test mode (tm = 1), sets pol = 0,
// waits settle + 1 clock cycles for the IF output to settle, raises strobe for one
// cycle and samples the comparator's verdicts at the cycle's end; then the same at
// pol = 1. A polarity passes only when both verdicts read 0 (inside the window):
// the comparator holds both at 1 until its latch resolves, so a dead comparator or
// a stuck strobe reads as a fail. done rises with both results and holds them until
// the next start; tm falls with done. A rise counts only after start has read low at a
// clock edge out of reset, so a start held high through a reset starts nothing.
//
// The verdicts are sampled one cycle (20 ns at 50 MHz) after strobe rises: the
// latch resolves within a few ns, and a latch that has not resolved still reads 1,
// so a late decision fails safe.
//
// Clock 50 MHz, logic supply vdd12 (1.2 V), sg13g2 standard cells.

module zm_seq (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       start,      // rising edge starts a sequence
    input  logic [7:0] settle,     // IF settling wait, in clock cycles less one
    input  logic       above,      // comparator verdicts, 1 = outside
    input  logic       below,
    output logic       tm,         // test mode
    output logic       pol,        // static LO polarity
    output logic       strobe,     // comparator strobe, rising edge decides
    output logic       pass_pos,   // verdict at pol = 0 inside the window
    output logic       pass_neg,   // verdict at pol = 1 inside the window
    output logic       done        // results valid
);

  typedef enum logic [1:0] {IDLE, SETTLE, STROBE, DONE} state_t;

  state_t     state;
  logic [7:0] count;
  logic       start_q;

  wire start_rise = start & ~start_q;
  wire in_window  = ~above & ~below;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= 8'd0;
      start_q  <= 1'b1;   // a start held high through reset is no rising edge
      tm       <= 1'b0;
      pol      <= 1'b0;
      strobe   <= 1'b0;
      pass_pos <= 1'b0;
      pass_neg <= 1'b0;
      done     <= 1'b0;
    end else begin
      start_q <= start;
      case (state)
        IDLE, DONE: begin
          if (start_rise) begin
            state    <= SETTLE;
            count    <= settle;
            tm       <= 1'b1;
            pol      <= 1'b0;
            pass_pos <= 1'b0;
            pass_neg <= 1'b0;
            done     <= 1'b0;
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
          strobe <= 1'b0;
          if (!pol) begin
            pass_pos <= in_window;
            pol      <= 1'b1;
            count    <= settle;
            state    <= SETTLE;
          end else begin
            pass_neg <= in_window;
            tm       <= 1'b0;
            pol      <= 1'b0;
            done     <= 1'b1;
            state    <= DONE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
