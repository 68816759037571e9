# Layout of cdac_array, one side's capacitor array, from the kit's device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/layout/cdac_array.tcl

set out build/layout
file delete -force $out
file mkdir $out
cd $out

# Unit map of the MSB sub-array, top row first: digits are bits, X and Y the Cx units
# of bits 9 and 8, F the fixed unit from TOP to VSS, and a dot an empty site. Apart from
# F and the dot the map is point-symmetric, so each bit has its centroid at the centre.
# A unit's wiring coupling to TOP depends on its site and on the order of the tracks in
# its channel, so the pairs were swapped on the extracted array until every bit came
# within 0.03 fF of twice the next one (B9 with X9 against B8 with X8).
set msb_map {
    "99Y69998"
    "877Y8889"
    "9X996997"
    "999XF578"
    "875.X999"
    "799699X9"
    "9888Y778"
    "89996Y99"
}

# LSB sub-array: the same pattern with bits 4 to 0, then two columns of trim units (a to d
# are trim bits 3 to 0). The trim units sit apart, so that no LSB plate track runs beside a
# trim track, because a trim plate floats while its switch is off.
set lsb_map {
    "44314344aa"
    "34033334bb"
    "24441324aa"
    "4444.224cc"
    "422.4444aa"
    "42314442bb"
    "43333043aa"
    "44431344d."
}

set net_of {9 B9 8 B8 7 B7 6 B6 5 B5 X X9 Y X8 F VSS 4 B4 3 B3 2 B2 1 B1 0 B0 a t3 b t2 c t1 d t0 D VSS}

# Bus row below the arrays, for each bottom-plate net
set bus_row {B9 0 B8 1 B7 2 B6 3 B5 4 X9 5 X8 6 B4 0 B3 1 B2 2 B1 3 B0 4 t3 5 t2 6 t1 7 t0 8}

# Geometry in um. The unit's metal3 plate spans +-1.93 by +-1.2 about its origin, the
# capm contact (top plate on metal4) spans -1.535 to 0.075 in x, and the kit's own
# via3 to the bottom plate sits at 1.43 to 1.91.
set bridge_w 5.22
set pitch_y 3.6
set plate_x 1.93
set plate_y 1.2
set top_x0 -1.535
set top_x1 0.075
set top_y 0.805
set island_x1 1.91
set track_w 0.3
set track_pitch 0.6
set bus_w 0.4
set bus_pitch 0.8
set bus_top -2.5

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

# Via with landing pads 0.06 um wider on both metals
proc via {layer x y} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set half [expr {$layer eq "via3" ? 0.2 : 0.15}]
    foreach metal [dict get $pads $layer] {
        rect $metal [expr {$x - $half - 0.06}] [expr {$y - $half - 0.06}] [expr {$x + $half + 0.06}] [expr {$y + $half + 0.06}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc generate {device args} {
    global generated
    incr generated
    set before [cellname list allcells]
    magic::gencell sky130::$device generated$generated {*}$args
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {
            return $cell
        }
    }
    return [lsearch -inline -glob $before ${device}_*]
}

# Devices from the kit's generators, made in a scratch cell
set generated 0
load scratch
set unit [generate sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
# Magic counts the capm contact's metal4 as coupling to the metal3 plate under the capm.
# The bridge gets the narrowest contact (ccov 5) on a 2 um side to keep that off TOP-LTOP.
set bridge [generate sky130_fd_pr__cap_mim_m3_1 w $bridge_w l 2 ccov 5]
set nswitch [generate sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1]
set pswitch [generate sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1]
load cdac_array
drc off

# Columns: the MSB sub-array, one dummy column, then the LSB sub-array
set columns {}
proc map_columns {map} {
    set result {}
    set width [string length [lindex $map 0]]
    for {set c 0} {$c < $width} {incr c} {
        set column {}
        foreach row_text $map {
            lappend column [string index $row_text $c]
        }
        lappend result $column
    }
    return $result
}
# Dummy columns on VSS at both sides of the MSB sub-array, so its edge columns see the same
set rows [llength $msb_map]
lappend columns [list VSS [lrepeat $rows D]]
foreach column [map_columns $msb_map] {
    lappend columns [list TOP $column]
}
lappend columns [list VSS [lrepeat $rows D]]
foreach column [map_columns $lsb_map] {
    lappend columns [list LTOP $column]
}

# Column positions, each wide enough for one track a net in the channel on its right
set x 0.0
set column_x {}
set column_nets {}
foreach entry $columns {
    set nets {}
    foreach symbol [lindex $entry 1] {
        if {$symbol ne "."} {
            set net [dict get $net_of $symbol]
            if {[lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    # Each channel starts and ends with a VSS track, which takes the fringe of the TOP
    # strips that the bottom-plate tracks would otherwise get, and keeps trim tracks apart.
    if {[lindex $entry 0] ne "VSS"} {
        set nets [list VSS {*}$nets VSS]
    }
    lappend column_x $x
    lappend column_nets $nets
    # capm must stay 1.34 um from any metal3 of another net (capm.11)
    set x [expr {$x + 2 * $plate_x + [llength $nets] * $track_pitch + 1.3}]
}

# Units, tabs and tracks
set bus_extent {}
set vss_tracks {}
set lsb_vss_tracks {}
for {set c 0} {$c < [llength $columns]} {incr c} {
    set xc [lindex $column_x $c]
    set plate [lindex $columns $c 0]
    set symbols [lindex $columns $c 1]
    set nets [lindex $column_nets $c]
    set track_top {}
    for {set r 0} {$r < $rows} {incr r} {
        set symbol [lindex $symbols $r]
        if {$symbol eq "."} continue
        set y [expr {($rows - 1 - $r) * $pitch_y}]
        place $unit $xc $y
        set net [dict get $net_of $symbol]
        set i [lsearch -exact $nets $net]
        set tx [expr {$xc + $plate_x + 0.3 + $i * $track_pitch}]
        rect metal3 [expr {$xc + $plate_x - 0.1}] [expr {$y - 0.25}] [expr {$tx + $track_w + 0.1}] [expr {$y + 0.25}]
        via via2 [expr {$tx + $track_w / 2}] $y
        if {![dict exists $track_top $net] || [dict get $track_top $net] < $y} {
            dict set track_top $net $y
        }
    }

    # VSS metal3 over the channel between rows, where no plate shields the tracks from
    # the TOP strips. Wide plates need 0.4 um to other metal3 (met3.3d).
    if {$plate eq "TOP"} {
        set first [expr {$xc + $plate_x + 0.3}]
        set last [expr {$first + ([llength $nets] - 1) * $track_pitch}]
        for {set r -1} {$r < $rows - 1} {incr r} {
            set y0 [expr {$r * $pitch_y + $plate_y + 0.05}]
            set y1 [expr {($r + 1) * $pitch_y - $plate_y - 0.05}]
            if {$r < 0} {
                set y0 [expr {$bus_top + 0.4}]
            }
            rect metal3 [expr {$xc + $plate_x + 0.45}] $y0 [expr {$last + $track_w + 0.05}] $y1
            foreach tx [list $first $last] {
                via via2 [expr {$tx + $track_w / 2}] [expr {($y0 + $y1) / 2}]
            }
        }
    }

    # Tracks run down to their bus; the dummy track runs on to the VSS rail
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        set tx [expr {$xc + $plate_x + 0.3 + $i * $track_pitch}]
        if {$net eq "VSS"} {
            if {$plate eq "LTOP"} {
                lappend lsb_vss_tracks $tx
            } else {
                lappend vss_tracks $tx
            }
            if {$plate eq "VSS"} {
                set dummy_track $tx
            }
            continue
        }
        set y_top [expr {[dict get $track_top $net] + 0.25}]
        set yb [expr {$bus_top - [dict get $bus_row $net] * $bus_pitch}]
        rect metal2 $tx [expr {$yb - $bus_w}] [expr {$tx + $track_w}] $y_top
        via via2 [expr {$tx + $track_w / 2}] [expr {$yb - $bus_w / 2}]
        if {[dict exists $bus_extent $net]} {
            lassign [dict get $bus_extent $net] lo hi
            dict set bus_extent $net [list [expr {min($lo, $tx)}] [expr {max($hi, $tx + $track_w)}]]
        } else {
            dict set bus_extent $net [list $tx [expr {$tx + $track_w}]]
        }
    }
}

set x_end [expr {$x - $plate_x}]
set bottom_y [expr {-$pitch_y / 2}]
set top_row_y [expr {($rows - 1) * $pitch_y}]

# Top plates: one narrow metal4 strip a column over the capm contacts, never over a
# channel. Every strip runs on past its last unit, so each unit sees the same strip.
set strip_w 0.4
set bar_y0 [expr {$top_row_y + 4.0}]
set bar_y1 [expr {$bar_y0 + 1.0}]
set bridge_y [expr {($bar_y0 + $bar_y1) / 2}]
# The LTOP bar stays 1.6 um clear of the bridge plate, which is on TOP. At 0.6 um its
# fringe gave about 0.06 fF of the TOP-LTOP budget.
set ltop_y0 [expr {$bridge_y + $plate_y + 1.6}]
set ltop_y1 [expr {$ltop_y0 + 1.0}]
for {set c 0} {$c < [llength $columns]} {incr c} {
    set xc [lindex $column_x $c]
    set plate [lindex $columns $c 0]
    set mid [expr {$xc + ($top_x0 + $top_x1) / 2}]
    if {$plate eq "VSS"} {
        # Dummies: the strip also covers the kit's bottom-plate via3, so both plates sit on VSS
        rect metal4 [expr {$xc + $top_x0}] [expr {-$top_y}] [expr {$xc + $island_x1}] [expr {$top_row_y + $top_y}]
        set dummy_x $xc
    } else {
        set strip_top [expr {$plate eq "TOP" ? $bar_y1 : $ltop_y1}]
        rect metal4 [expr {$mid - $strip_w / 2}] $bottom_y [expr {$mid + $strip_w / 2}] $strip_top
    }
}

# Bridge above the dummy column, mirrored so that its bottom-plate via3 faces the MSB
# side. LTOP reaches its contact from above in a minimum-width line. The bridge plate is
# on TOP, so its LSB-side edge is held 2.7 um from the first LTOP strip and a wider bridge
# grows towards the MSB side.
set bridge_x [expr {$dummy_x + 1.22 - $bridge_w / 2}]
place $bridge $bridge_x $bridge_y h
set first_x [lindex $column_x 1]
set bridge_contact [expr {$bridge_x + 0.73}]
pin TOP metal4 [expr {$first_x + $top_x0}] $bar_y0 [expr {$bridge_x - $bridge_w / 2 - 0.5}] $bar_y1
pin LTOP metal4 [expr {$bridge_contact - 0.15}] $ltop_y0 [expr {$x_end + 1.0}] $ltop_y1
rect metal4 [expr {$bridge_contact - 0.15}] [expr {$bridge_y + 0.5}] [expr {$bridge_contact + 0.15}] $ltop_y0

# Switch rows below the buses
set switch_y [expr {$bus_top - 8 * $bus_pitch - $bus_w - 2.6}]
set vss_y0 [expr {$switch_y - 2.2}]
set vdd_y0 [expr {$switch_y - 2.8}]
set rail_y0 [expr {$switch_y - 3.6}]

# One NMOS and one mirrored PMOS a switch, drains joined in metal1 at mid
proc switch_pair {mid ngate pgate} {
    global nswitch pswitch switch_y vss_y0 vdd_y0 rail_y0 bus_w
    set xn [expr {$mid - 2.0}]
    set xp [expr {$mid + 2.0}]
    set y $switch_y
    place $nswitch $xn $y
    place $pswitch $xp $y h

    # drains
    rect metal1 [expr {$xn + 0.105}] [expr {$y - 0.15}] [expr {$xp - 0.105}] [expr {$y + 0.15}]
    via via1 $mid $y

    # sources to RAIL
    foreach {pad far} [list [expr {$xn - 0.105}] [expr {$xn - 1.75}] [expr {$xp + 0.105}] [expr {$xp + 1.75}]] {
        rect metal1 [expr {min($pad, $far)}] [expr {$y - 0.15}] [expr {max($pad, $far)}] [expr {$y + 0.15}]
        via via1 $far $y
        rect metal2 [expr {$far - 0.15}] [expr {$rail_y0 + 0.2}] [expr {$far + 0.15}] $y
        via via2 $far [expr {$rail_y0 + 0.2}]
    }

    # gates
    pin $ngate metal1 [expr {$xn - 0.145}] [expr {$y + 0.37}] [expr {$xn + 0.145}] [expr {$y + 1.4}]
    pin $pgate metal1 [expr {$xp - 0.145}] [expr {$y + 0.415}] [expr {$xp + 0.145}] [expr {$y + 1.4}]

    # The generator's lower gate pads are under the metal1 minimum area on their own
    rect metal1 [expr {$xn - 0.145}] [expr {$y - 0.7}] [expr {$xn + 0.145}] [expr {$y - 0.37}]
    rect metal1 [expr {$xp - 0.145}] [expr {$y - 0.75}] [expr {$xp + 0.145}] [expr {$y - 0.415}]

    # bodies: NMOS guard ring to the VSS rail, PMOS guard ring to the VDD rail
    rect viali [expr {$xn - 0.085}] [expr {$y - 1.08}] [expr {$xn + 0.085}] [expr {$y - 0.91}]
    rect metal1 [expr {$xn - 0.15}] [expr {$vss_y0 + 0.1}] [expr {$xn + 0.15}] [expr {$y - 0.85}]
    rect viali [expr {$xp - 0.085}] [expr {$y - 1.125}] [expr {$xp + 0.085}] [expr {$y - 0.955}]
    rect metal1 [expr {$xp - 0.15}] [expr {$y - 1.35}] [expr {$xp + 0.15}] [expr {$y - 0.895}]
    via via1 $xp [expr {$y - 1.35}]
    rect metal2 [expr {$xp - 0.15}] [expr {$vdd_y0 + 0.2}] [expr {$xp + 0.15}] [expr {$y - 1.35}]
    via via2 $xp [expr {$vdd_y0 + 0.2}]
}

# LTOP reset at the right end; LTOP comes down beside the last column in metal4
set reset_mid [expr {$x_end + 0.5}]
switch_pair $reset_mid S SB
rect metal4 $x_end [expr {$switch_y + 1.3}] [expr {$x_end + 1.0}] $ltop_y1
rect metal2 [expr {$reset_mid - 0.15}] $switch_y [expr {$reset_mid + 0.15}] [expr {$switch_y + 0.9}]
via via2 $reset_mid [expr {$switch_y + 0.9}]
rect metal3 [expr {$reset_mid - 0.2}] [expr {$switch_y + 0.9}] [expr {$reset_mid + 0.2}] [expr {$switch_y + 1.7}]
via via3 $reset_mid [expr {$switch_y + 1.7}]

# Trim switches under LSB column bodies, where no track runs; each drain rises to its t bus
set lsb_first [expr {[string length [lindex $msb_map 0]] + 1}]
set trim_mid {}
set limit [expr {$reset_mid - 8.4}]
for {set c [expr {[llength $columns] - 1}]} {$c >= $lsb_first && [llength $trim_mid] < 4} {incr c -1} {
    set xc [lindex $column_x $c]
    if {$xc <= $limit && $xc - 4.0 > $dummy_track + 1.0} {
        lappend trim_mid $xc
        set limit [expr {$xc - 8.4}]
    }
}
if {[llength $trim_mid] < 4} {
    error "no room for four trim switch pairs"
}
foreach bit {0 1 2 3} mid $trim_mid {
    switch_pair $mid TRIM$bit TRIMB$bit
    set net t$bit
    set yb [expr {$bus_top - [dict get $bus_row $net] * $bus_pitch}]
    rect metal2 [expr {$mid - 0.15}] $switch_y [expr {$mid + 0.15}] [expr {$yb - 0.2}]
    via via2 $mid [expr {$yb - 0.2}]
    lassign [dict get $bus_extent $net] lo hi
    dict set bus_extent $net [list [expr {min($lo, $mid - 0.15)}] [expr {max($hi, $mid + 0.15)}]]
}

# Bottom-plate buses, labelled where they are ports
dict for {net extent} $bus_extent {
    lassign $extent lo hi
    set yb [expr {$bus_top - [dict get $bus_row $net] * $bus_pitch}]
    if {[string match t* $net]} {
        rect metal3 [expr {$lo - 0.1}] [expr {$yb - $bus_w}] [expr {$hi + 0.1}] $yb
    } else {
        pin $net metal3 [expr {$lo - 0.1}] [expr {$yb - $bus_w}] [expr {$hi + 0.1}] $yb
    }
}

# Rails, and every VSS track down to its rail
set rail_x0 [expr {[tcl::mathfunc::min {*}$vss_tracks] - 0.2}]
set rail_x1 [expr {$reset_mid + 4.2}]
pin VSS metal1 $rail_x0 $vss_y0 $rail_x1 [expr {$vss_y0 + 0.4}]
pin VDD metal3 $rail_x0 $vdd_y0 $rail_x1 [expr {$vdd_y0 + 0.4}]
pin RAIL metal3 $rail_x0 $rail_y0 $rail_x1 [expr {$rail_y0 + 0.4}]
set vss_top [expr {$top_row_y + $plate_y}]
foreach tx $vss_tracks {
    rect metal2 $tx [expr {$vss_y0 + 0.2}] [expr {$tx + $track_w}] $vss_top
    via via1 [expr {$tx + $track_w / 2}] [expr {$vss_y0 + 0.2}]
}

# LSB VSS tracks stop on a metal1 bar above the switches, which the dummy track joins
set bar_y [expr {$switch_y + 2.0}]
rect metal1 [expr {$dummy_track - 0.2}] [expr {$bar_y - 0.2}] [expr {[tcl::mathfunc::max {*}$lsb_vss_tracks] + $track_w + 0.2}] [expr {$bar_y + 0.2}]
via via1 [expr {$dummy_track + $track_w / 2}] $bar_y
foreach tx $lsb_vss_tracks {
    rect metal2 $tx $bar_y [expr {$tx + $track_w}] $vss_top
    via via1 [expr {$tx + $track_w / 2}] $bar_y
}

# Ports in the schematic's order
set order {TOP LTOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 X9 X8 TRIM3 TRIM2 TRIM1 TRIM0
           TRIMB3 TRIMB2 TRIMB1 TRIMB0 S SB RAIL VDD VSS}
set index 1
foreach name $order {
    select clear
    if {[catch {findlabel $name}]} {
        error "no label $name"
    }
    port make $index
    incr index
}

select top cell
drc on
drc check
drc catchup
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why [llength $boxes] [lrange $boxes 0 2]"
}
writeall force
load cdac_array
gds write cdac_array.gds
quit -noprompt
