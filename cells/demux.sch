v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demux 1:4 per phase with divider} -900 -620 0 0 0.5 0.5 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=e1}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=e0}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=o1}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=o0}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=clk0}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=clk180}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=rst}
C {opin.sym} -900 -120 0 0 {name=p8 lab=d15}
C {opin.sym} -900 -80 0 0 {name=p9 lab=d14}
C {opin.sym} -900 -40 0 0 {name=p10 lab=d13}
C {opin.sym} -900 0 0 0 {name=p11 lab=d12}
C {opin.sym} -900 40 0 0 {name=p12 lab=d11}
C {opin.sym} -900 80 0 0 {name=p13 lab=d10}
C {opin.sym} -900 120 0 0 {name=p14 lab=d9}
C {opin.sym} -900 160 0 0 {name=p15 lab=d8}
C {opin.sym} -900 200 0 0 {name=p16 lab=d7}
C {opin.sym} -900 240 0 0 {name=p17 lab=d6}
C {opin.sym} -900 280 0 0 {name=p18 lab=d5}
C {opin.sym} -900 320 0 0 {name=p19 lab=d4}
C {opin.sym} -900 360 0 0 {name=p20 lab=d3}
C {opin.sym} -900 400 0 0 {name=p21 lab=d2}
C {opin.sym} -900 440 0 0 {name=p22 lab=d1}
C {opin.sym} -900 480 0 0 {name=p23 lab=d0}
C {opin.sym} -900 520 0 0 {name=p24 lab=clk250}
C {iopin.sym} -900 560 0 0 {name=p25 lab=vddd}
C {iopin.sym} -900 600 0 0 {name=p26 lab=vss}
T {reset synchroniser on clk0} -600 -500 0 0 0.3 0.3 {}
C {cells/demux_flop.sym} -500 -400 0 0 {name=xsync1}
C {lab_pin.sym} -560 -440 0 0 {name=l1001 lab=rst}
C {lab_pin.sym} -560 -420 0 0 {name=l1002 lab=clock_even_b}
C {lab_pin.sym} -560 -400 0 0 {name=l1003 lab=clock_even}
C {lab_pin.sym} -560 -380 0 0 {name=l1004 lab=clock_even}
C {lab_pin.sym} -560 -360 0 0 {name=l1005 lab=clock_even_b}
C {lab_pin.sym} -440 -440 0 1 {name=l1006 lab=rst1}
C {lab_pin.sym} -500 -480 0 0 {name=l1007 lab=vddd}
C {lab_pin.sym} -500 -320 0 0 {name=l1008 lab=vss}
C {cells/demux_flop.sym} -300 -400 0 0 {name=xsync2}
C {lab_pin.sym} -360 -440 0 0 {name=l1009 lab=rst1}
C {lab_pin.sym} -360 -420 0 0 {name=l1010 lab=clock_even_b}
C {lab_pin.sym} -360 -400 0 0 {name=l1011 lab=clock_even}
C {lab_pin.sym} -360 -380 0 0 {name=l1012 lab=clock_even}
C {lab_pin.sym} -360 -360 0 0 {name=l1013 lab=clock_even_b}
C {lab_pin.sym} -240 -440 0 1 {name=l1014 lab=rst2}
C {lab_pin.sym} -300 -480 0 0 {name=l1015 lab=vddd}
C {lab_pin.sym} -300 -320 0 0 {name=l1016 lab=vss}
T {divide by 4 on clk0, held at 00 by rst2} -600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MPq0a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -70 0 1 {name=l1017 lab=n_q0}
C {lab_pin.sym} -620 -100 0 0 {name=l1018 lab=q1}
C {lab_pin.sym} -580 -130 0 1 {name=l1019 lab=vddd}
C {lab_pin.sym} -580 -100 0 1 {name=l1020 lab=vddd}
T {stacked p at twice n} -530 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 20 0 0 {name=MPq0b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 50 0 1 {name=l1021 lab=q0_next}
C {lab_pin.sym} -620 20 0 0 {name=l1022 lab=rst2}
C {lab_pin.sym} -580 -10 0 1 {name=l1023 lab=n_q0}
C {lab_pin.sym} -580 20 0 1 {name=l1024 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 140 0 0 {name=MNq0a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 110 0 1 {name=l1025 lab=q0_next}
C {lab_pin.sym} -620 140 0 0 {name=l1026 lab=q1}
C {lab_pin.sym} -580 170 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} -580 140 0 1 {name=l1028 lab=vss}
T {minimum n} -530 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 140 0 0 {name=MNq0b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 110 0 1 {name=l1029 lab=q0_next}
C {lab_pin.sym} -420 140 0 0 {name=l1030 lab=rst2}
C {lab_pin.sym} -380 170 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} -380 140 0 1 {name=l1032 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPq1a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -70 0 1 {name=l1033 lab=n_q1}
C {lab_pin.sym} -220 -100 0 0 {name=l1034 lab=q0_b}
C {lab_pin.sym} -180 -130 0 1 {name=l1035 lab=vddd}
C {lab_pin.sym} -180 -100 0 1 {name=l1036 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 20 0 0 {name=MPq1b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 50 0 1 {name=l1037 lab=q1_next}
C {lab_pin.sym} -220 20 0 0 {name=l1038 lab=rst2}
C {lab_pin.sym} -180 -10 0 1 {name=l1039 lab=n_q1}
C {lab_pin.sym} -180 20 0 1 {name=l1040 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 140 0 0 {name=MNq1a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 110 0 1 {name=l1041 lab=q1_next}
C {lab_pin.sym} -220 140 0 0 {name=l1042 lab=q0_b}
C {lab_pin.sym} -180 170 0 1 {name=l1043 lab=vss}
C {lab_pin.sym} -180 140 0 1 {name=l1044 lab=vss}
T {as the q0 gate} -130 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNq1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 1 {name=l1045 lab=q1_next}
C {lab_pin.sym} -20 140 0 0 {name=l1046 lab=rst2}
C {lab_pin.sym} 20 170 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l1048 lab=vss}
C {cells/demux_flop.sym} -500 350 0 0 {name=xdiv0}
C {lab_pin.sym} -560 310 0 0 {name=l1049 lab=q0_next}
C {lab_pin.sym} -560 330 0 0 {name=l1050 lab=clock_even_b}
C {lab_pin.sym} -560 350 0 0 {name=l1051 lab=clock_even}
C {lab_pin.sym} -560 370 0 0 {name=l1052 lab=clock_even}
C {lab_pin.sym} -560 390 0 0 {name=l1053 lab=clock_even_b}
C {lab_pin.sym} -440 310 0 1 {name=l1054 lab=q0}
C {lab_pin.sym} -500 270 0 0 {name=l1055 lab=vddd}
C {lab_pin.sym} -500 430 0 0 {name=l1056 lab=vss}
C {cells/demux_flop.sym} -300 350 0 0 {name=xdiv1}
C {lab_pin.sym} -360 310 0 0 {name=l1057 lab=q1_next}
C {lab_pin.sym} -360 330 0 0 {name=l1058 lab=clock_even_b}
C {lab_pin.sym} -360 350 0 0 {name=l1059 lab=clock_even}
C {lab_pin.sym} -360 370 0 0 {name=l1060 lab=clock_even}
C {lab_pin.sym} -360 390 0 0 {name=l1061 lab=clock_even_b}
C {lab_pin.sym} -240 310 0 1 {name=l1062 lab=q1}
C {lab_pin.sym} -300 270 0 0 {name=l1063 lab=vddd}
C {lab_pin.sym} -300 430 0 0 {name=l1064 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPq0inv
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -70 0 1 {name=l1065 lab=q0_b}
C {lab_pin.sym} 80 -100 0 0 {name=l1066 lab=q0}
C {lab_pin.sym} 120 -130 0 1 {name=l1067 lab=vddd}
C {lab_pin.sym} 120 -100 0 1 {name=l1068 lab=vddd}
T {p/n 2} 170 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MNq0inv
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -10 0 1 {name=l1069 lab=q0_b}
C {lab_pin.sym} 80 20 0 0 {name=l1070 lab=q0}
C {lab_pin.sym} 120 50 0 1 {name=l1071 lab=vss}
C {lab_pin.sym} 120 20 0 1 {name=l1072 lab=vss}
T {minimum, two gate loads} 170 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPc250
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 230 0 1 {name=l1073 lab=clk250}
C {lab_pin.sym} 80 200 0 0 {name=l1074 lab=q1}
C {lab_pin.sym} 120 170 0 1 {name=l1075 lab=vddd}
C {lab_pin.sym} 120 200 0 1 {name=l1076 lab=vddd}
T {p/n 2} 170 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MNc250
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 290 0 1 {name=l1077 lab=clk250}
C {lab_pin.sym} 80 320 0 0 {name=l1078 lab=q1}
C {lab_pin.sym} 120 350 0 1 {name=l1079 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l1080 lab=vss}
T {drives 20 fF logic input} 170 310 0 0 0.15 0.15 {}
T {load strobe, registered on clk0 and retimed on clk180} 400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPsna
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 1 {name=l1081 lab=n_sn1}
C {lab_pin.sym} 380 -100 0 0 {name=l1082 lab=q0}
C {lab_pin.sym} 420 -130 0 1 {name=l1083 lab=vddd}
C {lab_pin.sym} 420 -100 0 1 {name=l1084 lab=vddd}
T {three stacked p at three times n} 470 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 0 0 {name=MPsnb
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 50 0 1 {name=l1085 lab=n_sn2}
C {lab_pin.sym} 380 20 0 0 {name=l1086 lab=q1}
C {lab_pin.sym} 420 -10 0 1 {name=l1087 lab=n_sn1}
C {lab_pin.sym} 420 20 0 1 {name=l1088 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=MPsnc
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l1089 lab=strobe_next}
C {lab_pin.sym} 380 140 0 0 {name=l1090 lab=rst2}
C {lab_pin.sym} 420 110 0 1 {name=l1091 lab=n_sn2}
C {lab_pin.sym} 420 140 0 1 {name=l1092 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MNsna
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 1 {name=l1093 lab=strobe_next}
C {lab_pin.sym} 380 260 0 0 {name=l1094 lab=q0}
C {lab_pin.sym} 420 290 0 1 {name=l1095 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l1096 lab=vss}
T {minimum n} 470 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNsnb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l1097 lab=strobe_next}
C {lab_pin.sym} 580 260 0 0 {name=l1098 lab=q1}
C {lab_pin.sym} 620 290 0 1 {name=l1099 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l1100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MNsnc
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l1101 lab=strobe_next}
C {lab_pin.sym} 780 260 0 0 {name=l1102 lab=rst2}
C {lab_pin.sym} 820 290 0 1 {name=l1103 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l1104 lab=vss}
C {cells/demux_flop.sym} 1000 0 0 0 {name=xstrobe}
C {lab_pin.sym} 940 -40 0 0 {name=l1105 lab=strobe_next}
C {lab_pin.sym} 940 -20 0 0 {name=l1106 lab=clock_even_b}
C {lab_pin.sym} 940 0 0 0 {name=l1107 lab=clock_even}
C {lab_pin.sym} 940 20 0 0 {name=l1108 lab=clock_even}
C {lab_pin.sym} 940 40 0 0 {name=l1109 lab=clock_even_b}
C {lab_pin.sym} 1060 -40 0 1 {name=l1110 lab=strobe_even}
C {lab_pin.sym} 1000 -80 0 0 {name=l1111 lab=vddd}
C {lab_pin.sym} 1000 80 0 0 {name=l1112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPseb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -70 0 1 {name=l1113 lab=strobe_even_b}
C {lab_pin.sym} 1180 -100 0 0 {name=l1114 lab=strobe_even}
C {lab_pin.sym} 1220 -130 0 1 {name=l1115 lab=vddd}
C {lab_pin.sym} 1220 -100 0 1 {name=l1116 lab=vddd}
T {p/n 2} 1270 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=MNseb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -10 0 1 {name=l1117 lab=strobe_even_b}
C {lab_pin.sym} 1180 20 0 0 {name=l1118 lab=strobe_even}
C {lab_pin.sym} 1220 50 0 1 {name=l1119 lab=vss}
C {lab_pin.sym} 1220 20 0 1 {name=l1120 lab=vss}
T {one gate load} 1270 10 0 0 0.15 0.15 {}
C {cells/demux_flop.sym} 1000 350 0 0 {name=xretime}
C {lab_pin.sym} 940 310 0 0 {name=l1121 lab=strobe_even}
C {lab_pin.sym} 940 330 0 0 {name=l1122 lab=clock_odd_b}
C {lab_pin.sym} 940 350 0 0 {name=l1123 lab=clock_odd}
C {lab_pin.sym} 940 370 0 0 {name=l1124 lab=clock_odd}
C {lab_pin.sym} 940 390 0 0 {name=l1125 lab=clock_odd_b}
C {lab_pin.sym} 1060 310 0 1 {name=l1126 lab=strobe_odd}
C {lab_pin.sym} 1000 270 0 0 {name=l1127 lab=vddd}
C {lab_pin.sym} 1000 430 0 0 {name=l1128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPsob
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 280 0 1 {name=l1129 lab=strobe_odd_b}
C {lab_pin.sym} 1180 250 0 0 {name=l1130 lab=strobe_odd}
C {lab_pin.sym} 1220 220 0 1 {name=l1131 lab=vddd}
C {lab_pin.sym} 1220 250 0 1 {name=l1132 lab=vddd}
T {p/n 2} 1270 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 370 0 0 {name=MNsob
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 340 0 1 {name=l1133 lab=strobe_odd_b}
C {lab_pin.sym} 1180 370 0 0 {name=l1134 lab=strobe_odd}
C {lab_pin.sym} 1220 400 0 1 {name=l1135 lab=vss}
C {lab_pin.sym} 1220 370 0 1 {name=l1136 lab=vss}
T {one gate load} 1270 360 0 0 0.15 0.15 {}
T {clock drivers shared by each phase's flops} 1600 -500 0 0 0.3 0.3 {}
T {control flops on the first two stages, shift and output registers on the last two} 1600 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPce
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -270 0 1 {name=l1137 lab=clock_even_b}
C {lab_pin.sym} 1580 -300 0 0 {name=l1138 lab=clk0}
C {lab_pin.sym} 1620 -330 0 1 {name=l1139 lab=vddd}
C {lab_pin.sym} 1620 -300 0 1 {name=l1140 lab=vddd}
T {p/n 2} 1670 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MNce
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -210 0 1 {name=l1141 lab=clock_even_b}
C {lab_pin.sym} 1580 -180 0 0 {name=l1142 lab=clk0}
C {lab_pin.sym} 1620 -150 0 1 {name=l1143 lab=vss}
C {lab_pin.sym} 1620 -180 0 1 {name=l1144 lab=vss}
T {five flops and one stage} 1670 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MPde
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -270 0 1 {name=l1145 lab=clock_even}
C {lab_pin.sym} 1880 -300 0 0 {name=l1146 lab=clock_even_b}
C {lab_pin.sym} 1920 -330 0 1 {name=l1147 lab=vddd}
C {lab_pin.sym} 1920 -300 0 1 {name=l1148 lab=vddd}
T {p/n 2} 1970 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=MNde
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -210 0 1 {name=l1149 lab=clock_even}
C {lab_pin.sym} 1880 -180 0 0 {name=l1150 lab=clock_even_b}
C {lab_pin.sym} 1920 -150 0 1 {name=l1151 lab=vss}
C {lab_pin.sym} 1920 -180 0 1 {name=l1152 lab=vss}
T {five flops and two stages} 1970 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPsheb
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -270 0 1 {name=l1153 lab=shift_even_b}
C {lab_pin.sym} 2180 -300 0 0 {name=l1154 lab=clock_even}
C {lab_pin.sym} 2220 -330 0 1 {name=l1155 lab=vddd}
C {lab_pin.sym} 2220 -300 0 1 {name=l1156 lab=vddd}
T {p/n 2} 2270 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -180 0 0 {name=MNsheb
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -210 0 1 {name=l1157 lab=shift_even_b}
C {lab_pin.sym} 2180 -180 0 0 {name=l1158 lab=clock_even}
C {lab_pin.sym} 2220 -150 0 1 {name=l1159 lab=vss}
C {lab_pin.sym} 2220 -180 0 1 {name=l1160 lab=vss}
T {16 flops, wire and one stage} 2270 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MPshe
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -270 0 1 {name=l1161 lab=shift_even}
C {lab_pin.sym} 2480 -300 0 0 {name=l1162 lab=shift_even_b}
C {lab_pin.sym} 2520 -330 0 1 {name=l1163 lab=vddd}
C {lab_pin.sym} 2520 -300 0 1 {name=l1164 lab=vddd}
T {p/n 2} 2570 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -180 0 0 {name=MNshe
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -210 0 1 {name=l1165 lab=shift_even}
C {lab_pin.sym} 2480 -180 0 0 {name=l1166 lab=shift_even_b}
C {lab_pin.sym} 2520 -150 0 1 {name=l1167 lab=vss}
C {lab_pin.sym} 2520 -180 0 1 {name=l1168 lab=vss}
T {16 flops and wire, fast so that the masters close well before q moves} 2570 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPco
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l1169 lab=clock_odd_b}
C {lab_pin.sym} 1580 0 0 0 {name=l1170 lab=clk180}
C {lab_pin.sym} 1620 -30 0 1 {name=l1171 lab=vddd}
C {lab_pin.sym} 1620 0 0 1 {name=l1172 lab=vddd}
T {one control flop} 1670 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MNco
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 90 0 1 {name=l1173 lab=clock_odd_b}
C {lab_pin.sym} 1580 120 0 0 {name=l1174 lab=clk180}
C {lab_pin.sym} 1620 150 0 1 {name=l1175 lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l1176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPdo
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 30 0 1 {name=l1177 lab=clock_odd}
C {lab_pin.sym} 1880 0 0 0 {name=l1178 lab=clock_odd_b}
C {lab_pin.sym} 1920 -30 0 1 {name=l1179 lab=vddd}
C {lab_pin.sym} 1920 0 0 1 {name=l1180 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=MNdo
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 90 0 1 {name=l1181 lab=clock_odd}
C {lab_pin.sym} 1880 120 0 0 {name=l1182 lab=clock_odd_b}
C {lab_pin.sym} 1920 150 0 1 {name=l1183 lab=vss}
C {lab_pin.sym} 1920 120 0 1 {name=l1184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPshob
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 30 0 1 {name=l1185 lab=shift_odd_b}
C {lab_pin.sym} 2180 0 0 0 {name=l1186 lab=clock_odd}
C {lab_pin.sym} 2220 -30 0 1 {name=l1187 lab=vddd}
C {lab_pin.sym} 2220 0 0 1 {name=l1188 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=MNshob
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 90 0 1 {name=l1189 lab=shift_odd_b}
C {lab_pin.sym} 2180 120 0 0 {name=l1190 lab=clock_odd}
C {lab_pin.sym} 2220 150 0 1 {name=l1191 lab=vss}
C {lab_pin.sym} 2220 120 0 1 {name=l1192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPsho
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 30 0 1 {name=l1193 lab=shift_odd}
C {lab_pin.sym} 2480 0 0 0 {name=l1194 lab=shift_odd_b}
C {lab_pin.sym} 2520 -30 0 1 {name=l1195 lab=vddd}
C {lab_pin.sym} 2520 0 0 1 {name=l1196 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 120 0 0 {name=MNsho
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 90 0 1 {name=l1197 lab=shift_odd}
C {lab_pin.sym} 2480 120 0 0 {name=l1198 lab=shift_odd_b}
C {lab_pin.sym} 2520 150 0 1 {name=l1199 lab=vss}
C {lab_pin.sym} 2520 120 0 1 {name=l1200 lab=vss}
T {output register masters open while the clock is low and the strobe is high} 1600 300 0 0 0.3 0.3 {}
T {they close on the rising edge, with the same stage count as the shift register} 1600 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPlea
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 530 0 1 {name=l1201 lab=n_le}
C {lab_pin.sym} 1580 500 0 0 {name=l1202 lab=clock_even}
C {lab_pin.sym} 1620 470 0 1 {name=l1203 lab=vddd}
C {lab_pin.sym} 1620 500 0 1 {name=l1204 lab=vddd}
T {stacked p} 1670 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=MPleb
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 650 0 1 {name=l1205 lab=load_even}
C {lab_pin.sym} 1580 620 0 0 {name=l1206 lab=strobe_even_b}
C {lab_pin.sym} 1620 590 0 1 {name=l1207 lab=n_le}
C {lab_pin.sym} 1620 620 0 1 {name=l1208 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 740 0 0 {name=MNlea
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 710 0 1 {name=l1209 lab=load_even}
C {lab_pin.sym} 1580 740 0 0 {name=l1210 lab=clock_even}
C {lab_pin.sym} 1620 770 0 1 {name=l1211 lab=vss}
C {lab_pin.sym} 1620 740 0 1 {name=l1212 lab=vss}
T {closes the masters ahead of the shift register} 1670 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 740 0 0 {name=MNleb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 710 0 1 {name=l1213 lab=load_even}
C {lab_pin.sym} 1880 740 0 0 {name=l1214 lab=strobe_even_b}
C {lab_pin.sym} 1920 770 0 1 {name=l1215 lab=vss}
C {lab_pin.sym} 1920 740 0 1 {name=l1216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPleinv
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 530 0 1 {name=l1217 lab=load_even_b}
C {lab_pin.sym} 2180 500 0 0 {name=l1218 lab=load_even}
C {lab_pin.sym} 2220 470 0 1 {name=l1219 lab=vddd}
C {lab_pin.sym} 2220 500 0 1 {name=l1220 lab=vddd}
T {p/n 2} 2270 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 620 0 0 {name=MNleinv
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 590 0 1 {name=l1221 lab=load_even_b}
C {lab_pin.sym} 2180 620 0 0 {name=l1222 lab=load_even}
C {lab_pin.sym} 2220 650 0 1 {name=l1223 lab=vss}
C {lab_pin.sym} 2220 620 0 1 {name=l1224 lab=vss}
T {closes the p side by the time shift_even rises} 2270 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPloa
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 930 0 1 {name=l1225 lab=n_lo}
C {lab_pin.sym} 1580 900 0 0 {name=l1226 lab=clock_odd}
C {lab_pin.sym} 1620 870 0 1 {name=l1227 lab=vddd}
C {lab_pin.sym} 1620 900 0 1 {name=l1228 lab=vddd}
T {as on clk0} 1670 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1020 0 0 {name=MPlob
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1050 0 1 {name=l1229 lab=load_odd}
C {lab_pin.sym} 1580 1020 0 0 {name=l1230 lab=strobe_odd_b}
C {lab_pin.sym} 1620 990 0 1 {name=l1231 lab=n_lo}
C {lab_pin.sym} 1620 1020 0 1 {name=l1232 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1140 0 0 {name=MNloa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1110 0 1 {name=l1233 lab=load_odd}
C {lab_pin.sym} 1580 1140 0 0 {name=l1234 lab=clock_odd}
C {lab_pin.sym} 1620 1170 0 1 {name=l1235 lab=vss}
C {lab_pin.sym} 1620 1140 0 1 {name=l1236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1140 0 0 {name=MNlob
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1110 0 1 {name=l1237 lab=load_odd}
C {lab_pin.sym} 1880 1140 0 0 {name=l1238 lab=strobe_odd_b}
C {lab_pin.sym} 1920 1170 0 1 {name=l1239 lab=vss}
C {lab_pin.sym} 1920 1140 0 1 {name=l1240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MPloinv
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 930 0 1 {name=l1241 lab=load_odd_b}
C {lab_pin.sym} 2180 900 0 0 {name=l1242 lab=load_odd}
C {lab_pin.sym} 2220 870 0 1 {name=l1243 lab=vddd}
C {lab_pin.sym} 2220 900 0 1 {name=l1244 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1020 0 0 {name=MNloinv
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 990 0 1 {name=l1245 lab=load_odd_b}
C {lab_pin.sym} 2180 1020 0 0 {name=l1246 lab=load_odd}
C {lab_pin.sym} 2220 1050 0 1 {name=l1247 lab=vss}
C {lab_pin.sym} 2220 1020 0 1 {name=l1248 lab=vss}
C {capa.sym} 2700 600 0 0 {name=Cw1
m=1
value=10f}
C {lab_pin.sym} 2700 570 0 0 {name=l1249 lab=shift_even}
C {lab_pin.sym} 2700 630 0 0 {name=l1250 lab=vss}
T {wire-load estimate} 2730 590 0 0 0.15 0.15 {}
C {capa.sym} 2900 600 0 0 {name=Cw2
m=1
value=10f}
C {lab_pin.sym} 2900 570 0 0 {name=l1251 lab=shift_even_b}
C {lab_pin.sym} 2900 630 0 0 {name=l1252 lab=vss}
T {wire-load estimate} 2930 590 0 0 0.15 0.15 {}
C {capa.sym} 3100 600 0 0 {name=Cw3
m=1
value=10f}
C {lab_pin.sym} 3100 570 0 0 {name=l1253 lab=load_even}
C {lab_pin.sym} 3100 630 0 0 {name=l1254 lab=vss}
T {wire-load estimate} 3130 590 0 0 0.15 0.15 {}
C {capa.sym} 3300 600 0 0 {name=Cw4
m=1
value=10f}
C {lab_pin.sym} 3300 570 0 0 {name=l1255 lab=load_even_b}
C {lab_pin.sym} 3300 630 0 0 {name=l1256 lab=vss}
T {wire-load estimate} 3330 590 0 0 0.15 0.15 {}
C {capa.sym} 3500 600 0 0 {name=Cw5
m=1
value=10f}
C {lab_pin.sym} 3500 570 0 0 {name=l1257 lab=shift_odd}
C {lab_pin.sym} 3500 630 0 0 {name=l1258 lab=vss}
T {wire-load estimate} 3530 590 0 0 0.15 0.15 {}
C {capa.sym} 3700 600 0 0 {name=Cw6
m=1
value=10f}
C {lab_pin.sym} 3700 570 0 0 {name=l1259 lab=shift_odd_b}
C {lab_pin.sym} 3700 630 0 0 {name=l1260 lab=vss}
T {wire-load estimate} 3730 590 0 0 0.15 0.15 {}
C {capa.sym} 3900 600 0 0 {name=Cw7
m=1
value=10f}
C {lab_pin.sym} 3900 570 0 0 {name=l1261 lab=load_odd}
C {lab_pin.sym} 3900 630 0 0 {name=l1262 lab=vss}
T {wire-load estimate} 3930 590 0 0 0.15 0.15 {}
C {capa.sym} 4100 600 0 0 {name=Cw8
m=1
value=10f}
C {lab_pin.sym} 4100 570 0 0 {name=l1263 lab=load_odd_b}
C {lab_pin.sym} 4100 630 0 0 {name=l1264 lab=vss}
T {wire-load estimate} 4130 590 0 0 0.15 0.15 {}
T {even shift register and output register} -600 1400 0 0 0.3 0.3 {}
T {odd shift register and output register} 1400 1400 0 0 0.3 0.3 {}
C {cells/demux_shift_flop.sym} -500 1600 0 0 {name=xe1_s0}
C {lab_pin.sym} -560 1560 0 0 {name=l1265 lab=e1}
C {lab_pin.sym} -560 1580 0 0 {name=l1266 lab=shift_even_b}
C {lab_pin.sym} -560 1600 0 0 {name=l1267 lab=shift_even}
C {lab_pin.sym} -560 1620 0 0 {name=l1268 lab=shift_even}
C {lab_pin.sym} -560 1640 0 0 {name=l1269 lab=shift_even_b}
C {lab_pin.sym} -440 1560 0 1 {name=l1270 lab=e1_s0}
C {lab_pin.sym} -500 1520 0 0 {name=l1271 lab=vddd}
C {lab_pin.sym} -500 1680 0 0 {name=l1272 lab=vss}
C {cells/demux_flop.sym} -200 1600 0 0 {name=xe1_l0}
C {lab_pin.sym} -260 1560 0 0 {name=l1273 lab=e1_s0}
C {lab_pin.sym} -260 1580 0 0 {name=l1274 lab=load_even}
C {lab_pin.sym} -260 1600 0 0 {name=l1275 lab=load_even_b}
C {lab_pin.sym} -260 1620 0 0 {name=l1276 lab=shift_even}
C {lab_pin.sym} -260 1640 0 0 {name=l1277 lab=shift_even_b}
C {lab_pin.sym} -140 1560 0 1 {name=l1278 lab=d3}
C {lab_pin.sym} -200 1520 0 0 {name=l1279 lab=vddd}
C {lab_pin.sym} -200 1680 0 0 {name=l1280 lab=vss}
C {cells/demux_shift_flop.sym} -500 1900 0 0 {name=xe1_s1}
C {lab_pin.sym} -560 1860 0 0 {name=l1281 lab=e1_s0}
C {lab_pin.sym} -560 1880 0 0 {name=l1282 lab=shift_even_b}
C {lab_pin.sym} -560 1900 0 0 {name=l1283 lab=shift_even}
C {lab_pin.sym} -560 1920 0 0 {name=l1284 lab=shift_even}
C {lab_pin.sym} -560 1940 0 0 {name=l1285 lab=shift_even_b}
C {lab_pin.sym} -440 1860 0 1 {name=l1286 lab=e1_s1}
C {lab_pin.sym} -500 1820 0 0 {name=l1287 lab=vddd}
C {lab_pin.sym} -500 1980 0 0 {name=l1288 lab=vss}
C {cells/demux_flop.sym} -200 1900 0 0 {name=xe1_l1}
C {lab_pin.sym} -260 1860 0 0 {name=l1289 lab=e1_s1}
C {lab_pin.sym} -260 1880 0 0 {name=l1290 lab=load_even}
C {lab_pin.sym} -260 1900 0 0 {name=l1291 lab=load_even_b}
C {lab_pin.sym} -260 1920 0 0 {name=l1292 lab=shift_even}
C {lab_pin.sym} -260 1940 0 0 {name=l1293 lab=shift_even_b}
C {lab_pin.sym} -140 1860 0 1 {name=l1294 lab=d7}
C {lab_pin.sym} -200 1820 0 0 {name=l1295 lab=vddd}
C {lab_pin.sym} -200 1980 0 0 {name=l1296 lab=vss}
C {cells/demux_shift_flop.sym} -500 2200 0 0 {name=xe1_s2}
C {lab_pin.sym} -560 2160 0 0 {name=l1297 lab=e1_s1}
C {lab_pin.sym} -560 2180 0 0 {name=l1298 lab=shift_even_b}
C {lab_pin.sym} -560 2200 0 0 {name=l1299 lab=shift_even}
C {lab_pin.sym} -560 2220 0 0 {name=l1300 lab=shift_even}
C {lab_pin.sym} -560 2240 0 0 {name=l1301 lab=shift_even_b}
C {lab_pin.sym} -440 2160 0 1 {name=l1302 lab=e1_s2}
C {lab_pin.sym} -500 2120 0 0 {name=l1303 lab=vddd}
C {lab_pin.sym} -500 2280 0 0 {name=l1304 lab=vss}
C {cells/demux_flop.sym} -200 2200 0 0 {name=xe1_l2}
C {lab_pin.sym} -260 2160 0 0 {name=l1305 lab=e1_s2}
C {lab_pin.sym} -260 2180 0 0 {name=l1306 lab=load_even}
C {lab_pin.sym} -260 2200 0 0 {name=l1307 lab=load_even_b}
C {lab_pin.sym} -260 2220 0 0 {name=l1308 lab=shift_even}
C {lab_pin.sym} -260 2240 0 0 {name=l1309 lab=shift_even_b}
C {lab_pin.sym} -140 2160 0 1 {name=l1310 lab=d11}
C {lab_pin.sym} -200 2120 0 0 {name=l1311 lab=vddd}
C {lab_pin.sym} -200 2280 0 0 {name=l1312 lab=vss}
C {cells/demux_shift_flop.sym} -500 2500 0 0 {name=xe1_s3}
C {lab_pin.sym} -560 2460 0 0 {name=l1313 lab=e1_s2}
C {lab_pin.sym} -560 2480 0 0 {name=l1314 lab=shift_even_b}
C {lab_pin.sym} -560 2500 0 0 {name=l1315 lab=shift_even}
C {lab_pin.sym} -560 2520 0 0 {name=l1316 lab=shift_even}
C {lab_pin.sym} -560 2540 0 0 {name=l1317 lab=shift_even_b}
C {lab_pin.sym} -440 2460 0 1 {name=l1318 lab=e1_s3}
C {lab_pin.sym} -500 2420 0 0 {name=l1319 lab=vddd}
C {lab_pin.sym} -500 2580 0 0 {name=l1320 lab=vss}
C {cells/demux_flop.sym} -200 2500 0 0 {name=xe1_l3}
C {lab_pin.sym} -260 2460 0 0 {name=l1321 lab=e1_s3}
C {lab_pin.sym} -260 2480 0 0 {name=l1322 lab=load_even}
C {lab_pin.sym} -260 2500 0 0 {name=l1323 lab=load_even_b}
C {lab_pin.sym} -260 2520 0 0 {name=l1324 lab=shift_even}
C {lab_pin.sym} -260 2540 0 0 {name=l1325 lab=shift_even_b}
C {lab_pin.sym} -140 2460 0 1 {name=l1326 lab=d15}
C {lab_pin.sym} -200 2420 0 0 {name=l1327 lab=vddd}
C {lab_pin.sym} -200 2580 0 0 {name=l1328 lab=vss}
C {cells/demux_shift_flop.sym} 200 1600 0 0 {name=xe0_s0}
C {lab_pin.sym} 140 1560 0 0 {name=l1329 lab=e0}
C {lab_pin.sym} 140 1580 0 0 {name=l1330 lab=shift_even_b}
C {lab_pin.sym} 140 1600 0 0 {name=l1331 lab=shift_even}
C {lab_pin.sym} 140 1620 0 0 {name=l1332 lab=shift_even}
C {lab_pin.sym} 140 1640 0 0 {name=l1333 lab=shift_even_b}
C {lab_pin.sym} 260 1560 0 1 {name=l1334 lab=e0_s0}
C {lab_pin.sym} 200 1520 0 0 {name=l1335 lab=vddd}
C {lab_pin.sym} 200 1680 0 0 {name=l1336 lab=vss}
C {cells/demux_flop.sym} 500 1600 0 0 {name=xe0_l0}
C {lab_pin.sym} 440 1560 0 0 {name=l1337 lab=e0_s0}
C {lab_pin.sym} 440 1580 0 0 {name=l1338 lab=load_even}
C {lab_pin.sym} 440 1600 0 0 {name=l1339 lab=load_even_b}
C {lab_pin.sym} 440 1620 0 0 {name=l1340 lab=shift_even}
C {lab_pin.sym} 440 1640 0 0 {name=l1341 lab=shift_even_b}
C {lab_pin.sym} 560 1560 0 1 {name=l1342 lab=d2}
C {lab_pin.sym} 500 1520 0 0 {name=l1343 lab=vddd}
C {lab_pin.sym} 500 1680 0 0 {name=l1344 lab=vss}
C {cells/demux_shift_flop.sym} 200 1900 0 0 {name=xe0_s1}
C {lab_pin.sym} 140 1860 0 0 {name=l1345 lab=e0_s0}
C {lab_pin.sym} 140 1880 0 0 {name=l1346 lab=shift_even_b}
C {lab_pin.sym} 140 1900 0 0 {name=l1347 lab=shift_even}
C {lab_pin.sym} 140 1920 0 0 {name=l1348 lab=shift_even}
C {lab_pin.sym} 140 1940 0 0 {name=l1349 lab=shift_even_b}
C {lab_pin.sym} 260 1860 0 1 {name=l1350 lab=e0_s1}
C {lab_pin.sym} 200 1820 0 0 {name=l1351 lab=vddd}
C {lab_pin.sym} 200 1980 0 0 {name=l1352 lab=vss}
C {cells/demux_flop.sym} 500 1900 0 0 {name=xe0_l1}
C {lab_pin.sym} 440 1860 0 0 {name=l1353 lab=e0_s1}
C {lab_pin.sym} 440 1880 0 0 {name=l1354 lab=load_even}
C {lab_pin.sym} 440 1900 0 0 {name=l1355 lab=load_even_b}
C {lab_pin.sym} 440 1920 0 0 {name=l1356 lab=shift_even}
C {lab_pin.sym} 440 1940 0 0 {name=l1357 lab=shift_even_b}
C {lab_pin.sym} 560 1860 0 1 {name=l1358 lab=d6}
C {lab_pin.sym} 500 1820 0 0 {name=l1359 lab=vddd}
C {lab_pin.sym} 500 1980 0 0 {name=l1360 lab=vss}
C {cells/demux_shift_flop.sym} 200 2200 0 0 {name=xe0_s2}
C {lab_pin.sym} 140 2160 0 0 {name=l1361 lab=e0_s1}
C {lab_pin.sym} 140 2180 0 0 {name=l1362 lab=shift_even_b}
C {lab_pin.sym} 140 2200 0 0 {name=l1363 lab=shift_even}
C {lab_pin.sym} 140 2220 0 0 {name=l1364 lab=shift_even}
C {lab_pin.sym} 140 2240 0 0 {name=l1365 lab=shift_even_b}
C {lab_pin.sym} 260 2160 0 1 {name=l1366 lab=e0_s2}
C {lab_pin.sym} 200 2120 0 0 {name=l1367 lab=vddd}
C {lab_pin.sym} 200 2280 0 0 {name=l1368 lab=vss}
C {cells/demux_flop.sym} 500 2200 0 0 {name=xe0_l2}
C {lab_pin.sym} 440 2160 0 0 {name=l1369 lab=e0_s2}
C {lab_pin.sym} 440 2180 0 0 {name=l1370 lab=load_even}
C {lab_pin.sym} 440 2200 0 0 {name=l1371 lab=load_even_b}
C {lab_pin.sym} 440 2220 0 0 {name=l1372 lab=shift_even}
C {lab_pin.sym} 440 2240 0 0 {name=l1373 lab=shift_even_b}
C {lab_pin.sym} 560 2160 0 1 {name=l1374 lab=d10}
C {lab_pin.sym} 500 2120 0 0 {name=l1375 lab=vddd}
C {lab_pin.sym} 500 2280 0 0 {name=l1376 lab=vss}
C {cells/demux_shift_flop.sym} 200 2500 0 0 {name=xe0_s3}
C {lab_pin.sym} 140 2460 0 0 {name=l1377 lab=e0_s2}
C {lab_pin.sym} 140 2480 0 0 {name=l1378 lab=shift_even_b}
C {lab_pin.sym} 140 2500 0 0 {name=l1379 lab=shift_even}
C {lab_pin.sym} 140 2520 0 0 {name=l1380 lab=shift_even}
C {lab_pin.sym} 140 2540 0 0 {name=l1381 lab=shift_even_b}
C {lab_pin.sym} 260 2460 0 1 {name=l1382 lab=e0_s3}
C {lab_pin.sym} 200 2420 0 0 {name=l1383 lab=vddd}
C {lab_pin.sym} 200 2580 0 0 {name=l1384 lab=vss}
C {cells/demux_flop.sym} 500 2500 0 0 {name=xe0_l3}
C {lab_pin.sym} 440 2460 0 0 {name=l1385 lab=e0_s3}
C {lab_pin.sym} 440 2480 0 0 {name=l1386 lab=load_even}
C {lab_pin.sym} 440 2500 0 0 {name=l1387 lab=load_even_b}
C {lab_pin.sym} 440 2520 0 0 {name=l1388 lab=shift_even}
C {lab_pin.sym} 440 2540 0 0 {name=l1389 lab=shift_even_b}
C {lab_pin.sym} 560 2460 0 1 {name=l1390 lab=d14}
C {lab_pin.sym} 500 2420 0 0 {name=l1391 lab=vddd}
C {lab_pin.sym} 500 2580 0 0 {name=l1392 lab=vss}
C {cells/demux_shift_flop.sym} 1500 1600 0 0 {name=xo1_s0}
C {lab_pin.sym} 1440 1560 0 0 {name=l1393 lab=o1}
C {lab_pin.sym} 1440 1580 0 0 {name=l1394 lab=shift_odd_b}
C {lab_pin.sym} 1440 1600 0 0 {name=l1395 lab=shift_odd}
C {lab_pin.sym} 1440 1620 0 0 {name=l1396 lab=shift_odd}
C {lab_pin.sym} 1440 1640 0 0 {name=l1397 lab=shift_odd_b}
C {lab_pin.sym} 1560 1560 0 1 {name=l1398 lab=o1_s0}
C {lab_pin.sym} 1500 1520 0 0 {name=l1399 lab=vddd}
C {lab_pin.sym} 1500 1680 0 0 {name=l1400 lab=vss}
C {cells/demux_flop.sym} 1800 1600 0 0 {name=xo1_l0}
C {lab_pin.sym} 1740 1560 0 0 {name=l1401 lab=o1_s0}
C {lab_pin.sym} 1740 1580 0 0 {name=l1402 lab=load_odd}
C {lab_pin.sym} 1740 1600 0 0 {name=l1403 lab=load_odd_b}
C {lab_pin.sym} 1740 1620 0 0 {name=l1404 lab=shift_odd}
C {lab_pin.sym} 1740 1640 0 0 {name=l1405 lab=shift_odd_b}
C {lab_pin.sym} 1860 1560 0 1 {name=l1406 lab=d1}
C {lab_pin.sym} 1800 1520 0 0 {name=l1407 lab=vddd}
C {lab_pin.sym} 1800 1680 0 0 {name=l1408 lab=vss}
C {cells/demux_shift_flop.sym} 1500 1900 0 0 {name=xo1_s1}
C {lab_pin.sym} 1440 1860 0 0 {name=l1409 lab=o1_s0}
C {lab_pin.sym} 1440 1880 0 0 {name=l1410 lab=shift_odd_b}
C {lab_pin.sym} 1440 1900 0 0 {name=l1411 lab=shift_odd}
C {lab_pin.sym} 1440 1920 0 0 {name=l1412 lab=shift_odd}
C {lab_pin.sym} 1440 1940 0 0 {name=l1413 lab=shift_odd_b}
C {lab_pin.sym} 1560 1860 0 1 {name=l1414 lab=o1_s1}
C {lab_pin.sym} 1500 1820 0 0 {name=l1415 lab=vddd}
C {lab_pin.sym} 1500 1980 0 0 {name=l1416 lab=vss}
C {cells/demux_flop.sym} 1800 1900 0 0 {name=xo1_l1}
C {lab_pin.sym} 1740 1860 0 0 {name=l1417 lab=o1_s1}
C {lab_pin.sym} 1740 1880 0 0 {name=l1418 lab=load_odd}
C {lab_pin.sym} 1740 1900 0 0 {name=l1419 lab=load_odd_b}
C {lab_pin.sym} 1740 1920 0 0 {name=l1420 lab=shift_odd}
C {lab_pin.sym} 1740 1940 0 0 {name=l1421 lab=shift_odd_b}
C {lab_pin.sym} 1860 1860 0 1 {name=l1422 lab=d5}
C {lab_pin.sym} 1800 1820 0 0 {name=l1423 lab=vddd}
C {lab_pin.sym} 1800 1980 0 0 {name=l1424 lab=vss}
C {cells/demux_shift_flop.sym} 1500 2200 0 0 {name=xo1_s2}
C {lab_pin.sym} 1440 2160 0 0 {name=l1425 lab=o1_s1}
C {lab_pin.sym} 1440 2180 0 0 {name=l1426 lab=shift_odd_b}
C {lab_pin.sym} 1440 2200 0 0 {name=l1427 lab=shift_odd}
C {lab_pin.sym} 1440 2220 0 0 {name=l1428 lab=shift_odd}
C {lab_pin.sym} 1440 2240 0 0 {name=l1429 lab=shift_odd_b}
C {lab_pin.sym} 1560 2160 0 1 {name=l1430 lab=o1_s2}
C {lab_pin.sym} 1500 2120 0 0 {name=l1431 lab=vddd}
C {lab_pin.sym} 1500 2280 0 0 {name=l1432 lab=vss}
C {cells/demux_flop.sym} 1800 2200 0 0 {name=xo1_l2}
C {lab_pin.sym} 1740 2160 0 0 {name=l1433 lab=o1_s2}
C {lab_pin.sym} 1740 2180 0 0 {name=l1434 lab=load_odd}
C {lab_pin.sym} 1740 2200 0 0 {name=l1435 lab=load_odd_b}
C {lab_pin.sym} 1740 2220 0 0 {name=l1436 lab=shift_odd}
C {lab_pin.sym} 1740 2240 0 0 {name=l1437 lab=shift_odd_b}
C {lab_pin.sym} 1860 2160 0 1 {name=l1438 lab=d9}
C {lab_pin.sym} 1800 2120 0 0 {name=l1439 lab=vddd}
C {lab_pin.sym} 1800 2280 0 0 {name=l1440 lab=vss}
C {cells/demux_shift_flop.sym} 1500 2500 0 0 {name=xo1_s3}
C {lab_pin.sym} 1440 2460 0 0 {name=l1441 lab=o1_s2}
C {lab_pin.sym} 1440 2480 0 0 {name=l1442 lab=shift_odd_b}
C {lab_pin.sym} 1440 2500 0 0 {name=l1443 lab=shift_odd}
C {lab_pin.sym} 1440 2520 0 0 {name=l1444 lab=shift_odd}
C {lab_pin.sym} 1440 2540 0 0 {name=l1445 lab=shift_odd_b}
C {lab_pin.sym} 1560 2460 0 1 {name=l1446 lab=o1_s3}
C {lab_pin.sym} 1500 2420 0 0 {name=l1447 lab=vddd}
C {lab_pin.sym} 1500 2580 0 0 {name=l1448 lab=vss}
C {cells/demux_flop.sym} 1800 2500 0 0 {name=xo1_l3}
C {lab_pin.sym} 1740 2460 0 0 {name=l1449 lab=o1_s3}
C {lab_pin.sym} 1740 2480 0 0 {name=l1450 lab=load_odd}
C {lab_pin.sym} 1740 2500 0 0 {name=l1451 lab=load_odd_b}
C {lab_pin.sym} 1740 2520 0 0 {name=l1452 lab=shift_odd}
C {lab_pin.sym} 1740 2540 0 0 {name=l1453 lab=shift_odd_b}
C {lab_pin.sym} 1860 2460 0 1 {name=l1454 lab=d13}
C {lab_pin.sym} 1800 2420 0 0 {name=l1455 lab=vddd}
C {lab_pin.sym} 1800 2580 0 0 {name=l1456 lab=vss}
C {cells/demux_shift_flop.sym} 2200 1600 0 0 {name=xo0_s0}
C {lab_pin.sym} 2140 1560 0 0 {name=l1457 lab=o0}
C {lab_pin.sym} 2140 1580 0 0 {name=l1458 lab=shift_odd_b}
C {lab_pin.sym} 2140 1600 0 0 {name=l1459 lab=shift_odd}
C {lab_pin.sym} 2140 1620 0 0 {name=l1460 lab=shift_odd}
C {lab_pin.sym} 2140 1640 0 0 {name=l1461 lab=shift_odd_b}
C {lab_pin.sym} 2260 1560 0 1 {name=l1462 lab=o0_s0}
C {lab_pin.sym} 2200 1520 0 0 {name=l1463 lab=vddd}
C {lab_pin.sym} 2200 1680 0 0 {name=l1464 lab=vss}
C {cells/demux_flop.sym} 2500 1600 0 0 {name=xo0_l0}
C {lab_pin.sym} 2440 1560 0 0 {name=l1465 lab=o0_s0}
C {lab_pin.sym} 2440 1580 0 0 {name=l1466 lab=load_odd}
C {lab_pin.sym} 2440 1600 0 0 {name=l1467 lab=load_odd_b}
C {lab_pin.sym} 2440 1620 0 0 {name=l1468 lab=shift_odd}
C {lab_pin.sym} 2440 1640 0 0 {name=l1469 lab=shift_odd_b}
C {lab_pin.sym} 2560 1560 0 1 {name=l1470 lab=d0}
C {lab_pin.sym} 2500 1520 0 0 {name=l1471 lab=vddd}
C {lab_pin.sym} 2500 1680 0 0 {name=l1472 lab=vss}
C {cells/demux_shift_flop.sym} 2200 1900 0 0 {name=xo0_s1}
C {lab_pin.sym} 2140 1860 0 0 {name=l1473 lab=o0_s0}
C {lab_pin.sym} 2140 1880 0 0 {name=l1474 lab=shift_odd_b}
C {lab_pin.sym} 2140 1900 0 0 {name=l1475 lab=shift_odd}
C {lab_pin.sym} 2140 1920 0 0 {name=l1476 lab=shift_odd}
C {lab_pin.sym} 2140 1940 0 0 {name=l1477 lab=shift_odd_b}
C {lab_pin.sym} 2260 1860 0 1 {name=l1478 lab=o0_s1}
C {lab_pin.sym} 2200 1820 0 0 {name=l1479 lab=vddd}
C {lab_pin.sym} 2200 1980 0 0 {name=l1480 lab=vss}
C {cells/demux_flop.sym} 2500 1900 0 0 {name=xo0_l1}
C {lab_pin.sym} 2440 1860 0 0 {name=l1481 lab=o0_s1}
C {lab_pin.sym} 2440 1880 0 0 {name=l1482 lab=load_odd}
C {lab_pin.sym} 2440 1900 0 0 {name=l1483 lab=load_odd_b}
C {lab_pin.sym} 2440 1920 0 0 {name=l1484 lab=shift_odd}
C {lab_pin.sym} 2440 1940 0 0 {name=l1485 lab=shift_odd_b}
C {lab_pin.sym} 2560 1860 0 1 {name=l1486 lab=d4}
C {lab_pin.sym} 2500 1820 0 0 {name=l1487 lab=vddd}
C {lab_pin.sym} 2500 1980 0 0 {name=l1488 lab=vss}
C {cells/demux_shift_flop.sym} 2200 2200 0 0 {name=xo0_s2}
C {lab_pin.sym} 2140 2160 0 0 {name=l1489 lab=o0_s1}
C {lab_pin.sym} 2140 2180 0 0 {name=l1490 lab=shift_odd_b}
C {lab_pin.sym} 2140 2200 0 0 {name=l1491 lab=shift_odd}
C {lab_pin.sym} 2140 2220 0 0 {name=l1492 lab=shift_odd}
C {lab_pin.sym} 2140 2240 0 0 {name=l1493 lab=shift_odd_b}
C {lab_pin.sym} 2260 2160 0 1 {name=l1494 lab=o0_s2}
C {lab_pin.sym} 2200 2120 0 0 {name=l1495 lab=vddd}
C {lab_pin.sym} 2200 2280 0 0 {name=l1496 lab=vss}
C {cells/demux_flop.sym} 2500 2200 0 0 {name=xo0_l2}
C {lab_pin.sym} 2440 2160 0 0 {name=l1497 lab=o0_s2}
C {lab_pin.sym} 2440 2180 0 0 {name=l1498 lab=load_odd}
C {lab_pin.sym} 2440 2200 0 0 {name=l1499 lab=load_odd_b}
C {lab_pin.sym} 2440 2220 0 0 {name=l1500 lab=shift_odd}
C {lab_pin.sym} 2440 2240 0 0 {name=l1501 lab=shift_odd_b}
C {lab_pin.sym} 2560 2160 0 1 {name=l1502 lab=d8}
C {lab_pin.sym} 2500 2120 0 0 {name=l1503 lab=vddd}
C {lab_pin.sym} 2500 2280 0 0 {name=l1504 lab=vss}
C {cells/demux_shift_flop.sym} 2200 2500 0 0 {name=xo0_s3}
C {lab_pin.sym} 2140 2460 0 0 {name=l1505 lab=o0_s2}
C {lab_pin.sym} 2140 2480 0 0 {name=l1506 lab=shift_odd_b}
C {lab_pin.sym} 2140 2500 0 0 {name=l1507 lab=shift_odd}
C {lab_pin.sym} 2140 2520 0 0 {name=l1508 lab=shift_odd}
C {lab_pin.sym} 2140 2540 0 0 {name=l1509 lab=shift_odd_b}
C {lab_pin.sym} 2260 2460 0 1 {name=l1510 lab=o0_s3}
C {lab_pin.sym} 2200 2420 0 0 {name=l1511 lab=vddd}
C {lab_pin.sym} 2200 2580 0 0 {name=l1512 lab=vss}
C {cells/demux_flop.sym} 2500 2500 0 0 {name=xo0_l3}
C {lab_pin.sym} 2440 2460 0 0 {name=l1513 lab=o0_s3}
C {lab_pin.sym} 2440 2480 0 0 {name=l1514 lab=load_odd}
C {lab_pin.sym} 2440 2500 0 0 {name=l1515 lab=load_odd_b}
C {lab_pin.sym} 2440 2520 0 0 {name=l1516 lab=shift_odd}
C {lab_pin.sym} 2440 2540 0 0 {name=l1517 lab=shift_odd_b}
C {lab_pin.sym} 2560 2460 0 1 {name=l1518 lab=d12}
C {lab_pin.sym} 2500 2420 0 0 {name=l1519 lab=vddd}
C {lab_pin.sym} 2500 2580 0 0 {name=l1520 lab=vss}
