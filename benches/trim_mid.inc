*-------------------------------------------------------------------------------
* trim_mid.inc  trim pins held at the mid code 10000
*-------------------------------------------------------------------------------
Vt4   trim4  0 dc {vdd12} pwl(0 0 1n {vdd12})
Vt3   trim3  0 0
Vt2   trim2  0 0
Vt1   trim1  0 0
Vt0   trim0  0 0
