* eclipse: flag of a pixel far beyond full scale, none across the legal range, threshold and power

.param vrst=2.0 iref_col=2u
.param tclk=20n tedge=100p
* the row before is read until this row starts at trow; its own reset at t_reset is this pixel's shutter
.param t_reset=100n trow=1.8u
* full scale drops the photodiode by 0.6 V over the exposure, 0.5 V at the column
.param t_on=700n t_off=1.6u
.param iph_full={0.6*14.5f/(t_off-t_on)}
* an over-range source stays lit through the row
.param scale=0 lit={t_off}
.param iph={scale*iph_full}
.csparam vdd={vdd}
.csparam vddpix={vddpix}
.csparam tclk={tclk}
.csparam trow={trow}
.csparam t_off={t_off}

* 1 TOhm from every node to ground, because the deselected followers' sources float and can stop the
* first time step at -20 C; it leaks about 2 pA from a photodiode
.option rshunt=1e12

* supplies, the detector's apart so that its power is read there
vvddpix vddpix 0 {vddpix}
vvdd vdd 0 {vdd}
vvrst vrst 0 {vrst}
vdetector vdd_detector 0 {vdd}
vdetectorpix vddpix_detector 0 {vddpix}

* row lines as in the pixel bench: the shutter row is selected with its reset in the read row's reset cycles
vsel psel_src 0 pwl(0 0 {t_reset} 0 {t_reset+tedge} {vdd} {t_reset+9*tclk} {vdd} {t_reset+9*tclk+tedge} 0
+ {trow} 0 {trow+tedge} {vdd} {trow+150*tclk} {vdd} {trow+150*tclk+tedge} 0)
vrstrow prst_src 0 pwl(0 0 {t_reset} 0 {t_reset+tedge} {vdd} {t_reset+8*tclk} {vdd} {t_reset+8*tclk+tedge} 0
+ {trow+76*tclk} 0 {trow+76*tclk+tedge} {vdd} {trow+84*tclk} {vdd} {trow+84*tclk+tedge} 0)
vselprev psel_prev_src 0 pwl(0 {vdd} {trow} {vdd} {trow+tedge} 0)
vrstprev prst_prev_src 0 pwl(0 0 {t_reset} 0 {t_reset+tedge} {vdd} {t_reset+8*tclk} {vdd} {t_reset+8*tclk+tedge} 0)
vselshutter psel_shutter_src 0 pwl(0 0 {trow+76*tclk} 0 {trow+76*tclk+tedge} {vdd}
+ {trow+85*tclk} {vdd} {trow+85*tclk+tedge} 0)
vrstshutter prst_shutter_src 0 pwl(0 0 {trow+76*tclk} 0 {trow+76*tclk+tedge} {vdd}
+ {trow+84*tclk} {vdd} {trow+84*tclk+tedge} 0)
rsel psel_src psel 1k
rrstrow prst_src prst 1k
rselprev psel_prev_src psel_prev 1k
rrstprev prst_prev_src prst_prev 1k
rselshutter psel_shutter_src psel_shutter 1k
rrstshutter prst_shutter_src prst_shutter 1k
xrow psel prst sel rst vdd vddpix 0 row_driver
xrowprev psel_prev prst_prev sel_prev rst_prev vdd vddpix 0 row_driver
xrowshutter psel_shutter prst_shutter sel_shutter rst_shutter vdd vddpix 0 row_driver
.include $ROOT/spice/row_driver.spice
csel sel 0 100f
crst rst 0 100f
cselprev sel_prev 0 100f
crstprev rst_prev 0 100f
cselshutter sel_shutter 0 100f
crstshutter rst_shutter 0 100f

* pixel under test, and the other rows' pixels in the dark
xpixel pd col rst sel vrst vddpix 0 pixel
xpd pd 0 photodiode iph={iph} t_on={t_on} t_off={lit}
xprev pd_prev col rst_prev sel_prev vrst vddpix 0 pixel
xpdprev pd_prev 0 photodiode
xshutter pd_shutter col rst_shutter sel_shutter vrst vddpix 0 pixel
xpdshutter pd_shutter 0 photodiode
.include $ROOT/spice/photodiode.spice
.ic v(pd)={vrst-0.5} v(pd_prev)={vrst-0.5} v(pd_shutter)={vrst-0.5}

* column: sink, wire, and the divider with the trim bank at code 63 while vg is held
ven en_src 0 {vdd}
ren en_src sink_en 1k
irefcol vddpix iref_col {iref_col}
xsink col iref_col sink_en vdd vddpix 0 col_sink
cwire col 0 2p
cdivider col 0 0.4p

* detector enabled by the logic's psel, flag into the logic's input buffer
vdetect detect_src 0 pwl(0 0 {trow} 0 {trow+tedge} {vdd} {trow+150*tclk} {vdd} {trow+150*tclk+tedge} 0)
rdetect detect_src detect_en 1k
xeclipse col detect_en flag vdd_detector vddpix_detector 0 eclipse
xflagload flag 0 input_buffer_load
.include $ROOT/spice/bench_drivers.spice

* two more detectors on slow falling and rising ramps, for the threshold
* The threshold is the mean of the two crossings, whose lags nearly cancel. A dc sweep is avoided because
* the whole bench's dc operating point fails gmin and source stepping at tt, with its photodiodes floating.
vfalling falling 0 pwl(0 0.45 {trow+150*tclk} 0.1)
vrising rising 0 pwl(0 0.1 {trow+150*tclk} 0.45)
xfalling falling vdd falling_flag vdd vddpix 0 eclipse
xrising rising vdd rising_flag vdd vddpix 0 eclipse
xfallingload falling_flag 0 input_buffer_load
xrisingload rising_flag 0 input_buffer_load

* rows at dark, full scale, 200 and 2000 times full scale
.control
shell 'date +%s.%N > start_time'
save v(col) v(flag) v(falling) v(falling_flag) v(rising) v(rising_flag) i(vdetector) i(vdetectorpix)
let scales = vector(4)
let scales[1] = 1
let scales[2] = 200
let scales[3] = 2000
let col_low = vector(4)
let col_sample = vector(4)
let col_reset = vector(4)
let flag_high = vector(4)
let flag_sample = vector(4)
let flag_cycle = vector(4)
let row_power = vector(4)
let window_close = trow + 75*tclk
let sample = trow + 74.5*tclk
let settled = trow + 148.5*tclk
let row_end = trow + 150*tclk
let stop = row_end + 10n
let k = 0
while k lt 4
  let level = scales[k]
  let light = t_off
  if k gt 1
    let light = stop
  end
  alterparam scale = $&level
  alterparam lit = $&light
  reset
  tran 100p $&stop 0 1n

  * from the select through the signal window, which the logic samples at cycle 74.5
  meas tran low min v(col) from=$&trow to=$&window_close
  meas tran col_at_sample find v(col) at=$&sample
  meas tran col_at_reset find v(col) at=$&settled
  meas tran flag_max max v(flag) from=$&trow to=$&window_close
  meas tran flag_at_sample find v(flag) at=$&sample
  meas tran flag_last max v(flag) from=$&sample to=$&window_close
  let half_rail = vdd/2
  let rise = 0
  if flag_last gt half_rail
    meas tran flag_rise when v(flag)=half_rail rise=last from=$&trow to=$&sample
    let rise = (flag_rise - trow)/tclk
  end

  * threshold, from the ramps of the dark row
  if k eq 0
    meas tran on_falling find v(falling) when v(falling_flag)=half_rail rise=1
    meas tran off_rising find v(rising) when v(rising_flag)=half_rail fall=1
    let threshold = (on_falling + off_rising)/2
    set threshold_value = $&threshold
  end

  * both supplies of the detector over the row
  meas tran core_current avg i(vdetector) from=$&trow to=$&row_end
  meas tran pixel_current avg i(vdetectorpix) from=$&trow to=$&row_end

  * state kept in const, because let vectors belong to the last transient's plot
  set value1 = $&low
  set value2 = $&col_at_sample
  set value3 = $&col_at_reset
  set value4 = $&flag_max
  set value5 = $&flag_at_sample
  set value6 = $&rise
  set value7 = $&core_current
  set value8 = $&pixel_current
  setplot const
  let col_low[k] = $value1
  let col_sample[k] = $value2
  let col_reset[k] = $value3
  let flag_high[k] = $value4
  let flag_sample[k] = $value5
  let flag_cycle[k] = $value6
  let row_power[k] = -($value7*vdd + $value8*vddpix)*1e6
  let k = k + 1
end

* a legal row may not flag from its select to the end of the window; an over-range row must flag at the sample
let half_rail = vdd/2
let flag_dark = flag_high[0] gt half_rail
let flag_full_scale = flag_high[1] gt half_rail
let flag_200x = flag_sample[2] gt half_rail
let flag_2000x = flag_sample[3] gt half_rail
let flag_cycle_200x = flag_cycle[2]
let flag_cycle_2000x = flag_cycle[3]
let threshold_mv = $threshold_value*1e3
let full_scale_swing_mv = (col_reset[0] - col_sample[1])*1e3
let lowest_legal_mv = col_low[1]*1e3
let margin_mv = lowest_legal_mv - threshold_mv
let floor_mv = vecmax(col_sample[2,3])*1e3
let floor_margin_mv = threshold_mv - floor_mv
let power_uw = vecmax(row_power)
let power_legal_uw = vecmax(row_power[0,1])
print flag_dark flag_full_scale flag_200x flag_2000x flag_cycle_200x flag_cycle_2000x
print threshold_mv lowest_legal_mv margin_mv floor_mv floor_margin_mv full_scale_swing_mv
print power_uw power_legal_uw
.endc
