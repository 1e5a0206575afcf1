* Small-signal drive of the LNA for the model fit

.include fixture.spice

.param en=1
.param tone_volts=0.04

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* One tone's EMF from 50 ohm, so that node phasors read as swings
vrf rf 0 dc 0 ac {tone_volts}
rsource rf rfin 50
rload rfout 0 50
