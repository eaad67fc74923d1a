v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=WL}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=WLB}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPU1
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {pull-up, long L halves its ff 85 C leakage} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MND1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {pull-down, 3x the access width for read SNM at sf} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNA1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=WL}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
T {NMOS access, minimum} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPA1
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=Q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=WLB}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=BL}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VDD}
T {PMOS access, long L weakens the read pull-up} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPU2
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=QB}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {pull-up, long L halves its ff 85 C leakage} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {pull-down, 3x the access width for read SNM at sf} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNA2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=BLB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=WL}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=QB}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VSS}
T {NMOS access, minimum} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPA2
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=WLB}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=BLB}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VDD}
T {PMOS access, long L weakens the read pull-up} 560 245 0 0 0.2 0.2 {}
