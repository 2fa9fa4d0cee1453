# DAC failures met in the first cut

Each was found in `benches/startup.sp` or `benches/dac_codes.sp` on the DAC
with stand-in loads.

## Cascode gates driven by the code bits
The sink drains then sat at vddl less an hv Vgs, 0.28 to 0.58 V, while the
reference diode sat at 0.31 to 0.38 V, so the output conductance moved full
scale by -37 % to +7 %. A bias stack now runs every cascode at the same current
density, and the code bits drive lv switches.

## Switch between sink and cascode coupled the code pins above vddl
As those nodes rose during the ramp, the code inputs reached 1.3201 V at
ff_cold. The switch moved to the foot of the sink.

## Replica switch driven from vddl
With vcc up before vddl the stack had no path, so the lv node rose to 1.6 to
1.9 V. The replica switches are now driven from the cascode bias.

## Full-scale spread of 6.3 % sigma
One Q1/Q2 pair carried the whole delta-Vbe, and the kit gives every HBT
instance a 10 % area spread. Eight plus eight instances and a longer core PMOS
bring it to 3.5 %.

## Q2 Vce of 1.54 V at ff_cold
The core PMOS W/L was lowered to 2, giving 1.44 V.

## Late start-up
The start-up node followed vcc during the ramp and stopped injecting before the
core ran, so settling took 258 ns at ss_cold. A 0.1 pF MIM on that node brings
it to 211 ns.
