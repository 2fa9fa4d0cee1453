# Legook

Legook is a 60 GHz on-off-keying transmitter macro on IHP SG13G2 for a short
wireless link across a rotating joint. A 60 GHz carrier enters at `rf_in`, a
common-emitter driver lifts it, and four HBT cascode cells deliver it into
50 ohm at `rf_out`. The data switches the bases of the common-base devices, so
no RF switch sits in the signal path and the modulator and the power amplifier
are one circuit. A detector on the output and a StrongARM comparator tell a
5-bit successive-approximation search whether the output is above or below
3 dBm, and the search sets the bias of the common-emitter devices through a
current DAC.

```
 rf_in -- Lin --+-- DRIVER --+-- PA_CELL x4 --+-- Lout, Cout -- rf_out (50 ohm)
                |   (CE)     |   CE + CB      |                   |
         vb_drv, vcc_drv     vb_pa      sw_n  <-- MODDRV <-- data  Ccpl
                                                                  |
  BIAS <-- i_trim -- DAC (5 b) <-- code[4:0]        DETECTOR (det, rep)
  (vb_pa, vb_drv, vcc_drv, vcb)   (PTAT reference)         |
                                    COMPARATOR <-- thp, thn, clk --> cmp_out
```

The search itself (`legook_sar`) sits outside the transistor netlist. In the
transistor benches the code comes from the bench through 1 kOhm.

## Results

All figures are from the schematic netlists (xschem, with junction areas and
estimated wire loads), simulated by `signoff run signoff/legook.toml` at the
corners of the specification. Nothing is drawn yet, so no figure is from an
extracted layout. A row marked unmet stands in `signoff/pending`.

Figures of `signoff run signoff/legook.toml`, schematic netlists, by row. The
`tran` bench sends 0000 1111 0100 1101 at 4 Gb/s after a 2 ns ON preamble,
with a -3 dBm carrier and the full-scale code.

| Row (bench) | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| ON output, dBm (`tran`) | 5 min | 9.08 | 3.77 | 5.57 | 13.34 | unmet at ss_hot |
| ON/OFF ratio, dB (`tran`) | 25 min | 58.7 | 53.7 | 54.9 | 62.5 | met |
| Envelope rise, ps (`tran`) | 120 max | 82.5 | 117.4 | 106.3 | 43.7 | met |
| Envelope fall, ps (`tran`) | 120 max | 32.9 | 45.7 | 38.1 | 25.9 | met |
| Bit errors (`tran`) | 0 | 0 | 0 | 0 | 0 | met |
| DC power, mW (`tran`) | 120 max | 118.9 | | | | met |
| PAE, % (`tran`, stretch) | 10 min | 6.4 | | | | unmet, stretch |
| Input S11, dB (`sp`) | -7 max | -15.0 | -17.1 | -14.5 | -13.7 | met |
| mu ON (`sp`) | 1 min | 1.011 | 1.013 | 1.013 | 1.009 | met |
| mu OFF (`sp`) | 1 min | 1.011 | 1.013 | 1.013 | 1.009 | met |
| Detector slope, mV/dB (`detector`) | 20 min | 29.4 | 30.7 | 32.6 | 28.7 | met |
| Start-up, ns (`startup`) | 500 max | 183 | 211 | 213 | 152 | met |
| Calibration, model and transistors (`model`) | 1.5 dB max | | | | | not built |
| Model agreement (`model`) | 0.7 dB max | | | | | not built |
| SAR bench, reset and flow | | | | | | not built |

Our own rows, from the architecture's budgets and the design review:

| Row (bench) | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| `vcb` droop, mV (`tran`) | 50 max | 32.3 | 37.5 | 28.4 | 26.4 | met |
| lv device stress, V (`tran`) | 1.32 max | 1.247 | 1.136 | 1.202 | 1.356 | unmet at ff_cold |
| lv device stress, V (`startup`) | 1.32 max | 1.200 | 1.108 | 1.201 | 1.320 | met |
| hv device stress, V (`tran`) | 3.3 max | 2.80 | 2.59 | 2.61 | 3.53 | unmet at ff_cold |
| hv device stress, V (`startup`) | 3.3 max | 2.50 | 2.40 | 2.40 | 2.60 | met |
| CB Vce, V (`tran`) | 3.3 max | 2.92 | 2.61 | 2.67 | 3.50 | unmet at ff_cold |
| CB Vcb, V (`tran`) | 3.5 max | 2.69 | 2.58 | 2.59 | 2.79 | met |
| CE Vce, V (`tran`) | 1.2 max | 0.81 | 0.83 | 0.77 | 0.84 | met |
| Driver Vce, V (`tran`) | 2.2 max | 1.37 | 1.41 | 1.33 | 1.30 | met |
| Other HBT Vce, V (`tran`) | 1.6 max | 1.37 | 1.36 | 1.38 | 1.43 | met |
| Output at code 0, dBm (`trim`) | 1.5 max | 2.59 | -3.78 | -0.89 | 9.30 | unmet at tt and ff_cold |
| Comparator trip error, dB (`comparator`) | 0.63 max | 0.15 | 1.05 | -0.35 | -0.45 | unmet at ss_hot |

The `tran` bench also prints the power into the four cells (`pin_cells_dbm`,
-6.9 dBm at tt), the power of the `vcb` rail (`pcb_mw`, 3.4 mW at tt under the
pattern), the `vcb` average current and the shortening of a lone ON bit
(`pulse_shrink_ps`, 100 ps at tt). Bit decisions are taken at the eye centre.
The comparator bench prints its offset (3.95 mV at tt, 11.5 mV at ss_hot, one
seed) and its decision time (2.3 ns at tt, 4.2 ns at ss_hot).

## Getting started

The machine needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT` and
the sign-off command `signoff`. The first command below installs the Python
packages and runs the transmitter at typical, printing its figures. The second
passes the tests: the measurement tests, then `signoff run` whole on every
configuration in `signoff/`.

```
python3 -m pip install numpy scipy scikit-rf pytest && make tt
make test
```

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict
is SIGNOFF OPEN. CI runs `.ci/run`, which installs what it uses, calls
`make test` and prints `signoff/pending`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `rf_in` | in | 50 ohm | 60 GHz carrier, -3 dBm available |
| `rf_out` | out | 50 ohm | Modulated output |
| `data` | in | 0 to vddl | High sends the carrier |
| `code4` to `code0` | in | 0 to vddl | Trim code, `code4` is the MSB |
| `clk` | in | 0 to vddl | Comparator clock, 100 MHz |
| `thp`, `thn` | in | 0.1 to 1.0 V | Detector threshold, `thp - thn`; about 0.184 V for 3 dBm at tt |
| `cmp_out` | out | 0 to vddl | High while the output is below target; held from one rising `clk` edge to the next |
| `vcc` | supply | 2.4 to 2.6 V | RF supply |
| `vddl` | supply | 1.08 to 1.32 V | Logic supply |
| `gnd` | supply | | |

## Design notes

The level plan of the architecture assumed a compressed cascode gain of 4 to
5 dB. The npn13G2 cascode gives about 14 dB at 60 GHz, so the chain was
re-balanced:

- The driver is one Nx 8 device at the cells' current density, with a 25 ohm
  series base resistor that sets the chain gain and keeps mu above 1. Its bias
  follows the trim code, like the cells', which widens the trim range.
- The collectors see about 50 ohm (100 pH shunt coil, 1 pF series MIM), which
  keeps the common-base Vce near 3 V at 9 dBm.
- `vcb` is regulated at 1.36 V, which the follower can reach at ss_cold.
- The modulator's hv chain runs on `vcc`, and each cell boosts its ON edge with
  an hv NMOS from `vcb` gated from `vcc`, because the last PMOS has only
  1.35 V of gate drive.
- The CE ballasts are 250 ohm and the `vb_pa` followers carry 0.6 mA, so the
  bias recovers from the OFF state within the rise budget.

Design failures met so far are in `doc/failures/`, and the review of the plan
is in `doc/design_review.rst`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written top level `legook_tx` and the coil model |
| `benches/` | ngspice decks; `benches/blocks.toml` runs the block benches |
| `legook/` | measurements: envelope, spectra, S-parameters, device stress |
| `tests/` | tests of the measurements, cases and planted faults |
| `signoff/` | sign-off configuration, the locked rows and the pending list |

Python packages: numpy, scipy and scikit-rf, all from PyPI as named in the
specification.
