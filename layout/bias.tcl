# Fielna bias cell. Devices sit in horizontal bands, each group adding its own devices to
# the bands it uses, and nets between bands meet on a field of Metal3 spines at the right.

source [file join [file dirname [info script]] draw.tcl]

# widths and spaces, um
set margin 0.6
set track_space 0.4
set spine_space 0.4
set track_width {vcc 1.0 gnd 1.0 sense 0.6}
set spine_width {vcc 10.0 gnd 2.0 sense 1.0 vstage 10.0}

# The stages' summed current, about 20 mA, runs from vcc through the sense units to vstage.
# Their terminals are strapped over the full width of each end, on wide tracks, and their
# spines are doubled in Metal4.
set heavy {vcc vstage}

# ndrv keeps clear of other wires. Its 9 fF to rbase, on tracks side by side, took 11 degrees
# of the buffer loop's phase margin at fast_cold.
set quiet {ndrv}
set quiet_space 1.6

# The iref spine keeps clear of its neighbours too. IREF alone slews the line at wake-up, and
# 150 fF to the trim3 and g1 spines beside it added about 80 ns to the wake at slow_cold.
# So does the servo spine, whose neighbours swing by a volt or more during the hold (the kick
# line and the monitor's emitter) and left the preset 10 mV short of ymid when the hold ended.
set quiet_spines {iref servo}

# Farthest that a MOS active area may reach from its band's tie strip, um: the kit's latch-up
# rules (LU.a, LU.b) allow 20 um from any part of it, and 1 um is kept in hand.
set tie_reach 19.0

proc net_width {table net default} {
    if {[dict exists $table $net]} { return [dict get $table $net] }
    return $default
}

# track width in one band, which may widen a net for itself
proc band_width {name net} {
    global band track_width
    if {[dict exists $band($name,widths) $net]} { return [dict get $band($name,widths) $net] }
    return [net_width $track_width $net 0.3]
}

# room to leave each side of a track, or of a spine
proc clearance {net {spine 0}} {
    if {$net in $::quiet || ($spine && $net in $::quiet_spines)} { return $::quiet_space }
    return 0.0
}

# Tie strip with its via1 row to the bulk track over it, from x 'from' to 0.45 um short of x
# 'last', between heights y1 and y2, broken 0.45 um each side of every stub x in cuts.
# Returns the x ends of the pieces drawn.
proc tie_strip {type from last y1 y2 cuts} {
    set pieces {}
    foreach cut [concat [lsort -real $cuts] $last] {
        set to [expr {$cut - 0.45}]
        if {$to - $from >= 0.6} {
            tie $type $from $y1 $to $y2
            rect via1 [expr {$from + 0.1}] [expr {$y1 + 0.1}] [expr {$to - 0.1}] [expr {$y2 - 0.1}]
            lappend pieces $from $to
        }
        set from [expr {$cut + 0.45}]
    }
    return $pieces
}

# Spans {x1 x2} that touch or overlap joined into one, left to right
proc merge_spans {spans} {
    set merged {}
    foreach item [lsort -real -index 0 $spans] {
        lassign $item x1 x2
        if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
        } else {
            lappend merged $item
        }
    }
    return $merged
}

proc square {x y size} {
    set h [expr {$size / 2.0}]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# substrate or well tie: diffusion, contacts 0.07 inside it, and Metal1 over them
proc tie {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# bands, bottom to top
set bands {}
proc band {name kind {widths {}}} {
    global bands band
    lappend bands $name
    set band($name,kind) $kind
    set band($name,entries) {}
    set band($name,widths) $widths
    set band($name,align) left
    set band($name,x0) 0
}

# A band set to the right ends at the widest band, so its tracks to the spines stay short.
proc align_right {args} {
    global band
    foreach name $args { set band($name,align) right }
}

# width that draw_band will give a band
proc band_span {name} {
    global band
    set mos [expr {$band($name,kind) in {pmos nmos}}]
    set x 0
    foreach entry $band($name,entries) {
        if {$entry eq "tap"} {
            if {!$mos} { set x [expr {$x + 1.4}] }
            continue
        }
        set outline [dict get [entry_device $entry] outline]
        set x [expr {$x + [right $outline] - [left $outline] + ($mos ? 0 : 0.8)}]
    }
    return $x
}

# a group's entries, behind a tap of their own
proc add {name args} {
    global band
    lappend band($name,entries) tap {*}$args
}

proc bulk_net {kind} {
    return [expr {$kind eq "pmos" ? "vcc" : "gnd"}]
}

# Device table entry of a band entry. A dummy copies a device with every node on one net, and
# a turned resistor lies along the band, its first terminal at the left.
proc entry_device {entry} {
    global devices
    switch -- [lindex $entry 0] {
        dummy {
            lassign $entry - ref net
            set copy [dict get $devices $ref]
            dict set copy nets [dict map {terminal node} [dict get $copy nets] {set net}]
            return $copy
        }
        turn {
            set dev [dict get $devices [lindex $entry 1]]
            dict set dev outline [turn_box 90 [dict get $dev outline]]
            dict set dev orient 90
            return $dev
        }
    }
    return [dict get $devices $entry]
}

# netlist instance of a band entry, if it is one
proc entry_name {entry} {
    switch -- [lindex $entry 0] {
        dummy { return "" }
        turn { return [lindex $entry 1] }
    }
    return $entry
}

proc is_mos {model} {
    return [string match sg13_*mos $model]
}

# nets met at the bottom and the top edge of a device
proc edge_nets {model nets} {
    set bottom [dict get {sg13_hv_nmos {s d} sg13_hv_pmos {s d} rppd 1 rsil 1 npn13G2 {b e} cap_cmim bottom} $model]
    set top [dict get {sg13_hv_nmos g sg13_hv_pmos g rppd 2 rsil 2 npn13G2 c cap_cmim top} $model]
    return [list [lmap t $bottom {dict get $nets $t}] [lmap t $top {dict get $nets $t}]]
}

# Place one device with the lower left corner of its outline at x y. Returns its terminals
# as {net x y side layer width}, where side is the channel that the terminal reaches.
proc draw_device {dev x y} {
    set orient [expr {[dict exists $dev orient] ? [dict get $dev orient] : "N"}]
    set outline [dict get $dev outline]
    set ox [on_grid [expr {$x - [left $outline]}]]
    set oy [on_grid [expr {$y - [bottom $outline]}]]
    box values 0 0 0 0
    getcell [dict get $dev cell] {*}[expr {$orient eq "N" ? "" : $orient}] child 0 0 parent ${ox}um ${oy}um
    set nets [dict get $dev nets]
    foreach {name items} [dict get $dev terminals] {
        set term($name) [lmap item $items {shift_box [turn_box $orient [lindex $item 1]] $ox $oy}]
    }

    switch -- [dict get $dev model] {
        sg13_hv_nmos - sg13_hv_pmos {
            # gate strap above the fingers
            set gx1 [left [lindex $term(g) 0]]
            set gx2 [right [lindex $term(g) end]]
            set top [top [lindex $term(activ) 0]]
            rect poly $gx1 [expr {$top + 0.18}] $gx2 [expr {$top + 0.55}]
            rect pc [expr {$gx1 + 0.07}] [expr {$top + 0.32}] [expr {$gx2 - 0.07}] [expr {$top + 0.48}]
            rect metal1 [expr {$gx1 + 0.02}] [expr {$top + 0.27}] [expr {$gx2 - 0.02}] [expr {$top + 0.53}]
            set pins [list [list [dict get $nets g] [expr {($gx1 + $gx2) / 2.0}] [expr {$top + 0.53}] top metal1 0.3]]
            foreach t {s d} {
                foreach strip $term($t) {
                    lappend pins [list [dict get $nets $t] [middle_x $strip] [bottom $strip] bottom metal1 0.16]
                }
            }
            return $pins
        }
        rppd - rsil {
            set low [lindex $term(1) 0]
            set high [lindex $term(2) 0]
            set pins {}
            foreach {t end side y} [list 1 $low bottom [bottom $low] 2 $high top [top $high]] {
                set net [dict get $nets $t]
                set w [expr {$net in $::heavy ? [right $end] - [left $end] : 0.3}]
                lappend pins [list $net [middle_x $end] $y $side metal1 $w]
            }
            return $pins
        }
        npn13G2 {
            set collector [lindex $term(c) 0]
            set base [lindex $term(b) 0]
            set emitter [lindex $term(e) 0]
            set ex [expr {[middle_x $emitter] + 0.5}]
            stack [square $ex [middle_y $emitter] 0.4] metal2 metal3
            return [list [list [dict get $nets c] [middle_x $collector] [top $collector] top metal1 0.3] \
                         [list [dict get $nets b] [expr {[middle_x $base] - 0.6}] [bottom $base] bottom metal1 0.3] \
                         [list [dict get $nets e] $ex [middle_y $emitter] bottom metal3 0.4]]
        }
        cap_cmim {
            set plate [lindex $term(top) 0]
            set bottom_plate [lindex $term(bottom) 0]
            set cx [middle_x $bottom_plate]

            # top plate: TopMetal1 out past the bottom plate, down to Metal3 beside it
            set vy [expr {[top $bottom_plate] + 2.2}]
            rect metal6 [expr {$cx - 0.82}] [expr {[top $plate] - 1.0}] [expr {$cx + 0.82}] [expr {$vy + 0.82}]
            stack [square $cx $vy 1.64] metal3 metal6

            # bottom plate from the Metal5 margin below the MIM
            set by [expr {[bottom $bottom_plate] + 0.3}]
            stack [square $cx $by 0.4] metal3 metal5
            return [list [list [dict get $nets top] $cx $vy top metal3 0.4] \
                         [list [dict get $nets bottom] $cx $by bottom metal3 0.4]]
        }
    }
    error "no layout for model [dict get $dev model]"
}

set tracks {}

# Draw one band from height y0 and return its top. MOS devices hang from one line at the top
# of their active areas, with a well or substrate tie strip above their gate straps.
proc draw_band {name y0} {
    global band tracks margin track_space track_width
    set kind $band($name,kind)
    set bulk [bulk_net $kind]
    set mos [expr {$kind in {pmos nmos}}]

    # outlines, the height of each up to the line, and the nets of each channel
    set bottom_nets [list $bulk]
    set top_nets {}
    set rise 0
    foreach entry $band($name,entries) {
        if {$entry eq "tap"} continue
        set dev [entry_device $entry]
        set model [dict get $dev model]
        if {[is_mos $model] && [dict get $dev nets b] ne $bulk} {
            error "$entry: bulk [dict get $dev nets b] in a band tied to $bulk"
        }
        lassign [edge_nets $model [dict get $dev nets]] below above
        lappend bottom_nets {*}$below
        lappend top_nets {*}$above
        set outline [dict get $dev outline]
        set up($entry) 0
        set deep($entry) 0
        if {$mos} {
            set activ [lindex [dict get $dev terminals activ] 0 1]
            set up($entry) [expr {[top $activ] - [bottom $outline]}]
            set deep($entry) [expr {[top $activ] - [bottom $activ] + 0.75 > $::tie_reach}]
        }
        set rise [expr {max($rise, $up($entry))}]
    }
    set bottom_nets [lsort -unique $bottom_nets]
    set top_nets [lsort -unique $top_nets]
    if {$mos} { set top_nets [lsearch -all -inline -not -exact $top_nets $bulk] }

    # bottom channel
    set y [expr {$y0 + $margin}]
    foreach net $bottom_nets {
        set w [band_width $name $net]
        set y [expr {$y + [clearance $net]}]
        set track_y($net,bottom) [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + $track_space + [clearance $net]}]
    }
    set base [expr {$y + $margin - $track_space}]
    set line [expr {$base + $rise}]

    # devices from left to right
    set x0 $band($name,x0)
    set x $x0
    set pins {}
    set deep_spans {}
    set ceiling $line
    foreach entry $band($name,entries) {
        if {$entry eq "tap"} {
            if {$mos} continue
            tie ptap [expr {$x + 0.2}] [expr {$base + 0.6}] [expr {$x + 1.2}] [expr {$base + 1.6}]
            lappend pins [list $bulk [expr {$x + 0.7}] [expr {$base + 0.6}] bottom metal1 0.3]
            set x [expr {$x + 1.4}]
            continue
        }
        set dev [entry_device $entry]
        set outline [dict get $dev outline]
        set bottom [expr {$line - $up($entry)}]
        if {!$mos} { set x [expr {$x + 0.4}] }
        if {$deep($entry)} { lappend deep_spans [list $x [expr {$x + [right $outline] - [left $outline]}]] }
        lappend pins {*}[draw_device $dev $x $bottom]
        set ceiling [expr {max($ceiling, $bottom + [top $outline] - [bottom $outline])}]
        set x [expr {$x + [right $outline] - [left $outline] + ($mos ? 0 : 0.4)}]
    }

    # tie strip under the bulk track, broken where the gate stubs pass
    if {$mos} {
        set type [dict get {pmos hvntap nmos hvptap} $kind]
        set stubs {}
        foreach pin $pins {
            if {[lindex $pin 3] eq "top"} { lappend stubs [lindex $pin 1] }
        }
        tie_strip $type [expr {$x0 + 0.3}] [expr {$x + 0.15}] [expr {$line + 0.75}] [expr {$line + 1.35}] $stubs
        set w [band_width $name $bulk]
        lappend tracks [list $bulk [expr {$line + 1.05}] $w 0 $x]
        set ceiling [expr {max($ceiling, $line + 1.05 + $w / 2.0)}]
        if {$kind eq "pmos"} {
            rect nwell [expr {$x0 - 0.7}] $base [expr {$x + 0.7}] [expr {$line + 1.35 + 0.7}]
        }

        # A device whose active area reaches farther below the strip than the kit's latch-up
        # rules allow gets a second strip under it, along the bulk track of the bottom channel
        # and broken where a stub to a lower track passes.
        if {[llength $deep_spans]} {
            if {$kind ne "nmos"} { error "$name: a PMOS device reaches too far below its well tie" }
            set sy $track_y($bulk,bottom)
            set cuts {}
            foreach pin $pins {
                lassign $pin net px - side
                if {$side eq "bottom" && $net ne $bulk && $track_y($net,bottom) < $sy} { lappend cuts $px }
            }
            foreach deep_span [merge_spans $deep_spans] {
                lassign $deep_span x1 x2
                set inside [lmap cut $cuts {expr {$cut > $x1 && $cut < $x2 ? $cut : [continue]}}]
                lappend span($bulk,bottom) {*}[tie_strip $type [expr {$x1 + 0.3}] [expr {$x2 + 0.15}] \
                    [expr {$sy - 0.3}] [expr {$sy + 0.3}] $inside]
            }
        }
    }

    # top channel, clear of the outlines and of every top terminal
    foreach pin $pins {
        if {[lindex $pin 3] eq "top"} { set ceiling [expr {max($ceiling, [lindex $pin 2])}] }
    }
    set y [expr {$ceiling + $margin}]
    if {$mos} { set track_y($bulk,top) [expr {$line + 1.05}] }
    foreach net $top_nets {
        set w [band_width $name $net]
        set y [expr {$y + [clearance $net]}]
        set track_y($net,top) [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + $track_space + [clearance $net]}]
    }
    set top [expr {$y + $margin - $track_space}]
    set band($name,width) [expr {$x - $x0}]

    # stubs from each terminal to its track
    foreach pin $pins {
        lassign $pin net px py side layer w
        set ty $track_y($net,$side)
        rect $layer [expr {$px - $w / 2.0}] [expr {min($py, $ty)}] [expr {$px + $w / 2.0}] [expr {max($py, $ty)}]
        set cut [square $px $ty 0.4]
        if {$w > 0.4} {
            set half [expr {max([band_width $name $net], 0.4) / 2.0}]
            set cut [list [expr {$px - $w / 2.0}] [expr {$ty - $half}] [expr {$px + $w / 2.0}] [expr {$ty + $half}]]
        }
        if {$layer eq "metal1"} {
            stack $cut metal1 metal2
        } else {
            stack $cut metal2 metal3
        }
        if {!($mos && $side eq "top" && $net eq $bulk)} { lappend span($net,$side) $px }
    }
    foreach key [array names span] {
        lassign [split $key ,] net side
        set xs [lsort -real $span($key)]
        lappend tracks [list $net $track_y($key) [band_width $name $net] \
            [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
    }
    return $top
}

# Metal3 spine for every port and every net on more than one track; ports labelled at the top.
# Spines whose spans are apart share a column, the longest spans placed first.
proc draw_spines {x0 top} {
    global tracks ports spine_width spine_space
    foreach track $tracks {
        lassign $track net y w
        incr count($net)
        lappend reach($net) [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
    }
    set nets {}
    foreach net [lsort [array names count]] {
        if {$count($net) > 1 || $net in $ports} { lappend nets $net }
    }
    foreach net $ports {
        if {![info exists reach($net)]} { error "port $net reaches no device" }
    }
    set by_length {}
    foreach net $nets {
        set ys [lsort -real $reach($net)]
        set span($net) [list [lindex $ys 0] [expr {$net in $ports ? $top : [lindex $ys end]}]]
        lappend by_length [list [expr {[lindex $span($net) 1] - [lindex $span($net) 0]}] $net]
    }

    set columns {}
    foreach item [lsort -real -decreasing -index 0 [lsort -index 1 $by_length]] {
        set net [lindex $item 1]
        lassign $span($net) y1 y2
        set found -1
        for {set c 0} {$c < [llength $columns]} {incr c} {
            set free 1
            foreach other [lindex $columns $c] {
                lassign $span($other) o1 o2
                if {$y1 < $o2 + 2.0 && $o1 < $y2 + 2.0} { set free 0; break }
            }
            if {$free} { set found $c; break }
        }
        if {$found < 0} {
            lappend columns [list $net]
        } else {
            lset columns $found [concat [lindex $columns $found] [list $net]]
        }
    }

    # short inner spans nearest the bands, to keep the loop nodes short
    set x $x0
    foreach column [lreverse $columns] {
        set w 0
        set gap 0
        foreach net $column {
            set w [expr {max($w, [net_width $spine_width $net 0.4])}]
            set gap [expr {max($gap, [clearance $net 1])}]
        }
        set x [expr {$x + $gap}]
        foreach net $column { set spine($net) [list $x [expr {$x + [net_width $spine_width $net 0.4]}]] }
        set x [expr {$x + $w + $spine_space + $gap}]
    }

    foreach track $tracks {
        lassign $track net y w x1 x2
        set y1 [expr {$y - $w / 2.0}]
        set y2 [expr {$y + $w / 2.0}]
        if {![info exists spine($net)]} {
            rect metal2 $x1 $y1 $x2 $y2
            continue
        }
        lassign $spine($net) s1 s2
        rect metal2 $x1 $y1 $s2 $y2
        rect via2 [expr {$s1 + 0.05}] [expr {$y1 + 0.05}] [expr {$s2 - 0.05}] [expr {$y2 - 0.05}]
    }

    foreach net $nets {
        lassign $spine($net) s1 s2
        lassign $span($net) y1 y2
        if {$net in $::heavy} {
            stack [list $s1 $y1 $s2 $y2] metal3 metal4
        } else {
            rect metal3 $s1 $y1 $s2 $y2
        }
        if {$net in $ports} {
            pin $net metal3 [list $s1 [expr {$top - 1.0}] $s2 $top]
        }
    }
    return $x
}

# groups -------------------------------------------------------------------

# devices of the netlist by name pattern, in netlist order
proc matching {pattern {model *}} {
    global devices
    set names {}
    foreach name [dict keys $devices] {
        if {$name ne "tap" && [string match $pattern $name] && [string match $model [dict get $devices $name model]]} {
            lappend names $name
        }
    }
    return $names
}

# control inverters and trim gate switches, beside the line driver and its NMOS mirror
proc group_logic {} {
    add mirror_n xipdn xit0n xit1n xit2n xit3n
    add line_p xipdp xit0p xit1p xit2p xit3p
    add mirror_n {*}[matching xg?n]
    set switches {}
    foreach n [matching xg?p] { lappend switches $n [string replace $n end end u] }
    add line_p {*}$switches
}

# power-down clamps beside the nodes that they clamp, those of the buffer loop with it
proc group_clamps {} {
    set loop {xpdsen xpdnd xpdvb xpdcc xpdmb}
    add mirror_n {*}[lmap name [matching xpd* *nmos] {expr {$name in $loop ? [continue] : $name}}]
    add mirror_p {*}[lmap name [matching xpd* *pmos] {expr {$name in $loop ? [continue] : $name}}]
}

# Free pair farthest from the units that a bit already holds, less half its own distance from
# the centre so that a bit does not end up all round the edge. A bit's first pair sits at the
# middle distance. The set held is point-symmetric, so one end of a pair is enough to test.
proc spread {pairs takenvar placed} {
    upvar $takenvar taken
    set radii [lmap pair $pairs {lindex $pair 0}]
    set middle [lindex $radii [expr {[llength $radii] / 2}]]
    set best -1
    set score -1e9
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        if {$taken($i)} continue
        lassign [lindex $pairs $i] radius a b
        if {![llength $placed]} {
            set value [expr {-abs($radius - $middle)}]
        } else {
            set value 1e9
            foreach at $placed {
                set d [expr {hypot(1.5 * ([lindex $a 0] - [lindex $at 0]), [lindex $a 1] - [lindex $at 1])}]
                set value [expr {min($value, $d)}]
            }
            set value [expr {$value - 0.5 * $radius}]
        }
        if {$value > $score} { set score $value; set best $i }
    }
    return $best
}

# DAC: point-symmetric pairs about the array centre, dummies all round
proc group_dac {} {
    set classes {}
    foreach name [concat [matching xmu*] [matching xmb?_*]] {
        set class [expr {[regexp {^xmb(\d+)_} $name -> bit] ? "bit$bit" : "fixed"}]
        dict lappend classes $class $name
    }
    set count 0
    foreach units [dict values $classes] { incr count [llength $units] }

    # smallest odd by odd array, about twice as wide as high
    for {set rows 1} {$rows * (2 * $rows + 1) < $count + 1} {incr rows 2} {}
    set cols [expr {2 * $rows - 1}]
    while {$rows * $cols < $count + 1} { incr cols 2 }
    set mid_r [expr {$rows / 2}]
    set mid_c [expr {$cols / 2}]

    # pairs about the centre, nearest first
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mate [list [expr {2 * $mid_r - $r}] [expr {2 * $mid_c - $c}]]
            if {[list $r $c] eq [list $mid_r $mid_c] || [lindex [lsort [list [list $r $c] $mate]] 0] ne [list $r $c]} continue
            set d [expr {hypot(1.5 * ($r - $mid_r), $c - $mid_c)}]
            lappend pairs [list $d [list $r $c] $mate]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set free [llength $pairs]
    for {set i 0} {$i < $free} {incr i} { set taken($i) 0 }

    # the first odd class (bit 0) takes the centre, and each bit spreads its pairs
    set spare {}
    foreach class [lsort -dictionary [dict keys $classes]] {
        set units [dict get $classes $class]
        if {[llength $units] % 2} {
            if {![info exists slot($mid_r,$mid_c)]} {
                set slot($mid_r,$mid_c) [lindex $units 0]
            } else {
                lappend spare [lindex $units 0]
            }
            set units [lrange $units 1 end]
        }
        set n [expr {[llength $units] / 2}]
        if {$class eq "fixed"} continue
        set placed {}
        for {set i 0} {$i < $n} {incr i} {
            set pick [spread $pairs taken $placed]
            set taken($pick) 1
            lassign [lindex $pairs $pick] - a b
            lappend placed $a $b
            set slot([join $a ,]) [lindex $units [expr {2 * $i}]]
            set slot([join $b ,]) [lindex $units [expr {2 * $i + 1}]]
        }
    }
    set units [dict get $classes fixed]
    if {[llength $units] % 2} { set units [lrange $units 1 end] }
    lappend units {*}$spare
    set i 0
    for {set k 0} {$k < $free} {incr k} {
        if {$taken($k)} continue
        lassign [lindex $pairs $k] - a b
        foreach at [list $a $b] {
            set slot([join $at ,]) [expr {$i < [llength $units] ? [lindex $units $i] : "dummy"}]
            incr i
        }
    }
    if {$i < [llength $units]} { error "DAC array too small for [llength $units] fixed units" }

    # print the array, bit number or F for fixed, D for a dummy
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set map {}
        for {set c 0} {$c < $cols} {incr c} {
            set name $slot($r,$c)
            lappend map [expr {[regexp {^xmb(\d+)_} $name -> bit] ? $bit : ($name eq "dummy" ? "D" : "F")}]
        }
        puts "dac: [join $map { }]"
    }

    set unit [lindex [dict get $classes fixed] 0]
    set dummy [list dummy $unit vcc]
    band dac_edge_low pmos
    add dac_edge_low {*}[lrepeat [expr {$cols + 2}] $dummy]
    for {set r 0} {$r < $rows} {incr r} {
        set entries [list $dummy]
        for {set c 0} {$c < $cols} {incr c} {
            set name $slot($r,$c)
            lappend entries [expr {$name eq "dummy" ? $dummy : $name}]
        }
        lappend entries $dummy
        band dac_$r pmos
        add dac_$r {*}$entries
    }
    band dac_edge_high pmos
    add dac_edge_high {*}[lrepeat [expr {$cols + 2}] $dummy]
}

# reference diode and copies, the kick copy and its switch, the line driver
proc group_reference {} {
    lassign [matching xmref*] a b
    add mirror_p [list dummy $a vcc] $a xmcopy1 xmcopy2 $b [list dummy $a vcc]
    add mirror_p xmcopy3 xmcopyk xmcopys
    add line_p xmline
    set big [matching xmnbig*]
    set half [expr {[llength $big] / 2}]
    add mirror_n [list dummy xmncopy gnd] {*}[lrange $big 0 [expr {$half - 1}]] xmncopy \
        {*}[lrange $big $half end] [list dummy xmncopy gnd]
    add mirror_n xmncopy2
}

# base-current buffer
proc group_buffer {} {
    add loop_p xmsen xmpu xpdsen
    add loop_n xmnd xmnout xpdnd xpdvb
}

# loop compensation: switches beside the buffer, the capacitor beside R_B, the long
# resistor along a band of its own next to them
proc group_compensation {} {
    add loop_p xcsp
    add loop_n xcsn xpdcc
    add loop_r xcc
    add loop_z [list turn xrz]
}

# VCAS: header with the PMOS, the stack beside the replica
proc group_vcas {} {
    add mirror_p xmhdr
    add passives xrcas xroff
    add hbt xqv1 xqv2 [list dummy xqref gnd]
    # The ceiling goes ahead of the mirror bands' devices, which keep their places. At the
    # left ends of the buffer bands it cost the buffer loop 11 degrees at fast_cold.
    add_first mirror_p xmcr xmcq
    add_first mirror_n xmcrs xmcqs xmcs
}

# replica cascode: R_B units between dummies, HBTs side by side between dummies
proc group_replica {} {
    add loop_p xmrf
    add mirror_p xmrd
    add mirror_n xmrk xmrks
    set rb [matching xrb*]
    add loop_r [list dummy [lindex $rb 0] gnd] {*}$rb [list dummy [lindex $rb 0] gnd] xre
    add hbt [list dummy xqref gnd] xqref xqcas [list dummy xqref gnd]
}

# Sense and reference rsil in one array of 5 by 7 with a ring of dummies. Each column holds one
# sense unit, on rows that put the sense centroid on the array centre, and the reference chain
# runs through the other slots row by row, turning at each end.
proc group_servo {} {
    set sense [matching xrs*]
    set chain [matching xrr*]
    set rows 5
    set cols 7
    set sense_rows {1 3 0 2 4 1 3}
    if {[llength $sense] != $cols || [llength $chain] != $rows * $cols - $cols} {
        error "servo array is 5 by 7 for 7 sense and 28 reference units"
    }
    set dummy [list dummy [lindex $sense 0] gnd]
    set wide {vcc 6.0 vstage 6.0}
    set next 0
    set map {}
    band sense_edge_low res
    add sense_edge_low {*}[lrepeat [expr {$cols + 2}] $dummy]
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $sense_rows $c] == $r} {
                lappend row [lindex $sense $c]
            } else {
                lappend row "chain"
            }
        }
        set order [expr {$r % 2 ? [lreverse [lsearch -all $row chain]] : [lsearch -all $row chain]}]
        foreach c $order {
            lset row $c [lindex $chain $next]
            incr next
        }
        band sense_$r res $wide
        add sense_$r $dummy {*}$row $dummy
        lappend map "servo: [join [lmap name $row {expr {[string match xrs* $name] ? "S" : "R"}}] { }]"
    }
    puts [join [lreverse $map] "\n"]
    band sense_edge_high res
    add sense_edge_high {*}[lrepeat [expr {$cols + 2}] $dummy]
    add passives xcvs

    # DAC copy, the reference unit in the middle of the four diodes
    lassign [matching xmdd*] a b c d
    add servo_n [list dummy $a gnd] $a $b xmdc $c $d [list dummy $a gnd]
    add servo_n xmdr
}

# Error amplifier. Each side of the input pair is drawn as sixteen PCells, in four rows of
# A B B A A B B A and B A A B B A A B so that both sides share one centroid.
proc group_error_amp {} {
    set a [matching xmea1_*]
    set b [matching xmea2_*]
    if {[llength $a] != 16 || [llength $b] != 16} { error "input pair needs sixteen pieces a side" }
    set dummy [list dummy [lindex $a 0] gnd]
    set even {A B B A A B B A}
    set odd {B A A B B A A B}
    foreach r {0 1 2 3} pattern [list $even $odd $odd $even] {
        set row {}
        foreach side $pattern {
            if {$side eq "A"} {
                set a [lassign $a name]
            } else {
                set b [lassign $b name]
            }
            lappend row $name
        }
        add pair_$r $dummy {*}$row $dummy
    }
    add servo_n xmet xmem1 xmem2 xmecs xmsb xmst
    add servo_p xmec1 xmec2 xmecb
    add loop_n xmsa
    # the DAC's pull on the replica base, in the NMOS mirror band where there is room
    add_first mirror_n xmsd
    add loop_p xmsrc
    add long_0 [list turn xrt1] [list turn xrt2]
    add long_2 [list turn xrtb]
    add passives xcd
}

# servo hold, power-on and kick RCs with their gates, the servo reference, the hold
# switches and the cascode-gate diode
proc group_hold {} {
    set logic {}
    foreach pattern {xik* xih* xis* xmym* xh* xa? xr? xvpc*} {
        lappend logic {*}[matching $pattern]
    }
    add servo_p {*}[lmap name $logic {expr {[dict get $::devices $name model] eq "sg13_hv_pmos" ? $name : [continue]}}]
    add servo_n {*}[lmap name $logic {expr {[dict get $::devices $name model] eq "sg13_hv_nmos" ? $name : [continue]}}]
    add long_3 [list turn xrpor]
    add long_4 [list turn xrhold]
    add long_2 [list turn xrkick]
    add passives xchold xcpor xckick
}

# a group's entries ahead of those already in a band, behind a tap of their own
proc add_first {name args} {
    global band
    set band($name,entries) [list tap {*}$args {*}$band($name,entries)]
}

# Speed monitor: the copy DAC beside the DAC rows, its HBTs at the far end of the replica band.
# The base-current reader, its first copy and its clamp and kick sit at the right ends of the
# buffer bands just under the HBTs. Their node runs at 0.04 to 0.5 uA, and a spine down to the
# servo bands gave it 150 fF, most of it to pdb and rcopy, which held G off its setting for
# several hundred ns after wake-up. The sink mirror, the refresh delay and the refresh switch
# of the sinks' gate sit at the left end of the buffer NMOS band, ahead of the loop devices so
# that the loop's tracks stay as short as they were, and near the reader so that kb is short.
# No line that swings at the end of the servo hold may run there: a switch on holdb in this
# band pulled the stage current 40 % low on the extraction.
proc group_monitor {} {
    add dac_2 xmoc_fix
    add dac_1 xmoc_b3 xmoc_b2
    add dac_3 xmoc_b1 xmoc_b0
    add servo_p xmop_a xmop_a1 xmpk1 xmop_a2 xmpk2 xmop_a3 xmpk3 xmps xmpgp
    add servo_n xmon_d xmon_e xmon_a xrfa xpora xmpgn
    add loop_p xpdmb xmop_b xmop_k
    add loop_n xmbk xmbks
    add_first loop_p xmrfc
    add_first loop_n xmon_k {*}[matching xmon_k?] xrfk xmrfr xmrfd
    add hbt xqmon xqmcas [list dummy xqref gnd]
}

build bias {
    # Band order, bottom to top. The buffer loop, with the HBTs, sits in short bands at the
    # right end just under the sense array, so that its nodes reach the spines in a few um.
    # The sense array is at the top beside the vcc and vstage pins.
    group_dac
    band line_p pmos
    band mirror_p pmos
    band mirror_n nmos
    band servo_n nmos
    band servo_p pmos
    foreach r {0 1 2 3} { band pair_$r nmos }
    foreach r {0 1 2 3 4} { band long_$r res }
    band passives res
    band loop_p pmos
    band loop_n nmos
    band hbt npn
    band loop_r res
    band loop_z res
    align_right mirror_p mirror_n servo_n servo_p loop_p loop_n hbt loop_r loop_z
    group_servo
    group_error_amp
    group_logic
    group_reference
    group_buffer
    group_compensation
    group_vcas
    group_clamps
    group_replica
    group_hold
    group_monitor

    set unplaced [matching *]
    foreach name $bands {
        foreach entry $band($name,entries) {
            set unplaced [lsearch -all -inline -not -exact $unplaced [entry_name $entry]]
        }
    }
    if {[llength $unplaced]} { error "not placed: $unplaced" }

    set widest 0
    foreach name $bands { set widest [expr {max($widest, [band_span $name])}] }
    foreach name $bands {
        if {$band($name,align) eq "right"} {
            set band($name,x0) [expr {$widest - [band_span $name]}]
        }
    }

    set y 0
    foreach name $bands {
        if {[llength $band($name,entries)]} {
            set y0 $y
            set y [draw_band $name $y]
            puts [format "band %-16s %7.2f to %7.2f, %6.1f wide" $name $y0 $y $band($name,width)]
        }
    }
    set right 0
    foreach track $tracks { set right [expr {max($right, [lindex $track 4])}] }
    draw_spines [expr {$right + 2.0}] $y
}
