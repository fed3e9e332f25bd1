# Zanda-mixer range crossings

The specification's ranges allow combinations that the four signed-off corners do not
hold. `make crossings` runs each block's shortest bench once at each of them, outside
CI, from benches/crossings.toml (`signoff sim`, no mismatch, schematic view with the
drawn core extracted). The corners are listed in the following table.

| crossing | devices | passives | supply | temperature |
|---|---|---|---|---|
| ss_cold_hv | ss, HBT wcs | wcs | 3.6 V | -40 C |
| ff_hot_lv | ff, HBT bcs | bcs | 3.0 V | 85 C |
| rwcs_ff_cold | ff, HBT bcs | wcs | 3.0 V | -40 C |
| rwcs_ff_hot | ff, HBT bcs | wcs | 3.0 V | 85 C |
| rbcs_ss_cold | ss, HBT wcs | bcs | 3.0 V | -40 C |
| rbcs_ss_hot | ss, HBT wcs | bcs | 3.0 V | 85 C |

## 1. The IF common-mode loop

With the IF level held by zm_ifcm (design notes 92-100), `make -j 6 crossings
CROSS_BENCHES="dclin vce_trim gain tmgain wake"` was run on commit ea790c3 (the circuit of
this revision), each bench at each crossing with `signoff sim`, no mismatch, schematic
view with the drawn core extracted; logs in build/crossings. dclin runs its row
dc_linearity_iref there too, at iref 5 % low and high. vce_trim runs at 3.6 V, -40 and
85 C (its rows' own conditions) at each crossing's process, so crossings that differ
only in temperature give the same figures; the larger of the two temperatures is given.
Three vce_trim runs (ss_cold_hv, rwcs_ff_cold, rbcs_ss_cold) were started while the trim
search was being edited (the code sweep of design note 102, since reverted); they were
stopped and run again with the committed bench (`signoff sim benches/crossings.toml
vce_trim` at each), and those runs give the figures. The limits are the specification's,
or the project's own rows. The netlist since differs in one respect: the dVBE cell's
16 Qb run without self-heating (design note 100, under 1 mV of the IF level); the
crossings are not rerun for it.

| crossing | dclin (<= 1 %) | dclin, iref +-5 % | trim code | gain (>= 8 dB) | switching factor (+-1 dB) | wake (<= 100 ns) | vce, search (<= 1.5 V) | vce, screen (<= 1.5 V) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.512 % | 0.469-0.560 % | 31 | 9.71 dB | -0.234 dB | 41.9 ns | 1.234 V | 1.254 V |
| ff_hot_lv | 0.644 % | 0.647-0.654 % | 31 | 9.24 dB | -0.482 dB | 41.9 ns | 1.118 V | 1.233 V |
| rwcs_ff_cold | 0.502 % | 0.471-0.556 % | 31 | 10.38 dB | -0.166 dB | 42.6 ns | 1.270 V | 1.256 V |
| rwcs_ff_hot | 0.798 % | 0.763-0.843 % | 31 | 9.55 dB | -0.271 dB | 46.8 ns | 1.270 V | 1.256 V |
| rbcs_ss_cold | 0.350 % | 0.310-0.411 % | 31 | 9.35 dB | -0.402 dB | 40.4 ns | 1.113 V | 1.230 V |
| rbcs_ss_hot | 0.484 % | 0.476-0.509 % | 31 | 8.74 dB | -0.495 dB | 42.6 ns | 1.113 V | 1.230 V |

Every figure meets its limit. dclin at best-case passives with slow devices, 3.0 V,
-40 C reads 0.350 % (1.957 % in revision 7dfd2b3, section 2); the worst crossing is now
rwcs_ff_hot, 0.843 % with iref 5 % high. vce_trim has a figure at every crossing (it had
none at ss_cold_hv and rwcs_ff_cold in section 2). Wake is 40-47 ns against 22-27 ns
before the loop: the IF nodes now wake from vcc and come down to their level as the loop
lifts the bleed gates (design note 93), within the 100 ns limit. Not rerun at the
crossings for this revision: function, the screen, trim and the block benches (section 2
holds their last record, before the loop; signoff/pending, review-G6).

## 2. Results of revision 7dfd2b3

The figures below come from one run of `make -j 6 crossings` on the circuit as built now
(the two-phase trim search, the switched reference fed from a PMOS mirror, the screen
around the part's own zero-RF readings at +-150 and +100 mV), each bench at each crossing
with `signoff sim`, no mismatch, schematic view with the drawn core extracted; logs in
build/crossings. Seven runs at ss_cold_hv and rwcs_ff_cold were started again after a
configuration error, niced, beside the clean-clone CI run; five of them (function at
both, dclin and the screen at rwcs_ff_cold, the screen at ss_cold_hv) reached signoff's
30-minute time-out there with no figure, and vce_trim at both had not finished when this
record was written; a cell marked "no figure" is such a run, not a pass. vce_trim runs at 3.6 V, -40 and 85 C (its rows' own
conditions) at each crossing's process, so the two rbcs crossings give the same figures. The limits are the specification's, or the
project's own rows.

The rows' benches at each crossing are given in the following table.

| crossing | dclin (<= 1 %) | trim code | gain (>= 8 dB) | switching factor (+-1 dB) | wake (<= 100 ns) | trim span (>= 27 mV) | vce, search (<= 1.5 V) | vce, screen (<= 1.5 V) | function errors (0) | screen rejects (0) | screen margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.212 % | 31 | 9.85 dB | -0.251 dB | 24.4 ns | 57.7 mV | no figure | no figure | no figure | no figure | no figure |
| ff_hot_lv | 0.875 % | 31 | 9.35 dB | -0.462 dB | 24.8 ns | 65.3 mV | 1.141 V | 1.260 V | 0 | 0 | 49.4 mV |
| rwcs_ff_cold | no figure | no figure | 10.51 dB | -0.147 dB | 22.0 ns | 58.3 mV | no figure | no figure | no figure | no figure | no figure |
| rwcs_ff_hot | 0.609 % | 31 | 9.72 dB | -0.274 dB | 25.0 ns | 85.6 mV | 1.438 V | 1.424 V | 0 | 0 | 60.7 mV |
| rbcs_ss_cold | 1.957 % | 31 | 9.39 dB | -0.360 dB | 21.9 ns | 43.8 mV | 1.099 V | 1.218 V | 0 | 0 | 46.4 mV |
| rbcs_ss_hot | 0.818 % | 31 | 8.85 dB | -0.470 dB | 27.1 ns | 63.5 mV | 1.099 V | 1.218 V | 0 | 0 | 21.6 mV |

The block benches are given in the following table.

| crossing | level shifter rise / fall | limiter swing | comparator errors | comparator decision |
|---|---|---|---|---|
| ss_cold_hv | 0.63 / 0.94 ns | 0.429 V | 0 | 1.4 ns |
| ff_hot_lv | 0.74 / 1.12 ns | 0.360 V | 0 | 1.5 ns |
| rwcs_ff_cold | 0.60 / 0.90 ns | 0.430 V | 2 | 101.0 ns |
| rwcs_ff_hot | 0.74 / 1.12 ns | 0.438 V | 0 | 1.6 ns |
| rbcs_ss_cold | 0.98 / 1.39 ns | 0.353 V | 0 | 1.5 ns |
| rbcs_ss_hot | 1.11 / 1.62 ns | 0.356 V | 0 | 1.9 ns |

The bias bench gives the rsil drops there (volts; at tt: diode top 1.030, IF load 0.842,
V/R reference 0.502).

| crossing | diode top | IF load | RY half | V/R reference | iref |
|---|---|---|---|---|---|
| ss_cold_hv | 1.116 | 0.953 | 0.201 | 0.532 | 100.25 uA |
| ff_hot_lv | 0.973 | 0.803 | 0.179 | 0.467 | 100.21 uA |
| rwcs_ff_cold | 0.961 | 0.862 | 0.177 | 0.530 | 100.15 uA |
| rwcs_ff_hot | 1.123 | 0.935 | 0.208 | 0.572 | 100.16 uA |
| rbcs_ss_cold | 0.837 | 0.714 | 0.148 | 0.426 | 100.08 uA |
| rbcs_ss_hot | 0.960 | 0.784 | 0.172 | 0.465 | 100.09 uA |

## 3. What misses (revision 7dfd2b3)

- dclin at rbcs_ss_cold, 1.957 %: the rising IF node reaches vcc - 0.21 V at +200 mV,
  the top-of-swing limit of design notes 74 and 75; three attempts are recorded in design
  note 83, none kept. Listed in signoff/pending (crossings).
- The comparator's block bench at rwcs_ff_cold (worst-case passives, fast devices,
  3.0 V, -40 C): two wrong verdicts with the IF 9.9 mV inside the upper edge of its
  +-10 mV window at +1.0 V, and a decision time of 101 ns against 1.4-1.9 ns elsewhere;
  its offset or decision there exceeds the screen's 10 mV comparator guard. Not traced;
  listed in signoff/pending (crossings-wcomp).

## 4. Earlier revisions

### Results of the first revision

The figures below come from one run of the target on the circuit as it stood before the
window comparator's rework (the comparator does not take part in these benches, except
that it is powered in test mode in dclin, and there the earlier comparator loaded the IF
pins less). The limits are the specification's, or the project's own rows.

| crossing | dclin dev (<= 1 %) | gain (>= 8 dB) | wake (<= 100 ns) | trim span (>= 27 mV) | trim DNL (<= 1 LSB) | trim settling |
|---|---|---|---|---|---|---|
| ss_cold_hv | 0.378 % | 9.77 dB | 19.3 ns | 56.6 mV | 0.081 | 14.2 ns |
| ff_hot_lv | 0.986 % | 9.22 dB | 23.8 ns | 64.3 mV | 0.056 | 13.3 ns |
| rwcs_ff_cold | 0.793 % | 10.40 dB | 19.4 ns | 57.4 mV | 0.098 | 12.6 ns |
| rwcs_ff_hot | 0.907 % | 9.59 dB | 25.5 ns | 84.3 mV | 0.055 | 16.8 ns |
| rbcs_ss_cold | **1.55 %, missed** | 9.32 dB | 19.9 ns | 43.1 mV | 0.091 | 11.2 ns |
| rbcs_ss_hot | 0.926 % | 8.71 dB | 26.6 ns | 62.6 mV | 0.047 | 16.3 ns |

The bias bench gives the rsil drops there (volts; at tt: diode top 1.030, IF load 0.842,
stage-2 top 1.463, RY half 0.189, V/R reference 0.494).

| crossing | diode top | IF load | stage-2 top | RY half | V/R reference |
|---|---|---|---|---|---|
| ss_cold_hv | 1.100 | 0.882 | 1.572 | 0.198 | 0.522 |
| ff_hot_lv | 0.962 | 0.790 | 1.366 | 0.177 | 0.460 |
| rwcs_ff_cold | 0.954 | 0.789 | 1.451 | 0.175 | 0.521 |
| rwcs_ff_hot | 1.112 | 0.915 | 1.595 | 0.206 | 0.563 |
| rbcs_ss_cold | 0.828 | 0.658 | 1.214 | 0.146 | 0.419 |
| rbcs_ss_hot | 0.949 | 0.764 | 1.344 | 0.170 | 0.458 |

The level shifter (blk_lvlup) switched at every crossing with 0.6-1.1 ns rise and
1.1-1.6 ns fall delay, and the limiter (blk_lolim) gave 0.71-0.88 V of differential
swing with its own checks passing. The function bench and the comparator's block bench
were not run at the crossings by this target in that run.

### The second revision: dclin and function

The dclin and function benches were run again at every crossing on the circuit as
built now (2 mA IF followers, the comparator as reworked, DC transfer as static sweeps
over +-200 mV at the pins, the function bench with zm_seq co-simulated), with `signoff
sim` at each crossing (benches/crossings.toml, the two benches only; logs in
build/crossings). The other benches' figures above were not run again.

| crossing | dclin dev, trimmed (<= 1 %) | untrimmed | code | DC gain | function errors | gain in function (less bound) | wake in function |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.365 % | 0.376 % | 31 | 5.00 | 0 | 9.82 dB (9.58) | 21.3 ns |
| ff_hot_lv | 0.940 % | 0.966 % | 31 | 4.84 | 0 | 9.34 dB (9.18) | 25.2 ns |
| rwcs_ff_cold | 0.869 % | 0.896 % | 31 | 5.29 | 0 | 10.42 dB (10.31) | 20.1 ns |
| rwcs_ff_hot | 0.635 % | 0.661 % | 31 | 4.97 | 0 | 9.76 dB (9.68) | 26.2 ns |
| rbcs_ss_cold | **3.56 %, missed** | 3.62 % | 31 | 4.74 | 0 | 9.34 dB (9.21) | 21.3 ns |
| rbcs_ss_hot | 0.936 % | 0.960 % | 31 | 4.57 | 0 | 8.84 dB (8.71) | 28.4 ns |

The static sweep reads the whole +-200 mV at 2 mV steps and fits the line over it; the
first revision's 21-point staircase read the same crossing at 1.55 % (design note 61
gives the staircase's error). The sequencer's six sequences gave the right verdicts at
every crossing, rbcs_ss_cold included: the DC gain there, 4.74, lies inside the
screen's window [4.18, 5.8].

### The miss at rbcs_ss_cold, as first analysed

Every rsil drop is iref R_rppd, so it follows the rppd corner: with best-case passives
the V/R reference reads 0.419 V, 15 % under typical. At -40 C with slow devices the
converter's mid-tail sink sits at 0.36 V and loses another 9 % of its current, so
Idc RY falls 23 %, the modulation depth at 200 mV rises from 0.53 to 0.69, and the
converter's own VBE bends both ends of the transfer (1.55 % in the first revision's
staircase; 3.56 % in this revision's static sweep). That analysis is from the first
revision's runs; how much of the larger figure now comes from the static sweep's wider
reading and how much from the circuit's changes since has not been traced. The case is listed in signoff/pending (crossings) with this cause; the mend is a reference
that does not follow rppd, or a mid-tail sink with less saturation voltage.

After the bleed of design note 75 (its current grows with the supply and with
temperature), `signoff sim benches/crossings.toml dclin --corner rbcs_ss_cold` read
2.17 % there (trim code 31, test-mode DC gain 4.80); the other crossings and benches in
the table above were not rerun after that change, so the table is of the revision
before it.
