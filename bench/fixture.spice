* Supply, reference and trim for the LNA testbenches

.include ../netlist/lna_top.spice

.param code={trim_code}
.param iref_nominal=50u

* Supply
vdd vdd 0 {vdd}

* PTAT reference current into the IREF diode
biref vdd iref i={iref_nominal*(temper+273.15)/300.15}

* Trim bits through 1 k
vt0 t0_drive 0 {vdd*(code-2*floor(code/2))}
rt0 t0_drive t0 1k
vt1 t1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1_drive t1 1k
vt2 t2_drive 0 {vdd*floor(code/4)}
rt2 t2_drive t2 1k

xtop rfin rfout out iref en t2 t1 t0 vdd 0 lna_top
