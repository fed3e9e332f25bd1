// ---------------------------------------------------------------------------
// seq_tb.sv  sequencer around the mixer's model, self-checking
// ---------------------------------------------------------------------------
// Four sequencer-and-model pairs share clock, reset and stimulus, each with its own
// start and hold: u0 the typical model, u1 and u2 an IF offset of +150 mV and -150 mV
// behind the quad (each fails one polarity at +200 mV), u3 a slow IF pole (5 MHz) that
// only a long settle lets through. The tester sets the window from the specification,
// and may set another one at each polarity by reading pol; in hold mode it reads the IF
// pins itself. A monitor in each pair checks the timing and the hold mode against the
// sequencer's description, not its code; the cases check the results. Prints one line
// for each failed check and "failures = N" at the end.
`timescale 1ns/1ps

module seq_unit #(
    parameter string NAME = "u0",
    parameter real   F_IF = 100e6,     // IF pole, Hz
    parameter real   V_IF = 0.0        // offset behind the quad, V
) (
    input  logic       clk, rst_n, start, hold, hold_pol,
    input  logic [7:0] settle,
    input  real        x,                    // RF pins, differential, V
    input  real        thh0, thl0,           // window on pol*(ifp-ifn) while pol = 0
    input  real        thh1, thl1,           // and while pol = 1
    input  logic       en,                   // model enabled
    input  logic       strobe_on,            // strobe wired through to the model
    output logic       tm, pol, strobe, pass_pol0, pass_pol1, done,
    output real        vif                   // the tester's voltmeter on ifp - ifn, V
);

  localparam real TCLK = 20.0;   // ns
  localparam real TOL  = 0.5;    // ns, timing check tolerance

  logic above, below;
  real  rfp, rfn, thh, thl, rfcm, ifp, ifn;

  // tester: RF around 1 V, the window picked by the sequencer's pol
  always @* begin
    rfp = 1.0 + x / 2.0;
    rfn = 1.0 - x / 2.0;
    thh = pol ? thh1 : thh0;
    thl = pol ? thl1 : thl0;
    vif = ifp - ifn;
  end

  zm_seq seq (
      .clk(clk), .rst_n(rst_n), .start(start), .hold(hold), .hold_pol(hold_pol), .settle(settle),
      .above(above), .below(below),
      .tm(tm), .pol(pol), .strobe(strobe),
      .pass_pol0(pass_pol0), .pass_pol1(pass_pol1), .done(done));

  // trim code 32 (no trim offset); the model steps every 100 ps, ample against the IF pole
  zanda_mixer #(.F_IF(F_IF), .V_IF(V_IF), .DT(100e-12)) mix (
      .vcc(3.3), .vdd12(1.2), .vss(0.0),
      .rfp(rfp), .rfn(rfn), .rfcm(rfcm), .lop(0.0), .lon(0.0),
      .ifp(ifp), .ifn(ifn), .iref(100e-6),
      .en(en), .tm(tm), .pol(pol), .strobe(strobe & strobe_on),
      .trim5(1'b1), .trim4(1'b0), .trim3(1'b0), .trim2(1'b0), .trim1(1'b0), .trim0(1'b0),
      .thhp(thh), .thhn(0.0), .thlp(thl), .thln(0.0),
      .above(above), .below(below));

  // ---- monitor ----------------------------------------------------------------------
  realtime t_tm, t_pol, t_stb, t_unhold;
  int      n_stb;               // strobes ended since tm rose or a hold ended
  logic    hold_q = 1'b0;       // hold and hold_pol as read at the last clock edge
  logic    hpol_q = 1'b0;       //   out of reset
  logic    pol_at_stb;
  logic    in_pol0, in_pol1;      // verdicts read at each strobe's end: inside the window
  logic    done_q, pp_q, pn_q;

  function automatic real absr(real v);
    return v < 0.0 ? -v : v;
  endfunction

  function automatic string verdict(logic in_win);
    if (in_win) return "inside";
    return "outside";
  endfunction

  task automatic fail(input string msg);
    seq_tb.fail($sformatf("%s: %s", NAME, msg));
  endtask

  initial begin
    t_tm = 0.0; t_pol = 0.0; t_stb = 0.0; t_unhold = 0.0; n_stb = 0;
  end

  // hold as the sequencer reads it: at each clock edge out of reset; the edge that first
  // reads it low ends the hold and may begin a run (a wait begins there)
  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      hold_q = 1'b0;
    end else begin
      if (hold_q === 1'b1 && hold !== 1'b1) begin
        t_unhold = $realtime;
        n_stb    = 0;
      end
      hold_q = hold;
      hpol_q = hold_pol;
    end
  end

  // after an edge that read hold high: tm = 1, pol = hold_pol as read there, strobe low,
  // no results; after the edge that ends it: pol 0, strobe low, no results (tm low, or
  // high for a run begun at that edge)
  always @(negedge clk) begin
    if (rst_n === 1'b1 && hold_q === 1'b1) begin
      if ({tm, pol, strobe, done, pass_pol0, pass_pol1} !== {1'b1, hpol_q, 4'b0})
        fail($sformatf("in hold at hold_pol %b: tm pol strobe done pass_pol0 pass_pol1 read %b %b %b %b %b %b, expected 1 %b 0 0 0 0",
                       hpol_q, tm, pol, strobe, done, pass_pol0, pass_pol1, hpol_q));
    end else if (rst_n === 1'b1 && absr($realtime - TCLK / 2 - t_unhold) < TOL) begin
      if ({pol, strobe, done, pass_pol0, pass_pol1} !== 5'b0)
        fail($sformatf("a cycle after a hold: pol strobe done pass_pol0 pass_pol1 read %b %b %b %b %b, expected all 0",
                       pol, strobe, done, pass_pol0, pass_pol1));
    end
  end

  always @(posedge tm) begin
    t_tm  = $realtime;
    n_stb = 0;
  end

  always @(pol) t_pol = $realtime;

  // strobe rises settle + 1 cycles after tm, pol or the end of a hold last moved, only in
  // test mode and never in a hold
  always @(posedge strobe) begin
    real held, want;
    t_stb      = $realtime;
    pol_at_stb = pol;
    held = t_stb - (t_pol > t_tm ? t_pol : t_tm);
    if (t_unhold > t_stb - held) held = t_stb - t_unhold;
    want = (settle + 1) * TCLK;
    if (tm !== 1'b1) fail("strobe rose with tm low");
    if (hold_q === 1'b1) fail("strobe rose at an edge that read hold high");
    if (absr(held - want) > TOL)
      fail($sformatf("strobe rose %0.1f ns after pol, tm or a hold's end last moved, expected %0.1f ns (settle %0d)",
                     held, want, settle));
  end

  // strobe lasts one cycle (a reset may end it sooner)
  always @(negedge strobe) begin
    if (rst_n === 1'b1 && absr($realtime - t_stb - TCLK) > TOL)
      fail($sformatf("strobe lasted %0.1f ns, expected one cycle", $realtime - t_stb));
  end

  // the verdicts as they stand at the strobe's end, the clock edge that ends it
  always @(posedge clk) begin
    if (rst_n === 1'b1 && strobe === 1'b1) begin
      if (pol !== pol_at_stb || tm !== 1'b1) fail("pol or tm moved while strobe was high");
      if (n_stb == 0 && pol !== 1'b0) fail("first strobe of the run at pol 1");
      if (n_stb == 1 && pol !== 1'b1) fail("second strobe of the run at pol 0");
      if (n_stb >= 2) fail($sformatf("strobe number %0d in one run", n_stb + 1));
      if (pol) in_pol1 = ~above & ~below;
      else     in_pol0 = ~above & ~below;
      n_stb++;
    end
  end

  // done rises at the end of the pol = 1 strobe, with tm falling and both results
  always @(posedge done) begin
    realtime t_done;
    t_done = $realtime;
    #1;
    if (rst_n === 1'b1) begin
      if (n_stb != 2) fail($sformatf("done rose after %0d strobes, expected 2", n_stb));
      if (absr(t_done - t_stb - TCLK) > TOL)
        fail($sformatf("done rose %0.1f ns after the last strobe rose, expected one cycle",
                       t_done - t_stb));
      if (tm !== 1'b0 || pol !== 1'b0) fail($sformatf("tm %b pol %b with done, expected 0 0", tm, pol));
      if (n_stb == 2 && pass_pol0 !== in_pol0)
        fail($sformatf("pass_pol0 %b, but the verdicts at the pol 0 strobe's end read %s",
                       pass_pol0, verdict(in_pol0)));
      if (n_stb == 2 && pass_pol1 !== in_pol1)
        fail($sformatf("pass_pol1 %b, but the verdicts at the pol 1 strobe's end read %s",
                       pass_pol1, verdict(in_pol1)));
    end
  end

  // done holds the results until the next start, and is low during a run
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (done === 1'b1 && done_q === 1'b1 && (pass_pol0 !== pp_q || pass_pol1 !== pn_q))
        fail("results moved while done was held");
      if (done_q === 1'b1 && done === 1'b0 && tm !== 1'b1) fail("done fell without a start");
      if (done === 1'b1 && tm === 1'b1) fail("done high during a run");
      if (^{tm, pol, strobe, pass_pol0, pass_pol1, done} === 1'bx)
        fail("an output is unknown");
    end
    done_q = done; pp_q = pass_pol0; pn_q = pass_pol1;
  end

endmodule


module seq_tb;

  localparam real TCLK = 20.0;   // ns, 50 MHz

  // the test procedure's windows (benches/function_stim.py): the specification's 8 dB of
  // conversion gain less the switching factor's 3.92 dB and its -0.5 dB spread gives the
  // lowest DC gain at the RF pins; 5.8 is the highest; each edge 10 mV inside
  localparam real G_LOW  = 10.0 ** ((8.0 + 3.92 + 0.5) / 20.0);   // 4.18
  localparam real G_HIGH = 5.8;
  localparam real GUARD  = 0.010;
  localparam real G_TYP  = 4.9;                                   // the model's G

  int    failures = 0;
  string case_name = "power-up";

  task automatic fail(input string msg);
    failures++;
    $display("FAIL [%s] at %0.1f ns: %s", case_name, $realtime, msg);
  endtask

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, strobe_on = 1'b1;
  logic [3:0] start = 4'b0, hold = 4'b0, hold_pol = 4'b0;
  logic [7:0] settle = 8'd0;
  real        x = 0.0;
  real        thh0, thl0, thh1, thl1;
  logic [3:0] tm, pol, strobe, pass_pol0, pass_pol1, done;
  real        vif [4];
  int         runs [4];            // tm rises of each unit
  int         strobes [4];         // strobe rises of each unit
  int         dones [4];           // done rises of each unit

  always #(TCLK / 2) clk = ~clk;

  seq_unit #(.NAME("u0"))                   u0 (clk, rst_n, start[0], hold[0], hold_pol[0], settle,
      x, thh0, thl0, thh1, thl1, en, strobe_on,
      tm[0], pol[0], strobe[0], pass_pol0[0], pass_pol1[0], done[0], vif[0]);
  seq_unit #(.NAME("u1 V_IF +150 mV"), .V_IF(0.15))  u1 (clk, rst_n, start[1], hold[1], hold_pol[1], settle,
      x, thh0, thl0, thh1, thl1, en, strobe_on,
      tm[1], pol[1], strobe[1], pass_pol0[1], pass_pol1[1], done[1], vif[1]);
  seq_unit #(.NAME("u2 V_IF -150 mV"), .V_IF(-0.15)) u2 (clk, rst_n, start[2], hold[2], hold_pol[2], settle,
      x, thh0, thl0, thh1, thl1, en, strobe_on,
      tm[2], pol[2], strobe[2], pass_pol0[2], pass_pol1[2], done[2], vif[2]);
  seq_unit #(.NAME("u3 IF pole 5 MHz"), .F_IF(5e6))  u3 (clk, rst_n, start[3], hold[3], hold_pol[3], settle,
      x, thh0, thl0, thh1, thl1, en, strobe_on,
      tm[3], pol[3], strobe[3], pass_pol0[3], pass_pol1[3], done[3], vif[3]);

  initial for (int i = 0; i < 4; i++) begin runs[i] = 0; strobes[i] = 0; dones[i] = 0; end

  for (genvar i = 0; i < 4; i++) begin : count_runs
    always @(posedge tm[i]) runs[i]++;
    always @(posedge strobe[i]) strobes[i]++;
    always @(posedge done[i]) dones[i]++;
  end

  // ---- the tester ---------------------------------------------------------------------
  // window on pol*(ifp-ifn) for an RF level v at the pins: "right" is the procedure's,
  // "high" lies 20 % beyond the typical output, "low" 20 % short of it
  task automatic window(input real v, input string kind, output real hi, output real lo);
    real l, h, w, out, a;
    a   = v < 0.0 ? -v : v;
    l   = G_LOW * a + GUARD;
    h   = G_HIGH * a - GUARD;
    w   = h - l;
    out = G_TYP * a;
    if (kind == "high") begin l = 1.2 * out; h = 1.2 * out + w; end
    if (kind == "low")  begin l = 0.8 * out - w; h = 0.8 * out; end
    if (v > 0.0) begin hi = h;  lo = l;  end
    else         begin hi = -l; lo = -h; end
  endtask

  task automatic set_rf(input real v, input string kind0, input string kind1);
    x = v;
    window(v, kind0, thh0, thl0);
    window(v, kind1, thh1, thl1);
  endtask

  task automatic check_bit(input string what, input logic seen, input logic want);
    if (seen !== want) fail($sformatf("%s expected %b, seen %b", what, want, seen));
  endtask

  task automatic check_reset_values(input string when);
    for (int i = 0; i < 4; i++)
      if ({tm[i], pol[i], strobe[i], pass_pol0[i], pass_pol1[i], done[i]} !== 6'b0)
        fail($sformatf("u%0d %s: tm pol strobe pass_pol0 pass_pol1 done read %b %b %b %b %b %b, expected all 0",
                       i, when, tm[i], pol[i], strobe[i], pass_pol0[i], pass_pol1[i], done[i]));
  endtask

  task automatic check_idle(input int u, input string when);
    if ({tm[u], pol[u], strobe[u], pass_pol0[u], pass_pol1[u], done[u]} !== 6'b0)
      fail($sformatf("u%0d %s: tm pol strobe pass_pol0 pass_pol1 done read %b %b %b %b %b %b, expected all 0",
                     u, when, tm[u], pol[u], strobe[u], pass_pol0[u], pass_pol1[u], done[u]));
  endtask

  // in hold: test mode at the tester's polarity, no strobe, no results
  task automatic check_hold(input int u, input logic p, input string when);
    if ({tm[u], pol[u], strobe[u], pass_pol0[u], pass_pol1[u], done[u]} !== {1'b1, p, 4'b0})
      fail($sformatf("u%0d %s: tm pol strobe pass_pol0 pass_pol1 done read %b %b %b %b %b %b, expected 1 %b 0 0 0 0",
                     u, when, tm[u], pol[u], strobe[u], pass_pol0[u], pass_pol1[u], done[u], p));
  endtask

  // the tester's voltmeter on ifp - ifn: within 2 % of the model's G x VRF
  task automatic check_vif(input int u, input real want, input string when);
    real e;
    e = vif[u] - want;
    if (e < 0.0) e = -e;
    if (e > 0.02 * (want < 0.0 ? -want : want))
      fail($sformatf("u%0d %s: ifp - ifn reads %0.4f V, expected %0.4f V", u, when, vif[u], want));
  endtask

  // one start pulse on unit u; then done, waited for by a count of cycles, not a time
  task automatic pulse_start(input int u);
    @(negedge clk) start[u] = 1'b1;
    @(negedge clk) start[u] = 1'b0;
  endtask

  task automatic wait_done(input int u, output bit ok);
    int n;
    n = 0;
    while (done[u] !== 1'b1 && n < 2 * (settle + 2) + 4) begin
      @(negedge clk);
      n++;
    end
    ok = done[u] === 1'b1;
    if (!ok) fail($sformatf("u%0d: no done within %0d cycles of start", u, n + 1));
  endtask

  task automatic run(input string name, input int u, input logic [7:0] s,
                     input logic want_pol0, input logic want_pol1);
    bit ok;
    int r0;
    case_name = name;
    settle = s;
    r0 = runs[u];
    pulse_start(u);
    wait_done(u, ok);
    if (ok) begin
      check_bit($sformatf("u%0d pass_pol0", u), pass_pol0[u], want_pol0);
      check_bit($sformatf("u%0d pass_pol1", u), pass_pol1[u], want_pol1);
    end
    if (runs[u] != r0 + 1) fail($sformatf("u%0d: %0d runs for one start", u, runs[u] - r0));
    repeat (3) @(negedge clk);
  endtask

  // wait for pol (which = 1) or strobe (0) of unit u, to within 1 ns, at most 50 cycles
  task automatic wait_high(input string what, input int u, input int which);
    int n;
    n = 0;
    while ((which ? pol[u] : strobe[u]) !== 1'b1 && n < 50 * TCLK) begin
      #1;
      n++;
    end
    if ((which ? pol[u] : strobe[u]) !== 1'b1) fail($sformatf("%s never rose", what));
  endtask

  // the runs of unit u in n cycles
  task automatic count_runs_over(input int u, input int n, output int r);
    int r0;
    r0 = runs[u];
    repeat (n) @(negedge clk);
    r = runs[u] - r0;
  endtask

  // ---- cases --------------------------------------------------------------------------
  initial begin
    int r, s0, d0;
    bit ok;

    // power-up: reset, then the model wakes (T_WAKE 30 ns) well before any start
    set_rf(0.2, "right", "right");
    repeat (3) @(negedge clk);
    check_reset_values("in reset at power-up");
    rst_n = 1'b1;
    en = 1'b1;
    repeat (10) @(negedge clk);
    check_reset_values("idle after reset");

    // both polarities pass: +200 mV, -200 mV and +100 mV inside the window
    set_rf(0.2, "right", "right");
    run("pass +200 mV settle 0", 0, 8'd0, 1'b1, 1'b1);
    run("pass +200 mV settle 4", 0, 8'd4, 1'b1, 1'b1);
    set_rf(-0.2, "right", "right");
    run("pass -200 mV settle 0", 0, 8'd0, 1'b1, 1'b1);
    run("pass -200 mV settle 4", 0, 8'd4, 1'b1, 1'b1);
    set_rf(0.1, "right", "right");
    run("pass +100 mV settle 4", 0, 8'd4, 1'b1, 1'b1);
    run("pass +100 mV settle 255", 0, 8'd255, 1'b1, 1'b1);

    // one polarity fails: the tester moves the window with pol
    set_rf(0.2, "high", "right");
    run("fail pol 0 only, window high at pol 0", 0, 8'd4, 1'b0, 1'b1);
    set_rf(-0.2, "right", "high");
    run("fail pol 1 only, window high at pol 1", 0, 8'd0, 1'b1, 1'b0);
    set_rf(0.1, "low", "right");
    run("fail pol 0 only, window low at pol 0", 0, 8'd0, 1'b0, 1'b1);
    set_rf(0.1, "right", "low");
    run("fail pol 1 only, window low at pol 1", 0, 8'd4, 1'b1, 1'b0);
    // done holds both results until the next start (the monitor watches it)
    repeat (20) @(negedge clk);
    check_bit("u0 pass_pol0 held", pass_pol0[0], 1'b1);
    check_bit("u0 pass_pol1 held", pass_pol1[0], 1'b0);
    check_bit("u0 done held", done[0], 1'b1);

    // one polarity fails: an IF offset behind the quad, +200 mV in the right window;
    // pol*(ifp-ifn) = 0.98 V -+ 0.15 V at pol 0 and 1, against 0.846 V to 1.150 V
    set_rf(0.2, "right", "right");
    run("fail pol 0 only, IF offset +150 mV", 1, 8'd4, 1'b0, 1'b1);
    run("fail pol 1 only, IF offset -150 mV", 2, 8'd4, 1'b1, 1'b0);
    run("fail pol 0 only, IF offset +150 mV", 1, 8'd0, 1'b0, 1'b1);
    run("fail pol 1 only, IF offset -150 mV", 2, 8'd0, 1'b1, 1'b0);

    // settle counts real settling: a 5 MHz IF pole (32 ns) is about 0.0 V and 0.3 V at
    // the decision with settle 0, and 0.90 V with settle 4 (window 0.846 V to 1.150 V)
    set_rf(0.2, "right", "right");
    run("IF pole 5 MHz, settle 0 too short", 3, 8'd0, 1'b0, 1'b0);
    run("IF pole 5 MHz, settle 4", 3, 8'd4, 1'b1, 1'b1);

    // dead comparator: the strobe never reaches it, or the mixer is powered down;
    // both verdicts stay at 1, so both polarities fail and done still rises
    strobe_on = 1'b0;
    run("dead comparator, no strobe, settle 0", 0, 8'd0, 1'b0, 1'b0);
    run("dead comparator, no strobe, settle 4", 0, 8'd4, 1'b0, 1'b0);
    strobe_on = 1'b1;
    en = 1'b0;
    run("dead comparator, en low, settle 4", 0, 8'd4, 1'b0, 1'b0);
    en = 1'b1;
    repeat (10) @(negedge clk);
    run("live again after en", 0, 8'd4, 1'b1, 1'b1);

    // reset in mid-sequence, while settling at pol 1: every output to its reset value at
    // once (not on a clock edge), nothing runs after release, a later start runs whole
    case_name = "reset while settling at pol 1";
    settle = 8'd4;
    pulse_start(0);
    wait_high("u0 pol", 0, 1);
    @(posedge clk) #3 rst_n = 1'b0;
    #1 check_reset_values("1 ns into reset");
    repeat (3) @(negedge clk);
    check_reset_values("3 cycles into reset");
    rst_n = 1'b1;
    count_runs_over(0, 30, r);
    if (r != 0) fail($sformatf("u0: %0d runs after release with no start", r));
    check_reset_values("30 cycles after release");
    run("after reset at pol 1", 0, 8'd4, 1'b1, 1'b1);

    // reset while strobe is high at pol 0
    case_name = "reset while strobe high";
    settle = 8'd0;
    pulse_start(0);
    wait_high("u0 strobe", 0, 0);
    #6 rst_n = 1'b0;
    #0.5 check_reset_values("0.5 ns into reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check_reset_values("5 cycles after release");
    run("after reset in strobe", 0, 8'd0, 1'b1, 1'b1);

    // a start held high runs once
    case_name = "start held high";
    settle = 8'd4;
    set_rf(0.2, "right", "high");
    r = runs[0];
    @(negedge clk) start[0] = 1'b1;
    @(negedge clk);        // done of the last run falls
    wait_done(0, ok);
    if (ok) begin
      check_bit("u0 pass_pol0", pass_pol0[0], 1'b1);
      check_bit("u0 pass_pol1", pass_pol1[0], 1'b0);
    end
    repeat (3 * 2 * (4 + 2)) @(negedge clk);
    if (runs[0] - r != 1) fail($sformatf("u0: %0d runs with start held high, expected 1", runs[0] - r));
    check_bit("u0 done, start still high", done[0], 1'b1);

    // a start held high through a reset starts nothing at release
    case_name = "start held high through reset";
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    count_runs_over(0, 3 * 2 * (4 + 2), r);
    if (r != 0) fail($sformatf("u0: %0d runs at reset release with start held high, expected 0", r));
    start[0] = 1'b0;
    set_rf(0.2, "right", "right");
    run("after start held through reset", 0, 8'd4, 1'b1, 1'b1);

    // a start in the cycle after done runs whole again, with new results
    case_name = "back to back";
    set_rf(-0.2, "high", "right");
    settle = 8'd0;
    pulse_start(0);
    wait_done(0, ok);
    if (ok) begin
      check_bit("u0 pass_pol0, first run", pass_pol0[0], 1'b0);
      check_bit("u0 pass_pol1, first run", pass_pol1[0], 1'b1);
    end
    set_rf(0.2, "right", "low");
    start[0] = 1'b1;       // half a cycle after done rose
    @(negedge clk) start[0] = 1'b0;
    check_bit("u0 done, a cycle into the second run", done[0], 1'b0);
    wait_done(0, ok);
    if (ok) begin
      check_bit("u0 pass_pol0, second run", pass_pol0[0], 1'b1);
      check_bit("u0 pass_pol1, second run", pass_pol1[0], 1'b0);
    end

    // ---- hold mode ------------------------------------------------------------------
    // from idle: tm rises and pol follows hold_pol one edge later; the tester's voltmeter
    // reads +G VRF at pol 1 and -G VRF at pol 0 (pol 1 is the positive transfer)
    case_name = "hold from idle";
    set_rf(0.2, "right", "right");
    s0 = strobes[0];
    d0 = dones[0];
    @(negedge clk) begin hold[0] = 1'b1; hold_pol[0] = 1'b1; end
    @(negedge clk) check_hold(0, 1'b1, "one cycle into hold at pol 1");
    repeat (10) @(negedge clk);
    check_vif(0, G_TYP * 0.2, "hold at pol 1, +200 mV");
    hold_pol[0] = 1'b0;
    @(posedge clk) #1 check_bit("u0 pol one edge after hold_pol fell", pol[0], 1'b0);
    repeat (10) @(negedge clk);
    check_vif(0, -G_TYP * 0.2, "hold at pol 0, +200 mV");
    set_rf(-0.2, "right", "right");
    repeat (10) @(negedge clk);
    check_vif(0, G_TYP * 0.2, "hold at pol 0, -200 mV");
    hold_pol[0] = 1'b1;
    @(posedge clk) #1 check_bit("u0 pol one edge after hold_pol rose", pol[0], 1'b1);
    repeat (10) @(negedge clk);
    check_vif(0, -G_TYP * 0.2, "hold at pol 1, -200 mV");
    check_hold(0, 1'b1, "40 cycles into hold");

    // a start while holding is lost
    case_name = "start while holding";
    settle = 8'd4;
    pulse_start(0);
    repeat (2 * (4 + 2) + 4) @(negedge clk);
    check_hold(0, 1'b1, "a run's length after start");

    // leaving: tm and pol fall at the next edge; nothing runs until a new start
    case_name = "leaving hold";
    hold[0] = 1'b0;
    @(negedge clk) check_idle(0, "one cycle after hold fell");
    repeat (30) @(negedge clk);
    check_idle(0, "30 cycles after hold fell");
    if (strobes[0] != s0 || dones[0] != d0)
      fail($sformatf("u0: %0d strobes and %0d done rises over the hold, expected none",
                     strobes[0] - s0, dones[0] - d0));
    set_rf(0.2, "right", "high");
    run("after leaving hold", 0, 8'd4, 1'b1, 1'b0);

    // a start that rises while holding and is still high after it starts nothing
    case_name = "start high from a hold to after it";
    @(negedge clk) begin hold[0] = 1'b1; hold_pol[0] = 1'b0; end
    repeat (3) @(negedge clk);
    start[0] = 1'b1;
    repeat (3) @(negedge clk);
    hold[0] = 1'b0;
    s0 = strobes[0];
    repeat (30) @(negedge clk);
    if (strobes[0] != s0) fail($sformatf("u0: %0d strobes after the hold, expected none", strobes[0] - s0));
    check_idle(0, "30 cycles after the hold, start still high");
    start[0] = 1'b0;
    set_rf(0.2, "right", "right");
    run("after start held over a hold", 0, 8'd4, 1'b1, 1'b1);

    // hold falls at the edge that sees start rise: the run begins there, tm stays high
    for (int p = 1; p >= 0; p--) begin
      case_name = $sformatf("hold falls as start rises, hold_pol %0d", p);
      if (p) set_rf(0.2, "low", "right");
      else   set_rf(0.2, "right", "low");
      settle = 8'd2;
      s0 = strobes[0];
      @(negedge clk) begin hold[0] = 1'b1; hold_pol[0] = p[0]; end
      repeat (5) @(negedge clk);
      hold[0] = 1'b0;
      start[0] = 1'b1;
      @(negedge clk) start[0] = 1'b0;
      check_bit("u0 tm at the run's first cycle", tm[0], 1'b1);
      check_bit("u0 pol at the run's first cycle", pol[0], 1'b0);
      wait_done(0, ok);
      if (ok) begin
        check_bit("u0 pass_pol0", pass_pol0[0], p[0] ? 1'b0 : 1'b1);
        check_bit("u0 pass_pol1", pass_pol1[0], p[0] ? 1'b1 : 1'b0);
      end
      if (strobes[0] - s0 != 2) fail($sformatf("u0: %0d strobes in the run, expected 2", strobes[0] - s0));
      repeat (3) @(negedge clk);
    end

    // hold raised while settling at pol 1: the run ends with no done and no verdict
    case_name = "hold raised while settling at pol 1";
    set_rf(0.2, "right", "right");
    settle = 8'd4;
    d0 = dones[0];
    pulse_start(0);
    wait_high("u0 pol", 0, 1);
    @(negedge clk) begin hold[0] = 1'b1; hold_pol[0] = 1'b0; end
    @(negedge clk) check_hold(0, 1'b0, "one cycle into a hold raised in a run");
    repeat (2 * (4 + 2) + 4) @(negedge clk);
    check_hold(0, 1'b0, "a run's length into the hold");
    hold[0] = 1'b0;
    repeat (10) @(negedge clk);
    check_idle(0, "10 cycles after the hold");
    if (dones[0] != d0) fail("u0: done rose for a run that a hold ended");
    run("after a hold in a run", 0, 8'd4, 1'b1, 1'b1);

    // hold raised while the pol 1 strobe is high: pass_pol0, already taken, is cleared
    // and pol 1's verdict is never taken
    case_name = "hold raised in the pol 1 strobe";
    settle = 8'd0;
    d0 = dones[0];
    pulse_start(0);
    wait_high("u0 pol", 0, 1);
    wait_high("u0 strobe", 0, 0);
    check_bit("u0 pass_pol0 taken before the hold", pass_pol0[0], 1'b1);
    #2 begin hold[0] = 1'b1; hold_pol[0] = 1'b1; end
    @(negedge clk) check_bit("u0 strobe, still the cycle it rose in", strobe[0], 1'b1);
    @(negedge clk) check_hold(0, 1'b1, "one edge into a hold raised in the strobe");
    repeat (5) @(negedge clk);
    hold[0] = 1'b0;
    repeat (10) @(negedge clk);
    check_idle(0, "10 cycles after the hold");
    if (dones[0] != d0) fail("u0: done rose for a run that a hold ended");

    // hold after done clears the results
    case_name = "hold after done";
    run("a passing run before the hold", 0, 8'd4, 1'b1, 1'b1);
    @(negedge clk) begin hold[0] = 1'b1; hold_pol[0] = 1'b0; end
    @(negedge clk) check_hold(0, 1'b0, "one cycle into a hold after done");
    hold[0] = 1'b0;
    @(negedge clk) check_idle(0, "one cycle after the hold");

    // hold through a reset: reset values at once; a hold still high at release acts at
    // the first edge
    case_name = "hold through reset";
    @(negedge clk) begin hold[0] = 1'b1; hold_pol[0] = 1'b1; end
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 check_reset_values("1 ns into reset while holding");
    repeat (2) @(negedge clk);
    check_reset_values("2 cycles into reset while holding");
    rst_n = 1'b1;
    @(negedge clk) check_hold(0, 1'b1, "first edge after release, hold high");
    hold[0] = 1'b0;
    @(negedge clk) check_idle(0, "one cycle after the hold");
    set_rf(0.2, "right", "right");
    run("after a hold through reset", 0, 8'd4, 1'b1, 1'b1);

    // no other unit ever ran unasked
    case_name = "end";
    if (runs[1] != 2 || runs[2] != 2 || runs[3] != 2)
      fail($sformatf("runs of u1 u2 u3: %0d %0d %0d, expected 2 2 2", runs[1], runs[2], runs[3]));

    $display("failures = %0d", failures);
    $finish;
  end

  // the cases end near 20 us; a bench that hangs prints no figure
  initial begin
    #200_000;
    $display("seq_tb: watchdog at 200 us, the cases did not end");
    $finish;
  end

endmodule
