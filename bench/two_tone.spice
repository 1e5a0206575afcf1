* Two tones at 2.30 and 2.40 GHz into the LNA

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
