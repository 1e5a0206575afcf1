Series and shunt 50 ohm resistors between 50 ohm ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rseries in out 50
Rshunt out 0 50
.control
sp lin 100 0.1G 10G
* Give wrs2p its reference resistance, without which it writes no file
let Rbase = 50
wrs2p ngspice_lnetwork.s2p
.endc
.end
