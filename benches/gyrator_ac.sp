* Iglint gyrator impedance
.param band=1 igyr=60u
.include benches/resonator_bias.spice

* PORT
* A 1 A AC current into TANKP reads Zin directly as v(tankp).
iin 0 tankp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach b 1 0
  foreach i 15 20 30 45 60 80 105 140
    alterparam band = $b
    alterparam igyr = {$i*1e-6}
    reset
    ac dec 200 100meg 5g
    let zre = real(v(tankp))
    let zim = imag(v(tankp))
    wrdata gyrator_ac_b{$b}_i{$i}.txt zre zim
  end
end
.endc
.end
