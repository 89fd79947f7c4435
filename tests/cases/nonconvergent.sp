* Planted fault: a current step into a node with no capacitance and a hard clamp.
* The transient cannot find a time step (ngspice: "Timestep too small"); ZAPEX must
* report it as a failed run naming this deck, never return data for it.
I1 0 n pwl(0 0 1p 0 1.0001p 1)
B1 n 0 I = v(n) > 0.5 ? 10 : 0
.option itl4=3
.tran 1p 10p
.end
