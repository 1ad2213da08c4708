* vi_loop: loop gain of the voltage-to-current follower loop, broken at the feedback gate

.param iref=0.5u lift=0 sel=0

vvdd vdd 0 {vdd}
ven en_n 0 0
xen en en_n vdd 0 sg13g2_inv_1

iref vdd iref_vco {iref}
xbias iref_vco vbias vbp vdd 0 vco_bias

* gate at the reset level, or 0.19 V above it for the top of the widest swing
vlift vg vbias {lift}
xstage vg vbp en drive feedback iout vdd 0 vi_stage

* starving mirror of the vco as the load of iout
xdiode iout iout 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgates vdd iout 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Tian's probe: series voltage and shunt current injection at the break, in two runs
vbreak feedback drive dc 0 ac {1-sel}
iinject 0 drive dc 0 ac {sel}

.control
shell python3 -c "import time; open('start_time', 'w').write(repr(time.time()))"
foreach top 0 0.19
  alterparam lift = $top
  alterparam sel = 0
  reset
  ac dec 40 1k 10g
  let forward = v(drive)
  alterparam sel = 1
  reset
  ac dec 40 1k 10g
  let back = -i(vbreak)
  let loop = -(ac1.forward + back)/(1 + ac1.forward + back)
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
