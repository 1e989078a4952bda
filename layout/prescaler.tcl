# Prescaler layout

file delete -force build/layout
file mkdir build/layout
cd build/layout
drc off
units microns
snap internal
load prescaler -silent
cellname delete (UNNAMED)

# Floorplan (um)
set pitch 1.3
set first_column 1.1
set width 27.1
set vss_rail {0.0 0.6}
set vdd_rail {10.02 10.62}
set nmos_top 2.5
set pmos_bottom 5.72
set nwell_box {0.0 5.12 27.1 10.82}

# Routing tracks (met2 centres), ck alone on K1 below the other channel tracks
set track_y {B2 1.6 B1 2.1 K1 2.86 K2 3.36 K3 3.86 K4 4.36 K5 4.86 K6 5.36 T1 6.12 T2 6.62}

proc column_x {index} {
    global pitch first_column
    return [expr {$first_column + ($index - 1) * $pitch}]
}

proc gap_x {index} {
    global pitch
    return [expr {[column_x $index] + $pitch / 2.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {name type w x y gate_side} {
    if {$gate_side eq "top"} {
        set topc 1
        set botc 0
    } else {
        set topc 0
        set botc 1
    }
    # Generate at the box, then place by the cell origin with getcell, because gencell puts the
    # lower-left corner at the box. Callers shift the origin by -0.155 um (NMOS) or +0.18 um (PMOS),
    # because the generator centres a device with one gate contact on its bounding box.
    box values 0 0 0 0
    magic::gencell sky130::$type ${name}_tmp w $w l 0.15 nf 1 guard 0 topc $topc botc $botc
    set def [instance list celldef ${name}_tmp]
    select cell ${name}_tmp
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# Draw one via1 with its met1 and met2 pads
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Columns: PMOS (name W left right), NMOS (name W left right), shared gate net
set columns {
    {MP3Q 1.5 q3b vdd    MN3Q  0.84 q3b f3     y3}
    {MP3Y 1.0 y3 vdd     MN3QC 0.84 f3 vss     ck}
    {{}   0   {} {}      MN3Y  1.5 y3 e3       x3}
    {MP31 1.5 x3 a3      MN3YC 1.5 e3 vss      ck}
    {MP34 1.5 a3 vdd     MN33  1.26 g3 vss     mc}
    {MP33 1.5 a3 vdd     MN32  1.26 g3 d3      q1b}
    {MP32 1.5 a3 vdd     MN31  1.26 d3 x3      q2}
    {MP41 1.26 vdd q2b   MN41  0.84 vss q2b    q2}
    {MP13 1.5 vdd a1     MN12  1.26 vss d1     q3b}
    {MP12 1.5 vdd a1     MN11  1.26 d1 x1      q2b}
    {MP11 1.5 a1 x1      MN1YC 1.5 vss e1      ck}
    {{}   0   {} {}      MN1Y  1.5 e1 y1       x1}
    {MP1Y 1.0 vdd y1     MN1QC 0.84 vss f1     ck}
    {MP1Q 1.5 vdd q1b    MN1Q  0.84 f1 q1b     y1}
    {MP22 1.5 vdd a2     MN21  1.0 vss x2      q1b}
    {MP21 1.5 a2 x2      MN2YC 1.5 vss e2      ck}
    {{}   0   {} {}      MN2Y  1.5 e2 y2       x2}
    {MP2Y 1.0 vdd y2     MN2QC 1.68 vss f2     ck}
    {MP2Q 2.0 vdd q2     MN2Q  1.68 f2 q2      y2}
    {MP42 4.0 vdd ps_out MN42  1.5 vss ps_out  q2}
}

# Track of each net above the PMOS, in the channel and below the NMOS
set top_track {
    q3b T1 y3 T1 x3 T2 a3 T1 q2b T1 a1 T1 x1 T2 y1 T1 q1b T1 a2 T1 x2 T2 y2 T1 q2 T1 ps_out T1
}
set channel_track {
    ck K1 mc K2 q2b K2 q1b K3 y3 K4 x3 K4 x1 K4 y1 K4 x2 K4 y2 K4 q2 K5 q3b K6
}
set bottom_track {
    q3b B1 f3 B2 y3 B1 e3 B2 g3 B1 d3 B2 x3 B1 q2b B2 d1 B1 x1 B2 e1 B1 y1 B2 f1 B1 q1b B2
    x2 B1 e2 B2 y2 B1 f2 B2 q2 B1 ps_out B2
}

# Nets that cross from the PMOS to the NMOS, and the gap they cross in (gap 0 is left of the first column)
set feedthrough {q3b 0 y3 1 x3 7 q2b 8 x1 11 y1 12 q1b 14 x2 16 y2 17 q2 19 ps_out 20}

# Collect the pins of each track as {net track} -> x list
set pins [dict create]
proc add_pin {net track x} {
    global pins
    dict lappend pins [list $net $track] $x
}

# Place devices and draw their stubs
puts "layout: placing [llength $columns] columns"
set vss_middle [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
set vdd_middle [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
set index 0
foreach column $columns {
    incr index
    lassign $column pname pw pleft pright nname nw nleft nright gate
    set x [column_x $index]

    # Place the NMOS top-aligned, gate contact towards the channel
    set ny [expr {$nmos_top - $nw / 2.0}]
    place $nname sky130_fd_pr__nfet_01v8_lvt $nw $x [expr {$ny + 0.155}] top
    foreach net [list $nleft $nright] offset {-0.22 0.22} {
        set sx [expr {$x + $offset}]
        if {$net eq "vss"} {
            set y2 $vss_middle
        } else {
            set track [dict get $bottom_track $net]
            set y2 [dict get $track_y $track]
            via $sx $y2
            add_pin $net $track $sx
        }
        rect metal1 [expr {$sx - 0.115}] [expr {$y2 - 0.1}] [expr {$sx + 0.115}] $ny
    }
    set gate_low [expr {$nmos_top + 0.275}]
    set channel [dict get $channel_track $gate]
    set channel_y [dict get $track_y $channel]
    via $x $channel_y
    add_pin $gate $channel $x

    # Place the PMOS bottom-aligned, gate contact towards the channel
    if {$pname ne ""} {
        set py [expr {$pmos_bottom + $pw / 2.0}]
        place $pname sky130_fd_pr__pfet_01v8 $pw $x [expr {$py - 0.18}] bottom
        foreach net [list $pleft $pright] offset {-0.22 0.22} {
            set sx [expr {$x + $offset}]
            if {$net eq "vdd"} {
                set y2 $vdd_middle
            } else {
                set track [dict get $top_track $net]
                set y2 [dict get $track_y $track]
                via $sx $y2
                add_pin $net $track $sx
            }
            rect metal1 [expr {$sx - 0.115}] $py [expr {$sx + 0.115}] [expr {$y2 + 0.1}]
        }
        set gate_high [expr {$pmos_bottom - 0.32}]
    } else {
        set gate_high $channel_y
    }

    # Join the gate contacts
    rect metal1 [expr {$x - 0.145}] [expr {$gate_low - 0.115}] [expr {$x + 0.145}] [expr {$gate_high + 0.115}]
}

# Draw the feedthroughs between the rows
puts "layout: [dict size $feedthrough] feedthroughs and the tracks"
dict for {net gap} $feedthrough {
    set x [gap_x $gap]
    set ys {}
    foreach table [list $top_track $channel_track $bottom_track] {
        if {[dict exists $table $net]} {
            set track [dict get $table $net]
            set y [dict get $track_y $track]
            via $x $y
            add_pin $net $track $x
            lappend ys $y
        }
    }
    set ys [lsort -real $ys]
    rect metal1 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.215}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.215}]
}

# Bring ck and mc to the left edge
add_pin ck K1 0.2
add_pin mc K2 0.2

# Draw each track from its first pin to its last
dict for {key xs} $pins {
    lassign $key net track
    set xs [lsort -real $xs]
    set y [dict get $track_y $track]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# Draw the rails over their taps
proc rail {range diffusion contact} {
    global width
    lassign $range low high
    rect metal1 0 $low $width $high
    rect $diffusion 0.3 [expr {$low + 0.1}] [expr {$width - 0.3}] [expr {$high - 0.1}]
    rect locali 0.37 [expr {$low + 0.135}] [expr {$width - 0.37}] [expr {$high - 0.135}]
    rect $contact 0.45 [expr {$low + 0.215}] [expr {$width - 0.45}] [expr {$high - 0.215}]
    rect viali 0.45 [expr {$low + 0.215}] [expr {$width - 0.45}] [expr {$high - 0.215}]
}
puts "layout: rails and taps"
rail $vss_rail psubdiff psubdiffcont
rect nwell {*}$nwell_box
rail $vdd_rail nsubdiff nsubdiffcont

# Label ports and state nets
proc pin_label {name layer x1 y1 x2 y2 {port ""}} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port ne ""} {
        port make $port
    }
}
set ck_y [dict get $track_y K1]
set mc_y [dict get $track_y K2]
set ps_out_x [gap_x 20]
pin_label vdd metal1 0.2 [expr {[lindex $vdd_rail 0] + 0.1}] 1.0 [expr {[lindex $vdd_rail 1] - 0.1}] 1
pin_label vss metal1 0.2 [expr {[lindex $vss_rail 0] + 0.1}] 1.0 [expr {[lindex $vss_rail 1] - 0.1}] 2
pin_label ck metal2 0.1 [expr {$ck_y - 0.1}] 0.5 [expr {$ck_y + 0.1}] 3
pin_label mc metal2 0.1 [expr {$mc_y - 0.1}] 0.5 [expr {$mc_y + 0.1}] 4
pin_label ps_out metal1 [expr {$ps_out_x - 0.1}] 3.0 [expr {$ps_out_x + 0.1}] 3.2 5
foreach {net track gap} {q1b K3 10 q2 K5 12 q3b K6 4 q2b K2 9} {
    set x [gap_x $gap]
    set y [dict get $track_y $track]
    pin_label $net metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Write the views
select top cell
writeall force
gds write prescaler.gds
puts "layout: wrote build/layout/prescaler.mag and prescaler.gds"
quit -noprompt
