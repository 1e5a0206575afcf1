* Supply power with no signal

.include fixture.spice

.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

.control
tran 10p 20n

* Average the last 5 ns
meas tran supply_current avg i(vdd) from=15n to=20n
meas tran supply_volts avg v(vdd) from=15n to=20n

* Report power drawn from the supply, positive when drawn
let pdc_mw = -supply_volts*supply_current*1000
print pdc_mw
if pdc_mw le 0
  echo Error: the supply delivers no power, so the sign or the probe is wrong
end
.endc
