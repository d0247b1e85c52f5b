# retime layout, set half on the left, reset half mirrored on the right, delay chain between

load retime -silent
snap internal

# The PMOS row hangs from the vdd rail and the NMOS row stands on the vss rail, one column per
# gate, with each device in its own guard ring as the body tap. Horizontal metal3 tracks between
# the rows carry the nets that cross columns.
set top 13.6
set bottom_jog 5.2
set track_rqb_cross 5.8
set track_rq_cross 6.5
set track_clk_delayed 7.2
set track_gate 7.9
set track_link 6.5
set top_jog 8.5

source layout/rows.tcl

# long-channel devices, placed by gate centre like the short ones in rows.tcl
proc long_nmos {name w l x} {
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 1 botc 0 viagb 100]]
    set x0 [expr {$x - 0.79 - ($l - 0.15) / 2.0}]
    box [format %.3fum $x0] 0um [format %.3fum $x0] 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params
}

proc long_pmos {name w l x} {
    set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
        [list w $w l $l nf 1 topc 0 viagt 100]]
    set x0 [expr {$x - 0.89 - ($l - 0.35) / 2.0}]
    set y0 [expr {$::top - $w - 1.31}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name {*}$params
}

proc gate_line {x wp wn} {
    wire metal1 0.2 [list $x [pmos_gate $wp] $x [nmos_gate $wn]]
}

# drain line from a PMOS strip to an NMOS strip, clear of the gate line in the channel
proc drain_line {xp yp xc xn yn} {
    via1 $xp $yp
    via1 $xn $yn
    wire metal2 0.2 [list $xp $yp $xp $::top_jog $xc $::top_jog $xc $::bottom_jog $xn $::bottom_jog $xn $yn]
}

# delay chain inverter with sources on the left, returns its output line
proc inverter {prefix x wn wp {l ""}} {
    if {$l eq ""} {
        nmos ${prefix}n $wn $x
        pmos ${prefix}p $wp 1 $x
        set strip_n 0.22
        set strip_p 0.32
        set output_x [expr {$x + 0.55}]
    } else {
        long_nmos ${prefix}n $wn $l $x
        long_pmos ${prefix}p $wp $l $x
        set strip_n [expr {$l / 2.0 + 0.17}]
        set strip_p $strip_n
        set output_x [expr {$x + $strip_n}]
    }
    nmos_source [expr {$x - $strip_n}]
    pmos_source [expr {$x - $strip_p}]
    gate_line $x $wp $wn
    drain_line [expr {$x + $strip_p}] [pmos_mid $wp] $output_x [expr {$x + $strip_n}] [nmos_mid $wn]
    return $output_x
}

proc link {from to} {
    via1 $from $::track_link
    wire metal1 0.2 [list $from $::track_link $to $::track_link]
}

# NAND with the cross or clock input on the inner column (top NMOS) and the other input on the
# outer column (bottom NMOS), s = -1 on the set side and +1 on the reset side
proc nand {s prefix inner outer wpb wpa wnb wna} {
    pmos ${prefix}pb $wpb 1 $inner
    pmos ${prefix}pa $wpa 1 $outer
    nmos ${prefix}nb $wnb $inner
    nmos ${prefix}na $wna $outer

    pmos_source [expr {$inner - $s * 0.32}]
    pmos_source [expr {$outer + $s * 0.32}]
    nmos_source [expr {$outer + $s * 0.22}]

    # parallel PMOS drains and the NMOS stack node
    set ybar [pmos_mid [expr {min($wpb, $wpa)}]]
    via1 [expr {$inner + $s * 0.32}] $ybar
    via1 [expr {$outer - $s * 0.32}] $ybar
    wire metal2 0.26 [list [expr {$inner + $s * 0.32}] $ybar [expr {$outer - $s * 0.32}] $ybar]
    set ymid [nmos_mid [expr {min($wnb, $wna)}]]
    via1 [expr {$inner + $s * 0.22}] $ymid
    via1 [expr {$outer - $s * 0.22}] $ymid
    wire metal2 0.26 [list [expr {$inner + $s * 0.22}] $ymid [expr {$outer - $s * 0.22}] $ymid]

    gate_line $inner $wpb $wnb
    gate_line $outer $wpa $wna

    set output_x [expr {$inner + $s * 0.55}]
    drain_line [expr {$inner + $s * 0.32}] $ybar $output_x [expr {$inner - $s * 0.22}] [expr {$wnb + 0.175}]
    return $output_x
}

# one half, the clock gate next to the chain and the output latch gate outside it
proc half {s prefix input output} {
    set gate_output [nand $s ${prefix}g [expr {$s * 6.83}] [expr {$s * 9.11}] 2 2 3 3]
    set latch_output [nand $s ${prefix}l [expr {$s * 11.39}] [expr {$s * 13.67}] 1 4 4 3]

    via2 $gate_output $::track_gate
    stack [expr {$s * 13.67}] $::track_gate
    wire metal3 0.3 [list $gate_output $::track_gate [expr {$s * 13.67}] $::track_gate]

    stack [expr {$s * 6.83}] $::track_clk_delayed
    label_at $input metal1 [expr {$s * 9.11}] $::track_clk_delayed
    label_at $output metal2 $latch_output $::track_clk_delayed
    return $latch_output
}

# delay chain, clk on the left and clk_delayed on the right
set chain_1 [inverter xd1 -4.55 0.42 0.84]
set chain_2 [inverter xd2 -1.70 0.42 1 1.0]
set chain_3 [inverter xd3 1.70 0.42 1 1.0]
set chain_4 [inverter xd4 4.55 1 2]
link $chain_1 -1.70
link $chain_2 1.70
link $chain_3 4.55
label_at clk metal1 -4.55 $track_clk_delayed

set rq_x [half -1 xs q rq]
set rqb_x [half 1 xr qb rqb]

# clk_delayed to both clock gates
via2 $chain_4 $track_clk_delayed
wire metal3 0.3 [list -6.83 $track_clk_delayed 6.83 $track_clk_delayed]

# cross-coupling, the only part of the halves that is not mirrored
via2 $rq_x $track_rq_cross
stack 11.39 $track_rq_cross
wire metal3 0.3 [list $rq_x $track_rq_cross 11.39 $track_rq_cross]
via2 $rqb_x $track_rqb_cross
stack -11.39 $track_rqb_cross
wire metal3 0.3 [list $rqb_x $track_rqb_cross -11.39 $track_rqb_cross]

# well and rails
well_and_rails -14.56 14.56

file mkdir build/gds
gds write build/gds/retime.gds
quit -noprompt
