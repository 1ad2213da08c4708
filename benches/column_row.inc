* one row of the whole column: logic co-simulated, pixel, row driver and photodiode from the bench

* xtrtol=7, because ngspice sets it to 1 when XSPICE devices are present; the 50 ps step limit of the
* control file sets the time points, as in the divider and VCO benches
.option method=trap reltol=1e-3 xtrtol=7

.param swing=0.25 code=5 testmode=0 test_row=0 iref_vco=0.5u iref_col=2u
.param vtest_low=1.0 vtest_high=1.25 vrst=2.0
.param tclk=20n trow={tclk*15.5} tedge=100p
.param cpd=10f t_on=190n t_off=290n
* the column falls by about iph (t_off - t_on) / 17.3 fF: the 10 fF diode with the pixel's own devices,
* over the follower's gain, as a row at 0.475 at tt gave it; every bench measures the swing it gets
.param iph={swing*17.3f/(t_off-t_on)}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
* test_row=1 adds a test-mode row, which starts 150 cycles after the first and takes the tester's step
.param t_next={trow+150*tclk} t_step={trow+(150*test_row+75.5)*tclk}

* supplies of the column
vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}
vvrst vrst 0 {vrst}
vhalf half 0 {vdd/2}

* row clock, which only the logic reads, and row start through a driver's impedance
vclk clk 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vstart start_src 0 pwl(0 0 {trow-15n} 0 {trow-15n+tedge} {vdd} {trow+5n} {vdd} {trow+5n+tedge} 0
+ {t_next-15n} 0 {t_next-15n+tedge} {vdd*test_row} {t_next+5n} {vdd*test_row} {t_next+5n+tedge} 0)
rstart start_src row_start 1k
cstart row_start 0 5f
vreset reset_src 0 pwl(0 0 40n 0 {40n+tedge} {vdd})
rreset reset_src rst_n 1k
creset rst_n 0 5f

* test mode, raised 100 ns before the test row starts, and trim register, loaded once before the first row
vmode mode_src 0 pwl(0 {vdd*testmode} {t_next-100n} {vdd*testmode} {t_next-100n+tedge} {vdd*max(testmode, test_row)})
rmode mode_src test_mode 1k
cmode test_mode 0 5f
vload load_src 0 pwl(0 0 100n 0 {100n+tedge} {vdd} 140n {vdd} {140n+tedge} 0)
rload load_src trim_load 1k
cload trim_load 0 5f
vt0 trim_in0 0 {vdd*b0}
vt1 trim_in1 0 {vdd*b1}
vt2 trim_in2 0 {vdd*b2}
vt3 trim_in3 0 {vdd*b3}
vt4 trim_in4 0 {vdd*b4}
vt5 trim_in5 0 {vdd*b5}


* conversion control with its input and output drivers
xlogic clk rst_n row_start ring_clk ph0 ph1 ph2 ph3 ph4 test_mode trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 eclipse
+ psel prst drst strobe vco_en sink_en test_en trim0 trim1 trim2 trim3 trim4 trim5
+ valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 column_logic
.include $ROOT/spice/logic.spice
.include $ROOT/spice/bench_drivers.spice

* row driver; the shutter resets the photodiode before its exposure with the pixel selected, in the reset
* cycles of the row then read, and deselects it a cycle after its reset ends, as the sensor's row driver does
vshutter shutter 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 170n {vdd} {170n+tedge} 0)
vshutter_select shutter_select 0 pwl(0 0 10n 0 {10n+tedge} {vdd*(1-testmode)} 190n {vdd*(1-testmode)} {190n+tedge} 0)
xshutter psel shutter_select prst shutter psel_row prst_row 0 shutter_gates
xrows psel_row prst_row psel_previous sel rst sel_previous rst_previous 0 row_drivers

* pixel's photodiode, exposed between the shutter and the row
xpd pd 0 photodiode cpd={cpd} iph={iph} t_on={t_on} t_off={t_off}
.include $ROOT/spice/photodiode.spice
.ic v(pd)={vrst}

* another row's dark pixel: the row read before this one, which holds the column at its reset level until
* this row starts and is in its own reset during this pixel's shutter, then the shutter row of a later frame
* in this row's reset cycles; its reset line follows this pixel's, as the row driver pulses both together
vprevious previous_src 0 pwl(0 {vdd*(1-testmode)} {trow} {vdd*(1-testmode)} {trow+tedge} 0
+ {trow+76*tclk} 0 {trow+76*tclk+tedge} {vdd*(1-testmode)} {trow+85*tclk} {vdd*(1-testmode)} {trow+85*tclk+tedge} 0)
rprevious previous_src psel_previous 1k
cprevious psel_previous 0 5f
xprevious pd_previous col rst_previous sel_previous vrst vddpix 0 pixel
cpd_previous pd_previous 0 {cpd}
.ic v(pd_previous)={vrst}

* the column starts below the followers' level: the logic's outputs start low, so the sink is off at the
* operating point, and a column left above that level would slew down at 8 uA through the shutter, which
* then ends with the followers cut off and reads as a dark offset
.ic v(col)={vrst-1.05}

* references and tester
irefcol vddpix iref_col {iref_col}
irefvco vdd iref_vco {iref_vco}
vtester vtest_src 0 pwl(0 {vtest_low} {t_step} {vtest_low} {t_step+tedge} {vtest_high})
rtester vtest_src vtest 1k

xcol pd rst sel col vtest iref_col sink_en test_en drst trim0 trim1 trim2 trim3 trim4 trim5
+ iref_vco vco_en strobe ring0 ring1 ring2 ring3 ring4 ring_clk ph0 ph1 ph2 ph3 ph4 psel eclipse vdd vddpix vrst 0 column
.include $ROOT/spice/column.spice
