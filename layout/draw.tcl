# Drawing procedures shared by the stage layouts (Magic, IHP SG13G2)

set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cuts {via1 via2 via3 via4 via5 via6}

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# device table written by layout/devices.py
proc read_devices {cell} {
    global devices placed ports pinned
    set devices [dict create]
    set placed [dict create]
    set pinned {}
    source build/layout/$cell.devices.tcl
    gds readonly true
    gds read build/layout/$cell.devices.gds
    load $cell -silent
    snap internal
}

# orientation as Magic names it: N, v (upside down), 90 (clockwise), 270
proc turn {orient x y} {
    switch -- $orient {
        N {return [list $x $y]}
        v {return [list $x [expr {-$y}]]}
        90 {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
    }
    error "orientation $orient"
}

proc turn_box {orient box} {
    lassign $box x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] ax ay
    lassign [turn $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# place an instance with the lower left corner of its outline at x y
proc place {inst x y {orient N}} {
    global devices placed
    set outline [turn_box $orient [dict get $devices $inst outline]]
    set ox [on_grid [expr {$x - [lindex $outline 0]}]]
    set oy [on_grid [expr {$y - [lindex $outline 1]}]]
    box values 0 0 0 0
    set transform [expr {$orient eq "N" ? "" : $orient}]
    getcell [dict get $devices $inst cell] {*}$transform child 0 0 parent ${ox}um ${oy}um
    dict set placed $inst origin [list $ox $oy]
    dict set placed $inst orient $orient
    return [outline $inst]
}

# place an instance so that one of its terminals starts at x y
proc place_by {inst terminal x y {orient N}} {
    global devices
    set outline [turn_box $orient [dict get $devices $inst outline]]
    set item [lindex [dict get $devices $inst terminals $terminal] 0]
    set end [turn_box $orient [lindex $item 1]]
    return [place $inst [expr {$x - [left $end] + [left $outline]}] [expr {$y - [bottom $end] + [bottom $outline]}] $orient]
}

proc outline {inst} {
    global devices placed
    lassign [dict get $placed $inst origin] ox oy
    set orient [dict get $placed $inst orient]
    return [shift_box [turn_box $orient [dict get $devices $inst outline]] $ox $oy]
}

# placed terminal rectangles, each {layer box}
proc terms {inst name} {
    global devices placed
    lassign [dict get $placed $inst origin] ox oy
    set orient [dict get $placed $inst orient]
    set result {}
    foreach item [dict get $devices $inst terminals $name] {
        lassign $item layer box
        lappend result [list $layer [shift_box [turn_box $orient $box] $ox $oy]]
    }
    return $result
}

proc term {inst name {index 0}} {
    return [lindex [lindex [terms $inst $name] $index] 1]
}

proc left {box} {return [lindex $box 0]}
proc bottom {box} {return [lindex $box 1]}
proc right {box} {return [lindex $box 2]}
proc top {box} {return [lindex $box 3]}
proc middle_x {box} {return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]}
proc middle_y {box} {return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]}

proc grow {box dx1 dy1 dx2 dy2} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $dx1}] [expr {$y1 - $dy1}] [expr {$x2 + $dx2}] [expr {$y2 + $dy2}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc fill {layer box} {
    rect $layer {*}$box
}

# metal on every level from one metal to another over a box, with the cuts between
proc stack {box from to} {
    global metals cuts
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        fill [lindex $metals $level] $box
    }
    # Magic's cut arrays come almost to the metal edge, under the 0.05 um end cap that the kit
    # asks for at corners, and 0.37 um inside topmetal1 on a 2 um pad where 0.42 um is needed.
    # So the cuts are drawn further inside wherever there is room.
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex $cuts $level]
        set inset [expr {$cut eq "via5" ? 0.33 : 0.05}]
        lassign $box x1 y1 x2 y2
        set inset_x [expr {$x2 - $x1 >= 0.4 ? $inset : 0.0}]
        set inset_y [expr {$y2 - $y1 >= 0.4 ? $inset : 0.0}]
        fill $cut [grow $box -$inset_x -$inset_y -$inset_x -$inset_y]
    }
}

# drawn segments of the inductive paths, for layout/inductance.py
set paths {}

# a run in the plane of one metal: length along the current, width across it
proc run {path what layer length width} {
    global paths
    lappend paths [format "%s %s %s %.3f %.3f" $path $what $layer $length $width]
}

# a climb through the cuts between two metals, over a pad of the given width
proc riser {path what from to width} {
    global paths
    lappend paths [format "%s %s %s:%s 0 %.3f" $path $what $from $to $width]
}

proc pin {name layer box} {
    lappend ::pinned $name
    fill $layer $box
    box values {*}[lmap value $box {on_grid $value}]
    label $name center $layer
    port make
}

# read the devices, draw, write the GDS; any error exits non-zero
proc build {cell script} {
    if {[catch {
        read_devices $cell
        uplevel #0 $script
        foreach port $::ports {
            if {$port ni $::pinned} {
                error "port $port has no pin"
            }
        }
        select top cell
        gds write build/gds/$cell.gds
        set handle [open build/layout/$cell.paths w]
        puts $handle "# path segment layer length_um width_um, written by the layout script"
        puts $handle [join $::paths "\n"]
        close $handle
    }]} {
        puts stderr $::errorInfo
        exit 1
    }
    # Magic's hierarchical CIF notes on the read-only kit cells are printed and left to DRC
    for {set index 1} {$index <= [feedback count]} {incr index} {
        puts stderr [feedback find $index]
    }
    exit 0
}
