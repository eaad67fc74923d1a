v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=DCK}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=WDE}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPK
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DCK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=DCKB}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {local clock inverter} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=DCKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=DCK}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {local clock inverter} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=M}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=DCKB}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
T {input gate, open while DCK is low} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=D}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=DCK}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=M}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VDD}
T {input gate, PMOS half} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=M}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=DL}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {latch inverter, DL is !D} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=DL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=M}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {latch inverter} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=DL}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=F1}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {weak feedback, closed while DCK is high} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=F1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=DCKB}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=M}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VDD}
T {weak feedback} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=M}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=DCK}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=F2}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VSS}
T {weak feedback} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=F2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=DL}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {weak feedback} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=WDE}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=WDEB}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {enable inverter} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=WDEB}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=WDE}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {enable inverter} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPA1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=DL}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=BA1}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VDD}
T {BL driver pull-up, stacked, 20 fF to VDD in 0.5 ns} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPA2
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=BA1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=WDEB}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=BL}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VDD}
T {BL driver enable} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNA2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=BL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=WDE}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=BA2}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VSS}
T {BL driver enable} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=BA2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=DL}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VSS}
T {BL driver pull-down, overpowers a cell's pull-up} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPB1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=M}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=BB1}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VDD}
T {BLB driver pull-up, as for BL} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPB2
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=BB1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=WDEB}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=BLB}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VDD}
T {BLB driver enable} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNB2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l73 lab=BLB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=WDE}
C {devices/lab_pin.sym} 920 630 2 0 {name=l75 lab=BB2}
C {devices/lab_pin.sym} 920 600 2 0 {name=l76 lab=VSS}
T {BLB driver enable} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNB1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=BB2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=M}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VSS}
T {BLB driver pull-down} 1160 645 0 0 0.2 0.2 {}
