v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=PRE_N}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=EQ_N}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VPRE_T}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VPRE_C}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VPRE_T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {restores BL after a full-swing write within 5 ns at ss, 0.9 V} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=VPRE_C}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VDD}
T {same as MPT, equal loads on both rails} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=EQ_N}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {minimum, only removes the last split} 560 45 0 0 0.2 0.2 {}
