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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=SAEN}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {kick timing, first stage} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=SAEN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {kick timing, first stage} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPS2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SAEN}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=SAEK}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {kick timing, drives sixteen gate inputs} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNS2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=SAEK}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=SAEN}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {kick timing, drives sixteen gate inputs} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=T3}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=T3N}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {static bit inverter, minimum} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNN3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=T3N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=T3}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {static bit inverter, minimum} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=T3N}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=T3P}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {static bit buffer, minimum} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=T3P}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=T3N}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {static bit buffer, minimum} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=T2}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=T2N}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {static bit inverter, minimum} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=T2N}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=T2}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {static bit inverter, minimum} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=T2N}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=T2P}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {static bit buffer, minimum} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=T2P}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=T2N}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {static bit buffer, minimum} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=T1}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=T1N}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VDD}
T {static bit inverter, minimum} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=T1N}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=T1}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VSS}
T {static bit inverter, minimum} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=T1N}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=T1P}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VDD}
T {static bit buffer, minimum} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=T1P}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=T1N}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VSS}
T {static bit buffer, minimum} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=T0}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=T0N}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VDD}
T {static bit inverter, minimum} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNN0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=T0N}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=T0}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VSS}
T {static bit inverter, minimum} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=T0N}
C {devices/lab_pin.sym} 920 630 2 0 {name=l75 lab=T0P}
C {devices/lab_pin.sym} 920 600 2 0 {name=l76 lab=VDD}
T {static bit buffer, minimum} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNP0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=T0P}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=T0N}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VSS}
T {static bit buffer, minimum} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPA3S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=SAEK}
C {devices/lab_pin.sym} 20 830 2 0 {name=l83 lab=KA3}
C {devices/lab_pin.sym} 20 800 2 0 {name=l84 lab=VDD}
T {kick NAND, holds an idle line at VDD} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPA3T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l86 lab=T3N}
C {devices/lab_pin.sym} 320 830 2 0 {name=l87 lab=KA3}
C {devices/lab_pin.sym} 320 800 2 0 {name=l88 lab=VDD}
T {kick NAND, holds an idle line at VDD} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNA3S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 2 0 {name=l89 lab=KA3}
C {devices/lab_pin.sym} 580 800 0 0 {name=l90 lab=SAEK}
C {devices/lab_pin.sym} 620 830 2 0 {name=l91 lab=XA3}
C {devices/lab_pin.sym} 620 800 2 0 {name=l92 lab=VSS}
T {kick NAND, full swing before the tail turns on} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNA3T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 2 0 {name=l93 lab=XA3}
C {devices/lab_pin.sym} 880 800 0 0 {name=l94 lab=T3N}
C {devices/lab_pin.sym} 920 830 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 920 800 2 0 {name=l96 lab=VSS}
T {kick NAND, full swing before the tail turns on} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPB3S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l98 lab=SAEK}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l99 lab=KB3}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l100 lab=VDD}
T {kick NAND, holds an idle line at VDD} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPB3T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l102 lab=T3P}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l103 lab=KB3}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l104 lab=VDD}
T {kick NAND, holds an idle line at VDD} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNB3S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 2 0 {name=l105 lab=KB3}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l106 lab=SAEK}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l107 lab=XB3}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l108 lab=VSS}
T {kick NAND, full swing before the tail turns on} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNB3T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 2 0 {name=l109 lab=XB3}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l110 lab=T3P}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l112 lab=VSS}
T {kick NAND, full swing before the tail turns on} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPA2S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 2 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l114 lab=SAEK}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l115 lab=KA2}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l116 lab=VDD}
T {kick NAND, holds an idle line at VDD} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPA2T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l118 lab=T2N}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l119 lab=KA2}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l120 lab=VDD}
T {kick NAND, holds an idle line at VDD} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNA2S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l121 lab=KA2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=SAEK}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l123 lab=XA2}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l124 lab=VSS}
T {kick NAND, full swing before the tail turns on} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNA2T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l125 lab=XA2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l126 lab=T2N}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l128 lab=VSS}
T {kick NAND, full swing before the tail turns on} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPB2S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l130 lab=SAEK}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l131 lab=KB2}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l132 lab=VDD}
T {kick NAND, holds an idle line at VDD} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPB2T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l134 lab=T2P}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l135 lab=KB2}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l136 lab=VDD}
T {kick NAND, holds an idle line at VDD} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNB2S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l137 lab=KB2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l138 lab=SAEK}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l139 lab=XB2}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l140 lab=VSS}
T {kick NAND, full swing before the tail turns on} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB2T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l141 lab=XB2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l142 lab=T2P}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l144 lab=VSS}
T {kick NAND, full swing before the tail turns on} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPA1S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l146 lab=SAEK}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l147 lab=KA1}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l148 lab=VDD}
T {kick NAND, holds an idle line at VDD} 260 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPA1T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l150 lab=T1N}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l151 lab=KA1}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l152 lab=VDD}
T {kick NAND, holds an idle line at VDD} 560 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNA1S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l153 lab=KA1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l154 lab=SAEK}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l155 lab=XA1}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l156 lab=VSS}
T {kick NAND, full swing before the tail turns on} 860 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNA1T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l157 lab=XA1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l158 lab=T1N}
C {devices/lab_pin.sym} 1220 1430 2 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 2 0 {name=l160 lab=VSS}
T {kick NAND, full swing before the tail turns on} 1160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPB1S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l162 lab=SAEK}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l163 lab=KB1}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l164 lab=VDD}
T {kick NAND, holds an idle line at VDD} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPB1T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1570 2 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l166 lab=T1P}
C {devices/lab_pin.sym} 320 1630 2 0 {name=l167 lab=KB1}
C {devices/lab_pin.sym} 320 1600 2 0 {name=l168 lab=VDD}
T {kick NAND, holds an idle line at VDD} 260 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNB1S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 2 0 {name=l169 lab=KB1}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l170 lab=SAEK}
C {devices/lab_pin.sym} 620 1630 2 0 {name=l171 lab=XB1}
C {devices/lab_pin.sym} 620 1600 2 0 {name=l172 lab=VSS}
T {kick NAND, full swing before the tail turns on} 560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNB1T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1570 2 0 {name=l173 lab=XB1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l174 lab=T1P}
C {devices/lab_pin.sym} 920 1630 2 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 920 1600 2 0 {name=l176 lab=VSS}
T {kick NAND, full swing before the tail turns on} 860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPA0S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l178 lab=SAEK}
C {devices/lab_pin.sym} 1220 1630 2 0 {name=l179 lab=KA0}
C {devices/lab_pin.sym} 1220 1600 2 0 {name=l180 lab=VDD}
T {kick NAND, holds an idle line at VDD} 1160 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPA0T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l182 lab=T0N}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l183 lab=KA0}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l184 lab=VDD}
T {kick NAND, holds an idle line at VDD} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MNA0S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1770 2 0 {name=l185 lab=KA0}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l186 lab=SAEK}
C {devices/lab_pin.sym} 320 1830 2 0 {name=l187 lab=XA0}
C {devices/lab_pin.sym} 320 1800 2 0 {name=l188 lab=VSS}
T {kick NAND, full swing before the tail turns on} 260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNA0T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1770 2 0 {name=l189 lab=XA0}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l190 lab=T0N}
C {devices/lab_pin.sym} 620 1830 2 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 620 1800 2 0 {name=l192 lab=VSS}
T {kick NAND, full swing before the tail turns on} 560 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MPB0S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1770 2 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l194 lab=SAEK}
C {devices/lab_pin.sym} 920 1830 2 0 {name=l195 lab=KB0}
C {devices/lab_pin.sym} 920 1800 2 0 {name=l196 lab=VDD}
T {kick NAND, holds an idle line at VDD} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPB0T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l198 lab=T0P}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l199 lab=KB0}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l200 lab=VDD}
T {kick NAND, holds an idle line at VDD} 1160 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNB0S
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l201 lab=KB0}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l202 lab=SAEK}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l203 lab=XB0}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l204 lab=VSS}
T {kick NAND, full swing before the tail turns on} -40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MNB0T
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1970 2 0 {name=l205 lab=XB0}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l206 lab=T0P}
C {devices/lab_pin.sym} 320 2030 2 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 320 2000 2 0 {name=l208 lab=VSS}
T {kick NAND, full swing before the tail turns on} 260 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MCA3_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1970 2 0 {name=l209 lab=TA}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l210 lab=KA3}
C {devices/lab_pin.sym} 620 2030 2 0 {name=l211 lab=TA}
C {devices/lab_pin.sym} 620 2000 2 0 {name=l212 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 560 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MCB3_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1970 2 0 {name=l213 lab=TB}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l214 lab=KB3}
C {devices/lab_pin.sym} 920 2030 2 0 {name=l215 lab=TB}
C {devices/lab_pin.sym} 920 2000 2 0 {name=l216 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 860 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MCA3_1
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1970 2 0 {name=l217 lab=TA}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l218 lab=KA3}
C {devices/lab_pin.sym} 1220 2030 2 0 {name=l219 lab=TA}
C {devices/lab_pin.sym} 1220 2000 2 0 {name=l220 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 1160 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MCB3_1
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l221 lab=TB}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l222 lab=KB3}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l223 lab=TB}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l224 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} -40 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MCA3_2
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2170 2 0 {name=l225 lab=TA}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l226 lab=KA3}
C {devices/lab_pin.sym} 320 2230 2 0 {name=l227 lab=TA}
C {devices/lab_pin.sym} 320 2200 2 0 {name=l228 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 260 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MCB3_2
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2170 2 0 {name=l229 lab=TB}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l230 lab=KB3}
C {devices/lab_pin.sym} 620 2230 2 0 {name=l231 lab=TB}
C {devices/lab_pin.sym} 620 2200 2 0 {name=l232 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 560 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MCA3_3
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2170 2 0 {name=l233 lab=TA}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l234 lab=KA3}
C {devices/lab_pin.sym} 920 2230 2 0 {name=l235 lab=TA}
C {devices/lab_pin.sym} 920 2200 2 0 {name=l236 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 860 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MCB3_3
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2170 2 0 {name=l237 lab=TB}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l238 lab=KB3}
C {devices/lab_pin.sym} 1220 2230 2 0 {name=l239 lab=TB}
C {devices/lab_pin.sym} 1220 2200 2 0 {name=l240 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 1160 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MCA3_4
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l241 lab=TA}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l242 lab=KA3}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l243 lab=TA}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l244 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} -40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MCB3_4
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2370 2 0 {name=l245 lab=TB}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l246 lab=KB3}
C {devices/lab_pin.sym} 320 2430 2 0 {name=l247 lab=TB}
C {devices/lab_pin.sym} 320 2400 2 0 {name=l248 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 260 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MCA3_5
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2370 2 0 {name=l249 lab=TA}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l250 lab=KA3}
C {devices/lab_pin.sym} 620 2430 2 0 {name=l251 lab=TA}
C {devices/lab_pin.sym} 620 2400 2 0 {name=l252 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 560 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MCB3_5
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2370 2 0 {name=l253 lab=TB}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l254 lab=KB3}
C {devices/lab_pin.sym} 920 2430 2 0 {name=l255 lab=TB}
C {devices/lab_pin.sym} 920 2400 2 0 {name=l256 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 860 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MCA3_6
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2370 2 0 {name=l257 lab=TA}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l258 lab=KA3}
C {devices/lab_pin.sym} 1220 2430 2 0 {name=l259 lab=TA}
C {devices/lab_pin.sym} 1220 2400 2 0 {name=l260 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 1160 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MCB3_6
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 2 0 {name=l261 lab=TB}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l262 lab=KB3}
C {devices/lab_pin.sym} 20 2630 2 0 {name=l263 lab=TB}
C {devices/lab_pin.sym} 20 2600 2 0 {name=l264 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} -40 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MCA3_7
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2570 2 0 {name=l265 lab=TA}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l266 lab=KA3}
C {devices/lab_pin.sym} 320 2630 2 0 {name=l267 lab=TA}
C {devices/lab_pin.sym} 320 2600 2 0 {name=l268 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 260 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MCB3_7
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2570 2 0 {name=l269 lab=TB}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l270 lab=KB3}
C {devices/lab_pin.sym} 620 2630 2 0 {name=l271 lab=TB}
C {devices/lab_pin.sym} 620 2600 2 0 {name=l272 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 560 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MCA2_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2570 2 0 {name=l273 lab=TA}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l274 lab=KA2}
C {devices/lab_pin.sym} 920 2630 2 0 {name=l275 lab=TA}
C {devices/lab_pin.sym} 920 2600 2 0 {name=l276 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 860 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MCB2_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2570 2 0 {name=l277 lab=TB}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l278 lab=KB2}
C {devices/lab_pin.sym} 1220 2630 2 0 {name=l279 lab=TB}
C {devices/lab_pin.sym} 1220 2600 2 0 {name=l280 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 1160 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MCA2_1
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2770 2 0 {name=l281 lab=TA}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l282 lab=KA2}
C {devices/lab_pin.sym} 20 2830 2 0 {name=l283 lab=TA}
C {devices/lab_pin.sym} 20 2800 2 0 {name=l284 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} -40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MCB2_1
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2770 2 0 {name=l285 lab=TB}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l286 lab=KB2}
C {devices/lab_pin.sym} 320 2830 2 0 {name=l287 lab=TB}
C {devices/lab_pin.sym} 320 2800 2 0 {name=l288 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 260 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MCA2_2
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2770 2 0 {name=l289 lab=TA}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l290 lab=KA2}
C {devices/lab_pin.sym} 620 2830 2 0 {name=l291 lab=TA}
C {devices/lab_pin.sym} 620 2800 2 0 {name=l292 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 560 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=MCB2_2
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2770 2 0 {name=l293 lab=TB}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l294 lab=KB2}
C {devices/lab_pin.sym} 920 2830 2 0 {name=l295 lab=TB}
C {devices/lab_pin.sym} 920 2800 2 0 {name=l296 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 860 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MCA2_3
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2770 2 0 {name=l297 lab=TA}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l298 lab=KA2}
C {devices/lab_pin.sym} 1220 2830 2 0 {name=l299 lab=TA}
C {devices/lab_pin.sym} 1220 2800 2 0 {name=l300 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 1160 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MCB2_3
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 2 0 {name=l301 lab=TB}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l302 lab=KB2}
C {devices/lab_pin.sym} 20 3030 2 0 {name=l303 lab=TB}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l304 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} -40 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MCA1_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2970 2 0 {name=l305 lab=TA}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l306 lab=KA1}
C {devices/lab_pin.sym} 320 3030 2 0 {name=l307 lab=TA}
C {devices/lab_pin.sym} 320 3000 2 0 {name=l308 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 260 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MCB1_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2970 2 0 {name=l309 lab=TB}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l310 lab=KB1}
C {devices/lab_pin.sym} 620 3030 2 0 {name=l311 lab=TB}
C {devices/lab_pin.sym} 620 3000 2 0 {name=l312 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 560 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MCA1_1
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2970 2 0 {name=l313 lab=TA}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l314 lab=KA1}
C {devices/lab_pin.sym} 920 3030 2 0 {name=l315 lab=TA}
C {devices/lab_pin.sym} 920 3000 2 0 {name=l316 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 860 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MCB1_1
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2970 2 0 {name=l317 lab=TB}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l318 lab=KB1}
C {devices/lab_pin.sym} 1220 3030 2 0 {name=l319 lab=TB}
C {devices/lab_pin.sym} 1220 3000 2 0 {name=l320 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 1160 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MCA0_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3170 2 0 {name=l321 lab=TA}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l322 lab=KA0}
C {devices/lab_pin.sym} 20 3230 2 0 {name=l323 lab=TA}
C {devices/lab_pin.sym} 20 3200 2 0 {name=l324 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} -40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MCB0_0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3170 2 0 {name=l325 lab=TB}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l326 lab=KB0}
C {devices/lab_pin.sym} 320 3230 2 0 {name=l327 lab=TB}
C {devices/lab_pin.sym} 320 3200 2 0 {name=l328 lab=VSS}
T {unit kick capacitor, overlap only as the channel stays off} 260 3245 0 0 0.2 0.2 {}
