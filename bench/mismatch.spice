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
