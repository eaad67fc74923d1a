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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPPREA
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=TA}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {weak, restores TA while SAE is low, leaks little of the kick} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPPREB
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=TB}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=VDD}
T {weak, restores TB while SAE is low, leaks little of the kick} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNLOADA
l=0.5u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=TA}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
T {fixed load, sets the kick per weight} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNLOADB
l=0.5u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=TB}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
T {fixed load, sets the kick per weight} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPINV1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=SAEN}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDD}
T {first inversion of SAE} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNINV1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 lab=SAEN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=SAE}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=VSS}
T {first inversion of SAE} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPINV2
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=SAEN}
C {devices/lab_pin.sym} 320 230 2 0 {name=l27 lab=KICK}
C {devices/lab_pin.sym} 320 200 2 0 {name=l28 lab=VDD}
T {sharp kick edge, ahead of the sense amplifier tail} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNINV2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=KICK}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=SAEN}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {sharp kick edge, ahead of the sense amplifier tail} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPSEL3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 2 0 {name=l33 lab=KICK}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=T3}
C {devices/lab_pin.sym} 920 230 2 0 {name=l35 lab=K3}
C {devices/lab_pin.sym} 920 200 2 0 {name=l36 lab=VDD}
T {passes the kick to K3 when T3 is low} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNCLR3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=K3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=SAEN}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l40 lab=VSS}
T {clears K3 while SAE is low} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPSEL2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 lab=KICK}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=T2}
C {devices/lab_pin.sym} 20 430 2 0 {name=l43 lab=K2}
C {devices/lab_pin.sym} 20 400 2 0 {name=l44 lab=VDD}
T {passes the kick to K2 when T2 is low} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNCLR2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l45 lab=K2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=SAEN}
C {devices/lab_pin.sym} 320 430 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 lab=VSS}
T {clears K2 while SAE is low} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPSEL1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l49 lab=KICK}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=T1}
C {devices/lab_pin.sym} 620 430 2 0 {name=l51 lab=K1}
C {devices/lab_pin.sym} 620 400 2 0 {name=l52 lab=VDD}
T {passes the kick to K1 when T1 is low} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNCLR1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 2 0 {name=l53 lab=K1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=SAEN}
C {devices/lab_pin.sym} 920 430 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 400 2 0 {name=l56 lab=VSS}
T {clears K1 while SAE is low} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPSEL0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l57 lab=KICK}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=T0}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l59 lab=K0}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l60 lab=VDD}
T {passes the kick to K0 when T0 is low} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNCLR0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 lab=K0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=SAEN}
C {devices/lab_pin.sym} 20 630 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 lab=VSS}
T {clears K0 while SAE is low} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNCAP3
l=0.13u
w=0.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 2 0 {name=l65 lab=TB}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=K3}
C {devices/lab_pin.sym} 320 630 2 0 {name=l67 lab=TB}
C {devices/lab_pin.sym} 320 600 2 0 {name=l68 lab=VSS}
T {off device, overlap coupling only, 8 units} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNCAP2
l=0.13u
w=0.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 2 0 {name=l69 lab=TB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=K2}
C {devices/lab_pin.sym} 620 630 2 0 {name=l71 lab=TB}
C {devices/lab_pin.sym} 620 600 2 0 {name=l72 lab=VSS}
T {off device, overlap coupling only, 4 units} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNCAP1
l=0.13u
w=0.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 2 0 {name=l73 lab=TB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=K1}
C {devices/lab_pin.sym} 920 630 2 0 {name=l75 lab=TB}
C {devices/lab_pin.sym} 920 600 2 0 {name=l76 lab=VSS}
T {off device, overlap coupling only, 2 units} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNCAP0
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=TB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=K0}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=TB}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VSS}
T {off device, overlap coupling only, 1 unit} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNCAPA
l=0.13u
w=0.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l81 lab=TA}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=KICK}
C {devices/lab_pin.sym} 20 830 2 0 {name=l83 lab=TA}
C {devices/lab_pin.sym} 20 800 2 0 {name=l84 lab=VSS}
T {fixed kick of 8 units, balanced at code 7} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNBAL
l=0.13u
w=0.7u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 2 0 {name=l85 lab=TA}
C {devices/lab_pin.sym} 280 800 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 320 830 2 0 {name=l87 lab=TA}
C {devices/lab_pin.sym} 320 800 2 0 {name=l88 lab=VSS}
T {7 units, so TA carries 15 units like TB} 260 845 0 0 0.2 0.2 {}
T {Each leg is m copies of one 0.7/0.13 um unit, as the layout draws them. Written as one device with ng fingers,
a leg would get up to 30% less coupling per unit from the kit model than separate units do,
which broke the binary weights at the major carry.} 0 900 0 0 0.2 0.2 {}
