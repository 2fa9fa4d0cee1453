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
 rf_in -- Lin --+-- DRIVER --+-- PA_CELL x4 --+-- Lout, Cout, Lsh -- rf_out (50 ohm)
                |   (CE)     |   CE + CB      |                        |
         vb_drv, vcc_drv     vb_pa      sw_n  <-- MODDRV <-- data       Ccpl
                                                                       |
  BIAS <-- i_trim -- DAC (5 b) <-- code[4:0]        DETECTOR (det, rep)
  (vb_pa, vb_drv, vcc_drv, vcb)   (PTAT reference)         |
                                    COMPARATOR <-- thp, thn, clk --> cmp_out
```

The search itself (`legook_sar`) sits outside the transistor netlist. In the
transistor benches the code comes from the bench through 1 kOhm.

## Results

The benches that hold the driver and the cells (`tran`, `sp`, `trim`,
`startup`, `loops`, `cell_balance`, `moddrv`) simulate the extracted core, in
which every drawn line carries its series inductance and skin loss (see Lines
below) and the wiring its extracted capacitance. Every figure of those benches
includes the lines. The other blocks are schematic netlists (xschem, with
junction areas and estimated wire loads). All figures are from
`signoff run signoff/legook.toml` in CI at the corners of the specification.
A row marked unmet stands in `signoff/pending`. signoff's own table labels
every row "on the schematic", also those of the core, since each bench holds
blocks that are not drawn beside it; its notes name those blocks, and the
core in each run's netlist is the extraction with its lines. In the tables,
"extracted core" means that extraction among schematic blocks, and
"schematic" means schematic netlists alone.

The figures below are from the whole CI run (`.ci/run` on a clean clone) of
commit 839ae83. The `tran` bench sends the
hardest cases of PRBS-7 at 4 Gb/s (the longest OFF run, a lone ON bit, the
longest ON run, a lone OFF bit, alternating bits) after an 8 ns ON preamble in
which the current loop settles under drive, with a -3 dBm carrier and the
full-scale code.

| Row (bench) | Netlist | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| ON output, dBm (`tran`) | extracted core | 5 min | 9.24 | 7.03 | 6.78 | 9.51 | met |
| ON/OFF ratio, dB (`tran`) | extracted core | 25 min | 38.3 | 36.1 | 36.6 | 40.9 | met |
| Envelope rise, ps (`tran`) | extracted core | 120 max | 72 | 110 | 87 | 43 | met |
| Envelope fall, ps (`tran`) | extracted core | 120 max | 84 | 114 | 79 | 61 | met |
| Bit errors (`tran`) | extracted core | 0 | 0 | 0 | 0 | 0 | met |
| DC power, mW (`tran`) | extracted core | 120 max | 106.3 |  |  |  | met |
| PAE, % (`tran`, stretch) | extracted core | 10 min | 7.4 |  |  |  | stretch, unmet |
| Input S11 at full-scale code, dB (`sp`) | extracted core | -7 max | -20.8 | -17.4 | -18.5 | -11.6 | met |
| Input S11 at code 0, dB (`sp`) | extracted core | -7 max | -11.7 | -14.6 | -12.1 | -8.1 | met |
| mu ON (`sp`) | extracted core | 1 min | 1.052 | 1.052 | 1.052 | 1.052 | met |
| mu OFF (`sp`) | extracted core | 1 min | 1.052 | 1.052 | 1.052 | 1.052 | met |
| Output after calibration, dB from 3 dBm (model bench) | not built | 1.5 max |  |  |  |  | unmet, pending |
| Detector slope, mV/dB (`detector`) | schematic | 20 min | 25.9 | 24.6 | 26.1 | 27.1 | met |
| Model against transistors, dB (model bench) | not built | 0.7 max |  |  |  |  | not built, pending |
| Eye on the model, % (model bench, stretch) | not built | 70 min |  |  |  |  | not built |
| Start-up, ns (`startup`) | extracted core | 500 max | 182 | 213 | 208 | 153 | met |
| Loop phase margin, deg (`loops`) | extracted core | 45 min | 77.2 | 77.8 | 80.4 | 69.7 | met |

The row `pout_lines` holds the same ON output at ss_cold, the weakest corner,
as the guard of the lines. The specification's S11 row holds in the ON state
at any code, so `sp` runs the full-scale code and code 0 and its row takes the
worse of the two. Lower codes match worse, and at ff_cold the lowest code is
nearest the limit, at 58 GHz. The cascode isolates the ports by 73 dB or
more, so mu is nearly the inverse of the output's reflection. Its least value,
1.052, lies at 1 GHz, where the output network reflects most, the same at
every corner and state, and above 40 GHz mu stays at 1.07 or more.

The calibration row is unmet. The model and its bench are not built yet. On
the built blocks the calibration budget (the note "Calibration budget" in
`doc/`) sums to 0.59 to 1.35 dB over the corners before the model's own
error, and with the model's 0.3 dB share at the chosen code it misses at
ss_hot by 0.15 dB. Nearly all of that is the trip: at ss_hot the detector's
own output reaches the threshold set at tt near 3.73 dBm, while the rebuilt
comparator adds under 0.06 dB. The detector slope is read between 2.5 and
3.5 dBm of output, each level settled for 30 ns.

Our own rows, from the architecture's budgets and the design review:

| Row (bench) | Netlist | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Eye opening, % (`tran`) | extracted core | 70 min | 89.6 | 76.8 | 86.8 | 90.8 | met |
| Pulse shrink, ps (`tran`) | extracted core | -30 to 30 | 11 | 43 | 7 | 16 | unmet, pending |
| Lone ON bit, % of ON (`tran`) | extracted core | 90 min | 114 | 100 | 117 | 112 | met |
| Overshoot, dB (`tran`) | extracted core | 0.5 max | 1.26 | 1.21 | 1.63 | 1.18 | unmet, pending |
| CB base kick, mV (`tran`) | extracted core | 50 max | 118 | 130 | 145 | 94 | unmet, pending |
| OFF level, dBm (`tran`) | extracted core | -27 max | -29.1 | -29.1 | -29.8 | -31.4 | met |
| `vcb` droop, mV (`tran`) | extracted core | 50 max | 18.1 | 19.2 | 15.1 | 14.4 | met |
| lv device stress, V (`tran`) | extracted core | 1.32 max | 1.277 | 1.168 | 1.209 | 1.396 | unmet, pending |
| lv device stress, V (`startup`) | extracted core | 1.32 max | 1.200 | 1.108 | 1.202 | 1.320 | met |
| hv device stress, V (`tran`) | extracted core | 3.3 max | 2.90 | 2.76 | 2.83 | 3.02 | met |
| hv device stress, V (`startup`) | extracted core | 3.3 max | 2.50 | 2.40 | 2.40 | 2.60 | met |
| CB Vce, V (`tran`) | extracted core | 3.3 max | 2.71 | 2.48 | 2.56 | 2.86 | met |
| CB Vcb, V (`tran`) | extracted core | 3.5 max | 1.96 | 1.76 | 1.72 | 2.05 | met |
| CE Vce, V (`tran`) | extracted core | 1.2 max | 0.91 | 0.85 | 0.96 | 0.94 | met |
| Driver Vce, V (`tran`) | extracted core | 2.2 max | 1.54 | 1.52 | 1.47 | 1.55 | met |
| Other HBT Vce, V (`tran`) | extracted core | 1.6 max | 1.36 | 1.35 | 1.37 | 1.36 | met |
| Full scale, dBm (`trim`) | extracted core | 6.5 to 10.5 | 9.20 | 7.22 | 6.71 | 8.98 | met |
| Output at code 0, dBm (`trim`) | extracted core | 1.5 max | 0.71 | -0.83 | -3.03 | 0.54 | met |
| Step near 3 dBm, dB (`trim`) | extracted core | 0.5 max | 0.36 | 0.35 | 0.37 | 0.32 | met |
| `vcb` follower current, mA (`trim`) | extracted core | 0 min | 1.14 | 1.07 | 1.05 | 1.25 | met |
| Driver base current, uA (`trim`) | extracted core | 0 min | 25.0 | 58.9 | 17.4 | 9.6 | met |
| DAC smallest step, LSB (`dac_codes`) | schematic | 0 min | 0.58 | 0.59 | 0.58 | 0.57 | met |
| DAC largest step, dB (`dac_codes`) | schematic | 0.35 max | 0.30 | 0.29 | 0.30 | 0.31 | met |
| DAC settling after a code step, ns (`dac_codes`) | schematic | 80 max | 55 | 64 | 55 | 50 | met |
| Modulator edge skew, ps (`moddrv`) | extracted core | -30 to 30 | -12.0 | -10.5 | -19.2 | -12.0 | met |
| Modulator lone bit at a cell, ps (`moddrv`) | extracted core | 220 to 280 | 245.0 | 226.9 | 249.6 | 251.7 | met |
| Modulator lv stress, V (`moddrv`) | extracted core | 1.32 max | 1.276 | 1.168 | 1.209 | 1.395 | unmet, pending |
| Comparator trip error, dB (`comparator`) | schematic | 0.63 max | 0.03 | 0.78 | 0.03 | -0.53 | unmet, pending |
| Comparator decision, ns (`comparator_cm`) | schematic | 1 max | 0.34 | 0.62 | 0.67 | 0.21 | met |
| Comparator wrong probes (`comparator_cm`) | schematic | 0 | 0 | 0 | 0 | 0 | met |
| Comparator offset, thn 0.1 V, mV (`comparator_cm`) | schematic | 10 max | -0.80 | -0.80 | -0.05 | -0.93 | met |
| Comparator offset, thp 1.0 V, mV (`comparator_cm`) | schematic | 10 max | -0.05 | -0.18 | -0.18 | -0.05 | met |
| Comparator lv stress, V (`comparator_cm`) | schematic | 1.32 max | 1.220 | 1.123 | 1.160 | 1.300 | met |

Mismatch rows, 30 fixed seeds at tt: detector offset 5.48 mV (6 mV at three
sigma, met), DAC smallest step 0.52 LSB over all codes (met), comparator offset
-4.24 to 4.01 mV (mean and three sigma, 10 mV, met) and the spread of the four cells'
currents up to 41.3 % on the extracted core (10 %, unmet).

The drawn core alone (`signoff/legook_core.toml`, same run): DRC clean, LVS
matched through the kit's KLayout deck (112 devices, the 14 lines among them,
and 11 ports), 63,424 um2, 50.7 fF of wiring on the input tree and 71.0 fF on
the output tree, and the planted layout fault caught by LVS. In the same run,
`make widespace` found no space under the kit's rules of space beside a wide
line (see Layout).

The `tran` bench also prints the edge latency and skew, the `vcb` average
current and the DC power per supply. The `trim` bench first reads the DAC's
law in place: one transient of the whole transmitter without the carrier, the
code stepping up every 200 ns, i_trim read at the end of each step. It then
runs full scale, code 0 and the code whose output, interpolated in i_trim in
dB between those two, lies nearest 3 dBm, each from its own operating point
for 24 ns of carrier: the carrier's start moves the cells' current loop and
heats the HBTs (the kit's thermal time constant is about 5 ns). At 24 ns the
lower codes have not quite settled. At tt code 0 read 0.71 dBm at 24 ns and
0.82 dBm at 48 ns in a longer run outside CI, so the lower codes may read 0.1
to 0.3 dB off. The step near 3 dBm is the DAC's largest step there, in dB,
times the steeper of the two measured slopes of output against i_trim, which
bounds it from above while compression makes the slope fall with the code.
Currents and power are averaged over time. The `loops` bench breaks each loop
inside the bias block and prints each margin with its unity-gain frequency.

The carrier benches (`tran`, `trim`, `detector`, `comparator`) run without
the DAC, which holds still under the carrier, and `tran` and `trim` without
the idle comparator too. Those blocks took two thirds of each time point. The
DAC's two output currents and every node voltage come from an operating point
of the whole circuit, the run must start within 5 mV of it at the bias nodes,
and `tran` puts the left-out blocks' terminal voltages and DC power back from
it. At every corner `tran` read every figure as the whole circuit had in the run
of 9b1bb42, to the rounding of the tables above, except the DC power, which
the rebuilt comparator's bias raised by 0.4 mW (at tt, before that rebuild,
it read 105.9 mW either way). `trim` integrates by the trapezoidal rule at 0.4 ps, which
agrees with gear at 0.2 ps within 0.001 dB at ss_hot. Gear at 0.4 ps, which
`tran` still uses, reads the full-scale output 0.18 dB low at ss_hot and about
0.07 dB low at tt, and 0.07 dB high at ff_cold against the trapezoidal rule,
so the `tran` power rows err low at the weak corners. The failure note on the
trim bench's settling gives the runs.

CI time. The whole CI of commit 839ae83 (`.ci/run` on a clean clone with an
empty HOME) took 11.8 minutes on 8 cores with nothing beside it, and 46.3
minutes on two cores (`taskset -c 0,1`) with nothing beside it; both runs gave
the same figures in every row. In the 8-core run `trim` took 7 to 9 minutes a
corner, against about 22 on the machine of the runs below, so the times of a
commit differ by a factor of about 2.5 between machines. The whole CI of
commit e5d2fdc took 31.7 minutes on six cores (`taskset -c 2-7`) while a two-core
run used the other two, and that of commit d3cedcc took 29.6 minutes on all 8
cores with nothing beside it. The commits between them took the idle
comparator out of `loops` (12 minutes less at ss_hot), ran two of `trim`'s
carrier runs side by side, and gave `sp` two resets a corner. Per bench, the run of e5d2fdc spent these minutes of job time over
the corners and samples: `trim` 86 (more CPU, since two of its runs overlap),
`tran` 22, `loops` 22, `comparator` 8, `comparator_cm` 7, `cell_balance` 7,
`dac_codes` 5, `sp` 4, `dac_mismatch` 4, and 2 or less each for the rest. The
run of 9b1bb42 had taken 68 minutes on 8 cores and 334 CPU minutes.
On two cores (`taskset -c 0,1`) the whole CI of commit 37507a9 took 88.6
minutes, with the six-core runs on the other cores for its first 75 minutes,
inside the aim of 100. The commit after it changed only `sp`. On the slower
machine there is little room left for the model's benches, so the CI-time item
stays in `signoff/pending`.

The operating point of the whole transmitter converges at some corners only by
ngspice's transient fallback, which ramps the supplies as the start-up bench
does; signoff notes it for `sp` and `cell_balance`.

## Getting started

The machine needs ngspice, xschem, Magic, `patch`, KLayout's Python module (in
`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command
`signoff`. The first command below installs the Python
packages and runs the transmitter at typical, printing its figures. The second
passes the tests: the measurement tests, the drawn core and its joined
extraction, the core's wide-metal spaces, then `signoff run` whole on every
configuration in `signoff/`.

```
python3 -m pip install numpy scipy scikit-rf pytest klayout && make tt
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

The first circuit's output followed the small-signal gain of the chain, which
moved by 11 dB at 60 GHz over the corners. The chain now runs the cells
compressed at every corner and sets their output by their average current; the
reasoning, with the bias schemes worked through at ss_hot and ff_cold, is in the
note "Level plan and the bias of the power cells" in `doc/`.


- Each cell steers its CE current either to the output through the CB device or
  to `vcc_pa` through a dump CB device, with the bases switched in antiphase.
  The CE device never saturates, so its operating point does not depend on the
  data.
- A loop holds the cells' total current at 33 times `i_trim`: 33 units of rppd
  carry it from `vcc` to `vcc_pa`, one unit carries `i_trim`, and a common-gate
  pair drives the `vb_pa` followers until the two drops are equal.
- The DAC keeps its binary sinks and always-on offset sink, but their sum
  drives an exponential converter (a PTAT unit across rppd under the emitters
  of a matched pair), so each code raises `i_trim` by about 0.3 dB at every
  corner and temperature and the output steps near 3 dBm stay small wherever
  that level falls in the code range. An rhigh and rsil resistor in the
  converter cancels most of the spread of rppd's sheet resistance in the
  full-scale current.
- The current loop's dominant pole is 0.49 pF on its hold node, and a 2.4 pF MIM
  ties the common-gate pair's gates to `vcc`, so the sensed edge cannot pull
  them along through the gate capacitance.
- The driver's reference takes 0.45 of `i_trim`, so the drive follows the code
  too, and a 10 ohm emitter resistor keeps its electrothermal loop gain well
  below one.
- The interstage is an L-match: a 15 pH shunt coil at `dout`, then each cell's
  lines and its 0.10 pF series MIM. The CE devices are Nx 4, near peak fT, and
  the CB and dump devices stay Nx 8, which heat half as much.
- The four cells' currents share the output trunk, so each cell sees about
  four times its inductance behind its own branch. The output match is the
  75 pH choke at `col`, a 9 um series MIM and a 50 pH shunt coil at `rf_out`,
  which bring the 50 ohm load down to what the cells need behind the lines; a
  shunt choke and a series MIM alone can't.
- Each base swings between `vcb` and `vlo`, a diode drop above ground made in
  each cell, so the CB device turns on without a dead time and a lone ON bit
  keeps its width. The CB base is pulled up by an NMOS from `vcb` with the full
  `vcc` gate swing and held there by a PMOS on `sw_n`, which shares its gate
  with the pull-down to `vlo`; the dump base is switched one local inverter
  later.
- `vcb` is regulated at 1.36 V with a 1 mA standing bleed, and the `vcb` and
  `vcc_drv` reference loops have a series resistor under their dominant
  capacitors, which gives them their phase margin.
- The comparator is a continuous-time preamplifier ahead of a StrongARM. Two
  hv PMOS pairs of one size on `vcc`, one on `rep` and `det` and one on `thn`
  and `thp`, each side degenerated by 3.75 kOhm, steer into one pair of loads,
  so it trips where `rep - det` equals `thp - thn` over the whole threshold
  range. A second stage brings the gain to the latch to 10 (ss_hot) to 17
  (ff_cold), and the StrongARM precharges both latch nodes and both nodes
  between its pairs. The cell takes `vcc` as well as the ports that the
  architecture's block table lists. Its design and six failed attempts are in
  the failure note "Comparator rebuild".

Two records run outside CI: `make crossed` runs the short benches at six
crossed corners (the record is "Crossed corners" in `doc/`), and
`make trim-sweep` runs all 32 codes on the carrier, which has not been run
yet.

Design failures met so far, with their attempts, are in `doc/failures/`, and
the reviews of the plan in `doc/design_review.rst`.

## Layout

The driver and the four cells are drawn as one cell, `legook_core`, by the
Magic script `layout/legook_core.tcl` (`make layout`). The cells sit in a row,
mirrored about the centre, and H-shaped trees on TopMetal2 take the
interstage and the output to each cell with equal length. The coils stay
outside the core. `signoff/legook_core.toml` holds its DRC, LVS and the
wiring capacitance of the two RF trees, and one planted layout fault, a missing
via on a `vcb` track, which LVS catches.

The sign-off's DRC runs the kit's KLayout deck, whose rules of space beside a
wide line (M1.e, M1.f, Mn.e, Mn.f and TM2.bR; Mn.f asks 0.6 um beside a line
over 10 um wide, over a run of more than 10 um) report nothing where both sides
of a gap are wide: the deck measures each metal against its own wide part,
whose edges shield the gap. `legook/widespace.py` stands in for these rules
(`make widespace`, part of `make test`), and the planted fault
`tests/faults/core_plane_mim_space.patch` (a 0.5 um space between the Metal5
return and the cells' C3 plates) is caught by it in `tests/test_widespace.py`.

![legook_core](doc/legook_core.png)

The picture is generated from the GDS by `layout/plot.py` (`make layout-png`).

### Lines

Every RF segment is a device of its own, in the layout and in the schematic
core: the driver's riser to the input tree, each half of the input tree's bars
with its riser, each cell's input riser, each cell's output riser with its
half bar, each half of the output tree's top bar with its riser, and the
output trunk up the centre gap to `col`, 14 in all. T-junctions and short
leads lie between them. A Metal5 ground 5.65 um under every line is its return.

| Lines | Width, um | Length, um | L, pH | R at 60 GHz, ohm |
|---|---|---|---|---|
| driver riser `ldrv` | 6 | 9.0 | 3.0 | 0.09 |
| input bars `ldt12`, `ldt34` | 6 | 53.0 | 17.9 | 0.56 |
| input risers `ld1` to `ld4` | 6 | 28.9 | 9.8 | 0.30 |
| output risers `lc1` to `lc4` | 4 | 30.9 | 11.9 | 0.47 |
| output bars `lcol12`, `lcol34` | 4 | 43.7 | 16.8 | 0.66 |
| output trunk `ltrunk` | 4 | 106.8 | 41.1 | 1.62 |

Each line is drawn as the kit's two-terminal inductor (IND marker, a pin across
each end, the name `inductor2`), the only device in the kit's KLayout LVS
deck that stands for an inductance. The deck measures d from the edges of the line's
bounding box that no pin touches, and s between facing edges. So the marker
reaches 5 nm past each end but for a notch as wide as the pin: the deck then
reads d as twice the drawn length and s as the notch's width, and signoff's LVS
compares every line's width and length with the schematic. With these devices
in the schematic, signoff's LVS of the core runs through the kit's deck
instead of Magic.

The model of a line (`spice/legook_line.spice`) is its series inductance and
skin loss, generated by `legook/line.py` (`make line-model`) from scikit-rf's
microstrip over the Metal5 return (Hammerstad and Jensen, 3 um of aluminium at
0.011 ohm/sq, relative permittivity 4.1). The skin loss is a DC resistance and
two R-L sections fitted to root-f loss from 10 to 180 GHz. The model was not
checked against a field solution, since none is installed here. The trunk's
length is set by the cells' switch rows and decoupling MIMs, which it runs
past; MIMs drawn as rectangles would save about 12 um (5 pH), which was not
done.

### Extracted netlist

Magic extracts capacitance only and can't extract the line devices, so the
simulated netlist is the project's own (`make extracted`). The script also
writes a split view of the core in which TopMetal2's resistor marker covers
each line, so that Magic ends the nets at its pins and puts the line's own
capacitance on a labelled body. `signoff extract layout/split.toml` extracts
that view against the schematic with its lines joined up
(`legook/segments.py join`); `legook/segments.py restore` then puts each line
back in place of its marked resistor and splits its body's capacitance into
halves at its ends, so no capacitance is counted twice or lost. Magic extracts
each MOS finger as a device of its own, and the benches ran about four times
slower on that netlist, so `legook/fingers.py` joins the fingers of each MOS
again. Both configurations name the result as the core's extraction, and
signoff's own check holds it to the schematic and to Magic's capacitance.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written `legook_core` (driver and cells), top level `legook_tx` and the coil model |
| `benches/` | ngspice decks of the transmitter and of each block |
| `legook/` | measurements (envelope, eye, spectra, S-parameters, trim steps, loop gain, device stress), the runners of the carrier benches without the DAC, and the core's wide-metal space check |
| `tests/` | tests of the measurements, cases and planted faults |
| `layout/` | Magic script of the drawn core, the kit cells it reads, and its picture |
| `signoff/` | sign-off configurations, the locked rows and the pending list |

Python packages: numpy, scipy and scikit-rf, all from PyPI as named in the
specification, and klayout for the layout's kit cells, picture and wide-metal
space check.
