# Spread of the four cells' currents

The `cell_balance` row holds the spread of the four CE currents (largest less
smallest, over their mean) to 10 % in every one of 30 seeds at tt, with the
full-scale code and no carrier. On the extracted core of commit 1e2be7e the
worst seed gives 41.5 %, and 22 of the 30 exceed 10 %.

## Cause

The four CE devices share `vb_pa` through their 250 ohm base ballasts, so each
sets its own current from its own Vbe. The kit draws the emitter area of each
npn13G2 instance with about 10 % of mismatch, which alone moves a device's
current by about 10 %, and a base ballast degenerates nothing: at 3.75 mA and a
beta of several hundred it drops a few millivolts. The current loop holds the
sum of the four currents, not each one.

On the schematic, before the core was drawn, the worst seed gave 38 %.

## Attempt: a bypassed emitter resistor

About 20 ohm (rppd 6 by 0.4 um) in each CE emitter, bypassed by a 40 um MIM,
on a private copy of the extracted core (not drawn, not committed).

| Figure | Without | With | Bench |
|---|---|---|---|
| Worst spread of 30 seeds, tt | 41.5 % | 15.5 % | `cell_balance` |
| Seeds over 10 % | 22 | 2 | `cell_balance` |
| ON output, tt | 9.47 dBm | 6.86 dBm | `tran` |
| ON output, ss_cold | 6.39 dBm | 4.25 dBm | `tran` |
| DC power, tt | 106.9 mW | 96.6 mW | `tran` |

The 75 mV across each resistor comes out of the CE's headroom under `vcb`, and
the loop no longer reaches its current (the four CE currents sum to about
19.4 mA against 21.9 mA), so the ON output at ss_cold falls under its 5 dBm
row. Not kept. A smaller resistor trades the two the same way; a loop that
holds each cell's own current, or larger CE devices, are what remain.

## Attempt: four CE instances a cell

The kit's mismatch varies the emitter area of each npn13G2 instance by 10 %
whatever its Nx, so four Nx=1 instances in parallel average it to about 5 %.
Each cell's Nx=4 CE device was split into four Nx=1 instances in a private copy
of the extracted core of f32f4bc (not drawn, not committed).

| Figure | Nx=4 | 4 x Nx=1 | Bench |
|---|---|---|---|
| Worst spread of 30 seeds, tt | 41.5 % | 18.0 % | `cell_balance` |
| Seeds over 10 % | 22 | 13 | `cell_balance` |
| ON output, ss_cold | 6.39 dBm | 6.36 dBm | `tran` |

The output is unchanged, and the spread halves as expected, which is not enough.

## Attempt: four CE instances and a bypassed 10 ohm emitter resistor

The same copy, with about 10 ohm (rppd 12 by 0.4 um) under each cell's four
instances, bypassed by a 40 um MIM.

| Figure | 4 x Nx=1 | with 10 ohm | Bench |
|---|---|---|---|
| Worst spread of 30 seeds, tt | 18.0 % | 8.9 % | `cell_balance` |
| Seeds over 10 % | 13 | 0 | `cell_balance` |
| Sum of the four CE currents, tt | 20.5 to 23.6 mA | 19.8 to 22.1 mA | `cell_balance` |
| ON output, ss_cold | 6.36 dBm | 5.25 dBm | `tran` |
| DC power, ss_cold | 75.2 mW | 71.4 mW | `tran` |

The spread is met, but the ON output at ss_cold falls by 1.1 dB, to 0.25 dB
above the specification's 5 dBm and well under the level plan's 6.5 dBm for the
weakest corner. The drop across the resistor, some 50 mV at 5 mA a cell, comes
out of the CE device's Vce under `vcb`, and the loop delivers about 6 % less
current (20.8 against 22.1 mA, mean of 30 seeds at tt). Not kept. The spread
and the headroom at ss_cold pull against each other for any emitter resistor;
a `vcb` raised by the resistor's drop, with the CB devices' Vcb limits checked
again, is what remains to try.
