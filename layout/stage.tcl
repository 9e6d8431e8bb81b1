# Floorplan and wiring of one cascode stage, from the placed device outlines

set gap 1.0
set margin 3.0

# A base resistor, centred over its device's base just above the device and strapped
# to it on metal1. Returns the resistor's outline, the base, the resistor's far end and
# the pad over that end, which reaches 1 um past the resistor.
proc base_resistor {device resistor} {
    set body [dict get $::devices $resistor outline]
    set base [term $device b]
    set x [expr {[middle_x $base] - ([right $body] + [left $body]) / 2.0}]
    set placed [place $resistor $x [expr {[top [outline $device]] + 0.4}]]
    fill metal1 [list [left $base] [bottom $base] [right $base] [top [term $resistor 1]]]
    set far [term $resistor 2]
    return [list $placed $base $far [list [left $far] [bottom $far] [right $far] [expr {[top $placed] + 1.0}]]]
}

proc draw_stage {} {
    global gap margin

    # gain pair, CB upside down so that its base faces R_CB and its collector the CE collector
    set ce [place xqce $margin 0]
    set cb [place xqcb $margin [top $ce] v]

    # steering device G right beside the CB device and turned the same way, so the emitters line up
    set qg [place xqg [expr {[right $cb] + $gap}] [top $ce] v]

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

    # mid: CE collector up to the CB emitter on metal3, then across to the G emitter
    # The bridge to G stays on metal3 alone, so that the CB emitter is joined only through its own cuts.
    # Between the devices it widens up to their top edge, where there is nothing beneath it.
    set collector [term xqce c]
    set cb_emitter [term xqcb e]
    set g_emitter [term xqg e]
    stack $collector metal1 metal3
    stack $cb_emitter metal2 metal3
    stack $g_emitter metal2 metal3
    set bridge [list [right $cb_emitter] [bottom $cb_emitter] [left $g_emitter] [top $cb]]
    fill metal3 $bridge

    # stage 1: collector and CB emitter stay apart as pins, for the mid-node line of the level above
    if {"mid_ce" in $::ports} {
        pin mid_ce metal3 $collector
        pin mid metal3 $cb_emitter
    } else {
        fill metal3 [list [left $collector] [bottom $collector] [right $collector] [top $cb_emitter]]
        run mid_cb strap metal3 [expr {[middle_y $cb_emitter] - [middle_y $collector]}] [expr {[right $collector] - [left $collector]}]
    }
    run mid_g bridge metal3 [expr {[left $g_emitter] - [right $cb_emitter]}] [expr {[top $bridge] - [bottom $bridge]}]
    run mid_g emitter metal3 [expr {[middle_x $g_emitter] - [left $g_emitter]}] [expr {[top $g_emitter] - [bottom $g_emitter]}]

    # out: CB collector on metal1 past the device, down beside the mid strap to a stack under G
    set cb_collector [term xqcb c]
    set out_stack [list [expr {[right $ce] + 0.5}] [expr {[top $ce] - 2.5}] [expr {[right $ce] + 2.5}] [expr {[top $ce] - 0.3}]]
    set out_down [list [expr {[right $cb_collector] + 0.4}] [bottom $out_stack] [expr {[right $cb_collector] + 1.4}] [top $cb_collector]]
    fill metal1 [list [left $cb_collector] [bottom $cb_collector] [right $out_down] [top $cb_collector]]
    fill metal1 $out_down
    fill metal1 [list [left $out_down] [bottom $out_stack] [right $out_stack] [top $out_stack]]
    stack $out_stack metal1 metal6
    pin out metal6 $out_stack

    # CB base to R_CB, then R_CB to the cbb pad under the CB-base decoupler
    lassign [base_resistor xqcb xrcb] rcb cb_base cbb_end cbb
    stack $cbb metal1 metal5
    pin cbb metal5 [list [expr {[left $cbb] - 1.0}] [bottom $cbb] [left $cbb] [top $cbb]]

    # G base to its series resistor in the same way, the far end stacked up as vgain
    lassign [base_resistor xqg xrsteer] rsteer g_base vgain_end vgain_pad
    stack $vgain_pad metal1 metal6

    # the two base decouplers side by side, bottom plates joined under the one gnd_cb pin
    set cap_y [expr {max([top $cbb], [top $vgain_pad]) + 0.6}]
    set ccb [place xccb $margin $cap_y]
    set csteer [place xcsteer [expr {[right $ccb] + $gap}] $cap_y]
    set joint [list [right $ccb] [bottom $ccb] [left $csteer] [top $ccb]]
    pin gnd_cb metal5 $joint
    run gnd_cb joint metal5 0.0 [expr {[top $ccb] - [bottom $ccb]}]

    # TopMetal1 tab from the CB-base decoupler down over the cbb pad, for the level above
    set plate [term xccb top]
    fill metal6 [list [left $cbb] [bottom $cbb] [right $cbb] [expr {[bottom $plate] + 1.0}]]
    pin cbd metal6 [list [left $cbb] [bottom $cbb] [right $cbb] [top $cbb]]

    # vgain across under the CB-base decoupler and up into the G-base decoupler
    # The run stays 1.75 um below the CB-base decoupler plate, over the TopMetal1 spacing of 1.64 um.
    set steer_plate [term xcsteer top]
    set vgain_run [list [left $vgain_pad] [bottom $rsteer] [expr {[left $steer_plate] + 2.0}] [top $vgain_pad]]
    set vgain_rise [list [left $steer_plate] [bottom $vgain_run] [expr {[left $steer_plate] + 2.0}] [expr {[bottom $steer_plate] + 1.0}]]
    fill metal6 $vgain_run
    fill metal6 $vgain_rise

    # both base paths as drawn, the CB one with the topvia1 that the level above puts between cbb and cbd
    set rcb_start [term xrcb 1]
    run cb_base base_strap metal1 [expr {[middle_y $rcb_start] - [middle_y $cb_base]}] [expr {[right $cb_base] - [left $cb_base]}]
    run cb_base r_cb poly [expr {[middle_y $cbb_end] - [middle_y $rcb_start]}] [expr {[right $cbb_end] - [left $cbb_end]}]
    riser cb_base cbb_stack metal1 metal5 [expr {[right $cbb] - [left $cbb]}]
    riser cb_base top_via metal5 metal6 [expr {[right $cbb] - [left $cbb]}]
    run cb_base tab metal6 [expr {[bottom $plate] - [middle_y $cbb]}] [expr {[right $cbb] - [left $cbb]}]
    set rsteer_start [term xrsteer 1]
    run steer_base base_strap metal1 [expr {[middle_y $rsteer_start] - [middle_y $g_base]}] [expr {[right $g_base] - [left $g_base]}]
    run steer_base r_steer poly [expr {[middle_y $vgain_end] - [middle_y $rsteer_start]}] [expr {[right $vgain_end] - [left $vgain_end]}]
    riser steer_base vgain_stack metal1 metal6 [expr {[right $vgain_pad] - [left $vgain_pad]}]
    run steer_base run metal6 [expr {[left $steer_plate] + 1.0 - [middle_x $vgain_pad]}] [expr {[top $vgain_run] - [bottom $vgain_run]}]
    run steer_base rise metal6 [expr {[bottom $steer_plate] - [middle_y $vgain_run]}] 2.0

    # VCAS resistor and the 10 kohm tie to vgain over the base decouplers, joined at the vcas pin
    set over [expr {[top $ccb] + 0.6}]
    set rcas [place xrcas [expr {[right $ccb] - 5.0}] $over 270]
    set cbd_pad [grow [term xrcas 2] 1.5 0.4 0.0 0.4]
    stack $cbd_pad metal1 metal6
    fill metal6 [list [left $cbd_pad] [expr {[top $plate] - 1.0}] [right $cbd_pad] [top $cbd_pad]]
    set vcas_end [term xrcas 1]
    set tie_end [turn_box 90 [lindex [dict get $::devices xrshift terminals 1] 0 1]]
    set tie_half [expr {([top $tie_end] - [bottom $tie_end]) / 2.0}]
    set rshift [place_by xrshift 1 [expr {[right $rcas] + $gap}] [expr {[middle_y $vcas_end] - $tie_half}] 90]
    set vcas_joint [list [left $vcas_end] [bottom [term xrshift 1]] [right [term xrshift 1]] [top [term xrshift 1]]]
    pin vcas metal1 $vcas_joint
    set tie_top [grow [term xrshift 2] 0.0 0.7 1.5 0.7]
    stack $tie_top metal1 metal6
    fill metal6 [list [left $tie_top] [expr {[top $steer_plate] - 1.0}] [right $tie_top] [top $tie_top]]
    if {[right $tie_top] > [right $steer_plate]} {
        error "the vgain tie no longer fits over its decoupler"
    }

    # 1 kohm feed from the tie's end out to the vgain pin, in line with the tie
    set feed_end [turn_box 90 [lindex [dict get $::devices xrgain terminals 1] 0 1]]
    set feed_half [expr {([top $feed_end] - [bottom $feed_end]) / 2.0}]
    set tie_outline [outline xrshift]
    place_by xrgain 1 [expr {max([right $tie_top], [right $tie_outline]) + $gap}] \
        [expr {[middle_y [term xrshift 2]] - $feed_half}] 90
    set feed_start [term xrgain 1]
    fill metal1 [list [left $tie_top] [bottom $feed_start] [right $feed_start] [top $feed_start]]
    pin vgain metal1 [term xrgain 2]

    # supply: a metal1 plate from under the G collector out to a stack beside the supply decoupler
    set g_collector [term xqg c]
    set supply_pad [list [expr {[right $qg] + 0.3}] [expr {[middle_y $g_collector] - 1.0}] [expr {[right $qg] + 2.3}] [expr {[middle_y $g_collector] + 1.0}]]
    set supply_plate [list [left $g_collector] [expr {[bottom $qg] + 0.4}] [right $supply_pad] [top $g_collector]]
    fill metal1 $supply_plate
    stack $supply_pad metal1 metal6
    pin supply metal6 $supply_pad

    # decouplers and the tank capacitor in one row under the base decouplers
    set csup_outline [dict get $::devices xcsup outline]
    set csup_plate [lindex [dict get $::devices xcsup terminals top] 0 1]
    set csup_x [expr {[right $supply_pad] + 0.5}]
    set row [expr {$cap_y - $gap - ([top $csup_outline] - [bottom $csup_outline])}]
    # Beside a narrow G the supply decoupler reaches under the vgain rise, so the row drops
    # until its top plate clears the vgain run by the TopMetal1 spacing.
    if {$csup_x + [left $csup_plate] - [left $csup_outline] < [right $vgain_rise] + 1.64} {
        set row [expr {min($row, [bottom $vgain_run] - 1.64 - ([top $csup_plate] - [bottom $csup_outline]))}]
    }
    set csup [place xcsup $csup_x $row]
    set cfeed [place xcfeed [expr {[right $csup] + $gap}] $row]
    set cs [place xcs [expr {[right $cfeed] + $gap}] $row]
    set decoupler_plate [term xcsup top]
    fill metal6 [list [left $supply_pad] [bottom $supply_pad] [expr {[left $decoupler_plate] + 1.0}] [top $supply_pad]]
    pin gnd_sup metal5 [list [left $csup] [bottom $csup] [right $csup] [expr {[bottom $csup] + 0.5}]]
    run supply_g collector metal1 [expr {[middle_x $supply_pad] - [middle_x $g_collector]}] [expr {[top $supply_plate] - [bottom $supply_plate]}]
    riser supply_g supply_stack metal1 metal6 [expr {[right $supply_pad] - [left $supply_pad]}]
    run supply_g plate metal6 [expr {[left $decoupler_plate] - [middle_x $supply_pad]}] [expr {[top $supply_pad] - [bottom $supply_pad]}]
    run gnd_sup plate_edge metal5 0.0 [expr {[right $csup] - [left $csup]}]

    # supply feed resistor under G, its supply end up into the supply pad
    set rsup_outline [dict get $::devices xrsup outline]
    set rsup [place xrsup [expr {[right $qg] - ([right $rsup_outline] - [left $rsup_outline])}] \
        [expr {[bottom $qg] - 0.4 - ([top $rsup_outline] - [bottom $rsup_outline])}]]
    set supply_end [term xrsup 2]
    fill metal1 [list [left $supply_end] [bottom $supply_end] [right $supply_pad] [top $supply_end]]
    fill metal1 [list [left $supply_pad] [bottom $supply_end] [right $supply_pad] [bottom $supply_pad]]
    pin vcc_feed metal1 [term xrsup 1]

    # substrate tie beside the output stack
    set tap [place tap [expr {[right $out_stack] + 1.0}] 1.0]
    pin gnd metal1 [term tap sub]

    # base feed: R_B into the feed decoupler top plate, the damping resistor on its bottom plate
    set band [expr {max([top $csup], [top $cfeed], [top $cs]) + 2.4}]
    set rb [place_by xrb 2 [expr {max([left $cfeed] + 4.0, [right $csteer] + 2.0)}] [expr {$band + 1.6}] v]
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
