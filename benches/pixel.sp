* pixel: hard reset against the photodiode's history, column levels against the sink's headroom, follower gain

.param vrst=2.0 iref_col=2u
.param tclk=20n tedge=100p
* the pixel's previous readout ends at t_deselect, then another row holds the column until this row starts at trow
.param t_reset=100n t_deselect=600n trow=1.8u
.param t_on=700n t_off=1.6u drop=0
.param iph={drop*14.5f/(t_off-t_on)}
.csparam vrst={vrst}
.csparam vddpix={vddpix}

* supplies; the pixel under test has its own drain supply, so its follower current is read there
vvddpix vddpix 0 {vddpix}
vpixel vddpix_pixel 0 {vddpix}
vvrst vrst 0 {vrst}
vvdd vdd 0 {vdd}

* row lines: this pixel's previous readout with its reset, another row and its reset, then this row
vsel psel_src 0 pwl(0 {vdd} {t_deselect} {vdd} {t_deselect+tedge} 0
+ {trow} 0 {trow+tedge} {vdd} {trow+150*tclk} {vdd} {trow+150*tclk+tedge} 0)
vrstrow prst_src 0 pwl(0 0 {t_reset} 0 {t_reset+tedge} {vdd} {t_reset+8*tclk} {vdd} {t_reset+8*tclk+tedge} 0
+ {trow+76*tclk} 0 {trow+76*tclk+tedge} {vdd} {trow+84*tclk} {vdd} {trow+84*tclk+tedge} 0)
vselprev psel_prev_src 0 pwl(0 0 {t_deselect} 0 {t_deselect+tedge} {vdd} {trow} {vdd} {trow+tedge} 0)
vrstprev prst_prev_src 0 pwl(0 0 {t_deselect+t_reset} 0 {t_deselect+t_reset+tedge} {vdd}
+ {t_deselect+t_reset+8*tclk} {vdd} {t_deselect+t_reset+8*tclk+tedge} 0)
rsel psel_src psel 1k
rrstrow prst_src prst 1k
rselprev psel_prev_src psel_prev 1k
rrstprev prst_prev_src prst_prev 1k
xrow psel prst sel rst vdd vddpix 0 row_driver
xrowprev psel_prev prst_prev sel_prev rst_prev vdd vddpix 0 row_driver
.include $ROOT/spice/row_driver.spice
* the rest of each row line, other columns' pixels
csel sel 0 100f
crst rst 0 100f
cselprev sel_prev 0 100f
crstprev rst_prev 0 100f

* pixel under test, exposed while the other row is read, and the other row's pixel in the dark
xpixel pd col rst sel vrst vddpix_pixel 0 pixel
xpd pd 0 photodiode iph={iph} t_on={t_on} t_off={t_off}
xprev pd_prev col rst_prev sel_prev vrst vddpix 0 pixel
xpdprev pd_prev 0 photodiode
.include $ROOT/spice/photodiode.spice
.ic v(pd)={vrst-0.5} v(pd_prev)={vrst-0.5}

* column: sink, wire and its reference
ven en_src 0 {vdd}
ren en_src sink_en 1k
irefcol vddpix iref_col {iref_col}
xsink col iref_col sink_en vdd vddpix 0 col_sink
cwire col 0 2p

* reset device alone at the reset level, for its threshold with body effect
vprobesource probe_source 0 {vrst}
vprobedrain probe_drain 0 {vrst+0.05}
vprobegate probe_gate 0 {vddpix}
xprobe probe_drain probe_gate probe_source 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* a dark row, then a row whose photodiode starts 0.6 V lower
.control
shell 'date +%s.%N > start_time'
save v(pd) v(col) i(vpixel)
let pd_signal = vector(2)
let col_signal = vector(2)
let pd_reset = vector(2)
let col_reset = vector(2)
let current_signal = vector(2)
let current_reset = vector(2)
let k = 0
while k lt 2
  let level = k*0.6
  alterparam drop = $&level
  reset
  tran 100p 4.8u 0 1n

  * cycle 74.5, 88.5 and 148.5 of the row, which starts at 1.8 us
  meas tran pd_at_signal find v(pd) at=3.29u
  meas tran col_at_signal find v(col) at=3.29u
  meas tran pd_at_reset find v(pd) at=3.57u
  meas tran col_at_reset find v(col) at=4.77u
  meas tran follower_signal find i(vpixel) at=3.29u
  meas tran follower_reset find i(vpixel) at=4.77u

  * state kept in const, because let vectors belong to the last transient's plot
  set value1 = $&pd_at_signal
  set value2 = $&col_at_signal
  set value3 = $&pd_at_reset
  set value4 = $&col_at_reset
  set value5 = $&follower_signal
  set value6 = $&follower_reset
  setplot const
  let pd_signal[k] = $value1
  let col_signal[k] = $value2
  let pd_reset[k] = $value3
  let col_reset[k] = $value4
  let current_signal[k] = -$value5
  let current_reset[k] = -$value6
  let k = k + 1
end

* threshold taken at 100 nA, and its margin below the high level of rst
let gate_low = vrst
let gate_high = vddpix + 0.5
dc vprobegate $&gate_low $&gate_high 2m
let probe_current = -i(vprobedrain)
meas dc gate_at_threshold when probe_current=100n
set gate_value = $&gate_at_threshold
setplot const
let reset_threshold_v = $gate_value - vrst
let reset_margin_mv = (vddpix - $gate_value)*1e3

let vrst_v = vrst
let pd_reset_v = pd_reset[0]
let reset_lag_mv = (pd_reset[0] - pd_reset[1])*1e3
let start_step_mv = (pd_signal[0] - pd_signal[1])*1e3
let col_reset_v = col_reset[0]
let col_dark_v = col_signal[0]
let col_bright_v = col_signal[1]
let dark_swing_mv = (col_reset[0] - col_signal[0])*1e3
let col_full_scale_v = col_reset_v - 0.5
let sink_headroom_mv = (col_full_scale_v - 0.45)*1e3
let follower_gain = (col_signal[0] - col_signal[1])/(pd_signal[0] - pd_signal[1])
let sink_ua_reset = current_reset[0]*1e6
let sink_ua_bright = current_signal[1]*1e6
let sink_current_ratio = current_signal[1]/current_reset[0]
print vrst_v reset_threshold_v reset_margin_mv pd_reset_v reset_lag_mv start_step_mv
print col_reset_v col_dark_v col_bright_v col_full_scale_v dark_swing_mv sink_headroom_mv
print follower_gain sink_ua_reset sink_ua_bright sink_current_ratio
.endc
