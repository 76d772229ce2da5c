# c4_core layout from the kit's MOS and MIM generators, sized from the schematic netlist

set netlist ../netlist/c4_core.spice
set ports {in out ls bp_t bn_ls bp_r settle vdd vss}
set cap_unit 18.0
set quiet {g out}

# Rows from the bottom up. An n row sits on the substrate with a tie stripe below it, a p row
# in one n-well at vdd with its tie stripe above. A group starting with "ring" gets a tie ring.
# An entry is a device (all its fingers left) or {abba A B [count]}, two devices whose
# fingers are interdigitated A B B A.
set rows {
    {n {
        {ring {abba M1 M1R}}
        {ring {abba M2 M2R}}
        {M2B MIN MON MRS MS2}
        {{abba MLSS MLSSR}}
    }}
    {n {{MRB} {MRF}}}
    {n {{MLS}}}
    {n {{MHN MHM} {MHNK MHK}}}
    {n {{MLSR}}}
    {p {
        {ring {abba MD MDR}}
        {MDB MIP MOP MRC MRP}
    }}
    {p {{{abba M3A MPA 6}}}}
    {p {{{abba M3B MPB 6}}}}
    {p {{{abba M3A MPA 6}}}}
    {p {{{abba M3B MPB 6}}}}
    {p {{MPA MPB {abba M3RA M3RB 8}}}}
    {p {{{abba M3RA M3RB 8}}}}
    {p {{{abba M3RA M3RB 9}}}}
    {p {{{abba MLA MLRA}}}}
    {p {{{abba MLB MLRB}}}}
    {p {{{abba M3BA M3BB}} {MS MHS}}}
    {p {{MHC MHD1 MHD2} {MH1 MH2}}}
    {n {
        {MR12 MR11 MR10 MR9 MR8 MR7 MR6 MR5 MR4 MR3 MR2 MR1}
        {MF MFR}
    }}
}

# wiring pitches (um)
set bus_pitch 0.9
set bus_width 0.4
set strap_width 0.3
set riser_pitch 1.2
set riser_width 0.5
set track_pitch 1.2
set device_gap 1.2

# schematic devices
proc microns {text} {
    set text [string tolower $text]
    if {[regexp {^([-+0-9.e]+)u$} $text -> number]} {return [expr {double($number)}]}
    return [expr {double($text) * 1e6}]
}

set devices [dict create]
set capacitors {}
set handle [open $netlist]
set lines [split [string map [list "\n+" " "] [read $handle]] "\n"]
close $handle
foreach line $lines {
    if {![regexp -nocase {^x} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set parameters [dict create m 1 ng 1]
    set count 0
    foreach word $words {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
            incr count
        }
    }
    set name [string range [lindex $words 0] 1 end]
    set model [lindex $words end-$count]
    set w [microns [dict get $parameters w]]
    set l [microns [dict get $parameters l]]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            if {[dict get $parameters m] != 1} {error "$name: m is not drawn, use ng"}
            lassign [lrange $words 1 4] drain gate source bulk
            set type [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
            if {$type eq "p" && $bulk ne "vdd"} {
                if {$bulk ne $source} {error "$name: own well must be tied to its source"}
                set type pw
            }
            set fingers [dict get $parameters ng]
            dict set devices $name [list $type [expr {$w / $fingers}] $l $drain $gate $source $fingers]
        }
        cap_cmim {
            lappend capacitors [list $name {*}[lrange $words 1 2] $w [dict get $parameters m]]
        }
        default {error "$name: no generator for $model"}
    }
}

# fingers of each row group, in placement order
set taken [dict create]
proc take {name count} {
    global devices taken
    if {![dict exists $devices $name]} {error "$name is placed but not in the netlist"}
    set total [lindex [dict get $devices $name] 6]
    set start [expr {[dict exists $taken $name] ? [dict get $taken $name] : 0}]
    if {$count eq "all"} {set count [expr {$total - $start}]}
    if {$start + $count > $total} {error "$name has only $total fingers"}
    dict set taken $name [expr {$start + $count}]
    set list {}
    for {set k $start} {$k < $start + $count} {incr k} {lappend list [list $name [expr {$k + 1}]]}
    return $list
}

proc expand {group} {
    set fingers {}
    foreach entry $group {
        if {[lindex $entry 0] eq "abba"} {
            lassign $entry - first second count
            if {$count eq ""} {set count all}
            set a [take $first $count]
            set b [take $second $count]
            for {set k 0} {$k < [llength $a]} {incr k} {
                if {$k % 2 == 0} {
                    lappend fingers [lindex $a $k] [lindex $b $k]
                } else {
                    lappend fingers [lindex $b $k] [lindex $a $k]
                }
            }
        } else {
            lappend fingers {*}[take $entry all]
        }
    }
    return $fingers
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# tie stripes and rings
proc tie_stripe {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

proc tie_ring {kind x0 y0 x1 y1} {
    tie_stripe $kind $x0 $y0 $x1 [expr {$y0 + 0.5}]
    tie_stripe $kind $x0 [expr {$y1 - 0.5}] $x1 $y1
    tie_stripe $kind $x0 $y0 [expr {$x0 + 0.5}] $y1
    tie_stripe $kind [expr {$x1 - 0.5}] $y0 $x1 $y1
}

load c4_core -silent
box 0 0 0 0

# Generator cells, one per size. The kit's PCells are drawn one at a time, each into a
# scratch instance that is deleted at once.
set generated [dict create]
proc mos_cell {type w l} {
    global generated
    set key "$type $w $l"
    if {![dict exists $generated $key]} {
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        box 0 0 0 0
        magic::gencell sg13g2::$model scratch w $w l $l nf 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 botc 0
        select cell scratch
        set bounds [box values]
        set def [cellname list self]
        delete
        dict set generated $key [list $def [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
            [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    }
    return [dict get $generated $key]
}

proc cap_cell {side} {
    global generated
    set key "cap $side"
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim scratch w $side l $side
        select cell scratch
        set def [cellname list self]
        delete
        dict set generated $key $def
    }
    return [dict get $generated $key]
}

proc place {def name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
}

# Offsets of the generator's contacts from the cell's centre. Fingers under 0.3 um get a
# longer diffusion past the contact.
proc terminal_offsets {w l} {
    set side [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
    set gate [expr {$w < 0.3 ? 0.205 + ($w - 0.15) * 0.45 : $w / 2.0 + 0.125}]
    return [list $side -0.095 $gate]
}

# net -> list of {channel x y} strap feet, filled while placing
set feet [dict create]
proc foot {net channel x y} {
    global feet
    dict lappend feet $net [list $channel $x $y]
}

proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    square via1 $x $y 0.145
}

# terminals per net, to find the chain links
set terminal_count [dict create]
dict for {name device} $devices {
    lassign $device type w l drain gate source fingers
    foreach net [list $drain $gate $source] {dict incr terminal_count $net $fingers}
}

# Nets that never chain: ports and capacitor plates. Any other net with exactly two
# terminals joins neighbouring fingers on Metal1.
set fixed $ports
foreach capacitor $capacitors {lappend fixed {*}[lrange $capacitor 1 2]}
proc chains {net next} {
    global terminal_count fixed
    return [expr {$net in [list [lindex $next 0] [lindex $next 2]] \
        && [dict get $terminal_count $net] == 2 && $net ni $fixed}]
}

# rows and their channels
set y 0.0
set channel_base {}
set channel_supply {}
set right_edge 0.0
set channel 0
foreach row $rows {
    lassign $row kind groups
    set expanded {}
    foreach group $groups {
        set ring [expr {[lindex $group 0] eq "ring"}]
        lappend expanded [list $ring [expand [lrange $group $ring end]]]
    }

    set row_nets [list [expr {$kind eq "n" ? "vss" : "vdd"}]]
    if {$channel == [llength $rows] - 1} {lappend row_nets {*}$fixed}
    set below 0.0
    set above 0.0
    foreach group $expanded {
        foreach finger [lindex $group 1] {
            lassign [dict get $devices [lindex $finger 0]] type w l drain gate source
            lassign [mos_cell [string index $type 0] $w $l] def width height
            foreach net [list $drain $gate $source] {if {$net ni $row_nets} {lappend row_nets $net}}
            set below [expr {max($below, $height / 2.0 + ($type eq "pw" ? 1.6 : 0.0))}]
            set above [expr {max($above, $height / 2.0 + ($type eq "pw" ? 1.6 : 0.9))}]
        }
    }
    if {$kind eq "n"} {
        set stripe_y $y
        set row_y [expr {$y + 0.5 + 1.6 + $below}]
        set top [expr {$row_y + $above + 1.0}]
    } else {
        set row_y [expr {$y + 1.0 + $below}]
        set stripe_y [expr {$row_y + $above + 0.6}]
        set top [expr {$stripe_y + 0.5 + 1.0}]
    }

    set x 2.0
    foreach group $expanded {
        lassign $group ring fingers
        if {$ring} {set x [expr {$x + 1.2}]}
        set group_left $x
        set previous {}
        for {set index 0} {$index < [llength $fingers]} {incr index} {
            lassign [lindex $fingers $index] name number
            lassign [dict get $devices $name] type w l drain gate source
            lassign [mos_cell [string index $type 0] $w $l] def width height
            lassign [terminal_offsets $w $l] side diffusion_y gate_y
            if {$type eq "pw"} {set x [expr {$x + 1.6}]}
            set cx [expr {$x + $width / 2.0}]
            place $def ${name}_$number $cx $row_y
            set dy [expr {$row_y + $diffusion_y}]
            set gy [expr {$row_y + $gate_y}]
            set dx [expr {$cx - $side}]
            set sx [expr {$cx + $side}]

            # A finger is turned round when that lets its right terminal chain to the next one.
            set next {}
            if {$index + 1 < [llength $fingers]} {
                set next [lrange [dict get $devices [lindex $fingers [expr {$index + 1}] 0]] 3 5]
            }
            if {[llength $previous]} {
                set left [lindex $previous 0]
            } elseif {![chains $source $next] && [chains $drain $next]} {
                set left $source
            } else {
                set left $drain
            }
            set right [expr {$left eq $drain ? $source : $drain}]
            if {$type eq "pw" && $left ne $drain} {error "$name: a finger in its own well can't be turned"}

            # Left terminal, unless chained to the finger before. The link runs below the
            # contacts to keep clear of the gate contact, which spans narrow fingers end to end.
            if {[llength $previous]} {
                rect metal1 [expr {[lindex $previous 1] - 0.13}] [expr {$dy - 0.4}] \
                    [expr {$dx + 0.13}] [expr {$dy - 0.05}]
            } else {
                set py [expr {$dy - 0.25}]
                rect metal1 [expr {$dx - 0.13}] $py [expr {$dx + 0.13}] $dy
                via1_pad $dx $py
                foot $left $channel $dx $py
            }

            # gate, moved clear of the right strap on short devices
            if {$side >= 0.55} {
                via1_pad $cx [expr {$gy + 0.12}]
                foot $gate $channel $cx [expr {$gy + 0.12}]
                set gate_x $cx
            } else {
                set gate_x [expr {$sx + 0.6}]
                rect metal1 [expr {$cx - 0.15}] [expr {$gy - 0.08}] [expr {$cx + 0.15}] [expr {$gy + 0.65}]
                rect metal1 [expr {$cx - 0.15}] [expr {$gy + 0.35}] [expr {$gate_x + 0.15}] [expr {$gy + 0.65}]
                via1_pad $gate_x [expr {$gy + 0.5}]
                foot $gate $channel $gate_x [expr {$gy + 0.5}]
            }

            # right terminal, chained to the next finger when the two share a net of their own
            if {[chains $right $next]} {
                set previous [list $right $sx]
            } else {
                set previous {}
                set py [expr {$dy - 0.25}]
                rect metal1 [expr {$sx - 0.13}] $py [expr {$sx + 0.13}] $dy
                via1_pad $sx $py
                foot $right $channel $sx $py
            }

            # own well with a tie ring on the source
            if {$type eq "pw"} {
                set x0 [expr {$cx - $width / 2.0 - 1.0}]
                set x1 [expr {max($cx + $width / 2.0, $gate_x + 0.3) + 1.0}]
                set y0 [expr {$row_y - $height / 2.0 - 1.0}]
                set y1 [expr {$gy + 1.1}]
                rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
                tie_ring p $x0 $y0 $x1 $y1
                rect metal1 $sx [expr {$dy - 0.08}] [expr {$x1 - 0.25}] [expr {$dy + 0.08}]
                set x [expr {$x + 1.6}]
            }
            set x [expr {max($x + $width, $gate_x + 0.3) + $device_gap}]
        }
        if {$ring} {
            set ring_bottom [expr {$kind eq "n" ? $stripe_y : $row_y - $below - 0.7}]
            set ring_top [expr {$kind eq "n" ? $row_y + $above + 0.1 : $stripe_y + 0.5}]
            tie_ring $kind [expr {$group_left - 1.0}] $ring_bottom [expr {$x - $device_gap + 1.0}] $ring_top
            set x [expr {$x + 1.2}]
        }
    }
    set row_right $x
    set right_edge [expr {max($right_edge, $row_right)}]

    # tie stripe, strapped at its left end
    tie_stripe $kind 0.5 $stripe_y $row_right [expr {$stripe_y + 0.5}]
    via1_pad 1.0 [expr {$stripe_y + 0.25}]
    foot [expr {$kind eq "n" ? "vss" : "vdd"}] $channel 1.0 [expr {$stripe_y + 0.25}]
    if {$kind eq "p"} {
        rect nwell -0.5 $y [expr {$row_right + 1.0}] [expr {$stripe_y + 1.0}]
    }

    lappend channel_base [expr {$top + 0.6}]
    lappend channel_supply [lindex $row_nets 0]
    set y [expr {$top + 0.6 + 0.4 + (2 * [llength $row_nets] + 1) * $bus_pitch + 1.0}]
    incr channel
}
set last_channel [expr {$channel - 1}]

dict for {name device} $devices {
    set placed [expr {[dict exists $taken $name] ? [dict get $taken $name] : 0}]
    if {$placed != [lindex $device 6]} {error "$name: $placed of [lindex $device 6] fingers placed"}
}

# capacitor array: common centroid in the middle, a ring of dummies around it
set units {}
set c2 {}
foreach capacitor $capacitors {
    lassign $capacitor name top bottom w count
    if {abs($w - $cap_unit) < 0.01} {
        lappend units $name $top $bottom $count
    } elseif {$count == 1} {
        set c2 [list $name $top $bottom $w]
    } else {
        error "$name: only one capacitor may differ from the unit"
    }
}
set total 0
foreach {name top bottom count} $units {incr total $count}
set columns [expr {int(ceil(sqrt($total)))}]
set lines [expr {int(ceil(double($total) / $columns))}]

# Slots are taken in pairs mirrored through the centre, nearest first. Each pair goes
# to the group with the largest share still to place.
set slots {}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $lines} {incr j} {
        set di [expr {$i - ($columns - 1) / 2.0}]
        set dj [expr {$j - ($lines - 1) / 2.0}]
        lappend slots [list $i $j [expr {$di * $di + $dj * $dj + 0.001 * atan2($dj, $di)}]]
    }
}
set slots [lsort -real -index 2 $slots]
set remaining [dict create]
set share [dict create]
foreach {name top bottom count} $units {
    dict set remaining $name $count
    dict set share $name $count
}
set assigned [dict create]

# Groups with a plate on a quiet net go first, into the centre columns, so that their
# tracks run in as few gaps as possible. The smallest group takes the middle.
set central [lsort -real -index 3 [lmap slot $slots {
    lassign $slot i j distance
    list $i $j $distance [expr {abs($i - ($columns - 1) / 2.0) * 1000 + $distance}]
}]]
set quiet_groups {}
foreach {name top bottom count} $units {
    if {$top in $quiet || $bottom in $quiet} {lappend quiet_groups [list $name $count]}
}
foreach entry [lsort -integer -index 1 $quiet_groups] {
    set name [lindex $entry 0]
    foreach slot $central {
        if {[dict get $remaining $name] < 2} break
        lassign $slot i j
        set mirror "[expr {$columns - 1 - $i}] [expr {$lines - 1 - $j}]"
        if {$mirror eq "$i $j" || [dict exists $assigned "$i $j"] || [dict exists $assigned $mirror]} continue
        dict set assigned "$i $j" $name
        dict set assigned $mirror $name
        dict incr remaining $name -2
    }
}

proc pick {remaining share need} {
    set best {}
    set best_ratio -1.0
    dict for {name left} $remaining {
        if {$left < $need} continue
        set ratio [expr {double($left) / [dict get $share $name]}]
        if {$ratio > $best_ratio + 1e-9} {set best $name; set best_ratio $ratio}
    }
    return $best
}
foreach slot $slots {
    lassign $slot i j
    if {[dict exists $assigned "$i $j"]} continue
    set mirror "[expr {$columns - 1 - $i}] [expr {$lines - 1 - $j}]"
    if {$mirror ne "$i $j" && ![dict exists $assigned $mirror]} {
        set group [pick $remaining $share 2]
        if {$group ne {}} {
            dict set assigned "$i $j" $group
            dict set assigned $mirror $group
            dict incr remaining $group -2
            continue
        }
    }
    set group [pick $remaining $share 1]
    if {$group eq {}} {set group dummy} else {dict incr remaining $group -1}
    dict set assigned "$i $j" $group
}
dict for {name left} $remaining {
    if {$left} {error "$name: $left units left over"}
}

# array map in the log, top line first
for {set j [expr {$lines - 1}]} {$j >= 0} {incr j -1} {
    set line {}
    for {set i 0} {$i < $columns} {incr i} {lappend line [format %-5s [dict get $assigned "$i $j"]]}
    puts "array: [join $line]"
}

set plate_nets [dict create dummy {vss vss}]
foreach {name top bottom count} $units {dict set plate_nets $name [list $top $bottom]}

# column contents, ring included
set unit_def [cap_cell $cap_unit]
set half [expr {$cap_unit / 2.0 + 0.6}]
set cap_pitch_y [expr {2 * $half + 2.4}]
set cap_y0 [expr {$y + 0.6 + 2.0 + $half}]
set cells {}
for {set c 0} {$c < $columns + 2} {incr c} {
    set column {}
    for {set r 0} {$r < $lines + 2} {incr r} {
        set key "[expr {$c - 1}] [expr {$r - 1}]"
        set group [expr {[dict exists $assigned $key] ? [dict get $assigned $key] : "dummy"}]
        lappend column [list $group $r]
    }
    lappend cells $column
}

# Each unit's plates reach the tracks in the gap to its right: the top plate on TopMetal1
# down through Metal5, the bottom plate on Metal5. The tracks run down on Metal4.
set tracks [dict create]
set track_top [dict create]
proc cap_unit_wiring {def name cx cy half top_net bottom_net gap_x {below {}}} {
    global tracks track_pitch track_top cap_pitch_y
    set top_x [expr {$gap_x + 2.0 + [lsearch -exact [dict get $tracks $gap_x] $top_net] * $track_pitch}]
    set bottom_x [expr {$gap_x + 2.0 + [lsearch -exact [dict get $tracks $gap_x] $bottom_net] * $track_pitch}]
    place $def $name $cx $cy
    set stub [expr {$half > 5 ? 4.0 : 1.2}]
    set reach {}

    # top plate, strapped to the unit below on TopMetal1 when both are on one net
    if {[lindex $below 0] eq $top_net} {
        rect metal6 [expr {$cx + 1.0}] [expr {$cy - $cap_pitch_y + $half - 1.3}] \
            [expr {$cx + 4.0}] [expr {$cy - $half + 1.3}]
    } else {
        set ty [expr {$cy + $stub}]
        rect metal6 [expr {$cx + $half - 1.5}] [expr {$ty - 1.0}] [expr {$top_x + 0.65}] [expr {$ty + 1.0}]
        square via5 $top_x $ty 0.65
        square metal5 $top_x $ty 0.65
        square via4 $top_x $ty 0.2
        lappend reach $top_net $top_x $ty
    }

    # bottom plate, strapped likewise on Metal5
    if {[lindex $below 1] eq $bottom_net} {
        rect metal5 [expr {$cx - 6.5}] [expr {$cy - $cap_pitch_y + $half - 0.1}] \
            [expr {$cx - 3.5}] [expr {$cy - $half + 0.1}]
    } else {
        set by [expr {$cy - $stub}]
        rect metal5 [expr {$cx + $half - 0.5}] [expr {$by - 0.5}] [expr {$bottom_x + 0.3}] [expr {$by + 0.5}]
        square via4 $bottom_x $by 0.2
        lappend reach $bottom_net $bottom_x $by
    }

    foreach {net tx ey} $reach {
        if {![dict exists $track_top $tx] || [dict get $track_top $tx] < $ey} {dict set track_top $tx $ey}
        dict set track_top "$tx net" $net
    }
}

# Every track has a track of the shield net on each side. Unshielded, the plate tracks ran
# side by side and coupled in into g. The x track comes first, next to the units, so that
# out only passes over it on TopMetal1, far above. Quiet nets take no shield of their own
# but the last places, two empty tracks clear of anything else, because every fF from g
# to ground weakens the Ca/Cb feedback (0.9 pF cost 1.3 dB of gain) and ground on out
# costs gain as well (1.4 pF cost 0.3 dB).
proc shielded {nets shield {first {}}} {
    global quiet
    set list [list $shield]
    set order [lsort $nets]
    if {$first in $order} {set order [linsert [lsearch -all -inline -not -exact $order $first] 0 $first]}
    foreach net $order {
        if {$net ne $shield && $net ni $quiet} {lappend list $net $shield}
    }
    foreach net $quiet {
        if {$net ni $nets} continue
        if {[lindex $list end] ne $shield} {lappend list - - $shield}
        lappend list - - $net
    }
    return $list
}

set cx [expr {2.0 + $half}]
set number 0
set shield_x {}
foreach column $cells {
    set nets {}
    foreach entry $column {
        foreach net [dict get $plate_nets [lindex $entry 0]] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set gap_x [expr {$cx + $half}]
    set list [shielded $nets vss x]
    dict set tracks $gap_x $list
    set below {}
    foreach entry $column {
        lassign $entry group r
        lassign [dict get $plate_nets $group] top_net bottom_net
        cap_unit_wiring $unit_def "[expr {$group eq "dummy" ? "CD" : $group}]_[incr number]" \
            $cx [expr {$cap_y0 + $r * $cap_pitch_y}] $half $top_net $bottom_net $gap_x $below
        set below [list $top_net $bottom_net]
    }
    foreach k [lsearch -all -exact $list vss] {
        lappend shield_x [expr {$gap_x + 2.0 + $k * $track_pitch}]
    }
    set cx [expr {$gap_x + 2.0 + [llength $list] * $track_pitch + 2.5 + $half}]
}
set array_top [expr {$cap_y0 + ($lines + 1) * $cap_pitch_y + $half}]

# C2 beside the array, on its own
lassign $c2 c2_name c2_top c2_bottom c2_side
set c2_half [expr {$c2_side / 2.0 + 0.6}]
set cx [expr {$cx - $half + $c2_half}]
set gap_x [expr {$cx + $c2_half}]
set list [shielded [list $c2_top $c2_bottom] vss x]
dict set tracks $gap_x $list
cap_unit_wiring [cap_cell $c2_side] $c2_name $cx $cap_y0 $c2_half $c2_top $c2_bottom $gap_x
foreach k [lsearch -all -exact $list vss] {
    lappend shield_x [expr {$gap_x + 2.0 + $k * $track_pitch}]
}
set array_right [expr {$gap_x + 2.0 + [llength $list] * $track_pitch + 2.0}]

# array tracks land on the top channel, shields from the top of the array
dict for {tx top_y} $track_top {
    if {[string match "* net" $tx] || $tx in $shield_x} continue
    set net [dict get $track_top "$tx net"]
    foot $net $last_channel $tx [expr {$top_y + 0.3}]
}
foreach tx $shield_x {
    foot vss $last_channel $tx $array_top
}

# channel buses, one track per net and channel
set right_edge [expr {max($right_edge, $array_right) + 2.0}]
set net_channels [dict create]
dict for {net list} $feet {
    foreach entry $list {
        set ch [lindex $entry 0]
        if {![dict exists $net_channels $net] || $ch ni [dict get $net_channels $net]} {
            dict lappend net_channels $net $ch
        }
    }
}
set risers {}
foreach net [lsort [dict keys $net_channels]] {
    if {[llength [dict get $net_channels $net]] > 1 || $net in $ports} {lappend risers $net}
}

# Buses alternate with tracks of the row's supply, which shield each bus from the next.
set bus_y [dict create]
set shields {}
for {set ch 0} {$ch <= $last_channel} {incr ch} {
    set supply [lindex $channel_supply $ch]
    set base [expr {[lindex $channel_base $ch] + 0.4}]
    set nets {}
    foreach net [lsort [dict keys $net_channels]] {
        if {$ch in [dict get $net_channels $net] && $net ne $supply} {lappend nets $net}
    }
    set index 0
    foreach net [shielded $nets $supply] {
        set level [expr {$base + $index * $bus_pitch}]
        if {$net eq $supply} {
            lappend shields $supply $level
        } elseif {$net ne "-"} {
            dict set bus_y "$ch $net" $level
        }
        incr index
    }
    dict set bus_y "$ch $supply" $base
    if {$supply ni [dict get $net_channels $supply]} {dict lappend net_channels $supply $ch}
}

# straps from each foot up to its bus
set bus_span [dict create]
dict for {net list} $feet {
    foreach entry $list {
        lassign $entry ch fx fy
        set by [dict get $bus_y "$ch $net"]
        set half_strap [expr {$strap_width / 2.0}]
        if {$fy < $by} {
            rect metal2 [expr {$fx - $half_strap}] [expr {$fy - $half_strap}] \
                [expr {$fx + $half_strap}] [expr {$by + $half_strap}]
            square via2 $fx $by 0.145
        } else {
            rect metal4 [expr {$fx - 0.25}] [expr {$by - 0.25}] [expr {$fx + 0.25}] $fy
            square via3 $fx $by 0.145
        }
        set key "$ch $net"
        if {[dict exists $bus_span $key]} {
            lassign [dict get $bus_span $key] low high
            dict set bus_span $key [list [expr {min($low, $fx)}] [expr {max($high, $fx)}]]
        } else {
            dict set bus_span $key [list $fx $fx]
        }
    }
}

# Risers on Metal4 at the right, each between two vss shield risers that are joined by a
# bar below the lowest channel. Every riser is labelled at its top end, and the ports are
# made there too.
set riser_x [dict create]
set shield_risers {}
set index 0
foreach net [shielded $risers |] {
    set rx [expr {$right_edge + $index * $riser_pitch}]
    if {$net eq "|"} {
        lappend shield_risers $rx
    } elseif {$net ne "-"} {
        dict set riser_x $net $rx
    }
    incr index
}
set bar_y [expr {[lindex $channel_base 0] - 0.6}]
set top_level 0.0
dict for {key level} $bus_y {set top_level [expr {max($top_level, $level)}]}

set half_bus [expr {$bus_width / 2.0}]
dict for {key span} $bus_span {
    lassign $key ch net
    lassign $span low high
    if {[dict exists $riser_x $net]} {set high [dict get $riser_x $net]}
    set by [dict get $bus_y $key]
    rect metal3 [expr {$low - 0.2}] [expr {$by - $half_bus}] [expr {$high + 0.2}] [expr {$by + $half_bus}]
}
set shield_levels [dict create]
foreach {supply level} $shields {
    set rx [dict get $riser_x $supply]
    rect metal3 0.5 [expr {$level - $half_bus}] [expr {$rx + 0.2}] [expr {$level + $half_bus}]
    dict lappend shield_levels $supply $level
}
dict lappend shield_levels vss $bar_y
rect metal3 [expr {[lindex $shield_risers 0] - 0.25}] [expr {$bar_y - $half_bus}] \
    [expr {[lindex $shield_risers end] + 0.25}] [expr {$bar_y + $half_bus}]

set half_riser [expr {$riser_width / 2.0}]
foreach rx $shield_risers {
    rect metal4 [expr {$rx - $half_riser}] [expr {$bar_y - $half_riser}] \
        [expr {$rx + $half_riser}] [expr {$top_level + 1.0}]
    square via3 $rx $bar_y 0.145
}
foreach net $risers {
    set rx [dict get $riser_x $net]
    set levels {}
    foreach ch [dict get $net_channels $net] {lappend levels [dict get $bus_y "$ch $net"]}
    if {[dict exists $shield_levels $net]} {lappend levels {*}[dict get $shield_levels $net]}
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect metal4 [expr {$rx - $half_riser}] [expr {$low - $half_riser}] \
        [expr {$rx + $half_riser}] [expr {$high + $half_riser}]
    foreach level $levels {square via3 $rx $level 0.145}
    box [um [expr {$rx - 0.2}]] [um [expr {$high - 0.2}]] [um [expr {$rx + 0.2}]] [um [expr {$high + 0.2}]]
    label $net c metal4
    if {$net in $ports} {port make [expr {[lsearch -exact $ports $net] + 1}]}
}

select top cell
puts "c4_core: [box values]"
writeall force
gds write c4_core

extract all
ext2spice lvs
ext2spice -o c4_core.spice
quit -noprompt
