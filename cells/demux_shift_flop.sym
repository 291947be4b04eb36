v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 -40 60 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 10 -30 20 {}
L 4 -30 20 -40 30 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=d dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=en dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=en_b dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=clk dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=clk_b dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -35 -48 0 0 0.2 0.2 {}
T {en} -35 -28 0 0 0.2 0.2 {}
T {en_b} -35 -8 0 0 0.2 0.2 {}
T {clk} -25 12 0 0 0.2 0.2 {}
T {clk_b} -35 32 0 0 0.2 0.2 {}
T {q} 22 -48 0 0 0.2 0.2 {}
T {@name} -40 -80 0 1 0.2 0.2 {}
T {@symname} -35 65 0 0 0.15 0.15 {}
