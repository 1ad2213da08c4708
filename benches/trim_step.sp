* trim_step: gain at code 0 and across the first binary carry

.include $ROOT/benches/divider_vco.inc

* the gain is a difference of two frequencies, so the ring's small bias at this tolerance cancels in it
.option method=trap reltol=1e-3

* level windows from the fixture's timing
.csparam open0={treset+settle}
.csparam open1={treset+2*settle+dwell}
.csparam width={dwell}
.csparam count={cycles}

.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half)
shell 'rm -f trim_gains.txt'
let lsb = 1/(10*1.2e-6)
let cycles = count
let last = count + 2
let close0 = open0 + width
let close1 = open1 + width

* codes 0 and 1 hold the largest step of equal units, s0/(1 + k s0), and code 2 the first carry, where
* the two drawn units of bit 1 replace the one of bit 0 and the extracted bank steps furthest
compose codes values 0 1 2
let total = length(codes)
let k = 0
while k lt total
  let now = codes[k]
  alterparam code = $&now
  alterparam lv0 = 0.106
  alterparam lv1 = 0.394
  reset
  tran 50p $&close1 0 50p

  * count from the second rising edge of each window, because meas misplaces a crossing that lies
  * within one time step after td
  meas tran s0 when v(ring_clk)=v(half) rise=2 td=$&open0
  meas tran e0 when v(ring_clk)=v(half) rise=$&last td=$&open0 to=$&close0
  meas tran s1 when v(ring_clk)=v(half) rise=2 td=$&open1
  meas tran e1 when v(ring_clk)=v(half) rise=$&last td=$&open1 to=$&close1
  let g = (cycles/(e1 - s1) - cycles/(e0 - s0))/lsb/((0.394 - 0.106)*1e3)
  echo "$&now $&g" >> trim_gains.txt
  setplot const
  let k = k + 1
end
.endc
