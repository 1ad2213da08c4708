* vi_stage_cell: transconductance and bandwidth of the V-to-I stage, gain against 2/R_s of a kit resistor

* supplies and enable
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* loop bias as the replica bias makes it: a long pmos diode at 0.5 uA
xbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibp vbp 0 0.5u

* gate near the reset level, then 0.19 V above it at the top of the widest swing
vg vg 0 dc 0.45 ac 1

xdut vg vbp en loop loop iout vdd 0 vi_stage

* starving mirror of the vco as the load, its current measured
viout iout load 0
xdiode load load 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgates vdd load 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* the same degeneration from the kit alone, for its resistance
vref ref 0 0.2
xref ref 0 0 rppd w=0.5u l=62u m=1 b=0

.control
save i(viout) i(vref)
dc vg 0.45 0.64 0.19
let r_ref = -0.2/i(vref)[0]
let gm_us = 1e6*(i(viout)[1] - i(viout)[0])/0.19
let gain_ratio = gm_us*1e-6*r_ref/2
echo "gm_us = $&gm_us"
echo "gain_ratio = $&gain_ratio"
ac dec 40 10k 1g
let gm_db = db(i(viout))
meas ac gm_low find gm_db at=10k
let edge_db = gm_low - 3
meas ac corner when gm_db=edge_db fall=1
let bandwidth_mhz = corner/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc

.end
