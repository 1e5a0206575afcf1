* Lumped inductor with a Q of 10 at 2.35 GHz

* Series loss sets Q = wL/R at the band centre. The kit has no inductor model.
.subckt ind_q10 a b l=1n
.param rseries={2*3.14159265*2.35e9*l/10}
L1 a mid {l}
R1 mid b {rseries}
.ends ind_q10
