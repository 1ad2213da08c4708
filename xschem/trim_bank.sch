v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=col}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vg}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=trim0}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=trim1}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=trim2}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=trim4}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=trim5}
C {iopin.sym} -200 -140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p10 lab=vddpix}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l12 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 30 0 1 {name=l13 sig_type=std_logic lab=plate0}
T {C_u 2.2 fF, 0.88% of C_in at cap bcs, near the MIM minimum area} 100 -10 0 0 0.2 0.2 {}
C {level_shifter.sym} 0 -300 0 0 {name=x1}
C {lab_pin.sym} -80 -320 0 0 {name=l14 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 80 -340 0 1 {name=l15 sig_type=std_logic lab=to_col0}
C {lab_pin.sym} 80 -320 0 1 {name=l16 sig_type=std_logic lab=to_vss0}
C {lab_pin.sym} 80 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -280 0 1 {name=l18 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 80 -260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -130 0 1 {name=l20 sig_type=std_logic lab=col}
C {lab_pin.sym} 280 -100 0 0 {name=l21 sig_type=std_logic lab=to_col0}
C {lab_pin.sym} 320 -70 0 1 {name=l22 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 320 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {all twelve switches under 8.5 kOhm at 1.6 V, 0.6 ns with bit 5} 420 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 170 0 1 {name=l24 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=to_vss0}
C {lab_pin.sym} 320 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2[1:0] model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l28 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1000 30 0 1 {name=l29 sig_type=std_logic lab=plate1}
C {level_shifter.sym} 1000 -300 0 0 {name=x2}
C {lab_pin.sym} 920 -320 0 0 {name=l30 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1080 -340 0 1 {name=l31 sig_type=std_logic lab=to_col1}
C {lab_pin.sym} 1080 -320 0 1 {name=l32 sig_type=std_logic lab=to_vss1}
C {lab_pin.sym} 1080 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -280 0 1 {name=l34 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 1080 -260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -130 0 1 {name=l36 sig_type=std_logic lab=col}
C {lab_pin.sym} 1280 -100 0 0 {name=l37 sig_type=std_logic lab=to_col1}
C {lab_pin.sym} 1320 -70 0 1 {name=l38 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1320 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 170 0 1 {name=l40 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1280 200 0 0 {name=l41 sig_type=std_logic lab=to_vss1}
C {lab_pin.sym} 1320 230 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C3[3:0] model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l44 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2000 30 0 1 {name=l45 sig_type=std_logic lab=plate2}
C {level_shifter.sym} 2000 -300 0 0 {name=x3}
C {lab_pin.sym} 1920 -320 0 0 {name=l46 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2080 -340 0 1 {name=l47 sig_type=std_logic lab=to_col2}
C {lab_pin.sym} 2080 -320 0 1 {name=l48 sig_type=std_logic lab=to_vss2}
C {lab_pin.sym} 2080 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -280 0 1 {name=l50 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 2080 -260 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -100 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -130 0 1 {name=l52 sig_type=std_logic lab=col}
C {lab_pin.sym} 2280 -100 0 0 {name=l53 sig_type=std_logic lab=to_col2}
C {lab_pin.sym} 2320 -70 0 1 {name=l54 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2320 -100 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 170 0 1 {name=l56 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2280 200 0 0 {name=l57 sig_type=std_logic lab=to_vss2}
C {lab_pin.sym} 2320 230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C4[7:0] model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l60 sig_type=std_logic lab=vg}
C {lab_pin.sym} 3000 30 0 1 {name=l61 sig_type=std_logic lab=plate3}
C {level_shifter.sym} 3000 -300 0 0 {name=x4}
C {lab_pin.sym} 2920 -320 0 0 {name=l62 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3080 -340 0 1 {name=l63 sig_type=std_logic lab=to_col3}
C {lab_pin.sym} 3080 -320 0 1 {name=l64 sig_type=std_logic lab=to_vss3}
C {lab_pin.sym} 3080 -300 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -280 0 1 {name=l66 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 3080 -260 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -100 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 -130 0 1 {name=l68 sig_type=std_logic lab=col}
C {lab_pin.sym} 3280 -100 0 0 {name=l69 sig_type=std_logic lab=to_col3}
C {lab_pin.sym} 3320 -70 0 1 {name=l70 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 3320 -100 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 170 0 1 {name=l72 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 3280 200 0 0 {name=l73 sig_type=std_logic lab=to_vss3}
C {lab_pin.sym} 3320 230 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=C5[15:0] model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 1 {name=l76 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4000 30 0 1 {name=l77 sig_type=std_logic lab=plate4}
C {level_shifter.sym} 4000 -300 0 0 {name=x5}
C {lab_pin.sym} 3920 -320 0 0 {name=l78 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4080 -340 0 1 {name=l79 sig_type=std_logic lab=to_col4}
C {lab_pin.sym} 4080 -320 0 1 {name=l80 sig_type=std_logic lab=to_vss4}
C {lab_pin.sym} 4080 -300 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 -280 0 1 {name=l82 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 4080 -260 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -100 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4320 -130 0 1 {name=l84 sig_type=std_logic lab=col}
C {lab_pin.sym} 4280 -100 0 0 {name=l85 sig_type=std_logic lab=to_col4}
C {lab_pin.sym} 4320 -70 0 1 {name=l86 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 4320 -100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 200 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4320 170 0 1 {name=l88 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 4280 200 0 0 {name=l89 sig_type=std_logic lab=to_vss4}
C {lab_pin.sym} 4320 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 200 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=C6[31:0] model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l92 sig_type=std_logic lab=vg}
C {lab_pin.sym} 5000 30 0 1 {name=l93 sig_type=std_logic lab=plate5}
C {level_shifter.sym} 5000 -300 0 0 {name=x6}
C {lab_pin.sym} 4920 -320 0 0 {name=l94 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 5080 -340 0 1 {name=l95 sig_type=std_logic lab=to_col5}
C {lab_pin.sym} 5080 -320 0 1 {name=l96 sig_type=std_logic lab=to_vss5}
C {lab_pin.sym} 5080 -300 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5080 -280 0 1 {name=l98 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 5080 -260 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -100 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5320 -130 0 1 {name=l100 sig_type=std_logic lab=col}
C {lab_pin.sym} 5280 -100 0 0 {name=l101 sig_type=std_logic lab=to_col5}
C {lab_pin.sym} 5320 -70 0 1 {name=l102 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 5320 -100 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 200 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5320 170 0 1 {name=l104 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 5280 200 0 0 {name=l105 sig_type=std_logic lab=to_vss5}
C {lab_pin.sym} 5320 230 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5320 200 0 1 {name=l107 sig_type=std_logic lab=vss}
