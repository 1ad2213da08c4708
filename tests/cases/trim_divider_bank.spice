.subckt divider col vg vbias drst vdd vddpix vss
*.PININFO col:B vg:B vbias:B drst:I vdd:B vddpix:B vss:B
XC1[19] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[18] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[17] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[16] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[15] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[14] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[13] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[12] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[11] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[10] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[9] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[8] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[7] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[6] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[5] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[4] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[3] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[2] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[1] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC1[0] vg col cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[47] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[46] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[45] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[44] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[43] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[42] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[41] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[40] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[39] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[38] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[37] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[36] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[35] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[34] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[33] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[32] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[31] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[30] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[29] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[28] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[27] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[26] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[25] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[24] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[23] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[22] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[21] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[20] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[19] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[18] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[17] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[16] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[15] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[14] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[13] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[12] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[11] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[10] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[9] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[8] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[7] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[6] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[5] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[4] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[3] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[2] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[1] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
XC2[0] vg vss cap_cmim w=2.85e-6 l=2.85e-6 m=1
C3 vg vss 10f m=1
x1 drst gate gate_b vdd vddpix vss level_shifter
XM1 vbias gate vg vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt trim_bank col vg trim0 trim1 trim2 trim3 trim4 trim5 vdd vddpix vss
*.PININFO col:B vg:B trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I vdd:B vddpix:B vss:B
XC1 vg plate0 cap_cmim w=1.16e-6 l=1.16e-6 m=1
x1 trim0 to_col0 to_vss0 vdd vddpix vss level_shifter
XM1 col to_col0 plate0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 plate0 to_vss0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2[1] vg plate1 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC2[0] vg plate1 cap_cmim w=1.16e-6 l=1.16e-6 m=1
x2 trim1 to_col1 to_vss1 vdd vddpix vss level_shifter
XM3 col to_col1 plate1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 plate1 to_vss1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3[3] vg plate2 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC3[2] vg plate2 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC3[1] vg plate2 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC3[0] vg plate2 cap_cmim w=1.16e-6 l=1.16e-6 m=1
x3 trim2 to_col2 to_vss2 vdd vddpix vss level_shifter
XM5 col to_col2 plate2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 plate2 to_vss2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4[7] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[6] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[5] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[4] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[3] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[2] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[1] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC4[0] vg plate3 cap_cmim w=1.16e-6 l=1.16e-6 m=1
x4 trim3 to_col3 to_vss3 vdd vddpix vss level_shifter
XM7 col to_col3 plate3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 plate3 to_vss3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5[15] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[14] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[13] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[12] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[11] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[10] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[9] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[8] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[7] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[6] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[5] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[4] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[3] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[2] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[1] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC5[0] vg plate4 cap_cmim w=1.16e-6 l=1.16e-6 m=1
x5 trim4 to_col4 to_vss4 vdd vddpix vss level_shifter
XM9 col to_col4 plate4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 plate4 to_vss4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6[31] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[30] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[29] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[28] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[27] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[26] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[25] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[24] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[23] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[22] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[21] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[20] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[19] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[18] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[17] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[16] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[15] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[14] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[13] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[12] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[11] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[10] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[9] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[8] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[7] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[6] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[5] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[4] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[3] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[2] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[1] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
XC6[0] vg plate5 cap_cmim w=1.16e-6 l=1.16e-6 m=1
x6 trim5 to_col5 to_vss5 vdd vddpix vss level_shifter
XM11 col to_col5 plate5 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 plate5 to_vss5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
