* LNA core: amplifier, compensator and bias

.subckt lna_core G S OUT IREF EN T2 T1 T0 VBUF VDD VSS
xamp G S OUT VB1 VDD VSS lna_amp
xcomp OUT VG2 VB3 EN VDD VSS lna_comp
xbias IREF EN T2 T1 T0 VB1 VG2 VB3 VBUF VDD VSS lna_bias
.ends lna_core
