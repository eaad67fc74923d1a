v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=OUTB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=RST_N}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=XB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=NS1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {set stack, overpowers the weak keeper} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=NS1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=NS2}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {set stack, overpowers the weak keeper} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=NS2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=RST_N}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
T {blocks a set while reset is asserted} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNR1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=OUTB}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=NR1}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {reset stack, overpowers the weak keeper} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNR2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=NR1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VSS}
T {reset stack, overpowers the weak keeper} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=RST_N}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=XB}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VDD}
T {asynchronous clear, beats the keeper pull-down} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPK1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=XB}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {weak keeper, long so the stacks win} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNK1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=XB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {weak keeper, long so the clear wins} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPK2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=XB}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=X}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {weak keeper, long so the stacks win} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNK2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=XB}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {weak keeper, long so the stacks win} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=XB}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=Q}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {output driver for an inverter and 10 fF} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=XB}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {output driver for an inverter and 10 fF} 260 445 0 0 0.2 0.2 {}
