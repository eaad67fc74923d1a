v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=TA}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=TB}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.2u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=TA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TB}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=NT}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {latch pair, 4.8 um2 for offset sigma and node capacitance, short for speed at 0.9 V} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2
l=0.2u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=TB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=TA}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=NT}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {latch pair, 4.8 um2 for offset sigma and node capacitance, short for speed at 0.9 V} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1
l=0.2u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=TB}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=TA}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {cross pull-up, as wide as the pair to keep the common mode up at 0.9 V} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2
l=0.2u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=TA}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=TB}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VDD}
T {cross pull-up, as wide as the pair to keep the common mode up at 0.9 V} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=NT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=SAED}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VSS}
T {tail, switched after the trim kick} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPI1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=BL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=SAE}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=TA}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VDD}
T {isolation, follows the bitline while SAE is low} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPI2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=BLB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=TB}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {isolation, follows the bitline while SAE is low} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPD1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=SAED1}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VDD}
T {tail delay, after the trim kick} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MND1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=SAED1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VSS}
T {tail delay, after the trim kick} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPD2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=SAED1}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=SAED2}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VDD}
T {tail delay, after the trim kick} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND2
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=SAED2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=SAED1}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VSS}
T {tail delay, after the trim kick} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPD3
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=SAED2}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=SAED3}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VDD}
T {tail delay, after the trim kick} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MND3
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=SAED3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=SAED2}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VSS}
T {tail delay, after the trim kick} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPD4
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=SAED3}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=SAED4}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VDD}
T {tail delay, after the trim kick} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MND4
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=SAED4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=SAED3}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VSS}
T {tail delay, after the trim kick} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD5
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=SAED4}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=SAED5}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VDD}
T {tail delay, after the trim kick} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MND5
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=SAED5}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=SAED4}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VSS}
T {tail delay, after the trim kick} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPD6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=SAED5}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=SAED}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VDD}
T {drives the tail gate} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MND6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l73 lab=SAED}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=SAED5}
C {devices/lab_pin.sym} 920 630 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 920 600 2 0 {name=l76 lab=VSS}
T {drives the tail gate} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPO1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=TB}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VDD}
T {output inverter} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNO1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l81 lab=OUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=TB}
C {devices/lab_pin.sym} 20 830 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 800 2 0 {name=l84 lab=VSS}
T {output inverter} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPO2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l86 lab=TA}
C {devices/lab_pin.sym} 320 830 2 0 {name=l87 lab=OUTB}
C {devices/lab_pin.sym} 320 800 2 0 {name=l88 lab=VDD}
T {output inverter} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 2 0 {name=l89 lab=OUTB}
C {devices/lab_pin.sym} 580 800 0 0 {name=l90 lab=TA}
C {devices/lab_pin.sym} 620 830 2 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 620 800 2 0 {name=l92 lab=VSS}
T {output inverter} 560 845 0 0 0.2 0.2 {}
