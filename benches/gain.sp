* gain: conversion gain at one trim code between 21% and 79% of the swing

.include $ROOT/benches/divider_vco.inc

* 50 ps steps hold the ring's frequency within 0.02% of a 10 ps reference
.option method=trap reltol=1e-3

.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half)
let lsb = 1/(10*1.2e-6)
let cycles = 10
alterparam lv0 = 0.106
alterparam lv1 = 0.394
reset
tran 50p 0.69u 0 50p
meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
let gain = (cycles/(e1 - s1) - cycles/(e0 - s0))/lsb/((0.394 - 0.106)*1e3)
print gain
.endc
