# ddcc_core drawn from the kit's device generators, written to build/layout/ddcc_core.gds

# Rows and their devices. The P row sits above a routing channel and the N row below it.
# Every device terminal drops a metal3 stub into the channel, where each net owns a
# metal2 track, one in the upper half for the P row and one in the lower half for the N row.
# Finger counts differ from the schematic where a finger would be too tall. Only the total
# width is compared, because parallel fingers are merged before the match.

# mos entries: name, type, drain, gate, source, bulk, total W, L, fingers
# Keep W over fingers a multiple of 10 nm. A finger centre off the 5 nm grid made Magic drop
# a via1 under the gate via when writing GDS, which left a gate open.
# ring entries: the ring's net, then pairs of devices drawn common-centroid inside it
# An align entry starts both rows at the same x. The fold cascode, the class-AB pair and the
# copies on GP then sit above their partners on GN, which keeps GP and GN short.
set prow {
    {mos in_MFD  pfet IBF IBF VDD VDD 30 2 3}
    {mos in_MF1  pfet F1 IBF VDD VDD 230 2 23}
    {mos in_MF2  pfet F2 IBF VDD VDD 230 2 23}
    {mos in_MC1  pfet GPR IBCP F1 VDD 64 1 8}
    {mos in_MPREP pfet RPA RPA VDD VDD 60 2 6}
    {mos in_MFPR pfet GNR IBFP GPR VDD 20 1 2}
    {mos ab_MPR2 pfet IBFP IBFP PR1 VDD 20 1 2}
    {mos ab_MPR1 pfet PR1 PR1 VDD VDD 40 2 4}
    {mos mp_MPR  pfet IBCPO IBCPO RCP VDD 48 2 4}
    align
    {mos in_MC2  pfet GP IBCP F2 VDD 64 1 8}
    {mos ab_MFP  pfet GN IBFP GP VDD 20 1 2}
    {ring VDD
        {{mp_MP   pfet DP GP VDD VDD 160 2 16} {mp_MZP pfet DZP GP VDD VDD 160 2 16}}
        {{mp_MPC  pfet XD IBCPO DP VDD 240 0.5 24} {mp_MZPC pfet Z CGP DZP VDD 80 0.5 8}}}
    {mos ap_MSD  pfet ap_PB ap_PB VDD VDD 8 1 1}
    {mos ap_MS1  pfet ap_FA ap_PB VDD VDD 8 1 1}
    {mos ap_MS2  pfet ap_FB ap_PB VDD VDD 8 1 1}
    {mos ap_MC1  pfet ap_NA ap_VCA ap_FA VDD 8 1 1}
    {mos ap_MC2  pfet CGP_AMP ap_VCA ap_FB VDD 8 1 1}
    {mos ap_MCA  pfet ap_VCA ap_VCA ap_RCA VDD 8 1 1}
    {mos an_MTD  pfet IBAN IBAN VDD VDD 10 2 1}
    {mos an_MBS  pfet an_NB IBAN VDD VDD 10 2 1}
    {mos an_MBC  pfet an_VCA IBAN VDD VDD 10 2 1}
    {mos an_MT   pfet an_S IBAN VDD VDD 10 2 1}
    {mos an_M1   pfet an_FA DN an_S VDD 8 2 1}
    {mos an_M2   pfet an_FB DZN an_S VDD 8 2 1}
    {mos an_M7   pfet an_NA an_NA VDD VDD 4 2 1}
    {mos an_M8   pfet CGN_AMP an_NA VDD VDD 4 2 1}
    {well}
    {mos in_MCR  pfet IBCP IBCP RPA RPA 160 1 16}
    {cap in_CC1 20 F2 XD}
    {cap in_CC2 20 NS2 XD}
    {cap ap_CC 12 CGP_AMP VDD}
    {cap an_CC 12 CGN_AMP VSS}
}

# islands: an input pair in its own p-well over deep n-well, bulk on the tap of the
# degeneration resistors
# resistors: name width length {end end}, bulk on VSS
set nrow {
    {island PWA {in_MA1 nfet F2 Y1 SA1 PWA 24 2 2} {in_MA2 nfet F1 Y2 SA2 PWA 24 2 2}}
    {island PWB {in_MB1 nfet F1 XS SB1 PWB 24 2 2} {in_MB2 nfet F2 Y3S SB2 PWB 24 2 2}}
    {mos in_MTA1 nfet SA1 IBT VSS VSS 48 4 6}
    {mos in_MTA2 nfet SA2 IBT VSS VSS 48 4 6}
    {mos in_MTB1 nfet SB1 IBT VSS VSS 48 4 6}
    {mos in_MTB2 nfet SB2 IBT VSS VSS 48 4 6}
    {mos in_MTD  nfet IBT IBT VSS VSS 16 4 2}
    {mos in_MNR  nfet IBCN IBCN RCN VSS 5 0.5 1}
    {mos in_MN3  nfet GNR IBCN NS1 VSS 10 0.5 1}
    {mos in_MN1  nfet NS1 GNR VSS VSS 4 4 1}
    {mos in_MN2  nfet NS2 GNR VSS VSS 4 4 1}
    {mos in_MFNR nfet GPR IBFN GNR VSS 10 1 1}
    {mos ab_MNR2 nfet IBFN IBFN ab_NR1 VSS 10 1 1}
    {mos ab_MNR1 nfet ab_NR1 ab_NR1 VSS VSS 4 5 1}
    align
    {mos in_MN4  nfet GN IBCN NS2 VSS 10 0.5 1}
    {mos ab_MFN  nfet GP IBFN GN VSS 10 1 1}
    {ring VSS
        {{mn_MN   nfet DN GN VSS VSS 20 5 2} {mn_MZN nfet DZN GN VSS VSS 20 5 2}}
        {{mn_MNC  nfet XD IBCNO DN VSS 72 0.5 6} {mn_MZNC nfet Z CGN DZN VSS 72 0.5 6}}}
    {mos mn_MNB  nfet IBCNO IBCNO VSS VSS 1.8 8 1}
    {mos ap_MTD  nfet IBAP IBAP VSS VSS 5 2 1}
    {mos ap_MBS  nfet ap_PB IBAP VSS VSS 5 2 1}
    {mos ap_MBC  nfet ap_VCA IBAP VSS VSS 5 2 1}
    {mos ap_MT   nfet ap_S IBAP VSS VSS 5 2 1}
    {mos ap_M1   nfet ap_FA DP ap_S VSS 4 2 1}
    {mos ap_M2   nfet ap_FB DZP ap_S VSS 4 2 1}
    {mos ap_M7   nfet ap_NA ap_NA VSS VSS 2 2 1}
    {mos ap_M8   nfet CGP_AMP ap_NA VSS VSS 2 2 1}
    {mos an_MSD  nfet an_NB an_NB VSS VSS 4 1 1}
    {mos an_MS1  nfet an_FA an_NB VSS VSS 4 1 1}
    {mos an_MS2  nfet an_FB an_NB VSS VSS 4 1 1}
    {mos an_MC1  nfet an_NA an_VCA an_FA VSS 4 1 1}
    {mos an_MC2  nfet CGN_AMP an_VCA an_FB VSS 4 1 1}
    {mos an_MCA  nfet an_VCA an_VCA an_RCA VSS 4 1 1}
    {resistors
        {in_RCN 0.35 70 RCN VSS}
        {ap_RCA 0.35 50 VDD ap_RCA}
        {an_RCA 0.35 50 an_RCA VSS}
        {in_RA1 1 24 SA1 PWA}
        {in_RA2 1 24 PWA SA2}
        {mp_RCP 0.35 29 VDD RCP}
        {in_RB1 1 24 SB1 PWB}
        {in_RB2 1 24 PWB SB2}}
}

set ports {VDD VSS Y1 Y2 Y3S XS XD Z GP GN CGP CGP_AMP CGN CGN_AMP
    IBT IBCN IBFN IBCNO IBAP IBF IBCP IBFP IBCPO IBAN}

# geometry helpers, in um on the 5 nm grid
proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.19
}

proc via1 {x y} {
    square via1 $x $y 0.13
    square m1 $x $y 0.19
    square m2 $x $y 0.19
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.19
    square m3 $x $y 0.19
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.22
    square m4 $x $y 0.22
}

# a terminal that drops a metal3 stub to its track (side p or n)
proc stub {net side x y} {
    lappend ::stubs [list $net $side [ongrid $x] [ongrid $y]]
}

# gencell at the origin, optionally turned
# Sizes are passed with three decimals, because gencell takes a cached cell of other sizes
# when a length is given as a bare integer (l 4 gave the cell of w 8 nf 2).
proc place {name generator parameters turn} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    select clear
    select cell $name
    if {$turn} {
        rotate 90
    }
    return [list [magic::i2u [box width]] [magic::i2u [box height]]]
}

proc moveto {x y} {
    move to [ongrid $x]um [ongrid $y]um
}

# one transistor with its drain and source bars, gate bar and bulk tap
# The gate via sits 0.35 um out from the gate bar, because on a 0.5 um finger the via's
# metal1 would come too close to the source and drain strips.
proc mos {spec side left edge} {
    lassign $spec name type drain gate source bulk width length fingers
    set finger [ongrid [expr {double($width) / $fingers}]]
    set parameters [list w $finger l [ongrid $length] nf $fingers guard 1]
    lassign [place $name sky130_fd_pr__${type}_01v8_lvt $parameters 0] bw bh
    set ::height $bh
    set half [expr {max($bw / 2.0, 1.45)}]
    set cx [ongrid [expr {$left + $half}]]
    if {$side eq "n"} {
        set cy [ongrid [expr {$edge - $bh / 2.0}]]
        set toward 1
    } else {
        set cy [ongrid [expr {$edge + $bh / 2.0}]]
        set toward -1
    }
    moveto [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]

    set pitch [expr {$length + 0.29}]
    set reach [expr {$fingers * $pitch / 2.0}]
    set xl [expr {min($cx - $reach, $cx - 1.05) - 0.25}]
    set xr [expr {max($cx + $reach, $cx + 1.05) + 0.25}]

    # drain and source bars
    foreach first {0 1} net [list $drain $source] offset {0.4 -0.4} slot {-1.05 -0.35} {
        set y [expr {$cy + $offset}]
        rect m2 $xl [expr {$y - 0.19}] $xr [expr {$y + 0.19}]
        for {set k $first} {$k <= $fingers} {incr k 2} {
            via1 [expr {$cx + ($k - $fingers / 2.0) * $pitch}] $y
        }
        via2 [expr {$cx + $slot}] $y
        stub $net $side [expr {$cx + $slot}] $y
    }

    # gate bar on the channel side
    set contact [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set yg [ongrid [expr {$cy + $toward * ($finger / 2.0 + $contact)}]]
    set xg [expr {$cx + 1.05}]
    set g0 [expr {$cx - $reach + $pitch / 2.0 - $length / 2.0 + 0.02}]
    set g1 [expr {$cx + $reach - $pitch / 2.0 + $length / 2.0 - 0.02}]
    rect m1 [expr {min($g0, $xg - 0.19)}] [expr {$yg - 0.115}] \
        [expr {max($g1, $xg + 0.19)}] [expr {$yg + 0.115}]
    set yv [expr {$yg + $toward * 0.35}]
    rect m1 [expr {$xg - 0.19}] [expr {min($yg, $yv)}] [expr {$xg + 0.19}] [expr {max($yg, $yv)}]
    via1 $xg $yv
    via2 $xg $yv
    stub $gate $side $xg $yv

    # bulk tap on the far side of the guard ring
    set xb [expr {$cx + 0.35}]
    set yb [ongrid [expr {$cy - $toward * ($bh / 2.0 - 0.265)}]]
    mcon $xb $yb
    via1 $xb $yb
    via2 $xb $yb
    stub $bulk $side $xb $yb

    return [expr {$cx + $half}]
}

# nearest column to x that keeps a pitch from every stub already on that side
proc column {side x} {
    set taken [lmap item [lsearch -all -inline -index 1 $::stubs $side] {lindex $item 2}]
    for {set k 0} {$k < 400} {incr k} {
        set c [ongrid [expr {$x + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.05}]]
        set clear 1
        foreach other $taken {
            if {abs($other - $c) < $::pitch - 0.001} { set clear 0; break }
        }
        if {$clear} { return $c }
    }
    error "no free column near $x"
}

# pairs of devices split in halves and placed A B B A inside one ring on net
# The halves are drawn without rings of their own. With dummies, a one-finger device with
# every terminal on the ring's net closes each end of a pair, which LVS drops as shorted.
# Halves keep the finger width of the whole device, so that the extracted fingers of A and
# B model alike.
proc group {net dummies pairs side left edge} {
    set type [lindex $pairs 0 0 1]
    set toward [expr {$side eq "n" ? 1 : -1}]
    set contact [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set gap 0.6

    # parts in row order: name drain gate source finger length fingers dummy pair
    set parts {}
    set ngates 1
    foreach pair $pairs index [lsearch -all $pairs *] {
        lassign $pair a b
        lassign $a first - - - - - width length fingers
        set finger [ongrid [expr {double($width) / $fingers}]]
        if {$dummies} {
            lappend parts [list ${first}_dummy1 $net $net $net $finger $length 1 1 $index]
        }
        foreach spec [list $a $b $b $a] tag {1 1 2 2} {
            lassign $spec name - drain gate source bulk width length fingers
            if {$bulk ne $net} { error "$name: bulk $bulk is not the ring's $net" }
            set finger [ongrid [expr {double($width) / $fingers}]]
            lappend parts [list ${name}_$tag $drain $gate $source $finger $length \
                [expr {$fingers / 2}] 0 $index]
        }
        if {$dummies} {
            lappend parts [list ${first}_dummy2 $net $net $net $finger $length 1 1 $index]
        }
        set gates [lsort -unique [list [lindex $a 3] [lindex $b 3]]]
        set ngates [expr {max($ngates, [llength $gates])}]
    }

    # rows: channel-side ring, gate rows, fingers, far-side ring
    set widest [tcl::mathfunc::max {*}[lmap part $parts {lindex $part 4}]]
    set yring [expr {$edge - $toward * 0.325}]
    for {set k 0} {$k < $ngates} {incr k} {
        set yrow($k) [expr {$yring - $toward * 0.8 * ($ngates - $k)}]
    }
    set cy [ongrid [expr {$yrow(0) - $toward * (0.35 + $widest / 2.0 + $contact)}]]
    set yfar [expr {$cy - $toward * ($widest / 2.0 + $contact + 0.7)}]
    set ::height [expr {abs($yring - $yfar) + 0.65}]

    # halves and dummies
    set xring [expr {$left + 0.325}]
    set x [expr {$xring + 0.75}]
    set placed {}
    foreach part $parts {
        lassign $part name drain gate source finger length fingers
        set pitch [expr {$length + 0.29}]
        set span [expr {$fingers * $pitch}]
        set cx [ongrid [expr {$x + 0.145 + $span / 2.0}]]
        set parameters [list w $finger l [ongrid $length] nf $fingers guard 0]
        lassign [place $name sky130_fd_pr__${type}_01v8_lvt $parameters 0] bw bh
        moveto [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
        lappend placed [list {*}$part $cx $pitch]
        set x [expr {$cx + $span / 2.0 + 0.145 + $gap}]
    }
    set xend [expr {$x - $gap + 0.75}]

    # source and drain bars, drains on the odd strips
    set nets {}
    foreach part $placed {
        lassign $part - drain - source - - - dummy
        if {$dummy} continue
        foreach name [list $drain $source] {
            if {$name ni $nets} { lappend nets $name }
        }
    }
    foreach name $nets index [lsearch -all $nets *] {
        set y [expr {$cy + ($index - ([llength $nets] - 1) / 2.0) * 0.8}]
        set xs {}
        foreach part $placed {
            lassign $part - drain - source - - fingers dummy - cx pitch
            if {$dummy} continue
            for {set k 0} {$k <= $fingers} {incr k} {
                if {[expr {$k % 2 ? $drain : $source}] ne $name} continue
                set strip [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
                via1 $strip $y
                lappend xs $strip
            }
        }
        set xs [lsort -real $xs]
        set x [column $side [lindex $xs [expr {[llength $xs] / 2}]]]
        rect m2 [expr {min([lindex $xs 0], $x) - 0.19}] [expr {$y - 0.19}] \
            [expr {max([lindex $xs end], $x) + 0.19}] [expr {$y + 0.19}]
        via2 $x $y
        stub $name $side $x $y
    }

    # gates on the channel side: one metal1 bar over each run of halves on the same gate,
    # a jog from the run's first finger to the gate net's row, and a metal2 bar along the row
    foreach index [lsort -unique -integer [lmap part $placed {lindex $part 8}]] {
        set runs {}
        set previous {}
        foreach part $placed {
            lassign $part - - gate - - - - dummy pair
            if {$dummy || $pair != $index} continue
            if {$gate eq $previous} {
                lset runs end end+1 $part
            } else {
                lappend runs [list $gate $part]
            }
            set previous $gate
        }
        set gates {}
        foreach run $runs {
            set gate [lindex $run 0]
            if {$gate ni $gates} { lappend gates $gate }
            set row $yrow([lsearch $gates $gate])
            lassign [lindex $run 1] - - - - finger length fingers - - cx pitch
            set g0 [expr {$cx - $fingers * $pitch / 2.0 + $pitch / 2.0 - $length / 2.0 + 0.02}]
            set xj [expr {$g0 + $length / 2.0 - 0.02}]
            lassign [lindex $run end] - - - - - length fingers - - cx pitch
            set g1 [expr {$cx + $fingers * $pitch / 2.0 - $pitch / 2.0 + $length / 2.0 - 0.02}]
            set yg [ongrid [expr {$cy + $toward * ($finger / 2.0 + $contact)}]]
            rect m1 [expr {min($g0, $xj - 0.19)}] [expr {$yg - 0.115}] \
                [expr {max($g1, $xj + 0.19)}] [expr {$yg + 0.115}]
            rect m1 [expr {$xj - 0.19}] [expr {min($yg, $row)}] [expr {$xj + 0.19}] [expr {max($yg, $row)}]
            via1 $xj $row
            lappend jogs($gate) $xj
        }
        foreach gate $gates {
            set row $yrow([lsearch $gates $gate])
            set xs [lsort -real $jogs($gate)]
            set x [column $side [lindex $xs 0]]
            rect m2 [expr {min([lindex $xs 0], $x) - 0.19}] [expr {$row - 0.19}] \
                [expr {max([lindex $xs end], $x) + 0.19}] [expr {$row + 0.19}]
            via2 $x $row
            stub $gate $side $x $row
            unset jogs($gate)
        }
    }

    # dummies: gate, drain and source joined on metal1 and run to the ring
    foreach part $placed {
        lassign $part - - - - finger length - dummy - cx pitch
        if {!$dummy} continue
        set yg [expr {$cy + $toward * ($finger / 2.0 + $contact)}]
        set yin [expr {$cy + $toward * ($finger / 2.0 - 0.6)}]
        rect m1 [expr {$cx - $pitch / 2.0 - 0.115}] [expr {min($yin, $yg + $toward * 0.115)}] \
            [expr {$cx + $pitch / 2.0 + 0.115}] [expr {max($yin, $yg + $toward * 0.115)}]
        rect m1 [expr {$cx - 0.19}] [expr {min($yg, $yring)}] [expr {$cx + 0.19}] [expr {max($yg, $yring)}]
    }

    # the ring, with metal1 along its top and bottom
    if {$type eq "pfet"} {
        set taps [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    } else {
        set taps [dict create plus_diff_type psd plus_contact_type psc sub_type pwell]
    }
    set parameters [dict merge $sky130::ruleset $taps \
        [dict create viagb 100 viagt 100 full_metal 1]]
    set xmid [ongrid [expr {($xring + $xend) / 2.0}]]
    set ymid [ongrid [expr {($yring + $yfar) / 2.0}]]
    box values ${xmid}um ${ymid}um ${xmid}um ${ymid}um
    tech unlock *
    sky130::guard_ring [ongrid [expr {$xend - $xring}]] [ongrid [expr {abs($yring - $yfar)}]] $parameters
    tech revert

    # The kit's ring procedure fixes the bounding box of the cell it draws in, which here is
    # the whole core, so the property is taken off again.
    property FIXED_BBOX ""
    set x [column $side [expr {$xring + 0.5}]]
    via1 $x $yring
    via2 $x $yring
    stub $net $side $x $yring

    return [expr {$xend + 0.325}]
}

# an input pair common-centroid in one p-well, inside a deep n-well tied to VDD
# The deep n-well keeps 3.5 um clear of its neighbours, so two islands are 7 um apart (6.3 um
# rule), and 2.6 um inside to the devices, which covers its ring's 0.4 um overlap and 1.03 um
# inner width.
proc island {net specs left edge} {
    set dleft [expr {$left + 3.5}]
    set dtop [expr {$edge - 0.5}]
    set right [group $net 0 [list $specs] n [expr {$dleft + 2.6}] [expr {$dtop - 2.6}]]
    set dright [expr {$right + 2.6}]
    set dbottom [expr {$dtop - 2.6 - $::height - 2.6}]
    box values [ongrid $dleft]um [ongrid $dbottom]um [ongrid $dright]um [ongrid $dtop]um
    sky130::deep_nwell_draw
    rect pwell [expr {$dleft + 1.03}] [expr {$dbottom + 1.03}] \
        [expr {$dright - 1.03}] [expr {$dtop - 1.03}]
    set xt [expr {$dleft + 1.2}]
    set yt [expr {$dtop + 0.03}]
    mcon $xt $yt
    via1 $xt $yt
    via2 $xt $yt
    stub VDD n $xt $yt
    return [expr {$dright + 3.5}]
}

# poly resistors laid flat and stacked, each shifted 0.8 um so that no two stubs meet
# The generator already puts mcon on the end contacts, so the ends take only via1 and via2.
proc resistors {specs left edge} {
    set top $edge
    set right $left
    set shift 0
    foreach spec $specs {
        lassign $spec name width length end0 end1
        if {$width == 1} {
            set parameters [list w 1.000 wmax 1.000 l [ongrid $length] guard 1]
            set generator sky130_fd_pr__res_high_po_0p69
        } else {
            set parameters [list l [ongrid $length] guard 1]
            set generator sky130_fd_pr__res_high_po_0p35
        }
        lassign [place $name $generator $parameters 1] bw bh
        set x0 [expr {$left + $shift}]
        moveto $x0 [expr {$top - $bh}]
        set cx [expr {$x0 + $bw / 2.0}]
        set cy [expr {$top - $bh / 2.0}]
        foreach net [list $end0 $end1] sign {-1 1} {
            set x [expr {$cx + $sign * ($length / 2.0 + 1.0)}]
            via1 $x $cy
            via2 $x $cy
            stub $net n $x $cy
        }
        set yb [expr {$cy - $bh / 2.0 + 0.265}]
        mcon $cx $yb
        via1 $cx $yb
        via2 $cx $yb
        stub VSS n $cx $yb
        set right [expr {max($right, $x0 + $bw)}]
        set top [expr {$top - $bh - 0.8}]
        set shift [expr {$shift + 0.8}]
    }
    return $right
}

# MIM capacitor above the channel, top plate first
# The top plate leaves on metal4 and drops to metal3 1.8 um below the bottom plate, because
# other metal3 must keep 1.2 um from the bottom plate and 1.34 um from the MIM layer.
proc cap {spec left edge} {
    lassign $spec name size top bottom
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 [list w [ongrid $size] l [ongrid $size]] 0] bw bh
    set y0 [expr {$edge + 1.5}]
    moveto $left $y0
    set cx [expr {$left + $bw / 2.0}]
    set cy [expr {$y0 + $bh / 2.0}]
    set xt [expr {$cx - 1.0}]
    set yv [expr {$y0 - 1.8}]
    rect m4 [expr {$xt - 0.22}] $yv [expr {$xt + 0.22}] $cy
    via3 $xt $yv
    stub $top p $xt $yv
    stub $bottom p [expr {$cx + 1.0}] [expr {$y0 + 0.5}]
    return [expr {$left + $bw}]
}

# nets of each half of the channel, in order of first use
proc halfnets {row side} {
    set nets {}
    foreach entry $row {
        switch [lindex $entry 0] {
            mos { set found [lrange $entry 3 6] }
            island {
                set found VDD
                foreach spec [lrange $entry 2 end] { lappend found {*}[lrange $spec 2 5] }
            }
            ring {
                set found [lindex $entry 1]
                foreach pair [lrange $entry 2 end] {
                    foreach spec $pair { lappend found {*}[lrange $spec 2 5] }
                }
            }
            resistors {
                set found VSS
                foreach spec [lrange $entry 1 end] { lappend found {*}[lrange $spec 3 4] }
            }
            cap { set found [lrange $entry 3 4] }
            default { set found {} }
        }
        foreach net $found {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

drc off
cellname rename (UNNAMED) ddcc_core
load ddcc_core
set stubs {}

# channel plan
set pitch 0.7
set upper [halfnets $prow p]
set lower [halfnets $nrow n]
set joints {}
foreach net $upper {
    if {$net in $lower} { lappend joints $net }
}
set ntop 0.0
set cbottom [expr {$ntop + 1.5}]
set split [expr {$cbottom + 0.8 + [llength $lower] * $pitch}]
set ctop [expr {$split + 0.8 + [llength $upper] * $pitch}]
set pbottom [expr {$ctop + 1.5}]
set start 2.0
foreach net $lower index [lsearch -all $lower *] {
    set track(n,$net) [ongrid [expr {$cbottom + 0.8 + $index * $pitch}]]
}
foreach net $upper index [lsearch -all $upper *] {
    set track(p,$net) [ongrid [expr {$ctop - 0.8 - $index * $pitch}]]
}

# the rows, piece by piece between their align entries
proc pieces {row} {
    set pieces {}
    set piece {}
    foreach entry $row {
        if {$entry eq "align"} {
            lappend pieces $piece
            set piece {}
        } else {
            lappend piece $entry
        }
    }
    return [lappend pieces $piece]
}

if {[llength [pieces $prow]] != [llength [pieces $nrow]]} {
    puts stderr "the rows differ in their align entries"
    exit 1
}

# both rows, with one n-well over every P device tied to VDD
set xp $start
set xn $start
set wellend {}
set rowtop $pbottom
foreach ppiece [pieces $prow] npiece [pieces $nrow] {
    foreach entry $ppiece {
        switch [lindex $entry 0] {
            mos {
                set xp [expr {[mos [lrange $entry 1 end] p $xp $pbottom] + 0.8}]
                if {$wellend eq ""} { set rowtop [expr {max($rowtop, $pbottom + $height)}] }
            }
            ring {
                set xp [expr {[group [lindex $entry 1] 1 [lrange $entry 2 end] p $xp $pbottom] + 0.8}]
                if {$wellend eq ""} { set rowtop [expr {max($rowtop, $pbottom + $height)}] }
            }
            well {
                set wellend [expr {$xp - 0.8}]
                set xp [expr {$xp + 1.5}]
            }
            cap {
                set xp [expr {[cap [lrange $entry 1 end] [expr {$xp + 2.0}] $pbottom] + 2.0}]
            }
        }
    }

    foreach entry $npiece {
        switch [lindex $entry 0] {
            mos { set xn [expr {[mos [lrange $entry 1 end] n $xn $ntop] + 0.8}] }
            ring { set xn [expr {[group [lindex $entry 1] 1 [lrange $entry 2 end] n $xn $ntop] + 0.8}] }
            island { set xn [island [lindex $entry 1] [lrange $entry 2 end] $xn $ntop] }
            resistors { set xn [expr {[resistors [lrange $entry 1 end] [expr {$xn + 1.0}] $ntop] + 1.0}] }
        }
    }

    set xp [set xn [expr {max($xp, $xn)}]]
}
rect nwell $start $pbottom $wellend $rowtop

# stubs may not share a column within a half of the channel
foreach side {p n} {
    set columns [lsort -real -index 2 [lsearch -all -inline -index 1 $stubs $side]]
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        if {[lindex $b 2] - [lindex $a 2] < $pitch - 0.001} {
            puts stderr "stubs too close: $a $b"
            exit 1
        }
    }
}

# Each net used in both halves joins them on one metal3 column where the spans of its stubs
# in the two halves overlap, or else in the gap between them, in a column that keeps a pitch
# from every stub and every other joint, so that no track runs further than its own devices.
set taken [lmap item $stubs {lindex $item 2}]
foreach net $joints {
    foreach side {p n} {
        set xs [lsort -real [lmap item [lsearch -all -inline -index 1 \
            [lsearch -all -inline -index 0 $stubs $net] $side] {lindex $item 2}]]
        set low($side) [lindex $xs 0]
        set high($side) [lindex $xs end]
    }
    set middle [expr {(max($low(p), $low(n)) + min($high(p), $high(n))) / 2.0}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [ongrid [expr {$middle + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.05}]]
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < $pitch - 0.001} { set clear 0; break }
        }
        if {$clear} break
    }
    if {!$clear} {
        puts stderr "no column for the joint of $net"
        exit 1
    }
    set joint($net) $x
    lappend taken $x
}

# stubs and tracks
foreach side {p n} {
    foreach net [expr {$side eq "p" ? $upper : $lower}] {
        set xs {}
        foreach item [lsearch -all -inline -index 0 $stubs $net] {
            lassign $item - s x y
            if {$s ne $side} continue
            set yt $track($side,$net)
            rect m3 [expr {$x - 0.15}] [expr {min($y, $yt)}] [expr {$x + 0.15}] [expr {max($y, $yt)}]
            via2 $x $yt
            lappend xs $x
        }
        if {[info exists joint($net)]} {
            lappend xs $joint($net)
        }
        set xs [lsort -real $xs]
        set yt $track($side,$net)
        rect m2 [expr {[lindex $xs 0] - 0.19}] [expr {$yt - 0.19}] [expr {[lindex $xs end] + 0.19}] [expr {$yt + 0.19}]
        set left($side,$net) [lindex $xs 0]
    }
}

# joints between the two halves
foreach net $joints {
    set x $joint($net)
    via2 $x $track(n,$net)
    via2 $x $track(p,$net)
    rect m3 [expr {$x - 0.15}] $track(n,$net) [expr {$x + 0.15}] $track(p,$net)
}

# port labels on the tracks
foreach net $ports {
    set side [expr {[info exists track(n,$net)] ? "n" : "p"}]
    set x $left($side,$net)
    set y $track($side,$net)
    box values [ongrid [expr {$x - 0.15}]]um [ongrid [expr {$y - 0.15}]]um [ongrid [expr {$x + 0.15}]]um [ongrid [expr {$y + 0.15}]]um
    label $net c metal2
    port make
}

select top cell
puts "ddcc_core: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir build/layout
gds write build/layout/ddcc_core.gds
quit -noprompt
