# Metal5 return too close to the decoupling MIMs' plates

The Metal5 return plane under the output tree ended 0.5 um below the bottom
plates of the four cells' C3 decoupling MIMs (Metal5, 37.2 um square). The
plane is 18.8 um high and each plate 37.2 um wide, so both sides of the gap
are lines over 10 um wide, and the runs were 11.1 um (outer cells) and 37.2 um
(inner cells). The kit's rule Mn.f asks 0.6 um there: four spaces at
(-66.45, 57.15), (-26.5, 57.15), (26.5, 57.15) and (66.45, 57.15).

Cause: the plane's top edge was a fixed number in the script, not tied to the
position of the MIMs above it. The sign-off's DRC passed the drawing: the
kit's KLayout deck measures each metal against its own wide part, and where
both sides of a gap are wide, the wide part's edges lie on the metal's own and
shield the gap (KLayout's separation check on a plate beside a plate, 0.5 um
apart: no pair with shielding, two without). The kit's deck, run by hand on
the GDS in deep and flat mode, reported no errors either.

Fix: the plane's top edge follows C3's position, 0.6 um below its bottom plate.
The plane moves 0.1 um; the extracted wiring of the two RF trees reads 50.7 fF
and 71.0 fF as before (the `wiring` bench's command on the extracted core),
and the largest change of one extracted capacitor is 0.2 % (a ground
capacitance of the output tree). Against the drawing before, run by run at one
corner each, the driver's base current at full scale under drive moved from
8.60 to 9.60 uA at ff_cold (`trim`), the overshoot at tt from 1.254 to
1.257 dB (`tran`) and the start-up at ss_hot from 212.3 to 212.8 ns
(`startup`), all on the extracted core; at tt the base current read 25.0 uA
in CI against 25.3 before. The other figures of the CI run read as before to
the README's rounding.

Guard: `legook/widespace.py` checks, in `make test`, the kit's rules of space
beside a wide line (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), whose checks in the deck
share the flaw; with the fix it finds no space under any of them on the core.
Its cases are in `tests/cases/widespace.toml`, and the planted fault
`tests/faults/core_plane_mim_space.patch` puts the 0.5 um space back in a copy
of the script, where the check reports the four spaces above.
