* fmax: highest ring frequency at code 63 with the largest column step of a saturated pixel

.include $ROOT/benches/divider_vco.inc

* 50 ps steps hold the ring's frequency within 0.02% of a 10 ps reference
.option method=trap reltol=1e-3

* window of the second level from the fixture's timing
.csparam open1={treset+2*settle+dwell}
.csparam width={dwell}
.csparam count={cycles}

.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half) v(vg)
let cycles = count
let last = count + 2
let close1 = open1 + width

* column reset at its floor, then the step of a saturated pixel, three times the swing
alterparam code = 63
alterparam base = 0.1
alterparam lv0 = 0
alterparam lv1 = 1.5
reset
tran 50p $&close1 0 50p

* count from the second rising edge, because meas misplaces a crossing that lies within one time step after td
meas tran s1 when v(ring_clk)=v(half) rise=2 td=$&open1
meas tran e1 when v(ring_clk)=v(half) rise=$&last td=$&open1 to=$&close1
meas tran vg_step max v(vg) from=$&open1 to=$&close1
let fmax_mhz = cycles/(e1 - s1)/1e6
print fmax_mhz vg_step
.endc
