* vi_loop: loop gain of the voltage-to-current follower loop, broken at the feedback gate, loaded by the ring

.param iref=0.5u lift=0 sel=0

vvdd vdd 0 {vdd}
ven en_n 0 0
xen en en_n vdd 0 sg13g2_inv_1
vstrobe strobe_n 0 {vdd}
xstrobe strobe strobe_n vdd 0 sg13g2_inv_1

iref vdd iref_vco {iref}
xbias iref_vco vbias vbp vdd 0 vco_bias

* gate at the reset level, or at the top of the swing at code 63
vlift vg vbias {lift}
xstage vg vbp en drive feedback iout vdd 0 vi_stage

* the ring as the load of iout, with the column's loads on the ring's outputs
xcore iout en ring0 ring1 ring2 ring3 ring4 ring_clk vdd 0 ring_core
xlatch ring0 ring1 ring2 ring3 ring4 strobe ph0 ph1 ph2 ph3 ph4 vdd 0 phase_latch
cout0 ring0 0 2f
cout1 ring1 0 2f
cout2 ring2 0 2f
cout3 ring3 0 2f
cout4 ring4 0 2f
xclk1 clk_n ring_clk vdd 0 sg13g2_inv_1
xclk2 clk_logic clk_n vdd 0 sg13g2_inv_1

* series voltage and shunt current injection at the break, in two runs
vbreak feedback drive dc 0 ac {1-sel}
iinject 0 drive dc 0 ac {sel}

.control
shell python3 -c "import time; open('start_time', 'w').write(repr(time.time()))"
foreach top 0 0.192
  alterparam lift = $top
  alterparam sel = 0
  reset
  ac dec 40 1k 10g
  let voltage_ratio = -v(drive)/v(feedback)
  set voltage_plot = $curplot
  alterparam sel = 1
  reset
  ac dec 40 1k 10g
  let into_gate = -i(vbreak)
  let current_ratio = (1 - into_gate)/into_gate
  let voltage_ratio = {$voltage_plot}.voltage_ratio

* exact combination of the two injections
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity
  meas ac dc_gain_db find loop_db at=1e3
  let phase_margin_deg = 180 + phase_at_unity
  let unity_mhz = unity/1e6
  print dc_gain_db unity_mhz phase_margin_deg
end
shell python3 -c "import time; print('runtime_s', '=', round(time.time() - float(open('start_time').read()), 1))"
.endc

.end
