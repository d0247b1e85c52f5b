# Final layout at one corner: slack, cells and area
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Each figure is printed only once it is a number, so a missing one fails the caller's parse.
proc figure {name value {format %.4f}} {
  if {![string is double -strict $value]} {
    error "$name is '$value', not a number"
  }
  puts [format "%s = $format" $name $value]
}

# A group with no path reports INF, which would read as a pass.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set paths [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack]
  if {![llength $paths]} {
    error "no $side path to judge"
  }
  figure $name [sta::time_sta_ui [[lindex $paths 0] slack]]
}

# standard cells, fill and tap excluded
set count 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
  incr count
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
figure cell_count $count %d
figure area_um2 $area %.1f

# power at the default activity
figure power_mw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}] %.3f
