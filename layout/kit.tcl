# Magic procedures shared by the drawn cells: netlist parsing, PCells, wires and vias

snap internal
gds readonly true

set kit(root) [file normalize [file dirname [info script]]/..]
set kit(pcells) build/layout/pcells
file mkdir $kit(pcells)

# SPICE value in microns, or plain number when no scale suffix
proc um {value} {
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $value -> number suffix]} {
        error "not a number: $value"
    }
    switch -- [string tolower $suffix] {
        "" { return [expr {double($number)}] }
        u  { return [expr {double($number)}] }
        n  { return [expr {$number / 1000.0}] }
        p  { return [expr {$number / 1.0e6}] }
        m  { return [expr {$number * 1000.0}] }
        default { error "unknown scale in $value" }
    }
}

# Read one .subckt: sets ports(CELL) and device(NAME) = {model nodes params}
proc read_subckt {path cell} {
    global ports device order
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    set inside 0
    set order {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set ports($cell) [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        if {[string index [lindex $words 0] 0] ne "x"} {
            error "$path: no layout for this line: $line"
        }
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word =] key value
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set device([lindex $words 0]) [list $model [lrange $nodes 0 end-1] $params]
        lappend order [lindex $words 0]
    }
    if {!$inside} { error "$path has no subcircuit $cell" }
}

# PCell of a device, written and read once per variant; returns its cell name
proc pcell {model params} {
    global kit env
    set pcell [dict get {
        sg13_hv_pmos pmosHV sg13_hv_nmos nmosHV sg13_lv_pmos pmos sg13_lv_nmos nmos
        rppd rppd rsil rsil rhigh rhigh cap_cmim cmim npn13g2 npn13G2
    } $model]
    if {$pcell eq "npn13G2"} {
        if {[dict exists $params nx] && [dict get $params nx] != 1} {
            error "npn13G2 with Nx other than 1 has no kit cell"
        }
        set name npn13G2_kit
        set args [list --library npn13G2]
    } else {
        set keys [dict get {
            pmosHV {w l ng} nmosHV {w l ng} pmos {w l ng} nmos {w l ng}
            rppd {w l} rsil {w l} rhigh {w l} cmim {w l}
        } $pcell]
        set name $pcell
        set args [list $pcell]
        foreach key $keys {
            set value [dict get $params $key]
            lappend args $key=$value
            append name _[string map {. p} $value]
        }
    }
    if {![info exists kit(bbox,$name)]} {
        set gds $kit(pcells)/$name.gds
        set kit(bbox,$name) [exec $env(PYTHON_EXE) $kit(root)/layout/pcells.py $gds $name {*}$args]
        gds read $gds
    }
    return $name
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# square pad of a contact type, with each metal it joins grown to a square of side size
proc contact {type x y {size 0.4}} {
    set metals [dict get {
        pc {metal1} m2c {metal1 metal2} m3c {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5}
    } $type]
    set h [expr {$size / 2.0}]
    foreach metal $metals {
        rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# substrate or well tie: diffusion, contacts 0.07 inside it, and Metal1 over them
proc tie {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# via stack from metal FROM (1 to 5) up to metal TO
proc stack {x y from to} {
    set cuts {m2c m3c via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        contact [lindex $cuts [expr {$level - 1}]] $x $y
    }
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}
