v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=main}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=dummy}
C {ipin.sym} -800 -400 0 0 {name=p9 lab=tap0_5}
C {ipin.sym} -800 -360 0 0 {name=p10 lab=tap0_4}
C {ipin.sym} -800 -320 0 0 {name=p11 lab=tap0_3}
C {ipin.sym} -800 -280 0 0 {name=p12 lab=tap0_2}
C {ipin.sym} -800 -240 0 0 {name=p13 lab=tap0_1}
C {ipin.sym} -800 -200 0 0 {name=p14 lab=tap0_0}
C {ipin.sym} -800 -160 0 0 {name=p15 lab=tap1_5}
C {ipin.sym} -800 -120 0 0 {name=p16 lab=tap1_4}
C {ipin.sym} -800 -80 0 0 {name=p17 lab=tap1_3}
C {ipin.sym} -800 -40 0 0 {name=p18 lab=tap1_2}
C {ipin.sym} -800 0 0 0 {name=p19 lab=tap1_1}
C {ipin.sym} -800 40 0 0 {name=p20 lab=tap1_0}
C {ipin.sym} -800 80 0 0 {name=p21 lab=tap2_5}
C {ipin.sym} -800 120 0 0 {name=p22 lab=tap2_4}
C {ipin.sym} -800 160 0 0 {name=p23 lab=tap2_3}
C {ipin.sym} -800 200 0 0 {name=p24 lab=tap2_2}
C {ipin.sym} -800 240 0 0 {name=p25 lab=tap2_1}
C {ipin.sym} -800 280 0 0 {name=p26 lab=tap2_0}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out06}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out10}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out14}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ref}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {pewter-eye threshold taps} -400 -480 0 0 0.4 0.4 {}
T {Stage 4 drivers are identical. Each drives a shunt-feedback load built of m unit cells, m = 3, 5, 7 on main and 5 on dummy, so main gains 1/k against dummy.} -400 -120 0 0 0.2 0.2 {}
T {Scaling the whole load keeps its curve the same per unit, so the ratio holds wherever the two outputs are equal. The feedback holds the driver drains nearly still,} -400 -95 0 0 0.2 0.2 {}
T {which keeps their output conductance out of the ratio. Stage 5 is identical on all four outputs and its compression cancels at the decision point.} -400 -70 0 0 0.2 0.2 {}
T {Junction areas come from the kit model (as = 0, pre_layout). Nets inside the cell are under 30 um and carry no wire load.} -400 -45 0 0 0.2 0.2 {}
T {k = 0.6 tap} 0 -80 0 0 0.3 0.3 {}
T {stage 4 driver} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=A4P
l=0.13u
w=6.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 lab=d4_06}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=s4p_06}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=main}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vdda}
T {weak PMOS puts the pivot at the CTLE zero level} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=A4N
l=0.13u
w=17.5u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=d4_06}
C {lab_pin.sym} 20 210 2 0 {name=l6 lab=s4n_06}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=main}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
T {same in all four taps} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RA4P
w=4u
l=1.271u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 2 0 {name=l9 lab=vdda}
C {lab_pin.sym} 0 350 2 0 {name=l10 lab=s4p_06}
T {100 ohm} 110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RA4N
w=2u
l=2.816u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 410 2 0 {name=l11 lab=s4n_06}
C {lab_pin.sym} 0 470 2 0 {name=l12 lab=vss}
T {400 ohm, pivot tracks the CTLE zero level over corners} 110 420 0 0 0.2 0.2 {}
T {stage 4 load, m = 3} 550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 60 0 0 {name=A4LP
l=0.13u
w=4.8u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 90 2 0 {name=l13 lab=a4_06}
C {lab_pin.sym} 570 30 2 0 {name=l14 lab=vdda}
C {lab_pin.sym} 530 60 0 0 {name=l15 lab=d4_06}
C {lab_pin.sym} 570 60 2 0 {name=l16 lab=vdda}
T {unit cell, m = 3} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 180 0 0 {name=A4LN
l=0.13u
w=3u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 150 2 0 {name=l17 lab=a4_06}
C {lab_pin.sym} 570 210 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 530 180 0 0 {name=l19 lab=d4_06}
C {lab_pin.sym} 570 180 2 0 {name=l20 lab=vss}
T {unit cell, m = 3} 660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 320 0 0 {name=RA4F
w=1u
l=17.72u
model=rppd
body=vss
spiceprefix=X
b=0
m=3
}
C {lab_pin.sym} 550 290 2 0 {name=l21 lab=a4_06}
C {lab_pin.sym} 550 350 2 0 {name=l22 lab=d4_06}
T {4.65 kohm unit, m = 3} 660 300 0 0 0.2 0.2 {}
T {stage 5} 1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=A5P
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 90 2 0 {name=l23 lab=out06}
C {lab_pin.sym} 1120 30 2 0 {name=l24 lab=vdda}
C {lab_pin.sym} 1080 60 0 0 {name=l25 lab=a4_06}
C {lab_pin.sym} 1120 60 2 0 {name=l26 lab=vdda}
T {drives 40 fF of slicers and wire} 1210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=A5N
l=0.13u
w=12.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 150 2 0 {name=l27 lab=out06}
C {lab_pin.sym} 1120 210 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 1080 180 0 0 {name=l29 lab=a4_06}
C {lab_pin.sym} 1120 180 2 0 {name=l30 lab=vss}
T {same in all four taps} 1210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=A5LP
l=0.13u
w=5.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 350 2 0 {name=l31 lab=out06}
C {lab_pin.sym} 1120 290 2 0 {name=l32 lab=vdda}
C {lab_pin.sym} 1080 320 0 0 {name=l33 lab=out06}
C {lab_pin.sym} 1120 320 2 0 {name=l34 lab=vdda}
T {diode load, gain about 2.9} 1210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=A5LN
l=0.13u
w=3.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 410 2 0 {name=l35 lab=out06}
C {lab_pin.sym} 1120 470 2 0 {name=l36 lab=vss}
C {lab_pin.sym} 1080 440 0 0 {name=l37 lab=out06}
C {lab_pin.sym} 1120 440 2 0 {name=l38 lab=vss}
T {diode load} 1210 420 0 0 0.2 0.2 {}
T {k = 1.0 tap} 0 920 0 0 0.3 0.3 {}
T {stage 4 driver} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=B4P
l=0.13u
w=6.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 2 0 {name=l39 lab=d4_10}
C {lab_pin.sym} 20 1030 2 0 {name=l40 lab=s4p_10}
C {lab_pin.sym} -20 1060 0 0 {name=l41 lab=main}
C {lab_pin.sym} 20 1060 2 0 {name=l42 lab=vdda}
T {weak PMOS puts the pivot at the CTLE zero level} 110 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=B4N
l=0.13u
w=17.5u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1150 2 0 {name=l43 lab=d4_10}
C {lab_pin.sym} 20 1210 2 0 {name=l44 lab=s4n_10}
C {lab_pin.sym} -20 1180 0 0 {name=l45 lab=main}
C {lab_pin.sym} 20 1180 2 0 {name=l46 lab=vss}
T {same in all four taps} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RB4P
w=4u
l=1.271u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1290 2 0 {name=l47 lab=vdda}
C {lab_pin.sym} 0 1350 2 0 {name=l48 lab=s4p_10}
T {100 ohm} 110 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RB4N
w=2u
l=2.816u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1410 2 0 {name=l49 lab=s4n_10}
C {lab_pin.sym} 0 1470 2 0 {name=l50 lab=vss}
T {400 ohm, pivot tracks the CTLE zero level over corners} 110 1420 0 0 0.2 0.2 {}
T {stage 4 load, m = 5} 550 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1060 0 0 {name=B4LP
l=0.13u
w=4.8u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 1090 2 0 {name=l51 lab=a4_10}
C {lab_pin.sym} 570 1030 2 0 {name=l52 lab=vdda}
C {lab_pin.sym} 530 1060 0 0 {name=l53 lab=d4_10}
C {lab_pin.sym} 570 1060 2 0 {name=l54 lab=vdda}
T {unit cell, m = 5} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1180 0 0 {name=B4LN
l=0.13u
w=3u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 1150 2 0 {name=l55 lab=a4_10}
C {lab_pin.sym} 570 1210 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 530 1180 0 0 {name=l57 lab=d4_10}
C {lab_pin.sym} 570 1180 2 0 {name=l58 lab=vss}
T {unit cell, m = 5} 660 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 1320 0 0 {name=RB4F
w=1u
l=17.72u
model=rppd
body=vss
spiceprefix=X
b=0
m=5
}
C {lab_pin.sym} 550 1290 2 0 {name=l59 lab=a4_10}
C {lab_pin.sym} 550 1350 2 0 {name=l60 lab=d4_10}
T {4.65 kohm unit, m = 5, sets stage 4 gain} 660 1300 0 0 0.2 0.2 {}
T {stage 5} 1100 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1060 0 0 {name=B5P
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1090 2 0 {name=l61 lab=out10}
C {lab_pin.sym} 1120 1030 2 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1080 1060 0 0 {name=l63 lab=a4_10}
C {lab_pin.sym} 1120 1060 2 0 {name=l64 lab=vdda}
T {drives 40 fF of slicers and wire} 1210 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=B5N
l=0.13u
w=12.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1150 2 0 {name=l65 lab=out10}
C {lab_pin.sym} 1120 1210 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 1080 1180 0 0 {name=l67 lab=a4_10}
C {lab_pin.sym} 1120 1180 2 0 {name=l68 lab=vss}
T {same in all four taps} 1210 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1320 0 0 {name=B5LP
l=0.13u
w=5.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1350 2 0 {name=l69 lab=out10}
C {lab_pin.sym} 1120 1290 2 0 {name=l70 lab=vdda}
C {lab_pin.sym} 1080 1320 0 0 {name=l71 lab=out10}
C {lab_pin.sym} 1120 1320 2 0 {name=l72 lab=vdda}
T {diode load, gain about 2.9} 1210 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1440 0 0 {name=B5LN
l=0.13u
w=3.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1410 2 0 {name=l73 lab=out10}
C {lab_pin.sym} 1120 1470 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 1080 1440 0 0 {name=l75 lab=out10}
C {lab_pin.sym} 1120 1440 2 0 {name=l76 lab=vss}
T {diode load} 1210 1420 0 0 0.2 0.2 {}
T {k = 1.4 tap} 0 1920 0 0 0.3 0.3 {}
T {stage 4 driver} 0 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=C4P
l=0.13u
w=6.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2090 2 0 {name=l77 lab=d4_14}
C {lab_pin.sym} 20 2030 2 0 {name=l78 lab=s4p_14}
C {lab_pin.sym} -20 2060 0 0 {name=l79 lab=main}
C {lab_pin.sym} 20 2060 2 0 {name=l80 lab=vdda}
T {weak PMOS puts the pivot at the CTLE zero level} 110 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=C4N
l=0.13u
w=17.5u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2150 2 0 {name=l81 lab=d4_14}
C {lab_pin.sym} 20 2210 2 0 {name=l82 lab=s4n_14}
C {lab_pin.sym} -20 2180 0 0 {name=l83 lab=main}
C {lab_pin.sym} 20 2180 2 0 {name=l84 lab=vss}
T {same in all four taps} 110 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2320 0 0 {name=RC4P
w=4u
l=1.271u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2290 2 0 {name=l85 lab=vdda}
C {lab_pin.sym} 0 2350 2 0 {name=l86 lab=s4p_14}
T {100 ohm} 110 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2440 0 0 {name=RC4N
w=2u
l=2.816u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2410 2 0 {name=l87 lab=s4n_14}
C {lab_pin.sym} 0 2470 2 0 {name=l88 lab=vss}
T {400 ohm, pivot tracks the CTLE zero level over corners} 110 2420 0 0 0.2 0.2 {}
T {stage 4 load, m = 7} 550 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 2060 0 0 {name=C4LP
l=0.13u
w=4.8u
ng=1
m=7
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 2090 2 0 {name=l89 lab=a4_14}
C {lab_pin.sym} 570 2030 2 0 {name=l90 lab=vdda}
C {lab_pin.sym} 530 2060 0 0 {name=l91 lab=d4_14}
C {lab_pin.sym} 570 2060 2 0 {name=l92 lab=vdda}
T {unit cell, m = 7} 660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2180 0 0 {name=C4LN
l=0.13u
w=3u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 2150 2 0 {name=l93 lab=a4_14}
C {lab_pin.sym} 570 2210 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 530 2180 0 0 {name=l95 lab=d4_14}
C {lab_pin.sym} 570 2180 2 0 {name=l96 lab=vss}
T {unit cell, m = 7} 660 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 2320 0 0 {name=RC4F
w=1u
l=17.72u
model=rppd
body=vss
spiceprefix=X
b=0
m=7
}
C {lab_pin.sym} 550 2290 2 0 {name=l97 lab=a4_14}
C {lab_pin.sym} 550 2350 2 0 {name=l98 lab=d4_14}
T {4.65 kohm unit, m = 7} 660 2300 0 0 0.2 0.2 {}
T {stage 5} 1100 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2060 0 0 {name=C5P
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 2090 2 0 {name=l99 lab=out14}
C {lab_pin.sym} 1120 2030 2 0 {name=l100 lab=vdda}
C {lab_pin.sym} 1080 2060 0 0 {name=l101 lab=a4_14}
C {lab_pin.sym} 1120 2060 2 0 {name=l102 lab=vdda}
T {drives 40 fF of slicers and wire} 1210 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2180 0 0 {name=C5N
l=0.13u
w=12.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 2150 2 0 {name=l103 lab=out14}
C {lab_pin.sym} 1120 2210 2 0 {name=l104 lab=vss}
C {lab_pin.sym} 1080 2180 0 0 {name=l105 lab=a4_14}
C {lab_pin.sym} 1120 2180 2 0 {name=l106 lab=vss}
T {same in all four taps} 1210 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2320 0 0 {name=C5LP
l=0.13u
w=5.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 2350 2 0 {name=l107 lab=out14}
C {lab_pin.sym} 1120 2290 2 0 {name=l108 lab=vdda}
C {lab_pin.sym} 1080 2320 0 0 {name=l109 lab=out14}
C {lab_pin.sym} 1120 2320 2 0 {name=l110 lab=vdda}
T {diode load, gain about 2.9} 1210 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2440 0 0 {name=C5LN
l=0.13u
w=3.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 2410 2 0 {name=l111 lab=out14}
C {lab_pin.sym} 1120 2470 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 1080 2440 0 0 {name=l113 lab=out14}
C {lab_pin.sym} 1120 2440 2 0 {name=l114 lab=vss}
T {diode load} 1210 2420 0 0 0.2 0.2 {}
T {dummy tap} 0 2920 0 0 0.3 0.3 {}
T {stage 4 driver} 0 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=D4P
l=0.13u
w=6.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3090 2 0 {name=l115 lab=d4_d}
C {lab_pin.sym} 20 3030 2 0 {name=l116 lab=s4p_d}
C {lab_pin.sym} -20 3060 0 0 {name=l117 lab=dummy}
C {lab_pin.sym} 20 3060 2 0 {name=l118 lab=vdda}
T {weak PMOS puts the pivot at the CTLE zero level} 110 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3180 0 0 {name=D4N
l=0.13u
w=17.5u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3150 2 0 {name=l119 lab=d4_d}
C {lab_pin.sym} 20 3210 2 0 {name=l120 lab=s4n_d}
C {lab_pin.sym} -20 3180 0 0 {name=l121 lab=dummy}
C {lab_pin.sym} 20 3180 2 0 {name=l122 lab=vss}
T {same in all four taps} 110 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3320 0 0 {name=RD4P
w=4u
l=1.271u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3290 2 0 {name=l123 lab=vdda}
C {lab_pin.sym} 0 3350 2 0 {name=l124 lab=s4p_d}
T {100 ohm} 110 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3440 0 0 {name=RD4N
w=2u
l=2.816u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3410 2 0 {name=l125 lab=s4n_d}
C {lab_pin.sym} 0 3470 2 0 {name=l126 lab=vss}
T {400 ohm, pivot tracks the CTLE zero level over corners} 110 3420 0 0 0.2 0.2 {}
T {stage 4 load, m = 5} 550 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 3060 0 0 {name=D4LP
l=0.13u
w=4.8u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 3090 2 0 {name=l127 lab=a4_d}
C {lab_pin.sym} 570 3030 2 0 {name=l128 lab=vdda}
C {lab_pin.sym} 530 3060 0 0 {name=l129 lab=d4_d}
C {lab_pin.sym} 570 3060 2 0 {name=l130 lab=vdda}
T {unit cell, m = 5} 660 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 3180 0 0 {name=D4LN
l=0.13u
w=3u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 3150 2 0 {name=l131 lab=a4_d}
C {lab_pin.sym} 570 3210 2 0 {name=l132 lab=vss}
C {lab_pin.sym} 530 3180 0 0 {name=l133 lab=d4_d}
C {lab_pin.sym} 570 3180 2 0 {name=l134 lab=vss}
T {unit cell, m = 5} 660 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 3320 0 0 {name=RD4F
w=1u
l=17.72u
model=rppd
body=vss
spiceprefix=X
b=0
m=5
}
C {lab_pin.sym} 550 3290 2 0 {name=l135 lab=a4_d}
C {lab_pin.sym} 550 3350 2 0 {name=l136 lab=d4_d}
T {4.65 kohm unit, m = 5, sets stage 4 gain} 660 3300 0 0 0.2 0.2 {}
T {stage 5} 1100 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3060 0 0 {name=D5P
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 3090 2 0 {name=l137 lab=ref}
C {lab_pin.sym} 1120 3030 2 0 {name=l138 lab=vdda}
C {lab_pin.sym} 1080 3060 0 0 {name=l139 lab=a4_d}
C {lab_pin.sym} 1120 3060 2 0 {name=l140 lab=vdda}
T {drives 40 fF of slicers and wire} 1210 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3180 0 0 {name=D5N
l=0.13u
w=12.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 3150 2 0 {name=l141 lab=ref}
C {lab_pin.sym} 1120 3210 2 0 {name=l142 lab=vss}
C {lab_pin.sym} 1080 3180 0 0 {name=l143 lab=a4_d}
C {lab_pin.sym} 1120 3180 2 0 {name=l144 lab=vss}
T {same in all four taps} 1210 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3320 0 0 {name=D5LP
l=0.13u
w=5.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 3350 2 0 {name=l145 lab=ref}
C {lab_pin.sym} 1120 3290 2 0 {name=l146 lab=vdda}
C {lab_pin.sym} 1080 3320 0 0 {name=l147 lab=ref}
C {lab_pin.sym} 1120 3320 2 0 {name=l148 lab=vdda}
T {diode load, gain about 2.9} 1210 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3440 0 0 {name=D5LN
l=0.13u
w=3.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 3410 2 0 {name=l149 lab=ref}
C {lab_pin.sym} 1120 3470 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 1080 3440 0 0 {name=l151 lab=ref}
C {lab_pin.sym} 1120 3440 2 0 {name=l152 lab=vss}
T {diode load} 1210 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 3060 0 0 {name=CREF
model=cap_cmim
w=26u
l=26u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1650 3030 2 0 {name=l153 lab=ref}
C {lab_pin.sym} 1650 3090 2 0 {name=l154 lab=vss}
T {2 pF, filters dummy noise and slicer kickback} 1760 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 440 0 0 {name=A4B
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} -250 410 2 0 {name=lbA1 lab=s4n_06}
C {lab_pin.sym} -250 470 2 0 {name=lbA2 lab=vss}
T {1 pF boost across the 400 ohm, zero near 0.4 GHz; main side only, the dummy carries the mean} -700 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 1440 0 0 {name=B4B
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} -250 1410 2 0 {name=lbB1 lab=s4n_10}
C {lab_pin.sym} -250 1470 2 0 {name=lbB2 lab=vss}
T {1 pF boost across the 400 ohm, zero near 0.4 GHz; main side only, the dummy carries the mean} -700 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 2440 0 0 {name=C4B
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} -250 2410 2 0 {name=lbC1 lab=s4n_14}
C {lab_pin.sym} -250 2470 2 0 {name=lbC2 lab=vss}
T {1 pF boost across the 400 ohm, zero near 0.4 GHz; main side only, the dummy carries the mean} -700 2500 0 0 0.2 0.2 {}
