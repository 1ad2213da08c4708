v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=col}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vg}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=vbias}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=drst}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vddpix}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[21:0] model=cap_cmim w=2.85e-6 l=2.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l8 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 30 0 1 {name=l9 sig_type=std_logic lab=col}
T {C_in, 22 units of 12.6 fF, so a bank unit stays under 0.9% with its wiring} 100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2[51:0] model=cap_cmim w=2.85e-6 l=2.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 230 0 1 {name=l11 sig_type=std_logic lab=vss}
T {C_g, 52 units, so alpha stays within 0.7% of what 20 and 48 units gave} 100 190 0 0 0.2 0.2 {}
C {level_shifter.sym} 600 -200 0 0 {name=x1}
C {lab_pin.sym} 520 -220 0 0 {name=l14 sig_type=std_logic lab=drst}
C {lab_pin.sym} 680 -240 0 1 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 -220 0 1 {name=l16 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 680 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -180 0 1 {name=l18 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 680 -160 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 70 0 1 {name=l20 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 580 100 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 130 0 1 {name=l22 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {about 2 kOhm, small beside the 20 kOhm bias source} 720 70 0 0 0.2 0.2 {}
