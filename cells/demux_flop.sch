v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demux flip-flop} -400 -420 0 0 0.5 0.5 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=clk_b}
C {opin.sym} -400 -40 0 0 {name=p6 lab=q}
C {iopin.sym} -400 0 0 0 {name=p7 lab=vddd}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vss}
T {The clocks come from the demux's shared drivers. The master is open while en is high,
the slave while clk is high, and each keeper is switched off while its latch is open.} -400 120 0 0 0.2 0.2 {}
T {master latch} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNpm
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1001 lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l1002 lab=en}
C {lab_pin.sym} 20 -170 0 1 {name=l1003 lab=d}
C {lab_pin.sym} 20 -200 0 1 {name=l1004 lab=vss}
T {input pass gate} 70 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPpm
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1005 lab=a}
C {lab_pin.sym} -20 -80 0 0 {name=l1006 lab=en_b}
C {lab_pin.sym} 20 -110 0 1 {name=l1007 lab=d}
C {lab_pin.sym} 20 -80 0 1 {name=l1008 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPab
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l1009 lab=ab}
C {lab_pin.sym} -20 120 0 0 {name=l1010 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l1011 lab=vddd}
C {lab_pin.sym} 20 120 0 1 {name=l1012 lab=vddd}
T {p/n 2} 70 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNab
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l1013 lab=ab}
C {lab_pin.sym} -20 240 0 0 {name=l1014 lab=a}
C {lab_pin.sym} 20 270 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l1016 lab=vss}
T {drives the slave gate} 70 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPkma
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l1017 lab=n_kmp}
C {lab_pin.sym} -20 440 0 0 {name=l1018 lab=ab}
C {lab_pin.sym} 20 410 0 1 {name=l1019 lab=vddd}
C {lab_pin.sym} 20 440 0 1 {name=l1020 lab=vddd}
T {minimum keeper} 70 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPkmb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 1 {name=l1021 lab=a}
C {lab_pin.sym} -20 560 0 0 {name=l1022 lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l1023 lab=n_kmp}
C {lab_pin.sym} 20 560 0 1 {name=l1024 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MNkmb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 650 0 1 {name=l1025 lab=a}
C {lab_pin.sym} -20 680 0 0 {name=l1026 lab=en_b}
C {lab_pin.sym} 20 710 0 1 {name=l1027 lab=n_kmn}
C {lab_pin.sym} 20 680 0 1 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNkma
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l1029 lab=n_kmn}
C {lab_pin.sym} -20 800 0 0 {name=l1030 lab=ab}
C {lab_pin.sym} 20 830 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l1032 lab=vss}
T {slave latch} 500 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MNps
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l1033 lab=b}
C {lab_pin.sym} 480 -200 0 0 {name=l1034 lab=clk}
C {lab_pin.sym} 520 -170 0 1 {name=l1035 lab=ab}
C {lab_pin.sym} 520 -200 0 1 {name=l1036 lab=vss}
T {matches the input gate} 570 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MPps
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -50 0 1 {name=l1037 lab=b}
C {lab_pin.sym} 480 -80 0 0 {name=l1038 lab=clk_b}
C {lab_pin.sym} 520 -110 0 1 {name=l1039 lab=ab}
C {lab_pin.sym} 520 -80 0 1 {name=l1040 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=MPq
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 150 0 1 {name=l1041 lab=q}
C {lab_pin.sym} 480 120 0 0 {name=l1042 lab=b}
C {lab_pin.sym} 520 90 0 1 {name=l1043 lab=vddd}
C {lab_pin.sym} 520 120 0 1 {name=l1044 lab=vddd}
T {p/n 2} 570 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MNq
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 210 0 1 {name=l1045 lab=q}
C {lab_pin.sym} 480 240 0 0 {name=l1046 lab=b}
C {lab_pin.sym} 520 270 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 520 240 0 1 {name=l1048 lab=vss}
T {drives 20 fF logic input} 570 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 0 {name=MPksa
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 470 0 1 {name=l1049 lab=n_ksp}
C {lab_pin.sym} 480 440 0 0 {name=l1050 lab=q}
C {lab_pin.sym} 520 410 0 1 {name=l1051 lab=vddd}
C {lab_pin.sym} 520 440 0 1 {name=l1052 lab=vddd}
T {minimum keeper} 570 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 560 0 0 {name=MPksb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 590 0 1 {name=l1053 lab=b}
C {lab_pin.sym} 480 560 0 0 {name=l1054 lab=clk}
C {lab_pin.sym} 520 530 0 1 {name=l1055 lab=n_ksp}
C {lab_pin.sym} 520 560 0 1 {name=l1056 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=MNksb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 650 0 1 {name=l1057 lab=b}
C {lab_pin.sym} 480 680 0 0 {name=l1058 lab=clk_b}
C {lab_pin.sym} 520 710 0 1 {name=l1059 lab=n_ksn}
C {lab_pin.sym} 520 680 0 1 {name=l1060 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNksa
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 770 0 1 {name=l1061 lab=n_ksn}
C {lab_pin.sym} 480 800 0 0 {name=l1062 lab=q}
C {lab_pin.sym} 520 830 0 1 {name=l1063 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l1064 lab=vss}
