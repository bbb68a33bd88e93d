* cmlbuf alone on the tank's impedance
.param band=1 igyr=60u
.include benches/resonator_bias.spice
.include benches/mixer.spice

* BUFFER
* The sense sources read the buffer's own input current.
ven en_src 0 {vdd}
ren en_src en 500
ibuf 0 ibuf 20u
rbuf ibuf 0 10meg
cbuf ibuf 0 200f
vsp tankp inp dc 0
vsn tankn inn dc 0
xbuf vdd 0 inp inn ibuf en lop lon cmlbuf

* DRIVE
* AC current into the tank differentially, and a 0.5 ns kick for the transient.
iacp 0 tankp dc 0 ac 0.5 pulse(0 50u 2n 100p 100p 0.5n 1)
iacn tankn 0 dc 0 ac 0.5

.control
set num_threads=1

* INPUT CONDUCTANCE
ac dec 100 100meg 3g
let yin = (i(vsp) - i(vsn)) / 2 / (v(tankp) - v(tankn))
let gin = real(yin) * 1e6
meas ac gin_min_us min gin
meas ac gin_430_us find gin at=430meg
meas ac gin_915_us find gin at=915meg
meas ac gin_2g_us find gin at=2g

* RINGING AFTER THE KICK
tran 10p 40n 0 10p
let vout = v(lop) - v(lon)
let vtank = v(tankp) - v(tankn)
meas tran out_max max vout from=30n to=40n
meas tran out_min min vout from=30n to=40n
meas tran tank_max max vtank from=30n to=40n
meas tran tank_min min vtank from=30n to=40n
meas tran kick_max max vtank from=2n to=6n
meas tran kick_min min vtank from=2n to=6n
let ring_mvpp = (out_max - out_min) * 1e3
let tank_ring_mvpp = (tank_max - tank_min) * 1e3
let kick_mvpp = (kick_max - kick_min) * 1e3
echo ring_mvpp = $&ring_mvpp
echo tank_ring_mvpp = $&tank_ring_mvpp
echo kick_mvpp = $&kick_mvpp
.endc
.end
