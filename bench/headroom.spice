* Saturation margin over the two-tone swing

.include fixture.spice
.include probes.spice

* Code 7 drops the most across RL2, and code 0 gives M2 its least overdrive
.param code=7
.param en=1
.param pin_dbm=-24

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Two tones of -24 dBm from 50 ohm
.param tone_volts={2*sqrt(2*50*10**((pin_dbm-30)/10))}
vrf_a rf_a 0 sin(0 {tone_volts} 2.3g)
vrf_b rf_b rf_a sin(0 {tone_volts} 2.4g)
rsource rf_b rfin 50
rload rfout 0 50

.options method=gear

.control
let margin_mv = 1e6
let m2_trough_mv = 1e6
foreach trim 7 0
  alterparam code=$trim
  reset
  tran 2p 15n 0 2p

  * Take the least Vds less Vdsat of each device over the 5 to 15 ns record
  foreach device m1 m1c m2 m3 msink m4 m5
    let vds = @n.xtwin_{$device}.xm.nsg13_lv_nmos[vds]
    let vdss = @n.xtwin_{$device}.xm.nsg13_lv_nmos[vdss]
    let excess = 1000*(vds - vdss)
    meas tran least min excess from=5n to=15n
    echo code $trim $device margin_mv $&least
    if least < margin_mv
      let margin_mv = least
    end
  end

  * Take M2's least overdrive, at the trough of its gate swing
  let overdrive = 1000*(@n.xtwin_m2.xm.nsg13_lv_nmos[vgs] - @n.xtwin_m2.xm.nsg13_lv_nmos[vth])
  meas tran least min overdrive from=5n to=15n
  echo code $trim m2 overdrive_mv $&least
  if least < m2_trough_mv
    let m2_trough_mv = least
  end
end
print margin_mv m2_trough_mv
.endc
