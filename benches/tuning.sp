* tuning: tuning curve at the corner's own trim code

.include $ROOT/benches/divider_vco.inc

* 50 ps steps hold the ring's frequency within 0.02% of a 10 ps reference
.option method=trap reltol=1e-3

.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half)
shell 'rm -f staircase.txt'
let target = 2.0
let lsb = 1/(10*1.2e-6)
let cycles = 10

* gains at codes 0 and 63 between 21% and 79% of the swing, as the trim takes them
alterparam code = 0
alterparam lv0 = 0.106
alterparam lv1 = 0.394
reset
tran 50p 0.69u 0 50p
meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
let g = (cycles/(e1 - s1) - cycles/(e0 - s0))/lsb/((0.394 - 0.106)*1e3)
set gain_low = $&g

alterparam code = 63
reset
tran 50p 0.69u 0 50p
meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
let g = (cycles/(e1 - s1) - cycles/(e0 - s0))/lsb/((0.394 - 0.106)*1e3)
set gain_high = $&g
setplot const

* staircase of eleven levels at the code whose interpolated gain lies nearest to 1.0015 times the target
let gain_low = $gain_low
let gain_high = $gain_high
let trim_code = floor((1.0015*target - gain_low)/(gain_high - gain_low)*63 + 0.5)
if trim_code lt 0
  let trim_code = 0
end
if trim_code gt 63
  let trim_code = 63
end
print trim_code gain_low gain_high
alterparam code = $&trim_code
alterparam lv0 = 0
alterparam lv1 = 0.05
alterparam lv2 = 0.10
alterparam lv3 = 0.15
alterparam lv4 = 0.20
alterparam lv5 = 0.25
alterparam lv6 = 0.30
alterparam lv7 = 0.35
alterparam lv8 = 0.40
alterparam lv9 = 0.45
alterparam lv10 = 0.50
reset
tran 50p 3.12u 0 50p
let k = 0
while k lt 11
  let from = 250e-9 + k*270e-9
  let upto = from + 170e-9
  meas tran first when v(ring_clk)=v(half) rise=1 td=$&from
  meas tran last when v(ring_clk)=v(half) rise=11 td=$&from to=$&upto
  let f = cycles/(last - first)
  let level = k*0.05
  echo "$&level $&f" >> staircase.txt
  let k = k + 1
end
.endc
