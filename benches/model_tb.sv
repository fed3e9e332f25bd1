// ---------------------------------------------------------------------------
// model_tb.sv  the model with RF tones and a running LO, IF recorded
// ---------------------------------------------------------------------------
// Run by benches/model.py. Supplies on, iref nominal, en rises at 10 ns, mixing
// (tm = 0, pol = 1, trim at the mid code), thresholds idle. The RF pins carry one or
// two tones of differential peak +a1=/+a2= at +f1=/+f2= Hz around the RF common mode;
// the LO is 0.4 V differential peak at 2.44 GHz. From +t_rec= to +t_end= seconds the
// differential IF and RF pin voltages are written every +every= model steps to +out=
// (one record either side of the span), as a wrdata table (time vif vrf). The
// model's parameters come in with -P.
`timescale 1ps/1fs

module model_tb;
  parameter real G = 4.9, C3 = 0.0, C3_DC = 0.0, V_LO = 0.0, V_IF = 0.0, K_TRIM = 0.0;
  parameter real F_IF = 100e6, V_CM = 1.6, V_CM_PD = 3.3, T_WAKE = 30e-9;
  parameter real V_RFCM = 1.0, DT = 1e-12;

  localparam real PI   = 3.14159265358979;
  localparam real F_LO = 2.44e9;

  real vcc = 3.3, vdd12 = 1.2, vss = 0.0, iref = 0.7;
  real rfp, rfn, lop, lon, rfcm, ifp, ifn;
  real thhp = 0.0, thhn = 0.0, thlp = 0.0, thln = 0.0;
  logic en = 1'b0, tm = 1'b0, pol = 1'b1, strobe = 1'b0;
  logic above, below;

  real a1, a2, f1, f2, t_rec, t_end, t, vrf;
  integer every, k, fd;
  reg [8*256-1:0] out;

  zanda_mixer #(.G(G), .C3(C3), .C3_DC(C3_DC), .V_LO(V_LO), .V_IF(V_IF), .K_TRIM(K_TRIM),
                .F_IF(F_IF), .V_CM(V_CM), .V_CM_PD(V_CM_PD), .T_WAKE(T_WAKE), .V_RFCM(V_RFCM),
                .DT(DT))
    dut (.vcc(vcc), .vdd12(vdd12), .vss(vss), .rfp(rfp), .rfn(rfn), .rfcm(rfcm),
         .lop(lop), .lon(lon), .ifp(ifp), .ifn(ifn), .iref(iref),
         .en(en), .tm(tm), .pol(pol), .strobe(strobe),
         .trim5(1'b1), .trim4(1'b0), .trim3(1'b0), .trim2(1'b0), .trim1(1'b0), .trim0(1'b0),
         .thhp(thhp), .thhn(thhn), .thlp(thlp), .thln(thln), .above(above), .below(below));

  initial begin
    if (!($value$plusargs("a1=%f", a1) && $value$plusargs("a2=%f", a2) &&
          $value$plusargs("f1=%f", f1) && $value$plusargs("f2=%f", f2) &&
          $value$plusargs("t_rec=%f", t_rec) && $value$plusargs("t_end=%f", t_end) &&
          $value$plusargs("every=%d", every) && $value$plusargs("out=%s", out))) begin
      $display("model_tb: missing plusarg (a1 a2 f1 f2 t_rec t_end every out)");
      $fatal(1);
    end
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("model_tb: cannot write %0s", out);
      $fatal(1);
    end
    $fdisplay(fd, " time vif vrf");
    #(10e-9 * 1e12) en = 1'b1;
  end

  // sources half a step ahead of the model's own step, so that each step reads fresh pins
  initial begin
    k = 0;
    #(DT * 1e12 / 2);
    forever begin
      t   = $realtime * 1e-12;
      vrf = a1 * $sin(2 * PI * f1 * t) + a2 * $sin(2 * PI * f2 * t);
      rfp = 1.0 + vrf / 2;
      rfn = 1.0 - vrf / 2;
      lop = 0.2 * $sin(2 * PI * F_LO * t);
      lon = -lop;
      #(DT * 1e12);
    end
  end

  // record a quarter step after each model step
  initial begin
    #(DT * 1e12 * 0.75);
    forever begin
      t = $realtime * 1e-12;
      if (t >= t_rec - every * DT && k % every == 0)
        $fdisplay(fd, "%.12e %.12e %.12e", t, ifp - ifn, rfp - rfn);
      k = k + 1;
      if (t >= t_end + every * DT) begin
        $fclose(fd);
        $finish;
      end
      #(DT * 1e12);
    end
  end
endmodule
