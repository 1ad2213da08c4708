v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=iref_vco}
C {opin.sym} -400 -160 0 0 {name=p1 lab=vbias}
C {opin.sym} -400 -120 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mref l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=iref_vco}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=iref_vco}
C {lab_pin.sym} 20 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l9 sig_type=std_logic lab=vss}
T {0.5 uA reference, long L for matching at unequal drain voltages} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mcopy l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 170 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 200 0 0 {name=l13 sig_type=std_logic lab=iref_vco}
C {lab_pin.sym} 320 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {0.5 uA into the pmos reference} 330 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mbp l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -70 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -100 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -130 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {same unit as the loop bias in the vco} 330 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mreplica l=8u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=85.76u pd=85.76u}
C {lab_pin.sym} 620 -70 0 0 {name=l24 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 580 -100 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {32 units, 16 uA, four times the stage's reset-level current, for a low output impedance} 630 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=1u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=149.76u pd=149.76u}
C {lab_pin.sym} 620 170 0 0 {name=l30 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 580 200 0 0 {name=l31 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 620 230 0 0 {name=l32 sig_type=std_logic lab=source}
C {lab_pin.sym} 620 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {32 input units at the input device's current density} 630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=Rs1 w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l36 sig_type=std_logic lab=source}
C {lab_pin.sym} 600 530 0 0 {name=l37 sig_type=std_logic lab=vss}
T {four stage resistors in parallel} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=Rs2 w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l40 sig_type=std_logic lab=source}
C {lab_pin.sym} 900 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=Rs3 w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l42 sig_type=std_logic lab=source}
C {lab_pin.sym} 1200 530 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rs4 w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l44 sig_type=std_logic lab=source}
C {lab_pin.sym} 1500 530 0 0 {name=l45 sig_type=std_logic lab=vss}
