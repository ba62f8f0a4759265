# device sizes as in xschem/tune_unit.sch (total width and length in um, and fingers)
array set size {
    pair_a   {15.6  0.5 4}
    tail_a   {26    2   2}
    degen_a  {3.84  4   1}
    pair_b   {20.8  0.5 4}
    tail_b   {34.68 2   2}
    degen_b  {5.12  4   1}
    q_pair   {1.3   4   1}
    q_tail   {2.6   2   1}
    bias     {10    2   1}
    pb_sink  {26    2   2}
    pb_diode {26    2   4}
    load     {49.8  2   8}
    cm_load  {52    2   8}
    cm_diode {52    2   8}
    cm_pair  {5.2   1   1}
    cm_tail  {13    2   2}
}
set cap_side 31

# placement pitches in um
set inst_gap 0.6
set group_gap 2.0
set track_pitch 0.6
set trunk_pitch 1.0
set cap_gap 2.0

# geometry of the kit's generators with guard 0, topc 1 and botc 0: diffusion offset from the
# instance's lower left, gate contact above the diffusion; fingers repeat every l + 0.29 um and
# the contact columns sit 0.145 um inside the diffusion
array set diff_offset {n {0 0.13} p {0.18 0.31}}
array set gate_contact {n 0.275 p 0.32}
array set model {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8}

proc internal {um} { return [expr {round($um * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
        [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
    sky130::via${level}_draw
}
proc lmax {values} { return [tcl::mathfunc::max {*}$values] }
proc lmin {values} { return [tcl::mathfunc::min {*}$values] }

# finger width on the 10 nm grid, and fingers in each of the parts a device is drawn in
proc finger_width {group} {
    lassign $::size($group) w l nf
    return [expr {round(double($w) / $nf * 100) / 100.0}]
}
proc fingers {group parts} {
    set nf [lindex $::size($group) 2]
    if {$nf % $parts} { error "$group: $nf fingers do not split into $parts equal parts" }
    return [expr {$nf / $parts}]
}
proc inst_width {kind group parts} {
    set l [lindex $::size($group) 1]
    set width [expr {[fingers $group $parts] * ($l + 0.29) + 0.29}]
    if {$kind eq "p"} { set width [expr {$width + 0.36}] }
    return $width
}

# instances side by side, centred on x; each is {name group parts even_net odd_net gate_net},
# with source and drain columns counted from the left
proc pack {kind center entries} {
    set total [expr {-$::inst_gap}]
    foreach entry $entries {
        lassign $entry name group parts
        set total [expr {$total + [inst_width $kind $group $parts] + $::inst_gap}]
    }
    set x [expr {round(($center - $total / 2) * 200) / 200.0}]
    set placed {}
    foreach entry $entries {
        lassign $entry name group parts
        lappend placed [linsert $entry end $x]
        set x [expr {$x + [inst_width $kind $group $parts] + $::inst_gap}]
    }
    return $placed
}
proc extent {kind placed} {
    lassign [lindex $placed end] name group parts
    return [list [lindex $placed 0 end] [expr {[lindex $placed end end] + [inst_width $kind $group $parts]}]]
}
proc width {kind entries} {
    lassign [extent $kind [pack $kind 0 $entries]] x0 x1
    return [expr {$x1 - $x0}]
}

# one m2 track, out to the net's trunks
proc track {net y xs} {
    if {[info exists ::trunk_x($net)]} {
        foreach x $::trunk_x($net) {
            lappend xs $x
            via 2 $x $y
            lappend ::trunk_y($net) $y
        }
    }
    rect m2 [expr {[lmin $xs] - 0.3}] [expr {$y - 0.15}] [expr {[lmax $xs] + 0.3}] [expr {$y + 0.15}]
    set ::track_at($net) [list [lmin $xs] $y]
}

# substrate or well tap strip with its metal1, ends stacked up to the supply trunks
proc tap {kind net y} {
    lassign $::trunk_x($net) x0 x1
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    rect $diffusion [expr {$x0 - 0.62}] $y [expr {$x1 + 0.62}] [expr {$y + 0.41}]
    rect $contact [expr {$x0 - 0.5}] [expr {$y + 0.12}] [expr {$x1 + 0.5}] [expr {$y + 0.29}]
    rect li [expr {$x0 - 0.58}] [expr {$y + 0.12}] [expr {$x1 + 0.58}] [expr {$y + 0.29}]
    rect mcon [expr {$x0 - 0.5}] [expr {$y + 0.12}] [expr {$x1 + 0.5}] [expr {$y + 0.29}]
    rect m1 [expr {$x0 - 0.56}] [expr {$y + 0.06}] [expr {$x1 + 0.56}] [expr {$y + 0.35}]
    foreach x [list $x0 $x1] {
        via 1 $x [expr {$y + 0.205}]
        via 2 $x [expr {$y + 0.205}]
        lappend ::trunk_y($net) [expr {$y + 0.205}]
    }
}

# one row: tap, source and drain tracks, devices, gate tracks; returns the next row's base
proc row {kind y sd_nets gate_nets placed} {
    tap $kind [expr {$kind eq "n" ? "vss" : "vdd"}] $y
    lassign $::diff_offset($kind) dx dy
    set first_track [expr {$y + 0.8}]
    set diff_bottom [expr {$first_track + ([llength $sd_nets] - 1) * $::track_pitch + 0.35}]
    set inst_y [expr {$diff_bottom - $dy}]

    set contact_top 0
    foreach inst $placed {
        lassign $inst name group parts even odd gate x
        set finger [finger_width $group]
        box values [internal $x] [internal $inst_y] [internal $x] [internal $inst_y]
        magic::gencell sky130::$::model($kind) $name w $finger l [lindex $::size($group) 1] \
            nf [fingers $group $parts] guard 0 topc 1 botc 0
        set contact_top [lmax [list $contact_top [expr {$diff_bottom + $finger + $::gate_contact($kind)}]]]
    }

    foreach net [concat $sd_nets $gate_nets] { set pins($net) {} }
    foreach inst $placed {
        lassign $inst name group parts even odd gate x
        set l [lindex $::size($group) 1]
        set nf [fingers $group $parts]
        set pitch [expr {$l + 0.29}]
        set left [expr {$x + $dx}]

        # source and drain columns down to their tracks
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $odd : $even}]
            set column_x [expr {$left + 0.145 + $k * $pitch}]
            set track_y [expr {$first_track + [lsearch -exact $sd_nets $net] * $::track_pitch}]
            rect m1 [expr {$column_x - 0.115}] [expr {$track_y - 0.13}] \
                [expr {$column_x + 0.115}] [expr {$diff_bottom + 0.1}]
            via 1 $column_x $track_y
            lappend pins($net) $column_x
        }

        # gate contacts joined along their own height, then a narrow strap up to the gate track;
        # a bar over 3 um in both directions would need 0.28 um to the drain columns
        set pad [expr {$diff_bottom + [finger_width $group] + $::gate_contact($kind)}]
        set track_y [expr {$contact_top + [lsearch -exact $gate_nets $gate] * $::track_pitch}]
        set bar_left [expr {$left + 0.31}]
        set bar_right [expr {$left + 0.27 + ($nf - 1) * $pitch + $l}]
        set gate_x [expr {round(($bar_left + $bar_right) * 100) / 200.0}]
        rect m1 $bar_left [expr {$pad - 0.115}] $bar_right [expr {$pad + 0.115}]
        rect m1 [expr {$gate_x - 0.2}] [expr {$pad - 0.115}] [expr {$gate_x + 0.2}] [expr {$track_y + 0.13}]
        via 1 $gate_x $track_y
        lappend pins($gate) $gate_x
    }

    foreach net $sd_nets {
        track $net [expr {$first_track + [lsearch -exact $sd_nets $net] * $::track_pitch}] $pins($net)
    }
    foreach net $gate_nets {
        track $net [expr {$contact_top + [lsearch -exact $gate_nets $net] * $::track_pitch}] $pins($net)
    }
    return [expr {$contact_top + ([llength $gate_nets] - 1) * $::track_pitch + 0.5}]
}

cellname create tune_unit
load tune_unit
units internal

# floorplan: capacitors along the bottom, nmos rows above, pmos rows in one well on top
set cap_width [expr {$cap_side + 1.86}]
set cap_height [expr {$cap_side + 0.4}]
set center [expr {$cap_width + $cap_gap / 2}]

# pairs and tails in two parts each, ABBA, with the degeneration between the inner tails
set tails_a {
    {TA1a tail_a 2 sa1 vss ibias}
    {TA2a tail_a 2 sa2 vss ibias}
    {MRA degen_a 1 sa1 sa2 vtn}
    {TA2b tail_a 2 vss sa2 ibias}
    {TA1b tail_a 2 vss sa1 ibias}
}
set tails_b {
    {TB1a tail_b 2 sb1 vss ibias}
    {TB2a tail_b 2 sb2 vss ibias}
    {MRB degen_b 1 sb1 sb2 vtn}
    {TB2b tail_b 2 vss sb2 ibias}
    {TB1b tail_b 2 vss sb1 ibias}
}
set pair_a {
    {MA1a pair_a 2 sa1 out_n a_p}
    {MA2a pair_a 2 sa2 out_p a_n}
    {MA2b pair_a 2 sa2 out_p a_n}
    {MA1b pair_a 2 sa1 out_n a_p}
}
# B has out_p outside, so that each output has the long drain track in one pair
set pair_b {
    {MB2a pair_b 2 sb2 out_p b_n}
    {MB1a pair_b 2 sb1 out_n b_p}
    {MB1b pair_b 2 sb1 out_n b_p}
    {MB2b pair_b 2 sb2 out_p b_n}
}

# each pair is centred over its tails, so the two share one centroid
set half_span [expr {[lmax [lmap entries [list $tails_a $tails_b $pair_a $pair_b] {
    width n $entries}]] / 2 + $group_gap / 2}]
set center_a [expr {$center - $half_span}]
set center_b [expr {$center + $half_span}]
set bias {MB0 bias 1 ibias vss ibias}
set sink {NP pb_sink 1 vss pb ibias}
set tail_row [concat \
    [pack n [expr {$center_a - [width n $tails_a] / 2 - $group_gap - [width n [list $bias]] / 2}] [list $bias]] \
    [pack n $center_a $tails_a] [pack n $center_b $tails_b] \
    [pack n [expr {$center_b + [width n $tails_b] / 2 + $group_gap + [width n [list $sink]] / 2}] [list $sink]]]
set pair_row [concat [pack n $center_a $pair_a] [pack n $center_b $pair_b]]

set q_row [pack n $center {
    {MQ1 q_pair 1 out_n sq out_p}
    {TQ q_tail 1 sq vss vqn}
    {MQ2 q_pair 1 sq out_p out_n}
}]
set cm_row [pack n $center {
    {TC1 cm_tail 1 vss sc1 ibias}
    {XC1 cm_pair 1 cmx sc1 out_p}
    {XC2 cm_pair 1 cmy sc1 vcm}
    {XC4 cm_pair 1 sc2 cmy vcm}
    {XC3 cm_pair 1 sc2 cmx out_n}
    {TC2 cm_tail 1 sc2 vss ibias}
}]
set px_row [pack p $center {
    {PBa pb_diode 2 vdd pb pb}
    {PXa cm_diode 2 vdd cmx cmx}
    {PYa cm_diode 2 vdd cmy cmy}
    {PYb cm_diode 2 vdd cmy cmy}
    {PXb cm_diode 2 vdd cmx cmx}
    {PBb pb_diode 2 vdd pb pb}
}]
set pc_row [pack p $center {
    {PC1a cm_load 2 vdd out_p cmy}
    {PC2a cm_load 2 vdd out_n cmy}
    {PC2b cm_load 2 vdd out_n cmy}
    {PC1b cm_load 2 vdd out_p cmy}
}]
# the loads have out_n outside, the mirror of the common-mode loads below
set pl_row [pack p $center {
    {PL2a load 2 vdd out_n pb}
    {PL1a load 2 vdd out_p pb}
    {PL1b load 2 vdd out_p pb}
    {PL2b load 2 vdd out_n pb}
}]

# trunks on metal3, the supplies just outside the widest row of their kind; the outputs
# keep 2.5 um from other trunks so that their coupling stays small and alike
set n_half [lmax [concat {*}[lmap placed [list $tail_row $q_row $cm_row] {
    lmap x [extent n $placed] { expr {abs($x - $center)} }}]]]
set p_half [lmax [concat {*}[lmap placed [list $px_row $pc_row $pl_row] {
    lmap x [extent p $placed] { expr {abs($x - $center)} }}]]]
set trunk_x(vss) [list [expr {$center - $n_half - 1.5}] [expr {$center + $n_half + 1.5}]]
set trunk_x(vdd) [list [expr {$center - $p_half - 1.5}] [expr {$center + $p_half + 1.5}]]
set trunk_x(out_p) [expr {$center - 4 * $trunk_pitch}]
set trunk_x(out_n) [expr {$center + 4 * $trunk_pitch}]
set trunk_x(cmx) [expr {$center - 1.5 * $trunk_pitch}]
set trunk_x(cmy) [expr {$center + 1.5 * $trunk_pitch}]
set trunk_x(ibias) [expr {$center - 0.5 * $trunk_pitch}]
set trunk_x(pb) [expr {$center + 0.5 * $trunk_pitch}]
set trunk_x(sa1) [expr {$center_a - $trunk_pitch / 2}]
set trunk_x(sa2) [expr {$center_a + $trunk_pitch / 2}]
set trunk_x(sb1) [expr {$center_b - $trunk_pitch / 2}]
set trunk_x(sb2) [expr {$center_b + $trunk_pitch / 2}]

# rows, bottom up; the common-mode loads and the loads swap their output tracks
set y [expr {$cap_height + 2.8}]
set y [row n $y {out_n sq out_p vss} {out_p vqn out_n} $q_row]
set y [row n $y {ibias sa1 sa2 vss sb1 sb2 pb} {ibias vtn} $tail_row]
set y [row n $y {sa1 out_n sb1 sa2 out_p sb2} {a_p a_n b_p b_n} $pair_row]
set y [row n $y {cmx sc1 vss sc2 cmy} {out_p vcm out_n ibias} $cm_row]
set well_bottom [expr {$y - 0.3}]
set y [row p $y {vdd cmx cmy pb} {pb cmx cmy} $px_row]
set y [row p $y {vdd out_p out_n} {cmy} $pc_row]
set y [row p $y {vdd out_n out_p} {pb} $pl_row]
lassign $trunk_x(vdd) x0 x1
rect nwell [expr {$x0 - 0.9}] $well_bottom [expr {$x1 + 0.9}] [expr {$y + 0.2}]

# capacitors side by side, their bottom-plate contacts outside; the left one is mirrored.
# The generator stops at 30 um a side unless its limits are raised to the schematic's size.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCP w $cap_side l $cap_side wmax $cap_side lmax $cap_side
select cell XCP
sideways
box values [internal [expr {$cap_width + $cap_gap}]] 0 [internal [expr {$cap_width + $cap_gap}]] 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCN w $cap_side l $cap_side wmax $cap_side lmax $cap_side
select clear

# top plates, through via3 from the output trunks, whose ends keep the 1.34 um that
# unrelated metal3 needs from the capm
set plate_via [expr {$cap_height + 1.7}]
foreach net {out_p out_n} {
    set x $trunk_x($net)
    rect m4 [expr {$x - 0.5}] [expr {$cap_side - 1.5}] [expr {$x + 0.5}] [expr {$plate_via + 0.3}]
    lappend trunk_y($net) $plate_via
}
via 3 $trunk_x(out_p) $plate_via
via 3 $trunk_x(out_n) $plate_via

# bottom plates on the ground trunks
foreach x $trunk_x(vss) { lappend trunk_y(vss) [expr {$cap_height - 1.0}] }

# trunks
foreach net [array names trunk_y] {
    set ys $trunk_y($net)
    set half [expr {$net in {vss vdd} ? 0.5 : 0.2}]
    foreach x $trunk_x($net) {
        rect m3 [expr {$x - $half}] [expr {[lmin $ys] - 0.3}] [expr {$x + $half}] [expr {[lmax $ys] + 0.3}]
    }
}

# ports, in the schematic's order
set ports {a_p a_n b_p b_n out_p out_n vtn vqn vcm ibias vdd vss}
set index 0
foreach net $ports {
    incr index
    if {[info exists trunk_x($net)]} {
        set x [lindex $trunk_x($net) 0]
        set y [expr {[lmax $trunk_y($net)] - 0.1}]
        set layer metal3
    } else {
        lassign $track_at($net) x y
        set layer metal2
    }
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

# internal nets named as in the schematic, for the benches that probe them
foreach net [lsort [array names track_at]] {
    if {$net in $ports} { continue }
    lassign $track_at($net) x y
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c metal2
}

select top cell
puts "tune_unit: [join [lmap v [box size] { format %.2f [expr {$v / 200.0}] }] { x }] um"
gds write tune_unit.gds
quit -noprompt
