* ring: V-to-I stage and ring alone, INL over the span, gain at vg, supply sensitivity and replica impedance

.param iref=0.5u vbase=0.45 top=0.192 lift=0.05
.param treset=60n settle=100n dwell=150n
.param step={settle+dwell}

* the 50 ps step holds the ring's frequency within 0.02% of a 10 ps reference
.option method=trap reltol=1e-3

* supplies, lifted by 50 mV in the last slot
vvdd vdd 0 pwl(0 {vdd} {treset+5*step} {vdd} {treset+5*step+10n} {vdd+lift})
vvco vdd_vco 0 pwl(0 {vdd} {treset+5*step} {vdd} {treset+5*step+10n} {vdd+lift})
vhalf half 0 {vdd/2}

* five gate levels from the reset level to the top of the swing at code 63, through the divider's
* impedance, then the reset level again
vvg vg_src 0 pwl(0 {vbase} {treset+1*step} {vbase} {treset+1*step+1n} {vbase+top/4}
+ {treset+2*step} {vbase+top/4} {treset+2*step+1n} {vbase+2*top/4}
+ {treset+3*step} {vbase+2*top/4} {treset+3*step+1n} {vbase+3*top/4}
+ {treset+4*step} {vbase+3*top/4} {treset+4*step+1n} {vbase+top}
+ {treset+5*step} {vbase+top} {treset+5*step+1n} {vbase})
rvg vg_src vg 5k
cvg vg 0 1p

* ring enabled by a real edge, latch idle
ven en_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xen en en_n vdd 0 sg13g2_inv_1
vstrobe strobe_n 0 {vdd}
xstrobe strobe strobe_n vdd 0 sg13g2_inv_1

* replica, stage and ring, with the column's loads on ring_clk and the phases
iref vdd iref_vco {iref}
iprobe 0 vbias dc 0 ac 1

* a copy of the degeneration resistor, for the gain's share of rppd
vrprobe rtop 0 0.3
xrprobe rtop 0 0 rppd w=0.5u l=62u m=1 b=0
xbias iref_vco vbias vbp vdd 0 vco_bias
xvco vg vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd_vco 0 vco
xlatch ring0 ring1 ring2 ring3 ring4 strobe ph0 ph1 ph2 ph3 ph4 vdd 0 phase_latch
cout0 ring0 0 2f
cout1 ring1 0 2f
cout2 ring2 0 2f
cout3 ring3 0 2f
cout4 ring4 0 2f
xclk1 clk_n ring_clk vdd 0 sg13g2_inv_1
xclk2 clk_logic clk_n vdd 0 sg13g2_inv_1
xph0a ph0_n ph0 vdd 0 sg13g2_inv_1
xph0b ph0_logic ph0_n vdd 0 sg13g2_inv_1
xph1a ph1_n ph1 vdd 0 sg13g2_inv_1
xph1b ph1_logic ph1_n vdd 0 sg13g2_inv_1
xph2a ph2_n ph2 vdd 0 sg13g2_inv_1
xph2b ph2_logic ph2_n vdd 0 sg13g2_inv_1
xph3a ph3_n ph3 vdd 0 sg13g2_inv_1
xph3b ph3_logic ph3_n vdd 0 sg13g2_inv_1
xph4a ph4_n ph4 vdd 0 sg13g2_inv_1
xph4b ph4_logic ph4_n vdd 0 sg13g2_inv_1

.control
shell 'date +%s.%N > start_time'
let lsb = 1/(10*1.2e-6)
let cycles = 10

* replica output impedance at 100 kHz, then its level as the gate's reset level
ac lin 1 100k 100k
let impedance = mag(v(vbias))/1e3
set zv = $&impedance
op
let vb = v(vbias)
let rs = -0.3/i(vrprobe)
set rsv = $&rs
let both = 2*v(half)
set vbv = $&vb
set railv = $&both
setplot const
let vbase = $vbv
let vbias_v = vbase
let rail = $railv
let vbias_impedance_kohm = $zv
let rs_kohm = $rsv/1e3

alterparam vbase = $&vbase
reset
save ring_clk half vg xvco.xstage.source i(vvco) i(vvdd)
tran 50p 1.59u 0 50p
let f = vector(6)
let vs = vector(6)
let k = 0
while k lt 6
  let from = 160e-9 + k*250e-9
  let upto = from + 150e-9
  meas tran first when v(ring_clk)=v(half) rise=1 td=$&from
  meas tran last when v(ring_clk)=v(half) rise=11 td=$&from to=$&upto
  meas tran level avg v(xvco.xstage.source) from=$&first to=$&last
  let f[k] = cycles/(last - first)
  let vs[k] = level
  let k = k + 1
end
meas tran vco_current avg i(vvco) from=160n to=310n
meas tran bias_current avg i(vvdd) from=160n to=310n

* best-fit lines of frequency against the gate and against the stage current over the levels
* that the 0.5 V swing at the corner's own trim code covers, at least four
let gain_mhz_per_mv = (f[4] - f[0])/0.192/1e9
let span_v = 83.33e6/(f[4] - f[0])*0.192
let count = 4
if span_v gt 0.144 + 0.01
  let count = 5
end
let x = vector(count)*0.048
let y = f[0,count - 1]
let z = vs[0,count - 1]
let slope = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let inl_lsb = vecmax(abs(y - mean(y) - slope*(x - mean(x))))/lsb
let ring_slope = mean((z - mean(z))*(y - mean(y)))/mean((z - mean(z))^2)
let ring_inl_lsb = vecmax(abs(y - mean(y) - ring_slope*(z - mean(z))))/lsb
let vi_slope = mean((x - mean(x))*(z - mean(z)))/mean((x - mean(x))^2)
let vi_inl_lsb = vecmax(abs(z - mean(z) - vi_slope*(x - mean(x))))*ring_slope/lsb
let vi_gain = vi_slope
let stage_mhz_per_ua = ring_slope*rs_kohm*1e3/1e12
let f_reset_mhz = f[0]/1e6
let f_code63_mhz = f[4]/1e6
let supply_lsb_per_mv = (f[5] - f[0])/lsb/50
let vco_uw = -vco_current*rail*1e6
let bias_latch_uw = -bias_current*rail*1e6
print vbias_impedance_kohm vbias_v span_v gain_mhz_per_mv f_reset_mhz f_code63_mhz count
print inl_lsb ring_inl_lsb vi_inl_lsb supply_lsb_per_mv vco_uw bias_latch_uw
print rs_kohm vi_gain stage_mhz_per_ua
shell python3 -c "import time; print('runtime_s', '=', round(time.time() - float(open('start_time').read().split()[0]), 1))"
.endc

.end
