* fmax: highest ring frequency at code 63 with the largest column step of a saturated pixel

.include $ROOT/benches/divider_vco.inc

* 50 ps steps hold the ring's frequency within 0.02% of a 10 ps reference
.option method=trap reltol=1e-3

.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half) v(vg)
let cycles = 10

* column reset at its floor, then the step of a saturated pixel, three times the swing
alterparam code = 63
alterparam base = 0.1
alterparam lv0 = 0
alterparam lv1 = 1.5
reset
tran 50p 0.69u 0 50p
meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
meas tran vg_step max v(vg) from=520n to=690n
let fmax_mhz = cycles/(e1 - s1)/1e6
print fmax_mhz vg_step
.endc
