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
set size(XBAL) {w 10 l 3.43}
set size(XMB)  {w 14 l 14}
set size(XMA)  {w 6.5 l 6.5}
set size(XCG)  {w 24 l 10.67}
set size(XRGU) {w 0.35 l 20.6}
set size(XRGD1) {w 0.35 l 42.6}
set size(XRGD2) {w 0.35 l 42.6}
set size(XEN)  {w 2 l 0.15 nf 1}

# Spacing and strap sizes (um)
# The kit carries no current-density rule; the straps use the aluminium
# estimates for sky130 of 0.65 mA/um on met1 and met2 and 1.5 mA/um on met3
# and met4, at the 80 mA peak drain current.
set peak_ma 80.0
array set ma_per_um {metal2 0.65 metal3 1.5 metal4 1.5}
set gap 0.4
set bus_height 4.0
set gate_spine 2.0
set net_spine 1.2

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
proc via_area {via x1 y1 x2 y2} {
    array set below {via1 metal1 via2 metal2 via3 metal3}
    array set above {via1 metal2 via2 metal3 via3 metal4}
    set m 0.06
    rect $below($via) [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    rect $above($via) [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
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

proc g {name key} {
    global geom
    return [dict get $geom($name) $key]
}

# MOS outline from the kit generator: strip pitch, gate pad rows, guard ring
proc finger_width {name} {
    global size
    return [expr {[dict get $size($name) w] / double([dict get $size($name) nf])}]
}
proc half_fingers {name} {
    global size
    return [expr {[dict get $size($name) nf] * ([dict get $size($name) l] + 0.33) / 2.0}]
}
proc strip_x {name k} {
    return [expr {[g $name x] + ($k - [g $name nf] / 2.0) * ([g $name l] + 0.33)}]
}
proc pad_rows {name kind} {
    set h [expr {[finger_width $name] / 2.0}]
    if {$kind eq "pfet_01v8"} {return [list [expr {$h + 0.205}] [expr {$h + 0.435}]]}
    return [list [expr {$h + 0.16}] [expr {$h + 0.39}]]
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
proc res_half_height {name} {
    global size
    return [expr {([dict get $size($name) l] - 0.16) / 2.0 + 2.81}]
}
proc res_half_width {name} {
    global size
    return [expr {[dict get $size($name) w] / 2.0 + 0.65}]
}
proc res_pad {name side} {
    set hl [expr {([g $name l] - 0.16) / 2.0}]
    set hw [expr {[g $name w] / 2.0 - 0.05}]
    if {$side eq "top"} {
        set y1 [expr {[g $name y] + $hl + 0.055}]
        set y2 [expr {[g $name y] + $hl + 2.1}]
    } else {
        set y1 [expr {[g $name y] - $hl - 2.1}]
        set y2 [expr {[g $name y] - $hl - 0.055}]
    }
    return [list [expr {[g $name x] - $hw}] $y1 [expr {[g $name x] + $hw}] $y2]
}
proc mim_top {name} {
    set w [g $name w]
    set l [g $name l]
    return [list [expr {[g $name x] - $w / 2.0 - 0.535}] [expr {[g $name y] - $l / 2.0 + 0.195}] \
                 [expr {[g $name x] + $w / 2.0 - 0.925}] [expr {[g $name y] + $l / 2.0 - 0.195}]]
}

# Pads of a lying 0.35 um resistor: met1 0.25 um tall, from hl + 0.025 to hl + 2.13 off its centre
proc res_half_length {name} {
    global size
    return [expr {([dict get $size($name) l] - 0.16) / 2.0 + 2.99}]
}
proc res_pad_offset {name fraction} {
    global size
    set hl [expr {([dict get $size($name) l] - 0.16) / 2.0}]
    return [expr {$hl + 0.025 + $fraction}]
}
proc lying_pad {name side} {
    set hl [expr {([g $name l] - 0.16) / 2.0}]
    set x [g $name x]
    set y [g $name y]
    if {$side eq "right"} {
        return [list [expr {$x + $hl + 0.025}] [expr {$y - 0.125}] [expr {$x + $hl + 2.13}] [expr {$y + 0.125}]]
    }
    return [list [expr {$x - $hl - 2.13}] [expr {$y - 0.125}] [expr {$x - $hl - 0.025}] [expr {$y + 0.125}]]
}

# Vias from the even (source) or odd (drain) strips up to metal2, between y offsets
proc strip_vias {name parity y1 y2} {
    set y [g $name y]
    for {set k $parity} {$k <= [g $name nf]} {incr k 2} {
        set x [strip_x $name $k]
        rect metal1 [expr {$x - 0.13}] [expr {$y + $y1 - 0.03}] [expr {$x + 0.13}] [expr {$y + $y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] [expr {$y + $y1}] [expr {$x + 0.13}] [expr {$y + $y2}]
    }
}

# Join the gate pads above and below the fingers and run both rows out to x_to
proc gate_bars {name x_to} {
    lassign [pad_rows $name [g $name kind]] lo hi
    set x [g $name x]
    set y [g $name y]
    set h [half_fingers $name]
    foreach s {1 -1} {
        rect metal1 [expr {$x - $h}] [expr {$y + $s * $lo}] [expr {$x + $h}] [expr {$y + $s * $hi}]
        rect metal1 [expr {$x_to > $x ? $x + $h : $x - $h}] [expr {$y + $s * $lo}] $x_to [expr {$y + $s * $hi}]
    }
}

# Start the top cell
load jabifa_switch

# Columns: GB spine, segment B, gcb spine, B gate network, VCAS spine, A gate network, gca spine, segment A, GA spine
set row_w [finger_width XSB]
set x_b [expr {max(0.5 + $gate_spine + $gap + [guard_x XSB nfet_01v8], 0.5 + [guard_x XCB nfet_01v8])}]
set x_gb [expr {$x_b - [guard_x XSB nfet_01v8] - $gap - $gate_spine}]
set x_gcb [expr {$x_b + [guard_x XCB nfet_01v8] + $gap}]
set x_gpb [expr {$x_gcb + $net_spine + 0.6}]
set x_pb [expr {max($x_gpb + 0.5 + $gap + [guard_x XPB pfet_01v8], $x_gcb + $net_spine + $gap + [res_half_width XRB])}]
set x_vcas [expr {$x_pb + max([guard_x XPB pfet_01v8], [res_half_width XRB]) + $gap}]
set x_pa [expr {$x_vcas + $net_spine + $gap + max([guard_x XPA pfet_01v8], [res_half_width XRA])}]
set x_gpa [expr {$x_pa + [guard_x XPA pfet_01v8] + $gap}]
set x_gca [expr {max($x_gpa + 0.5 + 0.6, $x_pa + [res_half_width XRA] + $gap)}]
set x_a [expr {$x_gca + $net_spine + $gap + max([guard_x XCA nfet_01v8], [res_half_width XBAL] - $net_spine - $gap)}]
set x_ga [expr {$x_a + [guard_x XSA nfet_01v8] + $gap}]
set x_right [expr {max($x_ga + $gate_spine, $x_a + [guard_x XCA nfet_01v8], $x_a + [res_half_width XBAL]) + 0.5}]

# Rows: VSS bus, switches, cascodes; gate networks stacked from the bus up
set y_s [expr {$bus_height + $row_w / 2.0 + 1.5}]
set y_c [expr {$y_s + 2 * [guard_y XSB nfet_01v8] + 0.6}]
set y_low [expr {$bus_height + 0.5}]
set y_rb [expr {$y_low + [res_half_height XRB]}]
set y_pb [expr {$y_rb + [res_half_height XRB] + $gap + [guard_y XPB pfet_01v8]}]
set y_ra [expr {$y_low + [res_half_height XRA]}]
set y_pa [expr {$y_ra + [res_half_height XRA] + $gap + [guard_y XPA pfet_01v8]}]
set y_bal [expr {$y_c + [guard_y XCA nfet_01v8] + $gap + [res_half_height XBAL]}]
set y_d [expr {max($y_bal + [res_half_height XBAL], $y_pa + [guard_y XPA pfet_01v8], $y_pb + [guard_y XPB pfet_01v8]) + 0.5}]
set y_bus_top [expr {$y_d + $bus_height}]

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

# Place the segment B stack, each switch under its own cascode
device XSB nfet_01v8 $x_b $y_s viagb 100
device XCB nfet_01v8 $x_b $y_c

# Place the segment A stack and its ballast above
device XSA nfet_01v8 $x_a $y_s viagb 100
device XCA nfet_01v8 $x_a $y_c
device XBAL res_high_po_5p73 $x_a $y_bal

# Place the cascode gate networks: resistor under its clamp
device XRB res_high_po_5p73 $x_pb $y_rb
device XPB pfet_01v8 $x_pb $y_pb viagb 100
device XRA res_high_po_1p41 $x_pa $y_ra
device XPA pfet_01v8 $x_pa $y_pa viagb 100

# Place the MIM capacitors under the VSS bus, top plates below their gate spines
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

# Draw the VSS and D buses
rect metal2 0.5 0 [expr {$x_right - 0.5}] $bus_height
via_area via2 0.6 0.1 [expr {$x_right - 0.6}] [expr {$bus_height - 0.1}]
rect metal2 0.5 $y_d [expr {$x_right - 0.5}] $y_bus_top
via_area via2 0.6 [expr {$y_d + 0.1}] [expr {$x_right - 0.6}] [expr {$y_bus_top - 0.1}]

# Strap the switches: sources down to VSS, drains up to the stack middle
set hw [expr {$row_w / 2.0}]
foreach {sw cas} {XSB XCB XSA XCA} {
    set x [g $sw x]
    set hs [half_fingers $sw]
    set hc [half_fingers $cas]
    strip_vias $sw 0 [expr {-$hw + 0.03}] -0.2
    strip_vias $sw 1 0.2 [expr {$hw - 0.03}]
    strip_vias $cas 0 [expr {-$hw + 0.03}] -0.2
    strip_vias $cas 1 0.2 [expr {$hw - 0.03}]

    # VSS plate with the guard ring tied under it
    set gy [expr {$y_s - [guard_y $sw nfet_01v8] + 0.2}]
    rect metal1 [expr {$x - $hs}] [expr {$gy - 0.2}] [expr {$x + $hs}] [expr {$gy - 0.8}]
    via_area via1 [expr {$x - $hs + 0.1}] [expr {$gy - 0.74}] [expr {$x + $hs - 0.1}] [expr {$gy - 0.3}]
    rect metal2 [expr {$x - $hs - 0.2}] 0 [expr {$x + $hs + 0.2}] [expr {$y_s - 0.14}]
    via_stack {via2 via3} [expr {$x - $hs}] 0.3 [expr {$x + $hs}] [expr {$y_s - 0.6}]

    # Stack middle plate
    rect metal2 [expr {$x - $hs - 0.2}] [expr {$y_s + 0.14}] [expr {$x + $hs + 0.2}] [expr {$y_c - 0.14}]
    rect metal2 [expr {$x - $hc - 0.2}] [expr {$y_c - $hw - 0.1}] [expr {$x + $hc + 0.2}] [expr {$y_c - 0.14}]
    via_stack {via2 via3} [expr {$x - $hs}] [expr {$y_s + 0.6}] [expr {$x + $hs}] [expr {$y_c - 0.6}]
}

# Report the strap capacity across the stack width
set strap_b [expr {2 * [half_fingers XSB]}]
set strap_d [expr {2 * [half_fingers XCB]}]
puts [format "VSS and stack middle straps: %.1f um of metal2 to metal4, %.0f mA for %.0f mA peak" $strap_b \
    [expr {$strap_b * ($ma_per_um(metal2) + $ma_per_um(metal3) + $ma_per_um(metal4))}] $peak_ma]
puts [format "D strap: %.1f um of metal2 and metal3, %.0f mA for %.0f mA peak" $strap_d \
    [expr {$strap_d * ($ma_per_um(metal2) + $ma_per_um(metal3))}] $peak_ma]

# Strap the segment B cascode drains up to the D bus
set hc [half_fingers XCB]
rect metal2 [expr {$x_b - $hc - 0.2}] [expr {$y_c + 0.14}] [expr {$x_b + $hc + 0.2}] $y_d
via_area via2 [expr {$x_b - $hc}] [expr {$y_c + 0.6}] [expr {$x_b + $hc}] [expr {$y_d + 0.5}]

# Strap the segment A cascode drains to the ballast, and the ballast to the D bus
set hc [half_fingers XCA]
lassign [res_pad XBAL bottom] px1 py1 px2 py2
rect metal2 [expr {$x_a - $hc - 0.2}] [expr {$y_c + 0.14}] [expr {$x_a + $hc + 0.2}] $py2
rect metal2 $px1 $py1 $px2 $py2
via_area via1 [expr {$px1 + 0.2}] [expr {$py1 + 0.2}] [expr {$px2 - 0.2}] [expr {$py2 - 0.2}]
lassign [res_pad XBAL top] qx1 qy1 qx2 qy2
via_area via1 [expr {$qx1 + 0.2}] [expr {$qy1 + 0.2}] [expr {$qx2 - 0.2}] [expr {$qy2 - 0.2}]
rect metal2 $qx1 $qy1 $qx2 $y_d

# Run the switch gates out to the GB and GA spines
gate_bars XSB [expr {$x_gb + $gate_spine}]
gate_bars XSA $x_ga
lassign [pad_rows XSB nfet_01v8] lo hi
rect metal1 $x_gb $y_bottom [expr {$x_gb + $gate_spine}] [expr {$y_s + $hi}]
rect metal1 $x_ga $y_bottom [expr {$x_ga + $gate_spine}] [expr {$y_s + $hi}]

# Run the cascode gates out to the gcb and gca spines
gate_bars XCB $x_gcb
gate_bars XCA [expr {$x_gca + $net_spine}]
set top_gcb [expr {max($y_c + $hi, $y_pb - [finger_width XPB] / 2.0 + 1.0)}]
set top_gca [expr {max($y_c + $hi, $y_pa - [finger_width XPA] / 2.0 + 1.0)}]
via_area via1 [expr {$x_gcb + 0.06}] [expr {$y_low + 0.06}] [expr {$x_gcb + $net_spine - 0.06}] [expr {$top_gcb - 0.06}]
via_area via1 [expr {$x_gca + 0.06}] [expr {$y_low + 0.06}] [expr {$x_gca + $net_spine - 0.06}] [expr {$top_gca - 0.06}]

# Clamp B: drains to gcb below, sources to VCAS above, gate up to clamp_gate, body to its resistor
set hpb [expr {[finger_width XPB] / 2.0}]
strip_vias XPB 1 [expr {-$hpb + 0.03}] -0.2
strip_vias XPB 0 0.2 [expr {$hpb - 0.03}]
rect metal2 $x_gcb [expr {$y_pb - $hpb}] [expr {$x_pb + [half_fingers XPB] + 0.2}] [expr {$y_pb - 0.14}]
rect metal2 [expr {$x_pb - [half_fingers XPB] - 0.2}] [expr {$y_pb + 0.14}] [expr {$x_vcas + $net_spine}] [expr {$y_pb + $hpb}]
gate_bars XPB $x_gpb
lassign [pad_rows XPB pfet_01v8] plo phi
rect metal1 $x_gpb [expr {$y_pb - $phi}] [expr {$x_gpb + 0.5}] $y_bar_top
lassign [res_pad XRB top] rx1 ry1 rx2 ry2
set body_y [expr {$y_pb - [guard_y XPB pfet_01v8] + 0.235}]
rect metal1 [expr {$x_pb - 0.5}] $ry2 [expr {$x_pb + 0.5}] $body_y
rect metal1 $x_gcb [expr {$ry1 + 0.3}] $rx1 [expr {$ry2 - 0.3}]

# Resistor B: VCAS end to the VCAS spine
lassign [res_pad XRB bottom] rx1 ry1 rx2 ry2
via_area via1 [expr {$rx1 + 0.2}] [expr {$ry1 + 0.2}] [expr {$rx2 - 0.2}] [expr {$ry2 - 0.2}]
rect metal2 $rx1 $ry1 [expr {$x_vcas + $net_spine}] $ry2

# Clamp A: drain to gca below, source to VCAS above, gate up to clamp_gate, body to its resistor
set hpa [expr {[finger_width XPA] / 2.0}]
strip_vias XPA 1 [expr {-$hpa + 0.03}] -0.2
strip_vias XPA 0 0.2 [expr {$hpa - 0.03}]
rect metal2 [expr {$x_pa - 0.4}] [expr {$y_pa - $hpa}] [expr {$x_gca + $net_spine}] [expr {$y_pa - $hpa + 1.0}]
rect metal2 [expr {$x_pa - 0.4}] [expr {$y_pa - $hpa}] [expr {$x_pa + 0.4}] [expr {$y_pa - 0.14}]
rect metal2 $x_vcas [expr {$y_pa + 0.14}] [expr {$x_pa + 0.4}] [expr {$y_pa + $hpa}]
gate_bars XPA [expr {$x_gpa + 0.5}]
lassign [pad_rows XPA pfet_01v8] plo phi
rect metal1 $x_gpa [expr {$y_pa - $phi}] [expr {$x_gpa + 0.5}] $y_bar_top
lassign [res_pad XRA top] rx1 ry1 rx2 ry2
set body_y [expr {$y_pa - [guard_y XPA pfet_01v8] + 0.235}]
rect metal1 [expr {$x_pa - 0.5}] $ry2 [expr {$x_pa + 0.5}] $body_y
rect metal1 $rx2 [expr {$ry1 + 0.3}] [expr {$x_gca + $net_spine}] [expr {$ry2 - 0.3}]

# Resistor A: VCAS end to the VCAS spine
lassign [res_pad XRA bottom] rx1 ry1 rx2 ry2
via_area via1 [expr {$rx1 + 0.2}] [expr {$ry1 + 0.2}] [expr {$rx2 - 0.2}] [expr {$ry2 - 0.2}]
rect metal2 $x_vcas $ry1 $rx2 $ry2

# VCAS spine, down to its port under the VSS bus on metal4
set top_vcas [expr {max($y_pb, $y_pa) + [finger_width XPA] / 2.0}]
rect metal2 $x_vcas $y_low [expr {$x_vcas + $net_spine}] $top_vcas
via_stack {via2 via3} [expr {$x_vcas + 0.1}] [expr {$y_low + 0.1}] [expr {$x_vcas + $net_spine - 0.1}] [expr {$y_low + 0.9}]
rect metal4 $x_vcas $y_bottom [expr {$x_vcas + $net_spine}] [expr {$y_low + 1.0}]

# MIM top plates up to the foot of each gate spine
foreach {mim x_spine} [list XMB $x_gcb XMA $x_gca] {
    lassign [mim_top $mim] mx1 my1 mx2 my2
    via_stack {via2 via3} [expr {$x_spine + 0.1}] [expr {$y_low + 0.1}] [expr {$x_spine + $net_spine - 0.1}] [expr {$y_low + 0.9}]
    rect metal4 $x_spine $my2 [expr {$x_spine + $net_spine}] [expr {$y_low + 1.0}]
}

# Clamp gate bar above the D bus, from the divider to clamp A's gate
rect metal1 2.9 $y_bar [expr {$x_gpa + 0.5}] $y_bar_top

# XCG: top plate down onto the D bus, bottom plate out to a tab and down to the bar
set cw [dict get $size(XCG) w]
set cl [dict get $size(XCG) l]
set cy1 [expr {$y_cg - $cl / 2.0 - 0.2}]
rect metal4 [expr {$x_cg - $cw / 2.0}] [expr {$y_d + 0.2}] [expr {$x_cg + $cw / 2.0 - 1.5}] [expr {$cy1 + 2.0}]
via_area via3 [expr {$x_cg - $cw / 2.0 + 0.2}] [expr {$y_d + 0.4}] [expr {$x_cg + $cw / 2.0 - 1.7}] [expr {$y_bus_top - 0.4}]
rect metal3 [expr {$x_tab - 0.1}] $cy1 [expr {$x_tab + 1.6}] [expr {$cy1 + 1.5}]
via_stack {via1 via2} [expr {$x_tab + 0.3}] [expr {$cy1 + 0.3}] [expr {$x_tab + 1.2}] [expr {$cy1 + 1.1}]
rect metal1 [expr {$x_tab + 0.2}] $y_bar [expr {$x_tab + 1.3}] [expr {$cy1 + 1.2}]

# XRGU: VCAS end onto a stack up to a metal4 VCAS spine, clamp_gate end down to the bar
lassign [lying_pad XRGU right] ux1 uy1 ux2 uy2
rect metal1 $ux1 [expr {$y_cg - 0.45}] [expr {$x_vcas + $net_spine}] [expr {$y_cg + 0.45}]
via_stack {via1 via2 via3} [expr {$x_vcas + 0.1}] [expr {$y_cg - 0.35}] [expr {$x_vcas + $net_spine - 0.1}] [expr {$y_cg + 0.35}]
rect metal4 $x_vcas [expr {$y_low + 0.2}] [expr {$x_vcas + $net_spine}] [expr {$y_cg + 0.45}]
lassign [lying_pad XRGU left] ux1 uy1 ux2 uy2
rect metal1 $ux1 $y_bar [expr {$ux1 + 1.0}] $uy2

# XRGD1: clamp_gate end down to the bar, far end up to XRGD2
lassign [lying_pad XRGD1 left] dx1 dy1 dx2 dy2
rect metal1 $dx1 $y_bar [expr {$dx1 + 1.0}] $dy2
lassign [lying_pad XRGD1 right] dx1 dy1 dx2 dy2
rect metal1 [expr {$dx2 - 1.0}] $dy1 $dx2 [expr {$y_rd2 + 0.125}]

# XRGD2: far end across to XEN's drain strip
# The generator's strips are 0.23 um of metal1 from 0.105 um to 0.335 um either side of the gate.
lassign [lying_pad XRGD2 left] dx1 dy1 dx2 dy2
rect metal1 [expr {$x_en + 0.105}] [expr {$y_rd2 - 0.4}] $dx2 [expr {$y_rd2 + 0.4}]

# XEN: source strip and guard ring to a metal4 VSS spine up the left edge of the cell
rect metal1 0.5 [expr {$y_en - 0.4}] [expr {$x_en - 0.105}] [expr {$y_en + 0.4}]
via_stack {via1 via2 via3} 0.6 [expr {$y_en - 0.3}] 1.9 [expr {$y_en + 0.3}]
via_area via3 0.6 0.3 1.9 [expr {$bus_height - 0.3}]
rect metal4 0.5 0.2 2.0 [expr {$y_en + 0.4}]

# XEN: gate pad (1.16 um to 1.39 um above the centre) up to the EN port at the top edge
# A 0.8 um riser keeps 0.16 um from the ends of the strips below and 0.275 um from the guard ring's metal1.
set en_bottom [expr {$y_en + 1.16}]

# Widen XEN's lower gate pad to 0.5 um, since the generator's 0.29 um by 0.23 um is under met1.6's 0.083 um2
rect metal1 [expr {$x_en - 0.25}] [expr {$y_en - 1.39}] [expr {$x_en + 0.25}] [expr {$y_en - 1.16}]

# Label the ports
port_label D metal3 0.5 $y_d [expr {$x_right - 0.5}] $y_bus_top 1
port_label GA metal1 $x_ga $y_bottom [expr {$x_ga + $gate_spine}] [expr {$y_bottom + 1.0}] 2
port_label GB metal1 $x_gb $y_bottom [expr {$x_gb + $gate_spine}] [expr {$y_bottom + 1.0}] 3
port_label VCAS metal4 $x_vcas $y_bottom [expr {$x_vcas + $net_spine}] [expr {$y_bottom + 1.0}] 4
port_label EN metal1 [expr {$x_en - 0.4}] $en_bottom [expr {$x_en + 0.4}] $y_top 5
port_label VSS metal3 0.5 0 [expr {$x_right - 0.5}] $bus_height 6

# CT on XRGD1's riser to XRGD2, for the bias block's clamp-gate judge
lassign [lying_pad XRGD1 right] dx1 dy1 dx2 dy2
port_label CT metal1 [expr {$dx2 - 1.0}] $dy1 $dx2 [expr {$y_rd2 + 0.125}] 7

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
