* Compensator current and M2 threshold before trim

.include fixture.spice

* Code 5 is the highest code that the trim search may choose
.param code=5
.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

.control
save i(vdd) @n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[vth]

* Read the supply with the compensator on, then off, in one sample
op
let supply_on = -i(vdd)
let vth_m2_mv = 1000*@n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[vth]
alterparam en=0
reset
op
let supply_off = -i(vdd)

* Take the compensator current as the supply step that EN makes. It holds M2, M3 and the
* trimmed VG2 replica with its feed, and needs no device name, so it survives extraction.
let icomp_ua = 1e6*(op1.supply_on - supply_off)
let vth_m2_mv = op1.vth_m2_mv
print icomp_ua vth_m2_mv
.endc
