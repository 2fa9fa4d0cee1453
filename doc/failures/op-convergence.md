# Operating point of the whole transmitter did not converge

Every block found its operating point alone, but the whole transmitter stopped
with "timestep too small" in the transient operating point, after dynamic and
true gmin stepping failed. The kit's HBT self-heating reports a NaN on the way.

Cause: the DC solution of the self-biased DAC, the replica loop of the bias
block and the self-heated HBTs is marginal for Newton steps from zero.

Fix: the benches of the whole transmitter set `rshunt=1e10`, a 10 GOhm shunt on
every node, which is far below any node's own conductance and lets gmin
stepping finish.
