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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEN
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
T {sharp local copy of the slow SAE edge} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNEN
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
T {sharp local copy of the slow SAE edge} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPDEL
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SAEN}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=SAED}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {long L holds the tail back until the trim kick has settled} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNDEL
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=SAED}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=SAEN}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {long L holds the tail back until the trim kick has settled} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNTAIL
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=SAED}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VSS}
T {limits the first-stage current for gain, fast enough at ss 0.9 V} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNIN1
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=DA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=BL}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {1.5 um2 for matching, the only gate on BL} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNIN2
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=DB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=BLB}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VSS}
T {1.5 um2 for matching, the only gate on BLB} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNAUX1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=DA}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=TA}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {trim pair, long L keeps its gm and its offset share small} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNAUX2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=DB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=TB}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VSS}
T {trim pair, long L keeps its gm and its offset share small} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPPRE1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=SAED}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=DA}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VDD}
T {restores DA well within the SAE low time} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPPRE2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=SAED}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=DB}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {restores DB well within the SAE low time} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPHEAD
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=SAEDB}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=HEAD}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VDD}
T {latch supply switch, on only once the tail runs: no current path while DA and DB are high} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPLAT1
l=0.6u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=HEAD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=OUTB}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VDD}
T {2.4 um2, second-stage offset is not divided by much gain} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPLAT2
l=0.6u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=HEAD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=OUT}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=OUTB}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VDD}
T {2.4 um2, second-stage offset is not divided by much gain} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNLAT1
l=0.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=OUTB}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VSS}
T {holds the losing output low} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNLAT2
l=0.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=OUTB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=OUT}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VSS}
T {holds the losing output low} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNRST1
l=0.8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=OUT}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=DA}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VSS}
T {second-stage input, 3.2 um2 for matching} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNRST2
l=0.8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=OUTB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=DB}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VSS}
T {second-stage input, 3.2 um2 for matching} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPDB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=ldb1a lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=ldb1b lab=SAED}
C {devices/lab_pin.sym} 20 830 2 0 {name=ldb1c lab=SAEDB}
C {devices/lab_pin.sym} 20 800 2 0 {name=ldb1d lab=VDD}
T {turns the latch supply on after the tail; 0.3 um, it drives only that gate} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNDB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=ldb2a lab=SAEDB}
C {devices/lab_pin.sym} 280 800 0 0 {name=ldb2b lab=SAED}
C {devices/lab_pin.sym} 320 830 2 0 {name=ldb2c lab=VSS}
C {devices/lab_pin.sym} 320 800 2 0 {name=ldb2d lab=VSS}
T {turns the latch supply on after the tail; 0.3 um, it drives only that gate} 260 845 0 0 0.2 0.2 {}
