* Compensator current and M2 threshold before trim

.include fixture.spice

.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

.control
save @n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[ids] @n.xtop.xcore.xcomp.xm3.nsg13_lv_nmos[ids] @n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[vth]
op

* Report the current of M2 and M3 together, and M2's threshold
let icomp_ua = 1e6*(@n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[ids] + @n.xtop.xcore.xcomp.xm3.nsg13_lv_nmos[ids])
let vth_m2_mv = 1000*@n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[vth]
print icomp_ua vth_m2_mv
.endc
