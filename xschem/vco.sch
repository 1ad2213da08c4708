v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=vg}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=vbp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=en}
C {opin.sym} -600 -280 0 0 {name=p3 lab=ring0}
C {opin.sym} -600 -240 0 0 {name=p4 lab=ring1}
C {opin.sym} -600 -200 0 0 {name=p5 lab=ring2}
C {opin.sym} -600 -160 0 0 {name=p6 lab=ring3}
C {opin.sym} -600 -120 0 0 {name=p7 lab=ring4}
C {opin.sym} -600 -80 0 0 {name=p8 lab=ring_clk}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p10 lab=vss}
C {vi_stage.sym} -200 -400 0 0 {name=xstage}
C {lab_pin.sym} -280 -400 0 0 {name=l0 sig_type=std_logic lab=vg}
C {lab_pin.sym} -280 -380 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -360 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -340 0 0 {name=l3 sig_type=std_logic lab=loop}
C {lab_pin.sym} -280 -320 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -400 0 0 {name=l6 sig_type=std_logic lab=loop}
C {lab_pin.sym} -120 -380 0 0 {name=l7 sig_type=std_logic lab=iout}
T {drive and feedback joined on net loop close the follower loop} -260 -460 0 0 0.2 0.2 {}
C {ring_core.sym} 200 -400 0 0 {name=xcore}
C {lab_pin.sym} 120 -400 0 0 {name=l8 sig_type=std_logic lab=iout}
C {lab_pin.sym} 120 -380 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 -360 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -340 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -320 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -400 0 0 {name=l12 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 280 -380 0 0 {name=l13 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 280 -360 0 0 {name=l14 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 280 -340 0 0 {name=l15 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 280 -320 0 0 {name=l16 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=ring_clk}
