# Sense amplifier layout

cd build/layout
file delete -force sa.mag
load sa -force
box 0 0 0 0

# Paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

# Drop Via1 onto a vertical Metal2 track
proc via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Join a vertical Metal2 track to a horizontal Metal3 jog
proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Join a Metal3 pad to a vertical Metal4 strap
proc via3 {x y} {
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Run Metal2 along a track
proc m2line {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Cross between two Metal2 tracks on Metal3
proc jog {x1 x2 y} {
    via2 $x1 $y
    via2 $x2 $y
    rect m3 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

# Draw a column of fingers downwards from ytop and return its bottom edge.
# Items alternate between a node (net name) and a gate {length net pad_x_list ?bare?}.
# Nodes whose net is in tracks get Via1 on each listed Metal2 track, and every
# gate pad that is not bare gets Via1 to a Metal2 bar.  Row and pad centres go to ::rows(net).
proc stack {kind xc ytop w items tracks} {
    if {$kind eq "n"} {
        set diff ndiff
        set cont ndc
    } else {
        set diff pdiff
        set cont pdc
    }
    set x1 [expr {$xc - $w / 2.0}]
    set x2 [expr {$xc + $w / 2.0}]
    set last [expr {[llength $items] - 1}]

    # size the diffusion
    set height 0.0
    for {set i 0} {$i <= $last} {incr i} {
        if {$i % 2} {
            set height [expr {$height + [lindex $items $i 0]}]
        } elseif {$i == 0 || $i == $last} {
            set height [expr {$height + 0.34}]
        } else {
            set height [expr {$height + 0.38}]
        }
    }
    rect $diff $x1 [expr {$ytop - $height}] $x2 $ytop

    set y $ytop
    array set spans {}
    array set padys {}
    for {set i 0} {$i <= $last} {incr i} {
        set item [lindex $items $i]

        # contact the source or drain row
        if {$i % 2 == 0} {
            set size [expr {($i == 0 || $i == $last) ? 0.34 : 0.38}]
            set yc [expr {$i == 0 ? $y - 0.15 : $y - 0.19}]
            rect $cont [expr {$x1 + 0.07}] [expr {$yc - 0.08}] [expr {$x2 - 0.07}] [expr {$yc + 0.08}]
            rect m1 [expr {$x1 + 0.02}] [expr {$yc - 0.08}] [expr {$x2 - 0.02}] [expr {$yc + 0.08}]
            lappend ::rows($item) $yc
            if {[dict exists $tracks $item]} {
                foreach tx [dict get $tracks $item] {
                    rect m1 [expr {min($x1 + 0.02, $tx - 0.105)}] [expr {$yc - 0.08}] \
                        [expr {max($x2 - 0.02, $tx + 0.105)}] [expr {$yc + 0.08}]
                    via1 $tx $yc
                    lappend spans($item,$tx) $yc
                }
            }
            set y [expr {$y - $size}]
            continue
        }

        # draw the gate and its pads
        lassign $item length net pads bare
        set yb [expr {$y - $length}]
        set yc [expr {$y - $length / 2.0}]
        rect poly [expr {$x1 - 0.18}] $yb [expr {$x2 + 0.18}] $y
        foreach px $pads {
            rect poly $px $yb $xc $y
            rect poly [expr {$px - 0.15}] [expr {min($yb, $yc - 0.15)}] [expr {$px + 0.15}] [expr {max($y, $yc + 0.15)}]
            rect pc [expr {$px - 0.08}] [expr {$yc - 0.08}] [expr {$px + 0.08}] [expr {$yc + 0.08}]
            if {$bare ne ""} {
                rect m1 [expr {$px - 0.105}] [expr {$yc - 0.215}] [expr {$px + 0.105}] [expr {$yc + 0.215}]
                continue
            }
            via1 $px $yc
            lappend spans($net,$px) $yc
            lappend padys($net,$px) $yc
        }
        lappend ::rows($net) $yc
        set y $yb
    }

    # Extend each bar over every pad row, so that both halves of a pair see the same wire
    set bar_ys {}
    foreach key [array names spans] {
        if {[info exists padys($key)]} {
            set bar_ys [concat $bar_ys $spans($key)]
        }
    }
    set bar_ys [lsort -real $bar_ys]

    # run Metal2 along each track and bar, Metal1 along each bar
    foreach key [array names spans] {
        set tx [lindex [split $key ,] end]
        set ys [lsort -real $spans($key)]
        if {[info exists padys($key)]} {
            set ys $bar_ys
            rect m1 [expr {$tx - 0.105}] [expr {[lindex $ys 0] - 0.215}] [expr {$tx + 0.105}] [expr {[lindex $ys end] + 0.215}]
        }
        set extra [expr {[lindex $ys end] - [lindex $ys 0] < 0.43 ? 0.36 : 0.145}]
        m2line $tx [expr {[lindex $ys 0] - $extra}] [expr {[lindex $ys end] + $extra}]
    }

    return [expr {$ytop - $height}]
}

# Draw a shorted dummy finger on its own island, tied to the rail tracks at both sides
proc dummy {kind xc ytop w length rail} {
    global SUPPLY
    set bottom [stack $kind $xc $ytop $w [list $rail [list $length $rail [list -$SUPPLY $SUPPLY] bare] $rail] \
        [dict create $rail [list -$SUPPLY $SUPPLY]]]
    foreach x [list -$SUPPLY $SUPPLY] {
        rect m1 [expr {$x - 0.105}] [expr {$bottom + 0.005}] [expr {$x + 0.105}] [expr {$ytop - 0.005}]
    }
    return $bottom
}

# Draw a tap row under a full-width Metal1 rail, tied to the supply tracks
proc tap {kind ytop} {
    global HALF SUPPLY
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set yc [expr {$ytop - 0.15}]
    rect $diff -1.6 [expr {$ytop - 0.3}] 1.6 $ytop
    rect $cont -1.53 [expr {$yc - 0.08}] 1.53 [expr {$yc + 0.08}]
    rect m1 -$HALF [expr {$yc - 0.145}] $HALF [expr {$yc + 0.145}]
    via1 -$SUPPLY $yc
    via1 $SUPPLY $yc
    return $yc
}

# Label a port on metal
proc label_on {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name center $layer
    port make
}

# Set the track plan, mirrored about x = 0
set HALF 1.92
set TRACK1 0.42
set TRACK2 0.84
set SUPPLY 1.26
set BAR 1.68
set GAP 0.3
set L -$BAR
set R $BAR

# Tie the substrate at the top
set vss_top [tap p 0.0]
set y [expr {-0.3 - 0.35}]

# Draw the input pair, AABBBBAA with the tail at both ends
puts "sa: input pair"
set A [list 0.5 BL $L]
set B [list 0.5 BLB $R]
set y [dummy n 0 $y 0.75 0.5 VSS]
set y [stack n 0 [expr {$y - $GAP}] 0.75 \
    [list TAIL $A DA $A TAIL $B DB $B TAIL $B DB $B TAIL $A DA $A TAIL] \
    [dict create TAIL 0 DA -$TRACK1 DB $TRACK1]]
set y [dummy n 0 [expr {$y - $GAP}] 0.75 0.5 VSS]

# Draw the trim pair, mirrored about the tail
set y [dummy n 0 [expr {$y - $GAP}] 1.0 1.0 VSS]
set y [stack n 0 [expr {$y - $GAP}] 1.0 \
    [list DA [list 1.0 TA $L] TAIL [list 1.0 TB $R] DB] \
    [dict create TAIL 0 DA -$TRACK1 DB $TRACK1]]
set y [dummy n 0 [expr {$y - $GAP}] 1.0 1.0 VSS]

# Draw the tail switch, two fingers about the tail node
set G [list 0.2 SAED [list $L $R]]
set y [stack n 0 [expr {$y - $GAP}] 0.5 [list VSS $G TAIL $G VSS] \
    [dict create TAIL 0 VSS [list -$SUPPLY $SUPPLY]]]
set tail_bottom $y
set n1_vss_bottom $y

# Tie the substrate above the buffer chain
set vss_tail [tap p [expr {$y - 0.35}]]
set tail_jog [expr {$vss_tail - 0.45}]

# Draw the SAE buffer chain, NMOS at the left and PMOS in a well at the right
puts "sa: SAE buffers"
set y [expr {$tail_jog - 0.5}]
set buffer_top $y
proc inverter {ytop length wn wp in out pads outx} {
    global SUPPLY
    set xn -0.9
    set xp 0.6
    set nb [stack n $xn $ytop $wn [list VSS [list $length $in {}] $out] [dict create VSS -$SUPPLY]]
    stack p $xp $ytop $wp [list VDD [list $length $in {}] $out] [dict create VDD $SUPPLY]
    set yg [expr {$ytop - 0.34 - $length / 2.0}]
    set yo [expr {$ytop - 0.34 - $length - 0.19}]

    # join the gates and pad them at the bars
    rect poly [expr {$xn - $wn / 2.0}] [expr {$ytop - 0.34 - $length}] [expr {$xp + $wp / 2.0}] [expr {$ytop - 0.34}]
    foreach px $pads {
        rect poly $px [expr {$ytop - 0.34 - $length}] 0 [expr {$ytop - 0.34}]
        rect poly [expr {$px - 0.15}] [expr {min($yg - 0.15, $ytop - 0.34 - $length)}] [expr {$px + 0.15}] [expr {max($yg + 0.15, $ytop - 0.34)}]
        rect pc [expr {$px - 0.08}] [expr {$yg - 0.08}] [expr {$px + 0.08}] [expr {$yg + 0.08}]
        via1 $px $yg
        rect m1 [expr {$px - 0.105}] [expr {$yg - 0.215}] [expr {$px + 0.105}] [expr {$yg + 0.215}]
    }

    # join the drains
    set left [expr {min($xn - $wn / 2.0 + 0.02, [lindex [lsort -real $outx] 0] - 0.105)}]
    set right [expr {max($xp + $wp / 2.0 - 0.02, [lindex [lsort -real $outx] end] + 0.105)}]
    rect m1 $left [expr {$yo - 0.08}] $right [expr {$yo + 0.08}]
    foreach x $outx {
        via1 $x $yo
    }
    return [list $nb $yg $yo]
}

lassign [inverter $y 0.13 0.5 1.0 SAE SAEN [list $L] [list $R]] y sae_y saen_y
set y [expr {$y - $GAP}]
lassign [inverter $y 0.3 0.3 0.5 SAEN SAED [list $R] [list 0]] y saen_pad saed_y
set y [expr {$y - $GAP}]
lassign [inverter $y 0.13 0.3 0.3 SAED SAEDB [list $L $R] [list -$TRACK2 $TRACK2]] y saed_pad saedb_y
set buffer_bottom $y

# Route SAE and SAEN on the bars and SAED on the centre track
m2line $L [expr {$sae_y - 0.36}] [expr {$sae_y + 0.36}]
m2line $R [expr {$saen_pad - 0.145}] [expr {$saen_y + 0.145}]
m2line 0 [expr {$saed_pad - 0.145}] [expr {$tail_jog + 0.145}]
jog -$BAR $BAR $tail_jog
via2 0 $tail_jog
m2line $L [expr {$tail_jog - 0.145}] [lindex $rows(SAED) 0]
m2line $R [expr {$tail_jog - 0.145}] [lindex $rows(SAED) 0]
jog -$BAR $BAR $saed_pad
via2 0 $saed_pad

# Tie the well at the top of the PMOS block
set y [expr {$y - 0.7}]
set vdd_top [tap n $y]
set nwell_top [expr {$y + 0.31}]
set y [expr {$y - 0.3 - 0.35}]

# Draw the precharge pair, mirrored about VDD
puts "sa: precharge, header and PMOS latch"
set y [dummy p 0 $y 1.0 0.13 VDD]
set pre [list 0.13 SAED [list $L $R]]
set y [stack p 0 [expr {$y - $GAP}] 1.0 [list DA $pre VDD $pre DB] \
    [dict create DA -$TRACK1 DB $TRACK1 VDD [list -$SUPPLY $SUPPLY]]]
set saed_end [lindex $rows(SAED) end]
m2line $L $saed_pad $saed_end
m2line $R $saed_pad $saed_end
set y [dummy p 0 [expr {$y - $GAP}] 1.0 0.13 VDD]

# Draw the latch header in four fingers
set head [list 0.13 SAEDB [list $L $R]]
set y [stack p 0 [expr {$y - 0.45}] 1.5 [list VDD $head HEAD $head VDD $head HEAD $head VDD] \
    [dict create HEAD 0 VDD [list -$SUPPLY $SUPPLY]]]
set saedb_jog [lindex $rows(SAEDB) end]
m2line -$TRACK2 [expr {$saedb_jog - 0.145}] [expr {$saedb_y + 0.145}]
m2line $TRACK2 [expr {$saedb_jog - 0.145}] [expr {$saedb_y + 0.145}]
jog -$TRACK2 -$BAR $saedb_jog
jog $TRACK2 $BAR $saedb_jog

# Draw the PMOS latch pair, AABBBBAA on the header node
set A [list 0.6 OUTB $L]
set B [list 0.6 OUT $R]
set y [dummy p 0 [expr {$y - 0.45}] 1.0 0.6 VDD]
set y [stack p 0 [expr {$y - $GAP}] 1.0 \
    [list HEAD $A OUT $A HEAD $B OUTB $B HEAD $B OUTB $B HEAD $A OUT $A HEAD] \
    [dict create HEAD 0 OUT $TRACK2 OUTB -$TRACK2]]
set latch_mid [lindex $rows(HEAD) end-2]
m2line 0 $latch_mid [lindex $rows(HEAD) 0]
set out_top [lindex $rows(OUT) 0]
jog -$TRACK2 -$BAR $latch_mid
jog $TRACK2 $BAR $latch_mid
set y [dummy p 0 [expr {$y - $GAP}] 1.0 0.6 VDD]

# Tie the well at the bottom of the PMOS block
set y [expr {$y - 0.35}]
set vdd_bottom [tap n $y]
set nwell_bottom [expr {$y - 0.3 - 0.31}]
rect nwell -$HALF $nwell_bottom $HALF $nwell_top
rect nwell -0.34 $nwell_top $HALF [expr {$buffer_top + 0.31}]
set y [expr {$nwell_bottom - 0.31 - 0.3}]
set vss_mid [tap p $y]
set y [expr {$y - 0.3 - 0.35}]

# Draw the NMOS latch pair, mirrored about VSS
puts "sa: NMOS latch and reset pair"
set y [dummy n 0 $y 1.0 0.4 VSS]
set y [stack n 0 [expr {$y - $GAP}] 1.0 [list OUT [list 0.4 OUTB $L] VSS [list 0.4 OUT $R] OUTB] \
    [dict create OUT $TRACK2 OUTB -$TRACK2 VSS [list -$SUPPLY $SUPPLY]]]
jog -$TRACK2 -$BAR [lindex $rows(OUTB) end-1]
jog $TRACK2 $BAR [lindex $rows(OUT) end]
set y [dummy n 0 [expr {$y - $GAP}] 1.0 0.4 VSS]

# Draw the reset pair, AABBBBAA on VSS with shorted end fingers
set A [list 0.8 DA $L]
set B [list 0.8 DB $R]
set D [list 0.8 VSS [list -$SUPPLY $SUPPLY] bare]
set rst_top [expr {$y - $GAP}]
set y [stack n 0 $rst_top 1.0 \
    [list VSS $D VSS $A OUT $A VSS $B OUTB $B VSS $B OUTB $B VSS $A OUT $A VSS $D VSS] \
    [dict create OUT $TRACK2 OUTB -$TRACK2 VSS [list -$SUPPLY $SUPPLY]]]
foreach x [list -$SUPPLY $SUPPLY] {
    rect m1 [expr {$x - 0.105}] [expr {$rst_top - 1.33}] [expr {$x + 0.105}] [expr {$rst_top - 0.005}]
    rect m1 [expr {$x - 0.105}] [expr {$y + 0.005}] [expr {$x + 0.105}] [expr {$y + 1.33}]
}
set da_jog [expr {([lindex $rows(DB) end-2] + [lindex $rows(DB) end-1]) / 2.0}]
jog -$TRACK1 -$BAR $da_jog
jog $TRACK1 $BAR $da_jog

# Tie the substrate at the bottom
set y [expr {$y - 0.35}]
set vss_bottom [tap p $y]

# Run the long tracks
set da_top [lindex $rows(DA) 0]
m2line -$TRACK1 [expr {$da_jog - 0.145}] [expr {$da_top + 0.145}]
m2line $TRACK1 [expr {$da_jog - 0.145}] [expr {$da_top + 0.145}]
m2line 0 [lindex $rows(TAIL) end] [lindex $rows(TAIL) 0]
m2line -$TRACK2 [expr {$vss_bottom + 0.3}] [expr {$out_top + 0.145}]
m2line $TRACK2 [expr {$vss_bottom + 0.3}] [expr {$out_top + 0.145}]
m2line -$SUPPLY $saed_pad $vss_top
m2line -$SUPPLY $vdd_bottom $vdd_top
m2line $SUPPLY $vss_tail $vss_top
m2line $SUPPLY $vdd_bottom [expr {$buffer_top - 0.15}]
m2line -$SUPPLY $vss_bottom $vss_mid
m2line $SUPPLY $vss_bottom $vss_mid

# Join the substrate ties over the well on Metal4
foreach x [list -$SUPPLY $SUPPLY] {
    foreach yt [list $vss_top $vss_mid $vss_bottom] {
        via2 $x $yt
        via3 $x $yt
    }
    rect m4 [expr {$x - 0.1}] [expr {$vss_bottom - 0.145}] [expr {$x + 0.1}] [expr {$vss_top + 0.145}]
}

# Bring the bitlines to the top edge
m2line $L [lindex $rows(BL) 0] 0.0
m2line $R [lindex $rows(BLB) 0] 0.0

# Label the ports and the probed SAED
label_on BL m2 $L -0.2
label_on BLB m2 $R -0.2
label_on TA m2 $L [expr {[lindex $rows(TA) 0] - 0.25}]
label_on TB m2 $R [expr {[lindex $rows(TB) 0] + 0.25}]
label_on SAE m2 $L [expr {$sae_y + 0.25}]
label_on OUT m2 $TRACK2 [expr {$vss_bottom + 0.4}]
label_on OUTB m2 -$TRACK2 [expr {$vss_bottom + 0.4}]
label_on VDD m1 1.8 $vdd_top
label_on VSS m1 1.8 $vss_top
label_on SAED m2 0 [expr {$saed_y + 0.3}]

# Check and write
select top cell
drc check
drc catchup
puts "sa: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "drc: $why $b"
    }
}
puts "sa: bounding box [box values]"
save sa
gds write sa.gds
quit -noprompt
