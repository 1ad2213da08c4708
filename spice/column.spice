* pamvcocolumn: one column of readout with its pixel

.subckt column pd rst sel col vtest iref_col sink_en test_en drst trim0 trim1 trim2 trim3 trim4 trim5
+ iref_vco vco_en strobe ring0 ring1 ring2 ring3 ring4 ring_clk ph0 ph1 ph2 ph3 ph4 eclipse_en eclipse vdd vddpix vrst vss

* pixel and column line
xpixel pd col rst sel vrst vddpix vss pixel
xsink col iref_col sink_en vdd vddpix vss col_sink
xtest vtest col test_en vdd vddpix vss test_switch
xeclipse col eclipse_en eclipse vdd vddpix vss eclipse
* estimated wire load of the column line until layout replaces it
cwire col vss 2p

* capacitive divider with trim bank
xdivider col vg vbias drst vdd vddpix vss divider
xtrim col vg trim0 trim1 trim2 trim3 trim4 trim5 vdd vddpix vss trim_bank

* ring VCO and phase latch
xbias iref_vco vbias vbp vdd vss vco_bias
xvco vg vbp vco_en ring0 ring1 ring2 ring3 ring4 ring_clk vdd vss vco
xlatch ring0 ring1 ring2 ring3 ring4 strobe ph0 ph1 ph2 ph3 ph4 vdd vss phase_latch
* estimated wire loads from the ring's outputs to the phase latch
cout0 ring0 vss 2f
cout1 ring1 vss 2f
cout2 ring2 vss 2f
cout3 ring3 vss 2f
cout4 ring4 vss 2f
.ends column
