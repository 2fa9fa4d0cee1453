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

RESULTS_TABLE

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
| `thp`, `thn` | in | THRESHOLD_RANGE | Detector threshold, `thp - thn` |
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
