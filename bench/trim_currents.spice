* Compensator currents against trim code

.include fixture.spice

.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

.control
* Step the code and read M2, the M3 sink and both replicas in uA
foreach trim 0 1 2 3 4 5 6 7
  alterparam code=$trim
  reset
  op
  let m2_ua = 1e6*@n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[ids]
  let sink_ua = 1e6*@n.xtop.xcore.xcomp.xmsink.nsg13_lv_nmos[ids]
  let replica_ua = 1e6*@n.xtop.xcore.xbias.xmg2r.nsg13_lv_nmos[ids]
  let sink_replica_ua = 1e6*@n.xtop.xcore.xbias.xmb3r.nsg13_lv_nmos[ids]
  let supply_ma = -1e3*i(vdd)
  echo code $trim m2_ua $&m2_ua sink_ua $&sink_ua replica_ua $&replica_ua sink_replica_ua $&sink_replica_ua supply_ma $&supply_ma
  let icomp_ua = m2_ua + sink_ua
  print icomp_ua
end

* Read the same with the compensator off
alterparam en=0
reset
op
let supply_ma = -1e3*i(vdd)
let icomp_off_ua = 1e6*(@n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[ids] + @n.xtop.xcore.xcomp.xmsink.nsg13_lv_nmos[ids])
echo off supply_ma $&supply_ma
print icomp_off_ua
.endc
