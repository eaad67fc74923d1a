v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=TA}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=TB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=T3}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=T0}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPN3
l=0.13u
w=6.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=T3}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=T3N}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNN3
l=0.13u
w=3.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=T3N}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=T3}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPP3
l=0.13u
w=6.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=T3N}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=T3P}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNP3
l=0.13u
w=3.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=T3P}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=T3N}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPN2
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=T2}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=T2N}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNN2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=T2N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=T2}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPP2
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=T2N}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=T2P}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNP2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=T2P}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=T2N}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPN1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=T1}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=T1N}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=T1N}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=T1}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPP1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=T1N}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=T1P}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNP1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=T1P}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=T1N}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPN0
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=T0}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=T0N}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VDD}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNN0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=T0N}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=T0}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VSS}
T {bit inverter, width in proportion to its legs so every unit sees the same drive} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPP0
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=T0N}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=T0P}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VDD}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNP0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=T0P}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=T0N}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VSS}
T {bit buffer, width in proportion to its legs so every unit sees the same drive} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MCA3_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=T3N}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=TA}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=T3N}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VSS}
T {unit varactor, one instance a unit for matching} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MCB3_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=T3P}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=TB}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=T3P}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VSS}
T {unit varactor, one instance a unit for matching} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MCA3_1
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l73 lab=T3N}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=TA}
C {devices/lab_pin.sym} 920 630 2 0 {name=l75 lab=T3N}
C {devices/lab_pin.sym} 920 600 2 0 {name=l76 lab=VSS}
T {unit varactor, one instance a unit for matching} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MCB3_1
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=T3P}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=TB}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=T3P}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VSS}
T {unit varactor, one instance a unit for matching} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCA3_2
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l81 lab=T3N}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=TA}
C {devices/lab_pin.sym} 20 830 2 0 {name=l83 lab=T3N}
C {devices/lab_pin.sym} 20 800 2 0 {name=l84 lab=VSS}
T {unit varactor, one instance a unit for matching} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MCB3_2
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l85 lab=T3P}
C {devices/lab_pin.sym} 280 800 0 0 {name=l86 lab=TB}
C {devices/lab_pin.sym} 320 830 2 0 {name=l87 lab=T3P}
C {devices/lab_pin.sym} 320 800 2 0 {name=l88 lab=VSS}
T {unit varactor, one instance a unit for matching} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MCA3_3
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 2 0 {name=l89 lab=T3N}
C {devices/lab_pin.sym} 580 800 0 0 {name=l90 lab=TA}
C {devices/lab_pin.sym} 620 830 2 0 {name=l91 lab=T3N}
C {devices/lab_pin.sym} 620 800 2 0 {name=l92 lab=VSS}
T {unit varactor, one instance a unit for matching} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MCB3_3
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 2 0 {name=l93 lab=T3P}
C {devices/lab_pin.sym} 880 800 0 0 {name=l94 lab=TB}
C {devices/lab_pin.sym} 920 830 2 0 {name=l95 lab=T3P}
C {devices/lab_pin.sym} 920 800 2 0 {name=l96 lab=VSS}
T {unit varactor, one instance a unit for matching} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCA3_4
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l97 lab=T3N}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l98 lab=TA}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l99 lab=T3N}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l100 lab=VSS}
T {unit varactor, one instance a unit for matching} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MCB3_4
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l101 lab=T3P}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l102 lab=TB}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l103 lab=T3P}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l104 lab=VSS}
T {unit varactor, one instance a unit for matching} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MCA3_5
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 2 0 {name=l105 lab=T3N}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l106 lab=TA}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l107 lab=T3N}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l108 lab=VSS}
T {unit varactor, one instance a unit for matching} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MCB3_5
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 2 0 {name=l109 lab=T3P}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l110 lab=TB}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l111 lab=T3P}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l112 lab=VSS}
T {unit varactor, one instance a unit for matching} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MCA3_6
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 2 0 {name=l113 lab=T3N}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l114 lab=TA}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l115 lab=T3N}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l116 lab=VSS}
T {unit varactor, one instance a unit for matching} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MCB3_6
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l117 lab=T3P}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l118 lab=TB}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l119 lab=T3P}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l120 lab=VSS}
T {unit varactor, one instance a unit for matching} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MCA3_7
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l121 lab=T3N}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=TA}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l123 lab=T3N}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l124 lab=VSS}
T {unit varactor, one instance a unit for matching} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MCB3_7
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l125 lab=T3P}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l126 lab=TB}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l127 lab=T3P}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l128 lab=VSS}
T {unit varactor, one instance a unit for matching} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MCA2_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l129 lab=T2N}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l130 lab=TA}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l131 lab=T2N}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l132 lab=VSS}
T {unit varactor, one instance a unit for matching} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MCB2_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l133 lab=T2P}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l134 lab=TB}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l135 lab=T2P}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l136 lab=VSS}
T {unit varactor, one instance a unit for matching} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MCA2_1
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l137 lab=T2N}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l138 lab=TA}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l139 lab=T2N}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l140 lab=VSS}
T {unit varactor, one instance a unit for matching} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MCB2_1
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l141 lab=T2P}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l142 lab=TB}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l143 lab=T2P}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l144 lab=VSS}
T {unit varactor, one instance a unit for matching} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MCA2_2
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l145 lab=T2N}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l146 lab=TA}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l147 lab=T2N}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l148 lab=VSS}
T {unit varactor, one instance a unit for matching} 260 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MCB2_2
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l149 lab=T2P}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l150 lab=TB}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l151 lab=T2P}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l152 lab=VSS}
T {unit varactor, one instance a unit for matching} 560 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MCA2_3
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l153 lab=T2N}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l154 lab=TA}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l155 lab=T2N}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l156 lab=VSS}
T {unit varactor, one instance a unit for matching} 860 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MCB2_3
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l157 lab=T2P}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l158 lab=TB}
C {devices/lab_pin.sym} 1220 1430 2 0 {name=l159 lab=T2P}
C {devices/lab_pin.sym} 1220 1400 2 0 {name=l160 lab=VSS}
T {unit varactor, one instance a unit for matching} 1160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MCA1_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l161 lab=T1N}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l162 lab=TA}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l163 lab=T1N}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l164 lab=VSS}
T {unit varactor, one instance a unit for matching} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MCB1_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1570 2 0 {name=l165 lab=T1P}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l166 lab=TB}
C {devices/lab_pin.sym} 320 1630 2 0 {name=l167 lab=T1P}
C {devices/lab_pin.sym} 320 1600 2 0 {name=l168 lab=VSS}
T {unit varactor, one instance a unit for matching} 260 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MCA1_1
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 2 0 {name=l169 lab=T1N}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l170 lab=TA}
C {devices/lab_pin.sym} 620 1630 2 0 {name=l171 lab=T1N}
C {devices/lab_pin.sym} 620 1600 2 0 {name=l172 lab=VSS}
T {unit varactor, one instance a unit for matching} 560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MCB1_1
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1570 2 0 {name=l173 lab=T1P}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l174 lab=TB}
C {devices/lab_pin.sym} 920 1630 2 0 {name=l175 lab=T1P}
C {devices/lab_pin.sym} 920 1600 2 0 {name=l176 lab=VSS}
T {unit varactor, one instance a unit for matching} 860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MCA0_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l177 lab=T0N}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l178 lab=TA}
C {devices/lab_pin.sym} 1220 1630 2 0 {name=l179 lab=T0N}
C {devices/lab_pin.sym} 1220 1600 2 0 {name=l180 lab=VSS}
T {unit varactor, one instance a unit for matching} 1160 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MCB0_0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l181 lab=T0P}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l182 lab=TB}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l183 lab=T0P}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l184 lab=VSS}
T {unit varactor, one instance a unit for matching} -40 1845 0 0 0.2 0.2 {}
