* Noise figure at 2.35 GHz

.include fixture.spice

.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* Source resistor held at 290 K at every corner
vsource rf_src 0 dc 0 ac 1
rsource rf_src rfin 50 temp=16.85
rload rfout 0 50

.control
noise v(out) vsource lin 1 2.35g 2.35g

* Refer the input noise to the 50 ohm source at 290 K
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
