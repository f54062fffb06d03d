* Lumped coil model

* Model a coil of Q 10 at 2.44 GHz as an inductor with series resistance.
.subckt coil A B inductance=1n
.param resistance={2*3.141592653589793*2.44e9*inductance/10}
L1 A mid {inductance}
R1 mid B {resistance}
.ends coil
