.subckt row_driver psel prst sel rst vdd vddpix vss
x1 psel sel_shifted sel_shifted_b vdd vddpix vss level_shifter
x2 prst rst_shifted rst_shifted_b vdd vddpix vss level_shifter

* output inverters, 2 um over 1 um for 1 ns edges into 100 fF of row line
xm1 sel sel_shifted_b vddpix vddpix sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 sel sel_shifted_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 rst rst_shifted_b vddpix vddpix sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 rst rst_shifted_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
