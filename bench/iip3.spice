* Two-tone IIP3 at the LNA output

.include fixture.spice

.param en=1
.param pin_dbm=-30
.param tone_a=1 tone_b=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Two tones from 50 ohm, amplitude set by the available power per tone
.param tone_volts={2*sqrt(2*50*10**((pin_dbm-30)/10))}
vrf_a rf_a 0 sin(0 {tone_a*tone_volts} 2.3g)
vrf_b rf_b rf_a sin(0 {tone_b*tone_volts} 2.4g)
rsource rf_b rfin 50
rload rfout 0 50

* Tight tolerance and a 1 ps step keep the solver error under the IM3 at -30 dBm
.options reltol=1e-6 method=gear

.control
save v(out)

* Run compensator on, then off, at both powers
tran 1p 15n 0 1p
wrdata on_m30.txt v(out)
alterparam pin_dbm=-24
reset
tran 1p 15n 0 1p
wrdata on_m24.txt v(out)
alterparam en=0
reset
tran 1p 15n 0 1p
wrdata off_m24.txt v(out)
alterparam pin_dbm=-30
reset
tran 1p 15n 0 1p
wrdata off_m30.txt v(out)

* Run one tone for the floor in the IM3 bins
alterparam en=1
alterparam tone_b=0
reset
tran 1p 15n 0 1p
wrdata floor_m30.txt v(out)
.endc
