.subckt photodiode pd vss cpd=10f iph=0 t_on=0 t_off=1u t_edge=1n
* 10 fF stands for a small 3T diode; iph discharges pd only from t_on to t_off
c1 pd vss {cpd}
i1 pd vss pwl(0 0 {t_on} 0 {t_on + t_edge} {iph} {t_off} {iph} {t_off + t_edge} 0)
.ends
