v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM slicer with trim DAC} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=l1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=l2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=l3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=l4 lab=trim6}
C {ipin.sym} -400 160 0 0 {name=l5 lab=trim5}
C {ipin.sym} -400 200 0 0 {name=l6 lab=trim4}
C {ipin.sym} -400 240 0 0 {name=l7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=l8 lab=trim2}
C {ipin.sym} -400 320 0 0 {name=l9 lab=trim1}
C {ipin.sym} -400 360 0 0 {name=l10 lab=trim0}
C {ipin.sym} -400 400 0 0 {name=l11 lab=nbias}
C {opin.sym} -400 440 0 0 {name=l12 lab=q}
C {iopin.sym} -600 480 0 0 {name=lvnw lab=vnw}
C {iopin.sym} -400 480 0 0 {name=l13 lab=vddd}
C {iopin.sym} -400 520 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.3u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=tn}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=vss}
T {8/0.3 NMOS pair, 0.3 um has lower Vt than 0.13 um, 3.6 mV pair sigma} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=0.3u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=tn}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vss}
T {NMOS pair} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MTN
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=vss}
T {10/0.13 tail switch, fast top of the range} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=yb}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=inp}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vnw}
T {8/0.13 PMOS pair, 3.1 mV pair sigma, carries the bottom of the range} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=ya}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=vnw}
T {PMOS pair} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MTP
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l35 lab=tp}
C {lab_pin.sym} 1980 0 0 0 {name=l36 lab=clkb}
C {lab_pin.sym} 2020 -30 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 2020 0 0 0 {name=l38 lab=vnw}
T {16/0.13 PMOS tail, y rises within 100 ps of the clock} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MY1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l39 lab=ya}
C {lab_pin.sym} -20 300 0 0 {name=l40 lab=clkb}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=vss}
T {1/0.13 clears y in the reset phase} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MY2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=yb}
C {lab_pin.sym} 380 300 0 0 {name=l44 lab=clkb}
C {lab_pin.sym} 420 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l46 lab=vss}
T {1/0.13 clears y in the reset phase} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MQ1
l=0.52u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=ya}
C {lab_pin.sym} 780 300 0 0 {name=l48 lab=clkb}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 820 300 0 0 {name=l50 lab=vnw}
T {1/0.52 y ramp, small so the pair current dominates y, long for matching} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MQ2
l=0.52u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=yb}
C {lab_pin.sym} 1180 300 0 0 {name=l52 lab=clkb}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 1220 300 0 0 {name=l54 lab=vnw}
T {matched to MQ1} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MX1
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=xn}
C {lab_pin.sym} 1580 300 0 0 {name=l56 lab=ya}
C {lab_pin.sym} 1620 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l58 lab=vss}
T {8/0.26, discharges xn/xp once y passes Vt, sized for matching} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MX2
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l59 lab=xp}
C {lab_pin.sym} 1980 300 0 0 {name=l60 lab=yb}
C {lab_pin.sym} 2020 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l62 lab=vss}
T {matched to MX1} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=ML1
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
T {4/0.2 latch NMOS, 0.2 um for lower Vt than 0.13 um} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=ML2
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 380 600 0 0 {name=l68 lab=outn}
C {lab_pin.sym} 420 630 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 420 600 0 0 {name=l70 lab=vss}
T {latch NMOS} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=ML3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 780 600 0 0 {name=l72 lab=outp}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=vnw}
T {3/0.13 latch PMOS, restores the losing side} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=ML4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 1180 600 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=vddd}
C {lab_pin.sym} 1220 600 0 0 {name=l78 lab=vnw}
T {latch PMOS} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MR1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1580 600 0 0 {name=l80 lab=clk}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=vddd}
C {lab_pin.sym} 1620 600 0 0 {name=l82 lab=vnw}
T {2/0.13 output reset within the 500 ps low phase} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MR2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 630 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1980 600 0 0 {name=l84 lab=clk}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=vddd}
C {lab_pin.sym} 2020 600 0 0 {name=l86 lab=vnw}
T {2/0.13 output reset within the 500 ps low phase} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MR3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 0 {name=l87 lab=xn}
C {lab_pin.sym} -20 900 0 0 {name=l88 lab=clk}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=vddd}
C {lab_pin.sym} 20 900 0 0 {name=l90 lab=vnw}
T {3/0.13 resets xn from 0 V within 500 ps} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MR4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 930 0 0 {name=l91 lab=xp}
C {lab_pin.sym} 380 900 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 420 870 0 0 {name=l93 lab=vddd}
C {lab_pin.sym} 420 900 0 0 {name=l94 lab=vnw}
T {integrating node reset} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MQ3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 930 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 780 900 0 0 {name=l96 lab=clk}
C {lab_pin.sym} 820 870 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 820 900 0 0 {name=l98 lab=vnw}
T {1/0.13 equalizer, clears the last decision} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MQ4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 930 0 0 {name=l99 lab=xp}
C {lab_pin.sym} 1180 900 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 1220 870 0 0 {name=l101 lab=xn}
C {lab_pin.sym} 1220 900 0 0 {name=l102 lab=vnw}
T {equalizer} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MCK1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 1580 900 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 1620 930 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l106 lab=vss}
T {3/6 inverter drives the 16 um PMOS tail fast} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MCK2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 930 0 0 {name=l107 lab=clkb}
C {lab_pin.sym} 1980 900 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 2020 870 0 0 {name=l109 lab=vddd}
C {lab_pin.sym} 2020 900 0 0 {name=l110 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MO1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=setp}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=outn}
C {lab_pin.sym} 20 1230 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l114 lab=vss}
T {0.3/1.5 inverter, switches high so q follows outn early} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MO2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 0 {name=l115 lab=setp}
C {lab_pin.sym} 380 1200 0 0 {name=l116 lab=outn}
C {lab_pin.sym} 420 1170 0 0 {name=l117 lab=vddd}
C {lab_pin.sym} 420 1200 0 0 {name=l118 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MO3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 0 {name=l119 lab=rstp}
C {lab_pin.sym} 780 1200 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 820 1230 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l122 lab=vss}
T {0.3/1.5 inverter, same load on outp} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MO4
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 0 {name=l123 lab=rstp}
C {lab_pin.sym} 1180 1200 0 0 {name=l124 lab=outp}
C {lab_pin.sym} 1220 1170 0 0 {name=l125 lab=vddd}
C {lab_pin.sym} 1220 1200 0 0 {name=l126 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MO5
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 0 {name=l127 lab=setn}
C {lab_pin.sym} 1580 1200 0 0 {name=l128 lab=setp}
C {lab_pin.sym} 1620 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l130 lab=vss}
T {1.5/1 inverter makes the active-low set} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MO6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1230 0 0 {name=l131 lab=setn}
C {lab_pin.sym} 1980 1200 0 0 {name=l132 lab=setp}
C {lab_pin.sym} 2020 1170 0 0 {name=l133 lab=vddd}
C {lab_pin.sym} 2020 1200 0 0 {name=l134 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MO7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 0 {name=l135 lab=rstn}
C {lab_pin.sym} -20 1500 0 0 {name=l136 lab=rstp}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l138 lab=vss}
T {1.5/1 inverter makes the active-low reset} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MO8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1530 0 0 {name=l139 lab=rstn}
C {lab_pin.sym} 380 1500 0 0 {name=l140 lab=rstp}
C {lab_pin.sym} 420 1470 0 0 {name=l141 lab=vddd}
C {lab_pin.sym} 420 1500 0 0 {name=l142 lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MS1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1530 0 0 {name=l143 lab=q}
C {lab_pin.sym} 780 1500 0 0 {name=l144 lab=setn}
C {lab_pin.sym} 820 1470 0 0 {name=l145 lab=vddd}
C {lab_pin.sym} 820 1500 0 0 {name=l146 lab=vnw}
T {3/0.13 NAND latch, sets q in one gate delay} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1530 0 0 {name=l147 lab=q}
C {lab_pin.sym} 1180 1500 0 0 {name=l148 lab=qb}
C {lab_pin.sym} 1220 1470 0 0 {name=l149 lab=vddd}
C {lab_pin.sym} 1220 1500 0 0 {name=l150 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1470 0 0 {name=l151 lab=q}
C {lab_pin.sym} 1580 1500 0 0 {name=l152 lab=setn}
C {lab_pin.sym} 1620 1530 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 1620 1500 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MS4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1470 0 0 {name=l155 lab=s1}
C {lab_pin.sym} 1980 1500 0 0 {name=l156 lab=qb}
C {lab_pin.sym} 2020 1530 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MS5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 0 {name=l159 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l160 lab=rstn}
C {lab_pin.sym} 20 1770 0 0 {name=l161 lab=vddd}
C {lab_pin.sym} 20 1800 0 0 {name=l162 lab=vnw}
T {mirror of the q gate} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MS6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1830 0 0 {name=l163 lab=qb}
C {lab_pin.sym} 380 1800 0 0 {name=l164 lab=q}
C {lab_pin.sym} 420 1770 0 0 {name=l165 lab=vddd}
C {lab_pin.sym} 420 1800 0 0 {name=l166 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MS7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1770 0 0 {name=l167 lab=qb}
C {lab_pin.sym} 780 1800 0 0 {name=l168 lab=rstn}
C {lab_pin.sym} 820 1830 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 820 1800 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MS8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l171 lab=s2}
C {lab_pin.sym} 1180 1800 0 0 {name=l172 lab=q}
C {lab_pin.sym} 1220 1830 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MEN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1770 0 0 {name=l175 lab=dacs}
C {lab_pin.sym} 1580 1800 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 1620 1830 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l178 lab=vss}
T {4/0.13 DAC enable, shared source of all sinks} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MD0N
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1770 0 0 {name=l179 lab=xp}
C {lab_pin.sym} 1980 1800 0 0 {name=l180 lab=g0n}
C {lab_pin.sym} 2020 1830 0 0 {name=l181 lab=dacs}
C {lab_pin.sym} 2020 1800 0 0 {name=l182 lab=vss}
T {0.15/0.4 unit sink, a quarter of iref, 1 LSB} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MD0P
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2070 0 0 {name=l183 lab=xn}
C {lab_pin.sym} -20 2100 0 0 {name=l184 lab=g0p}
C {lab_pin.sym} 20 2130 0 0 {name=l185 lab=dacs}
C {lab_pin.sym} 20 2100 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MG0A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2070 0 0 {name=l187 lab=g0n}
C {lab_pin.sym} 380 2100 0 0 {name=l188 lab=trim0}
C {lab_pin.sym} 420 2130 0 0 {name=l189 lab=nbias}
C {lab_pin.sym} 420 2100 0 0 {name=l190 lab=vss}
T {minimum gate select, one per unit} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MG0B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2070 0 0 {name=l191 lab=g0n}
C {lab_pin.sym} 780 2100 0 0 {name=l192 lab=trimb0}
C {lab_pin.sym} 820 2130 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MG0C
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2070 0 0 {name=l195 lab=g0p}
C {lab_pin.sym} 1180 2100 0 0 {name=l196 lab=trimb0}
C {lab_pin.sym} 1220 2130 0 0 {name=l197 lab=nbias}
C {lab_pin.sym} 1220 2100 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MG0D
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2070 0 0 {name=l199 lab=g0p}
C {lab_pin.sym} 1580 2100 0 0 {name=l200 lab=trim0}
C {lab_pin.sym} 1620 2130 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MI0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2070 0 0 {name=l203 lab=trimb0}
C {lab_pin.sym} 1980 2100 0 0 {name=l204 lab=trim0}
C {lab_pin.sym} 2020 2130 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l206 lab=vss}
T {minimum bit inverter} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MI0P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2430 0 0 {name=l207 lab=trimb0}
C {lab_pin.sym} -20 2400 0 0 {name=l208 lab=trim0}
C {lab_pin.sym} 20 2370 0 0 {name=l209 lab=vddd}
C {lab_pin.sym} 20 2400 0 0 {name=l210 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MD1N
l=0.4u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2370 0 0 {name=l211 lab=xp}
C {lab_pin.sym} 380 2400 0 0 {name=l212 lab=g1n}
C {lab_pin.sym} 420 2430 0 0 {name=l213 lab=dacs}
C {lab_pin.sym} 420 2400 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MD1P
l=0.4u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2370 0 0 {name=l215 lab=xn}
C {lab_pin.sym} 780 2400 0 0 {name=l216 lab=g1p}
C {lab_pin.sym} 820 2430 0 0 {name=l217 lab=dacs}
C {lab_pin.sym} 820 2400 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MG1A
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2370 0 0 {name=l219 lab=g1n}
C {lab_pin.sym} 1180 2400 0 0 {name=l220 lab=trim1}
C {lab_pin.sym} 1220 2430 0 0 {name=l221 lab=nbias}
C {lab_pin.sym} 1220 2400 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MG1B
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2370 0 0 {name=l223 lab=g1n}
C {lab_pin.sym} 1580 2400 0 0 {name=l224 lab=trimb1}
C {lab_pin.sym} 1620 2430 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MG1C
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2370 0 0 {name=l227 lab=g1p}
C {lab_pin.sym} 1980 2400 0 0 {name=l228 lab=trimb1}
C {lab_pin.sym} 2020 2430 0 0 {name=l229 lab=nbias}
C {lab_pin.sym} 2020 2400 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MG1D
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2670 0 0 {name=l231 lab=g1p}
C {lab_pin.sym} -20 2700 0 0 {name=l232 lab=trim1}
C {lab_pin.sym} 20 2730 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2670 0 0 {name=l235 lab=trimb1}
C {lab_pin.sym} 380 2700 0 0 {name=l236 lab=trim1}
C {lab_pin.sym} 420 2730 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MI1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2730 0 0 {name=l239 lab=trimb1}
C {lab_pin.sym} 780 2700 0 0 {name=l240 lab=trim1}
C {lab_pin.sym} 820 2670 0 0 {name=l241 lab=vddd}
C {lab_pin.sym} 820 2700 0 0 {name=l242 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MD2N
l=0.4u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2670 0 0 {name=l243 lab=xp}
C {lab_pin.sym} 1180 2700 0 0 {name=l244 lab=g2n}
C {lab_pin.sym} 1220 2730 0 0 {name=l245 lab=dacs}
C {lab_pin.sym} 1220 2700 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MD2P
l=0.4u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2670 0 0 {name=l247 lab=xn}
C {lab_pin.sym} 1580 2700 0 0 {name=l248 lab=g2p}
C {lab_pin.sym} 1620 2730 0 0 {name=l249 lab=dacs}
C {lab_pin.sym} 1620 2700 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MG2A
l=0.13u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2670 0 0 {name=l251 lab=g2n}
C {lab_pin.sym} 1980 2700 0 0 {name=l252 lab=trim2}
C {lab_pin.sym} 2020 2730 0 0 {name=l253 lab=nbias}
C {lab_pin.sym} 2020 2700 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MG2B
l=0.13u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2970 0 0 {name=l255 lab=g2n}
C {lab_pin.sym} -20 3000 0 0 {name=l256 lab=trimb2}
C {lab_pin.sym} 20 3030 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MG2C
l=0.13u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2970 0 0 {name=l259 lab=g2p}
C {lab_pin.sym} 380 3000 0 0 {name=l260 lab=trimb2}
C {lab_pin.sym} 420 3030 0 0 {name=l261 lab=nbias}
C {lab_pin.sym} 420 3000 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MG2D
l=0.13u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2970 0 0 {name=l263 lab=g2p}
C {lab_pin.sym} 780 3000 0 0 {name=l264 lab=trim2}
C {lab_pin.sym} 820 3030 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 820 3000 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MI2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2970 0 0 {name=l267 lab=trimb2}
C {lab_pin.sym} 1180 3000 0 0 {name=l268 lab=trim2}
C {lab_pin.sym} 1220 3030 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1220 3000 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=MI2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 3030 0 0 {name=l271 lab=trimb2}
C {lab_pin.sym} 1580 3000 0 0 {name=l272 lab=trim2}
C {lab_pin.sym} 1620 2970 0 0 {name=l273 lab=vddd}
C {lab_pin.sym} 1620 3000 0 0 {name=l274 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MD3N
l=0.4u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2970 0 0 {name=l275 lab=xp}
C {lab_pin.sym} 1980 3000 0 0 {name=l276 lab=g3n}
C {lab_pin.sym} 2020 3030 0 0 {name=l277 lab=dacs}
C {lab_pin.sym} 2020 3000 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MD3P
l=0.4u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3270 0 0 {name=l279 lab=xn}
C {lab_pin.sym} -20 3300 0 0 {name=l280 lab=g3p}
C {lab_pin.sym} 20 3330 0 0 {name=l281 lab=dacs}
C {lab_pin.sym} 20 3300 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MG3A
l=0.13u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 3270 0 0 {name=l283 lab=g3n}
C {lab_pin.sym} 380 3300 0 0 {name=l284 lab=trim3}
C {lab_pin.sym} 420 3330 0 0 {name=l285 lab=nbias}
C {lab_pin.sym} 420 3300 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MG3B
l=0.13u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 3270 0 0 {name=l287 lab=g3n}
C {lab_pin.sym} 780 3300 0 0 {name=l288 lab=trimb3}
C {lab_pin.sym} 820 3330 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 820 3300 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=MG3C
l=0.13u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 3270 0 0 {name=l291 lab=g3p}
C {lab_pin.sym} 1180 3300 0 0 {name=l292 lab=trimb3}
C {lab_pin.sym} 1220 3330 0 0 {name=l293 lab=nbias}
C {lab_pin.sym} 1220 3300 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=MG3D
l=0.13u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 3270 0 0 {name=l295 lab=g3p}
C {lab_pin.sym} 1580 3300 0 0 {name=l296 lab=trim3}
C {lab_pin.sym} 1620 3330 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1620 3300 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 3270 0 0 {name=l299 lab=trimb3}
C {lab_pin.sym} 1980 3300 0 0 {name=l300 lab=trim3}
C {lab_pin.sym} 2020 3330 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2020 3300 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MI3P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3630 0 0 {name=l303 lab=trimb3}
C {lab_pin.sym} -20 3600 0 0 {name=l304 lab=trim3}
C {lab_pin.sym} 20 3570 0 0 {name=l305 lab=vddd}
C {lab_pin.sym} 20 3600 0 0 {name=l306 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MD4N
l=0.4u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 3570 0 0 {name=l307 lab=xp}
C {lab_pin.sym} 380 3600 0 0 {name=l308 lab=g4n}
C {lab_pin.sym} 420 3630 0 0 {name=l309 lab=dacs}
C {lab_pin.sym} 420 3600 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MD4P
l=0.4u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 3570 0 0 {name=l311 lab=xn}
C {lab_pin.sym} 780 3600 0 0 {name=l312 lab=g4p}
C {lab_pin.sym} 820 3630 0 0 {name=l313 lab=dacs}
C {lab_pin.sym} 820 3600 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MG4A
l=0.13u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 3570 0 0 {name=l315 lab=g4n}
C {lab_pin.sym} 1180 3600 0 0 {name=l316 lab=trim4}
C {lab_pin.sym} 1220 3630 0 0 {name=l317 lab=nbias}
C {lab_pin.sym} 1220 3600 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3600 0 0 {name=MG4B
l=0.13u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 3570 0 0 {name=l319 lab=g4n}
C {lab_pin.sym} 1580 3600 0 0 {name=l320 lab=trimb4}
C {lab_pin.sym} 1620 3630 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MG4C
l=0.13u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 3570 0 0 {name=l323 lab=g4p}
C {lab_pin.sym} 1980 3600 0 0 {name=l324 lab=trimb4}
C {lab_pin.sym} 2020 3630 0 0 {name=l325 lab=nbias}
C {lab_pin.sym} 2020 3600 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MG4D
l=0.13u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3870 0 0 {name=l327 lab=g4p}
C {lab_pin.sym} -20 3900 0 0 {name=l328 lab=trim4}
C {lab_pin.sym} 20 3930 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=MI4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 3870 0 0 {name=l331 lab=trimb4}
C {lab_pin.sym} 380 3900 0 0 {name=l332 lab=trim4}
C {lab_pin.sym} 420 3930 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 420 3900 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=MI4P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 3930 0 0 {name=l335 lab=trimb4}
C {lab_pin.sym} 780 3900 0 0 {name=l336 lab=trim4}
C {lab_pin.sym} 820 3870 0 0 {name=l337 lab=vddd}
C {lab_pin.sym} 820 3900 0 0 {name=l338 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=MD5N
l=0.4u
w=0.15u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 3870 0 0 {name=l339 lab=xp}
C {lab_pin.sym} 1180 3900 0 0 {name=l340 lab=g5n}
C {lab_pin.sym} 1220 3930 0 0 {name=l341 lab=dacs}
C {lab_pin.sym} 1220 3900 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=MD5P
l=0.4u
w=0.15u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 3870 0 0 {name=l343 lab=xn}
C {lab_pin.sym} 1580 3900 0 0 {name=l344 lab=g5p}
C {lab_pin.sym} 1620 3930 0 0 {name=l345 lab=dacs}
C {lab_pin.sym} 1620 3900 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3900 0 0 {name=MG5A
l=0.13u
w=0.15u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 3870 0 0 {name=l347 lab=g5n}
C {lab_pin.sym} 1980 3900 0 0 {name=l348 lab=trim5}
C {lab_pin.sym} 2020 3930 0 0 {name=l349 lab=nbias}
C {lab_pin.sym} 2020 3900 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MG5B
l=0.13u
w=0.15u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4170 0 0 {name=l351 lab=g5n}
C {lab_pin.sym} -20 4200 0 0 {name=l352 lab=trimb5}
C {lab_pin.sym} 20 4230 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=MG5C
l=0.13u
w=0.15u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 4170 0 0 {name=l355 lab=g5p}
C {lab_pin.sym} 380 4200 0 0 {name=l356 lab=trimb5}
C {lab_pin.sym} 420 4230 0 0 {name=l357 lab=nbias}
C {lab_pin.sym} 420 4200 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4200 0 0 {name=MG5D
l=0.13u
w=0.15u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 4170 0 0 {name=l359 lab=g5p}
C {lab_pin.sym} 780 4200 0 0 {name=l360 lab=trim5}
C {lab_pin.sym} 820 4230 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 820 4200 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 {name=MI5N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 4170 0 0 {name=l363 lab=trimb5}
C {lab_pin.sym} 1180 4200 0 0 {name=l364 lab=trim5}
C {lab_pin.sym} 1220 4230 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1220 4200 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4200 0 0 {name=MI5P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 4230 0 0 {name=l367 lab=trimb5}
C {lab_pin.sym} 1580 4200 0 0 {name=l368 lab=trim5}
C {lab_pin.sym} 1620 4170 0 0 {name=l369 lab=vddd}
C {lab_pin.sym} 1620 4200 0 0 {name=l370 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4200 0 0 {name=MD6N
l=0.4u
w=0.15u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 4170 0 0 {name=l371 lab=xp}
C {lab_pin.sym} 1980 4200 0 0 {name=l372 lab=g6n}
C {lab_pin.sym} 2020 4230 0 0 {name=l373 lab=dacs}
C {lab_pin.sym} 2020 4200 0 0 {name=l374 lab=vss}
T {64 unit sinks, 64 LSB} 2060 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=MD6P
l=0.4u
w=0.15u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4470 0 0 {name=l375 lab=xn}
C {lab_pin.sym} -20 4500 0 0 {name=l376 lab=g6p}
C {lab_pin.sym} 20 4530 0 0 {name=l377 lab=dacs}
C {lab_pin.sym} 20 4500 0 0 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4500 0 0 {name=MG6A
l=0.13u
w=0.15u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 4470 0 0 {name=l379 lab=g6p}
C {lab_pin.sym} 380 4500 0 0 {name=l380 lab=trim6}
C {lab_pin.sym} 420 4530 0 0 {name=l381 lab=nbias}
C {lab_pin.sym} 420 4500 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4500 0 0 {name=MG6B
l=0.13u
w=0.15u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 4470 0 0 {name=l383 lab=g6p}
C {lab_pin.sym} 780 4500 0 0 {name=l384 lab=trimb6}
C {lab_pin.sym} 820 4530 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 820 4500 0 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4500 0 0 {name=MG6C
l=0.13u
w=0.15u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 4470 0 0 {name=l387 lab=g6n}
C {lab_pin.sym} 1180 4500 0 0 {name=l388 lab=trimb6}
C {lab_pin.sym} 1220 4530 0 0 {name=l389 lab=nbias}
C {lab_pin.sym} 1220 4500 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4500 0 0 {name=MG6D
l=0.13u
w=0.15u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 4470 0 0 {name=l391 lab=g6n}
C {lab_pin.sym} 1580 4500 0 0 {name=l392 lab=trim6}
C {lab_pin.sym} 1620 4530 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 1620 4500 0 0 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4500 0 0 {name=MI6N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 4470 0 0 {name=l395 lab=trimb6}
C {lab_pin.sym} 1980 4500 0 0 {name=l396 lab=trim6}
C {lab_pin.sym} 2020 4530 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 2020 4500 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MI6P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4830 0 0 {name=l399 lab=trimb6}
C {lab_pin.sym} -20 4800 0 0 {name=l400 lab=trim6}
C {lab_pin.sym} 20 4770 0 0 {name=l401 lab=vddd}
C {lab_pin.sym} 20 4800 0 0 {name=l402 lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4800 0 0 {name=MDCP
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 4770 0 0 {name=l403 lab=xn}
C {lab_pin.sym} 380 4800 0 0 {name=l404 lab=nbias}
C {lab_pin.sym} 420 4830 0 0 {name=l405 lab=dacs}
C {lab_pin.sym} 420 4800 0 0 {name=l406 lab=vss}
T {one unit on xp balances code 0} 460 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4800 0 0 {name=MDCN
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 4770 0 0 {name=l407 lab=xp}
C {lab_pin.sym} 780 4800 0 0 {name=l408 lab=vss}
C {lab_pin.sym} 820 4830 0 0 {name=l409 lab=dacs}
C {lab_pin.sym} 820 4800 0 0 {name=l410 lab=vss}
T {its dummy on xn, held off} 860 4740 0 0 0.2 0.2 {}
C {capa.sym} 0 5200 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
C {lab_pin.sym} 0 5170 0 0 {name=l411 lab=q}
C {lab_pin.sym} 0 5230 0 0 {name=l412 lab=vss}
T {wire-load estimate to the decoder} 30 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5200 0 0 {name=MF1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 5170 0 0 {name=l501 lab=q}
C {lab_pin.sym} 380 5200 0 0 {name=l502 lab=rstp}
C {lab_pin.sym} 420 5230 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 420 5200 0 0 {name=l504 lab=vss}
T {1/0.13 clears q one stage after outp falls} 460 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5200 0 0 {name=MF2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 5170 0 0 {name=l505 lab=qb}
C {lab_pin.sym} 780 5200 0 0 {name=l506 lab=setp}
C {lab_pin.sym} 820 5230 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 820 5200 0 0 {name=l508 lab=vss}
T {its mirror on qb, same load on setp} 860 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5500 0 0 {name=MPRE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5530 0 0 {name=l600 lab=dacs}
C {lab_pin.sym} -20 5500 0 0 {name=l601 lab=clk}
C {lab_pin.sym} 20 5470 0 0 {name=l602 lab=vddd}
C {lab_pin.sym} 20 5500 0 0 {name=l603 lab=vnw}
T {4/0.13 returns dacs to vddd within the reset at ss, so the first decision from DC starts like every other} 40 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5500 0 0 {name=MG0AP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 5530 0 0 {name=l604 lab=g0n}
C {lab_pin.sym} 380 5500 0 0 {name=l605 lab=trimb0}
C {lab_pin.sym} 420 5470 0 0 {name=l606 lab=nbias}
C {lab_pin.sym} 420 5500 0 0 {name=l607 lab=vnw}
T {PMOS half of the gate select, the NMOS alone cannot pass nbias at ss} 440 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5500 0 0 {name=MG0CP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 5530 0 0 {name=l608 lab=g0p}
C {lab_pin.sym} 780 5500 0 0 {name=l609 lab=trim0}
C {lab_pin.sym} 820 5470 0 0 {name=l610 lab=nbias}
C {lab_pin.sym} 820 5500 0 0 {name=l611 lab=vnw}
T {PMOS gate select} 840 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5500 0 0 {name=MG1AP
l=0.13u
w=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 5530 0 0 {name=l612 lab=g1n}
C {lab_pin.sym} 1180 5500 0 0 {name=l613 lab=trimb1}
C {lab_pin.sym} 1220 5470 0 0 {name=l614 lab=nbias}
C {lab_pin.sym} 1220 5500 0 0 {name=l615 lab=vnw}
T {PMOS gate select} 1240 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5500 0 0 {name=MG1CP
l=0.13u
w=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 5530 0 0 {name=l616 lab=g1p}
C {lab_pin.sym} 1580 5500 0 0 {name=l617 lab=trim1}
C {lab_pin.sym} 1620 5470 0 0 {name=l618 lab=nbias}
C {lab_pin.sym} 1620 5500 0 0 {name=l619 lab=vnw}
T {PMOS gate select} 1640 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5800 0 0 {name=MG2AP
l=0.13u
w=0.3u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5830 0 0 {name=l620 lab=g2n}
C {lab_pin.sym} -20 5800 0 0 {name=l621 lab=trimb2}
C {lab_pin.sym} 20 5770 0 0 {name=l622 lab=nbias}
C {lab_pin.sym} 20 5800 0 0 {name=l623 lab=vnw}
T {PMOS gate select} 40 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5800 0 0 {name=MG2CP
l=0.13u
w=0.3u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 5830 0 0 {name=l624 lab=g2p}
C {lab_pin.sym} 380 5800 0 0 {name=l625 lab=trim2}
C {lab_pin.sym} 420 5770 0 0 {name=l626 lab=nbias}
C {lab_pin.sym} 420 5800 0 0 {name=l627 lab=vnw}
T {PMOS gate select} 440 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5800 0 0 {name=MG3AP
l=0.13u
w=0.3u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 5830 0 0 {name=l628 lab=g3n}
C {lab_pin.sym} 780 5800 0 0 {name=l629 lab=trimb3}
C {lab_pin.sym} 820 5770 0 0 {name=l630 lab=nbias}
C {lab_pin.sym} 820 5800 0 0 {name=l631 lab=vnw}
T {PMOS gate select} 840 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5800 0 0 {name=MG3CP
l=0.13u
w=0.3u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 5830 0 0 {name=l632 lab=g3p}
C {lab_pin.sym} 1180 5800 0 0 {name=l633 lab=trim3}
C {lab_pin.sym} 1220 5770 0 0 {name=l634 lab=nbias}
C {lab_pin.sym} 1220 5800 0 0 {name=l635 lab=vnw}
T {PMOS gate select} 1240 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5800 0 0 {name=MG4AP
l=0.13u
w=0.3u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 5830 0 0 {name=l636 lab=g4n}
C {lab_pin.sym} 1580 5800 0 0 {name=l637 lab=trimb4}
C {lab_pin.sym} 1620 5770 0 0 {name=l638 lab=nbias}
C {lab_pin.sym} 1620 5800 0 0 {name=l639 lab=vnw}
T {PMOS gate select} 1640 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6100 0 0 {name=MG4CP
l=0.13u
w=0.3u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 6130 0 0 {name=l640 lab=g4p}
C {lab_pin.sym} -20 6100 0 0 {name=l641 lab=trim4}
C {lab_pin.sym} 20 6070 0 0 {name=l642 lab=nbias}
C {lab_pin.sym} 20 6100 0 0 {name=l643 lab=vnw}
T {PMOS gate select} 40 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6100 0 0 {name=MG5AP
l=0.13u
w=0.3u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 6130 0 0 {name=l644 lab=g5n}
C {lab_pin.sym} 380 6100 0 0 {name=l645 lab=trimb5}
C {lab_pin.sym} 420 6070 0 0 {name=l646 lab=nbias}
C {lab_pin.sym} 420 6100 0 0 {name=l647 lab=vnw}
T {PMOS gate select} 440 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6100 0 0 {name=MG5CP
l=0.13u
w=0.3u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 6130 0 0 {name=l648 lab=g5p}
C {lab_pin.sym} 780 6100 0 0 {name=l649 lab=trim5}
C {lab_pin.sym} 820 6070 0 0 {name=l650 lab=nbias}
C {lab_pin.sym} 820 6100 0 0 {name=l651 lab=vnw}
T {PMOS gate select} 840 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6100 0 0 {name=MG6AP
l=0.13u
w=0.3u
ng=1
m=64
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 6130 0 0 {name=l652 lab=g6p}
C {lab_pin.sym} 1180 6100 0 0 {name=l653 lab=trimb6}
C {lab_pin.sym} 1220 6070 0 0 {name=l654 lab=nbias}
C {lab_pin.sym} 1220 6100 0 0 {name=l655 lab=vnw}
T {PMOS gate select} 1240 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 6100 0 0 {name=MG6CP
l=0.13u
w=0.3u
ng=1
m=64
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 6130 0 0 {name=l656 lab=g6n}
C {lab_pin.sym} 1580 6100 0 0 {name=l657 lab=trim6}
C {lab_pin.sym} 1620 6070 0 0 {name=l658 lab=nbias}
C {lab_pin.sym} 1620 6100 0 0 {name=l659 lab=vnw}
T {PMOS gate select} 1640 6040 0 0 0.2 0.2 {}
