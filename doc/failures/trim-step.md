# Trim step near 3 dBm over 0.5 dB

The `trim_step` row holds the largest output change of one code step, where the
output lies between 2 and 4 dBm, to 0.5 dB at every corner, and we aim at
0.4 dB to keep a margin. The settled `trim` bench on the extracted core of
commit 1e2be7e gave 0.61 dB at ff_cold (codes 0 to 4) and 0.52 dB at tt (codes
4 to 8).

## Cause

The binary DAC added the same current at every code: i_trim was 8 x (13 +
code) units, 224 to 755 uA at tt. The output follows roughly 20 log10(i_trim),
since it grows about 2 dB for each dB of current, so a fixed current step is a
large step in dB at the low codes and a small one at the high codes. At ff_cold
and tt, 3 dBm falls in the low codes. A larger offset sink shrinks those steps,
but it also raises code 0, which must stay at 1.0 dBm or less at ff_cold. With
equal current steps the step and the range cannot both be met.

## Attempt 1: exponential converter after the binary sum

The binary sinks and the 13-unit offset sink stay as they were. Half their sum
is mirrored into an 870 ohm rppd (RX). That drop, plus the drop of the 17 uA
that feeds QA across RX and a series rhigh and rsil pair (RH, RS), is placed
under the emitters of QA. QB shares the base of QA with its emitter grounded,
so its collector current is exp(V/VT) times that of QA, and a PMOS mirror of 8
sources it as i_trim. One unit gives 0.035 VT, a PTAT current across a resistor of the
same kind as R1, so every code multiplies i_trim by the same ratio at every
temperature and resistor corner.

RH and RS together follow rppd over temperature but spread about twice as far
over the resistor corners. The QA current across them (one VT at 27 C) cancels
the sheet-resistance spread of i_trim, which the old DAC passed on in full
(ss_cold needed more current, ff_cold less). A two-Vbe cascode (QC) holds the
Vce of QB.

Figures, `signoff sim signoff/legook.toml dac_codes` and `dac_mismatch`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| i_trim code 0 / 31, uA | 252 / 733 | 303 / 846 | 191 / 547 | 199 / 594 |
| i_trim per code, dB | 0.29 to 0.31 | 0.28 to 0.30 | 0.29 to 0.30 | 0.30 to 0.31 |
| Start-up, ns (`startup`) | 349 | 398 | | |

The law was met, but two weaknesses showed:
- Over 30 seeds at tt, the full-scale i_trim spread from 512 to 898 uA (12.6 %
  sigma), where the old DAC spreads 3.2 %. The exponent is about 3 at full scale,
  so every error of the core current is multiplied by about 4, and the area
  mismatch of the 8 Q1 and 8 Q2 devices alone moves the core current by 2.4 %.
- The transmitter benches run with rshunt=1e8, which hangs a leak on every node,
  the devices' internal nodes included. At the core mirror node nP those leaks
  add to the current of MP1, and with the exponent i_trim rose by 12.5 % at
  full scale (2.8 % for the old DAC).

Not kept.

## Attempt 2: a larger core ratio

Q2 grew to 24 devices (VT ln 24 across a 9.9 kohm R1, the same core current),
RX carried the whole sum at 430 ohm so that the core current adds less to the
exponent, and QA and QB became 16 devices each. The full-scale spread fell to
6.2 % sigma (30 seeds at tt, the kit's mismatch libraries in a private
operating-point deck), but the 24 Q2 collectors on nP brought the leakage
sensitivity to +30 to +64 % at full scale, and start-up took 305 to 390 ns.
Not kept.

## Attempt 3: a 17 uA core with its Q2 cascoded

The core current doubles (MP1 and MP2 16u/4u, R1 4.9 kohm), and every copy of
it takes half, so the unit current and `i_det` stay as they were. The Q2
collectors sit under an npn cascode (QP) whose base is the two-Vbe node of QC,
fed from vcc by RK, so nP carries only the mirror gates and QP. The start-up injector MS3 is
1.5u wide, because nB now carries 32 bases.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| i_trim code 0 / 31, uA | 253 / 732 | 305 / 847 | 192 / 549 | 198 / 588 |
| i_trim per code, dB | 0.29 to 0.30 | 0.28 to 0.29 | 0.29 to 0.30 | 0.30 to 0.31 |
| Smallest step, LSB (`dac_codes`) | 0.58 | 0.59 | 0.58 | 0.57 |
| i_det, uA (old DAC) | 40.52 (40.51) | 45.97 (46.01) | 28.51 (28.48) | 35.04 (35.05) |
| Slowest settling to 1 %, ns (old DAC) | 55 (56) | 64 (61) | 55 (58) | 50 (52) |
| Start-up, ns (old DAC) | 177 (187) | 205 (216) | 209 (222) | 150 (154) |
| i_trim with rshunt=1e8, full scale (old DAC) | +3.4 % (+2.9 %) | +2.1 % (+1.9 %) | +2.9 % (+2.8 %) | +5.3 % (+4.4 %) |

Over 30 seeds at tt the smallest step is 0.52 LSB and the full-scale i_trim
spreads 7.4 % sigma (617 to 863 uA), about twice the old DAC's. The calibration
takes out a gain error, so this spread only eats into the range margins below.
The largest i_trim step of any code in those seeds is 0.40 dB, at a binary
carry, against 0.31 dB without mismatch.

The output was predicted from the `trim` table of 1e2be7e, output in dBm against
20 log10(i_trim) at each corner, between the measured codes:

| Prediction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Code 0, dBm | -0.1 | -1.8 | -3.8 | 0.7 |
| Full scale, dBm | 9.31 | 7.01 | 6.90 | 10.05 |
| Largest step between 2 and 4 dBm, dB | 0.34 | 0.32 | 0.34 | 0.32 |

Full scale at ss_cold lies above the table's top current, so its last 2 codes are
extrapolated. The same prediction from the cells' current in a transmitter
operating point, which carries rshunt and the current loop's offset, differs by
0.16 dB at most. Between ss_cold and ff_cold the full-scale i_trim ratio went
from -1.9 dB to -0.6 dB, so the predicted full-scale spread of those corners
falls from 4.5 to 3.2 dB, and ss_hot keeps its level.

The `dac_mismatch` deck now uses the transmitter's Newton settings. With the
plain ones, the step from code 0 to code 1 failed at ss_cold, and the transient
fallback left the converter off for every code after it.

Not yet run: the `trim` bench and its 32-code sweep, which confirm the step, the
range and the full-scale window.

## Measured

The whole CI run of commit 24afcb8 (`trim`, extracted core, every code read
after 24 ns of carrier, cells at 33 times `i_trim`) gives:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Code 0, dBm | 0.51 | -1.45 | -3.69 | 1.47 |
| Full scale, dBm | 9.27 | 7.07 | 6.20 | 10.02 |
| Largest step near 3 dBm, dB | 0.36 | 0.33 | 0.36 | 0.32 |

The step is met at every corner. Code 0 at ff_cold meets the 1.5 dBm row by
only 0.03 dB and misses the level plan's 1.0 dBm, because the cells' current
was raised by 10 % for the full-scale window at ss_cold.
