*-------------------------------------------------------------------------------
* zm_trim.sp  offset trim: R_t in series with the lower-pair bases, DAC
*-------------------------------------------------------------------------------
.subckt zm_trim dxp dxn xp xn itrim enh trim5 trim4 trim3 trim2 trim1 trim0
+ vcc vss

* enable complement
XMIe  enb  enh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMIen enb  enh  vss  vss  sg13_hv_nmos w=1u   l=0.45u

* trim: R_t (rsil, tracks the bias) between each diode emitter and its lower-pair base
XRtp  xp   dxp  vss       rsil w=2u l=56.8u
XRtn  xn   dxn  vss       rsil w=2u l=56.8u
* bypass: R_t only acts at DC, so the RF reaches the lower pair undivided
XCtp  xp   dxp            cap_cmim w=36u l=36u
XCtn  xn   dxn            cap_cmim w=36u l=36u
Cw9   xp   vss  20f
Cw10  xn   vss  20f

* trim DAC reference: 40 uA from zm_bias into a 16-unit diode, units of 2.5 uA,
* 0.5 mV across R_t, so one code step moves xp - xn by 1 mV and the six bits reach
* +-31.5 mV (4.5 sigma of the cell's offset with margin). Units are 1u/1u (PMOS) and
* 0.5u/1u (NMOS): short enough that the 40 uA slews both gate lines within about
* 15 ns of en, long enough for monotonic steps at the MSB.
XMtr  itrim itrim vcc  vcc  sg13_hv_pmos w=16u l=1u ng=8
XMtq  itrim enh   vcc  vcc  sg13_hv_pmos w=1u  l=0.45u
XMtc  ngt   itrim vcc  vcc  sg13_hv_pmos w=16u l=1u ng=8
XMtd  ngt   ngt   vss  vss  sg13_hv_nmos w=8u  l=1u ng=8
XMte  ngt   enb   vss  vss  sg13_hv_nmos w=1u  l=0.45u
Cw11  itrim vss  10f
Cw12  ngt   vss  10f

* trim bit complements
XMb0p tb0  trim0 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb0n tb0  trim0 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb1p tb1  trim1 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb1n tb1  trim1 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb2p tb2  trim2 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb2n tb2  trim2 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb3p tb3  trim3 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb3n tb3  trim3 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb4p tb4  trim4 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb4n tb4  trim4 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb5p tb5  trim5 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb5n tb5  trim5 vss vss  sg13_hv_nmos w=1u l=0.45u

* DAC: a bit at 1 sends its units through R_t on the p side, at 0 on the n side;
* each unit is sourced at the base end and sunk at the diode end, so the diodes see none
XMs0  ts0  itrim  vcc  vcc  sg13_hv_pmos w=1u l=1u
XMa0  xp   tb0  ts0  vcc  sg13_hv_pmos w=1u  l=0.45u
XMd0  xn   trim0 ts0 vcc  sg13_hv_pmos w=1u  l=0.45u
XMk0  tk0  ngt  vss  vss  sg13_hv_nmos w=0.5u l=1u
XMc0  dxp  trim0 tk0 vss  sg13_hv_nmos w=1u  l=0.45u
XMe0  dxn  tb0  tk0  vss  sg13_hv_nmos w=1u  l=0.45u

XMs1  ts1  itrim  vcc  vcc  sg13_hv_pmos w=2u l=1u
XMa1  xp   tb1  ts1  vcc  sg13_hv_pmos w=1u  l=0.45u
XMd1  xn   trim1 ts1 vcc  sg13_hv_pmos w=1u  l=0.45u
XMk1  tk1  ngt  vss  vss  sg13_hv_nmos w=1u l=1u ng=1
XMc1  dxp  trim1 tk1 vss  sg13_hv_nmos w=1u  l=0.45u
XMe1  dxn  tb1  tk1  vss  sg13_hv_nmos w=1u  l=0.45u

XMs2  ts2  itrim  vcc  vcc  sg13_hv_pmos w=4u l=1u ng=2
XMa2  xp   tb2  ts2  vcc  sg13_hv_pmos w=1u  l=0.45u
XMd2  xn   trim2 ts2 vcc  sg13_hv_pmos w=1u  l=0.45u
XMk2  tk2  ngt  vss  vss  sg13_hv_nmos w=2u l=1u ng=2
XMc2  dxp  trim2 tk2 vss  sg13_hv_nmos w=1u  l=0.45u
XMe2  dxn  tb2  tk2  vss  sg13_hv_nmos w=1u  l=0.45u

XMs3  ts3  itrim  vcc  vcc  sg13_hv_pmos w=8u l=1u ng=4
XMa3  xp   tb3  ts3  vcc  sg13_hv_pmos w=2u  l=0.45u
XMd3  xn   trim3 ts3 vcc  sg13_hv_pmos w=2u  l=0.45u
XMk3  tk3  ngt  vss  vss  sg13_hv_nmos w=4u l=1u ng=4
XMc3  dxp  trim3 tk3 vss  sg13_hv_nmos w=2u  l=0.45u
XMe3  dxn  tb3  tk3  vss  sg13_hv_nmos w=2u  l=0.45u

XMs4  ts4  itrim  vcc  vcc  sg13_hv_pmos w=16u l=1u ng=8
XMa4  xp   tb4  ts4  vcc  sg13_hv_pmos w=4u  l=0.45u
XMd4  xn   trim4 ts4 vcc  sg13_hv_pmos w=4u  l=0.45u
XMk4  tk4  ngt  vss  vss  sg13_hv_nmos w=8u l=1u ng=8
XMc4  dxp  trim4 tk4 vss  sg13_hv_nmos w=4u  l=0.45u
XMe4  dxn  tb4  tk4  vss  sg13_hv_nmos w=4u  l=0.45u

XMs5  ts5  itrim  vcc  vcc  sg13_hv_pmos w=32u l=1u ng=16
XMa5  xp   tb5  ts5  vcc  sg13_hv_pmos w=8u  l=0.45u
XMd5  xn   trim5 ts5 vcc  sg13_hv_pmos w=8u  l=0.45u
XMk5  tk5  ngt  vss  vss  sg13_hv_nmos w=16u l=1u ng=16
XMc5  dxp  trim5 tk5 vss  sg13_hv_nmos w=8u  l=0.45u
XMe5  dxn  tb5  tk5  vss  sg13_hv_nmos w=8u  l=0.45u
.ends zm_trim
