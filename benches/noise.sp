* noise: input-referred noise density at the column, pixel to the ring's starving current

.param code=5 iref=0.5u icol=2u vrst=2.0 pdlevel={vrst-0.3}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}
vvrst vrst 0 {vrst}

* photodiode held about half the swing below its reset level by the input source, so the pixel's
* reset noise is left out
vin pd 0 dc {pdlevel} ac 1

* row lines from the row driver: select on, pixel reset off
vpsel psel_n 0 0
xpsel psel psel_n vdd 0 sg13g2_inv_1
vprst prst_n 0 {vdd}
xprst prst prst_n vdd 0 sg13g2_inv_1
xrow psel prst sel rst vdd vddpix 0 row_driver

* column line with its sink on and the test switch off. The sink's reference comes from vddpix
* because iref_col sits near 1.05 V at ss_cold, too close to vdd for a reference.
iref_col vddpix iref_col {icol}
vsink sink_n 0 0
xsinken sink_en sink_n vdd 0 sg13g2_inv_1
vtestin vtest 0 0.8
vtesten test_n 0 {vdd}
xtesten test_en test_n vdd 0 sg13g2_inv_1
xpixel pd col rst sel vrst vddpix 0 pixel
xsink col iref_col sink_en vdd vddpix 0 col_sink
xtest vtest col test_en vdd vddpix 0 test_switch
cwire col 0 2p

* divider with its reset switch off
vdrst drst_n 0 {vdd}
xdrst drst drst_n vdd 0 sg13g2_inv_1
xdiv col vg vbias drst vdd vddpix 0 divider

* the off switch leaves vg with no dc path, and the input gate's leakage would pull it millivolts
* off vbias in the operating point. 1 GOhm holds vg where the reset leaves it; its noise and the
* high-pass that it forms with the divider lie below 200 Hz, far under the CDS band.
rleak vg vbias 1G

* trim code from static register bits
vt0 t0_n 0 {vdd*(1-b0)}
vt1 t1_n 0 {vdd*(1-b1)}
vt2 t2_n 0 {vdd*(1-b2)}
vt3 t3_n 0 {vdd*(1-b3)}
vt4 t4_n 0 {vdd*(1-b4)}
vt5 t5_n 0 {vdd*(1-b5)}
xt0 trim0 t0_n vdd 0 sg13g2_inv_1
xt1 trim1 t1_n vdd 0 sg13g2_inv_1
xt2 trim2 t2_n vdd 0 sg13g2_inv_1
xt3 trim3 t3_n vdd 0 sg13g2_inv_1
xt4 trim4 t4_n vdd 0 sg13g2_inv_1
xt5 trim5 t5_n vdd 0 sg13g2_inv_1
xbank col vg trim0 trim1 trim2 trim3 trim4 trim5 vdd vddpix 0 trim_bank

* bias replica and the vco, ring enabled
iref vdd iref_vco {iref}
ven en_n 0 0
xen en en_n vdd 0 sg13g2_inv_1
xbias iref_vco vbias vbp vdd 0 vco_bias
xvco vg vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd 0 vco

* level shifters in their static states
.nodeset v(xrow.sel_shifted)={vddpix} v(xrow.sel_shifted_b)=0
.nodeset v(xrow.rst_shifted)=0 v(xrow.rst_shifted_b)={vddpix}
.nodeset v(xdiv.gate)=0 v(xdiv.gate_b)={vddpix}
.nodeset v(xtest.gate)=0 v(xtest.gate_b)={vddpix}
.nodeset v(xbank.to_col0)={vddpix*b0} v(xbank.to_vss0)={vddpix*(1-b0)}
.nodeset v(xbank.to_col1)={vddpix*b1} v(xbank.to_vss1)={vddpix*(1-b1)}
.nodeset v(xbank.to_col2)={vddpix*b2} v(xbank.to_vss2)={vddpix*(1-b2)}
.nodeset v(xbank.to_col3)={vddpix*b3} v(xbank.to_vss3)={vddpix*(1-b3)}
.nodeset v(xbank.to_col4)={vddpix*b4} v(xbank.to_vss4)={vddpix*(1-b4)}
.nodeset v(xbank.to_col5)={vddpix*b5} v(xbank.to_vss5)={vddpix*(1-b5)}

.include $ROOT/spice/row_driver.spice

* KLU aborts .noise here, so the solver is pinned to Sparse
.option sparse

.control
shell 'date +%s.%N > start_time'

* operating point of the signal window
op
let col_v = v(col)
let vg_offset_mv = (v(vg) - v(vbias))*1e3
let starve_gate_v = v(xvco.iout)
print col_v vg_offset_mv starve_gate_v

* gain from the column to the gate of the ring's nmos starving mirror
ac dec 50 1 10G
let gain = abs(v(xvco.iout)/v(col))
let gain_100khz = gain[250]
print gain_100khz

* output noise referred to the column at each frequency
noise v(xvco.iout) vin dec 50 1 10G
setplot noise1
let density = onoise_spectrum/ac1.gain
wrdata noise_col.txt density
setplot noise2
let noise_out_total_uv = onoise_total*1e6
print noise_out_total_uv
.endc

.end
