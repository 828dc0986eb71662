# JABIFA switch stage layout

# Device sizes as in spice/jabifa_switch.spice; a MOS w is the total over nf fingers
set size(XSB)  {w 300 l 0.15 nf 60}
set size(XCB)  {w 450 l 0.15 nf 90}
set size(XSA)  {w 60 l 0.15 nf 12}
set size(XCA)  {w 90 l 0.15 nf 18}
set size(XPB)  {w 40 l 0.15 nf 8}
set size(XPA)  {w 9 l 0.15 nf 1}
set size(XRB)  {w 5 l 6.4}
set size(XRA)  {w 1.41 l 5.3}
set size(XBAL) {w 10 l 3.55}
set size(XMB)  {w 14 l 14}
set size(XMA)  {w 6.5 l 6.5}
set size(XCG)  {w 24 l 10.67}
set size(XRGU) {w 0.35 l 20.6}
set size(XRGD1) {w 0.35 l 42.6}
set size(XRGD2) {w 0.35 l 42.6}
set size(XEN)  {w 2 l 0.15 nf 1}

# Current budget
# The kit carries no current-density rule. The straps and ports use the
# aluminium estimates for sky130 of 0.65 mA/um on met1 and met2 and 1.5 mA/um
# on met3 and met4, at the 80 mA peak drain current.
set peak_ma 80.0
array set ma_per_um {metal2 0.65 metal3 1.5 metal4 1.5}

# Spacing and strap sizes (um)
# gap: 0.4 um clears met3.5b and met4.5b, the widest metal spacing in the cell
set gap 0.4
# bus_height: VSS bar under the switches, with the gate networks starting 0.5 um above it
set bus_height 4.0
# gate_spine: GA and GB spines on met1, as wide as their port labels
set gate_spine 2.0
# net_spine: gcb, gca and VCAS spines, wide enough for a 1.08 um via1 column
set net_spine 1.2
# vss_spine: met2 from the VSS bar up the left edge to XEN and XCB's guard ring
set vss_spine 1.5
# end_contact: share of each stack strip, in percent, that carries metal1 and
# vias, drawn from the strip's own end (+ from the bottom, - from the top).
# At 50 the drain and source metal meet at the middle without overlapping. In
# RC extraction 40 gave ron_b 52.8 ohm at ss_hot against 37.7 ohm at 50, for
# 4 fF less between D and sb, because the rest of each strip runs in li.
set end_contact 50

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
file mkdir $out_dir

# Paint helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# Cut vias of one layer pair over an area, with both metals around them
# The 0.06 um enclosure covers via1.5, via2.5 and via3.5 on every side.
proc via_area {via x1 y1 x2 y2} {
    array set below {via1 metal1 via2 metal2 via3 metal3}
    array set above {via1 metal2 via2 metal3 via3 metal4}
    set enclosure 0.06
    rect $below($via) [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]
    rect $above($via) [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]
    rect $via $x1 $y1 $x2 $y2
}

proc via_stack {vias x1 y1 x2 y2} {
    foreach via $vias {via_area $via $x1 $y1 $x2 $y2}
}

# Place one kit device centred at (x, y) and keep its drawn sizes
proc device {name kind x y args} {
    global size geom
    set orient 0
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        dict unset args orient
    }
    set params $size($name)
    if {$kind in {nfet_01v8 pfet_01v8}} {
        dict set params w [expr {[dict get $params w] / double([dict get $params nf])}]
    }
    set params [dict merge $params $args]
    puts "placing $name ($kind) at $x $y"
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$params]
    load jabifa_switch
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    set geom($name) [dict merge $params [dict create x $x y $y kind $kind]]
}

proc placed {name key} {
    global geom
    return [dict get $geom($name) $key]
}

# MOS outline from the kit generator
# Fingers repeat at l + 0.33 um, a 0.17 um licon with 0.08 um to the gate on
# each side. Gate pad met1 runs from 0.16 um to 0.39 um (nfet) or 0.205 um to
# 0.435 um (pfet) beyond the diffusion, and the guard ring's li ends 0.655 um
# (nfet) or 0.835 um (pfet) beside the outer strips and 0.87 um or 0.95 um beyond
# the diffusion. These were read from cells that the generator drew.
proc finger_width {name} {
    global size
    return [expr {[dict get $size($name) w] / double([dict get $size($name) nf])}]
}
proc half_fingers {name} {
    global size
    return [expr {[dict get $size($name) nf] * ([dict get $size($name) l] + 0.33) / 2.0}]
}
proc strip_x {name strip} {
    return [expr {[placed $name x] + ($strip - [placed $name nf] / 2.0) * ([placed $name l] + 0.33)}]
}
proc pad_rows {name kind} {
    set strip_half [expr {[finger_width $name] / 2.0}]
    if {$kind eq "pfet_01v8"} {return [list [expr {$strip_half + 0.205}] [expr {$strip_half + 0.435}]]}
    return [list [expr {$strip_half + 0.16}] [expr {$strip_half + 0.39}]]
}
proc guard_x {name kind} {
    if {$kind eq "pfet_01v8"} {return [expr {[half_fingers $name] + 0.835}]}
    return [expr {[half_fingers $name] + 0.655}]
}
proc guard_y {name kind} {
    if {$kind eq "pfet_01v8"} {return [expr {[finger_width $name] / 2.0 + 0.95}]}
    return [expr {[finger_width $name] / 2.0 + 0.87}]
}

# Resistor and MIM outlines from the kit generator
# A resistor's body is l - 0.16 um between its licon rows, and each pad's met1
# runs 0.055 um to 2.1 um beyond the body. A MIM's top plate met4 sits 0.535 um
# left of the capm, 0.925 um short of its right edge and 0.195 um in at top and
# bottom, beside the bottom plate's own contact strip.
proc res_half_height {name} {
    global size
    return [expr {([dict get $size($name) l] - 0.16) / 2.0 + 2.81}]
}
proc res_half_width {name} {
    global size
    return [expr {[dict get $size($name) w] / 2.0 + 0.65}]
}
proc res_pad {name side} {
    set body_half [expr {([placed $name l] - 0.16) / 2.0}]
    set pad_half [expr {[placed $name w] / 2.0 - 0.05}]
    if {$side eq "top"} {
        set y1 [expr {[placed $name y] + $body_half + 0.055}]
        set y2 [expr {[placed $name y] + $body_half + 2.1}]
    } else {
        set y1 [expr {[placed $name y] - $body_half - 2.1}]
        set y2 [expr {[placed $name y] - $body_half - 0.055}]
    }
    return [list [expr {[placed $name x] - $pad_half}] $y1 [expr {[placed $name x] + $pad_half}] $y2]
}
proc mim_top {name} {
    set w [placed $name w]
    set l [placed $name l]
    return [list [expr {[placed $name x] - $w / 2.0 - 0.535}] [expr {[placed $name y] - $l / 2.0 + 0.195}] \
                 [expr {[placed $name x] + $w / 2.0 - 0.925}] [expr {[placed $name y] + $l / 2.0 - 0.195}]]
}

# Pads of a lying 0.35 um resistor
# Each pad is 0.25 um of met1, from 0.025 um to 2.13 um beyond the body.
proc res_half_length {name} {
    global size
    return [expr {([dict get $size($name) l] - 0.16) / 2.0 + 2.99}]
}
proc res_pad_offset {name fraction} {
    global size
    set body_half [expr {([dict get $size($name) l] - 0.16) / 2.0}]
    return [expr {$body_half + 0.025 + $fraction}]
}
proc lying_pad {name side} {
    set body_half [expr {([placed $name l] - 0.16) / 2.0}]
    set x [placed $name x]
    set y [placed $name y]
    if {$side eq "right"} {
        return [list [expr {$x + $body_half + 0.025}] [expr {$y - 0.125}] [expr {$x + $body_half + 2.13}] [expr {$y + 0.125}]]
    }
    return [list [expr {$x - $body_half - 2.13}] [expr {$y - 0.125}] [expr {$x - $body_half - 0.025}] [expr {$y + 0.125}]]
}

# Vias from the even or odd strips up to metal2, between y offsets
# A 0.26 um via1 column on each 0.23 um strip, widening its met1 by 0.015 um
# a side, which the 0.48 um strip pitch allows.
proc strip_vias {name parity y1 y2} {
    set y [placed $name y]
    for {set strip $parity} {$strip <= [placed $name nf]} {incr strip 2} {
        set x [strip_x $name $strip]
        rect metal1 [expr {$x - 0.13}] [expr {$y + $y1 - 0.03}] [expr {$x + 0.13}] [expr {$y + $y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] [expr {$y + $y1}] [expr {$x + 0.13}] [expr {$y + $y2}]
    }
}

# Join the gate pads above (side 1) and below (side -1) the fingers and run each row out to x_to
proc gate_bars {name x_to {sides {1 -1}}} {
    lassign [pad_rows $name [placed $name kind]] pad_low pad_high
    set x [placed $name x]
    set y [placed $name y]
    set half [half_fingers $name]
    foreach side $sides {
        rect metal1 [expr {$x - $half}] [expr {$y + $side * $pad_low}] [expr {$x + $half}] [expr {$y + $side * $pad_high}]
        rect metal1 [expr {$x_to > $x ? $x + $half : $x - $half}] [expr {$y + $side * $pad_low}] $x_to [expr {$y + $side * $pad_high}]
    }
}

# Merge a row of poly contacts that sit on every finger
# At l = 0.15 um neighbouring pads are 0.15 um apart, under poly.2 and li.3, so
# the row is painted whole on poly and li.
proc merged_pad_row {name side} {
    set x [placed $name x]
    set y [placed $name y]
    set half [expr {[half_fingers $name] - 0.075}]
    set poly_edge [expr {[finger_width $name] / 2.0 + 0.11}]
    set li_edge [expr {[finger_width $name] / 2.0 + 0.19}]
    rect poly [expr {$x - $half}] [expr {$y + $side * $poly_edge}] [expr {$x + $half}] [expr {$y + $side * ($poly_edge + 0.33)}]
    rect locali [expr {$x - $half}] [expr {$y + $side * $li_edge}] [expr {$x + $half}] [expr {$y + $side * ($li_edge + 0.17)}]
}

# Start the top cell
load jabifa_switch

# Columns: VSS spine, GB spine, segment B, gcb spine, B gate network, VCAS spine, A gate network, gca spine, segment A, GA spine, ballast
set finger_w [finger_width XSB]
set x_vss_spine 0.5
set x_b [expr {max($x_vss_spine + $vss_spine + $gate_spine + 2 * $gap + [guard_x XSB nfet_01v8],
                   $x_vss_spine + $vss_spine + $gap + [guard_x XCB nfet_01v8])}]
set x_gb [expr {$x_b - [guard_x XSB nfet_01v8] - $gap - $gate_spine}]
set x_gcb [expr {$x_b + [guard_x XCB nfet_01v8] + $gap}]
set x_gpb [expr {$x_gcb + $net_spine + 0.6}]
set x_pb [expr {max($x_gpb + 0.5 + $gap + [guard_x XPB pfet_01v8], $x_gcb + $net_spine + $gap + [res_half_width XRB])}]
set x_vcas [expr {$x_pb + max([guard_x XPB pfet_01v8], [res_half_width XRB]) + $gap}]
set x_pa [expr {$x_vcas + $net_spine + $gap + max([guard_x XPA pfet_01v8], [res_half_width XRA])}]
set x_gpa [expr {$x_pa + [guard_x XPA pfet_01v8] + $gap}]
set x_gca [expr {max($x_gpa + 0.5 + 0.6, $x_pa + [res_half_width XRA] + $gap)}]
set x_a [expr {$x_gca + $net_spine + $gap + [guard_x XCA nfet_01v8]}]
set x_ga [expr {$x_a + [guard_x XSA nfet_01v8] + $gap}]
set x_bal [expr {max($x_ga + $gate_spine, $x_a + [guard_x XCA nfet_01v8]) + $gap + [res_half_width XBAL]}]
set x_right [expr {$x_bal + [res_half_width XBAL] + 0.5}]

# Rows: VSS bar, switches, cascodes under the D bus; gate networks stacked from the bar up
set y_s [expr {$bus_height + $finger_w / 2.0 + 1.5}]
set y_c [expr {$y_s + 2 * [guard_y XSB nfet_01v8] + 0.6}]
set y_low [expr {$bus_height + 0.5}]
set y_rb [expr {$y_low + [res_half_height XRB]}]
set y_pb [expr {$y_rb + [res_half_height XRB] + $gap + [guard_y XPB pfet_01v8]}]
set y_ra [expr {$y_low + [res_half_height XRA]}]
set y_pa [expr {$y_ra + [res_half_height XRA] + $gap + [guard_y XPA pfet_01v8]}]

# The ballast's lower pad starts 0.3 um above the cascode centre, over XCA's drain ends
set ballast_core [expr {([dict get $size(XBAL) l] - 0.16) / 2.0}]
set y_bal [expr {$y_c + 0.3 + 2.1 + $ballast_core}]

# Run the D bus from just above the cascode centre, over the drain ends, to 0.5 um over the tallest device
set y_d [expr {$y_c + 0.14}]
set y_bus_top [expr {max($y_c + [guard_y XCB nfet_01v8], $y_bal + [res_half_height XBAL],
                         $y_pa + [guard_y XPA pfet_01v8], $y_pb + [guard_y XPB pfet_01v8]) + 0.5}]

# Rows above the D bus: clamp_gate bar, XCG with XRGU beside it, then XRGD1 and XRGD2 with XEN at their left
set y_bar [expr {$y_bus_top + 0.4}]
set y_bar_top [expr {$y_bar + 0.8}]
# capm.11 keeps the MIM 2.68 um from the unrelated metal3 of the D bus
set y_cg [expr {$y_bus_top - 0.04 + 2.7 + [dict get $size(XCG) l] / 2.0}]
set y_rd1 [expr {$y_cg + [dict get $size(XCG) l] / 2.0 + 0.2 + 0.6 + 1.005}]
set y_rd2 [expr {$y_rd1 + 2.01 + 0.5}]
set y_top [expr {$y_rd2 + 1.005 + 0.5}]

# Centre XEN 0.5 um under XRGD2, so that its drain strip (1.0 um either side) spans the pad row and its psdm
# (1.995 um either side) stays under the top of the outline
set y_en [expr {$y_rd2 - 0.5}]

# Place the stacks, each switch under its own cascode
# The generator's viadrn sets the even strips and viasrc the odd ones. The even
# strips (VSS, stack middle) are contacted from the bottom end and the odd ones
# (stack middle, drain) from the top end, so metal1 of the middle node never
# runs beside metal1 of the drain.
set from_bottom +$end_contact
set from_top -$end_contact
device XSB nfet_01v8 $x_b $y_s viagb 100 viadrn $from_bottom viasrc $from_top
device XSA nfet_01v8 $x_a $y_s viagb 100 viadrn $from_bottom viasrc $from_top

# Contact the cascode gates from the bottom only, away from the D bus
# The generator interleaves top and bottom contacts below l = 0.26 um unless
# min_allc is lowered. With the top row gone it draws the fingers 0.155 um
# above the cell origin, so the cell is placed that much lower.
set bottom_gates {topc 0 botc 1 min_allc 0}
set gate_shift 0.155
device XCB nfet_01v8 $x_b [expr {$y_c - $gate_shift}] viagl 100 viadrn $from_bottom viasrc $from_top {*}$bottom_gates
device XCA nfet_01v8 $x_a [expr {$y_c - $gate_shift}] viagr 100 viadrn $from_bottom viasrc $from_top {*}$bottom_gates
dict set geom(XCB) y $y_c
dict set geom(XCA) y $y_c

# Place the ballast beside segment A, its drain pad level with XCA's drain ends
device XBAL res_high_po_5p73 $x_bal $y_bal

# Place the cascode gate networks: resistor under its clamp
device XRB res_high_po_5p73 $x_pb $y_rb
device XPB pfet_01v8 $x_pb $y_pb viagb 100
device XRA res_high_po_1p41 $x_pa $y_ra
device XPA pfet_01v8 $x_pa $y_pa viagb 100

# Place the MIM capacitors under the VSS bar, top plates below their gate spines
set y_mb [expr {-[dict get $size(XMB) l] / 2.0 - 0.2}]
set y_ma [expr {-[dict get $size(XMA) l] / 2.0 - 0.2}]
device XMB cap_mim_m3_1 [expr {$x_gcb + $net_spine + 0.925 - [dict get $size(XMB) w] / 2.0}] $y_mb
# Keep XMA's top plate clear of the VCAS port strip on metal4
set x_ma [expr {max($x_gca + $net_spine + 0.925 - [dict get $size(XMA) w] / 2.0,
                    $x_vcas + $net_spine + 0.4 + 0.535 + [dict get $size(XMA) w] / 2.0)}]
device XMA cap_mim_m3_1 $x_ma $y_ma

# Join XMA's bottom plate strip to segment A's VSS strap, which would otherwise sit too close on metal4
set x_strip [expr {$x_ma + [dict get $size(XMA) w] / 2.0 + 0.51}]
rect metal4 $x_strip [expr {$y_ma + [dict get $size(XMA) l] / 2.0 - 1.0}] [expr {$x_strip + 0.4}] 0.6
set y_bottom [expr {min(2 * $y_mb, 2 * $y_ma)}]

# Place the clamp gate coupling MIM above segment B, and the clamp gate divider lying along the D bus
set x_cg [expr {2.5 + [dict get $size(XCG) w] / 2.0 + 0.93}]
device XCG cap_mim_m3_1 $x_cg $y_cg
set x_tab [expr {$x_cg + [dict get $size(XCG) w] / 2.0 + 0.93}]
set x_ru [expr {$x_vcas + $net_spine / 2.0 - [res_pad_offset XRGU 1.08]}]
set x_ru [expr {max($x_ru, $x_tab + 1.6 + 0.4 + [res_half_length XRGU])}]
device XRGU res_high_po_0p35 $x_ru $y_cg orient 90

# Place the divider's cut-off switch just right of the metal4 VSS spine (x 0.5 um to 2.0 um), and the divider's far end beyond it
set x_en [expr {2.0 + $gap + [guard_x XEN nfet_01v8]}]
device XEN nfet_01v8 $x_en $y_en viagl 100
set x_rd [expr {$x_en + [guard_x XEN nfet_01v8] + $gap + [res_half_length XRGD1]}]
device XRGD1 res_high_po_0p35 $x_rd $y_rd1 orient 90
device XRGD2 res_high_po_0p35 $x_rd $y_rd2 orient 90

puts "outline: x 0 to $x_right, y $y_bottom to $y_top"

# Draw the VSS bar and the D bus
# VSS is on met3 only, so that the gcb, gca and VCAS feeds can cross it on met4.
rect metal3 $x_vss_spine 0 [expr {$x_right - 0.5}] $bus_height
rect metal3 $x_vss_spine $y_d [expr {$x_right - 0.5}] $y_bus_top
rect metal4 $x_vss_spine $y_d [expr {$x_right - 0.5}] $y_bus_top

# Strap the stacks: VSS ends down, middle ends together, drain ends up
# The vias keep 0.15 um inside the strip's contacted end.
set strip_half [expr {$finger_w / 2.0}]
set via_reach [expr {$end_contact / 100.0 * $finger_w - 0.15}]
foreach {switch cascode} {XSB XCB XSA XCA} {
    set x [placed $switch x]
    set switch_half [half_fingers $switch]
    set cascode_half [half_fingers $cascode]
    strip_vias $switch 0 [expr {-$strip_half + 0.15}] [expr {-$strip_half + $via_reach}]
    strip_vias $switch 1 [expr {$strip_half - $via_reach}] [expr {$strip_half - 0.15}]
    strip_vias $cascode 0 [expr {-$strip_half + 0.15}] [expr {-$strip_half + $via_reach}]
    strip_vias $cascode 1 [expr {$strip_half - $via_reach}] [expr {$strip_half - 0.15}]

    # VSS plate with the switch guard ring tied under it
    set ring_y [expr {$y_s - [guard_y $switch nfet_01v8] + 0.2}]
    rect metal1 [expr {$x - $switch_half}] [expr {$ring_y - 0.2}] [expr {$x + $switch_half}] [expr {$ring_y - 0.8}]
    via_area via1 [expr {$x - $switch_half + 0.1}] [expr {$ring_y - 0.74}] [expr {$x + $switch_half - 0.1}] [expr {$ring_y - 0.3}]
    rect metal2 [expr {$x - $switch_half - 0.2}] 0 [expr {$x + $switch_half + 0.2}] [expr {$y_s - 0.14}]
    via_stack {via2 via3} [expr {$x - $switch_half}] 0.3 [expr {$x + $switch_half}] [expr {$y_s - 0.6}]

    # Stack middle plate
    rect metal2 [expr {$x - $switch_half - 0.2}] [expr {$y_s + 0.14}] [expr {$x + $switch_half + 0.2}] [expr {$y_c - 0.14}]
    rect metal2 [expr {$x - $cascode_half - 0.2}] [expr {$y_c - $strip_half - 0.1}] [expr {$x + $cascode_half + 0.2}] [expr {$y_c - 0.14}]
    via_stack {via2 via3} [expr {$x - $switch_half}] [expr {$y_s + 0.6}] [expr {$x + $switch_half}] [expr {$y_c - 0.6}]

    # Drain plate over the cascode's upper strip ends, short of the top gate row
    rect metal2 [expr {$x - $cascode_half - 0.2}] [expr {$y_c + 0.14}] [expr {$x + $cascode_half + 0.2}] [expr {$y_c + $strip_half - 0.05}]
}

# Report the strap capacity across the stack width
set strap_b [expr {2 * [half_fingers XSB]}]
set strap_d [expr {2 * [half_fingers XCB]}]
puts [format "VSS and stack middle straps: %.1f um of metal2 to metal4, %.0f mA for %.0f mA peak" $strap_b \
    [expr {$strap_b * ($ma_per_um(metal2) + $ma_per_um(metal3) + $ma_per_um(metal4))}] $peak_ma]
puts [format "D strap: %.1f um of metal2 to metal4, %.0f mA for %.0f mA peak" $strap_d \
    [expr {$strap_d * ($ma_per_um(metal2) + $ma_per_um(metal3) + $ma_per_um(metal4))}] $peak_ma]

# Drop segment B's drain plate into the D bus
set cascode_half [half_fingers XCB]
via_stack {via2 via3} [expr {$x_b - $cascode_half}] [expr {$y_c + 0.5}] [expr {$x_b + $cascode_half}] [expr {$y_c + $strip_half - 0.25}]

# Run segment A's drain plate to the ballast, and the ballast up into the D bus
set cascode_half [half_fingers XCA]
lassign [res_pad XBAL bottom] pad_x1 pad_y1 pad_x2 pad_y2
rect metal2 [expr {$x_a - $cascode_half - 0.2}] [expr {$y_c + 0.14}] $pad_x2 [expr {$y_c + $strip_half - 0.05}]
rect metal2 $pad_x1 $pad_y1 $pad_x2 $pad_y2
via_area via1 [expr {$pad_x1 + 0.2}] [expr {$pad_y1 + 0.2}] [expr {$pad_x2 - 0.2}] [expr {$pad_y2 - 0.2}]
lassign [res_pad XBAL top] pad_x1 pad_y1 pad_x2 pad_y2
via_stack {via1 via2 via3} [expr {$pad_x1 + 0.2}] [expr {$pad_y1 + 0.2}] [expr {$pad_x2 - 0.2}] [expr {$pad_y2 - 0.2}]

# Tie the cascode guard rings to VSS
# XCB's left ring side reaches the VSS spine on met1. XCA's right ring side
# takes a via at its lower corner, 0.3 um below the middle plate, and a met2
# strap down to the VSS bar.
set ring_x [expr {$x_b - [half_fingers XCB] - 0.57}]
rect metal1 $x_vss_spine [expr {$y_c - 1.0}] [expr {$ring_x + 0.115}] [expr {$y_c + 1.0}]
via_area via1 [expr {$x_vss_spine + 0.1}] [expr {$y_c - 0.9}] [expr {$x_vss_spine + $vss_spine - 0.1}] [expr {$y_c + 0.9}]
set ring_x [expr {$x_a + [half_fingers XCA] + 0.57}]
set ring_bottom [expr {$y_c - [guard_y XCA nfet_01v8] + 0.11}]
via_area via1 [expr {$ring_x - 0.13}] $ring_bottom [expr {$ring_x + 0.13}] [expr {$ring_bottom + 0.26}]
rect metal2 [expr {$ring_x - 0.19}] 0 [expr {$ring_x + 0.19}] [expr {$ring_bottom + 0.32}]
via_area via2 [expr {$ring_x - 0.16}] 0.3 [expr {$ring_x + 0.16}] [expr {$bus_height - 0.3}]

# VSS spine up the left edge
rect metal2 $x_vss_spine 0 [expr {$x_vss_spine + $vss_spine}] [expr {$y_en + 0.4}]
via_area via2 [expr {$x_vss_spine + 0.1}] 0.3 [expr {$x_vss_spine + $vss_spine - 0.1}] [expr {$bus_height - 0.3}]

# Run the switch gates out to the GB and GA spines
gate_bars XSB [expr {$x_gb + $gate_spine}]
gate_bars XSA $x_ga
lassign [pad_rows XSB nfet_01v8] pad_low pad_high
rect metal1 $x_gb $y_bottom [expr {$x_gb + $gate_spine}] [expr {$y_s + $pad_high}]
rect metal1 $x_ga $y_bottom [expr {$x_ga + $gate_spine}] [expr {$y_s + $pad_high}]

# Run the cascode gates out to the gcb and gca spines
gate_bars XCB $x_gcb -1
gate_bars XCA [expr {$x_gca + $net_spine}] -1
merged_pad_row XCB -1
merged_pad_row XCA -1
set top_gcb [expr {max($y_c - $pad_low, $y_pb - [finger_width XPB] / 2.0 + 1.0)}]
set top_gca [expr {max($y_c - $pad_low, $y_pa - [finger_width XPA] / 2.0 + 1.0)}]
via_area via1 [expr {$x_gcb + 0.06}] [expr {$y_low + 0.06}] [expr {$x_gcb + $net_spine - 0.06}] [expr {$top_gcb - 0.06}]
via_area via1 [expr {$x_gca + 0.06}] [expr {$y_low + 0.06}] [expr {$x_gca + $net_spine - 0.06}] [expr {$top_gca - 0.06}]

# Clamp B: drains to gcb below, sources to VCAS above, gate up to clamp_gate, body to its resistor
set clamp_half [expr {[finger_width XPB] / 2.0}]
strip_vias XPB 1 [expr {-$clamp_half + 0.03}] -0.2
strip_vias XPB 0 0.2 [expr {$clamp_half - 0.03}]
rect metal2 $x_gcb [expr {$y_pb - $clamp_half}] [expr {$x_pb + [half_fingers XPB] + 0.2}] [expr {$y_pb - 0.14}]
rect metal2 [expr {$x_pb - [half_fingers XPB] - 0.2}] [expr {$y_pb + 0.14}] [expr {$x_vcas + $net_spine}] [expr {$y_pb + $clamp_half}]
gate_bars XPB $x_gpb
lassign [pad_rows XPB pfet_01v8] pad_low pad_high
rect metal1 $x_gpb [expr {$y_pb - $pad_high}] [expr {$x_gpb + 0.5}] $y_bar_top
lassign [res_pad XRB top] pad_x1 pad_y1 pad_x2 pad_y2
set body_y [expr {$y_pb - [guard_y XPB pfet_01v8] + 0.235}]
rect metal1 [expr {$x_pb - 0.5}] $pad_y2 [expr {$x_pb + 0.5}] $body_y
rect metal1 $x_gcb [expr {$pad_y1 + 0.3}] $pad_x1 [expr {$pad_y2 - 0.3}]

# Resistor B: VCAS end to the VCAS spine
lassign [res_pad XRB bottom] pad_x1 pad_y1 pad_x2 pad_y2
via_area via1 [expr {$pad_x1 + 0.2}] [expr {$pad_y1 + 0.2}] [expr {$pad_x2 - 0.2}] [expr {$pad_y2 - 0.2}]
rect metal2 $pad_x1 $pad_y1 [expr {$x_vcas + $net_spine}] $pad_y2

# Clamp A: drain to gca below, source to VCAS above, gate up to clamp_gate, body to its resistor
set clamp_half [expr {[finger_width XPA] / 2.0}]
strip_vias XPA 1 [expr {-$clamp_half + 0.03}] -0.2
strip_vias XPA 0 0.2 [expr {$clamp_half - 0.03}]
rect metal2 [expr {$x_pa - 0.4}] [expr {$y_pa - $clamp_half}] [expr {$x_gca + $net_spine}] [expr {$y_pa - $clamp_half + 1.0}]
rect metal2 [expr {$x_pa - 0.4}] [expr {$y_pa - $clamp_half}] [expr {$x_pa + 0.4}] [expr {$y_pa - 0.14}]
rect metal2 $x_vcas [expr {$y_pa + 0.14}] [expr {$x_pa + 0.4}] [expr {$y_pa + $clamp_half}]
gate_bars XPA [expr {$x_gpa + 0.5}]
lassign [pad_rows XPA pfet_01v8] pad_low pad_high
rect metal1 $x_gpa [expr {$y_pa - $pad_high}] [expr {$x_gpa + 0.5}] $y_bar_top
lassign [res_pad XRA top] pad_x1 pad_y1 pad_x2 pad_y2
set body_y [expr {$y_pa - [guard_y XPA pfet_01v8] + 0.235}]
rect metal1 [expr {$x_pa - 0.5}] $pad_y2 [expr {$x_pa + 0.5}] $body_y
rect metal1 $pad_x2 [expr {$pad_y1 + 0.3}] [expr {$x_gca + $net_spine}] [expr {$pad_y2 - 0.3}]

# Resistor A: VCAS end to the VCAS spine
lassign [res_pad XRA bottom] pad_x1 pad_y1 pad_x2 pad_y2
via_area via1 [expr {$pad_x1 + 0.2}] [expr {$pad_y1 + 0.2}] [expr {$pad_x2 - 0.2}] [expr {$pad_y2 - 0.2}]
rect metal2 $x_vcas $pad_y1 $pad_x2 $pad_y2

# VCAS spine on met2 from XRGU down, and on met4 under the VSS bar to its port
rect metal2 $x_vcas $y_low [expr {$x_vcas + $net_spine}] [expr {$y_cg + 0.45}]
via_stack {via2 via3} [expr {$x_vcas + 0.1}] [expr {$y_low + 0.1}] [expr {$x_vcas + $net_spine - 0.1}] [expr {$y_low + 0.9}]
rect metal4 $x_vcas $y_bottom [expr {$x_vcas + $net_spine}] [expr {$y_low + 1.0}]

# MIM top plates up to the foot of each gate spine
foreach {mim x_spine} [list XMB $x_gcb XMA $x_gca] {
    lassign [mim_top $mim] plate_x1 plate_y1 plate_x2 plate_y2
    via_stack {via2 via3} [expr {$x_spine + 0.1}] [expr {$y_low + 0.1}] [expr {$x_spine + $net_spine - 0.1}] [expr {$y_low + 0.9}]
    rect metal4 $x_spine $plate_y2 [expr {$x_spine + $net_spine}] [expr {$y_low + 1.0}]
}

# Clamp gate bar above the D bus, from the divider to clamp A's gate
rect metal1 2.9 $y_bar [expr {$x_gpa + 0.5}] $y_bar_top

# XCG: top plate down onto the D bus, bottom plate out to a tab and down to the bar
set cg_width [dict get $size(XCG) w]
set cg_length [dict get $size(XCG) l]
set cg_bottom [expr {$y_cg - $cg_length / 2.0 - 0.2}]
rect metal4 [expr {$x_cg - $cg_width / 2.0}] [expr {$y_bus_top - 1.0}] [expr {$x_cg + $cg_width / 2.0 - 1.5}] [expr {$cg_bottom + 2.0}]
rect metal3 [expr {$x_tab - 0.1}] $cg_bottom [expr {$x_tab + 1.6}] [expr {$cg_bottom + 1.5}]
via_stack {via1 via2} [expr {$x_tab + 0.3}] [expr {$cg_bottom + 0.3}] [expr {$x_tab + 1.2}] [expr {$cg_bottom + 1.1}]
rect metal1 [expr {$x_tab + 0.2}] $y_bar [expr {$x_tab + 1.3}] [expr {$cg_bottom + 1.2}]

# XRGU: VCAS end onto the VCAS spine, clamp_gate end down to the bar
lassign [lying_pad XRGU right] pad_x1 pad_y1 pad_x2 pad_y2
rect metal1 $pad_x1 [expr {$y_cg - 0.45}] [expr {$x_vcas + $net_spine}] [expr {$y_cg + 0.45}]
via_area via1 [expr {$x_vcas + 0.1}] [expr {$y_cg - 0.35}] [expr {$x_vcas + $net_spine - 0.1}] [expr {$y_cg + 0.35}]
lassign [lying_pad XRGU left] pad_x1 pad_y1 pad_x2 pad_y2
rect metal1 $pad_x1 $y_bar [expr {$pad_x1 + 1.0}] $pad_y2

# XRGD1: clamp_gate end down to the bar, far end up to XRGD2
lassign [lying_pad XRGD1 left] pad_x1 pad_y1 pad_x2 pad_y2
rect metal1 $pad_x1 $y_bar [expr {$pad_x1 + 1.0}] $pad_y2
lassign [lying_pad XRGD1 right] pad_x1 pad_y1 pad_x2 pad_y2
rect metal1 [expr {$pad_x2 - 1.0}] $pad_y1 $pad_x2 [expr {$y_rd2 + 0.125}]

# XRGD2: far end across to XEN's drain strip
# The generator's strips are 0.23 um of metal1 from 0.105 um to 0.335 um either side of the gate.
lassign [lying_pad XRGD2 left] pad_x1 pad_y1 pad_x2 pad_y2
rect metal1 [expr {$x_en + 0.105}] [expr {$y_rd2 - 0.4}] $pad_x2 [expr {$y_rd2 + 0.4}]

# XEN: source strip and guard ring to the VSS spine
rect metal1 $x_vss_spine [expr {$y_en - 0.4}] [expr {$x_en - 0.105}] [expr {$y_en + 0.4}]
via_area via1 [expr {$x_vss_spine + 0.1}] [expr {$y_en - 0.3}] [expr {$x_vss_spine + $vss_spine - 0.1}] [expr {$y_en + 0.3}]

# XEN: gate pad (1.16 um to 1.39 um above the centre) up to the EN port at the top edge
# A 0.8 um riser keeps 0.16 um from the ends of the strips below and 0.275 um from the guard ring's metal1.
set en_bottom [expr {$y_en + 1.16}]

# Widen XEN's lower gate pad to 0.5 um, since the generator's 0.29 um by 0.23 um is under met1.6's 0.083 um2
rect metal1 [expr {$x_en - 0.25}] [expr {$y_en - 1.39}] [expr {$x_en + 0.25}] [expr {$y_en - 1.16}]

# Label the ports
port_label D metal4 $x_vss_spine $y_d [expr {$x_right - 0.5}] $y_bus_top 1
port_label GA metal1 $x_ga $y_bottom [expr {$x_ga + $gate_spine}] [expr {$y_bottom + 1.0}] 2
port_label GB metal1 $x_gb $y_bottom [expr {$x_gb + $gate_spine}] [expr {$y_bottom + 1.0}] 3
port_label VCAS metal4 $x_vcas $y_bottom [expr {$x_vcas + $net_spine}] [expr {$y_bottom + 1.0}] 4
port_label EN metal1 [expr {$x_en - 0.4}] $en_bottom [expr {$x_en + 0.4}] $y_top 5
port_label VSS metal3 $x_vss_spine 0 [expr {$x_right - 0.5}] $bus_height 6

# Report each drain-current port against the peak, across its width
foreach {port layer} {D metal4 VSS metal3} {
    set port_width [expr {$x_right - 0.5 - $x_vss_spine}]
    puts [format "port %s: %s %.1f um, %.0f mA against %.0f mA peak" $port $layer $port_width \
        [expr {$port_width * $ma_per_um($layer)}] $peak_ma]
}

# CT on XRGD1's riser to XRGD2, for the bias block's clamp-gate judge
lassign [lying_pad XRGD1 right] pad_x1 pad_y1 pad_x2 pad_y2
port_label CT metal1 [expr {$pad_x2 - 1.0}] $pad_y1 $pad_x2 [expr {$y_rd2 + 0.125}] 7

# Label the inner nets that the benches probe
foreach {net x y} [list sb $x_b [expr {($y_s + $y_c) / 2.0}] sa $x_a [expr {($y_s + $y_c) / 2.0}] \
        da $x_a [expr {$y_c + 1.0}] gcb [expr {$x_gcb + 0.6}] [expr {$y_low + 3.0}] \
        gca [expr {$x_gca + 0.6}] [expr {$y_low + 3.0}]] {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net FreeSans 0.3 0 0 0 c metal2
}

box [format %.3fum 20] [format %.3fum [expr {$y_bar + 0.4}]] [format %.3fum 20] [format %.3fum [expr {$y_bar + 0.4}]]
label clamp_gate FreeSans 0.3 0 0 0 c metal1
box [format %.3fum [expr {$x_en + 1.5}]] [format %.3fum $y_rd2] [format %.3fum [expr {$x_en + 1.5}]] [format %.3fum $y_rd2]
label clamp_foot FreeSans 0.3 0 0 0 c metal1

# Check and write
select top cell
drc catchup
drc check
puts "magic drc: [llength [drc listall why]] rules broken"
foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes]"
    if {[llength $boxes] < 20} {foreach b $boxes {puts "    [lmap v $b {expr {$v / 200.0}}]"}}
}
gds write $out_dir/jabifa_switch.gds
puts "wrote $out_dir/jabifa_switch.gds"
quit -noprompt
