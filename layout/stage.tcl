# Floorplan and wiring of one cascode stage, from the placed device outlines

set gap 1.0
set margin 3.0

proc draw_stage {} {
    global gap margin

    # gain pair, CB upside down so that its base faces R_CB and its collector the CE collector
    set ce [place xqce $margin 0]
    set cb [place xqcb $margin [top $ce] v]

    # CE emitter to gnd_rf: a plate on metal2 to metal5 straight down to the cell edge
    # The plate stops at the middle of the emitter, away from the collector strap above.
    set emitter [term xqce e]
    set return [list [left $ce] 1.0 [right $ce] [middle_y $emitter]]
    stack $return metal2 metal5
    pin gnd_rf metal3 [list [left $ce] 0 [right $ce] 1.0]
    run gnd_rf plate metal3 [middle_y $emitter] [expr {[right $ce] - [left $ce]}]

    # base input, out to the left edge
    set base [term xqce b]
    fill metal1 [list 0 [bottom $base] [right $base] [top $base]]
    pin in metal1 [list 0 [expr {[bottom $base] - 0.2}] 1.0 [expr {[top $base] + 0.2}]]

    # mid: CE collector up to the CB emitter on metal3
    set collector [term xqce c]
    set cb_emitter [term xqcb e]
    stack $collector metal1 metal3
    stack $cb_emitter metal2 metal3
    fill metal3 [list [left $collector] [bottom $collector] [right $collector] [top $cb_emitter]]

    # CB base to R_CB, then R_CB to the cbb pad under the CB-base decoupler
    set rcb_x [expr {[middle_x [term xqcb b]] - ([right [dict get $::devices xrcb outline]] + [left [dict get $::devices xrcb outline]]) / 2.0}]
    set rcb [place xrcb $rcb_x [expr {[top $cb] + 0.4}]]
    set cb_base [term xqcb b]
    fill metal1 [list [left $cb_base] [bottom $cb_base] [right $cb_base] [top [term xrcb 1]]]
    set cbb_end [term xrcb 2]
    set cbb [list [left $cbb_end] [bottom $cbb_end] [right $cbb_end] [expr {[top $rcb] + 1.0}]]
    stack $cbb metal1 metal5
    pin cbb metal5 [list [expr {[left $cbb] - 1.0}] [bottom $cbb] [left $cbb] [top $cbb]]

    # VCAS feed resistor beside R_CB, its top end stacked up to topmetal1
    set rcas [place_by xrcas 2 [expr {max([right $cbb], [right $cb]) + 1.5}] [bottom $cbb]]
    set rcas_top [grow [term xrcas 2] 0.4 0.0 0.4 1.5]
    stack $rcas_top metal1 metal6
    pin vcas metal1 [term xrcas 1]

    # CB-base decoupler, with a topmetal1 tab down over the cbb pad for the level above
    set ccb [place xccb $margin [expr {max([top $cbb], [top $rcas_top]) + 0.6}]]
    set plate [term xccb top]
    fill metal6 [list [left $cbb] [bottom $cbb] [right $rcas_top] [expr {[bottom $plate] + 1.0}]]
    pin cbd metal6 [list [left $cbb] [bottom $cbb] [right $cbb] [top $cbb]]

    # CB-base path as drawn, with the topvia1 that the level above puts between cbb and cbd
    set rcb_start [term xrcb 1]
    run cb_base base_strap metal1 [expr {[middle_y $rcb_start] - [middle_y $cb_base]}] [expr {[right $cb_base] - [left $cb_base]}]
    run cb_base r_cb poly [expr {[middle_y $cbb_end] - [middle_y $rcb_start]}] [expr {[right $cbb_end] - [left $cbb_end]}]
    riser cb_base cbb_stack metal1 metal5 [expr {[right $cbb] - [left $cbb]}]
    riser cb_base top_via metal5 metal6 [expr {[right $cbb] - [left $cbb]}]
    run cb_base tab metal6 [expr {[bottom $plate] - [middle_y $cbb]}] [expr {[right $cbb] - [left $cbb]}]
    pin gnd_cb metal5 [list [left $ccb] [bottom $ccb] [expr {[left $ccb] + 0.5}] [top $ccb]]
    run gnd_cb plate_edge metal5 0.0 [expr {[top $ccb] - [bottom $ccb]}]

    # caps in one row right of the gain column, above the load resistor
    set rl_outline [dict get $::devices xrl outline]
    set row [expr {[right $rl_outline] - [left $rl_outline] + $gap}]
    set cl [place xcl [expr {[right $ccb] + $gap}] $row]
    set csup [place xcsup [expr {[right $cl] + $gap}] $row]
    set cfeed [place xcfeed [expr {[right $csup] + $gap}] $row]
    set cs [place xcs [expr {[right $cfeed] + $gap}] $row]

    # out: CB collector to a stack left of the load DC block, then into its top plate
    set cb_collector [term xqcb c]
    set out_stack [list [expr {[left $cl] - 2.6}] [expr {[middle_y $cb_collector] - 1.0}] [expr {[left $cl] - 0.6}] [expr {[middle_y $cb_collector] + 1.0}]]
    # out stays on metal1 under the mid strap, which keeps it far from metal3
    fill metal1 [list [left $cb_collector] [bottom $cb_collector] [right $out_stack] [top $cb_collector]]
    fill metal1 [list [expr {[right $cb_collector] + 0.4}] [bottom $out_stack] [right $out_stack] [top $out_stack]]
    stack $out_stack metal1 metal6
    fill metal6 [list [left $out_stack] [bottom $out_stack] [expr {[left [term xcl top]] + 2.0}] [top $out_stack]]
    pin out metal6 [list [right $out_stack] [bottom $out_stack] [expr {[right $out_stack] + 0.5}] [top $out_stack]]

    # R_L along the bottom: load end under the DC block, gnd_sup end under the supply decoupler
    set rl [place xrl [left $cl] 0 90]
    set load_pad [grow [term xrl 1] 1.0 0.0 0.0 0.0]
    stack $load_pad metal1 metal5
    fill metal5 [list [left $load_pad] [bottom $load_pad] [right $load_pad] [expr {[bottom $cl] + 1.0}]]
    set sup_pad [grow [term xrl 2] 0.0 0.0 1.0 0.0]
    stack $sup_pad metal1 metal2
    set sup_drop [list [expr {[right $csup] - 4.0}] [bottom $sup_pad] [expr {[right $csup] - 2.0}] [expr {[bottom $csup] + 1.0}]]
    fill metal2 [list [left $sup_drop] [bottom $sup_pad] [right $sup_pad] [top $sup_pad]]
    stack $sup_drop metal2 metal5
    pin gnd_sup metal2 [list [expr {[right $sup_drop] + 1.0}] [bottom $sup_pad] [expr {[right $sup_drop] + 2.0}] [top $sup_pad]]
    run gnd_sup drop metal2 [expr {[bottom $csup] - [middle_y $sup_pad]}] [expr {[right $sup_drop] - [left $sup_drop]}]
    riser gnd_sup drop_stack metal2 metal5 [expr {[right $sup_drop] - [left $sup_drop]}]
    run gnd_sup bus metal2 [expr {[right $sup_drop] + 1.5 - [middle_x $sup_drop]}] [expr {[top $sup_pad] - [bottom $sup_pad]}]

    # devices over the cap row
    set band [expr {max([top $cl], [top $csup], [top $cfeed], [top $cs]) + 2.4}]

    # gain control G over the supply decoupler: sources down to its bottom plate, drains to the load
    set mg [place xmg [expr {[left $csup] + 2.0}] $band]
    set fingers [terms xmg g]
    set active [term xmg activ]
    set gate_bar [list [left [lindex $fingers 0 1]] [top [lindex $fingers 0 1]] [right [lindex $fingers end 1]] [expr {[top [lindex $fingers 0 1]] + 0.5}]]
    fill poly $gate_bar
    set gate_contact [grow $gate_bar -0.1 -0.1 -0.1 -0.1]
    fill pc $gate_contact
    set source_bar [list [left $active] [expr {[bottom $active] - 0.9}] [right $active] [expr {[bottom $active] - 0.3}]]
    foreach item [terms xmg s] {
        set strip [lindex $item 1]
        fill metal1 [list [left $strip] [bottom $source_bar] [right $strip] [top $strip]]
    }
    stack $source_bar metal1 metal5
    fill metal5 [list [left $source_bar] [bottom $csup] [right $source_bar] [top $source_bar]]
    set drain_bar [list [expr {[right $cl] - 2.5}] [expr {[top $gate_bar] + 0.6}] [right $active] [expr {[top $gate_bar] + 1.2}]]
    foreach item [terms xmg d] {
        set strip [lindex $item 1]
        set drain_pad [list [expr {[middle_x $strip] - 0.16}] [expr {[bottom $strip] + 0.3}] [expr {[middle_x $strip] + 0.16}] [expr {[top $strip] - 0.3}]]
        stack $drain_pad metal1 metal2
        fill metal2 [list [left $drain_pad] [bottom $drain_pad] [right $drain_pad] [top $drain_bar]]
    }
    fill metal2 $drain_bar
    set load_drop [list [left $drain_bar] [expr {[top $cl] - 1.0}] [expr {[left $drain_bar] + 2.0}] [top $drain_bar]]
    stack $load_drop metal2 metal5

    # gate resistor and the substrate tie to the right of G
    set rg [place_by xrg 2 [expr {[right $active] + 2.0}] [bottom $gate_contact] v]
    fill metal1 [list [right $gate_contact] [bottom $gate_contact] [right [term xrg 2]] [top [term xrg 2]]]
    fill metal1 [list [left $gate_contact] [bottom $gate_contact] [right $gate_contact] [top $gate_contact]]
    pin vgain metal1 [term xrg 1]
    set tap [place tap [left $active] [expr {[top $drain_bar] + $gap}]]
    pin gnd metal1 [term tap sub]

    # supply feed resistor, supply end down into the decoupler top plate
    set rsup [place_by xrsup 2 [expr {max([right $rg] + $gap, [right $csup] - 8.0)}] [expr {$band + 1.6}] v]
    if {[right [term xrsup 2]] > [right [term xcsup top]]} {
        error "the supply feed resistor no longer fits over its decoupler"
    }
    set supply_pad [grow [term xrsup 2] 0.0 1.6 0.0 0.0]
    stack $supply_pad metal1 metal6
    fill metal6 [list [left $supply_pad] [expr {[top [term xcsup top]] - 1.0}] [right $supply_pad] [top $supply_pad]]
    pin supply metal6 [list [left $supply_pad] [top [term xcsup top]] [right $supply_pad] [expr {[top [term xcsup top]] + 1.0}]]
    pin vcc_feed metal1 [term xrsup 1]

    # base feed: R_B into the feed decoupler top plate, the damping resistor on its bottom plate
    set rb [place_by xrb 2 [expr {max([left $cfeed] + 4.0, [right $rsup] + 2.0)}] [expr {$band + 1.6}] v]
    set feed_pad [grow [term xrb 2] 0.4 1.6 0.4 0.0]
    stack $feed_pad metal1 metal6
    fill metal6 [list [left $feed_pad] [expr {[top [term xcfeed top]] - 1.0}] [right $feed_pad] [top $feed_pad]]
    pin feed metal6 [list [left $feed_pad] [top [term xcfeed top]] [right $feed_pad] [expr {[top [term xcfeed top]] + 1.0}]]
    pin vbias metal1 [term xrb 1]
    set rdamp [place_by xrdamp 1 [expr {[right $rb] + 4.0}] [expr {$band + 1.0}]]
    if {[right $rdamp] > [right $cfeed]} {
        error "the feed resistors no longer fit over their decoupler"
    }
    set damp_pad [grow [term xrdamp 1] 0.0 1.0 0.0 0.0]
    stack $damp_pad metal1 metal5
    fill metal5 [list [left $damp_pad] [expr {[top $cfeed] - 1.0}] [right $damp_pad] [top $damp_pad]]
    pin gnd_feed metal1 [term xrdamp 2]
    run gnd_feed drop metal5 [expr {[middle_y $damp_pad] - [top $cfeed]}] [expr {[right $damp_pad] - [left $damp_pad]}]
    riser gnd_feed damp_stack metal1 metal5 [expr {[right $damp_pad] - [left $damp_pad]}]
    run gnd_feed r_damp poly [expr {[middle_y [term xrdamp 2]] - [middle_y [term xrdamp 1]]}] [expr {[right [term xrdamp 1]] - [left [term xrdamp 1]]}]

    # series tank capacitor of the next network
    pin tank_a metal6 [term xcs top]
    set tank_plate [term xcs bottom]
    pin tank_b metal5 [list [left $tank_plate] [bottom $tank_plate] [expr {[left $tank_plate] + 0.5}] [top $tank_plate]]

    # input tank capacitor, stage 1 only
    if {[dict exists $::devices xcsin]} {
        set csin [place xcsin [left $cs] [expr {[top $cs] + 2.0}]]
        pin in_tank_a metal6 [term xcsin top]
        set in_plate [term xcsin bottom]
        pin in_tank_b metal5 [list [left $in_plate] [bottom $in_plate] [expr {[left $in_plate] + 0.5}] [top $in_plate]]
    }
}
