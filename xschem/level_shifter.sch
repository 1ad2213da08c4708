v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -280 0 0 {name=p2 lab=out}
C {opin.sym} -200 -260 0 0 {name=p3 lab=out_b}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vddpix}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {small lv inverter, drives one hv gate} 120 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {half the pmos width} 120 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 380 -100 0 0 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -130 0 1 {name=l17 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 420 -100 0 1 {name=l18 sig_type=std_logic lab=vddpix}
T {long weak pmos, so a 1.08 V gate overpowers it at ss_cold} 520 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -70 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 -100 0 0 {name=l20 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 820 -130 0 1 {name=l21 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 820 -100 0 1 {name=l22 sig_type=std_logic lab=vddpix}
T {matches M3} 920 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 70 0 1 {name=l23 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 380 100 0 0 {name=l24 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {flips the pair within 3.5 ns at ss_cold} 520 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 70 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 100 0 0 {name=l28 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 820 130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {matches M5} 920 70 0 0 0.2 0.2 {}
