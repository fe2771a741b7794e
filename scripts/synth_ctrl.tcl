# Synthesis of chorus_ctrl to sky130_fd_sc_hd (run from the repository root
# as: TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl)

yosys -import

foreach name {PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)]} {
    error "synth_ctrl: environment variable $name is not set"
  }
}

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set platform_config $::env(FLOW_HOME)/platforms/sky130hd/config.mk
set rtl rtl/chorus_ctrl.sv
set netlist build/ctrl/chorus_ctrl.v

# Drive strength per net group, from the analog loads and the decoder fanout
# (en and en_n about 60 fF, sel_n about 30 fF, low_hot 8 NAND2 inputs,
# high_hot 4 NAND2 inputs).
set drive_strengths {
  en       4
  en_n     4
  sel_n    2
  low_hot  2
  high_hot 1
}

# Flow dont-use list
proc read_dont_use {path} {
  set handle [open $path]
  set text [string map [list "\\\n" " "] [read $handle]]
  close $handle

  set cells {}
  foreach line [split $text \n] {
    regsub {#.*} $line {} line
    if {[regexp {^\s*(?:export\s+)?DONT_USE_CELLS\s*[+:?]?=(.*)$} $line -> value]} {
      lappend cells {*}$value
    }
  }
  foreach cell $cells {
    if {![regexp {^[A-Za-z0-9_*?]+$} $cell]} {
      error "synth_ctrl: cannot use DONT_USE_CELLS entry '$cell' from $path"
    }
  }
  if {[llength $cells] == 0} {
    error "synth_ctrl: no DONT_USE_CELLS found in $path"
  }
  return $cells
}

set dont_use [read_dont_use $platform_config]
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# Resize the cells driving each net group. ABC maps for area and leaves every
# gate at its smallest size, because it sees none of the analog loads.
proc size_drivers {strengths dont_use} {
  set kit [lsearch -all -inline -not [tee -q -s result.string select -list =A:blackbox] */*]

  foreach {net strength} $strengths {
    set text [tee -q -s result.string dump w:$net %ci1:+\[X,Y\] w:* %d]
    set drivers [regexp -all -inline -line {^\s*cell\s+\\(\S+)\s+\\(\S+)\s*$} $text]
    if {[llength $drivers] == 0} {
      error "synth_ctrl: no driver found for $net"
    }

    foreach {- type cell} $drivers {
      set sized [regsub {_[0-9]+$} $type _$strength]
      if {$sized ni $kit} {
        error "synth_ctrl: $type drives $net but the kit has no $sized"
      }
      foreach pattern $dont_use {
        if {[string match $pattern $sized]} {
          error "synth_ctrl: $sized for $net is on the dont-use list"
        }
      }
      if {$sized ne $type} {
        chtype -set $sized chorus_ctrl/$cell
      }
    }
  }
}

# Read
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top chorus_ctrl

# Map
synth -top chorus_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
setundef -zero
opt_clean -purge

# Ties and feedthroughs
hilomap -singleton \
  -hicell sky130_fd_sc_hd__conb_1 HI \
  -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# Size and write
yosys rename -enumerate
size_drivers $drive_strengths $dont_use
check -assert -mapped
stat -liberty $liberty

file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
