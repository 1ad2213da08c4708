yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set report build/stat/column_ctrl.txt
file mkdir [file dirname $report]
file delete -force $report

# synthesis, with the kit clock gate as a black box
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/clock_gate.sv rtl/phase_decoder.sv rtl/ring_counter.sv rtl/column_ctrl.sv
hierarchy -check -top column_ctrl
synth -top column_ctrl

# flip-flops on each clock, before mapping hides the names
set clocks {
    clk                   "row clock, only to clock gates"
    row_clock             "gated clk, while a row runs"
    row_upper_clock       "gated row_clock, when the upper row count or row_active changes"
    event_clock           "gated clk, when a register below changes, only to clock gates"
    control_clock         "gated event_clock, on a change of psel, prst, drst, vco_en, valid or the signal window"
    strobe_clock          "gated event_clock, on a change of the strobe"
    ring_gates_clock      "gated event_clock, on a change of the ring counter gates"
    setup_clock           "gated event_clock, on a change of test mode or trim"
    phase_clock           "gated event_clock, once a strobe"
    start_clock           "gated event_clock, at each window start"
    signal_clock          "gated event_clock, at the signal window stop"
    diff_clock            "gated event_clock, at the reset window stop"
    eclipse_clock         "eclipse flag through the signal window, at most once a row"
    ring_clk              "ring, only to clock gates"
    counter.count_clock   "gated ring_clk, inside the windows"
    counter.capture_clock "gated ring_clk, around each strobe, and inverted to the falling-edge gate"
    counter.low           "ring prescaler carry"
    counter.rise_clock    "gated ring_clk, once a strobe"
    counter.fall_clock    "gated inverted ring_clk, once a strobe"
}
foreach {clock about} $clocks {
    tee -q -a $report log "flip-flops on $clock ($about):"
    tee -q -a $report select -count w:$clock %a %co1:+\[C\] t:\$_*DFF* %i
    tee -q -a $report select -list w:$clock %a %co1:+\[C\] t:\$_*DFF* %i %co1:+\[Q\] w:* %i
    tee -q -a $report log "clock gates on $clock:"
    tee -q -a $report select -count w:$clock %a %co1:+\[CLK\] t:sg13g2_lgcp_1 %i
}

# kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
tee -q -a $report stat -liberty $liberty

set handle [open $report]
puts [read $handle]
close $handle
