*-------------------------------------------------------------
* blk_lvlup.sp  zm_lvlup delays and leakage
*-------------------------------------------------------------
.option method=gear reltol=1e-4
Vcc vcc 0 {vdd}
V12 vdd12 0 {vdd12}
* 1.2 V logic edge through 100 ohm, 200 ps edges
Vin src 0 pulse(0 {vdd12} 5n 200p 200p 20n 40n)
Rs src in 100
X1 in out vcc vcc vdd12 0 zm_lvlup
* load: 50 fF of wire plus three HV inverter inputs
Cl out 0 50f
Vcl vcl 0 {vdd}      $ load supply, kept out of the leakage
XL1 o1 out 0 0 sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL2 o1 out vcl vcl sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3 o2 out 0 0 sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4 o2 out vcl vcl sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL5 o3 out 0 0 sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL6 o3 out vcl vcl sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.control
set num_threads=1
tran 10p 45n
meas tran vcc_v find v(vcc) at=1n
meas tran v12_v find v(vdd12) at=1n
let vh = vcc_v/2
let vh12 = v12_v/2
meas tran t_in_r when v(in)=vh12 rise=1
meas tran t_out_r when v(out)=vh rise=1
meas tran t_in_f when v(in)=vh12 fall=1
meas tran t_out_f when v(out)=vh fall=1
let tpd_rise_ns = (t_out_r - t_in_r)*1e9
let tpd_fall_ns = (t_out_f - t_in_f)*1e9
meas tran vout_hi avg v(out) from=20n to=24n
meas tran vout_lo avg v(out) from=40n to=44n
* leakage of the cell alone: its vcc and vdd12 currents in each static state
meas tran ih_vcc avg i(Vcc) from=20n to=25n
meas tran il_vcc avg i(Vcc) from=40n to=45n
meas tran ih_12 avg i(V12) from=20n to=25n
meas tran il_12 avg i(V12) from=40n to=45n
let ileak_hi_na = -(ih_vcc + ih_12)*1e9
let ileak_lo_na = -(il_vcc + il_12)*1e9
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "vout_hi_v = $&vout_hi"
echo "vout_lo_v = $&vout_lo"
echo "ileak_in1_na = $&ileak_hi_na"
echo "ileak_in0_na = $&ileak_lo_na"
.endc
.end
