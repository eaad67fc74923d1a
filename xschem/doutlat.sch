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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNSET
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=LAT_N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=SET}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {set stack, overpowers the keeper when OUT rises} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNSETEN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=SET}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=RST_N}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {blocks a set while RST_N is low} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNRES
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=LAT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=OUTB}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
T {as wide as the set stack, equal loads on OUT and OUTB} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPCLR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=RST_N}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=LAT_N}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VDD}
T {RST_N low clears Q} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPKEEP1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=LAT_N}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=LAT}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {weak keeper} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNKEEP1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=LAT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=LAT_N}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {weak keeper} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPKEEP2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=LAT}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=LAT_N}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {weak keeper} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNKEEP2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=LAT_N}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=LAT}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {weak keeper} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=LAT_N}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=Q}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {drives a kit inverter and 10 fF} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=Q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=LAT_N}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {drives a kit inverter and 10 fF} 1160 245 0 0 0.2 0.2 {}
T {SAE is left open: the sense amplifier holds OUT and OUTB low while SAE is low} -600 -100 0 0 0.3 0.3 {}
