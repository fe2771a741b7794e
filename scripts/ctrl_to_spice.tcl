#!/usr/bin/env tclsh
# Gate-level Verilog to ngspice subcircuit, ports in the kit's SPICE order
#
# usage: tclsh scripts/ctrl_to_spice.tcl ?-kit cells.spice? netlist.v out.spice

namespace eval ctrl_to_spice {
  variable script_name scripts/ctrl_to_spice.tcl
  variable supply_nets {VPWR VDD VPB VDD VGND VSS VNB VSS}
  variable tie_outputs {HI LO}
  variable source ""
}

proc ctrl_to_spice::fail {message {line ""}} {
  variable source
  if {$line ne ""} {
    set message "$source:$line: $message"
  }
  return -code error -errorcode CTRL_TO_SPICE $message
}

proc ctrl_to_spice::read_text {path what} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $what '$path'"
  }
  if {[catch {
    set handle [open $path r]
    set text [read $handle]
    close $handle
  } message]} {
    fail "cannot read $what '$path': $message"
  }
  return $text
}

# Kit subcircuits

proc ctrl_to_spice::read_kit {path} {
  set text [read_text $path "kit SPICE"]
  set text [regsub -all {\n\+} $text " "]

  set cells [dict create]
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
      set ports {}
      foreach word [regexp -all -inline {\S+} $rest] {
        if {[string first = $word] < 0} {
          lappend ports $word
        }
      }
      dict set cells $name $ports
    }
  }
  if {[dict size $cells] == 0} {
    fail "no .subckt found in kit SPICE '$path'"
  }
  return $cells
}

# Verilog tokens

# Blank out comments and attributes, keeping newlines for line numbers.
proc ctrl_to_spice::strip_comments {text} {
  set result ""
  set position 0
  while {[regexp -indices -start $position {//|/\*|\(\*} $text opening]} {
    set start [lindex $opening 0]
    append result [string range $text $position [expr {$start - 1}]]
    switch -- [string range $text $start [expr {$start + 1}]] {
      // {set closing "\n"}
      /* {set closing "*/"}
      default {set closing "*)"}
    }
    set stop [string first $closing $text [expr {$start + 2}]]
    if {$stop < 0} {
      if {$closing ne "\n"} {
        set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
        fail "unterminated comment or attribute" $line
      }
      set stop [string length $text]
    }
    set position [expr {$stop + [string length $closing]}]
    set skipped [string range $text $start [expr {$position - 1}]]
    append result [regsub -all {[^\n]} $skipped " "]
  }
  append result [string range $text $position end]
  return $result
}

proc ctrl_to_spice::tokenize {text} {
  set pattern {\\[^\s]+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|[()\[\]{}.,;:=#]|\n|[ \t\r\f]+|.}
  set tokens {}
  set line 1
  foreach token [regexp -all -inline $pattern $text] {
    if {$token eq "\n"} {
      incr line
    } elseif {![string is space $token]} {
      lappend tokens $token $line
    }
  }
  return $tokens
}

# Netlist parser

proc ctrl_to_spice::peek {} {
  variable tokens
  variable cursor
  return [lindex $tokens [expr {2 * $cursor}]]
}

proc ctrl_to_spice::line {} {
  variable tokens
  variable cursor
  set line [lindex $tokens [expr {2 * $cursor + 1}]]
  if {$line eq ""} {
    set line [lindex $tokens end]
  }
  return $line
}

proc ctrl_to_spice::next {} {
  variable cursor
  set token [peek]
  if {$token eq ""} {
    fail "unexpected end of file" [line]
  }
  incr cursor
  return $token
}

proc ctrl_to_spice::expect {wanted} {
  set line [line]
  set token [next]
  if {$token ne $wanted} {
    fail "expected '$wanted', found '$token'" $line
  }
}

proc ctrl_to_spice::identifier {} {
  set line [line]
  set token [next]
  if {[string index $token 0] eq "\\"} {
    return [string range $token 1 end]
  }
  if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
    fail "expected a name, found '$token'" $line
  }
  return $token
}

proc ctrl_to_spice::integer {} {
  set line [line]
  set token [next]
  if {![string is digit -strict $token]} {
    fail "expected an integer, found '$token'" $line
  }
  return [scan $token %d]
}

# One bit, returned as {bit {name index}} or {constant 0|1}
proc ctrl_to_spice::bit_reference {} {
  set line [line]
  set token [peek]
  if {[regexp {^[0-9]+'} $token]} {
    next
    if {![regexp {^1'[bB]([01])$} $token -> value]} {
      fail "unsupported constant '$token', expected 1'b0 or 1'b1" $line
    }
    return [list constant $value]
  }
  set name [identifier]
  if {[peek] eq "\["} {
    next
    set index [integer]
    expect "\]"
    return [list bit [list $name $index]]
  }
  return [list bit [list $name ""]]
}

proc ctrl_to_spice::declaration {kind} {
  variable widths
  variable ports
  variable port_seen

  set range ""
  if {[peek] eq "\["} {
    next
    set msb [integer]
    expect :
    set lsb [integer]
    expect "\]"
    set range [list $msb $lsb]
  }
  while 1 {
    set line [line]
    set name [identifier]
    if {[dict exists $widths $name] && [dict get $widths $name] ne $range} {
      fail "'$name' declared again with another width" $line
    }
    dict set widths $name $range
    if {$kind ne "wire"} {
      if {$name ni $ports} {
        fail "'$name' is declared $kind but is not in the port list" $line
      }
      dict set port_seen $name 1
    }
    set line [line]
    set token [next]
    if {$token eq ";"} {
      return
    }
    if {$token ne ","} {
      fail "expected ',' or ';', found '$token'" $line
    }
  }
}

proc ctrl_to_spice::instance {type} {
  variable instances
  set line [line]
  set name [identifier]
  expect (
  set pins [dict create]
  if {[peek] ne ")"} {
    while 1 {
      set pin_line [line]
      expect .
      set pin [identifier]
      if {[dict exists $pins $pin]} {
        fail "pin $pin of $name connected twice" $pin_line
      }
      expect (
      if {[peek] eq ")"} {
        dict set pins $pin {}
      } else {
        dict set pins $pin [bit_reference]
      }
      expect )
      set token_line [line]
      set token [next]
      if {$token eq ")"} {
        break
      }
      if {$token ne ","} {
        fail "expected ',' or ')', found '$token'" $token_line
      }
    }
  } else {
    next
  }
  expect ";"
  lappend instances [list $type $name $pins $line]
}

proc ctrl_to_spice::parse_netlist {text} {
  variable tokens [tokenize [strip_comments $text]]
  variable cursor 0
  variable module ""
  variable ports {}
  variable port_seen [dict create]
  variable widths [dict create]
  variable instances {}
  variable assigns {}

  if {[peek] eq ""} {
    fail "no module found" 1
  }
  set line [line]
  if {[peek] ne "module"} {
    fail "expected 'module', found '[peek]'" $line
  }
  next
  set module [identifier]
  expect (
  if {[peek] ne ")"} {
    while 1 {
      lappend ports [identifier]
      set line [line]
      set token [next]
      if {$token eq ")"} break
      if {$token ne ","} {
        fail "expected ',' or ')' in the port list, found '$token'" $line
      }
    }
  } else {
    next
  }
  expect ";"

  while 1 {
    set line [line]
    set token [peek]
    switch -- $token {
      "" {
        fail "missing endmodule" $line
      }
      endmodule {
        next
        break
      }
      input - output - inout - wire {
        next
        declaration $token
      }
      assign {
        next
        set target [bit_reference]
        if {[lindex $target 0] ne "bit"} {
          fail "cannot assign to a constant" $line
        }
        expect =
        set value [bit_reference]
        expect ";"
        lappend assigns [list $target $value $line]
      }
      default {
        if {![regexp {^(\\|[A-Za-z_])} $token]} {
          fail "cannot parse '$token'" $line
        }
        instance [identifier]
      }
    }
  }
  if {[peek] ne ""} {
    fail "only one module per netlist is supported, found '[peek]'" [line]
  }
  foreach port $ports {
    if {![dict exists $port_seen $port]} {
      fail "port '$port' has no input or output declaration" [line]
    }
  }
}

# Net names

proc ctrl_to_spice::bit_indices {name} {
  variable widths
  set range [dict get $widths $name]
  if {$range eq ""} {
    return {""}
  }
  lassign $range msb lsb
  set low [expr {min($msb, $lsb)}]
  set high [expr {max($msb, $lsb)}]
  set indices {}
  for {set index $low} {$index <= $high} {incr index} {
    lappend indices $index
  }
  return $indices
}

proc ctrl_to_spice::sanitize {text} {
  return [regsub -all {[^A-Za-z0-9_]} $text _]
}

proc ctrl_to_spice::port_node {name index} {
  return [string toupper "[sanitize $name]$index"]
}

# Verilog bit key for a reference, after checking it against the declarations.
proc ctrl_to_spice::bit_key {reference line} {
  variable widths
  lassign $reference name index
  if {![dict exists $widths $name]} {
    if {$index ne ""} {
      fail "'$name\[$index\]' refers to an undeclared vector" $line
    }
    dict set widths $name ""
  }
  set range [dict get $widths $name]
  if {$range eq "" && $index ne ""} {
    fail "'$name' is a scalar but is indexed" $line
  }
  if {$range ne "" && $index eq ""} {
    fail "'$name' is a vector and needs an index here" $line
  }
  if {$index ne "" && $index ni [bit_indices $name]} {
    fail "index $index is outside the range of '$name'" $line
  }
  return [list $name $index]
}

proc ctrl_to_spice::find_root {key} {
  variable parent
  while {[dict exists $parent $key]} {
    set key [dict get $parent $key]
  }
  return $key
}

# Merge nets joined by assign and give every net its SPICE node name.
proc ctrl_to_spice::resolve_nets {} {
  variable assigns
  variable ports
  variable parent [dict create]
  variable node_of [dict create]
  variable used_nodes [dict create vdd "the supply VDD" vss "the supply VSS" 0 ground]
  variable used_elements [dict create]

  foreach port $ports {
    foreach index [bit_indices $port] {
      set node [port_node $port $index]
      claim_node $node "port $port"
      dict set node_of [list $port $index] $node
    }
  }

  foreach assign $assigns {
    lassign $assign target value line
    lassign $target - target_reference
    set target_key [bit_key $target_reference $line]
    if {[lindex $value 0] eq "constant"} {
      set value_key [list "" [lindex $value 1]]
    } else {
      set value_key [bit_key [lindex $value 1] $line]
    }
    set target_root [find_root $target_key]
    set value_root [find_root $value_key]
    if {$target_root eq $value_root} {
      continue
    }
    set target_fixed [expr {[dict exists $node_of $target_root] || [lindex $target_root 0] eq ""}]
    set value_fixed [expr {[dict exists $node_of $value_root] || [lindex $value_root 0] eq ""}]
    if {$target_fixed && $value_fixed} {
      fail "assign joins [describe $target_root] and [describe $value_root], which needs a buffer or tie cell" $line
    }
    if {$target_fixed} {
      dict set parent $value_root $target_root
    } else {
      dict set parent $target_root $value_root
    }
  }
}

proc ctrl_to_spice::describe {key} {
  lassign $key name index
  if {$name eq ""} {
    return "constant $index"
  }
  if {$index ne ""} {
    return "port bit $name\[$index\]"
  }
  return "port $name"
}

# SPICE names are case-insensitive, so names are compared folded.
proc ctrl_to_spice::claim_node {node owner {table used_nodes}} {
  variable $table
  set folded [string tolower $node]
  if {[dict exists [set $table] $folded]} {
    fail "$owner maps to SPICE name $node, which is already taken by [dict get [set $table] $folded]"
  }
  dict set $table $folded $owner
}

proc ctrl_to_spice::node {reference line} {
  variable node_of
  if {[lindex $reference 0] eq "constant"} {
    return [expr {[lindex $reference 1] ? "VDD" : "VSS"}]
  }
  set root [find_root [bit_key [lindex $reference 1] $line]]
  lassign $root name index
  if {$name eq ""} {
    return [expr {$index ? "VDD" : "VSS"}]
  }
  if {![dict exists $node_of $root]} {
    set node [sanitize $name]
    if {$index ne ""} {
      append node _$index
    }
    claim_node $node "net $name"
    dict set node_of $root $node
  }
  return [dict get $node_of $root]
}

# SPICE output

proc ctrl_to_spice::instance_line {instance kit} {
  variable supply_nets
  variable tie_outputs
  lassign $instance type name pins line

  if {![dict exists $kit $type]} {
    fail "cell $type ($name) is not in the kit SPICE" $line
  }
  set kit_ports [dict get $kit $type]
  dict for {pin -} $pins {
    if {$pin ni $kit_ports} {
      fail "cell $type has no port $pin (instance $name)" $line
    }
    if {[dict exists $supply_nets $pin]} {
      fail "supply pin $pin of $name is connected in the netlist, but supplies are tied by this script" $line
    }
  }

  set element X[sanitize $name]
  claim_node $element "instance $name" used_elements
  set words [list $element]
  foreach port $kit_ports {
    if {[dict exists $supply_nets $port]} {
      lappend words [dict get $supply_nets $port]
    } elseif {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
      lappend words [node [dict get $pins $port] $line]
    } elseif {[string match *__conb_* $type] && $port in $tie_outputs} {
      set open_node nc_[sanitize $name]_$port
      claim_node $open_node "open $port of $name"
      lappend words $open_node
    } else {
      fail "port $port of $name ($type) is not connected" $line
    }
  }
  lappend words $type
  return [join $words " "]
}

proc ctrl_to_spice::convert {netlist_path kit_path output_path} {
  variable source $netlist_path
  variable script_name
  variable module
  variable ports
  variable instances

  set text [read_text $netlist_path "netlist"]
  set kit [read_kit $kit_path]
  parse_netlist $text
  resolve_nets

  set subckt_ports {VDD VSS}
  foreach port $ports {
    foreach index [bit_indices $port] {
      lappend subckt_ports [port_node $port $index]
    }
  }

  set lines [list "* Generated by $script_name from $netlist_path" ""]
  set name [sanitize $module]
  lappend lines ".subckt $name [join $subckt_ports " "]"
  foreach instance $instances {
    lappend lines [instance_line $instance $kit]
  }
  lappend lines ".ends $name"

  file mkdir [file dirname $output_path]
  set scratch $output_path.part
  set handle [open $scratch w]
  puts $handle [join $lines \n]
  close $handle
  file rename -force $scratch $output_path
}

proc ctrl_to_spice::main {arguments} {
  set kit_path ""
  if {[lindex $arguments 0] eq "-kit"} {
    set kit_path [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
  }
  if {[llength $arguments] != 2} {
    puts stderr "usage: tclsh scripts/ctrl_to_spice.tcl ?-kit cells.spice? netlist.v output.spice"
    return 2
  }
  if {$kit_path eq ""} {
    if {![info exists ::env(PDK_ROOT)]} {
      puts stderr "ctrl_to_spice: PDK_ROOT is not set and no -kit was given"
      return 1
    }
    set kit_path $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  }

  lassign $arguments netlist_path output_path
  # A failed run removes any earlier output, so that no stale netlist is simulated.
  if {[catch {convert $netlist_path $kit_path $output_path} message options]} {
    file delete -force $output_path $output_path.part
    if {[dict get $options -errorcode] ne "CTRL_TO_SPICE"} {
      set message "internal error: $message"
    }
    puts stderr "ctrl_to_spice: $message"
    return 1
  }
  return 0
}

exit [ctrl_to_spice::main $argv]
