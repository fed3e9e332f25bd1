// ---------------------------------------------------------------------------
// seq_reset.sv  sequencer outputs known in and after reset
// ---------------------------------------------------------------------------
// rst_n is low from time 0 with the clock running and every input at a defined value;
// start pulses twice and the verdicts move while in reset. After release the outputs
// must stay at their reset values, then a start runs a whole sequence. Every output is
// read every 100 ps from 1 ps on; prints "unknown_outputs = N", the outputs ever seen
// at x or z. rst_n is set low through #0, once every process waits at time 0, so the
// flops see its falling edge whatever order the simulator starts them in, as a chip's
// flops see the level.
`timescale 1ns/1ps

module seq_reset;

  localparam real TCLK = 20.0;   // ns, 50 MHz

  logic       clk = 1'b0, rst_n, start = 1'b0, above = 1'b1, below = 1'b1;
  logic [7:0] settle = 8'd1;
  logic       tm, pol, strobe, pass_pos, pass_neg, done;
  logic [5:0] seen_unknown = 6'b0;   // by bit of {tm, pol, strobe, pass_pos, pass_neg, done}
  int         checks = 0, n;
  bit         ended = 0;

  always #(TCLK / 2) clk = ~clk;

  function automatic string name_of(int i);
    case (i)
      5: return "tm";
      4: return "pol";
      3: return "strobe";
      2: return "pass_pos";
      1: return "pass_neg";
      default: return "done";
    endcase
  endfunction

  zm_seq dut (
      .clk(clk), .rst_n(rst_n), .start(start), .settle(settle),
      .above(above), .below(below),
      .tm(tm), .pol(pol), .strobe(strobe),
      .pass_pos(pass_pos), .pass_neg(pass_neg), .done(done));

  // every output, every 100 ps
  initial begin
    #0.001;
    while (!ended) begin
      logic [5:0] o;
      o = {tm, pol, strobe, pass_pos, pass_neg, done};
      for (int i = 0; i < 6; i++)
        if (o[i] !== 1'b0 && o[i] !== 1'b1) seen_unknown[i] = 1'b1;
      checks++;
      #0.1;
    end
  end

  initial begin
    #0 rst_n = 1'b0;

    // in reset for 10 cycles: start pulses and the verdicts move
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    {above, below} = 2'b00;
    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    {above, below} = 2'b01;
    repeat (3) @(negedge clk);

    // released half a cycle from an edge; idle, then one run with settle 1
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    {above, below} = 2'b00;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (done !== 1'b1 && n < 20) begin
      @(negedge clk);
      n++;
    end
    repeat (10) @(negedge clk);
    ended = 1;
    #1;

    // the span must have held the run: done and both passes read 1 at its end
    if ({done, pass_pos, pass_neg} !== 3'b111) begin
      $display("seq_reset: the run after release did not end with done and both passes (%b %b %b)",
               done, pass_pos, pass_neg);
      $finish;
    end
    for (int i = 0; i < 6; i++)
      if (seen_unknown[i]) $display("unknown: %s", name_of(i));
    $display("note: reads of the six outputs: %0d", checks);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
