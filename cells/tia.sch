v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pd_in}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=pd_bias}
C {opin.sym} -400 -320 0 0 {name=p3 lab=main}
C {opin.sym} -400 -280 0 0 {name=p4 lab=dummy}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=vnw}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {pewter-eye TIA pair} -400 -480 0 0 0.4 0.4 {}
T {All inverters share one kind, L 0.13u with Wp = Wn, so every zero-current pivot sits at one voltage. Each inverter device is an array of 20 um units of eight 2.5 um fingers (stage 2 load: 22.5 um, nine fingers; stage 2 driver and stage 3 load: 15 um, six fingers), each unit its own instance, because the kit draws one length error per instance and a wide single instance would move all its fingers together. Smaller units match better but slow the lane deck, which holds three TIAs.} -400 -165 0 0 0.2 0.2 {}
T {Junction areas come from the kit model (as = 0, pre_layout). Apart from din, nets inside the cell are estimated under 30 um and carry no wire load.} -400 -115 0 0 0.2 0.2 {}
T {main chain} 0 -80 0 0 0.3 0.3 {}
T {stage 1, shunt feedback} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1P[4:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 lab=s1}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=vdda}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=pd_in}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vnw}
T {5 units, gm for Zin under 100 ohm} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M1N[4:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=s1}
C {lab_pin.sym} 20 210 2 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=pd_in}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
T {Wn = Wp sets the pivot} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RM1
w=4u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 2 0 {name=l9 lab=pd_in}
C {lab_pin.sym} 0 350 2 0 {name=l10 lab=s1}
T {about 730 ohm, 0.4k to main} 110 300 0 0 0.2 0.2 {}
T {stage 2, ratio 4/18} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=M2P[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 90 2 0 {name=l11 lab=s2}
C {lab_pin.sym} 520 30 2 0 {name=l12 lab=vdda}
C {lab_pin.sym} 480 60 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 520 60 2 0 {name=l14 lab=vnw}
T {two units of 15 um} 610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=M2N[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 150 2 0 {name=l15 lab=s2}
C {lab_pin.sym} 520 210 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 480 180 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 520 180 2 0 {name=l18 lab=vss}
T {two units of 15 um} 610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M2LP[5:0]
l=0.13u
w=22.5u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 350 2 0 {name=l19 lab=s2}
C {lab_pin.sym} 520 290 2 0 {name=l20 lab=vdda}
C {lab_pin.sym} 480 320 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 520 320 2 0 {name=l22 lab=vnw}
T {diode load, 6 units of 22.5 um} 610 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M2LN[5:0]
l=0.13u
w=22.5u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 410 2 0 {name=l23 lab=s2}
C {lab_pin.sym} 520 470 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 480 440 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 520 440 2 0 {name=l26 lab=vss}
T {diode load, 6 units of 22.5 um} 610 420 0 0 0.2 0.2 {}
T {stage 3, ratio 16/4} 1000 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=M3P[5:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 90 2 0 {name=l27 lab=main}
C {lab_pin.sym} 1020 30 2 0 {name=l28 lab=vdda}
C {lab_pin.sym} 980 60 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 1020 60 2 0 {name=l30 lab=vnw}
T {6 units} 1110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=M3N[5:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 150 2 0 {name=l31 lab=main}
C {lab_pin.sym} 1020 210 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 980 180 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 1020 180 2 0 {name=l34 lab=vss}
T {6 units} 1110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M3LP[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 350 2 0 {name=l35 lab=main}
C {lab_pin.sym} 1020 290 2 0 {name=l36 lab=vdda}
C {lab_pin.sym} 980 320 0 0 {name=l37 lab=main_gate}
C {lab_pin.sym} 1020 320 2 0 {name=l38 lab=vnw}
T {diode load, two units of 15 um, gates through RM3} 1110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=M3LN[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 410 2 0 {name=l39 lab=main}
C {lab_pin.sym} 1020 470 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 980 440 0 0 {name=l41 lab=main_gate}
C {lab_pin.sym} 1020 440 2 0 {name=l42 lab=vss}
T {diode load, two units of 15 um, gates through RM3} 1110 420 0 0 0.2 0.2 {}
T {dummy chain} 0 920 0 0 0.3 0.3 {}
T {stage 1, shunt feedback} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=D1P[4:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 2 0 {name=l43 lab=d1}
C {lab_pin.sym} 20 1030 2 0 {name=l44 lab=vdda}
C {lab_pin.sym} -20 1060 0 0 {name=l45 lab=din}
C {lab_pin.sym} 20 1060 2 0 {name=l46 lab=vnw}
T {5 units, gm for Zin under 100 ohm} 110 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=D1N[4:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1150 2 0 {name=l47 lab=d1}
C {lab_pin.sym} 20 1210 2 0 {name=l48 lab=vss}
C {lab_pin.sym} -20 1180 0 0 {name=l49 lab=din}
C {lab_pin.sym} 20 1180 2 0 {name=l50 lab=vss}
T {Wn = Wp sets the pivot} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RD1
w=4u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1290 2 0 {name=l51 lab=din}
C {lab_pin.sym} 0 1350 2 0 {name=l52 lab=d1}
T {same as RM1} 110 1300 0 0 0.2 0.2 {}
T {stage 2, ratio 4/18} 500 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1060 0 0 {name=D2P[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1090 2 0 {name=l53 lab=d2}
C {lab_pin.sym} 520 1030 2 0 {name=l54 lab=vdda}
C {lab_pin.sym} 480 1060 0 0 {name=l55 lab=d1}
C {lab_pin.sym} 520 1060 2 0 {name=l56 lab=vnw}
T {two units of 15 um} 610 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1180 0 0 {name=D2N[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1150 2 0 {name=l57 lab=d2}
C {lab_pin.sym} 520 1210 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 480 1180 0 0 {name=l59 lab=d1}
C {lab_pin.sym} 520 1180 2 0 {name=l60 lab=vss}
T {two units of 15 um} 610 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1320 0 0 {name=D2LP[5:0]
l=0.13u
w=22.5u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1350 2 0 {name=l61 lab=d2}
C {lab_pin.sym} 520 1290 2 0 {name=l62 lab=vdda}
C {lab_pin.sym} 480 1320 0 0 {name=l63 lab=d2}
C {lab_pin.sym} 520 1320 2 0 {name=l64 lab=vnw}
T {diode load, 6 units of 22.5 um} 610 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1440 0 0 {name=D2LN[5:0]
l=0.13u
w=22.5u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1410 2 0 {name=l65 lab=d2}
C {lab_pin.sym} 520 1470 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 480 1440 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 520 1440 2 0 {name=l68 lab=vss}
T {diode load, 6 units of 22.5 um} 610 1420 0 0 0.2 0.2 {}
T {stage 3, ratio 16/4} 1000 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1060 0 0 {name=D3P[5:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1090 2 0 {name=l69 lab=dummy}
C {lab_pin.sym} 1020 1030 2 0 {name=l70 lab=vdda}
C {lab_pin.sym} 980 1060 0 0 {name=l71 lab=d2}
C {lab_pin.sym} 1020 1060 2 0 {name=l72 lab=vnw}
T {6 units} 1110 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1180 0 0 {name=D3N[5:0]
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1150 2 0 {name=l73 lab=dummy}
C {lab_pin.sym} 1020 1210 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 980 1180 0 0 {name=l75 lab=d2}
C {lab_pin.sym} 1020 1180 2 0 {name=l76 lab=vss}
T {6 units} 1110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1320 0 0 {name=D3LP[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1350 2 0 {name=l77 lab=dummy}
C {lab_pin.sym} 1020 1290 2 0 {name=l78 lab=vdda}
C {lab_pin.sym} 980 1320 0 0 {name=l79 lab=dummy_gate}
C {lab_pin.sym} 1020 1320 2 0 {name=l80 lab=vnw}
T {diode load, two units of 15 um, gates through RD3} 1110 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=D3LN[1:0]
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1410 2 0 {name=l81 lab=dummy}
C {lab_pin.sym} 1020 1470 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 980 1440 0 0 {name=l83 lab=dummy_gate}
C {lab_pin.sym} 1020 1440 2 0 {name=l84 lab=vss}
T {diode load, two units of 15 um, gates through RD3} 1110 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 580 0 0 {name=RM3
w=1u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 550 2 0 {name=l200 lab=main}
C {lab_pin.sym} 1000 610 2 0 {name=l201 lab=main_gate}
T {about 1.06 kohm, the load turns inductive above 1 GHz} 1110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1580 0 0 {name=RD3
w=1u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1550 2 0 {name=l202 lab=dummy}
C {lab_pin.sym} 1000 1610 2 0 {name=l203 lab=dummy_gate}
T {same as RM3} 1110 1560 0 0 0.2 0.2 {}
T {RM3 and RD3 peak stage 3 at the same DC current. Stage 2 has no gate resistor, because its node sees the photocurrent through about 100 ohm and the resistor's own noise would count several times over there.} 0 1715 0 0 0.2 0.2 {}
T {Stage 2 scales current down by 4/18 and stage 3 up by 16/4. The driver curve of stage 2 then undoes the diode load curve of stage 3, so main stays linear up to 533 uA.} 0 1640 0 0 0.2 0.2 {}
T {The product 0.89 sits a little under one, which balances linearity between the slow and fast corners. Stage 1 carries the transimpedance, which keeps Rf large for noise.} 0 1665 0 0 0.2 0.2 {}
T {Stages 2 and 3 are three times their first width. The node between them sees stage 1 through about 100 ohm, so its noise and offset count most. The last 1.5 times is for bandwidth at the slow corner, where the self-biased stages draw half their typical current.} 0 1690 0 0 0.2 0.2 {}
T {mean current sense and mirror} 1600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=MS
l=1u
w=640u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 90 2 0 {name=l85 lab=sa}
C {lab_pin.sym} 1620 30 2 0 {name=l86 lab=vdda}
C {lab_pin.sym} 1580 60 0 0 {name=l87 lab=pd_bias}
C {lab_pin.sym} 1620 60 2 0 {name=l88 lab=vdda}
T {wide for a low Vsg, pd_bias above pd_in} 1710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CDEC
model=cap_cmim
w=25.8u
l=25.8u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1600 170 2 0 {name=l89 lab=pd_bias}
C {lab_pin.sym} 1600 230 2 0 {name=l90 lab=vdda}
T {4 pF, holds the cathode quiet} 1710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 340 0 0 {name=RMF
w=0.5u
l=112u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 310 2 0 {name=l91 lab=pd_bias}
C {lab_pin.sym} 1600 370 2 0 {name=l92 lab=mg}
T {58 kohm of the mean filter} 1710 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=CMF
model=cap_cmim
w=25.8u
l=25.8u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1600 450 2 0 {name=l93 lab=mg}
C {lab_pin.sym} 1600 510 2 0 {name=l94 lab=vdda}
T {2 pF, with MM gate 0.39 MHz} 1710 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=MM
l=1u
w=640u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 650 2 0 {name=l95 lab=mx}
C {lab_pin.sym} 1620 590 2 0 {name=l96 lab=vdda}
C {lab_pin.sym} 1580 620 0 0 {name=l97 lab=mg}
C {lab_pin.sym} 1620 620 2 0 {name=l98 lab=vdda}
T {matches MS} 1710 600 0 0 0.2 0.2 {}
T {Filter caps return to vdda, so supply steps leave the mirrored current alone.} 1600 700 0 0 0.2 0.2 {}
T {dummy input matching} 1600 920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1060 0 0 {name=CMP
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 1030 2 0 {name=l99 lab=din}
C {lab_pin.sym} 1600 1090 2 0 {name=l100 lab=vss}
T {150 fF, as the pad} 1710 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CMD
model=cap_cmim
w=3.8u
l=3.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 1170 2 0 {name=l101 lab=din}
C {lab_pin.sym} 1600 1230 2 0 {name=l102 lab=vdda}
T {22 fF, brings din to vdda up to the former 151 fF} 1710 1180 0 0 0.2 0.2 {}
C {capa.sym} 1600 1340 0 0 {name=CWD
m=1
value=5f
}
C {lab_pin.sym} 1600 1310 2 0 {name=l103 lab=din}
C {lab_pin.sym} 1600 1370 2 0 {name=l104 lab=vss}
T {wire-load estimate, mirror to dummy input} 1710 1320 0 0 0.2 0.2 {}
T {CMP and CMD were sized by a supply-disturbance run, so that main and dummy see a supply step alike. MMC replaced the drain of MM at din, and CMD was cut so that din keeps its 151 fF to vdda at 1 GHz.} 1600 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 60 0 0 {name=MSC
l=0.5u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 90 2 0 {name=l105 lab=pd_bias}
C {lab_pin.sym} 2020 30 2 0 {name=l106 lab=sa}
C {lab_pin.sym} 1980 60 0 0 {name=l107 lab=vc}
C {lab_pin.sym} 2020 60 2 0 {name=l108 lab=vdda}
T {sense cascode, MS gate stays at pd_bias} 2110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 620 0 0 {name=MMC
l=0.5u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 650 2 0 {name=l109 lab=din}
C {lab_pin.sym} 2020 590 2 0 {name=l110 lab=mx}
C {lab_pin.sym} 1980 620 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 2020 620 2 0 {name=l112 lab=vdda}
T {matches MSC, so MM's drain follows MS's} 2110 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 340 0 0 {name=RVT
w=0.5u
l=85.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 310 2 0 {name=l113 lab=vdda}
C {lab_pin.sym} 2000 370 2 0 {name=l114 lab=vc}
T {cascode gate at 0.43 vdda} 2110 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 480 0 0 {name=RVB
w=0.5u
l=64.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 450 2 0 {name=l115 lab=vc}
C {lab_pin.sym} 2000 510 2 0 {name=l116 lab=vss}
T {15 uA through the divider} 2110 460 0 0 0.2 0.2 {}
T {The cascodes hold both mirror drains at one voltage, so the mirror no longer depends on where din sits against pd_bias. vc must stay between pd_bias less one threshold and vdda less MS's overdrive and MSC's Vsg.} 1600 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 340 0 0 {name=RVTM
w=0.5u
l=85.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 310 2 0 {name=l117 lab=vdda}
C {lab_pin.sym} 2400 370 2 0 {name=l118 lab=vcm}
T {own divider for MMC} 2510 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 480 0 0 {name=RVBM
w=0.5u
l=64.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 450 2 0 {name=l119 lab=vcm}
C {lab_pin.sym} 2400 510 2 0 {name=l120 lab=vss}
T {same ratio as RVT and RVB} 2510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 620 0 0 {name=CVCM
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 590 2 0 {name=l121 lab=vcm}
C {lab_pin.sym} 2400 650 2 0 {name=l122 lab=vdda}
T {1 pF, MMC's gate follows vdda} 2510 600 0 0 0.2 0.2 {}
T {MSC and MMC have their own gate dividers. On one shared node, MSC's gate capacitance carried the photocurrent's edges across to MMC, and 2.6 % of the main signal reached the dummy output. CVCM holds MMC's gate to vdda, so a supply step moves MMC as it moves MM.} 2400 700 0 0 0.2 0.2 {}
