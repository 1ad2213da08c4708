v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=col}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=iref_col}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vddpix}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=220e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l7 sig_type=std_logic lab=iref_col}
C {lab_pin.sym} 0 -170 0 1 {name=l8 sig_type=std_logic lab=mirror}
T {about 115 kOhm, 0.23 V of cascode headroom at 2 uA} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=iref_col}
C {lab_pin.sym} 420 -70 0 1 {name=l11 sig_type=std_logic lab=cascode_in}
C {lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cascode in weak inversion, low gate voltage} 520 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=cascode_in}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror unit, long for matching} 520 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 820 -130 0 1 {name=l17 sig_type=std_logic lab=col}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=iref_col}
C {lab_pin.sym} 820 -70 0 1 {name=l19 sig_type=std_logic lab=cascode_out}
C {lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {four cascode units} 920 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=cascode_out}
C {lab_pin.sym} 780 100 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {four mirror units, 1:4 gives 8 uA} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 70 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 100 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pulls the mirror gate to vss when en is low} 1320 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {small lv inverter, drives one hv gate} 1320 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half the pmos width} 1320 -130 0 0 0.2 0.2 {}
