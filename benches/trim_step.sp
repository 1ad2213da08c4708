* trim_step: gain at code 0 and on both sides of every binary carry

.include $ROOT/benches/divider_vco.inc

* the gain is a difference of two frequencies, so the ring's small bias at this tolerance cancels in it
.option method=trap reltol=1e-3

.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half)
shell 'rm -f trim_gains.txt'
let lsb = 1/(10*1.2e-6)
let cycles = 10
compose codes values 0 1 2 3 4 7 8 15 16 31 32
let count = length(codes)
let k = 0
while k lt count
  let now = codes[k]
  alterparam code = $&now
  alterparam lv0 = 0.106
  alterparam lv1 = 0.394
  reset
  tran 50p 0.69u 0 50p
  meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
  meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
  meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
  meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
  let g = (cycles/(e1 - s1) - cycles/(e0 - s0))/lsb/((0.394 - 0.106)*1e3)
  echo "$&now $&g" >> trim_gains.txt
  setplot const
  let k = k + 1
end
.endc
