# Lonchop error amplifier layout

set cell lonchop_ea
set parts ${cell}_parts
set layoutdir build/layout
set straps [dict create]

# Convert um to a coordinate on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {net x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c m3
    port make
}

# Record a metal 2 strap, which its net's trunk extends and joins
proc strap {net y x0 x1} {
    global straps
    dict lappend straps $net [list $y $x0 $x1]
    rect m2 [expr {$x0 - 0.25}] [expr {$y - 0.15}] [expr {$x1 + 0.25}] [expr {$y + 0.15}]
}

# Run a metal 3 trunk at x through every strap of a net; return its top end
proc trunk {net x} {
    global straps
    set ys {}
    foreach piece [dict get $straps $net] {
        lassign $piece y x0 x1
        rect m2 [expr {min($x0, $x) - 0.25}] [expr {$y - 0.15}] [expr {max($x1, $x) + 0.25}] [expr {$y + 0.15}]
        via via2 $x $y
        lappend ys $y
    }
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.2}] $top
    return $top
}

# Draw a kit device in a cell of its own and place its origin at (x, y)
proc device {name model x y params} {
    global parts
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw \
        [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    load $parts -silent
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Place a row of fingers from its bottom edge y and return its top edge.
# Each segment is one diffusion, {column nets} {gate nets}, drawn by one call of
# the generator. Columns join metal 2 straps at the offsets in coltracks; a
# strap outside the diffusion takes away that side's gate contacts. Gates join
# buses t0, t1 above or b0, b1 below, and a gate not in gatetracks is bridged
# on top to a neighbouring column of its net (dummies and diodes).
proc row {name model w l y segs coltracks gatetracks {options {}}} {
    puts "lonchop_ea: drawing $name"
    set x 0
    set gap 1.0
    dict with options {}
    set g [expr {[string match p* $model] ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set padw [expr {max($l - 0.16, 0.17) + 0.12}]
    set hw [expr {$w / 2.0}]

    # Find the extent about the diffusion centre
    set top [expr {$hw + $g + 0.185}]
    set bottom $top
    dict for {net track} $gatetracks {
        set reach [expr {$hw + $g - 0.115 + 0.5 * [string index $track 1] + 0.35}]
        if {[string match t* $track]} {
            set top [expr {max($top, $reach)}]
        } else {
            set bottom [expr {max($bottom, $reach)}]
        }
    }
    dict for {net track} $coltracks {
        set top [expr {max($top, $track + 0.25)}]
        set bottom [expr {max($bottom, 0.25 - $track)}]
    }
    set cy [expr {$y + $bottom}]

    # Centre the segments on x
    set width [expr {-$gap}]
    foreach seg $segs {
        set width [expr {$width + [llength [lindex $seg 1]] * $pitch + $gap}]
    }
    set cx [expr {$x - $width / 2.0}]

    set points [dict create]
    set index 0
    foreach seg $segs {
        lassign $seg cols gates
        set nf [llength $gates]
        set topc 1
        set botc 1
        foreach net $cols {
            set track [dict get $coltracks $net]
            if {$track > $hw - 0.2} {set topc 0}
            if {$track < 0.2 - $hw} {set botc 0}
        }
        set shift [expr {(($botc ? $g + 0.165 : 0.13) - ($topc ? $g + 0.165 : 0.13)) / 2.0}]
        device ${name}_$index $model [expr {$cx + $nf * $pitch / 2.0}] [expr {$cy - $shift}] \
            [list w $w l $l nf $nf guard 0 topc $topc botc $botc]
        incr index

        # Join each column to its strap
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $cols $k]
            set colx [expr {$cx + $k * $pitch}]
            set ty [expr {$cy + [dict get $coltracks $net]}]
            if {abs($ty - $cy) > $hw - 0.2} {
                set end [expr {$ty > $cy ? $cy + $hw - 0.1 : $cy - $hw + 0.1}]
                rect m1 [expr {$colx - 0.115}] $end [expr {$colx + 0.115}] $ty
            }
            rect m1 [expr {$colx - 0.17}] [expr {$ty - 0.2}] [expr {$colx + 0.17}] [expr {$ty + 0.2}]
            via via1 $colx $ty
            dict lappend points $net:c $colx
        }

        # Join each gate to its bus or bridge it to its column
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gates $i]
            set fx [expr {$cx + ($i + 0.5) * $pitch}]

            # Widen a short gate's unused contact to the metal 1 minimum area
            set used [expr {[dict exists $gatetracks $net] && [string match b* [dict get $gatetracks $net]] ? -1 : 1}]
            foreach side {1 -1} present [list $topc $botc] {
                if {$present && $side != $used && $padw * 0.23 < 0.083} {
                    set outer [expr {$cy + $side * ($hw + $g + 0.115)}]
                    rect m1 [expr {$fx - $padw / 2.0}] [expr {$outer - $side * 0.23}] \
                        [expr {$fx + $padw / 2.0}] [expr {$outer + $side * 0.14}]
                }
            }

            if {[dict exists $gatetracks $net]} {
                set track [dict get $gatetracks $net]
                set side [expr {[string match t* $track] ? 1 : -1}]
                set edge [expr {$cy + $side * ($hw + $g - 0.115)}]
                set by [expr {$edge + $side * (0.15 + 0.5 * [string index $track 1])}]
                set half [expr {max($padw, 0.36) / 2.0}]
                rect m1 [expr {$fx - $half}] $edge [expr {$fx + $half}] [expr {$by + $side * 0.2}]
                via via1 $fx $by
                dict lappend points $net:$track $fx
            } else {
                # Prefer the outer column at a segment's end
                set left [expr {$cx + $i * $pitch}]
                if {$i == 0 && [lindex $cols 0] eq $net} {
                    set colx $left
                } elseif {$i == $nf - 1 && [lindex $cols $nf] eq $net} {
                    set colx [expr {$left + $pitch}]
                } elseif {[lindex $cols $i] eq $net} {
                    set colx $left
                } else {
                    set colx [expr {$left + $pitch}]
                }
                set pad [expr {$cy + $hw + $g}]
                rect m1 [expr {$colx - 0.115}] [expr {$cy + $hw - 0.1}] [expr {$colx + 0.115}] [expr {$pad + 0.115}]
                rect m1 $colx [expr {$pad - 0.115}] $fx [expr {$pad + 0.115}]
            }
        }
        set cx [expr {$cx + $nf * $pitch + $gap}]
    }

    # Draw the straps and buses
    dict for {key xs} $points {
        lassign [split $key :] net track
        if {$track eq "c"} {
            set sy [expr {$cy + [dict get $coltracks $net]}]
        } else {
            set side [expr {[string match t* $track] ? 1 : -1}]
            set sy [expr {$cy + $side * ($hw + $g + 0.035 + 0.5 * [string index $track 1])}]
        }
        strap $net $sy [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return [expr {$cy + $top}]
}

# Draw a string of res_high_po segments in series from the bottom edge y and
# return its top edge. It starts at the bottom of the leftmost segment, and each
# end's net gets its trunk over that end.
proc resistor {name w l x y count first last} {
    global trunks
    puts "lonchop_ea: drawing $name"
    set pitch [expr {$w + 0.48}]
    set cy [expr {$y + $l / 2.0 + 2.3}]
    device $name res_high_po_[string map {. p} [format %.2f $w]] $x $cy \
        [list w $w l $l nx $count guard 0]
    set ends [list [expr {$cy - $l / 2.0 - 1.0}] [expr {$cy + $l / 2.0 + 1.0}]]
    for {set k 0} {$k < $count} {incr k} {
        set sx [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
        set far [lindex $ends [expr {1 - $k % 2}]]
        foreach net [list [expr {$k == 0 ? $first : ""}] [expr {$k == $count - 1 ? $last : ""}]] \
            ey [list [lindex $ends 0] $far] {
            if {$net ne ""} {
                rect m1 [expr {$sx - 0.17}] [expr {$ey - 0.2}] [expr {$sx + 0.17}] [expr {$ey + 0.2}]
                via via1 $sx $ey
                strap $net $ey $sx $sx
                dict set trunks $net $sx
            }
        }
        if {$k < $count - 1} {
            rect m1 [expr {$sx - 0.125}] [expr {$far - 0.15}] [expr {$sx + $pitch + 0.125}] [expr {$far + 0.15}]
        }
    }
    return [expr {$cy + $l / 2.0 + 2.3}]
}

# Draw a tap ring on the centre lines of a box, with metal 2 on its long sides
proc ring {net x0 y0 x1 y1} {
    set types [expr {$net eq "VSS" ? {psd psc psub} : {nsd nsc nwell}}]
    set params [dict merge $sky130::ruleset \
        [list plus_diff_type [lindex $types 0] plus_contact_type [lindex $types 1] sub_type [lindex $types 2]] \
        {full_metal 1 viagb 100 viagt 100 viagl 0 viagr 0}]
    set xc [um [expr {($x0 + $x1) / 2.0}]]
    set yc [um [expr {($y0 + $y1) / 2.0}]]
    box values $xc $yc $xc $yc
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
    foreach side [list $y0 $y1] {
        rect m1 [expr {$x0 + 0.5}] [expr {$side - 0.2}] [expr {$x1 - 0.5}] [expr {$side + 0.2}]
        rect via1 [expr {$x0 + 0.55}] [expr {$side - 0.15}] [expr {$x1 - 0.55}] [expr {$side + 0.15}]
        strap $net $side [expr {$x0 + 0.6}] [expr {$x1 - 0.6}]
    }
}

# Draw a tap strip across a region and return its top edge
proc tap {net y x0 x1} {
    lassign [expr {$net eq "VSS" ? {psd psc} : {nsd nsc}}] diff contact
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.2}]
    rect via1 [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    strap $net $y [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]
    return [expr {$y + 0.25}]
}

cellname create $parts
load $parts -silent
snap internal

# Place the trunks of nets that cross rows, pairs mirrored about the pair's axis
set trunks [dict create TAIL 0 DA -1 DB 1 GA -2 GB 2 SA -3 SB 3 P1 -4 P2 4 \
    REF -5 FB 5 NA -6 NB 6 X -7 ITAIL 7 VSS -8 VIN 8 P1B -9 P2B 9]

# NMOS region
set nbottom 0
set y 2.0

# Draw the mirror's bottom devices, ABBA in 2 um fingers with dummies
set y [row mirror nfet_01v8 2 2 $y {
    {{VSS VSS} {VSS}}
    {{NA VSS NB VSS NA} {X X X X}}
    {{VSS VSS} {VSS}}
} {NA 0.5 VSS 0 NB -0.5} {X t0}]

# Draw the mirror's cascodes and their bias diode, cascodes centred on the axis
set y [row ncasc nfet_01v8 4 0.5 [expr {$y + 1.0}] {
    {{NBD VSS} {NBD}}
    {{X NA} {INB}}
    {{NB EO} {INB}}
} {X 1.25 NA 0.75 NB 0.25 EO -0.25 NBD -0.75 VSS -1.25} {INB t0} {x -0.895}]

# Draw the tail mirror in 5 um fingers, so that 14 of them start and end on
# VSS for the dummies and the diode's 2 sit at the centroid
set y [row tail nfet_01v8 5 2 [expr {$y + 1.0}] {
    {{VSS VSS TAIL VSS TAIL VSS TAIL VSS ITAIL VSS TAIL VSS TAIL VSS TAIL VSS VSS}
     {VSS ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL ITAIL VSS}}
} {VSS -1.0 TAIL 0 ITAIL 1.0} {ITAIL t0}]

# Draw the input pair in two cross-coupled rows of 14 fingers. The rows end on
# drains, so the dummies are diffusions of their own on VSS. Tap strips keep
# every diffusion within 15 um of a tap.
set y [tap VSS [expr {$y + 1.0}] -19.5 19.5]
set y [row pair_b nfet_01v8_lvt 10 0.35 [expr {$y + 1.5}] {
    {{VSS VSS} {VSS}}
    {{DB TAIL DA TAIL DB TAIL DA TAIL DB TAIL DA TAIL DB TAIL DA}
     {GB GA GA GB GB GA GA GB GB GA GA GB GB GA}}
    {{VSS VSS} {VSS}}
} {DA 3.0 DB 1.0 TAIL -1.0 VSS -3.0} {GA t0 GB b0}]
set y [tap VSS [expr {$y + 1.0}] -19.5 19.5]
set y [row pair_a nfet_01v8_lvt 10 0.35 [expr {$y + 1.5}] {
    {{VSS VSS} {VSS}}
    {{DA TAIL DB TAIL DA TAIL DB TAIL DA TAIL DB TAIL DA TAIL DB}
     {GA GB GB GA GA GB GB GA GA GB GB GA GA GB}}
    {{VSS VSS} {VSS}}
} {DA 3.0 DB 1.0 TAIL -1.0 VSS -3.0} {GA t0 GB b0}]
set y [tap VSS [expr {$y + 1.0}] -19.5 19.5]

# Draw the input chopper mirrored about the axis, straps below its 1 um diffusion
set y [row chop_in nfet_01v8_lvt 1 0.15 [expr {$y + 1.5}] {
    {{REF GA} {P1}}
    {{GA FB} {P2}}
    {{FB GB} {P1}}
    {{GB REF} {P2}}
} {REF 0.25 FB -0.25 GA -1.0 GB -1.5} {P1 t0 P2 t1}]

# Draw the gate equalizer, which bridges the pair's gates through the dead time
set y [row equalizer nfet_01v8_lvt 2 0.15 [expr {$y + 1.0}] {
    {{GA GM} {P1B}}
    {{GM GB} {P2B}}
} {GA 0.5 GM 0 GB -0.5} {P1B t0 P2B t1}]

# Draw R_EA one segment for each resistor, and the bias resistors in two
# segments each, so that both ends of a string are at the bottom
set bank 21.0
set rtop [resistor rea 0.35 50 [expr {$bank + 2.1}] 1.0 3 EO VR]
set rtop [expr {max($rtop, [resistor rnb 0.35 60 [expr {$bank + 6.4}] 1.0 2 INB NBD])}]
set rtop [expr {max($rtop, [resistor rpb 0.35 30 [expr {$bank + 8.9}] 1.0 2 VBP1 IPB])}]

set ntop [expr {max($y, $rtop) + 1.5}]
ring VSS -20.5 $nbottom [expr {$bank + 11.0}] $ntop

# PMOS region
set pbottom [expr {$ntop + 3.0}]
set y [expr {$pbottom + 2.0}]

# Draw the cascodes in 12 um fingers, each diffusion ending on its source
set y [row casc pfet_01v8 12 1.5 $y {
    {{SA X SA X SA X SA X SA} {IPB IPB IPB IPB IPB IPB IPB IPB}}
    {{SB EO SB EO SB EO SB EO SB} {IPB IPB IPB IPB IPB IPB IPB IPB}}
} {SA 1.5 X 0.5 SB -0.5 EO -1.5} {IPB t0}]

# Draw the output chopper mirrored about the axis
set y [row chop_out pfet_01v8 2 0.15 [expr {$y + 1.0}] {
    {{SA DA} {P1}}
    {{DA SB} {P2}}
    {{SB DB} {P1}}
    {{DB SA} {P2}}
} {SA 0.75 DA 0.25 SB -0.25 DB -0.75} {P1 b0 P2 t0}]

# Draw the folding sources and bias units as two-finger units, A B A P B A B
# over B A B P A B A, with dummies on VIN at the row ends
set y [tap VIN [expr {$y + 1.0}] -23.5 23.5]
set y [row fold_a pfet_01v8 16 2.5 [expr {$y + 1.5}] {
    {{VIN VIN DA VIN DB VIN DA VIN VBP1 VIN DB VIN DA VIN DB VIN VIN}
     {VIN VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VIN}}
} {VIN -4.5 DA -1.5 DB 1.5 VBP1 4.5} {VBP1 t0}]
set y [tap VIN [expr {$y + 1.0}] -23.5 23.5]
set y [row fold_b pfet_01v8 16 2.5 [expr {$y + 1.5}] {
    {{VIN VIN DB VIN DA VIN DB VIN VBP1 VIN DA VIN DB VIN DA VIN VIN}
     {VIN VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VBP1 VIN}}
} {VIN -4.5 DA -1.5 DB 1.5 VBP1 4.5} {VBP1 t0}]

set ptop [expr {$y + 2.0}]
ring VIN -24.5 $pbottom 24.5 $ptop

# Read the port names from the schematic
set schematic [open spice/$cell.sp]
foreach line [split [read $schematic] \n] {
    if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
close $schematic

# Draw the trunks and label the ports on them; a port that nothing inside
# uses gets a pad of its own above the block
set spare [expr {-10.0}]
dict for {net x} $trunks {
    if {[dict exists $straps $net]} {
        set top [trunk $net $x]
        if {$net in $ports} {
            pin $net $x [expr {$top - 0.1}]
        }
    }
}
foreach net $ports {
    if {![dict exists $straps $net]} {
        rect m3 [expr {$spare - 0.5}] [expr {$ptop + 1.0}] [expr {$spare + 0.5}] [expr {$ptop + 2.0}]
        pin $net $spare [expr {$ptop + 1.5}]
        set spare [expr {$spare + 20.0}]
    }
}

# Flatten and write the GDS
flatten $cell
load $cell -silent
file mkdir $layoutdir
gds write $layoutdir/$cell.gds
puts "lonchop_ea: wrote $layoutdir/$cell.gds"
quit -noprompt
