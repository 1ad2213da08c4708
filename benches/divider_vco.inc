* divider, trim bank, replica bias, VCO and phase latch, driven as the column drives them

.param code=5 iref=0.5u base=0.95
* every frequency is eight ring cycles inside one window, so the ring must run above about 67 MHz in a deck's
* uniform slots; a slower ring fails the measure instead of reading into the next level. A deck's slots settle
* for a fall to the reset level, the slowest step of the V-to-I loop; the Python session drives rising levels
* only, which settle within 0.6e-4 of the ring frequency in 80 ns at tt (rise), and sizes each slot's window
* from the ring's frequency
.param treset=120n settle=120n rise=85n dwell=150n cycles=8
.param step={settle+dwell}
* slot k starts at s<k> and holds lv<k> above base; the defaults are uniform slots of settle + dwell
.param lv0=0 lv1=0.106 lv2=0.394 lv3=0.5 lv4=0.5 lv5=0.5 lv6=0.5 lv7=0.5 lv8=0.5 lv9=0.5 lv10=0.5 lv11=0.5 lv12=0.5
.param s1={treset+1*step} s2={treset+2*step} s3={treset+3*step} s4={treset+4*step} s5={treset+5*step}
.param s6={treset+6*step} s7={treset+7*step} s8={treset+8*step} s9={treset+9*step} s10={treset+10*step}
.param s11={treset+11*step} s12={treset+12*step}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}
vhalf half 0 {vdd/2}

* column levels above the reset level: slot k starts at s<k> (s0 = treset) and holds lv<k> above base
vcol col_src 0 pwl(0 {base} {treset-1n} {base} {treset} {base+lv0}
+ {s1} {base+lv0} {s1+1n} {base+lv1}
+ {s2} {base+lv1} {s2+1n} {base+lv2}
+ {s3} {base+lv2} {s3+1n} {base+lv3}
+ {s4} {base+lv3} {s4+1n} {base+lv4}
+ {s5} {base+lv4} {s5+1n} {base+lv5}
+ {s6} {base+lv5} {s6+1n} {base+lv6}
+ {s7} {base+lv6} {s7+1n} {base+lv7}
+ {s8} {base+lv7} {s8+1n} {base+lv8}
+ {s9} {base+lv8} {s9+1n} {base+lv9}
+ {s10} {base+lv9} {s10+1n} {base+lv10}
+ {s11} {base+lv10} {s11+1n} {base+lv11}
+ {s12} {base+lv11} {s12+1n} {base+lv12})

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

* the ring enabled since long before: at the operating point the core stalls at mid-rail, and a 1 ns low pulse
* on en resets its first node and starts it while the V-to-I loop stays near its own operating point. An enable
* from reset kicks vbp by 2.3 to 2.7 mV through the loop bias device's channel charge, and vbp recovers with
* a time constant of 0.6 to 0.75 us; only the first row after vco_en rises carries that kick, as an offset
* with no gain (back-to-back rows hold vco_en high), so the gain is the settled curve's, which this start gives
* within 0.03 mV of vbp
* with kick=1 the ring is enabled from reset at enable_at instead, as a row of the column enables it
.param kick=0 enable_at=3n
ven en_n 0 pwl(0 {vdd*kick} 2n {vdd*kick} 2.1n {vdd} {enable_at} {vdd} {enable_at+0.1n} 0)
xen en en_n vdd 0 sg13g2_inv_1
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 970
cstrobe strobe 0 1.8f

iref vdd iref_vco {iref}
xdiv col vg vbias drst vdd vddpix 0 divider
xbank col vg trim0 trim1 trim2 trim3 trim4 trim5 vdd vddpix 0 trim_bank
xbias iref_vco vbias vbp vdd 0 vco_bias
* the VCO cell on its own supply source, for its power
vvco vdd_vco 0 {vdd}
xvco vg vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd_vco 0 vco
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
