*-------------------------------------------------------------------------------
* trim_mid.inc  trim pins at trim_code, the mid code 100000 unless a deck alters it
*-------------------------------------------------------------------------------
.param trim_code = 32
.func trim_bit(k) {vdd12*(floor(trim_code/2**k) - 2*floor(trim_code/2**(k+1)))}
Vt5   trim5  0 dc {trim_bit(5)} pwl(0 {powered*trim_bit(5)} 1n {trim_bit(5)})
Vt4   trim4  0 dc {trim_bit(4)} pwl(0 {powered*trim_bit(4)} 1n {trim_bit(4)})
Vt3   trim3  0 dc {trim_bit(3)} pwl(0 {powered*trim_bit(3)} 1n {trim_bit(3)})
Vt2   trim2  0 dc {trim_bit(2)} pwl(0 {powered*trim_bit(2)} 1n {trim_bit(2)})
Vt1   trim1  0 dc {trim_bit(1)} pwl(0 {powered*trim_bit(1)} 1n {trim_bit(1)})
Vt0   trim0  0 dc {trim_bit(0)} pwl(0 {powered*trim_bit(0)} 1n {trim_bit(0)})
