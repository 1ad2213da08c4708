v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=vg}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=vbp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=en}
C {opin.sym} -400 -80 0 0 {name=p3 lab=drive}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=feedback}
C {opin.sym} -400 0 0 0 {name=p5 lab=iout}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mb l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -170 0 0 {name=l9 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {0.5 uA loop bias, long L for low gm per current and little noise} 30 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Men l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -170 0 0 {name=l15 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 -200 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {pulls the loop to vdd when disabled} 330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l21 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l23 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {weak inversion at 0.5 uA, 0.24 V gate-source} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mf l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=33.36u pd=33.36u}
C {lab_pin.sym} 320 130 0 0 {name=l27 sig_type=std_logic lab=source}
C {lab_pin.sym} 280 100 0 0 {name=l28 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 320 70 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {feedback device, up to 10 uA, large area against flicker noise} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mo l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 620 130 0 0 {name=l33 sig_type=std_logic lab=iout}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 620 70 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {twice the feedback current, for less mirror noise against the signal} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rs w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l39 sig_type=std_logic lab=source}
C {lab_pin.sym} 0 330 0 0 {name=l40 sig_type=std_logic lab=vss}
T {31 kOhm at tt; with the ring's hertz per ampere it puts tt near code 5, so ss_cold still trims inside the bank} 30 240 0 0 0.2 0.2 {}
