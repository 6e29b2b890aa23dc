v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path anp_tx.sym]]/../spice/anp_tx.spice])"
}
V {}
S {}
E {}
P 4 5 -160 -240 160 -240 160 240 -160 240 -160 -240 {}
L 4 -180 -160 -160 -160 {}
L 4 -180 -120 -160 -120 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 0 -160 0 {}
L 4 -180 40 -160 40 {}
L 4 -180 120 -160 120 {}
L 4 160 -160 180 -160 {}
L 4 160 -120 180 -120 {}
L 4 160 -40 180 -40 {}
L 4 160 0 180 0 {}
L 4 160 40 180 40 {}
L 4 160 80 180 80 {}
L 4 160 120 180 120 {}
L 4 160 160 180 160 {}
L 4 -80 -260 -80 -240 {}
L 4 -40 -260 -40 -240 {}
L 4 40 -260 40 -240 {}
L 4 80 -260 80 -240 {}
L 4 0 240 0 260 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=vdd dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
B 5 -42.5 -262.5 -37.5 -257.5 {name=vddd dir=inout}
B 5 -182.5 -162.5 -177.5 -157.5 {name=clk dir=in}
B 5 -182.5 -122.5 -177.5 -117.5 {name=data dir=in}
B 5 -182.5 -82.5 -177.5 -77.5 {name=rst_n dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=tx_en dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=pw1 dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=pw0 dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=vtune dir=in}
B 5 37.5 -262.5 42.5 -257.5 {name=ind_p dir=inout}
B 5 77.5 -262.5 82.5 -257.5 {name=ind_n dir=inout}
B 5 177.5 -162.5 182.5 -157.5 {name=rf_p dir=inout}
B 5 177.5 -122.5 182.5 -117.5 {name=rf_n dir=inout}
B 5 177.5 -42.5 182.5 -37.5 {name=ready dir=out}
B 5 177.5 -2.5 182.5 2.5 {name=code4 dir=out}
B 5 177.5 37.5 182.5 42.5 {name=code3 dir=out}
B 5 177.5 77.5 182.5 82.5 {name=code2 dir=out}
B 5 177.5 117.5 182.5 122.5 {name=code1 dir=out}
B 5 177.5 157.5 182.5 162.5 {name=code0 dir=out}
T {clk} -155 -167 0 0 0.15 0.15 {}
T {data} -155 -127 0 0 0.15 0.15 {}
T {rst_n} -155 -87 0 0 0.15 0.15 {}
T {tx_en} -155 -47 0 0 0.15 0.15 {}
T {pw1} -155 -7 0 0 0.15 0.15 {}
T {pw0} -155 33 0 0 0.15 0.15 {}
T {vtune} -155 113 0 0 0.15 0.15 {}
T {rf_p} 155 -167 0 1 0.15 0.15 {}
T {rf_n} 155 -127 0 1 0.15 0.15 {}
T {ready} 155 -47 0 1 0.15 0.15 {}
T {code4} 155 -7 0 1 0.15 0.15 {}
T {code3} 155 33 0 1 0.15 0.15 {}
T {code2} 155 73 0 1 0.15 0.15 {}
T {code1} 155 113 0 1 0.15 0.15 {}
T {code0} 155 153 0 1 0.15 0.15 {}
T {vdd} -73 -235 1 0 0.15 0.15 {}
T {vddd} -33 -235 1 0 0.15 0.15 {}
T {ind_p} 47 -235 1 0 0.15 0.15 {}
T {ind_n} 87 -235 1 0 0.15 0.15 {}
T {vss} -7 235 3 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -20 10 0 0 0.2 0.2 {}
