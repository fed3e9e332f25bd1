// ---------------------------------------------------------------------------
// seq_reset.sv  sequencer outputs known in and after reset
// ---------------------------------------------------------------------------
// rst_n is low from time 0 with the clock running and every input at a defined value;
// start and hold pulse, hold_pol and the verdicts move while in reset. After release the
// outputs must stay at their reset values; a hold at each polarity, then a start runs a
// whole sequence; last, a reset with hold held high through it and past release. Every
// output is read every 100 ps from 1 ps on; prints "unknown_outputs = N", the outputs
// ever seen at x or z. rst_n is set low through #0, once every process waits at time 0, so the
// flops see its falling edge whatever order the simulator starts them in, as a chip's
// flops see the level.
`timescale 1ns/1ps

module seq_reset;

  localparam real TCLK = 20.0;   // ns, 50 MHz

  logic       clk = 1'b0, rst_n, start = 1'b0, hold = 1'b0, hold_pol = 1'b0;
  logic       above = 1'b1, below = 1'b1;
  logic [7:0] settle = 8'd1;
  logic       tm, pol, strobe, pass_pol0, pass_pol1, done;
  logic [5:0] seen_unknown = 6'b0;   // by bit of {tm, pol, strobe, pass_pol0, pass_pol1, done}
  int         checks = 0, n;
  bit         ended = 0;

  always #(TCLK / 2) clk = ~clk;

  function automatic string name_of(int i);
    case (i)
      5: return "tm";
      4: return "pol";
      3: return "strobe";
      2: return "pass_pol0";
      1: return "pass_pol1";
      default: return "done";
    endcase
  endfunction

  zm_seq dut (
      .clk(clk), .rst_n(rst_n), .start(start), .hold(hold), .hold_pol(hold_pol), .settle(settle),
      .above(above), .below(below),
      .tm(tm), .pol(pol), .strobe(strobe),
      .pass_pol0(pass_pol0), .pass_pol1(pass_pol1), .done(done));

  // every output, every 100 ps
  initial begin
    #0.001;
    while (!ended) begin
      logic [5:0] o;
      o = {tm, pol, strobe, pass_pol0, pass_pol1, done};
      for (int i = 0; i < 6; i++)
        if (o[i] !== 1'b0 && o[i] !== 1'b1) seen_unknown[i] = 1'b1;
      checks++;
      #0.1;
    end
  end

  initial begin
    #0 rst_n = 1'b0;

    // in reset for 10 cycles: start and hold pulse, hold_pol and the verdicts move
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    {above, below} = 2'b00;
    {hold, hold_pol} = 2'b11;
    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    {above, below} = 2'b01;
    {hold, hold_pol} = 2'b01;
    repeat (2) @(negedge clk);
    hold_pol = 1'b0;
    @(negedge clk);

    // released half a cycle from an edge; idle, a hold at pol 1 then 0, then one run
    // with settle 1
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    {hold, hold_pol} = 2'b11;
    repeat (3) @(negedge clk);
    hold_pol = 1'b0;
    repeat (3) @(negedge clk);
    hold = 1'b0;
    repeat (2) @(negedge clk);
    {above, below} = 2'b00;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (done !== 1'b1 && n < 20) begin
      @(negedge clk);
      n++;
    end
    repeat (10) @(negedge clk);

    // the span must have held the run: done and both passes read 1 at its end
    if ({done, pass_pol0, pass_pol1} !== 3'b111) begin
      $display("seq_reset: the run after release did not end with done and both passes (%b %b %b)",
               done, pass_pol0, pass_pol1);
      $finish;
    end

    // a reset with hold high through it: released with hold still high, the hold acts
    {hold, hold_pol} = 2'b11;
    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    if ({tm, pol, strobe, done} !== 4'b1100) begin
      $display("seq_reset: hold high through reset did not hold test mode at pol 1 (tm %b pol %b strobe %b done %b)",
               tm, pol, strobe, done);
      $finish;
    end
    hold = 1'b0;
    repeat (3) @(negedge clk);
    ended = 1;
    #1;
    for (int i = 0; i < 6; i++)
      if (seen_unknown[i]) $display("unknown: %s", name_of(i));
    $display("note: reads of the six outputs: %0d", checks);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
