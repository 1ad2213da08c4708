v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=iout}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=en}
C {opin.sym} -600 -320 0 0 {name=p2 lab=ring0}
C {opin.sym} -600 -280 0 0 {name=p3 lab=ring1}
C {opin.sym} -600 -240 0 0 {name=p4 lab=ring2}
C {opin.sym} -600 -200 0 0 {name=p5 lab=ring3}
C {opin.sym} -600 -160 0 0 {name=p6 lab=ring4}
C {opin.sym} -600 -120 0 0 {name=p7 lab=ring_clk}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Mdiode l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 120 -330 0 0 {name=l22 sig_type=std_logic lab=iout}
C {lab_pin.sym} 80 -300 0 0 {name=l23 sig_type=std_logic lab=iout}
C {lab_pin.sym} 120 -270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
T {two starving units, 2:1 into each nmos starver} 130 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mcopy l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -330 0 0 {name=l28 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 380 -300 0 0 {name=l29 sig_type=std_logic lab=iout}
C {lab_pin.sym} 420 -270 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {half a unit, which saves current in the pmos mirror} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mpdiode l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -570 0 0 {name=l34 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 380 -600 0 0 {name=l35 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 420 -630 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -600 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {half a pmos starver, 1:2 into each} 430 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=Mdisable l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -570 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 680 -600 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -630 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -600 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=Mdisablen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 -330 0 0 {name=l45 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 680 -300 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Msp0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 30 0 0 {name=l50 sig_type=std_logic lab=pside0}
C {lab_pin.sym} -20 0 0 0 {name=l51 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 20 -30 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {starving, wide for a low saturation voltage at the top current} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 0 {name=l56 sig_type=std_logic lab=node0}
C {lab_pin.sym} -20 200 0 0 {name=l57 sig_type=std_logic lab=node4}
C {lab_pin.sym} 20 170 0 0 {name=l58 sig_type=std_logic lab=pside0}
C {lab_pin.sym} 20 200 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {switch size sets the ring's curvature against the starvers' drain charge} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 370 0 0 {name=l62 sig_type=std_logic lab=node0}
C {lab_pin.sym} -20 400 0 0 {name=l63 sig_type=std_logic lab=node4}
C {lab_pin.sym} 20 430 0 0 {name=l64 sig_type=std_logic lab=nside0}
C {lab_pin.sym} 20 400 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Msn0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=nside0}
C {lab_pin.sym} -20 600 0 0 {name=l68 sig_type=std_logic lab=iout}
C {lab_pin.sym} 20 630 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mreset0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 370 0 0 {name=l72 sig_type=std_logic lab=node0}
C {lab_pin.sym} 180 400 0 0 {name=l73 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l75 sig_type=std_logic lab=vss}
T {holds the ring in one state when disabled} 230 340 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=Cwire0 m=1 value=1f}
C {lab_pin.sym} 400 370 0 0 {name=l78 sig_type=std_logic lab=node0}
C {lab_pin.sym} 400 430 0 0 {name=l79 sig_type=std_logic lab=vss}
T {wire load estimate} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mbufp0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 830 0 0 {name=l82 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} -20 800 0 0 {name=l83 sig_type=std_logic lab=node0}
C {lab_pin.sym} 20 770 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mbufn0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 970 0 0 {name=l87 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} -20 1000 0 0 {name=l88 sig_type=std_logic lab=node0}
C {lab_pin.sym} 20 1030 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l90 sig_type=std_logic lab=vss}
T {first stage loads the ring node, part of the straight tuning curve} 30 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Moutp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 830 0 0 {name=l93 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 280 800 0 0 {name=l94 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 320 770 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Moutn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 970 0 0 {name=l98 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 280 1000 0 0 {name=l99 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 320 1030 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mclkp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 830 0 0 {name=l103 sig_type=std_logic lab=ring_clk}
C {lab_pin.sym} 580 800 0 0 {name=l104 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 620 770 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mclkn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 970 0 0 {name=l108 sig_type=std_logic lab=ring_clk}
C {lab_pin.sym} 580 1000 0 0 {name=l109 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 620 1030 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l111 sig_type=std_logic lab=vss}
T {every buffer drives a clock stage for equal loading} 630 940 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=Cout0 m=1 value=2f}
C {lab_pin.sym} 800 970 0 0 {name=l114 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 800 1030 0 0 {name=l115 sig_type=std_logic lab=vss}
T {wire to the phase latch} 830 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Msp1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1020 30 0 0 {name=l118 sig_type=std_logic lab=pside1}
C {lab_pin.sym} 980 0 0 0 {name=l119 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1020 -30 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 230 0 0 {name=l123 sig_type=std_logic lab=node1}
C {lab_pin.sym} 980 200 0 0 {name=l124 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1020 170 0 0 {name=l125 sig_type=std_logic lab=pside1}
C {lab_pin.sym} 1020 200 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 370 0 0 {name=l128 sig_type=std_logic lab=node1}
C {lab_pin.sym} 980 400 0 0 {name=l129 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1020 430 0 0 {name=l130 sig_type=std_logic lab=nside1}
C {lab_pin.sym} 1020 400 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Msn1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 570 0 0 {name=l133 sig_type=std_logic lab=nside1}
C {lab_pin.sym} 980 600 0 0 {name=l134 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1020 630 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mreset1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 370 0 0 {name=l138 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1180 400 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 430 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l141 sig_type=std_logic lab=vss}
T {equal load} 1230 340 0 0 0.2 0.2 {}
C {capa.sym} 1400 400 0 0 {name=Cwire1 m=1 value=1f}
C {lab_pin.sym} 1400 370 0 0 {name=l144 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1400 430 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Mbufp1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1020 830 0 0 {name=l147 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 980 800 0 0 {name=l148 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1020 770 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mbufn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 970 0 0 {name=l152 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 980 1000 0 0 {name=l153 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1020 1030 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=Moutp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 830 0 0 {name=l157 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1280 800 0 0 {name=l158 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1320 770 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=Moutn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 970 0 0 {name=l162 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1280 1000 0 0 {name=l163 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1320 1030 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=Mclkp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 830 0 0 {name=l167 sig_type=std_logic lab=spare1}
C {lab_pin.sym} 1580 800 0 0 {name=l168 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1620 770 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mclkn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 970 0 0 {name=l172 sig_type=std_logic lab=spare1}
C {lab_pin.sym} 1580 1000 0 0 {name=l173 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1620 1030 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l175 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1000 0 0 {name=Cout1 m=1 value=2f}
C {lab_pin.sym} 1800 970 0 0 {name=l177 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1800 1030 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Msp2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 30 0 0 {name=l180 sig_type=std_logic lab=pside2}
C {lab_pin.sym} 1980 0 0 0 {name=l181 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 2020 -30 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 230 0 0 {name=l185 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1980 200 0 0 {name=l186 sig_type=std_logic lab=node1}
C {lab_pin.sym} 2020 170 0 0 {name=l187 sig_type=std_logic lab=pside2}
C {lab_pin.sym} 2020 200 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 370 0 0 {name=l190 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1980 400 0 0 {name=l191 sig_type=std_logic lab=node1}
C {lab_pin.sym} 2020 430 0 0 {name=l192 sig_type=std_logic lab=nside2}
C {lab_pin.sym} 2020 400 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Msn2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 570 0 0 {name=l195 sig_type=std_logic lab=nside2}
C {lab_pin.sym} 1980 600 0 0 {name=l196 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2020 630 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=Mreset2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 370 0 0 {name=l200 sig_type=std_logic lab=node2}
C {lab_pin.sym} 2180 400 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 430 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l203 sig_type=std_logic lab=vss}
T {equal load} 2230 340 0 0 0.2 0.2 {}
C {capa.sym} 2400 400 0 0 {name=Cwire2 m=1 value=1f}
C {lab_pin.sym} 2400 370 0 0 {name=l206 sig_type=std_logic lab=node2}
C {lab_pin.sym} 2400 430 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=Mbufp2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2020 830 0 0 {name=l209 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1980 800 0 0 {name=l210 sig_type=std_logic lab=node2}
C {lab_pin.sym} 2020 770 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Mbufn2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2020 970 0 0 {name=l214 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1980 1000 0 0 {name=l215 sig_type=std_logic lab=node2}
C {lab_pin.sym} 2020 1030 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=Moutp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 830 0 0 {name=l219 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 2280 800 0 0 {name=l220 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 2320 770 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 800 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=Moutn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 970 0 0 {name=l224 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 2280 1000 0 0 {name=l225 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 2320 1030 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1000 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=Mclkp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 830 0 0 {name=l229 sig_type=std_logic lab=spare2}
C {lab_pin.sym} 2580 800 0 0 {name=l230 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 2620 770 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=Mclkn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 970 0 0 {name=l234 sig_type=std_logic lab=spare2}
C {lab_pin.sym} 2580 1000 0 0 {name=l235 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 2620 1030 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1000 0 0 {name=l237 sig_type=std_logic lab=vss}
C {capa.sym} 2800 1000 0 0 {name=Cout2 m=1 value=2f}
C {lab_pin.sym} 2800 970 0 0 {name=l239 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 2800 1030 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Msp3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3020 30 0 0 {name=l242 sig_type=std_logic lab=pside3}
C {lab_pin.sym} 2980 0 0 0 {name=l243 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 3020 -30 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 230 0 0 {name=l247 sig_type=std_logic lab=node3}
C {lab_pin.sym} 2980 200 0 0 {name=l248 sig_type=std_logic lab=node2}
C {lab_pin.sym} 3020 170 0 0 {name=l249 sig_type=std_logic lab=pside3}
C {lab_pin.sym} 3020 200 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=Mn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 370 0 0 {name=l252 sig_type=std_logic lab=node3}
C {lab_pin.sym} 2980 400 0 0 {name=l253 sig_type=std_logic lab=node2}
C {lab_pin.sym} 3020 430 0 0 {name=l254 sig_type=std_logic lab=nside3}
C {lab_pin.sym} 3020 400 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Msn3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3020 570 0 0 {name=l257 sig_type=std_logic lab=nside3}
C {lab_pin.sym} 2980 600 0 0 {name=l258 sig_type=std_logic lab=iout}
C {lab_pin.sym} 3020 630 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=Mreset3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3220 370 0 0 {name=l262 sig_type=std_logic lab=node3}
C {lab_pin.sym} 3180 400 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 430 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l265 sig_type=std_logic lab=vss}
T {equal load} 3230 340 0 0 0.2 0.2 {}
C {capa.sym} 3400 400 0 0 {name=Cwire3 m=1 value=1f}
C {lab_pin.sym} 3400 370 0 0 {name=l268 sig_type=std_logic lab=node3}
C {lab_pin.sym} 3400 430 0 0 {name=l269 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=Mbufp3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3020 830 0 0 {name=l271 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 2980 800 0 0 {name=l272 sig_type=std_logic lab=node3}
C {lab_pin.sym} 3020 770 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=Mbufn3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3020 970 0 0 {name=l276 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 2980 1000 0 0 {name=l277 sig_type=std_logic lab=node3}
C {lab_pin.sym} 3020 1030 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1000 0 0 {name=l279 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 800 0 0 {name=Moutp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3320 830 0 0 {name=l281 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 3280 800 0 0 {name=l282 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 3320 770 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 800 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=Moutn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 970 0 0 {name=l286 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 3280 1000 0 0 {name=l287 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 3320 1030 0 0 {name=l288 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1000 0 0 {name=l289 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=Mclkp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 830 0 0 {name=l291 sig_type=std_logic lab=spare3}
C {lab_pin.sym} 3580 800 0 0 {name=l292 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 3620 770 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 800 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=Mclkn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3620 970 0 0 {name=l296 sig_type=std_logic lab=spare3}
C {lab_pin.sym} 3580 1000 0 0 {name=l297 sig_type=std_logic lab=buffer3}
C {lab_pin.sym} 3620 1030 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1000 0 0 {name=l299 sig_type=std_logic lab=vss}
C {capa.sym} 3800 1000 0 0 {name=Cout3 m=1 value=2f}
C {lab_pin.sym} 3800 970 0 0 {name=l301 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 3800 1030 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=Msp4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 4020 30 0 0 {name=l304 sig_type=std_logic lab=pside4}
C {lab_pin.sym} 3980 0 0 0 {name=l305 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 4020 -30 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=Mp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4020 230 0 0 {name=l309 sig_type=std_logic lab=node4}
C {lab_pin.sym} 3980 200 0 0 {name=l310 sig_type=std_logic lab=node3}
C {lab_pin.sym} 4020 170 0 0 {name=l311 sig_type=std_logic lab=pside4}
C {lab_pin.sym} 4020 200 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=Mn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4020 370 0 0 {name=l314 sig_type=std_logic lab=node4}
C {lab_pin.sym} 3980 400 0 0 {name=l315 sig_type=std_logic lab=node3}
C {lab_pin.sym} 4020 430 0 0 {name=l316 sig_type=std_logic lab=nside4}
C {lab_pin.sym} 4020 400 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=Msn4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4020 570 0 0 {name=l319 sig_type=std_logic lab=nside4}
C {lab_pin.sym} 3980 600 0 0 {name=l320 sig_type=std_logic lab=iout}
C {lab_pin.sym} 4020 630 0 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 600 0 0 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=Mreset4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4220 370 0 0 {name=l324 sig_type=std_logic lab=node4}
C {lab_pin.sym} 4180 400 0 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 430 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 400 0 0 {name=l327 sig_type=std_logic lab=vss}
T {equal load} 4230 340 0 0 0.2 0.2 {}
C {capa.sym} 4400 400 0 0 {name=Cwire4 m=1 value=1f}
C {lab_pin.sym} 4400 370 0 0 {name=l330 sig_type=std_logic lab=node4}
C {lab_pin.sym} 4400 430 0 0 {name=l331 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=Mbufp4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 4020 830 0 0 {name=l333 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 3980 800 0 0 {name=l334 sig_type=std_logic lab=node4}
C {lab_pin.sym} 4020 770 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 800 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=Mbufn4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4020 970 0 0 {name=l338 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 3980 1000 0 0 {name=l339 sig_type=std_logic lab=node4}
C {lab_pin.sym} 4020 1030 0 0 {name=l340 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1000 0 0 {name=l341 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 800 0 0 {name=Moutp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4320 830 0 0 {name=l343 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 4280 800 0 0 {name=l344 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 4320 770 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 800 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1000 0 0 {name=Moutn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4320 970 0 0 {name=l348 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 4280 1000 0 0 {name=l349 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 4320 1030 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 1000 0 0 {name=l351 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 800 0 0 {name=Mclkp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4620 830 0 0 {name=l353 sig_type=std_logic lab=spare4}
C {lab_pin.sym} 4580 800 0 0 {name=l354 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 4620 770 0 0 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 800 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1000 0 0 {name=Mclkn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4620 970 0 0 {name=l358 sig_type=std_logic lab=spare4}
C {lab_pin.sym} 4580 1000 0 0 {name=l359 sig_type=std_logic lab=buffer4}
C {lab_pin.sym} 4620 1030 0 0 {name=l360 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 1000 0 0 {name=l361 sig_type=std_logic lab=vss}
C {capa.sym} 4800 1000 0 0 {name=Cout4 m=1 value=2f}
C {lab_pin.sym} 4800 970 0 0 {name=l363 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 4800 1030 0 0 {name=l364 sig_type=std_logic lab=vss}
