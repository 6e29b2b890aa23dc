.subckt anp_trimdac vdd vss
.ends
