* vco_cell: ring frequency at the reset level and 0.19 V above it, the V-to-I stage and ring alone

.param lift=0

* supplies
vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* enable from the control logic, a real edge after the operating point
ven en_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xen en en_n vdd 0 sg13g2_inv_1

* loop bias as the replica bias makes it: a long pmos diode at 0.5 uA
xbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibp vbp 0 0.5u

* gate near the reset level, or 0.19 V above it at the top of the widest swing
vg vg 0 {0.45 + lift}

xdut vg vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd 0 vco

* outputs loaded by the wire to the phase latch and one kit gate each
cout0 ring0 0 2f
cout1 ring1 0 2f
cout2 ring2 0 2f
cout3 ring3 0 2f
cout4 ring4 0 2f
xload0 spare0 ring0 vdd 0 sg13g2_inv_1
xload1 spare1 ring1 vdd 0 sg13g2_inv_1
xload2 spare2 ring2 vdd 0 sg13g2_inv_1
xload3 spare3 ring3 vdd 0 sg13g2_inv_1
xload4 spare4 ring4 vdd 0 sg13g2_inv_1
xclock clock_n ring_clk vdd 0 sg13g2_inv_1

* 50 ps steps hold the ring's frequency within 0.02% of a 10 ps reference
.option method=trap reltol=1e-3

.control
save ring_clk half
foreach top 0 0.19
  alterparam lift = $top
  reset
  tran 50p 1000n 0 50p
  meas tran first when v(ring_clk)=v(half) rise=1 td=250n
  meas tran last when v(ring_clk)=v(half) rise=11 td=250n
  let f_mhz = 10/(last - first)/1e6
  if $top eq 0
    echo "f_reset_mhz = $&f_mhz"
    set f_reset = "$&f_mhz"
  else
    echo "f_top_mhz = $&f_mhz"
    let span_mhz = f_mhz - $f_reset
    echo "span_mhz = $&span_mhz"
  end
end
.endc

.end
