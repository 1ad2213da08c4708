* divider, trim bank, replica bias, VCO and phase latch, driven as the column drives them

.param code=5 iref=0.5u base=0.95
* every frequency is eight ring cycles inside one dwell, so the ring must run above about 67 MHz;
* a slower ring fails the measure instead of reading into the next level. The settle time is set by
* a fall to the reset level, the slowest step of the V-to-I loop
.param treset=150n settle=120n dwell=150n cycles=8
.param step={settle+dwell}
.param lv0=0 lv1=0.106 lv2=0.394 lv3=0.5 lv4=0.5 lv5=0.5 lv6=0.5 lv7=0.5 lv8=0.5 lv9=0.5 lv10=0.5
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}
vhalf half 0 {vdd/2}

* column levels above the reset level: slot k starts at treset + k step and holds lv<k> above base
vcol col_src 0 pwl(0 {base} {treset-1n} {base} {treset} {base+lv0}
+ {treset+1*step} {base+lv0} {treset+1*step+1n} {base+lv1} {treset+2*step} {base+lv1} {treset+2*step+1n} {base+lv2}
+ {treset+3*step} {base+lv2} {treset+3*step+1n} {base+lv3} {treset+4*step} {base+lv3} {treset+4*step+1n} {base+lv4}
+ {treset+5*step} {base+lv4} {treset+5*step+1n} {base+lv5} {treset+6*step} {base+lv5} {treset+6*step+1n} {base+lv6}
+ {treset+7*step} {base+lv6} {treset+7*step+1n} {base+lv7} {treset+8*step} {base+lv7} {treset+8*step+1n} {base+lv8}
+ {treset+9*step} {base+lv8} {treset+9*step+1n} {base+lv9} {treset+10*step} {base+lv9} {treset+10*step+1n} {base+lv10})

* pixel source follower's output impedance (about 1/gm at 8 uA) and a share of the column wire
rcol col_src col 4k
ccol col 0 0.5p

* divider reset released once the column sits at the low level
vdrst drst_n 0 pwl(0 0 {treset-50n} 0 {treset-49.9n} {vdd})
xdrst drst drst_n vdd 0 sg13g2_inv_1

* trim code from static register bits, each through an sg13g2_inv_1's output resistance (1717 Ohm high,
* 970 Ohm low) and capacitance, as benches/drivers.sp measures them at tt
vt0 t0_src 0 {vdd*b0}
vt1 t1_src 0 {vdd*b1}
vt2 t2_src 0 {vdd*b2}
vt3 t3_src 0 {vdd*b3}
vt4 t4_src 0 {vdd*b4}
vt5 t5_src 0 {vdd*b5}
rt0 t0_src trim0 {970 + 747*b0}
rt1 t1_src trim1 {970 + 747*b1}
rt2 t2_src trim2 {970 + 747*b2}
rt3 t3_src trim3 {970 + 747*b3}
rt4 t4_src trim4 {970 + 747*b4}
rt5 t5_src trim5 {970 + 747*b5}
ct0 trim0 0 1.8f
ct1 trim1 0 1.8f
ct2 trim2 0 1.8f
ct3 trim3 0 1.8f
ct4 trim4 0 1.8f
ct5 trim5 0 1.8f

* ring enabled by a real edge, latch idle
ven en_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xen en en_n vdd 0 sg13g2_inv_1
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 970
cstrobe strobe 0 1.8f

iref vdd iref_vco {iref}
xdiv col vg vbias drst vdd vddpix 0 divider
xbank col vg trim0 trim1 trim2 trim3 trim4 trim5 vdd vddpix 0 trim_bank
xbias iref_vco vbias vbp vdd 0 vco_bias
xvco vg vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd 0 vco
* the phase latch as the ring sees it while strobe is low, and estimated wires to it
.include $ROOT/build/spice/phase_latch_input.spice
xlatch ring0 ring1 ring2 ring3 ring4 strobe vdd 0 phase_latch_input
cout0 ring0 0 2f
cout1 ring1 0 2f
cout2 ring2 0 2f
cout3 ring3 0 2f
cout4 ring4 0 2f

* the logic's input buffer on ring_clk, its input charge over an edge (benches/drivers.sp)
cclk ring_clk 0 3.75f
