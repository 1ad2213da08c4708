* vco_start: start-up from enable with the gate held at its reset level

.param iref=0.5u ten=100n

vvdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
vhalf half 0 {vdd/2}

* enable from the control logic, a real edge at ten
ven en_n 0 pwl(0 {vdd} {ten} {vdd} {ten+0.1n} 0)
xen en en_n vdd 0 sg13g2_inv_1
vstrobe strobe_n 0 {vdd}
xstrobe strobe strobe_n vdd 0 sg13g2_inv_1

iref vdd iref_vco {iref}
xbias iref_vco vbias vbp vdd 0 vco_bias
xvco vbias vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd_vco 0 vco
xlatch ring0 ring1 ring2 ring3 ring4 strobe ph0 ph1 ph2 ph3 ph4 vdd 0 phase_latch
* estimated wire loads from the ring's outputs to the phase latch
cout0 ring0 0 2f
cout1 ring1 0 2f
cout2 ring2 0 2f
cout3 ring3 0 2f
cout4 ring4 0 2f

.control
shell python3 -c "import time; open('start_time', 'w').write(repr(time.time()))"
save ring_clk en half i(vvco) i(vvdd)
tran 20p 500n 0 20p

meas tran enabled when v(en)=v(half) rise=1
meas tran late_first when v(ring_clk)=v(half) rise=1 td=350n
meas tran late_last when v(ring_clk)=v(half) rise=11 td=350n
let period = (late_last - late_first)/10
let rail = v(half)[0]*2

* first cycle with full swing and settled period
let startup_ns = -1
let k = 1
while k < 40
  meas tran edge when v(ring_clk)=v(half) rise=$&k td=$&enabled
  let k2 = k + 1
  meas tran next_edge when v(ring_clk)=v(half) rise=$&k2 td=$&enabled
  meas tran high max v(ring_clk) from=$&edge to=$&next_edge
  meas tran low min v(ring_clk) from=$&edge to=$&next_edge
  if high >= 0.9*rail
    if low <= 0.1*rail
      if abs((next_edge - edge)/period - 1) <= 0.05
        let startup_ns = (edge - enabled)*1e9
        break
      end
    end
  end
  let k = k + 1
end

* supply power once running
meas tran vco_current avg i(vvco) from=400n to=500n
meas tran other_current avg i(vvdd) from=400n to=500n
let vco_uw = -vco_current*rail*1e6
let bias_latch_uw = -other_current*rail*1e6
let period_ns = period*1e9
print startup_ns period_ns vco_uw bias_latch_uw
shell python3 -c "import time; print('runtime_s', '=', round(time.time() - float(open('start_time').read()), 1))"
.endc

.end
