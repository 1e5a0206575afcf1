* LNA top level with its off-core parts

* The inductor model ind_q10 is given to the simulator once, by signoff's spice.include
.include trim_code.spice

.subckt lna_top RFIN RFOUT OUT IREF EN T2 T1 T0 VDD VSS

* Input match and degeneration
xlg RFIN G ind_q10 l=4.65n
xls S VSS ind_q10 l=1.1n

* Output tank, about 1.35 pF on OUT, with its S21 peak at 2.26 GHz at tt
xld OUT VDD ind_q10 l=3.55n

* Mixer input
cmixer OUT VSS 200f

xcore G S OUT IREF EN T2 T1 T0 VBUF VDD VSS lna_core
xbuf OUT RFOUT VBUF VDD VSS lna_buf
.ends lna_top
