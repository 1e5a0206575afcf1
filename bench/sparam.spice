* S-parameters, stability factors over both enable states and every code

.include fixture.spice

.param en=1

* Enable through 1 k
ven en_drive 0 {vdd*en}
ren en_drive en 1k

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* Sweep 0.1 to 10 GHz in 10 MHz steps, which lands on 2.3 and 2.4 GHz
set touchstone = ".s2p"
foreach state 1 0
  foreach trim 0 1 2 3 4 5 6 7
    alterparam en=$state
    alterparam code=$trim
    reset
    sp lin 991 0.1g 10g
    * Give wrs2p the reference resistance, which ngspice 45 needs as Rbase and the sweep does not make
    let Rbase = 50
    wrs2p en$state+code$trim$touchstone
    destroy all
  end
end

.endc
