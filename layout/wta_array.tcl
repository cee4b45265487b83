# wta_array layout

# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc wta_array.tcl

# Slice pitch and the ends of the rails, in um
set pitch 20.0
set slices 12
set left -4.5
set right [expr {$slices * $pitch + 4.5}]

# Rail centres (m2), by band. vbb runs through the boost units' gate contacts. bst lies between
# vs and vdd, because beside vbn its full swing kicked the tail bias by 15 mV through 20 fF.
array set rail {
    A.vss 0.7
    B.vbb 9.275 B.vss 10.1  B.vbn 11.0  B.vs 11.9  B.bst 12.8  B.vdd 13.7
    C.vss 27.1
    D.vss 33.65 D.az_n 34.55 D.ref_n 35.45 D.trk_n 36.35 D.vr 37.25
    D.trk_p 38.15 D.ref_p 39.05 D.az_p 39.95 D.vdd 40.85
    E.vdd 47.5
}
set band_b {9.85 13.95}
set band_d {33.4 41.1}

# Device rows: bottom of diffusion, strap heights
set row_t 2.0
set row_i 14.8
set row_n 28.6
set row_p 42.32
set strap_t {3.0 4.6}
set strap_i {16.0 23.0 25.85}
set strap_n {29.3 30.7}
set strap_p {43.2 44.6}

# Capacitor centre and the via to its top plate
set cap_y 58.2
set top_via_y 48.5

# Paint a box in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stacks, with the metal around each cut
proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Make one generator cell per parameter set
proc device_cell {type params} {
    set full [dict merge [sky130::${type}_defaults] $params]
    set full [sky130::${type}_check $full]
    set name ${type}_[magic::get_gencell_hash $full]
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $full
        property library sky130
        property gencell $type
        property parameters $full
        popstack
    }
    return $name
}

# Place a MOS device by the bottom of its diffusion
# The generator centres the device with its one gate contact, so the
# diffusion sits 0.155 um (nfet, contact on top) or 0.18 um (pfet,
# contact below) off the cell origin.
proc mos {type w l nf x bottom} {
    if {[string match *nfet* $type]} {
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 0]
        set origin [expr {$bottom + $w / 2.0 + 0.155}]
    } else {
        set params [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        set origin [expr {$bottom + $w / 2.0 - 0.18}]
    }
    set cell [device_cell $type $params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${origin}um
}

# Source and drain columns, left to right
proc columns {x l nf} {
    set step [expr {$l + 0.29}]
    set list {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend list [expr {$x + ($j - $nf / 2.0) * $step}]
    }
    return $list
}

# Gate contact centre: above an nfet, below a pfet
proc gate_y {type w bottom} {
    if {[string match *nfet* $type]} {
        return [expr {$bottom + $w + 0.275}]
    }
    return [expr {$bottom - 0.32}]
}

# Join the gate contacts of all fingers
proc gate_bar {type w l nf x bottom} {
    set cols [columns $x $l $nf]
    set half [expr {$l / 2.0 - 0.02}]
    set first [expr {([lindex $cols 0] + [lindex $cols 1]) / 2.0 - $half}]
    set last [expr {([lindex $cols end-1] + [lindex $cols end]) / 2.0 + $half}]
    hwire m1 $first $last [gate_y $type $w $bottom] 0.23
}

# Strap a list of columns on m2 to a vertical at x_to
proc strap {cols y {x_to {}}} {
    foreach c $cols { via1 $c $y }
    set xs [concat $cols $x_to]
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.4
    if {$x_to ne ""} { via2 $x_to $y }
}

# Gate stub across a band, tied to the rail of net
proc stub {x y_gate band net} {
    global rail band_b band_d
    set span [set band_[string tolower $band]]
    vwire m1 $x [expr {min($y_gate, [lindex $span 0])}] [expr {max($y_gate, [lindex $span 1])}] 0.3
    via1 $x $rail($band.$net)
}

proc label_on {layer x y text} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# One slice at x0; nets maps each slice terminal to a rail, a port or "local"
proc slice {x0 nets {fingers 4}} {
    global row_t row_i row_n row_p strap_t strap_i strap_n strap_p rail cap_y top_via_y

    # Vertical m3 lines of the slice
    set v_vs [expr {$x0 + 4.2}]
    set v_top [expr {$x0 + 2.0}]
    set v_x [expr {$x0 + 5.0}]
    set v_vr [expr {$x0 + 7.0}]
    set v_bot [expr {$x0 + 10.5}]
    set v_in [expr {$x0 + 14.5}]

    # Tail, boost switch and boost unit
    set nf_std sky130_fd_pr__nfet_01v8
    set x_tail [expr {$x0 + 2.5}]
    set x_bsw [expr {$x0 + 5.0}]
    set x_boost [expr {$x0 + 9.5}]
    mos $nf_std 6 2 1 $x_tail $row_t
    mos $nf_std 4 0.15 1 $x_bsw $row_t
    mos $nf_std 7 2 3 $x_boost $row_t
    gate_bar $nf_std 7 2 3 $x_boost $row_t
    lassign [columns $x_tail 2 1] t0 t1
    lassign [columns $x_bsw 0.15 1] s0 s1
    lassign [columns $x_boost 2 3] b0 b1 b2 b3

    # Sources of the tail and boost units down to the vss rail
    foreach c [list $t0 $b1 $b3] { vwire m1 $c 1.0 [expr {$row_t + 0.5}] 0.23 }
    strap [list $t1 $s0] [lindex $strap_t 0] $v_vs
    strap [list $s1 $b0 $b2] [lindex $strap_t 1]
    stub $x_tail [gate_y $nf_std 6 $row_t] B [dict get $nets vbn]
    stub $x_bsw [gate_y $nf_std 4 $row_t] B [dict get $nets bst]
    set vbb [dict get $nets vbb]
    if {$vbb eq "vbb"} { via1 $x_boost $rail(B.vbb) } else { stub $x_boost [gate_y $nf_std 7 $row_t] B $vbb }

    # Input device, fingers of 10 um with sources on alternate columns
    set lvt_n sky130_fd_pr__nfet_01v8_lvt
    set x_in [expr {$x0 + 7.0}]
    mos $lvt_n 10 0.5 $fingers $x_in $row_i
    gate_bar $lvt_n 10 0.5 $fingers $x_in $row_i
    set sources {}
    set drains {}
    foreach {source drain} [columns $x_in 0.5 $fingers] {
        lappend sources $source
        if {$drain ne ""} { lappend drains $drain }
    }
    lassign $strap_i y_vs y_x y_gate
    strap $sources $y_vs $v_vs
    strap $drains $y_x $v_x
    vwire m1 $x_in [gate_y $lvt_n 10 $row_i] $y_gate 0.3
    strap [list $x_in] $y_gate $v_top

    # Source node of the slice
    vwire m3 $v_vs [lindex $strap_t 0] $y_vs 0.5
    set vs [dict get $nets vs]
    if {$vs ne "local"} { via2 $v_vs $rail(B.$vs) }

    # nfet switches: az (top to x), ref (vr to bottom), trk (bottom to in)
    set x_azn [expr {$x0 + 3.5}]
    set x_refn [expr {$x0 + 8.5}]
    set x_trkn [expr {$x0 + 12.5}]
    mos $lvt_n 3 0.15 1 $x_azn $row_n
    mos $lvt_n 4 0.15 1 $x_refn $row_n
    mos $lvt_n 4 0.15 1 $x_trkn $row_n
    lassign $strap_n ya yb
    lassign [columns $x_azn 0.15 1] c0 c1
    strap [list $c0] $ya $v_top
    strap [list $c1] $yb $v_x
    lassign [columns $x_refn 0.15 1] c0 c1
    strap [list $c0] $ya $v_vr
    strap [list $c1] $yb $v_bot
    lassign [columns $x_trkn 0.15 1] c0 c1
    strap [list $c0] $ya $v_bot
    strap [list $c1] $yb $v_in
    stub $x_azn [gate_y $lvt_n 3 $row_n] D [dict get $nets az_n]
    stub $x_refn [gate_y $lvt_n 4 $row_n] D [dict get $nets ref_n]
    stub $x_trkn [gate_y $lvt_n 4 $row_n] D [dict get $nets trk_n]

    # pfet switches, shifted so that their gate stubs clear the nfet ones
    set lvt_p sky130_fd_pr__pfet_01v8_lvt
    set x_azp [expr {$x0 + 4.3}]
    set x_refp [expr {$x0 + 9.3}]
    set x_trkp [expr {$x0 + 13.3}]
    mos $lvt_p 3 0.35 1 $x_azp $row_p
    mos $lvt_p 4 0.35 2 $x_refp $row_p
    mos $lvt_p 4 0.35 2 $x_trkp $row_p
    gate_bar $lvt_p 4 0.35 2 $x_refp $row_p
    gate_bar $lvt_p 4 0.35 2 $x_trkp $row_p
    lassign $strap_p ya yb
    lassign [columns $x_azp 0.35 1] c0 c1
    strap [list $c0] $ya $v_top
    strap [list $c1] $yb $v_x
    lassign [columns $x_refp 0.35 2] c0 c1 c2
    strap [list $c1] $ya $v_vr
    strap [list $c0 $c2] $yb $v_bot
    lassign [columns $x_trkp 0.35 2] c0 c1 c2
    strap [list $c0 $c2] $ya $v_bot
    strap [list $c1] $yb $v_in
    stub $x_azp [gate_y $lvt_p 3 $row_p] D [dict get $nets az_p]
    stub [expr {$x_refp + 0.32}] [gate_y $lvt_p 4 $row_p] D [dict get $nets ref_p]
    stub [expr {$x_trkp + 0.32}] [gate_y $lvt_p 4 $row_p] D [dict get $nets trk_p]

    # Switch nodes between the rows
    vwire m3 $v_x $y_x [lindex $strap_p 1] 0.5
    vwire m3 $v_vr [lindex $strap_n 0] [lindex $strap_p 0] 0.5
    vwire m3 $v_in [lindex $strap_n 1] [lindex $strap_p 1] 0.5
    via2 $v_vr $rail(D.vr)
    set x [dict get $nets x]
    if {$x eq "vss"} { via2 $v_x $rail(C.vss) } else { label_on m3 $v_x 35.0 $x }
    set in [dict get $nets in]
    if {$in eq "vr"} { via2 $v_in $rail(D.vr) } else { label_on m3 $v_in 35.0 $in }

    # Sampling capacitor, top plate from above the switches
    set cap [device_cell sky130_fd_pr__cap_mim_m3_1 {w 16 l 16}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent [expr {$x0 + 10.0}]um ${cap_y}um
    vwire m3 $v_top $y_gate $top_via_y 0.5
    via3 $v_top $top_via_y
    vwire m4 $v_top $top_via_y [expr {$cap_y - 7.3}] 0.5
    vwire m3 $v_bot [lindex $strap_n 0] [expr {$cap_y - 7.7}] 0.5
}

# Tap strip under a supply rail on m1 and m2
proc tap_rail {y tap contact} {
    global left right
    set x1 [expr {$left + 0.4}]
    set x2 [expr {$right - 0.4}]
    rect $tap [expr {$x1 + 0.3}] [expr {$y - 0.4}] [expr {$x2 - 0.3}] [expr {$y + 0.4}]
    rect li [expr {$x1 + 0.4}] [expr {$y - 0.25}] [expr {$x2 - 0.4}] [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
    rect m2 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.3}]
}

# Draw the array
drc off
cellname create wta_array
load wta_array
snap internal

tap_rail $rail(A.vss) psd psc
tap_rail $rail(C.vss) psd psc
rect nwell $left [expr {$row_p - 1.0}] $right 48.5
tap_rail $rail(E.vdd) nsd nsc
foreach name [array names rail] {
    if {[string match {[BD].*} $name]} {
        hwire m2 [expr {$left + 0.4}] [expr {$right - 0.4}] $rail($name) 0.5
    }
}

# Join the supply rails at both ends
foreach {vss_x vdd_x} [list -1.5 -3.0 [expr {$right - 3.0}] [expr {$right - 1.5}]] {
    vwire m3 $vss_x 0.1 48.1 0.6
    vwire m3 $vdd_x 0.1 48.1 0.6
    foreach name {A.vss B.vss C.vss D.vss} { via2 $vss_x $rail($name) }
    foreach name {B.vdd D.vdd E.vdd} { via2 $vdd_x $rail($name) }
}

# End dummies off with their plates held; the reference path samples on its own source node
set channel {vs vs vbn vbn vbb vbb bst bst az_n az_n az_p az_p ref_n ref_n ref_p ref_p trk_n trk_n trk_p trk_p}
set dummy {vs vss vbn vss vbb vss bst vss az_n vdd az_p vss ref_n vdd ref_p vss trk_n vss trk_p vdd x vss in vr}
set reference {vs local vbn vbn vbb vbb bst vdd az_n vdd az_p vss ref_n vdd ref_p vss trk_n vss trk_p vdd x xr in vr}

set order [list $dummy]
for {set k 0} {$k < 8} {incr k} { lappend order [dict merge $channel [list x x$k in in$k]] }
lappend order [dict merge $channel {x xo in vbo}] $reference $dummy
set k 0
foreach nets $order {
    slice [expr {$k * $pitch}] $nets
    incr k
}

# Port labels on the rails, at the left end
set x_label [expr {$left + 0.8}]
foreach {text name} {vss A.vss vdd E.vdd vbn B.vbn vbb B.vbb bst B.bst vs B.vs vr D.vr
                     az_n D.az_n az_p D.az_p ref_n D.ref_n ref_p D.ref_p trk_n D.trk_n trk_p D.trk_p} {
    label_on m2 $x_label $rail($name) $text
}

select top cell
gds write wta_array.gds
puts "wrote wta_array.gds"
quit -noprompt
