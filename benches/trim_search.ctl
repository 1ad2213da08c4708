* trim search: gains at codes 0 and 63, the interpolated code, then single steps
* to the lowest code whose gain is not below the target
.control
shell 'date +%s.%N > start_time'
let target = 2.0
let lsb = 1/(10*1.2e-6)
let cycles = 10
let gains = vector(64)*0
let passing = 64
let failing = -1
let now = 0
let runs = 0
let chosen = -1

while runs lt 10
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
  set gv = $&g
  setplot const
  let gains[now] = $gv
  let gnow = gains[now]
  if gnow ge target
    if now lt passing
      let passing = now
    end
  else
    if now gt failing
      let failing = now
    end
  end
  let runs = runs + 1

  if failing eq 63
    let chosen = 63
    break
  end
  if passing - failing eq 1
    let chosen = passing
    break
  end
  if passing eq 0
    let chosen = 0
    break
  end
  if runs eq 1
    let now = 63
  else
    if runs eq 2
      let now = floor((target - gains[0])/(gains[63] - gains[0])*63 + 0.5)
      if now lt 0
        let now = 0
      end
      if now gt 63
        let now = 63
      end
    else
      if gnow ge target
        let now = now - 1
      else
        let now = now + 1
      end
    end
    if now le failing
      let now = failing + 1
    end
    if now ge passing
      let now = passing - 1
    end
  end
end
.endc

* span over the whole swing at the chosen code
.control
if chosen lt 0
  echo "error: the trim search did not settle within ten runs"
end
alterparam code = $&chosen
alterparam lv0 = 0
alterparam lv1 = 0.5
reset
tran 50p 0.69u 0 50p
meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
let span = cycles/(e1 - s1) - cycles/(e0 - s0)
set spanv = $&span
setplot const
let span_hz = $spanv
.endc
