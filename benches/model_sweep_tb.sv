// ---------------------------------------------------------------------------
// model_sweep_tb.sv  the model in test mode, DC staircase on the RF pins
// ---------------------------------------------------------------------------
// Run by benches/model_sweep.py. Supplies on, iref nominal, en rises at 10 ns, test
// mode at polarity +pol=, trim at the mid code, LO pins at rest. From +t_start= seconds
// the differential RF pin voltage steps from +x0= by +dx= volts every +hold= seconds,
// +n= stairs in all. One row a model step is written to +out= up to t_start (the wake),
// then one row at the end of each stair, as a wrdata table (time vrf vif cm). The
// model's parameters come in with -P; no RF runs here, so DT may be large.
`timescale 1ps/1fs

module model_sweep_tb;
  parameter real G = 4.9, C3 = 0.0, V_LO = 0.0, V_IF = 0.0, K_TRIM = 0.0;
  parameter real F_IF = 100e6, V_CM = 1.6, V_CM_PD = 3.3, T_WAKE = 30e-9;
  parameter real V_RFCM = 1.0, DT = 100e-12;

  real vcc = 3.3, vdd12 = 1.2, vss = 0.0, iref = 0.7;
  real rfp = 1.0, rfn = 1.0, lop = 0.0, lon = 0.0, rfcm, ifp, ifn;
  real thhp = 0.0, thhn = 0.0, thlp = 0.0, thln = 0.0;
  logic en = 1'b0, tm = 1'b1, pol = 1'b1, strobe = 1'b0;
  logic above, below;

  real x0, dx, t_start, hold, x, t_src, t_rec, t_next;
  integer n, p, stair, rec, fd;
  reg [8*256-1:0] out;

  zanda_mixer #(.G(G), .C3(C3), .V_LO(V_LO), .V_IF(V_IF), .K_TRIM(K_TRIM), .F_IF(F_IF),
                .V_CM(V_CM), .V_CM_PD(V_CM_PD), .T_WAKE(T_WAKE), .V_RFCM(V_RFCM), .DT(DT))
    dut (.vcc(vcc), .vdd12(vdd12), .vss(vss), .rfp(rfp), .rfn(rfn), .rfcm(rfcm),
         .lop(lop), .lon(lon), .ifp(ifp), .ifn(ifn), .iref(iref),
         .en(en), .tm(tm), .pol(pol), .strobe(strobe),
         .trim5(1'b1), .trim4(1'b0), .trim3(1'b0), .trim2(1'b0), .trim1(1'b0), .trim0(1'b0),
         .thhp(thhp), .thhn(thhn), .thlp(thlp), .thln(thln), .above(above), .below(below));

  initial begin
    if (!($value$plusargs("pol=%d", p) && $value$plusargs("x0=%f", x0) &&
          $value$plusargs("dx=%f", dx) && $value$plusargs("n=%d", n) &&
          $value$plusargs("t_start=%f", t_start) && $value$plusargs("hold=%f", hold) &&
          $value$plusargs("out=%s", out))) begin
      $display("model_sweep_tb: missing plusarg (pol x0 dx n t_start hold out)");
      $fatal(1);
    end
    if (n < 1 || hold < 2 * DT || t_start < 20e-9) begin
      $display("model_sweep_tb: need n >= 1, hold >= 2 DT and t_start >= 20 ns");
      $fatal(1);
    end
    pol = p != 0;
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("model_sweep_tb: cannot write %0s", out);
      $fatal(1);
    end
    $fdisplay(fd, " time vrf vif cm");
    #(10e-9 * 1e12) en = 1'b1;
  end

  // staircase half a step ahead of the model's own step
  initial begin
    #(DT * 1e12 / 2);
    forever begin
      t_src = $realtime * 1e-12;
      stair = t_src < t_start ? 0 : $rtoi((t_src - t_start) / hold);
      x = x0 + dx * (stair < n ? stair : n - 1);
      rfp = 1.0 + x / 2;
      rfn = 1.0 - x / 2;
      #(DT * 1e12);
    end
  end

  // A row is written a quarter step after each model step, before the staircase moves,
  // so that it holds the pins that step read: every step through the wake, then the
  // last step of each stair.
  initial begin
    rec = 0;
    #(DT * 1e12 / 4);
    forever begin
      t_rec = $realtime * 1e-12;
      t_next = t_start + (rec + 1) * hold;
      if (t_rec < t_start) begin
        $fdisplay(fd, "%.12e %.12e %.12e %.12e", t_rec, rfp - rfn, ifp - ifn, (ifp + ifn) / 2);
      end else if (t_rec + DT / 4 >= t_next) begin
        $fdisplay(fd, "%.12e %.12e %.12e %.12e", t_rec, rfp - rfn, ifp - ifn, (ifp + ifn) / 2);
        rec = rec + 1;
        if (rec == n) begin
          $fclose(fd);
          $finish;
        end
      end
      #(DT * 1e12);
    end
  end
endmodule
