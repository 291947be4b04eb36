v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=nbias}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vnw}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {pewter-eye well bias} -400 -480 0 0 0.4 0.4 {}
T {Biases the n-well of the self-biased inverters that it serves. A replica inverter in that well is held at a current set by iref: where the replica falls short, MPD pulls the well below vdd, which forward-biases every PMOS in it and lowers its threshold. At tt, ff and ss at 95 C the replica is stronger than its target, MPD is off and the well sits at vdd through RW.} -400 -200 0 0 0.2 0.2 {}
T {The self-biased inverters draw a quarter of their typical current at ss, -10 C and 1.14 V, where the slicers no longer resolve within their clock phase. The forward bias is held to what MCL can draw through RW.} -400 -150 0 0 0.2 0.2 {}
T {Junction areas come from the kit model (as = 0, pre_layout). Nets inside the cell are under 30 um and carry no wire load.} -400 -110 0 0 0.2 0.2 {}
T {replica} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MRP
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 lab=r}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 2 0 {name=l3 lab=vnw}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=r}
T {two fingers of the inverters' 2.5 um unit, in the served well} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MRN
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=r}
C {lab_pin.sym} 20 210 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l8 lab=r}
T {Wn = Wp, input tied to output as in every stage} 110 160 0 0 0.2 0.2 {}
T {sense} 500 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MSP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 90 2 0 {name=l9 lab=s}
C {lab_pin.sym} 520 30 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 520 60 2 0 {name=l11 lab=vnw}
C {lab_pin.sym} 480 60 0 0 {name=l12 lab=r}
T {half of MRP, so it carries half the replica current} 610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MSD
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 150 2 0 {name=l13 lab=s}
C {lab_pin.sym} 520 210 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 520 180 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 480 180 0 0 {name=l16 lab=s}
T {narrow and long, holds s near r so MSP sees MRP's drain voltage} 610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MSM
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 290 2 0 {name=l17 lab=c}
C {lab_pin.sym} 520 350 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 520 320 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l20 lab=s}
T {matches MSD, long for a high-gain node c} 610 300 0 0 0.2 0.2 {}
T {target} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MTN
l=0.4u
w=0.15u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 2 0 {name=l21 lab=t}
C {lab_pin.sym} 1020 90 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 60 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 980 60 0 0 {name=l24 lab=nbias}
T {six trim DAC units, 20 uA: the replica held at 40 uA, between ss at 95 C (45 uA) and at -10 C (20 uA)} 1110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=MTD
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 210 2 0 {name=l25 lab=t}
C {lab_pin.sym} 1020 150 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1020 180 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 180 0 0 {name=l28 lab=t}
T {long for a high-gain node c} 1110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MTM
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 350 2 0 {name=l29 lab=c}
C {lab_pin.sym} 1020 290 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 320 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l32 lab=t}
T {matches MTD} 1110 300 0 0 0.2 0.2 {}
T {well pull-down} 1600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MPD
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 2 0 {name=l33 lab=vnw}
C {lab_pin.sym} 1620 90 2 0 {name=l34 lab=k}
C {lab_pin.sym} 1620 60 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l36 lab=c}
T {long and narrow, leaks under 1 uA at ss and 95 C with c low} 1710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=MCL
l=0.4u
w=0.15u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 150 2 0 {name=l37 lab=k}
C {lab_pin.sym} 1620 210 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 1620 180 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 1580 180 0 0 {name=l40 lab=nbias}
T {three trim DAC units, 10 uA at most} 1710 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 340 0 0 {name=RW
w=0.5u
l=86u
model=rppd
body=vdd
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 310 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1600 370 2 0 {name=l42 lab=vnw}
T {about 45 kohm, so 10 uA lowers the well by at most 0.45 V; drawn over an n-well at vdd, which keeps its body within the model's range} 1710 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=CW
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 450 2 0 {name=l43 lab=vnw}
C {lab_pin.sym} 1600 510 2 0 {name=l44 lab=vdd}
T {2.4 pF to vdd, so the well follows the supply and the loop settles on it} 1710 460 0 0 0.2 0.2 {}
