# Offset trim array

cd build/layout

# Start from an empty cell, since load reads a trim.mag left by the last run
file delete -force trim.mag
load trim -force
box 0 0 0 0

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Drop a via1 on a vertical metal2 track
proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drop a via2 with metal3 leaving sideways
proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Run metal1 from x1 to a track at x2
proc hop {x1 x2 y} {
    set left [expr {min($x1, $x2 - 0.145)}]
    set right [expr {max($x1, $x2 + 0.145)}]
    rect m1 $left [expr {$y - 0.105}] $right [expr {$y + 0.105}]
    via1 $x2 $y
}

# Link a contact at x1 over the column in metal3 to the track at x2
proc link {x1 xstack x2 y} {
    rect m1 $x1 [expr {$y - 0.105}] [expr {$xstack + 0.145}] [expr {$y + 0.105}]
    via1 $xstack $y
    via2 $xstack $y
    rect m2 [expr {$xstack - 0.3}] [expr {$y - 0.145}] [expr {$xstack + 0.3}] [expr {$y + 0.145}]
    rect m3 [expr {min($xstack, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($xstack, $x2) + 0.145}] [expr {$y + 0.1}]
    via2 $x2 $y
}

proc track {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Draw a stack of gates across one diffusion whose left edge is x
# segs alternates contacts (c) and gates {g L W}. The gate pads go left, right or nowhere.
# The result holds the gate centres, the contact centres and the top edge.
proc stack {kind x y segs padside} {
    if {$kind eq "n"} {set diff ndiff; set cont ndc} else {set diff pdiff; set cont pdc}
    set count [llength $segs]

    # Size the contact regions
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        set seg [lindex $segs $i]
        if {[lindex $seg 0] eq "c"} {
            set width 0.30
            if {$i > 0} {set width [expr {max($width, [lindex $segs [expr {$i - 1}] 2])}]}
            if {$i < $count - 1} {set width [expr {max($width, [lindex $segs [expr {$i + 1}] 2])}]}
            lappend widths $width
        } else {
            lappend widths [lindex $seg 2]
        }
    }

    set gates {}
    set contacts {}
    set cursor $y
    for {set i 0} {$i < $count} {incr i} {
        set seg [lindex $segs $i]
        set width [lindex $widths $i]
        if {[lindex $seg 0] eq "c"} {
            # Keep a wider gap to a gate where the contact region steps out
            set below 0.07
            set above 0.07
            set wbelow $width
            set wabove $width
            if {$i > 0} {
                set wbelow [lindex $segs [expr {$i - 1}] 2]
                set below [expr {$width > $wbelow ? 0.14 : 0.11}]
            }
            if {$i < $count - 1} {
                set wabove [lindex $segs [expr {$i + 1}] 2]
                set above [expr {$width > $wabove ? 0.14 : 0.11}]
            }
            set cut [expr {$cursor + $below}]
            set top [expr {$cut + 0.16 + $above}]
            rect $diff $x $cursor [expr {$x + $wbelow}] [expr {$cut + 0.08}]
            rect $diff $x [expr {$cut + 0.08}] [expr {$x + $wabove}] $top
            rect $diff $x [expr {$cut - 0.07}] [expr {$x + $width}] [expr {$cut + 0.23}]
            rect $cont [expr {$x + 0.07}] $cut [expr {$x + $width - 0.07}] [expr {$cut + 0.16}]
            rect m1 [expr {$x + 0.07}] [expr {$cut - 0.05}] [expr {$x + $width - 0.07}] [expr {$cut + 0.21}]
            lappend contacts [expr {$cut + 0.08}]
            set cursor $top
        } else {
            set length [lindex $seg 1]
            set wmax [expr {max([lindex $widths [expr {$i - 1}]], [lindex $widths [expr {$i + 1}]], $width)}]
            set centre [expr {$cursor + $length / 2.0}]
            rect $diff $x $cursor [expr {$x + $width}] [expr {$cursor + $length}]
            if {$padside eq "left"} {
                rect poly [expr {$x - 0.37}] $cursor [expr {$x + $width + 0.18}] [expr {$cursor + $length}]
                rect poly [expr {$x - 0.37}] [expr {$centre - 0.15}] [expr {$x - 0.07}] [expr {$centre + 0.15}]
                rect pc [expr {$x - 0.30}] [expr {$centre - 0.08}] [expr {$x - 0.14}] [expr {$centre + 0.08}]
                rect m1 [expr {$x - 0.30}] [expr {$centre - 0.13}] [expr {$x - 0.14}] [expr {$centre + 0.13}]
            } elseif {$padside eq "right"} {
                rect poly [expr {$x - 0.18}] $cursor [expr {$x + $wmax + 0.37}] [expr {$cursor + $length}]
                rect poly [expr {$x + $wmax + 0.07}] [expr {$centre - 0.15}] [expr {$x + $wmax + 0.37}] [expr {$centre + 0.15}]
                rect pc [expr {$x + $wmax + 0.14}] [expr {$centre - 0.08}] [expr {$x + $wmax + 0.30}] [expr {$centre + 0.08}]
                rect m1 [expr {$x + $wmax + 0.14}] [expr {$centre - 0.13}] [expr {$x + $wmax + 0.30}] [expr {$centre + 0.13}]
            } else {
                rect poly [expr {$x - 0.18}] $cursor [expr {$x + $width + 0.18}] [expr {$cursor + $length}]
            }
            lappend gates $centre
            set cursor [expr {$cursor + $length}]
        }
    }
    return [list $gates $contacts $cursor]
}

# Draw a tie row
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y $x2 [expr {$y + 0.30}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y + 0.07}] [expr {$x2 - 0.02}] [expr {$y + 0.23}]
}

# Set the sizes, the column and its tracks
set unit 0.7
set fixed 8
# Scale each switch to its leg, because a K3 switch as small as the others lags and reverses the 7 to 8 step
array set switch {0 0.4 1 0.6 2 1.0 3 2.0}
# Give the KICK driver 2 um fingers, because with 1 um KICK is still rising at ss when the amplifier's tail turns on
set driver 2.0
set x 1.7
set linkx [expr {$x + 0.9}]
set saen [expr {$x - 0.62}]
set vdd [expr {$x - 1.03}]
set sae [expr {$x - 1.44}]
set edge [expr {$x - 1.64}]

# Keep 0.3 um between a kick track and its shields, because the wiring of the kick lines is charged every read
for {set i 0} {$i < 9} {incr i} {
    set right($i) [expr {$x + 1.6 + 0.5 * $i}]
}
set kick $right(1)
set k(0) $right(1)
set k(1) $right(3)
set k(2) $right(5)
set k(3) $right(7)
set width [expr {$right(8) + 0.2}]

# Draw a strip of unit legs, each leg's fingers joined by a poly spine on the right
proc strip {x y legs} {
    global unit
    set segs {c}
    foreach leg $legs {
        lappend segs [list g 0.13 $unit] c
    }
    set result [stack n $x $y $segs none]
    set gates [lindex $result 0]
    set contacts [lindex $result 1]

    # Join the contacts on the left
    foreach centre $contacts {
        rect m1 [expr {$x - 0.30}] [expr {$centre - 0.13}] [expr {$x + $unit - 0.07}] [expr {$centre + 0.13}]
    }

    # Contact each run of fingers once
    set pads {}
    set first 0
    for {set i 1} {$i <= [llength $legs]} {incr i} {
        if {$i == [llength $legs] || [lindex $legs $i] ne [lindex $legs $first]} {
            set bottom [expr {[lindex $gates $first] - 0.065}]
            set top [expr {[lindex $gates [expr {$i - 1}]] + 0.065}]
            set centre [lindex $gates [expr {($first + $i - 1) / 2}]]
            rect poly [expr {$x + $unit + 0.07}] [expr {min($bottom, $centre - 0.15)}] [expr {$x + $unit + 0.37}] [expr {max($top, $centre + 0.15)}]
            rect pc [expr {$x + $unit + 0.14}] [expr {$centre - 0.08}] [expr {$x + $unit + 0.30}] [expr {$centre + 0.08}]
            rect m1 [expr {$x + $unit + 0.14}] [expr {$centre - 0.13}] [expr {$x + $unit + 0.30}] [expr {$centre + 0.13}]
            lappend pads [list [lindex $legs $first] $centre]
            set first $i
        }
    }
    return [list $pads $contacts [lindex $result 2]]
}

# Draw a dummy unit, every terminal on VSS through one metal1 plate
proc dummy {x y vss} {
    global unit
    set result [stack n $x $y [list c [list g 0.13 $unit] c] right]
    set contacts [lindex $result 1]
    rect m1 [expr {$x + 0.07}] [expr {[lindex $contacts 0] - 0.13}] [expr {$x + $unit + 0.30}] [expr {[lindex $contacts 1] + 0.13}]
    hop [expr {$x + $unit + 0.30}] $vss [lindex $result 0]
    return [lindex $result 2]
}

# Tie the substrate to every grounded track
proc ground {x y width tracks} {
    tie p [expr {$x - 0.2}] [expr {$x + 1.2}] $y
    rect m1 [expr {$x - 0.18}] [expr {$y + 0.05}] $width [expr {$y + 0.25}]
    foreach track $tracks {via1 $track [expr {$y + 0.15}]}
    return [expr {$y + 0.15}]
}

# Tie an n-well to VDD
proc supply {x y vdd} {
    tie n [expr {$x - 0.1}] [expr {$x + 1.0}] $y
    hop [expr {$x - 0.08}] $vdd [expr {$y + 0.15}]
    return [expr {$y + 0.15}]
}

set grounds {}
for {set i 0} {$i < 9} {incr i 2} {lappend grounds $right($i)}

# Tie the bottom
set bottom_tie [ground $x 0.0 $width $grounds]

# Fill the first n-well with the TA precharge
set y 0.8
set well_bottom $y
set y [expr {$y + 0.31}]
set vdd_low [supply $x $y $vdd]
set y [expr {$y + 0.30 + 0.4}]
set result [stack p $x $y {c {g 2.0 0.15} c} left]
hop [expr {$x - 0.30}] $sae [lindex $result 0 0]
hop [expr {$x + 0.07}] $vdd [lindex $result 1 0]
rect m1 [expr {$x - 0.30}] [expr {[lindex $result 1 1] - 0.13}] [expr {$x + 0.07}] [expr {[lindex $result 1 1] + 0.13}]
set ta_low [expr {[lindex $result 1 1] - 0.13}]
set sae_low [lindex $result 0 0]
set y [expr {[lindex $result 2] + 0.31}]
rect nwell [expr {$x - 0.5}] $well_bottom [expr {$x + 1.4}] $y
set y [expr {$y + 0.31}]

# Draw the TA load, its gates on the TA spine
set result [stack n $x $y {c {g 0.5 0.9} c {g 0.5 0.9} c} left]
foreach centre [lindex $result 1] {hop [expr {$x + 0.83}] $right(0) $centre}
set y [expr {[lindex $result 2] + 0.5}]

# Draw the TA strip, balance fingers first and the fixed kick next to the switches
set y [expr {[dummy $x $y $right(0)] + 0.21}]
set legs {}
for {set i 0} {$i < 15} {incr i} {lappend legs [expr {$i < 15 - $fixed ? "VSS" : "KICK"}]}
set result [strip $x $y $legs]
foreach pad [lindex $result 0] {
    if {[lindex $pad 0] eq "KICK"} {
        hop [expr {$x + $unit + 0.30}] $kick [lindex $pad 1]
        set kick_low [lindex $pad 1]
    } else {
        hop [expr {$x + $unit + 0.30}] $right(0) [lindex $pad 1]
    }
}
set y [expr {[dummy $x [expr {[lindex $result 2] + 0.21}] $right(0)] + 0.5}]
set ta_high [lindex [lindex $result 1] end]
rect m1 [expr {$x - 0.30}] $ta_low [expr {$x - 0.14}] [expr {$ta_high + 0.13}]

# Draw the NMOS of the SAE inverters
set result [stack n $x $y {c {g 0.13 1.0} c {g 0.13 1.0} c} left]
set gates [lindex $result 0]
set contacts [lindex $result 1]
hop [expr {$x - 0.30}] $saen [lindex $gates 0]
hop [expr {$x - 0.30}] $sae [lindex $gates 1]
hop [expr {$x + 0.93}] $kick [lindex $contacts 0]
hop [expr {$x + 0.93}] $right(0) [lindex $contacts 1]
link [expr {$x + 0.53}] $linkx $saen [lindex $contacts 2]
set saen_low [lindex $gates 0]
set y [expr {[lindex $result 2] + 0.31}]

# Fill the second n-well with the PMOS of the SAE inverters and the leg switches
set well_bottom $y
set y [expr {$y + 0.31}]
supply $x $y $vdd
set y [expr {$y + 0.30 + 0.4}]
set result [stack p $x $y [list c {g 0.13 1.0} c [list g 0.13 $driver] c [list g 0.13 $driver] c] left]
set gates [lindex $result 0]
set contacts [lindex $result 1]
hop [expr {$x - 0.30}] $sae [lindex $gates 0]
hop [expr {$x - 0.30}] $saen [lindex $gates 1]
hop [expr {$x - 0.30}] $saen [lindex $gates 2]
link [expr {$x + 0.93}] $linkx $saen [lindex $contacts 0]
link [expr {$x + 0.93}] $linkx $vdd [lindex $contacts 1]
hop [expr {$x + 0.93}] $kick [lindex $contacts 2]
link [expr {$x + 0.93}] $linkx $vdd [lindex $contacts 3]
set y [expr {[lindex $result 2] + 0.4}]

set pins {}
foreach {low high} {3 2 1 0} {
    set result [stack p $x $y [list c [list g 0.13 $switch($low)] c [list g 0.13 $switch($high)] c] left]
    set gates [lindex $result 0]
    set contacts [lindex $result 1]
    set reach [expr {$x + max(0.3, $switch($low), $switch($high)) - 0.07}]
    hop [expr {$x + max(0.3, $switch($low)) - 0.07}] $k($low) [lindex $contacts 0]
    hop $reach $kick [lindex $contacts 1]
    hop [expr {$x + max(0.3, $switch($high)) - 0.07}] $k($high) [lindex $contacts 2]
    set switch_low($low) [lindex $contacts 0]
    set switch_low($high) [lindex $contacts 2]
    rect m1 $edge [expr {[lindex $gates 0] - 0.08}] [expr {$x - 0.14}] [expr {[lindex $gates 0] + 0.08}]
    rect m1 $edge [expr {[lindex $gates 1] - 0.08}] [expr {$x - 0.14}] [expr {[lindex $gates 1] + 0.08}]
    lappend pins T$low [lindex $gates 0] T$high [lindex $gates 1]
    set kick_high [lindex $contacts 1]
    set y [expr {[lindex $result 2] + 0.4}]
}
set y [expr {$y - 0.4 + 0.31}]
rect nwell [expr {$x - 0.5}] $well_bottom [expr {$x + max(1.4, $switch(3) + 0.31)}] $y

# Draw the leg clears
set y [expr {$y + 0.31}]
foreach {low high} {3 2 1 0} {
    set result [stack n $x $y {c {g 0.13 0.15} c {g 0.13 0.15} c} left]
    set gates [lindex $result 0]
    set contacts [lindex $result 1]
    hop [expr {$x - 0.30}] $saen [lindex $gates 0]
    hop [expr {$x - 0.30}] $saen [lindex $gates 1]
    hop [expr {$x + 0.23}] $k($low) [lindex $contacts 0]
    hop [expr {$x + 0.23}] $right(0) [lindex $contacts 1]
    hop [expr {$x + 0.23}] $k($high) [lindex $contacts 2]
    set saen_high [lindex $gates 1]
    set y [expr {[lindex $result 2] + 0.5}]
}

# Tie the middle
ground $x $y $width $grounds
set y [expr {$y + 0.30 + 0.5}]

# Draw the TB strip, legs in binary order with the smallest next to the switches
set y [expr {[dummy $x $y $right(0)] + 0.21}]
set result [strip $x $y {K0 K1 K1 K2 K2 K2 K2 K3 K3 K3 K3 K3 K3 K3 K3}]
foreach pad [lindex $result 0] {
    set leg [string index [lindex $pad 0] 1]
    hop [expr {$x + $unit + 0.30}] $k($leg) [lindex $pad 1]
    set leg_pad($leg) [lindex $pad 1]
}
set tb_low [expr {[lindex [lindex $result 1] 0] - 0.13}]
set y [expr {[dummy $x [expr {[lindex $result 2] + 0.21}] $right(0)] + 0.5}]

# Draw the TB load, its gates on the TB spine
set result [stack n $x $y {c {g 0.5 0.9} c {g 0.5 0.9} c} left]
foreach centre [lindex $result 1] {hop [expr {$x + 0.83}] $right(0) $centre}
set y [expr {[lindex $result 2] + 0.31}]

# Fill the third n-well with the TB precharge
set well_bottom $y
set y [expr {$y + 0.31}]
set result [stack p $x $y {c {g 2.0 0.15} c} left]
hop [expr {$x - 0.30}] $sae [lindex $result 0 0]
hop [expr {$x + 0.07}] $vdd [lindex $result 1 1]
rect m1 [expr {$x - 0.30}] [expr {[lindex $result 1 0] - 0.13}] [expr {$x + 0.07}] [expr {[lindex $result 1 0] + 0.13}]
set tb_high [expr {[lindex $result 1 0] + 0.13}]
rect m1 [expr {$x - 0.30}] $tb_low [expr {$x - 0.14}] $tb_high
set sae_high [lindex $result 0 0]
set y [expr {[lindex $result 2] + 0.4}]
set vdd_high [supply $x $y $vdd]
set y [expr {$y + 0.30 + 0.31}]
rect nwell [expr {$x - 0.5}] $well_bottom [expr {$x + 1.4}] $y
set y [expr {$y + 0.5}]

# Tie the top
set top_tie [ground $x $y $width $grounds]
set height [expr {$y + 0.30}]

# Run the tracks, grounded shields between kick lines that end at their last via
foreach track $grounds {track $track [expr {$bottom_tie - 0.145}] [expr {$top_tie + 0.145}]}
track $kick [expr {$kick_low - 0.145}] [expr {$kick_high + 0.145}]
for {set i 0} {$i < 4} {incr i} {
    track $k($i) [expr {$switch_low($i) - 0.145}] [expr {$leg_pad($i) + 0.145}]
}
track $saen [expr {$saen_low - 0.145}] [expr {$saen_high + 0.145}]
track $sae [expr {$sae_low - 0.145}] [expr {$sae_high + 0.145}]
track $vdd [expr {$vdd_low - 0.145}] [expr {$vdd_high + 0.145}]

# Label the ports and the kick nets
proc pin {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}
pin TA m1 [expr {$x - 0.22}] [expr {($ta_low + $ta_high) / 2}]
pin TB m1 [expr {$x - 0.22}] [expr {($tb_low + $tb_high) / 2}]
pin SAE m2 $sae [expr {($sae_low + $sae_high) / 2}]
pin VDD m2 $vdd [expr {($vdd_low + $vdd_high) / 2}]
pin VSS m2 $right(0) [expr {$height / 2}]
foreach {name centre} $pins {pin $name m1 [expr {$edge + 0.1}] $centre}
pin KICK m2 $kick [expr {($kick_low + $kick_high) / 2}]
pin SAEN m2 $saen [expr {($saen_low + $saen_high) / 2}]
for {set i 0} {$i < 4} {incr i} {pin K$i m2 $k($i) [expr {$leg_pad($i) - 0.2}]}

# Check, then write the GDS
select top cell
drc check
drc catchup
puts "trim: [fmt $width] x [fmt $height] um, DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "trim drc: $why ([llength $boxes]) [lrange $boxes 0 5]"
}
save trim
gds write trim.gds
quit -noprompt
