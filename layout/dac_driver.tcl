# dac_driver layout, p side on the left and n side mirrored on the right

load dac_driver -silent
snap internal

# The PMOS row hangs from the vdd rail and the NMOS row stands on the vss rail, with each device in
# its own guard ring as the body tap. The output NMOS is drawn as two devices of half width, so
# that every output finger is 4 um tall.
set top 13.2
set bottom_jog 5.9
set link 6.5
set top_jog 7.1

source layout/rows.tcl

# one driver side, s = -1 for the p side and +1 for the n side
proc side {s prefix input output} {
    set first [expr {$s * 5.70}]
    set second [expr {$s * 2.10}]
    set second_a [expr {$s * 1.14}]
    set second_b [expr {$s * 3.42}]
    pmos ${prefix}1p 4 1 $first
    pmos ${prefix}2p 4 4 $second
    nmos ${prefix}1n 2 $first
    nmos ${prefix}2n_a 4 $second_a
    nmos ${prefix}2n_b 4 $second_b

    pmos_source [expr {$first + $s * 0.32}]
    nmos_source [expr {$first + $s * 0.22}]
    foreach offset {-1.28 0 1.28} {
        pmos_source [expr {$second + $offset}]
    }
    nmos_source [expr {$second_a - $s * 0.22}]
    nmos_source [expr {$second_b + $s * 0.22}]

    # first stage
    wire metal1 0.2 [list $first [pmos_gate 4] $first [nmos_gate 2]]
    set drain_p [expr {$first - $s * 0.32}]
    set drain_n [expr {$first - $s * 0.22}]
    set drain_x [expr {$first - $s * 0.55}]
    via1 $drain_p [pmos_mid 4]
    via1 $drain_n [nmos_mid 2]
    wire metal2 0.2 [list $drain_p [pmos_mid 4] $drain_p $::top_jog $drain_x $::top_jog \
        $drain_x $::bottom_jog $drain_n $::bottom_jog $drain_n [nmos_mid 2]]

    # second stage gates, joined along their contacts
    set gate_x [expr {$s * 3.06}]
    wire metal1 0.23 [list [expr {$second - 0.96}] [pmos_gate 4] [expr {$second + 0.96}] [pmos_gate 4]]
    wire metal1 0.23 [list $second_a [nmos_gate 4] $second_b [nmos_gate 4]]
    wire metal1 0.2 [list $gate_x [pmos_gate 4] $gate_x [nmos_gate 4]]
    via1 $drain_x $::link
    wire metal1 0.2 [list $gate_x $::link $drain_x $::link]

    # second stage drains
    set pmos_drains [list [expr {$second - 0.64}] [expr {$second + 0.64}]]
    set nmos_drains [list [expr {$second_a + $s * 0.22}] [expr {$second_b - $s * 0.22}]]
    foreach x $pmos_drains {via1 $x [pmos_mid 4]}
    foreach x $nmos_drains {via1 $x [nmos_mid 4]}
    wire metal2 0.26 [list [lindex $pmos_drains 0] [pmos_mid 4] [lindex $pmos_drains 1] [pmos_mid 4]]
    wire metal2 0.26 [list [lindex $nmos_drains 0] [nmos_mid 4] [lindex $nmos_drains 1] [nmos_mid 4]]
    set output_x [expr {$s * 2.30}]
    wire metal2 0.3 [list $output_x [pmos_mid 4] $output_x [nmos_mid 4]]

    label_at $input metal1 $first $::link
    label_at $output metal2 $output_x $::link
}

side -1 xp q drvp
side 1 xn qb drvn

# well and rails
well_and_rails -6.59 6.59

file mkdir build/gds
gds write build/gds/dac_driver.gds
quit -noprompt
