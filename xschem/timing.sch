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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {clock input inverter} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNC0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
T {clock input inverter} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=CK}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VDD}
T {clock buffer, fans out to five gates} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNC1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {clock buffer} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD1
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=D1}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {decode delay, long channel for delay with few stages} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND1
l=0.75u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=D1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {decode delay} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPD2
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=D2}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {decode delay} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND2
l=0.75u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=D1}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {decode delay} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPD3
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=D2}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=D3}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {decode delay} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MND3
l=0.75u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=D3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=D2}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {decode delay} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPD4
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=D3}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=D4}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {decode delay} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MND4
l=0.75u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=D4}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=D3}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {decode delay} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPD5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=D4}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=D5}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VDD}
T {squares the slow edge} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MND5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=D5}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=D4}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VSS}
T {squares the slow edge} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPD6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=D5}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=CKD}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VDD}
T {delayed clock, CLK rise plus the decode delay} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MND6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=CKD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=D5}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VSS}
T {delayed clock} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPP1
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=CKD}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=P1}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VDD}
T {SAE pulse width delay} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNP1
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=P1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=CKD}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VSS}
T {SAE pulse width delay} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPP2
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=P1}
C {devices/lab_pin.sym} 920 630 2 0 {name=l75 lab=P2}
C {devices/lab_pin.sym} 920 600 2 0 {name=l76 lab=VDD}
T {SAE pulse width delay} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNP2
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=P2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=P1}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VSS}
T {SAE pulse width delay} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=P2}
C {devices/lab_pin.sym} 20 830 2 0 {name=l83 lab=P3}
C {devices/lab_pin.sym} 20 800 2 0 {name=l84 lab=VDD}
T {squares the slow edge} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l85 lab=P3}
C {devices/lab_pin.sym} 280 800 0 0 {name=l86 lab=P2}
C {devices/lab_pin.sym} 320 830 2 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 320 800 2 0 {name=l88 lab=VSS}
T {squares the slow edge} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 2 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l90 lab=P3}
C {devices/lab_pin.sym} 620 830 2 0 {name=l91 lab=CKP}
C {devices/lab_pin.sym} 620 800 2 0 {name=l92 lab=VDD}
T {SAE stays up until CKP falls} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 2 0 {name=l93 lab=CKP}
C {devices/lab_pin.sym} 880 800 0 0 {name=l94 lab=P3}
C {devices/lab_pin.sym} 920 830 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 920 800 2 0 {name=l96 lab=VSS}
T {delayed clock for the pulse end} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPA1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l98 lab=RD}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l99 lab=AN1}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l100 lab=VDD}
T {NOR2 for an access that raises WLEN} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPA2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l101 lab=AN1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l102 lab=WR}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l103 lab=ACCB}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l104 lab=VDD}
T {NOR2 series pull-up} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 2 0 {name=l105 lab=ACCB}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l106 lab=RD}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l108 lab=VSS}
T {NOR2 pull-down} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 2 0 {name=l109 lab=ACCB}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l110 lab=WR}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l112 lab=VSS}
T {NOR2 pull-down} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPA3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 2 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l114 lab=ACCB}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l115 lab=ACC}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l116 lab=VDD}
T {ACC is RD or WR} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNA3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l117 lab=ACC}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l118 lab=ACCB}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l120 lab=VSS}
T {ACC inverter} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPL1
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=RD}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l123 lab=LN1}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l124 lab=VDD}
T {NOR3 for any access, equalizer control} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPL2
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l125 lab=LN1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l126 lab=WR}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l127 lab=LN2}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l128 lab=VDD}
T {NOR3 series pull-up} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPL3
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l129 lab=LN2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l130 lab=TS}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l131 lab=ALLB}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l132 lab=VDD}
T {NOR3 series pull-up} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNL1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l133 lab=ALLB}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l134 lab=RD}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l136 lab=VSS}
T {NOR3 pull-down} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNL2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l137 lab=ALLB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l138 lab=WR}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l140 lab=VSS}
T {NOR3 pull-down} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNL3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l141 lab=ALLB}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l142 lab=TS}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l144 lab=VSS}
T {NOR3 pull-down} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPL4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l146 lab=ALLB}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l147 lab=ALL}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l148 lab=VDD}
T {ALL is RD or WR or TS} 260 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNL4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l149 lab=ALL}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l150 lab=ALLB}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l152 lab=VSS}
T {ALL inverter} 560 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MPS1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l154 lab=RD}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l155 lab=SN1}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l156 lab=VDD}
T {NOR2 for a sensed cycle} 860 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPS2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l157 lab=SN1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l158 lab=TS}
C {devices/lab_pin.sym} 1220 1430 2 0 {name=l159 lab=SENB}
C {devices/lab_pin.sym} 1220 1400 2 0 {name=l160 lab=VDD}
T {NOR2 series pull-up} 1160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l161 lab=SENB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l162 lab=RD}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l164 lab=VSS}
T {NOR2 pull-down} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MNS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1570 2 0 {name=l165 lab=SENB}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l166 lab=TS}
C {devices/lab_pin.sym} 320 1630 2 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 320 1600 2 0 {name=l168 lab=VSS}
T {NOR2 pull-down} 260 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPS3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 2 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l170 lab=SENB}
C {devices/lab_pin.sym} 620 1630 2 0 {name=l171 lab=SEN}
C {devices/lab_pin.sym} 620 1600 2 0 {name=l172 lab=VDD}
T {SEN is RD or TS} 560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNS3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1570 2 0 {name=l173 lab=SEN}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l174 lab=SENB}
C {devices/lab_pin.sym} 920 1630 2 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 920 1600 2 0 {name=l176 lab=VSS}
T {SEN inverter} 860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPW1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l178 lab=CK}
C {devices/lab_pin.sym} 1220 1630 2 0 {name=l179 lab=W1}
C {devices/lab_pin.sym} 1220 1600 2 0 {name=l180 lab=VDD}
T {WLEN NAND3} 1160 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPW2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l182 lab=CKD}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l183 lab=W1}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l184 lab=VDD}
T {WLEN NAND3} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPW3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1770 2 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l186 lab=ACC}
C {devices/lab_pin.sym} 320 1830 2 0 {name=l187 lab=W1}
C {devices/lab_pin.sym} 320 1800 2 0 {name=l188 lab=VDD}
T {WLEN NAND3} 260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNW1
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1770 2 0 {name=l189 lab=W1}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l190 lab=CKD}
C {devices/lab_pin.sym} 620 1830 2 0 {name=l191 lab=WN1}
C {devices/lab_pin.sym} 620 1800 2 0 {name=l192 lab=VSS}
T {CKD nearest the output, it arrives last} 560 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MNW2
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1770 2 0 {name=l193 lab=WN1}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l194 lab=CK}
C {devices/lab_pin.sym} 920 1830 2 0 {name=l195 lab=WN2}
C {devices/lab_pin.sym} 920 1800 2 0 {name=l196 lab=VSS}
T {WLEN NAND3 stack} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNW3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l197 lab=WN2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l198 lab=ACC}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l200 lab=VSS}
T {WLEN NAND3 stack} 1160 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPW4
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l202 lab=W1}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l203 lab=WLEN}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l204 lab=VDD}
T {WLEN driver, 16 row gates and 60 um of wire} -40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MNW4
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1970 2 0 {name=l205 lab=WLEN}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l206 lab=W1}
C {devices/lab_pin.sym} 320 2030 2 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 320 2000 2 0 {name=l208 lab=VSS}
T {WLEN driver} 260 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MPE1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1970 2 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l210 lab=CK}
C {devices/lab_pin.sym} 620 2030 2 0 {name=l211 lab=E1}
C {devices/lab_pin.sym} 620 2000 2 0 {name=l212 lab=VDD}
T {WDE NAND3} 560 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MPE2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1970 2 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l214 lab=CKD}
C {devices/lab_pin.sym} 920 2030 2 0 {name=l215 lab=E1}
C {devices/lab_pin.sym} 920 2000 2 0 {name=l216 lab=VDD}
T {WDE NAND3} 860 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPE3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1970 2 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l218 lab=WR}
C {devices/lab_pin.sym} 1220 2030 2 0 {name=l219 lab=E1}
C {devices/lab_pin.sym} 1220 2000 2 0 {name=l220 lab=VDD}
T {WDE NAND3} 1160 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNE1
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l221 lab=E1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l222 lab=CKD}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l223 lab=EN1}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l224 lab=VSS}
T {WDE NAND3 stack} -40 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MNE2
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2170 2 0 {name=l225 lab=EN1}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l226 lab=CK}
C {devices/lab_pin.sym} 320 2230 2 0 {name=l227 lab=EN2}
C {devices/lab_pin.sym} 320 2200 2 0 {name=l228 lab=VSS}
T {WDE NAND3 stack} 260 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MNE3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2170 2 0 {name=l229 lab=EN2}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l230 lab=WR}
C {devices/lab_pin.sym} 620 2230 2 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 620 2200 2 0 {name=l232 lab=VSS}
T {WDE NAND3 stack} 560 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MPE4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2170 2 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l234 lab=E1}
C {devices/lab_pin.sym} 920 2230 2 0 {name=l235 lab=E2}
C {devices/lab_pin.sym} 920 2200 2 0 {name=l236 lab=VDD}
T {WDE taper} 860 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MNE4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2170 2 0 {name=l237 lab=E2}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l238 lab=E1}
C {devices/lab_pin.sym} 1220 2230 2 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1220 2200 2 0 {name=l240 lab=VSS}
T {WDE taper} 1160 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPE5
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l242 lab=E2}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l243 lab=E3}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l244 lab=VDD}
T {WDE taper} -40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNE5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2370 2 0 {name=l245 lab=E3}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l246 lab=E2}
C {devices/lab_pin.sym} 320 2430 2 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 320 2400 2 0 {name=l248 lab=VSS}
T {WDE taper} 260 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPE6
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2370 2 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l250 lab=E3}
C {devices/lab_pin.sym} 620 2430 2 0 {name=l251 lab=WDE}
C {devices/lab_pin.sym} 620 2400 2 0 {name=l252 lab=VDD}
T {WDE driver, 48 enable gates of the write drivers} 560 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MNE6
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2370 2 0 {name=l253 lab=WDE}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l254 lab=E3}
C {devices/lab_pin.sym} 920 2430 2 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 920 2400 2 0 {name=l256 lab=VSS}
T {WDE driver} 860 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPT1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2370 2 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l258 lab=WLEN}
C {devices/lab_pin.sym} 1220 2430 2 0 {name=l259 lab=T1}
C {devices/lab_pin.sym} 1220 2400 2 0 {name=l260 lab=VDD}
T {word line fall tail} 1160 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNT1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 2 0 {name=l261 lab=T1}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l262 lab=WLEN}
C {devices/lab_pin.sym} 20 2630 2 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 20 2600 2 0 {name=l264 lab=VSS}
T {word line fall tail} -40 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MPT2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2570 2 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l266 lab=T1}
C {devices/lab_pin.sym} 320 2630 2 0 {name=l267 lab=T2}
C {devices/lab_pin.sym} 320 2600 2 0 {name=l268 lab=VDD}
T {word line fall tail, longer than the row driver} 260 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MNT2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2570 2 0 {name=l269 lab=T2}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l270 lab=T1}
C {devices/lab_pin.sym} 620 2630 2 0 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 620 2600 2 0 {name=l272 lab=VSS}
T {word line fall tail} 560 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MPT3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2570 2 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l274 lab=T2}
C {devices/lab_pin.sym} 920 2630 2 0 {name=l275 lab=T3}
C {devices/lab_pin.sym} 920 2600 2 0 {name=l276 lab=VDD}
T {word line fall tail} 860 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNT3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2570 2 0 {name=l277 lab=T3}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l278 lab=T2}
C {devices/lab_pin.sym} 1220 2630 2 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 1220 2600 2 0 {name=l280 lab=VSS}
T {word line fall tail} 1160 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPT4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2770 2 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l282 lab=T3}
C {devices/lab_pin.sym} 20 2830 2 0 {name=l283 lab=T4}
C {devices/lab_pin.sym} 20 2800 2 0 {name=l284 lab=VDD}
T {word line fall tail} -40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MNT4
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2770 2 0 {name=l285 lab=T4}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l286 lab=T3}
C {devices/lab_pin.sym} 320 2830 2 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 320 2800 2 0 {name=l288 lab=VSS}
T {word line fall tail} 260 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MPT5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2770 2 0 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l290 lab=T4}
C {devices/lab_pin.sym} 620 2830 2 0 {name=l291 lab=WLTB}
C {devices/lab_pin.sym} 620 2800 2 0 {name=l292 lab=VDD}
T {WLEN delayed and inverted} 560 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=MNT5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2770 2 0 {name=l293 lab=WLTB}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l294 lab=T4}
C {devices/lab_pin.sym} 920 2830 2 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 920 2800 2 0 {name=l296 lab=VSS}
T {WLEN delayed and inverted} 860 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MPT6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2770 2 0 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l298 lab=WLTB}
C {devices/lab_pin.sym} 1220 2830 2 0 {name=l299 lab=WLT}
C {devices/lab_pin.sym} 1220 2800 2 0 {name=l300 lab=VDD}
T {WLEN delayed} 1160 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNT6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 2 0 {name=l301 lab=WLT}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l302 lab=WLTB}
C {devices/lab_pin.sym} 20 3030 2 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l304 lab=VSS}
T {WLEN delayed} -40 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MPR1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2970 2 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l306 lab=CK}
C {devices/lab_pin.sym} 320 3030 2 0 {name=l307 lab=RP1}
C {devices/lab_pin.sym} 320 3000 2 0 {name=l308 lab=VDD}
T {AOI21, precharge off for CK and ACC or the tail} 260 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MPR2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2970 2 0 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l310 lab=ACC}
C {devices/lab_pin.sym} 620 3030 2 0 {name=l311 lab=RP1}
C {devices/lab_pin.sym} 620 3000 2 0 {name=l312 lab=VDD}
T {AOI21 pull-up} 560 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=MPR3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2970 2 0 {name=l313 lab=RP1}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l314 lab=WLT}
C {devices/lab_pin.sym} 920 3030 2 0 {name=l315 lab=PRA}
C {devices/lab_pin.sym} 920 3000 2 0 {name=l316 lab=VDD}
T {AOI21 pull-up} 860 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MNR1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2970 2 0 {name=l317 lab=PRA}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l318 lab=CK}
C {devices/lab_pin.sym} 1220 3030 2 0 {name=l319 lab=RN1}
C {devices/lab_pin.sym} 1220 3000 2 0 {name=l320 lab=VSS}
T {AOI21 pull-down} 1160 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3170 2 0 {name=l321 lab=RN1}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l322 lab=ACC}
C {devices/lab_pin.sym} 20 3230 2 0 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 20 3200 2 0 {name=l324 lab=VSS}
T {AOI21 pull-down} -40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MNR3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3170 2 0 {name=l325 lab=PRA}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l326 lab=WLT}
C {devices/lab_pin.sym} 320 3230 2 0 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 320 3200 2 0 {name=l328 lab=VSS}
T {AOI21 pull-down} 260 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPR4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3170 2 0 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l330 lab=PRA}
C {devices/lab_pin.sym} 620 3230 2 0 {name=l331 lab=PRB}
C {devices/lab_pin.sym} 620 3200 2 0 {name=l332 lab=VDD}
T {PRE_N taper} 560 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MNR4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3170 2 0 {name=l333 lab=PRB}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l334 lab=PRA}
C {devices/lab_pin.sym} 920 3230 2 0 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 920 3200 2 0 {name=l336 lab=VSS}
T {PRE_N taper} 860 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MPR5
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3170 2 0 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l338 lab=PRB}
C {devices/lab_pin.sym} 1220 3230 2 0 {name=l339 lab=PRC}
C {devices/lab_pin.sym} 1220 3200 2 0 {name=l340 lab=VDD}
T {PRE_N taper} 1160 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MNR5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3370 2 0 {name=l341 lab=PRC}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l342 lab=PRB}
C {devices/lab_pin.sym} 20 3430 2 0 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 20 3400 2 0 {name=l344 lab=VSS}
T {PRE_N taper} -40 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3400 0 0 {name=MPR6
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3370 2 0 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l346 lab=PRC}
C {devices/lab_pin.sym} 320 3430 2 0 {name=l347 lab=PRE_N}
C {devices/lab_pin.sym} 320 3400 2 0 {name=l348 lab=VDD}
T {PRE_N driver, 32 precharge gates of 0.6u} 260 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3400 0 0 {name=MNR6
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3370 2 0 {name=l349 lab=PRE_N}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l350 lab=PRC}
C {devices/lab_pin.sym} 620 3430 2 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 620 3400 2 0 {name=l352 lab=VSS}
T {PRE_N driver} 560 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3400 0 0 {name=MPQ1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3370 2 0 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l354 lab=CK}
C {devices/lab_pin.sym} 920 3430 2 0 {name=l355 lab=QP1}
C {devices/lab_pin.sym} 920 3400 2 0 {name=l356 lab=VDD}
T {AOI21, equalizer off for CK and ALL or the tail} 860 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MPQ2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3370 2 0 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l358 lab=ALL}
C {devices/lab_pin.sym} 1220 3430 2 0 {name=l359 lab=QP1}
C {devices/lab_pin.sym} 1220 3400 2 0 {name=l360 lab=VDD}
T {AOI21 pull-up} 1160 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPQ3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3570 2 0 {name=l361 lab=QP1}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l362 lab=WLT}
C {devices/lab_pin.sym} 20 3630 2 0 {name=l363 lab=EQA}
C {devices/lab_pin.sym} 20 3600 2 0 {name=l364 lab=VDD}
T {AOI21 pull-up} -40 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MNQ1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3570 2 0 {name=l365 lab=EQA}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l366 lab=CK}
C {devices/lab_pin.sym} 320 3630 2 0 {name=l367 lab=QN1}
C {devices/lab_pin.sym} 320 3600 2 0 {name=l368 lab=VSS}
T {AOI21 pull-down} 260 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MNQ2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3570 2 0 {name=l369 lab=QN1}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l370 lab=ALL}
C {devices/lab_pin.sym} 620 3630 2 0 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 620 3600 2 0 {name=l372 lab=VSS}
T {AOI21 pull-down} 560 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MNQ3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3570 2 0 {name=l373 lab=EQA}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l374 lab=WLT}
C {devices/lab_pin.sym} 920 3630 2 0 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 920 3600 2 0 {name=l376 lab=VSS}
T {AOI21 pull-down} 860 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MPQ4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3570 2 0 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l378 lab=EQA}
C {devices/lab_pin.sym} 1220 3630 2 0 {name=l379 lab=EQB}
C {devices/lab_pin.sym} 1220 3600 2 0 {name=l380 lab=VDD}
T {EQ_N taper} 1160 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MNQ4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3770 2 0 {name=l381 lab=EQB}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l382 lab=EQA}
C {devices/lab_pin.sym} 20 3830 2 0 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 20 3800 2 0 {name=l384 lab=VSS}
T {EQ_N taper} -40 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=MPQ5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3770 2 0 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l386 lab=EQB}
C {devices/lab_pin.sym} 320 3830 2 0 {name=l387 lab=EQC}
C {devices/lab_pin.sym} 320 3800 2 0 {name=l388 lab=VDD}
T {EQ_N taper} 260 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3800 0 0 {name=MNQ5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3770 2 0 {name=l389 lab=EQC}
C {devices/lab_pin.sym} 580 3800 0 0 {name=l390 lab=EQB}
C {devices/lab_pin.sym} 620 3830 2 0 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 620 3800 2 0 {name=l392 lab=VSS}
T {EQ_N taper} 560 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3800 0 0 {name=MPQ6
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3770 2 0 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 880 3800 0 0 {name=l394 lab=EQC}
C {devices/lab_pin.sym} 920 3830 2 0 {name=l395 lab=EQ_N}
C {devices/lab_pin.sym} 920 3800 2 0 {name=l396 lab=VDD}
T {EQ_N driver, 16 equalizer gates} 860 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3800 0 0 {name=MNQ6
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3770 2 0 {name=l397 lab=EQ_N}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l398 lab=EQC}
C {devices/lab_pin.sym} 1220 3830 2 0 {name=l399 lab=VSS}
C {devices/lab_pin.sym} 1220 3800 2 0 {name=l400 lab=VSS}
T {EQ_N driver} 1160 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPA4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3970 2 0 {name=l401 lab=VDD}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l402 lab=CKB}
C {devices/lab_pin.sym} 20 4030 2 0 {name=l403 lab=S1}
C {devices/lab_pin.sym} 20 4000 2 0 {name=l404 lab=VDD}
T {SAE NAND3, CLK low and CKP still high} -40 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=MPA5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3970 2 0 {name=l405 lab=VDD}
C {devices/lab_pin.sym} 280 4000 0 0 {name=l406 lab=CKP}
C {devices/lab_pin.sym} 320 4030 2 0 {name=l407 lab=S1}
C {devices/lab_pin.sym} 320 4000 2 0 {name=l408 lab=VDD}
T {SAE NAND3} 260 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MPA6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3970 2 0 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l410 lab=SEN}
C {devices/lab_pin.sym} 620 4030 2 0 {name=l411 lab=S1}
C {devices/lab_pin.sym} 620 4000 2 0 {name=l412 lab=VDD}
T {SAE NAND3} 560 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4000 0 0 {name=MNA4
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3970 2 0 {name=l413 lab=S1}
C {devices/lab_pin.sym} 880 4000 0 0 {name=l414 lab=CKB}
C {devices/lab_pin.sym} 920 4030 2 0 {name=l415 lab=SN2}
C {devices/lab_pin.sym} 920 4000 2 0 {name=l416 lab=VSS}
T {CKB nearest the output, it starts the pulse} 860 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=MNA5
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3970 2 0 {name=l417 lab=SN2}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l418 lab=CKP}
C {devices/lab_pin.sym} 1220 4030 2 0 {name=l419 lab=SN3}
C {devices/lab_pin.sym} 1220 4000 2 0 {name=l420 lab=VSS}
T {SAE NAND3 stack} 1160 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNA6
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4170 2 0 {name=l421 lab=SN3}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l422 lab=SEN}
C {devices/lab_pin.sym} 20 4230 2 0 {name=l423 lab=VSS}
C {devices/lab_pin.sym} 20 4200 2 0 {name=l424 lab=VSS}
T {SAE NAND3 stack} -40 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4200 0 0 {name=MPA7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 4170 2 0 {name=l425 lab=VDD}
C {devices/lab_pin.sym} 280 4200 0 0 {name=l426 lab=S1}
C {devices/lab_pin.sym} 320 4230 2 0 {name=l427 lab=S2}
C {devices/lab_pin.sym} 320 4200 2 0 {name=l428 lab=VDD}
T {SAE taper} 260 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4200 0 0 {name=MNA7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 4170 2 0 {name=l429 lab=S2}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l430 lab=S1}
C {devices/lab_pin.sym} 620 4230 2 0 {name=l431 lab=VSS}
C {devices/lab_pin.sym} 620 4200 2 0 {name=l432 lab=VSS}
T {SAE taper} 560 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4200 0 0 {name=MPA8
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 4170 2 0 {name=l433 lab=VDD}
C {devices/lab_pin.sym} 880 4200 0 0 {name=l434 lab=S2}
C {devices/lab_pin.sym} 920 4230 2 0 {name=l435 lab=S3}
C {devices/lab_pin.sym} 920 4200 2 0 {name=l436 lab=VDD}
T {SAE taper} 860 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 {name=MNA8
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 4170 2 0 {name=l437 lab=S3}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l438 lab=S2}
C {devices/lab_pin.sym} 1220 4230 2 0 {name=l439 lab=VSS}
C {devices/lab_pin.sym} 1220 4200 2 0 {name=l440 lab=VSS}
T {SAE taper} 1160 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MPA9
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4370 2 0 {name=l441 lab=VDD}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l442 lab=S3}
C {devices/lab_pin.sym} 20 4430 2 0 {name=l443 lab=SAE}
C {devices/lab_pin.sym} 20 4400 2 0 {name=l444 lab=VDD}
T {SAE driver, 16 latch tails and isolation gates} -40 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4400 0 0 {name=MNA9
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 4370 2 0 {name=l445 lab=SAE}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l446 lab=S3}
C {devices/lab_pin.sym} 320 4430 2 0 {name=l447 lab=VSS}
C {devices/lab_pin.sym} 320 4400 2 0 {name=l448 lab=VSS}
T {SAE driver} 260 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4400 0 0 {name=MPK1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 4370 2 0 {name=l449 lab=VDD}
C {devices/lab_pin.sym} 580 4400 0 0 {name=l450 lab=CKB}
C {devices/lab_pin.sym} 620 4430 2 0 {name=l451 lab=K1}
C {devices/lab_pin.sym} 620 4400 2 0 {name=l452 lab=VDD}
T {NAND2, DCK is CK or the word line tail} 560 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4400 0 0 {name=MPK2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 4370 2 0 {name=l453 lab=VDD}
C {devices/lab_pin.sym} 880 4400 0 0 {name=l454 lab=WLTB}
C {devices/lab_pin.sym} 920 4430 2 0 {name=l455 lab=K1}
C {devices/lab_pin.sym} 920 4400 2 0 {name=l456 lab=VDD}
T {NAND2 pull-up} 860 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=MNK1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 4370 2 0 {name=l457 lab=K1}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=l458 lab=CKB}
C {devices/lab_pin.sym} 1220 4430 2 0 {name=l459 lab=KN1}
C {devices/lab_pin.sym} 1220 4400 2 0 {name=l460 lab=VSS}
T {NAND2 pull-down} 1160 4445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MNK2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4570 2 0 {name=l461 lab=KN1}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l462 lab=WLTB}
C {devices/lab_pin.sym} 20 4630 2 0 {name=l463 lab=VSS}
C {devices/lab_pin.sym} 20 4600 2 0 {name=l464 lab=VSS}
T {NAND2 pull-down} -40 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4600 0 0 {name=MPK3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 4570 2 0 {name=l465 lab=VDD}
C {devices/lab_pin.sym} 280 4600 0 0 {name=l466 lab=K1}
C {devices/lab_pin.sym} 320 4630 2 0 {name=l467 lab=K2}
C {devices/lab_pin.sym} 320 4600 2 0 {name=l468 lab=VDD}
T {DCK taper} 260 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4600 0 0 {name=MNK3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 4570 2 0 {name=l469 lab=K2}
C {devices/lab_pin.sym} 580 4600 0 0 {name=l470 lab=K1}
C {devices/lab_pin.sym} 620 4630 2 0 {name=l471 lab=VSS}
C {devices/lab_pin.sym} 620 4600 2 0 {name=l472 lab=VSS}
T {DCK taper} 560 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4600 0 0 {name=MPK4
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 4570 2 0 {name=l473 lab=VDD}
C {devices/lab_pin.sym} 880 4600 0 0 {name=l474 lab=K2}
C {devices/lab_pin.sym} 920 4630 2 0 {name=l475 lab=DCK}
C {devices/lab_pin.sym} 920 4600 2 0 {name=l476 lab=VDD}
T {DCK driver, 16 column latches} 860 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4600 0 0 {name=MNK4
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 4570 2 0 {name=l477 lab=DCK}
C {devices/lab_pin.sym} 1180 4600 0 0 {name=l478 lab=K2}
C {devices/lab_pin.sym} 1220 4630 2 0 {name=l479 lab=VSS}
C {devices/lab_pin.sym} 1220 4600 2 0 {name=l480 lab=VSS}
T {DCK driver} 1160 4645 0 0 0.2 0.2 {}
