* ----------------------------------------------------------------------------
* receiver.inc : battery, coil, tank and logic pins of the receiver benches
* ----------------------------------------------------------------------------

.param fsrc  = 50k
.param lcoil = 7.2m
.param rcoil = {6.283185307*fsrc*lcoil/20}

* ---------------------------------------------------------------- battery
vbattery bsrc 0 {vdd}
rbattery bsrc vbat 100
cbattery vbat 0 100n
vbatm    vbat vbat_pin 0

* ---------------------------------------------------------------- coil and tank
* the decks set the source amplitude, from an AC run with the receiver off
vsrc  src 0 dc 0 ac 1 sin(0 0 {fsrc})
rcpl  src port 10
vcoil port coil_a 0
lcoil coil_a coil_b {lcoil}
rcoil coil_b vsw {rcoil}
cpsw  vsw 0 1p
cpc   vc 0 1p
crx   vc 0 1.4n

* ---------------------------------------------------------------- logic pins
* each pin follows VDDL through 1 kohm, so it is absent with the rail
en0 n0_src 0 vddl 0 {nreso-2*floor(nreso/2)}
en1 n1_src 0 vddl 0 {floor(nreso/2)-2*floor(nreso/4)}
en2 n2_src 0 vddl 0 {floor(nreso/4)-2*floor(nreso/8)}
en3 n3_src 0 vddl 0 {floor(nreso/8)}
ez0 z0_src 0 vddl 0 {zbias-2*floor(zbias/2)}
ez1 z1_src 0 vddl 0 {floor(zbias/2)}
rn0 n0_src nreso0 1k
rn1 n1_src nreso1 1k
rn2 n2_src nreso2 1k
rn3 n3_src nreso3 1k
rz0 z0_src zbias0 1k
rz1 z1_src zbias1 1k
