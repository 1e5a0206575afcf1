* Compensator current span of the core alone, code 7 over code 0

.param code=0
.param en=1

* Supply
vdd vdd 0 {vdd}

* OUT fed from its own source, so that M1's current stays out of I(VDD)
vout out_feed 0 {vdd}
lout out_feed out 8n

* PTAT reference current into the IREF diode
biref vdd iref i={50u*(temper+273.15)/300.15}

* Enable and trim bits through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k
vt0 t0_drive 0 {vdd*(code-2*floor(code/2))}
rt0 t0_drive t0 1k
vt1 t1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1_drive t1 1k
vt2 t2_drive 0 {vdd*floor(code/4)}
rt2 t2_drive t2 1k

* Input through the 50 ohm source and Lg, source degeneration to ground, as in lna_top
rsource rfin 0 50
lg rfin g 3n
ls s 0 1.1n

xcore g s out iref en t2 t1 t0 vbuf vdd 0 lna_core

.control
* Supply current with the compensator off
alterparam en=0
reset
op
let idd = -i(vdd)
set idd_off = $&idd

* Supply current at codes 0 and 7 with the compensator on
alterparam en=1
alterparam code=0
reset
op
let idd = -i(vdd)
set idd_code0 = $&idd
alterparam code=7
reset
op
let idd = -i(vdd)
set idd_code7 = $&idd

* Compensator current as the rise in I(VDD) over EN low, and its span
let icomp_code0_ua = 1e6*($idd_code0 - $idd_off)
let icomp_code7_ua = 1e6*($idd_code7 - $idd_off)
let icomp_ratio = icomp_code7_ua/icomp_code0_ua
print icomp_code0_ua icomp_code7_ua icomp_ratio
.endc
