* Two-tone IIP3 at the LNA output

.include two_tone.spice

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
