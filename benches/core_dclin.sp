* core_dclin.sp  DC transfer of zm_core alone, test-mode conditions
*
* The bias block, the limiter and the cascodes are stand-ins here, as a tester
* would hold them: ideal tail currents, the quad bases at the LO levels, vls from
* a low-impedance source, the trim network as its 200 ohm. The RF differential
* is swept in 2 mV steps past +-200 mV at the pins (as the whole-mixer bench) around
* xp + 0.25 V; the output is ifnp - ifnn across the core's own loads. Each LO
* polarity is a sweep; the post script fits the line over +-200 mV at the pins.

* supply and bias stand-ins: 2 mA out of emid, 4 mA out of tail
Vcc   vcc   0    {vdd}
Iemid emid  0    2m
Itail tail  0    4m
Vls   vlss  0    {vdd - 1.04}
Rls   vlss  vls  10

* trim network at mid code: xp/xn behind its 200 ohm
Rtp   dxp   xp   200
Rtn   dxn   xn   200

* quad bases static at the limiter's high and low levels
Vloh  loh   0    {vdd - 1.44}
Vlol  lol   0    {vdd - 1.84}
Vlp   loqp  loh  0
Vln   loqn  lol  0

* cascode stand-ins: emitters held at vcc - 1.6 V, their currents copied into
* the IF nodes, and the 0.5 mA bleed that puts the IF nodes at vcc - 1.0 V
Vqp   qp    0    {vdd - 1.6}
Vqn   qn    0    {vdd - 1.6}
Fqp   ifnp  0    Vqp -1
Fqn   ifnn  0    Vqn -1
Ibp   vcc   ifnp 0.5m
Ibn   vcc   ifnn 0.5m

* RF: differential vd around xp + 0.25 V, 50 ohm a side
Vd    vd    0    0
Bcm   cm    0    V = 0.5*(v(xp) + v(xn)) + 0.25
Erfp  srp   cm   vd 0  0.5
Erfn  srn   cm   vd 0 -0.5
Rsp   srp   rfp  50
Rsn   srn   rfn  50

XDUT rfp rfn dxp dxn emid vls xp xn tail loqp loqn qp qn ifnp ifnn vcc 0 zm_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* LO polarity 1: loqp high
dc Vd -0.208 0.208 0.002
let vrf = v(rfp) - v(rfn)
let vif = v(ifnp) - v(ifnn)
wrdata core_dclin_p1.dat vrf vif
let vce_q = v(qp) - v(xdut.ca)
let vce_l = v(xdut.ca) - v(tail)
let vce_c = v(dxp) - v(xdut.e5)
meas dc emid_v_1 min v(emid)
meas dc tail_v_1 min v(tail)
meas dc vce_quad_1 min vce_q
meas dc vce_lower_1 min vce_l
meas dc vce_conv_1 min vce_c
* LO polarity 0: loqn high
alter Vlp dc = -0.4
alter Vln dc = 0.4
dc Vd -0.208 0.208 0.002
let vrf = v(rfp) - v(rfn)
let vif = v(ifnp) - v(ifnn)
wrdata core_dclin_p0.dat vrf vif
.endc
.end
