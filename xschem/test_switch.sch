v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vtest}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=col}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=test_en}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vddpix}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {level_shifter.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l7 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 80 -40 0 1 {name=l8 sig_type=std_logic lab=gate}
C {lab_pin.sym} 80 -20 0 1 {name=l9 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 80 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l11 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 80 40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=col}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {under 2 kOhm from 0.8 to 1.6 V} 520 -30 0 0 0.2 0.2 {}
