# Tests for scripts/ctrl_to_spice.tcl, run as: tclsh tests/test_ctrl_to_spice.tcl

cd [file dirname [file dirname [file normalize [info script]]]]

set converter scripts/ctrl_to_spice.tcl
set cases tests/cases
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ctrl_to_spice_test.[pid]]
file mkdir $scratch

source tests/harness.tcl

# Run the converter, returning its exit code and everything it printed.
proc convert {args} {
  global converter
  set status [catch {exec [info nameofexecutable] $converter {*}$args 2>@1} output options]
  set code 0
  if {$status} {
    set errorcode [dict get $options -errorcode]
    set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    regsub {\n?child process exited abnormally$} $output {} output
  }
  return [list $code $output]
}

proc read_file {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Known answers
foreach name {two_cells tie_cells} {
  set output $scratch/$name.spice
  lassign [convert $cases/$name.v $output] code message
  if {$code != 0} {
    check $name 0 "exit $code: $message"
    continue
  }
  set expected [read_file $cases/$name.spice]
  set actual [read_file $output]
  check $name [expr {$actual eq $expected}] "output differs from $cases/$name.spice:\n$actual"
}

# Subcircuit line of the real port list
set output $scratch/ports.spice
lassign [convert $cases/ports.v $output] code message
set subckt ""
if {$code == 0} {
  set subckt [lsearch -inline [split [read_file $output] \n] .subckt*]
}
set wanted ".subckt chorus_ctrl VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN EN_N"
for {set tap 0} {$tap < 32} {incr tap} {
  append wanted " SEL_N$tap"
}
check ports [expr {$subckt eq $wanted}] "got '$subckt' ($message)"

# Rejected inputs: each must exit non-zero, name the problem and remove any
# earlier output
set rejects [list \
  unknown_cell [list $cases/unknown_cell.v] "nokit__inv_1 (_0_) is not in the kit SPICE" \
  unknown_port [list $cases/unknown_port.v] "sky130_fd_sc_hd__inv_1 has no port Z" \
  open_port    [list $cases/open_port.v] "port B of _0_ (sky130_fd_sc_hd__nand2_1) is not connected" \
  garbled      [list $cases/garbled.v] "garbled.v:6: expected ',' or ')'" \
  missing_netlist [list $cases/missing.v] "cannot read netlist" \
  directory_netlist [list $cases] "cannot read netlist" \
  missing_kit  [list -kit $cases/nokit.spice $cases/two_cells.v] "cannot read kit SPICE" \
]
foreach {name inputs fragment} $rejects {
  set output $scratch/$name.spice
  set handle [open $output w]
  puts $handle "* stale"
  close $handle
  lassign [convert {*}$inputs $output] code message
  set ok [expr {$code != 0 && [string first $fragment $message] >= 0 && ![file exists $output]}]
  check $name $ok "exit $code, message '$message'"
}

file delete -force $scratch
finish
