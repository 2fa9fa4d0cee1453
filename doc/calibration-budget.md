# Calibration budget

The search trims the output until the detector and comparator say it has
reached 3 dBm. The specification allows 1.5 dB of error after calibration at
every corner, with the comparator's three-sigma offset counted before trim.
We add the terms below worst case, each at its worst sign. Every figure comes
from the whole CI run of commit e5d2fdc (`signoff run signoff/legook.toml`,
schematic netlists except `trim`, which runs the extracted core).

| Term, dB (bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trip of the detector and comparator against 3 dBm, one fixed threshold (`comparator`) | 0.03 | 0.78 | 0.03 | -0.53 |
| Comparator offset, 4.24 mV at three sigma with its mean (`comparator_mismatch`) | 0.16 | 0.17 | 0.16 | 0.16 |
| Detector diode against replica, 5.48 mV at three sigma (`detector_offset`) | 0.21 | 0.22 | 0.21 | 0.20 |
| Half the largest step near 3 dBm (`trim`) | 0.18 | 0.17 | 0.19 | 0.16 |
| Sum on the model (`cal_model`) | 0.59 | 1.35 | 0.59 | 1.05 |
| Model error at the chosen code, budget | 0.30 | 0.30 | 0.30 | 0.30 |
| Sum on transistors (`cal_transistors`) | 0.89 | 1.65 | 0.89 | 1.35 |
| Margin to 1.5 dB on transistors | 0.61 | -0.15 | 0.61 | 0.15 |

The offsets are mismatch figures of 30 seeds at tt, in millivolts, and each
corner turns them into dB at its own detector slope (25.9, 24.6, 26.1 and
27.0 mV/dB, `detector`). The comparator's offset is the larger end of its
mean plus or minus three sigma (-4.24 to 4.01 mV). The step is the `trim`
bench's largest output change of one code where the output lies between 2 and
4 dBm (0.36, 0.35, 0.37 and 0.32 dB). The model's error is its share in
the architecture's budget, since the model is not built yet.

## Where it misses

The budget closes at tt, ss_cold and ff_cold. At ss_hot it closes on the model
and misses on transistors by 0.15 dB, and nearly all of that is the
trip. The detector's own difference `rep - det` reaches the threshold, which is
set from tt, near 3.73 dBm there, against the 0.3 dB that the architecture
gives the detector's move over the corners. The rebuilt comparator adds under
0.06 dB at ss_hot (its preamplifier lags the search's last step) and under
0.01 dB elsewhere. Its own offset term dropped from 0.81 to 0.17 dB.

The trip row (`trip_error`, 0.63 dB) and the calibration row on transistors
stand in `signoff/pending`. The failure note "Detector output at 3 dBm moves
by more than 0.3 dB over the corners" gives the cause: a diode rectifier
driven well above Vt loses about 0.14 mV/K of output at a fixed RF level, and
the replica does not carry that slope, so `rep - det` falls by about 0.16 mV/K
from ss_cold to ss_hot. The fix it names, a temperature slope on the
threshold or on the coupling, is not built. Setting the fixed threshold between
the corners' trips (they span -0.53 to 0.78 dB) would leave 0.66 dB at both
ends, still over the row.
