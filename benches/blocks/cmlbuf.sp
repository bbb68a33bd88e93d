cmlbuf block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/cmlbuf.spice
.temp 27

* SUPPLY AND ENABLE
VDD vdd 0 1.8
VSS vss 0 0
VEN en 0 pwl(0 0 2n 0 3n 1.8)
IBUF 0 ibuf pwl(0 0 2n 0 3n 20u)

* TANK
* 100 mVpp differential around 0.75 V behind 2 kohm a side
VCM tank_cm 0 0.75
VTP tank_p tank_cm sin(0 25m 915meg)
VTN tank_cm tank_n sin(0 25m 915meg)
RTP tank_p inp 2k
RTN tank_n inn 2k

XDUT vdd vss inp inn ibuf en lop lon cmlbuf

* MIXER SWITCH GATES
* 17 fingers of 4/0.15 give about 103 fF of Cgg a side, checked below at the output common mode
XLP vss lop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=17 m=17
XLN vss lon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=17 m=17

* LOAD CHECK
VCGG cgg_gate 0 dc 1.5 ac 1
XLC vss cgg_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=17 m=17

.control
set num_threads=1
foreach freq 915e6 400e6
  alter @vtp[sin] = [ 0 25m $freq ]
  alter @vtn[sin] = [ 0 25m $freq ]
  tran 5p 40n
  let vout = v(lop) - v(lon)
  meas tran vmax max vout from=25n to=40n
  meas tran vmin min vout from=25n to=40n
  meas tran iavg avg i(vdd) from=25n to=40n
  meas tran vcm avg v(lop) from=25n to=40n
  let swing = (vmax - vmin) * 1000
  let idd = -iavg * 1000
  let fmhz = $freq / 1e6
  echo f_mhz = $&fmhz
  echo swing_mvpp = $&swing
  echo idd_ma = $&idd
end

* LOAD CGG AT THE OUTPUT COMMON MODE
set output_cm = $&vcm
echo output_cm_v = $output_cm
alter vcgg dc = $output_cm
ac lin 1 1e9 1e9
let cgg = imag(-i(vcgg)) / (2 * pi * 1e9) * 1e15
echo load_cgg_ff = $&cgg
.endc
.end
