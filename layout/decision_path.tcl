# Hunil decision path in Magic, from the PDK's device generators
# Run from the project's root (make layout); writes build/layout/{cell}.gds.

set out_dir build/layout
file mkdir $out_dir

# geometry helpers, in um

proc grid {value} {
    # round half away from zero, as the generators' box moves do
    if {$value < 0} {return [expr {-round(-$value * 200.0) / 200.0}]}
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {x y size} {
    set half [expr {$size / 2.0}]
    set xa [grid [expr {$x - $half}]]
    set ya [grid [expr {$y - $half}]]
    box values ${xa}um ${ya}um [grid [expr {$xa + $size}]]um [grid [expr {$ya + $size}]]um
}

proc mcon {x y} {
    square $x $y 0.17
    sky130::mcon_draw
}

# The kit's via1 widens metal1 sideways; on the narrow drain and source strips we widen it
# along the strip instead, so that the two vias of one short transistor keep their space.
proc via1 {x y} {
    square $x $y 0.26
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    square $x $y 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    square $x $y 0.32
    sky130::via3_draw
}

# generator cells

set generated [dict create]

proc generated_cell {device parameters} {
    global generated
    set key "$device $parameters"
    if {![dict exists $generated $key]} {
        set name [magic::gencell_makecell sky130::$device {*}$parameters]
        dict set generated $key $name
    }
    return [dict get $generated $key]
}

proc place {cell name x y} {
    load $cell
    set instance [getcell [lindex $name 0] child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify [lindex $name 1]
    return $instance
}

# transistor rows

# Every transistor is its own generator cell with its own guard ring, which is the tap of its
# well or substrate, and neighbours share the side of the ring between them. A row faces one
# wiring channel: gates come up on metal1 from the contact on the channel side, drains and
# sources on metal2 from vias at the far end of their strips, and nets run on metal3 tracks.
set track_pitch 0.8
set track_margin 0.8
set strap_pitch 1.0

# Size of one transistor and its ring, from the generator's own rules: ring centreline at
# gx/2 and gy/2 around the origin, gate centre moved off the origin by the one gate contact.
proc mos_geometry {type w l} {
    set poly_reach [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set gx [expr {$l + 1.43}]
    set gy [expr {$w + $poly_reach + 0.985}]
    set gate_offset [grid [expr {($poly_reach + 0.035) / 2.0}]]
    return [list $gx [grid [expr {$gy / 2.0}]] $gate_offset $poly_reach]
}

# Place a row of transistors from x0, the rings' centreline on the channel side at y_edge.
# side is 1 for a channel above the row and -1 below. Each device is
# {name type w l drain gate source}. Returns the row's stubs and the x after the row.
proc mos_row {cell devices x0 y_edge side {stubs {}}} {
    set x $x0
    set low 1e9
    set high -1e9
    foreach device $devices {
        lassign $device name type w l drain gate source
        lassign [mos_geometry $type $w $l] gx half_gy gate_offset poly_reach
        set bulk [expr {$type eq "pfet" ? "vdd" : "vss"}]
        set x [expr {$x + $gx / 2.0}]
        set ox [grid $x]
        set oy [grid [expr {$y_edge - $side * $half_gy}]]
        set top [expr {$side > 0 ? 1 : 0}]
        set parameters [list w $w l $l nf 1 m 1 guard 1 topc $top botc [expr {1 - $top}]]
        set generated_name [generated_cell sky130_fd_pr__${type}_01v8 $parameters]
        place $cell [list $generated_name $name] $ox $oy

        set gate_y [grid [expr {$oy - $side * $gate_offset}]]
        set gate_contact [expr {$gate_y + $side * ($w / 2.0 + $poly_reach)}]
        lappend stubs [list $gate $ox $gate_contact m1]

        # drain left, source right; vias at the far end of the strips
        set strip [expr {$l / 2.0 + 0.145}]
        set reach [expr {max(0.40, $strip)}]
        set via_y [expr {$gate_y - $side * ($w / 2.0 - 0.13)}]
        foreach net [list $drain $source] sign {-1 1} {
            set xs [expr {$ox + $sign * $strip}]
            set xr [expr {$ox + $sign * $reach}]
            via1 $xs $via_y
            rect m2 $xs [expr {$via_y - 0.13}] $xr [expr {$via_y + 0.13}]
            rect m2 [expr {$xr - 0.07}] [expr {$via_y - 0.13}] [expr {$xr + 0.07}] [expr {$via_y + 0.13}]
            lappend stubs [list $net $xr $via_y m2]
        }

        # ring tap at the left corner on the channel side
        set tap_x [expr {$ox - $gx / 2.0}]
        mcon $tap_x $y_edge
        lappend stubs [list $bulk $tap_x $y_edge m1]
        set x [expr {$ox + $gx / 2.0}]
        set last_bulk $bulk
        set low [expr {min($low, $oy - $half_gy)}]
        set high [expr {max($high, $oy + $half_gy)}]
    }
    mcon $x $y_edge
    lappend stubs [list $last_bulk $x $y_edge m1]

    # One well under the whole row: rings of unequal height would leave notches
    # narrower than the well spacing.
    if {$type eq "pfet"} {
        rect nwell [expr {$x0 - 0.265}] [expr {$low - 0.265}] [expr {$x + 0.265}] [expr {$high + 0.265}]
    }
    return [list $stubs $x]
}

# Tracks of metal3 across the channel, outward from y_edge. Nets whose stubs do not overlap
# in x share a track, taken left edge first. A net in outer runs on a track of its own beyond
# them, and its place in the packing is left empty, so the other tracks keep their neighbours.
# Returns each net's {y x_min x_max}.
proc channel {stubs y_edge side {extra {}} {outer {}}} {
    global track_pitch track_margin
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub net x
        dict lappend spans $net $x
    }
    foreach {net x} $extra {
        dict lappend spans $net $x
    }
    set intervals {}
    dict for {net xs} $spans {
        lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set track_ends {}
    set placed {}
    foreach interval [lsort -real -index 1 [lsort -index 0 $intervals]] {
        lassign $interval net x_min x_max
        set index 0
        while {$index < [llength $track_ends] && [lindex $track_ends $index] + 1.0 > $x_min} {
            incr index
        }
        if {$index == [llength $track_ends]} {
            lappend track_ends $x_max
        } else {
            lset track_ends $index $x_max
        }
        if {$net ni $outer} {
            lappend placed [list $net $index $x_min $x_max]
        }
    }
    set index [llength $track_ends]
    foreach net $outer {
        lappend placed [list $net $index {*}[lrange [lsearch -inline -index 0 $intervals $net] 1 2]]
        incr index
    }

    set tracks [dict create]
    foreach track $placed {
        lassign $track net index x_min x_max
        set y [grid [expr {$y_edge + $side * ($track_margin + $index * $track_pitch)}]]
        dict set tracks $net [list $y $x_min $x_max]
        rect m3 [expr {$x_min - 0.3}] [expr {$y - 0.2}] [expr {$x_max + 0.3}] [expr {$y + 0.2}]
    }

    set last_via [dict create]
    foreach stub [lsort -real -index 1 $stubs] {
        lassign $stub net x y0 layer
        set y [lindex [dict get $tracks $net] 0]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y
            via1 $x $y
        } else {
            rect m2 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] $y
        }

        # Stubs of one net closer than two via2 pitches share the via2 to their left.
        if {[dict exists $last_via $net] && $x - [dict get $last_via $net] < 0.6} {
            rect m2 [dict get $last_via $net] [expr {$y - 0.19}] $x [expr {$y + 0.19}]
        } else {
            via2 $x $y
            dict set last_via $net $x
        }
    }
    return $tracks
}

# metal4 strap joining one net's tracks in two channels
proc strap {x y1 y2} {
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via3 $x $y1
    via3 $x $y2
}

# Label each port on its metal3 track, in the schematic's order.
proc ports {tracks names} {
    set index 1
    foreach net $names {
        lassign [dict get $tracks $net] y x_min x_max
        set x [grid [expr {$x_min - 0.2}]]
        box values ${x}um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.1}]]um
        label $net c metal3
        port make $index
        incr index
    }
}

# The cell is written flat. Rings of unequal height share sides, and only a flat cell
# gets one array of contact cuts along each shared side.
proc finish {cell} {
    global out_dir
    load ${cell}_devices
    flatten $cell
    load $cell
    gds write $out_dir/$cell.gds
}

proc start {cell} {
    load ${cell}_devices
    box values 0 0 0 0
    return ${cell}_devices
}

# phase detector

proc phase_detector {} {
    set cell [start hunil_phase_detector]
    set pfets {
        {xup_p1 pfet 0.84 0.15 up_hold rst vdd}
        {xup_p2 pfet 0.84 0.15 up_x ref up_hold}
        {xup_clear pfet 0.42 0.15 up_b ref vdd}
        {xup_p3 pfet 0.84 0.15 up_b up_x vdd}
        {xup_bp pfet 8 0.15 up up_b vdd}
        {xrst_p1 pfet 1.68 0.15 rst_mid up_b vdd}
        {xrst_p2 pfet 1.68 0.15 rst dn_b rst_mid}
        {xdn_bp pfet 8 0.15 dn dn_b vdd}
        {xdn_p3 pfet 0.84 0.15 dn_b dn_x vdd}
        {xdn_clear pfet 0.42 0.15 dn_b vco vdd}
        {xdn_p2 pfet 0.84 0.15 dn_x vco dn_hold}
        {xdn_p1 pfet 0.84 0.15 dn_hold rst vdd}
    }
    set nfets {
        {xup_n1 nfet 0.42 0.15 up_x rst vss}
        {xup_n2 nfet 0.84 0.15 up_b ref up_stack}
        {xup_n3 nfet 0.84 0.15 up_stack up_x vss}
        {xup_bn nfet 2 0.15 up up_b vss}
        {xrst_n1 nfet 0.42 0.15 rst up_b vss}
        {xrst_n2 nfet 0.42 0.15 rst dn_b vss}
        {xdn_bn nfet 2 0.15 dn dn_b vss}
        {xdn_n3 nfet 0.84 0.15 dn_stack dn_x vss}
        {xdn_n2 nfet 0.84 0.15 dn_b vco dn_stack}
        {xdn_n1 nfet 0.42 0.15 dn_x rst vss}
    }
    lassign [mos_row $cell $pfets 0 0 1] stubs x
    lassign [mos_row $cell $nfets [expr {$x + 1.5}] 0 1 $stubs] stubs x
    set tracks [channel $stubs 0 1]
    ports $tracks {vdd vss vco ref up dn}
    finish hunil_phase_detector
}

# filter

# One high-po generator cell holds both resistors, each split in two series halves of
# 31.5 um and interleaved as up, dn, dn, up. The MIM capacitors sit on either side.
proc filter {} {
    set cell [start hunil_filter]
    set resistor [generated_cell sky130_fd_pr__res_high_po_0p69 {w 0.69 l 31.5 nx 4 guard 1}]
    set capacitor [generated_cell sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}]
    place $cell [list $resistor xr] 0 0
    place $cell [list $capacitor xc_dn] -15.5 -6.4
    place $cell [list $capacitor xc_up] 15.5 -6.4

    # resistor ends, from the generator's pitch of 1.17 um and contacts 16.75 um off centre
    set end 16.75
    set columns {-1.755 -0.585 0.585 1.755}
    set ring 18.395

    # lower ends: dn halves on metal1, up halves on metal2 over them
    rect m1 -0.585 [expr {-$end - 0.3}] 0.585 [expr {-$end + 0.3}]
    via1 -1.755 -$end
    via1 1.755 -$end
    rect m2 -1.755 [expr {-$end - 0.13}] 1.755 [expr {-$end + 0.13}]

    # upper ends up, dn_f, dn, up_f; ring tap at its corner
    set stubs {}
    foreach x $columns net {up dn_f dn up_f} {
        lappend stubs [list $net $x $end m1]
    }
    mcon -2.665 $ring
    lappend stubs [list vss -2.665 $ring m1]

    # plates: top plates on metal4 to their tracks, bottom plates on metal3 to vss
    set tracks [channel $stubs $ring 1 {vss -27.0 vss 27.0 dn_f -15.5 up_f 15.5}]
    set vss_y [lindex [dict get $tracks vss] 0]
    foreach x {-15.5 15.5} net {dn_f up_f} {
        set y [lindex [dict get $tracks $net] 0]
        rect m4 [expr {$x - 1.0}] -6.4 [expr {$x + 1.0}] [expr {$y + 0.2}]
        via3 $x $y
        rect m3 [expr {$x - 7.0}] -6.4 [expr {$x - 2.0}] [expr {$vss_y + 0.2}]
    }
    ports $tracks {vss up dn up_f dn_f}
    finish hunil_filter
}

# comparator

# The input pair is a common-centroid array of w=3 l=1 units, A (inp) and B (inn), in two
# rows, ABBA over BAAB, with a dummy at each end. The upper row faces the main channel and
# the lower one a channel of its own below, joined by metal4 straps at the left.
proc comparator {} {
    global strap_pitch
    set cell [start hunil_comparator]
    set dummy {pfet 3 1 vdd vdd vdd}
    set unit_a {pfet 3 1 pre_n inp tail}
    set unit_b {pfet 3 1 pre_p inn tail}
    set upper [list [list xdummy1 {*}$dummy] [list xin_p1 {*}$unit_a] [list xin_n1 {*}$unit_b] \
        [list xin_n2 {*}$unit_b] [list xin_p2 {*}$unit_a] [list xdummy2 {*}$dummy]]
    set lower [list [list xdummy3 {*}$dummy] [list xin_n3 {*}$unit_b] [list xin_p3 {*}$unit_a] \
        [list xin_p4 {*}$unit_a] [list xin_n4 {*}$unit_b] [list xdummy4 {*}$dummy]]
    set pfets {
        {xtail pfet 4 1 tail pbias vdd}
        {xl_cc pfet 0.42 0.15 node_a clk vdd}
        {xl_ca pfet 0.42 0.15 set_n clk vdd}
        {xl_pa pfet 1 0.15 set_n reset_n vdd}
        {xl_pb pfet 1 0.15 reset_n set_n vdd}
        {xl_cb pfet 0.42 0.15 reset_n clk vdd}
        {xl_cd pfet 0.42 0.15 node_b clk vdd}
        {xsr_p1 pfet 0.42 0.15 q set_n vdd}
        {xsr_p2 pfet 0.42 0.15 q qb vdd}
        {xsr_p4 pfet 0.42 0.15 qb q vdd}
        {xsr_p3 pfet 0.42 0.15 qb reset_n vdd}
        {xout_p pfet 2 0.15 out qb vdd}
    }
    set nfets {
        {xload_dp nfet 2 2 pre_p pre_p vss}
        {xload_xn nfet 2 2.4 pre_n pre_p vss}
        {xload_xp nfet 2 2.4 pre_p pre_n vss}
        {xload_dn nfet 2 2 pre_n pre_n vss}
        {xl_ina nfet 4 0.3 node_a pre_p ltail}
        {xl_tail nfet 2 0.15 ltail clk vss}
        {xl_inb nfet 4 0.3 node_b pre_n ltail}
        {xl_na nfet 1 0.15 set_n reset_n node_a}
        {xl_nb nfet 1 0.15 reset_n set_n node_b}
        {xsr_n1 nfet 1 0.15 q_mid set_n vss}
        {xsr_n2 nfet 1 0.15 q qb q_mid}
        {xsr_n4 nfet 1 0.15 qb q qb_mid}
        {xsr_n3 nfet 1 0.15 qb_mid reset_n vss}
        {xout_n nfet 1 0.15 out qb vss}
    }
    lassign [mos_geometry pfet 3 1] unit_gx unit_half_gy
    set lower_edge [expr {-4 * $unit_half_gy}]
    lassign [mos_row $cell $upper 0 0 1] stubs x
    lassign [mos_row $cell $pfets $x 0 1 $stubs] stubs x
    lassign [mos_row $cell $nfets [expr {$x + 1.5}] 0 1 $stubs] stubs x
    lassign [mos_row $cell $lower 0 $lower_edge -1] lower_stubs

    set shared {vdd tail pre_n pre_p inp inn}
    set extra {}
    set strap_x {}
    set index 0
    foreach net $shared {
        set xs [expr {-1.2 - $index * $strap_pitch}]
        lappend strap_x $xs
        lappend extra $net $xs
        incr index
    }
    # The clock runs on the outermost track. Packed with the rest it ran between node_a and
    # pre_p and coupled over 3 fF into each, against 0.2 fF into node_b and pre_n. Its empty
    # place keeps the other tracks where they were, because packing set_n into it unbalanced
    # the latch by about 1 mV.
    set tracks [channel $stubs 0 1 $extra {clk}]
    set lower_tracks [channel $lower_stubs $lower_edge -1 $extra]
    foreach net $shared xs $strap_x {
        strap $xs [lindex [dict get $lower_tracks $net] 0] [lindex [dict get $tracks $net] 0]
    }
    ports $tracks {vdd vss inp inn clk pbias out}
    finish hunil_comparator
}

if {[catch {
    phase_detector
    filter
    comparator
} message]} {
    puts stderr "decision_path.tcl: $message"
    exit 1
}
quit -noprompt
