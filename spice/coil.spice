* coil: lumped coil with the loss of Q = 10 at 2.45 GHz
.subckt coil a b params: l=1n
* series loss of a Q = 10 coil, which also makes its thermal noise
.param rloss={2*3.14159265*2.45e9*l/10}
L1 a mid {l}
R1 mid b {rloss}
.ends coil
