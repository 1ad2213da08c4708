v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=pd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=col}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=rst}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=sel}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vrst}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vddpix}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {small reset device keeps the diode capacitance low; hard reset, its drain a threshold below the gate's high level} 120 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 -130 0 1 {name=l11 sig_type=std_logic lab=vddpix}
C {lab_pin.sym} 380 -100 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -70 0 1 {name=l13 sig_type=std_logic lab=follower}
C {lab_pin.sym} 420 -100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {weak inversion at 8 uA, column settles in 280 ns} 520 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 70 0 1 {name=l15 sig_type=std_logic lab=follower}
C {lab_pin.sym} 380 100 0 0 {name=l16 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 130 0 1 {name=l17 sig_type=std_logic lab=col}
C {lab_pin.sym} 420 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {11 mV drop at 8 uA} 520 70 0 0 0.2 0.2 {}
