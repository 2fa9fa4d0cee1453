# Bias block failures met in the first cut

Each was found in the block's own bench (`benches/bias.sp`) at the corner named.

## Follower Vce above the kit's range
The vb_pa and vb_drv followers had their collectors on vcc, so Vce was 1.8 V,
and 2.6 V with a floating base while i_trim was still zero. Their collectors now
sit on vcc_drv, which caps Vce near 1.5 V.

## No headroom for the vcb reference feed at ss_cold
A diode and resistor stack fed from a PMOS left about 0.1 V of headroom at
2.4 V and -40 C, and the follower's base current pulled the stack down. A
delta-Vbe shunt reference replaced it, with the diodes moved out of the shunt's
emitter, which cut the supply sensitivity from 26 mV to 10 mV for 0.1 V.

## vcb drifted with temperature
Vbe plus I times R, with a constant or a PTAT current, spread about 60 mV either
way from -40 to 105 C. A mix of a PTAT term and a Vbe-multiplier term holds vcb
within 10 mV.

## vcb droop above 50 mV
An open-loop follower on 44 pF drooped 59 mV under the switching charge. A
regulation loop, 95 pF and two Nx 8 followers bring it to 27 to 32 mV.

## Shunt transistor Vce at ss_hot
The vcc_drv shunt transistor reached 1.53 V Vce. Two diodes in its collector
bring it down.

## Mismatch of the followers and the reference
vb_offset sigma was 3.35 mV and vcc_drv sigma 45 mV, because the kit draws a
10 % area spread for every HBT instance whatever its Nx. Splitting followers
and pairs into separate units gives 2.3 mV and 25 mV.

## Follower Vce during a fast supply ramp
A gate-bias cap tied to vcc held the reference feeds off during a 100 ns ramp,
so the followers saw 2.2 V Vce. The cap now goes to ground and the vcb
reference has a pull-up, which brings the peak to 1.68 V at ss_cold.
