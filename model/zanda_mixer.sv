// ---------------------------------------------------------------------------
// zanda_mixer.sv  real-number model of the mixer, the top's pins
// ---------------------------------------------------------------------------
// The model's equations, with x = rfp - rfn the differential RF pin voltage:
//
//   ahead of the quad   v_q  = G (x + c x^3) + V_LO + K_TRIM (code - 32),
//                              c = C3 when mixing, C3_DC in test mode (quad held)
//   quad                s    = sign(lop - lon) when mixing, +1 (pol = 1) or -1 (pol = 0)
//                              held static in test mode; 2/pi for the fundamental
//                              falls out of the sign
//   behind the quad     v_d  = w(t) (s v_q + V_IF), low-passed by the IF pole F_IF
//   common mode         cm   = V_CM + (V_CM_PD - V_CM) exp(-t / TAU_W) after en rises,
//                              TAU_W = T_WAKE / ln(|V_CM_PD - V_CM| / TOL_WAKE), so cm
//                              reaches TOL_WAKE of V_CM at T_WAKE; w(t) = 1 - exp(-t / TAU_W)
//   outputs             ifp, ifn = cm +- v_d / 2
//   comparator          at strobe's rising edge with en and tm high, d = s (ifp - ifn);
//                              T_DECIDE later above = d > thhp - thhn, below = d < thlp - thln;
//                              both read 1 (outside) while strobe, tm or en is low
//   power-down          en low: ifp = ifn = V_CM_PD, rfcm = 0 (unbiased), verdicts 1
//
// G, C3, C3_DC, V_LO, V_IF, K_TRIM, F_IF, V_CM, V_CM_PD and T_WAKE come from block simulations
// at the corner in question (benches/model.py): C3 from a two-tone at 2.46/2.47 GHz, C3_DC
// from the test-mode DC transfer. The defaults below are placeholders of the right order and
// are overridden there. iref sets the bias in the circuit; the model takes its
// figures at the nominal 100 uA and does not read it. The logic outputs read 0 without vdd12.
`timescale 1ps/1fs

module zanda_mixer #(
    parameter real G        = 4.9,      // test-mode DC gain at the RF pins, V/V
    parameter real C3       = 0.0,      // cubic coefficient when mixing, 1/V^2
    parameter real C3_DC    = C3,       // cubic coefficient of the test-mode DC transfer, 1/V^2
    parameter real V_LO     = 0.0,      // offset ahead of the quad, at the IF, V
    parameter real V_IF     = 0.0,      // offset behind the quad, V
    parameter real K_TRIM   = 0.0,      // IF offset per trim code, ahead of the quad, V
    parameter real F_IF     = 100e6,    // IF pole, Hz
    parameter real V_CM     = 1.6,      // IF common mode, active, V
    parameter real V_CM_PD  = 3.3,      // IF common mode in power-down, V
    parameter real T_WAKE   = 30e-9,    // en to IF common mode within TOL_WAKE, s
    parameter real TOL_WAKE = 0.01,     // V
    parameter real V_RFCM   = 1.0,      // RF common-mode output, active, V
    parameter real T_DECIDE = 2e-9,     // strobe to verdicts, s
    parameter real VCC_MIN  = 2.7,      // below this the analog part is off, V
    parameter real VDD12_MIN = 0.8,     // below this the logic outputs read 0, V
    parameter real DT       = 1e-12     // model time step, s
) (
    input  real  vcc, vdd12, vss,
    input  real  rfp, rfn,
    output real  rfcm,
    input  real  lop, lon,
    output real  ifp, ifn,
    input  real  iref,
    input  logic en, tm, pol, strobe,
    input  logic trim5, trim4, trim3, trim2, trim1, trim0,
    input  real  thhp, thhn, thlp, thln,
    output logic above, below
);

  localparam real PI    = 3.14159265358979;
  localparam real TAU_W = T_WAKE / $ln((V_CM_PD > V_CM ? V_CM_PD - V_CM : V_CM - V_CM_PD) / TOL_WAKE);
  localparam real A_IF  = 1.0 - $exp(-2.0 * PI * F_IF * DT);   // IF pole, one step
  localparam real A_W   = 1.0 - $exp(-DT / TAU_W);              // wake, one step

  wire        logic_ok  = (vdd12 - vss) > VDD12_MIN;
  wire        active    = en && ((vcc - vss) > VCC_MIN);
  wire [5:0]  code      = {trim5, trim4, trim3, trim2, trim1, trim0};

  real x, v_q, s, v_d, cm, w;
  logic above_l, below_l;

  initial begin
    v_d = 0.0; cm = V_CM_PD; w = 0.0;
    above_l = 1'b1; below_l = 1'b1;
  end

  // the analog path, one step of DT
  always #(DT * 1e12) begin
    x   = rfp - rfn;
    v_q = G * (x + (tm ? C3_DC : C3) * x * x * x) + V_LO + K_TRIM * ($itor(code) - 32.0);
    s   = tm ? (pol ? 1.0 : -1.0) : ((lop - lon) >= 0.0 ? 1.0 : -1.0);
    if (active) begin
      cm  = cm + (V_CM - cm) * A_W;
      w   = w + (1.0 - w) * A_W;
      v_d = v_d + (w * (s * v_q + V_IF) - v_d) * A_IF;
    end else begin
      cm  = V_CM_PD; w = 0.0; v_d = 0.0;
    end
  end

  always @(*) begin
    ifp  = cm + v_d / 2.0;
    ifn  = cm - v_d / 2.0;
    rfcm = active ? V_RFCM : 0.0;
  end

  // window comparator: decides T_DECIDE after strobe rises, reset while strobe is low
  real d;
  always @(posedge strobe or negedge strobe or negedge tm or negedge en) begin
    above_l = 1'b1;
    below_l = 1'b1;
    if (strobe && tm && active) begin
      d = (pol ? 1.0 : -1.0) * (ifp - ifn);
      #(T_DECIDE * 1e12);
      if (strobe && tm && active) begin
        above_l = d > (thhp - thhn);
        below_l = d < (thlp - thln);
      end
    end
  end

  assign above = logic_ok & above_l;
  assign below = logic_ok & below_l;

endmodule
