# openroad -exit -no_splash flow/flow.tcl, from the project's root
proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set flow_dir [file dirname [file normalize [info script]]]
set work [file join [file dirname $flow_dir] build flow]
set orfs [file join $work orfs]
set results [file join $orfs results ihp-sg13g2 offset_search base]
set logs [file join $orfs logs ihp-sg13g2 offset_search base]
set make_args [list -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
  WORK_HOME=$orfs NUM_CORES=2]

# a fresh run, so that the figures follow the sources
file delete -force $orfs [file join $work slack.txt]
file mkdir $orfs

# stock flow up to the final report, without the GDS
if {[catch {exec make {*}$make_args [file join $logs 6_report.log] >& [file join $work orfs.log]}]} {
  fail "the stock flow stopped, see [file join $work orfs.log]"
}
foreach name {6_final.odb 6_final.spef} {
  if {![file exists [file join $results $name]]} { fail "$name is missing" }
}

# the Liberty lists that the flow repaired against
foreach corner {slow fast} {
  set key [string toupper $corner]_LIB_FILES
  if {[catch {exec make -s {*}$make_args print-$key} listing]
      || ![regexp -line "^$key: (.+)\$" $listing -> files] || [llength $files] == 0} {
    fail "cannot read $key from the platform"
  }
  set libraries($corner) $files
}

define_corners slow fast
foreach corner {slow fast} {
  foreach file $libraries($corner) { read_liberty -corner $corner $file }
}
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]
read_sdc [file join $flow_dir constraint.sdc]
set_propagated_clock [all_clocks]

# worst slack of every path group, recovery and removal included
set summary [open [file join $work slack.txt] w]
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    puts "${check}_slack_${corner}_ns $slack"
    puts $summary "${check}_slack_${corner}_ns $slack"
  }
}
close $summary
report_checks -path_delay min_max -corner slow
report_checks -path_delay min_max -corner fast
