* trim search: gains at codes 0 and 63, then the code whose interpolated gain lies nearest to 1.0015 times
* the target, measured once more; the bank's units are equal, so the gain is linear in the code.
* The check also holds the swing's two ends, after the gain's levels, for the span at the chosen code
.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half)
let target = 2.0
let aim = 1.0015*target
let lsb = 1/(10*1.2e-6)
let cycles = 10
let gains = vector(64)*0
let runs = 0
let chosen = -1
let now = 0
let span_hz = 0

while runs lt 3
  alterparam code = $&now
  alterparam lv0 = 0.106
  alterparam lv1 = 0.394
  alterparam lv2 = 0
  alterparam lv3 = 0.5
  reset
  if runs lt 2
    tran 50p 0.69u 0 50p
  else
    tran 50p 1.23u 0 50p
  end
  meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
  meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
  meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
  meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
  let g = (cycles/(e1 - s1) - cycles/(e0 - s0))/lsb/((0.394 - 0.106)*1e3)
  set gv = $&g
  if runs eq 2
    meas tran s2 when v(ring_clk)=v(half) rise=1 td=790n
    meas tran e2 when v(ring_clk)=v(half) rise=11 td=790n to=960n
    meas tran s3 when v(ring_clk)=v(half) rise=1 td=1060n
    meas tran e3 when v(ring_clk)=v(half) rise=11 td=1060n to=1230n
    let span = cycles/(e3 - s3) - cycles/(e2 - s2)
    set spanv = $&span
  end
  setplot const
  let gains[now] = $gv
  let runs = runs + 1

  if runs eq 1
    let now = 63
  end
  if runs eq 2
    let now = floor((aim - gains[0])/(gains[63] - gains[0])*63 + 0.5)
    if now lt 0
      let now = 0
    end
    if now gt 63
      let now = 63
    end
    let chosen = now
  end
  if runs eq 3
    let span_hz = $spanv
  end
end

if chosen lt 0
  echo "error: the trim search chose no code"
end
.endc
