* Lumped coil with the series loss of Q = 15 at 60 GHz
.subckt legook_coil a b l=100p
.param rloss={2*3.14159265*60e9*l/15}
L1 a n1 {l}
R1 n1 b {rloss}
.ends legook_coil
