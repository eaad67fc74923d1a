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
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DCK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=DCKB}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {local clock inverter, minimum} -40 45 0 0 0.2 0.2 {}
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
T {local clock inverter, minimum} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNT
l=0.13u
w=0.15u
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
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=D}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=DCK}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=M}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VDD}
T {input gate, 10 ns to settle} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=M}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 lab=DL}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 lab=VDD}
T {latch inverter, DL is !D} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l21 lab=DL}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=M}
C {devices/lab_pin.sym} 320 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 200 2 0 {name=l24 lab=VSS}
T {latch inverter} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=DL}
C {devices/lab_pin.sym} 620 230 2 0 {name=l27 lab=F1}
C {devices/lab_pin.sym} 620 200 2 0 {name=l28 lab=VDD}
T {weak feedback} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l29 lab=F1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=DCKB}
C {devices/lab_pin.sym} 920 230 2 0 {name=l31 lab=M}
C {devices/lab_pin.sym} 920 200 2 0 {name=l32 lab=VDD}
T {weak feedback, closed while DCK is high} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l33 lab=M}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=DCK}
C {devices/lab_pin.sym} 20 430 2 0 {name=l35 lab=F2}
C {devices/lab_pin.sym} 20 400 2 0 {name=l36 lab=VSS}
T {weak feedback} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l37 lab=F2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 lab=DL}
C {devices/lab_pin.sym} 320 430 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l40 lab=VSS}
T {weak feedback} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=WDE}
C {devices/lab_pin.sym} 620 430 2 0 {name=l43 lab=WDEB}
C {devices/lab_pin.sym} 620 400 2 0 {name=l44 lab=VDD}
T {enable inverter, drives two NOR inputs} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l45 lab=WDEB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=WDE}
C {devices/lab_pin.sym} 920 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 400 2 0 {name=l48 lab=VSS}
T {enable inverter} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPGA1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=WDE}
C {devices/lab_pin.sym} 20 630 2 0 {name=l51 lab=GPT}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 lab=VDD}
T {BL pull-up gate, NAND of WDE and D} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPGA2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=M}
C {devices/lab_pin.sym} 320 630 2 0 {name=l55 lab=GPT}
C {devices/lab_pin.sym} 320 600 2 0 {name=l56 lab=VDD}
T {NAND, minimum} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNGA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l57 lab=GPT}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=WDE}
C {devices/lab_pin.sym} 620 630 2 0 {name=l59 lab=NGA}
C {devices/lab_pin.sym} 620 600 2 0 {name=l60 lab=VSS}
T {NAND, two in series} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNGA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l61 lab=NGA}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=M}
C {devices/lab_pin.sym} 920 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 600 2 0 {name=l64 lab=VSS}
T {NAND, two in series} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPGB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=WDEB}
C {devices/lab_pin.sym} 20 830 2 0 {name=l67 lab=PGB}
C {devices/lab_pin.sym} 20 800 2 0 {name=l68 lab=VDD}
T {BL pull-down gate, NOR of WDEB and D} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPGB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l69 lab=PGB}
C {devices/lab_pin.sym} 280 800 0 0 {name=l70 lab=M}
C {devices/lab_pin.sym} 320 830 2 0 {name=l71 lab=GNT}
C {devices/lab_pin.sym} 320 800 2 0 {name=l72 lab=VDD}
T {NOR, two in series} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNGB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 2 0 {name=l73 lab=GNT}
C {devices/lab_pin.sym} 580 800 0 0 {name=l74 lab=WDEB}
C {devices/lab_pin.sym} 620 830 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 620 800 2 0 {name=l76 lab=VSS}
T {NOR, minimum} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNGB2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 2 0 {name=l77 lab=GNT}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 lab=M}
C {devices/lab_pin.sym} 920 830 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 920 800 2 0 {name=l80 lab=VSS}
T {NOR, minimum} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPBL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=GPT}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l83 lab=BL}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l84 lab=VDD}
T {holds BL high against the cell being flipped, sets the write time at ss} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNBL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 2 0 {name=l85 lab=BL}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l86 lab=GNT}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l88 lab=VSS}
T {empties 20 fF of bitline well inside the word line's rise} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPGC1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 2 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l90 lab=WDE}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l91 lab=GPC}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l92 lab=VDD}
T {BLB pull-up gate, NAND of WDE and !D} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPGC2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 2 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l94 lab=DL}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l95 lab=GPC}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l96 lab=VDD}
T {NAND, minimum} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNGC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l97 lab=GPC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=WDE}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l99 lab=NGC}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l100 lab=VSS}
T {NAND, two in series} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNGC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l101 lab=NGC}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 lab=DL}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l104 lab=VSS}
T {NAND, two in series} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPGD1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 lab=WDEB}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l107 lab=PGD}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l108 lab=VDD}
T {BLB pull-down gate, NOR of WDEB and !D} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPGD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l109 lab=PGD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 lab=DL}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l111 lab=GNC}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l112 lab=VDD}
T {NOR, two in series} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNGD1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l113 lab=GNC}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=WDEB}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l116 lab=VSS}
T {NOR, minimum} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNGD2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l117 lab=GNC}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l118 lab=DL}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l120 lab=VSS}
T {NOR, minimum} 260 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPBLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l122 lab=GPC}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l123 lab=BLB}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l124 lab=VDD}
T {same as MPBL} 560 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNBLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l125 lab=BLB}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l126 lab=GNC}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l128 lab=VSS}
T {same as MNBL} 860 1445 0 0 0.2 0.2 {}
