* divider_cell: ratio from col to vg with the reset switch open, and the capacitance on vg

.param col_ac=1 vg_ac=0

* supplies
vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}

* static settings: reset open, vbias through the replica's output impedance
vdrst drst 0 0
vreplica replica 0 0.6
rreplica replica vbias 20k

* column from the pixel's follower, at the middle of its swing
vcol source 0 dc 1.0 ac {col_ac}
rcol source col 2k

* current into vg for its capacitance
ivg 0 vg dc 0 ac {vg_ac}

xdut col vg vbias drst vdd vddpix 0 divider

* vg floats but for the open switch, which leaves ngspice no operating point; a
* 1 GOhm hold to the reset level gives it one and shifts alpha by under 1e-6 at 100 kHz
rhold replica vg 1g

.control
save v(vg) v(col)
ac lin 1 100k 100k
let alpha = mag(v(vg))/mag(v(col))
echo "alpha = $&alpha"
alterparam col_ac = 0
alterparam vg_ac = 1
reset
ac lin 1 100k 100k
let c_total_ff = 1e15/(2*pi*frequency*mag(v(vg)))
echo "c_total_ff = $&c_total_ff"
.endc

.end
