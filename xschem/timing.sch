v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=RD}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=WR}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=TS}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=PRE_N}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=EQ_N}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=WLEN}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=WDE}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=SAE}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=DCK}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -600 -70 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD1
l=1.55u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=D1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {precharge delay after CLK fall, long channel} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MND1
l=0.88u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=D1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {decode delay, long channel at minimum width} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD2
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=D2}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {decode delay, long channel at minimum width; 1.0 um keeps 1.0 ns at ff, 1.32 V, 0 C} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MND2
l=1.55u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=D2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {precharge delay after CLK fall, long channel} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD3
l=1.55u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=D2}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 lab=D3}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 lab=VDD}
T {precharge delay after CLK fall, long channel} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MND3
l=0.88u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l21 lab=D3}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=D2}
C {devices/lab_pin.sym} 320 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 200 2 0 {name=l24 lab=VSS}
T {decode delay, long channel at minimum width} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPD4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=D3}
C {devices/lab_pin.sym} 620 230 2 0 {name=l27 lab=CKD}
C {devices/lab_pin.sym} 620 200 2 0 {name=l28 lab=VDD}
T {minimum, squares the slow edge} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MND4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l29 lab=CKD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=D3}
C {devices/lab_pin.sym} 920 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 200 2 0 {name=l32 lab=VSS}
T {minimum, squares the slow edge} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNW1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l33 lab=WN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 20 430 2 0 {name=l35 lab=NW1}
C {devices/lab_pin.sym} 20 400 2 0 {name=l36 lab=VSS}
T {three-high stack, doubled} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNW2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l37 lab=NW1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 lab=CKD}
C {devices/lab_pin.sym} 320 430 2 0 {name=l39 lab=NW2}
C {devices/lab_pin.sym} 320 400 2 0 {name=l40 lab=VSS}
T {three-high stack} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNW3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l41 lab=NW2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=RD}
C {devices/lab_pin.sym} 620 430 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 400 2 0 {name=l44 lab=VSS}
T {read access} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNW4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l45 lab=NW2}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=WR}
C {devices/lab_pin.sym} 920 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 400 2 0 {name=l48 lab=VSS}
T {write access} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPW1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=CLK}
C {devices/lab_pin.sym} 20 630 2 0 {name=l51 lab=WN}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 lab=VDD}
T {ends WLEN at CLK fall} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPW2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=CKD}
C {devices/lab_pin.sym} 320 630 2 0 {name=l55 lab=WN}
C {devices/lab_pin.sym} 320 600 2 0 {name=l56 lab=VDD}
T {minimum} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPW3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=RD}
C {devices/lab_pin.sym} 620 630 2 0 {name=l59 lab=PW1}
C {devices/lab_pin.sym} 620 600 2 0 {name=l60 lab=VDD}
T {idle cycles only, not timed} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPW4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l61 lab=PW1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=WR}
C {devices/lab_pin.sym} 920 630 2 0 {name=l63 lab=WN}
C {devices/lab_pin.sym} 920 600 2 0 {name=l64 lab=VDD}
T {idle cycles only, not timed} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPWL
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=WN}
C {devices/lab_pin.sym} 20 830 2 0 {name=l67 lab=WLEN}
C {devices/lab_pin.sym} 20 800 2 0 {name=l68 lab=VDD}
T {16 row gates and the row wire, about 25 fF} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNWL
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l69 lab=WLEN}
C {devices/lab_pin.sym} 280 800 0 0 {name=l70 lab=WN}
C {devices/lab_pin.sym} 320 830 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 800 2 0 {name=l72 lab=VSS}
T {falling edge only starts the tail} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 2 0 {name=l73 lab=EN}
C {devices/lab_pin.sym} 580 800 0 0 {name=l74 lab=CLK}
C {devices/lab_pin.sym} 620 830 2 0 {name=l75 lab=NE1}
C {devices/lab_pin.sym} 620 800 2 0 {name=l76 lab=VSS}
T {three-high stack, doubled} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNE2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 2 0 {name=l77 lab=NE1}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 lab=PRE_N}
C {devices/lab_pin.sym} 920 830 2 0 {name=l79 lab=NE2}
C {devices/lab_pin.sym} 920 800 2 0 {name=l80 lab=VSS}
T {PRE_N starts the drivers once precharge is off, ahead of the word line} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNE3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l81 lab=NE2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=WR}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l84 lab=VSS}
T {writes only} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPE1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 2 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l86 lab=CLK}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l87 lab=EN}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l88 lab=VDD}
T {minimum} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPE2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 2 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l90 lab=PRE_N}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l91 lab=EN}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l92 lab=VDD}
T {minimum} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPE3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 2 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l94 lab=WR}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l95 lab=EN}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l96 lab=VDD}
T {minimum} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPWD
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=EN}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l99 lab=WDE}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l100 lab=VDD}
T {16 write-driver enables and wire, about 45 fF} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNWD
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l101 lab=WDE}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l104 lab=VSS}
T {16 write-driver enables and wire, about 45 fF} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPT1
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 lab=WLEN}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l107 lab=T1}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l108 lab=VDD}
T {word line tail, covers the row driver's fall} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNT1
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l109 lab=T1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 lab=WLEN}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l112 lab=VSS}
T {word line tail, covers the row driver's fall} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPT2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=T1}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l115 lab=WLT}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l116 lab=VDD}
T {word line tail} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNT2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l117 lab=WLT}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l118 lab=T1}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l120 lab=VSS}
T {word line tail} 260 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPSE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l122 lab=RD}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l123 lab=PS1}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l124 lab=VDD}
T {two-high stack} 560 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MPSE2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l125 lab=PS1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l126 lab=TS}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l127 lab=SENB}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l128 lab=VDD}
T {two-high stack} 860 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNSE1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l129 lab=SENB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=RD}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l132 lab=VSS}
T {minimum} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MNSE2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1570 2 0 {name=l133 lab=SENB}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l134 lab=TS}
C {devices/lab_pin.sym} 320 1630 2 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 320 1600 2 0 {name=l136 lab=VSS}
T {minimum} 260 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPTR1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 2 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l138 lab=CLK}
C {devices/lab_pin.sym} 620 1630 2 0 {name=l139 lab=PR1}
C {devices/lab_pin.sym} 620 1600 2 0 {name=l140 lab=VDD}
T {three-high stack} 560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MPTR2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1570 2 0 {name=l141 lab=PR1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l142 lab=SENB}
C {devices/lab_pin.sym} 920 1630 2 0 {name=l143 lab=PR2}
C {devices/lab_pin.sym} 920 1600 2 0 {name=l144 lab=VDD}
T {three-high stack} 860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPTR3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l145 lab=PR2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=WLT}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l147 lab=TRG}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l148 lab=VDD}
T {three-high stack, WLT arrives last} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MNTR1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1770 2 0 {name=l149 lab=TRG}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l150 lab=CLK}
C {devices/lab_pin.sym} 320 1830 2 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 320 1800 2 0 {name=l152 lab=VSS}
T {minimum} 260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNTR2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1770 2 0 {name=l153 lab=TRG}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l154 lab=WLT}
C {devices/lab_pin.sym} 620 1830 2 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 620 1800 2 0 {name=l156 lab=VSS}
T {minimum} 560 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MNTR3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1770 2 0 {name=l157 lab=TRG}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l158 lab=SENB}
C {devices/lab_pin.sym} 920 1830 2 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 920 1800 2 0 {name=l160 lab=VSS}
T {minimum} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPSA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l162 lab=TRG}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l163 lab=SAEB}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l164 lab=VDD}
T {ends SAE once precharge is on} -40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MPSA2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1970 2 0 {name=l165 lab=PSA}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l166 lab=PRE_N}
C {devices/lab_pin.sym} 320 2030 2 0 {name=l167 lab=SAEB}
C {devices/lab_pin.sym} 320 2000 2 0 {name=l168 lab=VDD}
T {ends SAE once precharge is on, except in a split read; kept at 0.6 um, since SAEB sets the split read's SAE edge} 260 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MNSA1
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1970 2 0 {name=l169 lab=SAEB}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l170 lab=TRG}
C {devices/lab_pin.sym} 620 2030 2 0 {name=l171 lab=NSA}
C {devices/lab_pin.sym} 620 2000 2 0 {name=l172 lab=VSS}
T {two-high stack, drives the SAE driver's gates} 560 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MNSA2
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1970 2 0 {name=l173 lab=NSA}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l174 lab=PRE_N}
C {devices/lab_pin.sym} 920 2030 2 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 920 2000 2 0 {name=l176 lab=VSS}
T {two-high stack, drives the SAE driver's gates} 860 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPSD
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l178 lab=SAEB}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l179 lab=SAE}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l180 lab=VDD}
T {16 drawn sense columns and wire, about 390 fF} -40 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MNSD
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2170 2 0 {name=l181 lab=SAE}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l182 lab=SAEB}
C {devices/lab_pin.sym} 320 2230 2 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 320 2200 2 0 {name=l184 lab=VSS}
T {16 drawn sense columns and wire, about 390 fF; more width slows SAE in a split read} 260 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MNP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2170 2 0 {name=l185 lab=PA}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l186 lab=CLK}
C {devices/lab_pin.sym} 620 2230 2 0 {name=l187 lab=NP1}
C {devices/lab_pin.sym} 620 2200 2 0 {name=l188 lab=VSS}
T {two-high stack} 560 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MNP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2170 2 0 {name=l189 lab=PA}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l190 lab=CKD}
C {devices/lab_pin.sym} 920 2230 2 0 {name=l191 lab=NP1}
C {devices/lab_pin.sym} 920 2200 2 0 {name=l192 lab=VSS}
T {holds precharge off past the sense decision} 860 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l193 lab=NP1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 lab=RD}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l196 lab=VSS}
T {read access} -40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2370 2 0 {name=l197 lab=NP1}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l198 lab=WR}
C {devices/lab_pin.sym} 320 2430 2 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 320 2400 2 0 {name=l200 lab=VSS}
T {write access} 260 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2370 2 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l202 lab=CLK}
C {devices/lab_pin.sym} 620 2430 2 0 {name=l203 lab=PP1}
C {devices/lab_pin.sym} 620 2400 2 0 {name=l204 lab=VDD}
T {two-high stack} 560 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=MPP2
l=0.75u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2370 2 0 {name=l205 lab=PP1}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l206 lab=CKD}
C {devices/lab_pin.sym} 920 2430 2 0 {name=l207 lab=PA}
C {devices/lab_pin.sym} 920 2400 2 0 {name=l208 lab=VDD}
T {weak, holds precharge off until the drawn amplifier has decided} 860 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 2 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l210 lab=RD}
C {devices/lab_pin.sym} 20 2630 2 0 {name=l211 lab=PP2}
C {devices/lab_pin.sym} 20 2600 2 0 {name=l212 lab=VDD}
T {idle cycles only, not timed} -40 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MPP4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2570 2 0 {name=l213 lab=PP2}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l214 lab=WR}
C {devices/lab_pin.sym} 320 2630 2 0 {name=l215 lab=PA}
C {devices/lab_pin.sym} 320 2600 2 0 {name=l216 lab=VDD}
T {idle cycles only, not timed} 260 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MPPD
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2570 2 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l218 lab=PA}
C {devices/lab_pin.sym} 620 2630 2 0 {name=l219 lab=PRE_N}
C {devices/lab_pin.sym} 620 2600 2 0 {name=l220 lab=VDD}
T {32 precharge gates and wire, about 30 fF} 560 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MNPD
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2570 2 0 {name=l221 lab=PRE_N}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l222 lab=PA}
C {devices/lab_pin.sym} 920 2630 2 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 920 2600 2 0 {name=l224 lab=VSS}
T {32 precharge gates and wire, about 30 fF} 860 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPTS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2770 2 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l226 lab=TS}
C {devices/lab_pin.sym} 20 2830 2 0 {name=l227 lab=TSB}
C {devices/lab_pin.sym} 20 2800 2 0 {name=l228 lab=VDD}
T {minimum, static in use} -40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MNTS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2770 2 0 {name=l229 lab=TSB}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l230 lab=TS}
C {devices/lab_pin.sym} 320 2830 2 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 320 2800 2 0 {name=l232 lab=VSS}
T {minimum, static in use} 260 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MPEQ1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2770 2 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l234 lab=PA}
C {devices/lab_pin.sym} 620 2830 2 0 {name=l235 lab=EQ_N}
C {devices/lab_pin.sym} 620 2800 2 0 {name=l236 lab=VDD}
T {16 equalizer gates and wire, about 20 fF} 560 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MPEQ2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2770 2 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l238 lab=TSB}
C {devices/lab_pin.sym} 920 2830 2 0 {name=l239 lab=EQ_N}
C {devices/lab_pin.sym} 920 2800 2 0 {name=l240 lab=VDD}
T {split read only, not timed} 860 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNEQ1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 2 0 {name=l241 lab=EQ_N}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l242 lab=PA}
C {devices/lab_pin.sym} 20 3030 2 0 {name=l243 lab=NEQ}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l244 lab=VSS}
T {two-high stack} -40 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MNEQ2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2970 2 0 {name=l245 lab=NEQ}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l246 lab=TSB}
C {devices/lab_pin.sym} 320 3030 2 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 320 3000 2 0 {name=l248 lab=VSS}
T {two-high stack} 260 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MNK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2970 2 0 {name=l249 lab=K}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l250 lab=WR}
C {devices/lab_pin.sym} 620 3030 2 0 {name=l251 lab=NK1}
C {devices/lab_pin.sym} 620 3000 2 0 {name=l252 lab=VSS}
T {two-high stack} 560 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MNK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2970 2 0 {name=l253 lab=NK1}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l254 lab=CLK}
C {devices/lab_pin.sym} 920 3030 2 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 920 3000 2 0 {name=l256 lab=VSS}
T {closes the latches at CLK rise} 860 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNK3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3170 2 0 {name=l257 lab=NK1}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l258 lab=WLT}
C {devices/lab_pin.sym} 20 3230 2 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 20 3200 2 0 {name=l260 lab=VSS}
T {holds them past the word line} -40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3170 2 0 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l262 lab=WR}
C {devices/lab_pin.sym} 320 3230 2 0 {name=l263 lab=K}
C {devices/lab_pin.sym} 320 3200 2 0 {name=l264 lab=VDD}
T {minimum} 260 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3170 2 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l266 lab=CLK}
C {devices/lab_pin.sym} 620 3230 2 0 {name=l267 lab=PK1}
C {devices/lab_pin.sym} 620 3200 2 0 {name=l268 lab=VDD}
T {two-high stack} 560 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=MPK3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3170 2 0 {name=l269 lab=PK1}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l270 lab=WLT}
C {devices/lab_pin.sym} 920 3230 2 0 {name=l271 lab=K}
C {devices/lab_pin.sym} 920 3200 2 0 {name=l272 lab=VDD}
T {two-high stack} 860 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPKD
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3370 2 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l274 lab=K}
C {devices/lab_pin.sym} 20 3430 2 0 {name=l275 lab=DCK}
C {devices/lab_pin.sym} 20 3400 2 0 {name=l276 lab=VDD}
T {16 latch clocks and wire, about 30 fF} -40 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=MNKD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3370 2 0 {name=l277 lab=DCK}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l278 lab=K}
C {devices/lab_pin.sym} 320 3430 2 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 320 3400 2 0 {name=l280 lab=VSS}
T {16 latch clocks and wire, about 30 fF} 260 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=MPSA3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3570 2 0 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l901 lab=TS}
C {devices/lab_pin.sym} 320 3630 2 0 {name=l902 lab=PSA}
C {devices/lab_pin.sym} 320 3600 2 0 {name=l903 lab=VDD}
T {TS low in a read: 1.2 um in series with MPSA2 for the 9 ns line; in a split read CKD ends SAE} 260 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MNSA3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3570 2 0 {name=l904 lab=NSA}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l905 lab=TS}
C {devices/lab_pin.sym} 920 3630 2 0 {name=l906 lab=NSB}
C {devices/lab_pin.sym} 920 3600 2 0 {name=l907 lab=VSS}
T {lets SAE fire with PRE_N low} 860 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=MPSA4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3770 2 0 {name=l908 lab=VDD}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l909 lab=CKD}
C {devices/lab_pin.sym} 320 3830 2 0 {name=l910 lab=PSA}
C {devices/lab_pin.sym} 320 3800 2 0 {name=l911 lab=VDD}
T {drives the SAE driver's gates, ends SAE} 260 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3800 0 0 {name=MNSA4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3770 2 0 {name=l912 lab=NSB}
C {devices/lab_pin.sym} 880 3800 0 0 {name=l913 lab=CKD}
C {devices/lab_pin.sym} 920 3830 2 0 {name=l914 lab=VSS}
C {devices/lab_pin.sym} 920 3800 2 0 {name=l915 lab=VSS}
T {minimum, to keep the decode chain's load} 860 3845 0 0 0.2 0.2 {}
