# ----------------------------------------------------------------------------
# envdet_core.tcl : Magic generator of the detector core
# ----------------------------------------------------------------------------

package require json

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# A study builds its variants side by side, each from its own sizing into
# its own folder, through ENVDET_SIZING and ENVDET_LAYOUT.
set sizing_path build/sizing.json
set out_dir     build/layout
if {[info exists env(ENVDET_SIZING)]} {
    set sizing_path $env(ENVDET_SIZING)
}
if {[info exists env(ENVDET_LAYOUT)]} {
    set out_dir $env(ENVDET_LAYOUT)
}

set sizing_file [open $sizing_path]
set sizing      [json::json2dict [read $sizing_file]]
close $sizing_file

set nmos_w      [dict get $sizing unit nmos_w]
set nmos_l      [dict get $sizing unit nmos_l]
set pmos_w      [dict get $sizing unit pmos_w]
set pmos_l      [dict get $sizing unit pmos_l]
set unit_count  [dict get $sizing detector_units]
set rb_w        [dict get $sizing rb w]
set rb_l        [dict get $sizing rb l]
set cc_w        [dict get $sizing cc w]
set cc_l        [dict get $sizing cc l]
set decap_w     [dict get $sizing decap w]
set decap_l     [dict get $sizing decap l]
set follower_w  [dict get $sizing follower w]
set follower_l  [dict get $sizing follower l]
set source_w    [dict get $sizing follower_source w]
set source_l    [dict get $sizing follower_source l]

set out_dir     [file normalize $out_dir]
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# 5 nm grid
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc snap_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Orientation 270 maps a point (x, y) of the child to (-y, x).
proc place {cell name x y {orientation {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# label position of a device terminal, in the device's own coordinates
proc terminal {cell text} {
    pushstack $cell
    box values 0 0 0 0
    findlabel $text
    set corners [box values]
    popstack
    return [lrange $corners 0 1]
}

proc pin {text layer index x1 y1 x2 y2} {
    select clear
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $text c $layer
    select area label
    port make $index
    select clear
}

array set via_cells {}

# kit via stack centred on (x, y)
proc via {bottom top x y} {
    global via_cells
    if {![info exists via_cells($bottom,$top)]} {
        set via_cells($bottom,$top) [magic::gencell_makecell sg13g2::via \
            metalbot $bottom metaltop $top nxcuts 1 nycuts 1]
    }
    box values 0 0 0 0
    getcell $via_cells($bottom,$top) child 0 0 parent [snap $x]um [snap $y]um
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# The kit's terminal vias are turned off and vias are placed by hand, so that
# its metal2 stubs on the gate contacts do not crowd the out track.
box values 0 0 0 0
set bare_terminals {viagate 0 viasrc 0 viadrn 0 m 1 nf 1}

set nmos_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $nmos_w l $nmos_l topc 1 botc 0 polycov 40 {*}$bare_terminals]
set pmos_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w $pmos_w l $pmos_l topc 0 botc 1 polycov 40 {*}$bare_terminals]
set rb_cell   [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $rb_w l $rb_l topc 0 botc 1 {*}$bare_terminals]
set cc_cell   [magic::gencell_makecell sg13g2::cap_cmim \
    w $cc_w l $cc_l nx 1 ny 1]
set decap_cell [magic::gencell_makecell sg13g2::cap_cmim \
    w $decap_w l $decap_l nx 1 ny 1]
set follower_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w $follower_w l $follower_l topc 0 botc 1 polycov 40 {*}$bare_terminals]
set source_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w $source_w l $source_l topc 0 botc 1 polycov 40 {*}$bare_terminals]

foreach device {nmos pmos rb follower source} {
    foreach text {D S G} {
        set ${device}_[string tolower $text] [terminal [set ${device}_cell] $text]
    }
}

# ----------------------------------------------------------------------------
# Unit floor plan
# ----------------------------------------------------------------------------

# Heights are the unit's own, from the bottom of the vss rail. The NMOS sits
# 0.7 um up so that its gate stays more than 0.3 um from the tie row's pSD
# (pSD.j).
set rail          0.30
set unit_pitch    [snap_up [expr {max($nmos_l, $pmos_l) + 1.0}] 0.1]
set unit_centre   [expr {$unit_pitch / 2.0}]
set nmos_bottom   0.70
set nmos_centre   [expr {$nmos_bottom + $nmos_w / 2.0}]
set nmos_top      [expr {$nmos_bottom + $nmos_w}]
set gate_gap      1.10
set pmos_bottom   [expr {$nmos_top + $gate_gap}]
set pmos_centre   [expr {$pmos_bottom + $pmos_w / 2.0}]
set pmos_top      [expr {$pmos_bottom + $pmos_w}]
set out_track     [expr {$nmos_top + $gate_gap / 2.0}]
set vdet_rail     [expr {$pmos_top + 0.30}]
set vnw_rail      [expr {$vdet_rail + $rail + 0.25}]
set unit_height   [expr {$vnw_rail + $rail + 0.31}]

set nmos_origin_x $unit_centre
set nmos_origin_y [expr {$nmos_centre - [lindex $nmos_s 1]}]
set pmos_origin_x $unit_centre
set pmos_origin_y [expr {$pmos_centre - [lindex $pmos_s 1]}]

set gn_x  [expr {$nmos_origin_x + [lindex $nmos_g 0]}]
set gn_y  [expr {$nmos_origin_y + [lindex $nmos_g 1]}]
set gp_x  [expr {$pmos_origin_x + [lindex $pmos_g 0]}]
set gp_y  [expr {$pmos_origin_y + [lindex $pmos_g 1]}]
set dn_x  [expr {$nmos_origin_x + [lindex $nmos_d 0]}]
set sn_x  [expr {$nmos_origin_x + [lindex $nmos_s 0]}]
set dp_x  [expr {$pmos_origin_x + [lindex $pmos_d 0]}]
set sp_x  [expr {$pmos_origin_x + [lindex $pmos_s 0]}]

# ----------------------------------------------------------------------------
# Cell envdet_unit
# ----------------------------------------------------------------------------

cellname rename "(UNNAMED)" envdet_core
cellname create envdet_unit
pushstack envdet_unit

place $nmos_cell mn $nmos_origin_x $nmos_origin_y
place $pmos_cell mp $pmos_origin_x $pmos_origin_y

# substrate tie row under the vss rail
rect psd 0 0 $unit_pitch $rail
rect psc 0.10 0.07 [expr {$unit_pitch - 0.10}] 0.23
rect m1  0 0 $unit_pitch $rail

# n-well with its own tap row on top
# The tap stops 0.31 um short of the unit edges, so the well still encloses it
# at both ends of the row (NW.e).
rect nwell 0 [expr {$pmos_bottom - 0.31}] $unit_pitch $unit_height
rect nsd 0.31 $vnw_rail [expr {$unit_pitch - 0.31}] [expr {$vnw_rail + $rail}]
rect nsc 0.38 [expr {$vnw_rail + 0.07}] [expr {$unit_pitch - 0.38}] [expr {$vnw_rail + 0.23}]
rect m1  0 $vnw_rail $unit_pitch [expr {$vnw_rail + $rail}]

# vdet rail
rect m1 0 $vdet_rail $unit_pitch [expr {$vdet_rail + $rail}]

# sources to their rails
rect m1 [expr {$sn_x - 0.13}] 0 [expr {$sn_x + 0.13}] $nmos_centre
rect m1 [expr {$sp_x - 0.13}] $pmos_centre [expr {$sp_x + 0.13}] [expr {$vdet_rail + $rail}]

# gate pads
rect m1 [expr {$gn_x - 0.40}] [expr {$gn_y - 0.08}] [expr {$gn_x + 0.40}] [expr {$gn_y + 0.08}]
rect m1 [expr {$gp_x - 0.40}] [expr {$gp_y - 0.08}] [expr {$gp_x + 0.40}] [expr {$gp_y + 0.08}]

# Drain vias sit 50 nm off the contact centre, away from the gate pads, to
# keep metal1 spacing to the gate buses.
set dn_via_y [expr {$nmos_centre - 0.05}]
set dp_via_y [expr {$pmos_centre + 0.05}]
rect m1 [expr {$dn_x - 0.17}] [expr {$nmos_centre - 0.21}] [expr {$dn_x + 0.17}] [expr {$nmos_centre + 0.08}]
rect m1 [expr {$dp_x - 0.17}] [expr {$pmos_centre - 0.08}] [expr {$dp_x + 0.17}] [expr {$pmos_centre + 0.21}]
via metal1 metal2 $dn_x $dn_via_y
via metal1 metal2 $dp_x $dp_via_y

# drains joined on metal2
rect m2 [expr {$dn_x - 0.12}] $dn_via_y [expr {$dn_x + 0.12}] [expr {$out_track + 0.12}]
rect m2 [expr {min($dn_x, $dp_x) - 0.12}] [expr {$out_track - 0.12}] \
        [expr {max($dn_x, $dp_x) + 0.12}] [expr {$out_track + 0.12}]
rect m2 [expr {$dp_x - 0.12}] [expr {$out_track - 0.12}] [expr {$dp_x + 0.12}] $dp_via_y

# unit ports
pin gn   m1 1 $gn_x $gn_y $gn_x $gn_y
pin gp   m1 2 $gp_x $gp_y $gp_x $gp_y
pin out  m2 3 $dn_x $out_track $dn_x $out_track
pin vdet m1 4 0.1 [expr {$vdet_rail + 0.15}] 0.1 [expr {$vdet_rail + 0.15}]
pin vnw  m1 5 0.1 [expr {$vnw_rail + 0.15}] 0.1 [expr {$vnw_rail + 0.15}]
pin vss  m1 6 0.1 0.15 0.1 0.15

popstack

# ----------------------------------------------------------------------------
# Top floor plan
# ----------------------------------------------------------------------------

set row_width   [expr {$unit_count * $unit_pitch}]
set stack_x     [expr {$row_width + 0.70}]
set pgate_x     [expr {$stack_x + 0.70}]
set last_x      [expr {($unit_count - 1) * $unit_pitch}]
set well_gap    1.85
set mim_edge    0.60

# Both R_B sit under the vss rail, their right terminals on the stack and
# pgate columns, the second 0.9 um below the first.
set rb_centre    -0.50
set rb2_centre   [expr {$rb_centre - 0.90}]
set rb_origin_x  [expr {$stack_x - [lindex $rb_s 0]}]
set rb_origin_y  [expr {$rb_centre - [lindex $rb_s 1]}]
set rb2_origin_y [expr {$rb2_centre - [lindex $rb_s 1]}]
set rb_d_x       [expr {$rb_origin_x + [lindex $rb_d 0]}]
set rb_g_x       [expr {$rb_origin_x + [lindex $rb_g 0]}]
set rb_g_y       [expr {$rb_origin_y + [lindex $rb_g 1]}]
set rb2_g_y      [expr {$rb2_origin_y + [lindex $rb_g 1]}]
set floor_y      [expr {$rb2_g_y - 0.40}]

# The follower is placed left of the first unit, whose drain ends the det
# bus, and is turned so that its gate contact faces the bus on out_track.
# Its source is on top with the out tap to the left, its drain below
# drops to the vss rail.
set follower_reach    [expr {[lindex $follower_s 0] + 0.15 + 0.31}]
set follower_side     [expr {$follower_w / 2.0 + 0.31 - [lindex $follower_s 1]}]
set unit_well_left    [expr {min(0.0, $pmos_origin_x - [lindex $pmos_s 0] - 0.15 - 0.31)}]
set follower_origin_x [snap [expr {$unit_well_left - $well_gap - $follower_side}]]
set follower_origin_y $out_track
set det_x             [expr {$follower_origin_x - [lindex $follower_g 1]}]
set follower_x        [expr {$follower_origin_x - [lindex $follower_s 1]}]
set follower_top      [expr {$follower_origin_y + [lindex $follower_s 0]}]
set follower_bottom   [expr {$follower_origin_y + [lindex $follower_d 0]}]
set out_x             [expr {$follower_x - 0.65}]
set follower_well     [list [expr {$out_x - 0.20 - 0.31}] [expr {$follower_origin_y - $follower_reach}] \
                            [expr {$follower_origin_x + $follower_side}] \
                            [expr {max($follower_origin_y + $follower_reach, $follower_top + 0.20 + 0.31)}]]

# The vdet spine runs down left of the out column
set spine_x     [expr {$out_x - 0.50}]

# cell top from C_C, whose bottom plate sits on the floor line
set top_y       [expr {$floor_y + 2.0 * $mim_edge + $cc_l}]

# The decoupling capacitor fills the top left corner. It must stay clear of
# the detector units, which the replica in the bias cell has to match.
set decap_left     [expr {$spine_x - 0.145}]
set decap_right    [expr {$decap_left + $decap_w + 2.0 * $mim_edge}]
set decap_bottom   [expr {$top_y - $decap_l - 2.0 * $mim_edge}]
set decap_mim_low  [expr {$decap_bottom + $mim_edge}]
if {$decap_bottom < $unit_height} {
    error "envdet_core: a decoupling capacitor $decap_l um long would cover the detector units"
}

# pgate reaches metal6 just right of the decoupling capacitor, low enough
# for its strap to enter the capacitor inside the MIM. The metal5 pad of the
# stack keeps 0.21 um from the capacitor's bottom plate (M5.b). A stack less
# than 0.6 um from the pgate column would leave a metal1 notch beside it
# (M1.b), so it moves onto the column or 0.6 um right of it.
set pgate_stack_x  [snap [expr {$decap_right + 0.55}]]
set pgate_stack_y  [snap [expr {$decap_mim_low + 0.82 + 0.08}]]
if {abs($pgate_stack_x - $pgate_x) < 0.60} {
    set pgate_stack_x [expr {$pgate_x >= $pgate_stack_x ? $pgate_x : $pgate_x + 0.60}]
}

# C_C keeps the bottom plate spacing to the decoupling capacitor and the
# 1.64 um TopMetal1 spacing to the pgate stack.
set cc_left     [expr {max($stack_x + 1.00, $pgate_stack_x + 0.82 + 1.64 - $mim_edge, $decap_right + 0.30)}]
set cc_centre_x [expr {$cc_left + $mim_edge + $cc_w / 2.0}]
set cc_centre_y [expr {$floor_y + $mim_edge + $cc_l / 2.0}]

# Current source above the follower with its drain on the out column and
# its vdd tap row on top. Its well keeps the well gap to every other well.
set source_reach    [expr {[lindex $source_s 0] + 0.15 + 0.31}]
set source_origin_x [expr {$out_x - [lindex $source_d 0]}]
set source_origin_y [snap [expr {max($unit_height, [lindex $follower_well 3]) + $well_gap + 0.365}]]
set source_c        [expr {$source_origin_y + [lindex $source_s 1]}]
set source_gate_y   [expr {$source_origin_y + [lindex $source_g 1]}]
set source_d_x      [expr {$source_origin_x + [lindex $source_d 0]}]
set source_s_x      [expr {$source_origin_x + [lindex $source_s 0]}]
set source_tap_low  [expr {$source_c + $source_w / 2.0 + 0.35}]
set source_tap_high [expr {$source_tap_low + $rail}]
set source_well     [list [expr {$source_origin_x - $source_reach}] [expr {$source_origin_y - 0.365}] \
                          [expr {$source_origin_x + $source_reach}] [expr {$source_tap_high + 0.31}]]
if {[lindex $source_well 3] > $top_y} {
    error "envdet_core: the current source well reaches [lindex $source_well 3] um, above the cell top at $top_y um"
}

# ----------------------------------------------------------------------------
# Cell envdet_core
# ----------------------------------------------------------------------------

load envdet_core

for {set index 0} {$index < $unit_count} {incr index} {
    place envdet_unit x[expr {$index + 1}] [expr {$index * $unit_pitch}] 0
}
place $rb_cell       xm1 $rb_origin_x $rb_origin_y
place $rb_cell       xm4 $rb_origin_x $rb2_origin_y
place $cc_cell       xc1 $cc_centre_x $cc_centre_y
place $decap_cell    xc2 [expr {($decap_left + $decap_right) / 2.0}] [expr {($decap_bottom + $top_y) / 2.0}]
place $source_cell   xm3 $source_origin_x $source_origin_y
place $follower_cell xm2 $follower_origin_x $follower_origin_y 270

# gn and gp buses
rect m1 [expr {$gn_x - 0.40}] [expr {$gn_y - 0.08}] [expr {$stack_x + 0.10}] [expr {$gn_y + 0.08}]
rect m1 [expr {$gp_x - 0.40}] [expr {$gp_y - 0.08}] [expr {$pgate_x + 0.13}] [expr {$gp_y + 0.08}]

# det bus from the follower gate to the last drain
rect m2 [expr {$det_x - 0.12}] [expr {$out_track - 0.12}] \
        [expr {$last_x + max($dn_x, $dp_x) + 0.12}] [expr {$out_track + 0.12}]
via metal1 metal2 $det_x $out_track

# The gate pad grows toward the bus, away from the source and drain pads,
# to reach the metal1 area (M1.d).
rect m1 [expr {$det_x - 0.145}] [expr {$out_track - 0.105}] [expr {$det_x + 0.31}] [expr {$out_track + 0.105}]

# gate net to R_B and up to the top plate of C_C
rect m1 [expr {$stack_x - 0.13}] [expr {$rb_centre - 0.08}] [expr {$stack_x + 0.13}] $gn_y
via metal1 metal6 $stack_x $gn_y
rect m6 [expr {$stack_x - 0.82}] [expr {$gn_y - 0.82}] \
        [expr {$cc_left + $mim_edge + 1.20}] [expr {$gn_y + 0.82}]

# pgate net from the second R_B up its column to the gp bus and the stack
rect m1 [expr {$stack_x - 0.13}] [expr {$rb2_centre - 0.08}] [expr {$pgate_x + 0.13}] [expr {$rb2_centre + 0.08}]
rect m1 [expr {$pgate_x - 0.13}] [expr {$rb2_centre - 0.08}] [expr {$pgate_x + 0.13}] [expr {$pgate_stack_y + 0.08}]
rect m1 [expr {min($pgate_stack_x, $pgate_x) - 0.13}] [expr {$pgate_stack_y - 0.08}] \
        [expr {max($pgate_stack_x, $pgate_x) + 0.13}] [expr {$pgate_stack_y + 0.08}]
via metal1 metal6 $pgate_stack_x $pgate_stack_y
rect m6 [expr {$decap_right - $mim_edge - 1.20}] [expr {$pgate_stack_y - 0.82}] \
        [expr {$pgate_stack_x + 0.82}] [expr {$pgate_stack_y + 0.82}]

# vb pad and the vb side of both R_B
# The R_B gate contact runs the whole channel length, so the vb strap keeps
# 0.4 um clear of the drain contacts.
rect m1 [expr {$rb_d_x - 0.60}] [expr {$rb_centre - 0.08}] [expr {$rb_d_x + 0.13}] [expr {$rb_centre + 0.08}]
rect m1 [expr {$rb_d_x - 0.60}] [expr {$rb2_centre - 0.08}] [expr {$rb_d_x + 0.13}] [expr {$rb2_centre + 0.08}]
rect m1 [expr {$rb_d_x - 0.53}] [expr {$rb2_centre - 0.08}] [expr {$rb_d_x - 0.27}] [expr {$rb_centre + 0.08}]

# vdet from the rail down to both R_B gates
set vdet_y [expr {$vdet_rail + $rail / 2.0}]
rect m1 [expr {$spine_x - 0.145}] $vdet_rail 0.05 [expr {$vdet_rail + $rail}]
via metal1 metal2 $spine_x $vdet_y
rect m2 [expr {$spine_x - 0.12}] [expr {$rb_g_y - 0.12}] [expr {$spine_x + 0.12}] $vdet_y
rect m2 [expr {$spine_x - 0.12}] [expr {$rb_g_y - 0.12}] $rb_g_x [expr {$rb_g_y + 0.12}]
rect m2 [expr {$rb_g_x - 0.12}] $rb2_g_y [expr {$rb_g_x + 0.12}] $rb_g_y
via metal1 metal2 $rb_g_x $rb_g_y
via metal1 metal2 $rb_g_x $rb2_g_y

# vss from the tie row up to the bottom plate of the decoupling capacitor
# The column rises at the source of the last unit, right of the det bus,
# and a metal5 strap reaches the plate where the row is wider than it.
set vss_up_x [expr {$last_x + $sn_x}]
set vss_up_y [expr {$decap_bottom + 0.30}]
via metal1 metal3 $vss_up_x 0.15
rect m3 [expr {$vss_up_x - 0.15}] 0.15 [expr {$vss_up_x + 0.15}] $vss_up_y
via metal3 metal5 $vss_up_x $vss_up_y
rect m5 [expr {min($vss_up_x - 0.25, $decap_right - 0.50)}] [expr {$vss_up_y - 0.25}] \
        [expr {$vss_up_x + 0.25}] [expr {$vss_up_y + 0.25}]

# follower well and its out tap
rect nwell {*}$follower_well
rect nsd [expr {$out_x - 0.20}] [expr {$follower_top - 0.20}] [expr {$out_x + 0.20}] [expr {$follower_top + 0.20}]
rect nsc [expr {$out_x - 0.08}] [expr {$follower_top - 0.08}] [expr {$out_x + 0.08}] [expr {$follower_top + 0.08}]

# follower source to the tap, drain down to the vss rail
rect m1 [expr {$out_x - 0.13}] [expr {$follower_top - 0.08}] [expr {$follower_x + 0.08}] [expr {$follower_top + 0.08}]
rect m1 [expr {$follower_x - 0.10}] 0 [expr {$follower_x + 0.10}] [expr {$follower_bottom + 0.13}]
rect m1 [expr {$follower_x - 0.10}] 0 0 $rail

# current source well and vdd tap row
rect nwell {*}$source_well
set tap_left  [expr {[lindex $source_well 0] + 0.31}]
set tap_right [expr {[lindex $source_well 2] - 0.31}]
rect nsd $tap_left $source_tap_low $tap_right $source_tap_high
rect nsc [expr {$tap_left + 0.07}] [expr {$source_tap_low + 0.07}] [expr {$tap_right - 0.07}] [expr {$source_tap_high - 0.07}]
rect m1  $tap_left $source_tap_low $tap_right $source_tap_high
rect m1 [expr {$source_s_x - 0.13}] [expr {$source_c - 0.08}] [expr {$source_s_x + 0.13}] $source_tap_high

# pbias pad
rect m1 [expr {$source_origin_x - 0.40}] [expr {$source_gate_y - 0.08}] \
        [expr {$source_origin_x + 0.40}] [expr {$source_gate_y + 0.08}]

# out column from the follower tap up to the current source drain
via metal1 metal2 $out_x $follower_top
via metal1 metal2 $out_x $source_c
rect m1 [expr {$out_x - 0.145}] [expr {$source_c - 0.16}] [expr {$out_x + 0.145}] [expr {$source_c + 0.16}]
rect m2 [expr {$out_x - 0.12}] $follower_top [expr {$out_x + 0.12}] $source_c

# inner nets that the benches probe
foreach {text layer x y} [list \
        gate  m1 $stack_x [expr {$rb_centre + 0.40}] \
        pgate m1 $pgate_x [expr {$rb_centre + 0.40}] \
        det   m2 [expr {$dn_x - 0.50}] $out_track] {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text c $layer
}

# ports
set vdd_pin_y  [expr {($source_c + $source_w / 2.0 + $source_tap_low) / 2.0}]
set vdet_pin_y [expr {($rb_g_y + $vdet_y) / 2.0}]
set out_pin_y  [expr {($follower_top + $source_c) / 2.0}]
rect m1 0.20 0.05 0.60 0.25
rect m1 0.20 [expr {$vnw_rail + 0.05}] 0.60 [expr {$vnw_rail + 0.25}]
rect m5 [expr {$cc_left + 0.10}] [expr {$cc_centre_y - 0.30}] [expr {$cc_left + 0.50}] [expr {$cc_centre_y + 0.30}]
pin vdd   m1 1 $source_s_x $vdd_pin_y $source_s_x $vdd_pin_y
pin vdet  m2 2 $spine_x $vdet_pin_y $spine_x $vdet_pin_y
pin vss   m1 3 0.40 0.15 0.40 0.15
pin rfin  m5 4 [expr {$cc_left + 0.30}] $cc_centre_y [expr {$cc_left + 0.30}] $cc_centre_y
pin vb    m1 5 [expr {$rb_d_x - 0.40}] $rb_centre [expr {$rb_d_x - 0.40}] $rb_centre
pin out   m2 6 $out_x $out_pin_y $out_x $out_pin_y
pin pbias m1 7 [expr {$source_origin_x - 0.30}] $source_gate_y [expr {$source_origin_x - 0.30}] $source_gate_y
pin vnw   m1 8 0.40 [expr {$vnw_rail + 0.15}] 0.40 [expr {$vnw_rail + 0.15}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "envdet_core bbox (um): [box values]"

cd $out_dir
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
writeall force
gds write envdet_core.gds

quit -noprompt
