# Operating point of the whole transmitter did not converge

Every block found its operating point alone, but the whole transmitter stopped
with "timestep too small" in the transient operating point, after dynamic and
true gmin stepping failed. The kit's HBT self-heating reports a NaN on the way.

Cause: the DC solution of the self-biased DAC, the replica loop of the bias
block and the self-heated HBTs is marginal for Newton steps from zero.

Fix: the benches of the whole transmitter set `rshunt=1e8`, a 100 MOhm shunt
on every node. A 10 GOhm shunt was enough at tt but not at ss_cold. The
smallest branch current it competes with is the 8.5 uA of the PTAT core, which
it moves by about 0.2 %. Even so, the operating point failed at tt with code 0
and at ff_cold in the S-parameter run, so the decks that start from the
operating point also guess the five bias rails (`benches/tx_options.inc`).
With the guesses every corner converges without the transient fallback.
