# Final reports of the routed control logic

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
if { [lsearch -exact {layout typ slow fast} $corner] < 0 } {
  error "unknown report corner $corner"
}

proc figure { name value } {
  puts "flow_report: $name = $value"
}

# load the routed design at one corner
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
set block [ord::get_db_block]

if { $corner == "layout" } {
  # count unrouted signal nets
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net getSigType] != "SIGNAL" } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins > 1 && [$net getWire] == "NULL" } {
      incr unrouted
    }
  }
  figure unrouted_nets $unrouted

  # check antennas on the final wires
  figure antenna_nets [check_antennas]

  # measure the core
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  set width [expr { double([$core dx]) / $dbu }]
  set height [expr { double([$core dy]) / $dbu }]
  figure core_area_um2 [format "%.1f" [expr { $width * $height }]]
  figure core_width_um [format "%.2f" $width]
  figure core_height_um [format "%.2f" $height]
  figure instances [llength [$block getInsts]]

  # write the netlist for LVS
  write_cdl -masters $::env(FLOW_CELL_CDL) $::env(FLOW_CDL)
  exit
}

read_spef $results/6_final.spef

if { $corner == "typ" } {
  # Clock both clocks at 75 MHz, the fastest clk_ctl in range, for the power figure.
  # The inputs toggle at the tool's default activity.
  create_clock -name clk_ctl -period $::env(FLOW_POWER_PERIOD) [get_ports clk_ctl]
  create_clock -name host_clk -period $::env(FLOW_POWER_PERIOD) [get_ports host_clk]
  set_propagated_clock [all_clocks]
  report_power
  figure power_mw [format "%.5f" [expr { [lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3 }]]
  exit
}

# time the corner with the committed constraints
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_slack_ns [format "%.4f" [sta::worst_slack -max]]
figure hold_slack_ns [format "%.4f" [sta::worst_slack -min]]
figure setup_violations [sta::endpoint_violation_count max]
figure hold_violations [sta::endpoint_violation_count min]
figure slew_violations [sta::max_slew_violation_count]
figure cap_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]
exit
