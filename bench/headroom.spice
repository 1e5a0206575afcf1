* Saturation margin of the signal-path devices at the top code

.include fixture.spice

* The top code draws the most compensator current and the largest drop across RL2
.param code=7
.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

.control
op

* Take Vds less Vdsat of each device that must stay saturated
let m1 = 1000*(@n.xtop.xcore.xamp.xm1.nsg13_lv_nmos[vds] - @n.xtop.xcore.xamp.xm1.nsg13_lv_nmos[vdss])
let m1c = 1000*(@n.xtop.xcore.xamp.xm1c.nsg13_lv_nmos[vds] - @n.xtop.xcore.xamp.xm1c.nsg13_lv_nmos[vdss])
let m2 = 1000*(@n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[vds] - @n.xtop.xcore.xcomp.xm2.nsg13_lv_nmos[vdss])
let m3 = 1000*(@n.xtop.xcore.xcomp.xm3.nsg13_lv_nmos[vds] - @n.xtop.xcore.xcomp.xm3.nsg13_lv_nmos[vdss])
let msink = 1000*(@n.xtop.xcore.xcomp.xmsink.nsg13_lv_nmos[vds] - @n.xtop.xcore.xcomp.xmsink.nsg13_lv_nmos[vdss])
let m4 = 1000*(@n.xtop.xbuf.xm4.nsg13_lv_nmos[vds] - @n.xtop.xbuf.xm4.nsg13_lv_nmos[vdss])
let m5 = 1000*(@n.xtop.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xtop.xbuf.xm5.nsg13_lv_nmos[vdss])
echo margins_mv m1 $&m1 m1c $&m1c m2 $&m2 m3 $&m3 msink $&msink m4 $&m4 m5 $&m5

* Report the least, compared one by one because compose misreads negative values
let margin_mv = m1
foreach device m1c m2 m3 msink m4 m5
  if $device < margin_mv
    let margin_mv = $device
  end
end
print margin_mv
.endc
