// ---------------------------------------------------------------------------
// zm_seq_cosim.sv  zm_seq as the top of the function bench's co-simulation
// ---------------------------------------------------------------------------
// d_cosim takes the ports of the one top module, inputs then outputs, each in
// declaration order and each vector from its most significant bit: the function
// bench lists its bridges in that order. Icarus time runs in picoseconds, so the
// analog edges reach the sequencer unrounded.

`timescale 1ps/1ps

module zm_seq_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hold,
    input  logic       hold_pol,
    input  logic [7:0] settle,
    input  logic       above,
    input  logic       below,
    output logic       tm,
    output logic       pol,
    output logic       strobe,
    output logic       pass_pol0,
    output logic       pass_pol1,
    output logic       done
);

  zm_seq seq (.*);

endmodule
