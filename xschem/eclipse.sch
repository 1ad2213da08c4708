v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=col}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=en}
C {opin.sym} -200 -260 0 0 {name=p3 lab=flag}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vddpix}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {bias and load, 0.2 uA each at tt} -20 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=supply}
C {lab_pin.sym} -20 -500 0 0 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {switch in the sources, so the enable edge does not reach the long gates} 120 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -530 0 1 {name=l13 sig_type=std_logic lab=supply}
C {lab_pin.sym} 420 -500 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {long bias unit, about 0.2 uA with its gate at vss} 520 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -470 0 1 {name=l15 sig_type=std_logic lab=detect}
C {lab_pin.sym} 780 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -530 0 1 {name=l17 sig_type=std_logic lab=supply}
C {lab_pin.sym} 820 -500 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {half the bias current, so the input must sink more than the diode carries} 920 -530 0 0 0.2 0.2 {}
T {threshold: diode against the common-gate input} -20 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M4 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -130 0 1 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 -100 0 0 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {long diode in strong inversion, its overdrive sets the threshold} 520 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M5 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 820 -130 0 1 {name=l23 sig_type=std_logic lab=detect}
C {lab_pin.sym} 780 -100 0 0 {name=l24 sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 -70 0 1 {name=l25 sig_type=std_logic lab=col}
C {lab_pin.sym} 820 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {source on col, 256 times the diode W/L, so it conducts only with col below about 0.27 V} 920 -130 0 0 0.2 0.2 {}
T {enable} -20 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {small lv inverter} 120 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 500 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l34 sig_type=std_logic lab=vss}
T {half the pmos width} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 470 0 1 {name=l35 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 500 0 0 {name=l36 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 530 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l38 sig_type=std_logic lab=vss}
T {holds bias at vss while disabled, so M5 is off} 520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 330 0 1 {name=l39 sig_type=std_logic lab=detect}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {holds detect high while disabled, so flag stays low} 920 270 0 0 0.2 0.2 {}
T {output} 1180 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {drives one logic input} 1320 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 470 0 1 {name=l47 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1180 500 0 0 {name=l48 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1220 530 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l50 sig_type=std_logic lab=vss}
T {half the pmos width} 1320 470 0 0 0.2 0.2 {}
