# sr_latch layout, set half on the left and reset half mirrored on the right

load sr_latch -silent
snap internal

# The PMOS row hangs from the vdd rail and the NMOS row stands on the vss rail, one column per
# gate, with each device in its own guard ring as the body tap.
set top 13.6
set bottom_jog 4.8
set track_qb_cross 5.4
set track_q_cross 6.1
set track_main 6.8
set top_jog 7.5

source layout/rows.tcl

proc gate_line {x wp wn} {
    wire metal1 0.2 [list $x [pmos_gate $wp] $x [nmos_gate $wn]]
}

# drain line from a PMOS strip to an NMOS strip, clear of the gate line in the channel
proc drain_line {xp yp xc xn yn} {
    via1 $xp $yp
    via1 $xn $yn
    wire metal2 0.2 [list $xp $yp $xp $::top_jog $xc $::top_jog $xc $::bottom_jog $xn $::bottom_jog $xn $yn]
}

# one latch half, s = -1 for the set side and +1 for the reset side
proc half {s prefix input output load} {
    set column_b [expr {$s * 1.14}]
    set column_a [expr {$s * 3.42}]
    set column_load [expr {$s * 5.70}]
    pmos ${prefix}pb 1 1 $column_b
    pmos ${prefix}pa 4 1 $column_a
    pmos ${load}p 0.84 1 $column_load
    nmos ${prefix}nb 3 $column_b
    nmos ${prefix}na 2 $column_a
    nmos ${load}n 0.42 $column_load

    pmos_source [expr {$column_b - $s * 0.32}]
    pmos_source [expr {$column_a + $s * 0.32}]
    pmos_source [expr {$column_load - $s * 0.32}]
    nmos_source [expr {$column_a + $s * 0.22}]
    nmos_source [expr {$column_load - $s * 0.22}]

    # parallel PMOS drains and the NMOS stack node
    set ybar [pmos_mid 1]
    via1 [expr {$column_b + $s * 0.32}] $ybar
    via1 [expr {$column_a - $s * 0.32}] $ybar
    wire metal2 0.26 [list [expr {$column_b + $s * 0.32}] $ybar [expr {$column_a - $s * 0.32}] $ybar]
    set ymid [nmos_mid 2]
    via1 [expr {$column_b + $s * 0.22}] $ymid
    via1 [expr {$column_a - $s * 0.22}] $ymid
    wire metal2 0.26 [list [expr {$column_b + $s * 0.22}] $ymid [expr {$column_a - $s * 0.22}] $ymid]

    gate_line $column_b 1 3
    gate_line $column_a 4 2
    gate_line $column_load 0.84 0.42

    # output node, and the first stage of the dout buffer or its dummy
    set output_x [expr {$column_b + $s * 0.55}]
    drain_line [expr {$column_b + $s * 0.32}] $ybar $output_x [expr {$column_b - $s * 0.22}] [expr {[nmos_mid 3] + 1}]
    drain_line [expr {$column_load + $s * 0.32}] [pmos_mid 0.84] [expr {$column_load + $s * 0.55}] \
        [expr {$column_load + $s * 0.22}] [nmos_mid 0.42]

    # output to the load gate on its own side
    via2 $output_x $::track_main
    stack $column_load $::track_main
    wire metal3 0.3 [list $output_x $::track_main $column_load $::track_main]

    label_at $input metal1 $column_a $::track_q_cross
    label_at $output metal2 $output_x 5.75
}

half -1 xset sb q xout1
half 1 xrst rb qb xdum

# cross-coupling, the only part of the latch that is not mirrored
via2 -1.69 $track_q_cross
stack 1.14 $track_q_cross
wire metal3 0.3 [list -1.69 $track_q_cross 1.14 $track_q_cross]
via2 1.69 $track_qb_cross
stack -1.14 $track_qb_cross
wire metal3 0.3 [list 1.69 $track_qb_cross -1.14 $track_qb_cross]

# second stage of the dout buffer
pmos xout2p 2 1 -7.98
nmos xout2n 1 -7.98
pmos_source -7.66
nmos_source -7.76
gate_line -7.98 2 1
drain_line -8.30 [pmos_mid 2] -8.53 -8.20 [nmos_mid 1]
via1 -6.25 $track_q_cross
wire metal1 0.2 [list -7.98 $track_q_cross -6.25 $track_q_cross]
label_at dout metal2 -8.53 5.75

# well and rails, the well across the whole row so that its ragged ends leave no notches
well_and_rails -8.87 6.59

file mkdir build/gds
gds write build/gds/sr_latch.gds
quit -noprompt
