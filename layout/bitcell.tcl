# Bit cell layout

# Start from an empty cell
# The old bitcell.mag is deleted first, because load would otherwise paint over the last run.
cd build/layout
file delete -force bitcell.mag
load bitcell -force
drc off
snap internal

# Set the cell pitch
set width 3.01
set height 2.77

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a shape and its mirror across the cell
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Label a port or an inner net
proc pin {name layer x1 y1 x2 y2 {number 0}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$number > 0} {
        port make $number
    }
}

# Draw the n-well over the PMOS row
# It reaches 0.205 um past both sides to enclose the PMOS row by 0.31 um, and overlaps the
# well of the mirrored neighbours there and above.
rect nwell -0.205 1.55 [expr {$width + 0.205}] 3.01

# Draw the NMOS row
pair ndiff 0.105 0.66 0.405 0.96
pair ndiff 0.405 0.66 0.70 0.81
pair ndiff 0.70 0.66 1.505 1.16

# Draw the PMOS row, widened under contacts
pair pdiff 0.105 1.94 0.405 2.24
pair pdiff 0.405 1.94 0.725 2.09
pair pdiff 0.725 1.94 1.025 2.24
pair pdiff 1.025 1.94 1.355 2.09
pair pdiff 1.355 1.94 1.505 2.24

# Add the ties shared with the mirrored row
# The NMOS row starts 0.34 um above the substrate tie, so that the tie's pSD clears the
# pull-down gates by 0.30 um (pSD.j).
rect psd 1.205 0 1.805 0.32
rect nsd 1.295 2.45 1.715 $height

# Draw the WL gates and pads
pair poly 0.50 0.28 0.63 0.99
pair poly 0.60 0.28 0.90 0.58

# Draw the WLB gates and pads
pair poly 0.475 1.76 0.655 2.61
pair poly 0.60 2.31 0.90 2.61

# Draw the inverter gates
rect poly 1.12 0.48 1.25 1.23
rect poly 1.095 1.23 1.275 2.27
rect poly 1.115 1.23 1.415 1.53
rect poly 1.76 0.48 1.89 1.57
rect poly 1.735 1.57 1.915 2.27
rect poly 1.595 1.57 1.895 1.87

# Contact the diffusions and ties
pair ndc 0.175 0.73 0.335 0.89
pair ndc 0.795 0.93 0.955 1.09
rect ndc 1.425 0.73 1.585 0.89
pair pdc 0.175 2.01 0.335 2.17
pair pdc 0.795 2.01 0.955 2.17
rect pdc 1.425 2.01 1.585 2.17
rect psc 1.425 0.09 1.585 0.25
rect nsc 1.425 2.52 1.585 2.68

# Contact the gates
pair pc 0.67 0.35 0.83 0.51
pair pc 0.67 2.38 0.83 2.54
rect pc 1.185 1.3 1.345 1.46
rect pc 1.665 1.64 1.825 1.8

# Run the bitlines on Metal1
pair m1 0.175 0 0.335 $height

# Land the word line vias
pair m1 0.56 0.35 0.94 0.75
pair m1 0.56 2.38 0.94 2.63

# Strap the supplies to the ties
rect m1 1.40 0 1.61 0.955
rect m1 1.36 1.98 1.65 2.19
rect m1 1.40 2.19 1.61 $height

# Wire Q to its gate
rect m1 0.745 0.93 1.005 1.09
rect m1 0.795 0.93 0.955 2.17
rect m1 0.745 2.01 1.005 2.17
rect m1 0.795 1.64 1.875 1.8

# Wire QB to its gate
rect m1 2.005 0.93 2.265 1.09
rect m1 2.055 0.93 2.215 2.17
rect m1 2.005 2.01 2.265 2.17
rect m1 1.135 1.3 2.215 1.46

# Drop vias to Metal2
pair v1 0.65 0.545 0.85 0.745
pair v1 0.65 2.4 0.85 2.6
rect v1 1.405 0.105 1.605 0.305
rect v1 1.405 1.985 1.605 2.185

# Run the word lines and supplies on Metal2
rect m2 0 0 $width 0.305
rect m2 0 0.545 $width 0.745
rect m2 0 1.985 $width 2.185
rect m2 0 2.4 $width 2.6

# Label the ports and storage nodes
pin BL m1 0.175 1.38 0.335 1.54 1
pin BLB m1 [expr {$width - 0.335}] 1.38 [expr {$width - 0.175}] 1.54 2
pin WL m2 1.40 0.545 1.61 0.745 3
pin WLB m2 1.40 2.4 1.61 2.6 4
pin VDD m2 2.40 1.985 2.60 2.185 5
pin VSS m2 2.40 0.105 2.60 0.305 6
pin Q m1 0.795 1.38 0.955 1.54
pin QB m1 2.055 1.68 2.215 1.84

# Set the abutment box
box 0um 0um ${width}um ${height}um
property FIXED_BBOX "0 0 $width $height"

# Check with Magic's rules
drc on
drc style drc(full)
select top cell
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
}

# Write the cell
save bitcell
gds write bitcell.gds
puts "wrote build/layout/bitcell.gds"
quit -noprompt
