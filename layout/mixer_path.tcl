# mixer_path, the segment array of one path, from the kit's device generators

set output build/mixer_path.gds
file mkdir build

drc off
snap internal
load mixer_path
units microns

# segment of each half-unit slot, mirror-symmetric so every segment
# has its centroid at the middle of the row, and the bus lane of each segment
# The unit segments sit in the middle and every bus spans only its own
# segment's slots. With every bus across the whole row, a unit segment carried
# 40 to 70 % more capacitance a unit on its switched, degeneration and drain
# nets than segment 4; now they agree within about 20 %.
set slots {4 4 2 4 4 2 1 0 0 1 2 4 4 2 4 4}
set track [dict create 0 0 1 1 2 2 4 3]
set pitch 10.0
set row_end [expr {[llength $slots] * $pitch}]

# bus centres (pair A)
set y_outp -1.0
set y_vcasc 0.0
set y_outn 1.0
proc bus_y {first index} { expr {$first - 0.6 * $index} }
set da_first -17.2
set ra_first -32.4
set sa_first -42.2
set la_first -44.6
set y_gate(1) -22.6
set y_gate(2) -22.0

# device origins and substrate rails (pair A)
set y_casc -8.525
set y_gm -27.325
set y_res -39.2
set y_swn -51.125
set y_swp -62.005
set y_rail1 -16.15
set y_rail2 -56.25
set y_ntap -66.85
set nwell_top -57.5
set nwell_bottom -67.6

# end straps
set x_gnd -8.7
set x_vdd -9.9
set x_bbp -11.1
set x_bbn -12.3

# Drawing helpers. Pair A sits below the output lines and pair B is its mirror
# above them, so every y here is written for pair A and negated for pair B
# (side +1). Coordinates are in um.
set side -1
proc my {y} { global side; expr {-$side * $y} }

proc rect {layer x1 y1 x2 y2} {
    set ya [my $y1]
    set yb [my $y2]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    box ${x1}um ${ya}um ${x2}um ${yb}um
    paint $layer
}

proc rect_abs {layer x1 y1 x2 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc vwire {x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# M2 line from a device edge to a bus, 0.15 um past its centre, with a via2
proc drop {x from bus} {
    set end [expr {$bus > $from ? $bus + 0.15 : $bus - 0.15}]
    vwire $x $from $end
    rect via2 [expr {$x - 0.1}] [expr {$bus - 0.1}] [expr {$x + 0.1}] [expr {$bus + 0.1}]
}

proc via1_pad {x y} {
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2_pad {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hbus {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc place {name x y} {
    global cell side
    box ${x}um [my $y]um ${x}um [my $y]um
    getcell $cell($name,$side) child 0 0
}

proc substrate_rail {y x1 x2 contact_x1} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal1 $contact_x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Kit devices, one cell per kind and side. The offsets used below (finger
# positions, stripe ends, gate pads) are those of these generated cells. Gate contacts face the output
# lines, so pair B takes the bottom-contact variant, which is the exact mirror.
set resistor [magic::gencell_makecell sg13g2::rppd w 2 l 1.9 bar 0]
#
# The cascode's drain and source metal must not run side by side along its
# fingers. With via1 and Metal2 along every finger each output line coupled
# about 10 fF a unit to a pair source, which stores charge while the pair is
# off and returns it at turn-on, so the output a unit grew with the number of
# units. Drain vias cover the output end of each finger and source vias
# the far end, and the contacts cover the middle 45 %, which leaves about
# 2.5 fF a unit of Metal1 side by side. The contacted share sets that figure:
# 60 % gave 3.1 fF and a range 0.08 dB wider at every corner.
foreach {side top bottom drain source} {-1 1 0 -30 +30 1 0 1 +30 -30} {
    set cell(casc,$side) [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w 12.5 l 0.45 nf 3 guard 0 topc $top botc $bottom viagate 0 \
        viadrn $drain viasrc $source diffcov 45]
    set cell(gm,$side) [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w 8 l 0.3 nf 4 guard 0 topc $top botc $bottom viagate 0]
    set cell(swn,$side) [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w 8 l 0.13 nf 2 guard 0 topc $top botc $bottom viagate 0]
    set cell(swp,$side) [magic::gencell_makecell sg13g2::sg13_lv_pmos \
        w 8 l 0.13 nf 1 guard 0 topc $top botc $bottom viagate 0]
    set cell(res,$side) $resistor
}
load mixer_path

# One half unit of one pair: two columns (out+ side, out- side) of cascode,
# transconductor and degeneration resistor, then the switch inverter.
proc half_unit {xs segment} {
    global y_casc y_gm y_res y_swn y_swp y_gate y_outp y_outn side
    global da_first ra_first sa_first la_first y_rail2 y_ntap track
    set t [dict get $track $segment]

    foreach column {1 2} xc [list [expr {$xs - 2.25}] [expr {$xs + 2.25}]] {
        set lane [expr {4 * ($column - 1) + $t}]
        set da [bus_y $da_first $lane]
        set ra [bus_y $ra_first $lane]

        # cascode, drains to its output line
        place casc $xc $y_casc
        set y_out [expr {$column == 1 ? $y_outp : $y_outn}]
        foreach dx {-1.245 0.415} {
            set x [expr {$xc + $dx}]
            set from [my [expr {$y_casc + 5.5}]]
            set end [expr {$y_out > $from ? $y_out + 0.15 : $y_out - 0.15}]
            rect_abs metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $end
            rect_abs via2 [expr {$x - 0.1}] [expr {$y_out - 0.1}] [expr {$x + 0.1}] [expr {$y_out + 0.1}]
        }
        foreach dx {-0.415 1.245} {
            drop [expr {$xc + $dx}] [expr {$y_casc - 5.5}] $da
        }

        # cascode gates to vcasc, which the other pair reaches from above
        rect metal1 [expr {$xc - 2.2}] [expr {$y_casc + 6.295}] [expr {$xc + 1.035}] [expr {$y_casc + 6.455}]
        via1_pad [expr {$xc - 2.0}] [expr {$y_casc + 6.375}]
        vwire [expr {$xc - 2.0}] [expr {$y_casc + 6.375}] 0.1
        rect via2 [expr {$xc - 2.1}] -0.1 [expr {$xc - 1.9}] 0.1

        # transconductor, offset so its drains clear the cascode sources
        set xg [expr {$xc - 0.83}]
        place gm $xg $y_gm
        foreach dx {-1.36 0 1.36} {
            drop [expr {$xg + $dx}] [expr {$y_gm + 3.875}] $da
        }
        foreach dx {-0.68 0.68} {
            drop [expr {$xg + $dx}] [expr {$y_gm - 4.065}] $ra
        }
        rect metal1 [expr {$xg - 2.21}] [expr {$y_gm + 4.045}] [expr {$xg + 1.15}] [expr {$y_gm + 4.205}]
        via1_pad [expr {$xg - 2.01}] [expr {$y_gm + 4.125}]
        drop [expr {$xg - 2.01}] [expr {$y_gm + 4.125}] $y_gate($column)

        # degeneration resistor under the transconductor's inner source
        set xr [expr {$xc - 0.15}]
        place res $xr $y_res
        drop $xr [expr {$y_res + 1.19}] $ra
        drop $xr [expr {$y_res - 1.19}] [bus_y $sa_first $t]
    }

    # switch inverter
    set sa [bus_y $sa_first $t]
    set la [bus_y $la_first $t]
    set xn [expr {$xs - 0.6}]
    place swn $xn $y_swn
    foreach dx {-0.51 0.51} {
        drop [expr {$xn + $dx}] [expr {$y_swn + 3.875}] $sa
    }
    rect metal1 [expr {$xn - 1.31}] [expr {$y_swn + 4.045}] [expr {$xn + 0.385}] [expr {$y_swn + 4.205}]
    via1_pad [expr {$xn - 1.11}] [expr {$y_swn + 4.125}]
    drop [expr {$xn - 1.11}] [expr {$y_swn + 4.125}] $la
    rect metal1 [expr {$xn - 0.15}] [expr {$y_swn - 4.025}] [expr {$xn + 0.15}] $y_rail2

    set xp [expr {$xs + 1.0}]
    place swp $xp $y_swp
    drop [expr {$xp - 0.255}] [expr {$y_swp + 3.875}] $sa
    rect metal1 [expr {$xp - 0.13}] [expr {$y_swp + 4.045}] [expr {$xp + 1.315}] [expr {$y_swp + 4.205}]
    via1_pad [expr {$xp + 1.115}] [expr {$y_swp + 4.125}]
    drop [expr {$xp + 1.115}] [expr {$y_swp + 4.125}] $la
    rect metal1 [expr {$xp + 0.105}] [expr {$y_swp - 4.025}] [expr {$xp + 0.405}] $y_ntap
}

# Dummies at each row end, every terminal on its rail
proc dummies {xd} {
    global y_casc y_gm y_res y_swn y_swp y_rail1 y_rail2 y_ntap
    place casc $xd $y_casc
    rect metal1 [expr {$xd - 1.395}] [expr {$y_casc - 6.275}] [expr {$xd + 1.395}] [expr {$y_casc + 6.455}]
    rect metal1 [expr {$xd - 0.3}] [expr {$y_casc - 6.275}] [expr {$xd + 0.3}] $y_rail1

    place gm $xd $y_gm
    rect metal1 [expr {$xd - 1.51}] [expr {$y_gm - 4.025}] [expr {$xd + 1.51}] [expr {$y_gm + 4.205}]
    rect metal1 [expr {$xd - 0.3}] [expr {$y_gm + 4.205}] [expr {$xd + 0.3}] $y_rail1

    place res $xd $y_res
    rect metal1 [expr {$xd - 0.3}] [expr {$y_res + 1.045}] [expr {$xd + 0.3}] [expr {$y_res + 2.02}]
    rect metal1 [expr {$xd - 0.3}] [expr {$y_res - 2.02}] [expr {$xd + 0.3}] [expr {$y_res - 1.045}]

    place swn $xd $y_swn
    rect metal1 [expr {$xd - 0.66}] [expr {$y_swn - 4.025}] [expr {$xd + 0.66}] [expr {$y_swn + 4.205}]
    rect metal1 [expr {$xd - 0.3}] [expr {$y_swn - 4.025}] [expr {$xd + 0.3}] $y_rail2

    place swp $xd $y_swp
    rect metal1 [expr {$xd - 0.405}] [expr {$y_swp - 4.025}] [expr {$xd + 0.405}] [expr {$y_swp + 4.205}]
    rect metal1 [expr {$xd - 0.3}] [expr {$y_swp - 4.025}] [expr {$xd + 0.3}] $y_ntap
}

# x span of the slots of the segment on lane t
proc lane_span {t} {
    global slots track pitch
    set first {}
    set last {}
    set index 0
    foreach segment $slots {
        if {[dict get $track $segment] == $t} {
            if {$first eq {}} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    return [list [expr {max(0.0, $first * $pitch - 0.5)}] [expr {($last + 1) * $pitch + 0.5}]]
}

# Both pairs
foreach side {-1 1} {
    set x 0.0
    foreach segment $slots {
        half_unit [expr {$x + $pitch / 2}] $segment
        set x [expr {$x + $pitch}]
    }
    dummies -3.0
    dummies [expr {$row_end + 3.0}]

    # channel buses, each over its own segment's slots; the drive lines
    # also reach the ports at the left end
    foreach first [list $da_first $ra_first] {
        for {set lane 0} {$lane < 8} {incr lane} {
            lassign [lane_span [expr {$lane % 4}]] x1 x2
            hbus metal3 [bus_y $first $lane] $x1 $x2
        }
    }
    for {set lane 0} {$lane < 4} {incr lane} {
        lassign [lane_span $lane] x1 x2
        hbus metal3 [bus_y $sa_first $lane] $x1 $x2
        hbus metal3 [bus_y $la_first $lane] 0 $x2
    }
    foreach column {1 2} {
        hbus metal3 $y_gate($column) [expr {$x_bbn - 0.4}] $row_end
    }

    # substrate and well ties
    substrate_rail $y_rail1 -6.0 [expr {$row_end + 6.0}] [expr {$x_gnd - 0.3}]
    substrate_rail $y_rail2 -6.0 [expr {$row_end + 6.0}] [expr {$x_gnd - 0.3}]
    rect nwell -4.5 $nwell_bottom [expr {$row_end + 4.5}] $nwell_top
    rect nsd -4.0 [expr {$y_ntap - 0.25}] [expr {$row_end + 4.0}] [expr {$y_ntap + 0.25}]
    rect nsc -3.9 [expr {$y_ntap - 0.15}] [expr {$row_end + 3.9}] [expr {$y_ntap + 0.15}]
    rect metal1 [expr {$x_vdd - 0.3}] [expr {$y_ntap - 0.25}] [expr {$row_end + 4.0}] [expr {$y_ntap + 0.25}]
    foreach y [list $y_rail1 $y_rail2] {
        via1_pad $x_gnd $y
    }
    via1_pad $x_vdd $y_ntap

    # The switch sources return the whole tail current along the row, so the
    # ground rail under them gets a wide Metal4 strap, tied down every slot.
    hbus metal4 [expr {$y_rail2 - 0.9}] -1.0 [expr {$row_end + 1.0}] 4.0
    for {set x [expr {$pitch / 2 - 3.5}]} {$x < $row_end} {set x [expr {$x + $pitch}]} {
        via1_pad $x $y_rail2
        vwire $x $y_rail2 [expr {$y_rail2 - 0.8}] 0.4
        via2_pad $x [expr {$y_rail2 - 0.6}]
        rect metal3 [expr {$x - 0.2}] [expr {$y_rail2 - 1.4}] [expr {$x + 0.2}] [expr {$y_rail2 - 0.4}]
        rect via3 [expr {$x - 0.2}] [expr {$y_rail2 - 1.4}] [expr {$x + 0.2}] [expr {$y_rail2 - 1.0}]
    }
}

# Output lines and cascode gate, shared by both pairs
set side -1
hbus metal3 $y_outp -1.0 [expr {$row_end + 1.0}] 1.0
hbus metal3 $y_vcasc -1.0 [expr {$row_end + 1.0}] 0.3
hbus metal3 $y_outn -1.0 [expr {$row_end + 1.0}] 1.0

# Metal4 doubles the output lines, with via3 clear of the drains' via2
hbus metal4 $y_outp -1.0 [expr {$row_end + 1.0}] 1.0
hbus metal4 $y_outn -1.0 [expr {$row_end + 1.0}] 1.0
for {set xs [expr {$pitch / 2}]} {$xs < $row_end} {set xs [expr {$xs + $pitch}]} {
    foreach dx {1.8 4.3} y [list $y_outp $y_outp] {
        rect via3 [expr {$xs + $dx - 0.2}] [expr {$y - 0.3}] [expr {$xs + $dx + 0.2}] [expr {$y + 0.3}]
    }
    foreach dx {-2.7 -0.4} y [list $y_outn $y_outn] {
        rect via3 [expr {$xs + $dx - 0.2}] [expr {$y - 0.3}] [expr {$xs + $dx + 0.2}] [expr {$y + 0.3}]
    }
}

# End straps joining the two pairs
set side -1
vwire $x_gnd $y_rail2 [expr {-$y_rail2}] 0.6
vwire $x_vdd $y_ntap [expr {-$y_ntap}] 0.6
vwire $x_bbp [expr {$y_gate(1) - 0.15}] [expr {-$y_gate(2) + 0.15}] 0.6
vwire $x_bbn [expr {$y_gate(2) - 0.15}] [expr {-$y_gate(1) + 0.15}] 0.6
foreach {x y} [list $x_bbp $y_gate(1) $x_bbp [expr {-$y_gate(2)}] \
                    $x_bbn $y_gate(2) $x_bbn [expr {-$y_gate(1)}]] {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
}

# Ports, in the schematic's order
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
set pin_list [list vdd metal2 $x_vdd 0 gnd metal2 $x_gnd 0 vcasc metal3 -0.5 $y_vcasc \
    bbp metal2 $x_bbp 0 bbn metal2 $x_bbn 0 outp metal3 -0.5 $y_outp outn metal3 -0.5 $y_outn]
foreach t {0 1 2 3} {
    set y [bus_y $la_first $t]
    lappend pin_list a[lindex {0 1 2 4} $t] metal3 0.5 $y
}
foreach t {0 1 2 3} {
    set y [expr {-[bus_y $la_first $t]}]
    lappend pin_list b[lindex {0 1 2 4} $t] metal3 0.5 $y
}
foreach {name layer x y} $pin_list {
    pin $name $layer $x $y
}

select top cell
gds write $output
puts "wrote $output"
quit -noprompt
