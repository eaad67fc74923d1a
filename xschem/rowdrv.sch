v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=WLEN}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=WL}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=WLB}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPGA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=SEL_N}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {row NAND3, pull-ups in parallel} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPGB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=SEL_N}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VDD}
T {row NAND3} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPGC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=WLEN}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=SEL_N}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {row NAND3} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNGA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=SEL_N}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=WLEN}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=NA}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {WLEN nearest the output, it arrives last} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNGB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=NA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=NB}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VSS}
T {three in series, 2x width} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNGC
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=NB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=PA}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {three in series, 2x width} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPWL
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=SEL_N}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=WL}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {WL driver, 32 access gates and 0.2 fF/um of wire} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNWL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=WL}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=SEL_N}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {WL pull-down} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPX
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=SEL_N}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=SEL}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {small inverter ahead of the WLB driver} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNX
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=SEL}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=SEL_N}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {one stage of WL/WLB skew} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPWB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=SEL}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=WLB}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {WLB pull-up} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNWB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=WLB}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=SEL}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {WLB driver, pulls the PMOS access gates low} 260 445 0 0 0.2 0.2 {}
