* Ring-down at OUT after a current kick, and enable settling

.include fixture.spice

.param en=1 en_after=1

* Enable through 1 k, with a 50 ps edge at 1 ns when en_after differs
ven en_drive 0 pwl(0 {vdd*en} 1n {vdd*en} 1.05n {vdd*en_after})
ren en_drive en 1k

* Quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

* 20 ps current kick into OUT, about 50 mV on the tank
.param kick=2m
ikick 0 out pulse(0 {kick} 1n 5p 5p 10p 100n)

.options reltol=1e-6

.control
save v(out)

* Kick at the chosen code, then codes 0 and 7, then off
tran 1p 12n 0 1p
wrdata kick_chosen.txt v(out)
alterparam code=0
reset
tran 1p 12n 0 1p
wrdata kick_code0.txt v(out)
alterparam code=7
reset
tran 1p 12n 0 1p
wrdata kick_code7.txt v(out)
alterparam en=0
alterparam en_after=0
reset
tran 1p 12n 0 1p
wrdata kick_off.txt v(out)

* Switch the compensator on at 1 ns with no kick
alterparam kick=0
alterparam en_after=1
reset
tran 20p 200n 0 20p
wrdata enable.txt v(out)
.endc
