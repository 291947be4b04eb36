v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_main}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_dummy}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ctle1}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ctle0}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out_main}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out_dummy}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vnw}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {pewter-eye CTLE} -400 -480 0 0 0.4 0.4 {}
T {Two identical halves with no shared tail, so each chain keeps its absolute level. DC gain is set by the ratio of the load's degenerated gm to the driver's.} -400 -120 0 0 0.2 0.2 {}
T {Code ctle[1:0] adds bypass capacitance on both source nodes: 00 gives the highest zero, 11 the lowest. Every device is 1.5 times its first size and every resistor 1/1.5, for bandwidth at the slow corner with the same zeros and gain.} -400 -95 0 0 0.2 0.2 {}
T {Junction areas come from the kit model (as = 0, pre_layout). Nets inside the cell are under 30 um and carry no wire load.} -400 -70 0 0 0.2 0.2 {}
T {main half} 0 -80 0 0 0.3 0.3 {}
T {driver} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1P
l=0.25u
w=75u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 lab=out_main}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=sp_m}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=in_main}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vnw}
T {L 0.25u keeps it saturated at 533 uA} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M1N
l=0.25u
w=75u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=out_main}
C {lab_pin.sym} 20 210 2 0 {name=l6 lab=sn_m}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=in_main}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
T {Wn = Wp like the TIA} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RM1P
w=3u
l=2.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 2 0 {name=l9 lab=vdda}
C {lab_pin.sym} 0 350 2 0 {name=l10 lab=sp_m}
T {267 ohm, boost about 2.5 at 1.5 times the current} 110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RM1N
w=3u
l=2.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 410 2 0 {name=l11 lab=sn_m}
C {lab_pin.sym} 0 470 2 0 {name=l12 lab=vss}
T {267 ohm, equal to the PMOS side} 110 420 0 0 0.2 0.2 {}
T {zero select} 550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 300 0 0 {name=CM1P
model=cap_cmim
w=15.9u
l=15.9u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 270 2 0 {name=l17 lab=sp_m}
C {lab_pin.sym} 550 330 2 0 {name=l18 lab=x1p_m}
T {375 fF, the lowest zero; no base capacitor, so code 00 boosts least} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 420 0 0 {name=CM1N
model=cap_cmim
w=15.9u
l=15.9u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 390 2 0 {name=l19 lab=sn_m}
C {lab_pin.sym} 550 450 2 0 {name=l20 lab=x1n_m}
T {375 fF, the lowest zero; no base capacitor, so code 00 boosts least} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 540 0 0 {name=CM2P
model=cap_cmim
w=22.5u
l=22.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 510 2 0 {name=l21 lab=sp_m}
C {lab_pin.sym} 550 570 2 0 {name=l22 lab=x2p_m}
T {750 fF, twice the step} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 660 0 0 {name=CM2N
model=cap_cmim
w=22.5u
l=22.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 630 2 0 {name=l23 lab=sn_m}
C {lab_pin.sym} 550 690 2 0 {name=l24 lab=x2n_m}
T {750 fF, twice the step} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 330 0 0 {name=MS1P
l=0.13u
w=31.5u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 300 2 0 {name=l25 lab=x1p_m}
C {lab_pin.sym} 1120 360 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1080 330 0 0 {name=l27 lab=ctle0}
C {lab_pin.sym} 1120 330 2 0 {name=l28 lab=vss}
T {Ron about 21 ohm, a twentieth of 1/wC at 0.9 GHz} 1210 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MS1N
l=0.13u
w=31.5u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 420 2 0 {name=l29 lab=x1n_m}
C {lab_pin.sym} 1120 480 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 1080 450 0 0 {name=l31 lab=ctle0}
C {lab_pin.sym} 1120 450 2 0 {name=l32 lab=vss}
T {same as the PMOS side switch} 1210 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 570 0 0 {name=MS2P
l=0.13u
w=63u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 540 2 0 {name=l33 lab=x2p_m}
C {lab_pin.sym} 1120 600 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1080 570 0 0 {name=l35 lab=ctle1}
C {lab_pin.sym} 1120 570 2 0 {name=l36 lab=vss}
T {twice the width for twice the step} 1210 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 690 0 0 {name=MS2N
l=0.13u
w=63u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 660 2 0 {name=l37 lab=x2n_m}
C {lab_pin.sym} 1120 720 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 1080 690 0 0 {name=l39 lab=ctle1}
C {lab_pin.sym} 1120 690 2 0 {name=l40 lab=vss}
T {twice the width for twice the step} 1210 670 0 0 0.2 0.2 {}
T {diode-connected load} 1650 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 560 0 0 {name=RMG
w=1u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 530 2 0 {name=l500 lab=out_main}
C {lab_pin.sym} 1650 590 2 0 {name=l501 lab=out_main_gate}
T {about 1.06 kohm, the load turns inductive above 1 GHz} 1760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 60 0 0 {name=M2P
l=0.13u
w=45u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 90 2 0 {name=l41 lab=out_main}
C {lab_pin.sym} 1670 30 2 0 {name=l42 lab=tp_m}
C {lab_pin.sym} 1630 60 0 0 {name=l43 lab=out_main_gate}
C {lab_pin.sym} 1670 60 2 0 {name=l44 lab=vnw}
T {slightly strong, sets the zero level near 0.55 V} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 180 0 0 {name=M2N
l=0.13u
w=37.5u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 150 2 0 {name=l45 lab=out_main}
C {lab_pin.sym} 1670 210 2 0 {name=l46 lab=tn_m}
C {lab_pin.sym} 1630 180 0 0 {name=l47 lab=out_main_gate}
C {lab_pin.sym} 1670 180 2 0 {name=l48 lab=vss}
T {half the driver width, less output capacitance} 1760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 320 0 0 {name=RM2P
w=3u
l=2.12u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 290 2 0 {name=l49 lab=vdda}
C {lab_pin.sym} 1650 350 2 0 {name=l50 lab=tp_m}
T {207 ohm, DC gain about 1} 1760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 440 0 0 {name=RM2N
w=3u
l=2.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 410 2 0 {name=l51 lab=tn_m}
C {lab_pin.sym} 1650 470 2 0 {name=l52 lab=vss}
T {267 ohm, flattens the gain to 533 uA} 1760 420 0 0 0.2 0.2 {}
T {dummy half} 0 1020 0 0 0.3 0.3 {}
T {driver} 0 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=D1P
l=0.25u
w=75u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1190 2 0 {name=l53 lab=out_dummy}
C {lab_pin.sym} 20 1130 2 0 {name=l54 lab=sp_d}
C {lab_pin.sym} -20 1160 0 0 {name=l55 lab=in_dummy}
C {lab_pin.sym} 20 1160 2 0 {name=l56 lab=vnw}
T {L 0.25u keeps it saturated at 533 uA} 110 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=D1N
l=0.25u
w=75u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 2 0 {name=l57 lab=out_dummy}
C {lab_pin.sym} 20 1310 2 0 {name=l58 lab=sn_d}
C {lab_pin.sym} -20 1280 0 0 {name=l59 lab=in_dummy}
C {lab_pin.sym} 20 1280 2 0 {name=l60 lab=vss}
T {Wn = Wp like the TIA} 110 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1420 0 0 {name=RD1P
w=3u
l=2.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1390 2 0 {name=l61 lab=vdda}
C {lab_pin.sym} 0 1450 2 0 {name=l62 lab=sp_d}
T {267 ohm, boost about 2.5 at 1.5 times the current} 110 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RD1N
w=3u
l=2.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1510 2 0 {name=l63 lab=sn_d}
C {lab_pin.sym} 0 1570 2 0 {name=l64 lab=vss}
T {267 ohm, equal to the PMOS side} 110 1520 0 0 0.2 0.2 {}
T {zero select} 550 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 1400 0 0 {name=CD1P
model=cap_cmim
w=15.9u
l=15.9u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 1370 2 0 {name=l69 lab=sp_d}
C {lab_pin.sym} 550 1430 2 0 {name=l70 lab=x1p_d}
T {375 fF, the lowest zero; no base capacitor, so code 00 boosts least} 660 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 1520 0 0 {name=CD1N
model=cap_cmim
w=15.9u
l=15.9u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 1490 2 0 {name=l71 lab=sn_d}
C {lab_pin.sym} 550 1550 2 0 {name=l72 lab=x1n_d}
T {375 fF, the lowest zero; no base capacitor, so code 00 boosts least} 660 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 1640 0 0 {name=CD2P
model=cap_cmim
w=22.5u
l=22.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 1610 2 0 {name=l73 lab=sp_d}
C {lab_pin.sym} 550 1670 2 0 {name=l74 lab=x2p_d}
T {750 fF, twice the step} 660 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 1760 0 0 {name=CD2N
model=cap_cmim
w=22.5u
l=22.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 1730 2 0 {name=l75 lab=sn_d}
C {lab_pin.sym} 550 1790 2 0 {name=l76 lab=x2n_d}
T {750 fF, twice the step} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1430 0 0 {name=DS1P
l=0.13u
w=31.5u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1400 2 0 {name=l77 lab=x1p_d}
C {lab_pin.sym} 1120 1460 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 1080 1430 0 0 {name=l79 lab=ctle0}
C {lab_pin.sym} 1120 1430 2 0 {name=l80 lab=vss}
T {Ron about 21 ohm, a twentieth of 1/wC at 0.9 GHz} 1210 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1550 0 0 {name=DS1N
l=0.13u
w=31.5u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1520 2 0 {name=l81 lab=x1n_d}
C {lab_pin.sym} 1120 1580 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 1080 1550 0 0 {name=l83 lab=ctle0}
C {lab_pin.sym} 1120 1550 2 0 {name=l84 lab=vss}
T {same as the PMOS side switch} 1210 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1670 0 0 {name=DS2P
l=0.13u
w=63u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1640 2 0 {name=l85 lab=x2p_d}
C {lab_pin.sym} 1120 1700 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 1080 1670 0 0 {name=l87 lab=ctle1}
C {lab_pin.sym} 1120 1670 2 0 {name=l88 lab=vss}
T {twice the width for twice the step} 1210 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1790 0 0 {name=DS2N
l=0.13u
w=63u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1760 2 0 {name=l89 lab=x2n_d}
C {lab_pin.sym} 1120 1820 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 1080 1790 0 0 {name=l91 lab=ctle1}
C {lab_pin.sym} 1120 1790 2 0 {name=l92 lab=vss}
T {twice the width for twice the step} 1210 1770 0 0 0.2 0.2 {}
T {diode-connected load} 1650 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 1660 0 0 {name=RDG
w=1u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 1630 2 0 {name=l502 lab=out_dummy}
C {lab_pin.sym} 1650 1690 2 0 {name=l503 lab=out_dummy_gate}
T {same as RMG} 1760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1160 0 0 {name=D2P
l=0.13u
w=45u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 1190 2 0 {name=l93 lab=out_dummy}
C {lab_pin.sym} 1670 1130 2 0 {name=l94 lab=tp_d}
C {lab_pin.sym} 1630 1160 0 0 {name=l95 lab=out_dummy_gate}
C {lab_pin.sym} 1670 1160 2 0 {name=l96 lab=vnw}
T {slightly strong, sets the zero level near 0.55 V} 1760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1280 0 0 {name=D2N
l=0.13u
w=37.5u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 1250 2 0 {name=l97 lab=out_dummy}
C {lab_pin.sym} 1670 1310 2 0 {name=l98 lab=tn_d}
C {lab_pin.sym} 1630 1280 0 0 {name=l99 lab=out_dummy_gate}
C {lab_pin.sym} 1670 1280 2 0 {name=l100 lab=vss}
T {half the driver width, less output capacitance} 1760 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 1420 0 0 {name=RD2P
w=3u
l=2.12u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 1390 2 0 {name=l101 lab=vdda}
C {lab_pin.sym} 1650 1450 2 0 {name=l102 lab=tp_d}
T {207 ohm, DC gain about 1} 1760 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 1540 0 0 {name=RD2N
w=3u
l=2.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 1510 2 0 {name=l103 lab=tn_d}
C {lab_pin.sym} 1650 1570 2 0 {name=l104 lab=vss}
T {267 ohm, flattens the gain to 533 uA} 1760 1520 0 0 0.2 0.2 {}
