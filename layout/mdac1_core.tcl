# coordinates in microns on magic's 5 nm grid

snap internal
load mdac1_core
box 0 0 0 0

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc area {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u $y0] [u [expr {max($x0, $x1)}]] [u $y1]
    paint $layer
}

# a rectangle by its centre and half sizes
proc centred {layer x y dx dy} {
    area $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# vias with the directional enclosure along y, where the wires run
proc via1 {x y} {
    centred m1 $x $y 0.13 0.165
    centred m2 $x $y 0.13 0.165
    centred via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    centred m2 $x $y 0.14 0.19
    centred m3 $x $y 0.165 0.165
    centred via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    centred m3 $x $y 0.195 0.16
    centred m4 $x $y 0.165 0.165
    centred via3 $x $y 0.16 0.16
}
proc via4 {x y} {
    centred m4 $x $y 0.59 0.59
    centred m5 $x $y 0.8 0.8
    centred via4 $x $y 0.59 0.59
}

# one cell definition for each set of generator parameters
proc place {name type params} {
    global defs
    set key "$type $params"
    box values 0 0 0 0
    if {[info exists defs($key)]} {
        getcell $defs($key)
        identify $name
    } else {
        magic::gencell sky130::$type $name {*}$params
        set defs($key) [instance list celldef $name]
    }
    select cell $name
}

proc moveto {name x y} {
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
}

proc pitch {l} { return [expr {$l + 0.29}] }
proc gatepad {model} { return [expr {[string match *pfet* $model] ? 0.32 : 0.275}] }

# rows from the bottom: kind, rail net, devices
# a device is {name model w l nf drain gate source}, w for one finger;
# a drawn device that stands for part of a schematic one carries a letter;
# {tap} is a tap column up from the rail
set groups {1 t1 2 t2 3 t3 i nlb}

# latch and drivers
set row_nlogic {
    {Mlin nfet_01v8 0.5 0.15 1 n phi1 nlatch}
    {Mlfn nfet_01v8 0.5 0.15 1 nl phi1b nlatch}
    {Mlat1n nfet_01v8 0.5 0.15 1 nlb nlatch vss}
    {Mlat2n nfet_01v8 0.5 0.15 1 nl nlb vss}
}
set row_plogic {
    {Mlip pfet_01v8 1 0.15 1 n phi1b nlatch}
    {Mlfp pfet_01v8 1 0.15 1 nl phi1 nlatch}
    {Mlat1p pfet_01v8 1 0.15 1 nlb nlatch vdd}
    {Mlat2p pfet_01v8 1 0.15 1 nl nlb vdd}
}
foreach {g t} $groups {
    lappend row_nlogic \
        [list Mup${g}na nfet_01v8 1 0.15 1 up${g}b phi2 up${g}_mid] \
        [list Mup${g}nb nfet_01v8 1 0.15 1 up${g}_mid $t vss] \
        [list Mupinv${g}n nfet_01v8 0.5 0.15 1 up$g up${g}b vss] \
        [list Mdn${g}na nfet_01v8 0.5 0.15 1 dn$g phi2b vss] \
        [list Mdn${g}nb nfet_01v8 0.5 0.15 1 dn$g $t vss] \
        [list Mdninv${g}n nfet_01v8 0.5 0.15 1 dn${g}b dn$g vss]
    lappend row_plogic \
        [list Mup${g}pa pfet_01v8 1 0.15 1 up${g}b phi2 vdd] \
        [list Mup${g}pb pfet_01v8 1 0.15 1 up${g}b $t vdd] \
        [list Mupinv${g}p pfet_01v8 1 0.15 1 up$g up${g}b vdd] \
        [list Mdn${g}pa pfet_01v8 2 0.15 1 dn${g}_mid phi2b vdd] \
        [list Mdn${g}pb pfet_01v8 2 0.15 1 dn$g $t dn${g}_mid] \
        [list Mdninv${g}p pfet_01v8 1 0.15 1 dn${g}b dn$g vdd]
}

# amplifier sources in long units, M5 the mirror image of M4 about the cell's centre
# A 32 um finger lies within 15 um of an n-tap (LU.3) only with tap columns beside it, so
# each source is drawn as parts of 8 and 6 units between columns. vdd takes the outer
# stripes of each part, which leaves each folding node seven drain stripes.
set row_psource {
    {tap}
    {M4a pfet_01v8 32 2 8 vdd vbp foldp}
    {tap}
    {M4b pfet_01v8 32 2 6 vdd vbp foldp}
    {tap}
    {M30 pfet_01v8 32 2 3 vdd vbp replicafold}
    {tap}
    {M5b pfet_01v8 32 2 6 vdd vbp foldn}
    {tap}
    {M5a pfet_01v8 32 2 8 vdd vbp foldn}
    {tap}
}
set mirrored(M5a) 1
set mirrored(M5b) 1

# cascodes between the two halves of the vrefp switches (8 um as two 4 um devices), the
# replica's cascode in the middle, away from the drivers
set row_pamp {}
foreach {g w} {1 4 1 4 2 4 2 4 3 4 3 4 i 4} {
    set k [expr {[llength $row_pamp] % 2 ? "b" : "a"}]
    if {$g eq "i"} { set k "" }
    lappend row_pamp [list Mrp${g}p$k pfet_01v8 $w 0.15 1 bp$g up${g}b vrefp]
}
lappend row_pamp \
    {M6 pfet_01v8 4 0.5 12 outn vbcp foldp} \
    {M31 pfet_01v8 4 0.5 2 vsink vbcp replicafold} \
    {M7 pfet_01v8 4 0.5 12 outp vbcp foldn}
foreach {g k} {i "" 3 b 3 a 2 b 2 a 1 b 1 a} {
    lappend row_pamp [list Mrp${g}n$k pfet_01v8 4 0.15 1 bn$g dn${g}b vrefp]
}

# sinks in long units, M37 and M11 the mirror images of M36 and M10, the replica's nmos
# between them
# M36 ends on a drain stripe that faces the control unit's, so that each side's sinks
# have vss on their outer stripes. The control units sit beside the replica, which keeps
# the cmfbgate track short.
set row_nsink {
    {M36 nfet_01v8 8 2 5 vss vsink sinkp}
    {M10 nfet_01v8 8 2 1 sinkp cmfbgate vss}
    {M32 nfet_01v8 2 0.5 1 vsink vbcn replicasink}
    {M33 nfet_01v8 8 2 1 replicasink vsink vss}
    {M35 nfet_01v8 8 2 2 vss vbn replicatail}
    {M34 nfet_01v8_lvt 3 0.6 2 replicafold vcm replicatail}
    {M11 nfet_01v8 8 2 1 sinkn cmfbgate vss}
    {M37 nfet_01v8 8 2 5 vss vsink sinkn}
}
set mirrored(M11) 1
set mirrored(M37) 1

# input pair split in two halves each, common centroid ABBA, tail halves in long units outside
set row_namp {
    {M8 nfet_01v8 2 0.5 6 outn vbcn sinkp}
    {M3a nfet_01v8 8 2 8 vss vbn tail}
    {M1a nfet_01v8_lvt 3 0.6 4 foldn xp tail}
    {M2a nfet_01v8_lvt 3 0.6 4 foldp xn tail}
    {M2b nfet_01v8_lvt 3 0.6 4 foldp xn tail}
    {M1b nfet_01v8_lvt 3 0.6 4 foldn xp tail}
    {M3b nfet_01v8 8 2 8 vss vbn tail}
    {M9 nfet_01v8 2 0.5 6 outp vbcn sinkn}
}

# array switches, the 16 um native top-plate switch as four 4 um devices
set row_switch {}
foreach {side in gate ref up dn} {p vinp vgp bp up dn n vinn vgn bn dn up} {
    set part {}
    foreach g {1 2 3} { lappend part [list Min$side$g nfet_01v8 4 0.15 1 $in $gate $ref$g] }
    lappend part [list Min${side}i nfet_01v8 2 0.15 1 $in $gate ${ref}i]
    lappend part [list Min${side}b nfet_01v8 2 0.15 1 $in $gate ${ref}b]
    foreach g {1 2 3} { lappend part [list Mrn$g$side nfet_01v8 4 0.15 1 $ref$g $dn$g vrefn] }
    lappend part [list Mrni$side nfet_01v8 2 0.15 1 ${ref}i ${dn}i vrefn]
    lappend part [list Mbal$side nfet_01v8_lvt 2 0.15 1 ${ref}b phi2 vcm]
    lappend part [list Mout$side nfet_01v8_lvt 4 0.15 1 res$side phi1 x$side]
    foreach k {1 2 3 4} { lappend part [list Mtop$side$k nfet_03v3_nvt 4 0.5 1 x$side phi1e vcm] }
    if {$side eq "n"} {
        set part [lreverse $part]
        foreach d $part { set mirrored([lindex $d 0]) 1 }
    }
    set row_switch [concat $row_switch $part]
}

set rows [list \
    [list nlogic n vss $row_nlogic] \
    [list plogic p vdd $row_plogic] \
    [list psource p vdd $row_psource] \
    [list pamp p vdd $row_pamp] \
    [list nsink n vss $row_nsink] \
    [list namp n vss $row_namp] \
    [list switch n vss $row_switch]]

# x plan: pins of every row, in order
set xstart 4.0
set pins {}
foreach row $rows {
    lassign $row rid kind rail devices
    set x $xstart
    set plan($rid) {}
    set last -1
    foreach d $devices {
        lassign $d name model w l nf dnet gnet snet
        if {$name eq "tap"} {
            lappend taps($rid) [expr {$x + 0.75}]
            set x [expr {$x + 1.5}]
            continue
        }
        set p [pitch $l]
        # a mirrored device has its gate via on the right and, with one finger, drain and source swapped
        if {[info exists mirrored($name)]} {
            set side 1
            set x0 [expr {$x + 0.45}]
            set xg [expr {$x0 + $nf * $p + 0.5}]
            if {$nf % 2} { lassign [list $snet $dnet] dnet snet }
        } else {
            set side -1
            if {$last > 0} { set x [expr {$x + 0.9}] }
            set x0 [expr {$x + 0.5}]
            set xg $x
        }
        set last $side
        lappend plan($rid) [list $name $model $w $l $nf $x0 $dnet $gnet $snet $side]
        lappend pins [list $rid $gnet $xg gate $name]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $snet : $dnet}]
            if {$net ne $rail} {
                lappend pins [list $rid $net [expr {$x0 + $k * $p}] stripe $name]
            }
        }
        set x [expr {$side > 0 ? $xg : $x0 + $nf * $p + 0.45}]
    }
    # centre the row under the array
    set shift [expr {max(0.0, round((49.5 - ($xstart + $x) / 2.0) * 200) / 200.0)}]
    set moved {}
    foreach d $plan($rid) {
        lset d 5 [expr {[lindex $d 5] + $shift}]
        lappend moved $d
    }
    set plan($rid) $moved
    if {[info exists taps($rid)]} {
        set taps($rid) [lmap t $taps($rid) {expr {$t + $shift}}]
    }
    set moved {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $rid} { lset pin 2 [expr {[lindex $pin 2] + $shift}] }
        lappend moved $pin
    }
    set pins $moved
    set rowstart($rid) [expr {$xstart + $shift}]
    set rowend($rid) [expr {$x + $shift}]
}

# common-mode feedback block, bank 2 the mirror image of bank 1
# The floating nodes run down to the capacitors and every clock and driven wire runs up
# to the channel above, so that no clock wire passes a floating one.
set xcentre 49.5
set bankoffset 24.0
set cmfb_caps {
    {C3 3.54 top1 bottomp1 -1 -5.5}
    {C4 3.54 top1 bottomn1 -1 5.5}
    {C1 7.07 cmfb outn 0 -7.0}
    {C2 7.07 cmfb outp 0 7.0}
    {C6 3.54 top2 bottomn2 1 -5.5}
    {C5 3.54 top2 bottomp2 1 5.5}
}
# a switch is {name model drain gate source bank offset}, its source floating
# The gate via sits on the side away from the bank's centre, mirrored with the switch.
set cmfb_switches {
    {M14 nfet_01v8_lvt outn phi1 bottomp1 -1 -10.0}
    {M18 nfet_01v8_lvt vcm phi2 bottomp1 -1 -7.0}
    {M15 pfet_01v8 outn phi2 bottomp1 -1 -4.5}
    {M13 nfet_01v8_lvt vsink phi2 top1 -1 -1.5}
    {M12 nfet_01v8_lvt cmfb phi1 top1 -1 1.5}
    {M17 pfet_01v8 outp phi2 bottomn1 -1 4.5}
    {M19 nfet_01v8_lvt vcm phi2 bottomn1 -1 7.0}
    {M16 nfet_01v8_lvt outp phi1 bottomn1 -1 10.0}
    {M26 nfet_01v8_lvt outp phi2 bottomn2 1 -10.0}
    {M29 nfet_01v8_lvt vcm phi1 bottomn2 1 -7.0}
    {M27 pfet_01v8 outp phi1 bottomn2 1 -4.5}
    {M22 nfet_01v8_lvt cmfb phi2 top2 1 -1.5}
    {M23 nfet_01v8_lvt vsink phi1 top2 1 1.5}
    {M25 pfet_01v8 outn phi1 bottomp2 1 4.5}
    {M28 nfet_01v8_lvt vcm phi1 bottomp2 1 7.0}
    {M24 nfet_01v8_lvt outn phi2 bottomp2 1 10.0}
}
set cmfb_floating {cmfb top1 top2 bottomp1 bottomn1 bottomp2 bottomn2}

# y plan of the block
set captop 7.77
set ytoppin [expr {$captop + 1.75}]
set floattrack {top1 10.4 top2 10.4 bottomp1 11.1 bottomn1 11.1 bottomp2 11.1 bottomn2 11.1 cmfb 11.8}
set yr(cmfbn) 12.6
set yb(cmfbn) [expr {$yr(cmfbn) + 0.6}]
set yr(cmfbp) 15.6
set yb(cmfbp) [expr {$yr(cmfbp) + 0.6}]
set cmfbtop [expr {$yb(cmfbp) + 0.42 + [gatepad pfet_01v8] + 0.75}]
set rowstart(cmfb) 6.0
set rowend(cmfb) [expr {2 * $xcentre - 6.0}]

# x plan of the block
foreach net $cmfb_floating { set floatx($net) {} }
foreach c $cmfb_caps {
    lassign $c name w top bottom bank offset
    set cc [expr {$xcentre + $bank * $bankoffset + $offset}]
    set outward [expr {$offset < 0 ? -1 : 1}]
    set xbottom [expr {$cc + $outward * ($w / 2.0 + 0.4)}]
    lappend floatx($top) $cc
    if {$bottom in $cmfb_floating} {
        lappend floatx($bottom) $xbottom
    } else {
        lappend pins [list cmfb $bottom $xbottom rise [expr {$captop - 0.3}]]
    }
}
foreach d $cmfb_switches {
    lassign $d name model dnet gnet snet bank offset
    set xa [expr {$xcentre + $bank * $bankoffset + $offset}]
    set side [expr {$offset < 0 ? -1 : 1}]
    set row [expr {[string match *pfet* $model] ? "cmfbp" : "cmfbn"}]
    set yg [expr {$yb($row) + 0.42 + [gatepad $model]}]
    set xd [expr {$xa + $side * 0.44}]
    set xg [expr {$xa + $side * 0.94}]
    lappend cmfb_plan [list $name $model $row [expr {min($xa, $xd)}] $side $xa $xd $xg $dnet $snet]
    lappend pins [list cmfb $gnet $xg rise $yg]
    lappend floatx($snet) $xa
    if {$dnet in $cmfb_floating} {
        lappend floatx($dnet) $xd
    } else {
        lappend pins [list cmfb $dnet $xd rise [expr {$yb($row) + 0.24}]]
    }
}
# bank resistor at the left end of the nmos row
# The cmfb track runs on to the mirror point on the right so that both banks' floating
# wires cross it alike. cmfbgate leaves on a trunk along the cell's left edge.
set resx 9.5
set resy [expr {$yb(cmfbn) + 0.5}]
lappend floatx(cmfb) [expr {$resx + 1.5}] [expr {2 * $xcentre - $resx - 1.5}]
lappend pins [list cmfb cmfbgate [expr {$resx - 1.5}] rise $resy]
set fixedx(cmfbgate) 3.45

# capacitor array: 10 by 5 units with a ring of dummies, per side 4 by 3 active units
# point-symmetric about the side's centre, so each group of two or four units has its
# centroid there; the injection and balance units straddle it
set unitw 6.92
set dx 9.98
set dy 8.52
set ax0 4.59
# the right half of the array is the mirror image of the left, about the cell's centre
proc flip {c} { return [expr {$c >= 5 ? -1 : 1}] }
set side_map {
    {S1 F F S2}
    {S3 I B S3}
    {S2 F F S1}
}
set unit_net {F res S1 b1 S2 b2 S3 b3 I bi B bb}
proc unit_net {side tag} {
    global unit_net
    set n [dict get $unit_net $tag]
    if {$n eq "res"} { return res$side }
    return b$side[string range $n 1 end]
}
set array_units {}
for {set rr 0} {$rr < 3} {incr rr} {
    for {set cc 0} {$cc < 4} {incr cc} {
        set tag [lindex $side_map [expr {2 - $rr}] $cc]
        lappend array_units [list p [expr {1 + $cc}] [expr {1 + $rr}] [unit_net p $tag]]
        lappend array_units [list n [expr {8 - $cc}] [expr {1 + $rr}] [unit_net n $tag]]
    }
}
foreach unit $array_units {
    lassign $unit side c r net
    set x [expr {$ax0 + $c * $dx + [flip $c] * (2.98 + ($r - 1) * 0.42)}]
    lappend pins [list array $net $x plate $c,$r]
}

# channels: one above the block and each row of devices, and one under the array
set channels {cmfb nlogic plogic psource pamp nsink namp switch array}
foreach ch $channels { set chpins($ch) {} }
foreach pin $pins {
    lassign $pin ch net x
    lappend chpins($ch) $pin
    dict lappend netch $net $ch
    lappend netx($net) $x
}

# the summing nodes come down from the array on metal5 and have fixed trunks
set xexit(xp) [expr {$ax0 + 4 * $dx - 0.73}]
set xexit(xn) [expr {$ax0 + 5 * $dx + 0.73}]
foreach net {xp xn} { dict lappend netch $net array }

# a trunk on metal4 joins the tracks of a net that meets several channels
proc chindex {ch} { global channels; return [lsearch $channels $ch] }
set trunks {}
# the summing nodes and the common-mode gate keep 3 um clear of the other trunks
set quiet {xp xn cmfbgate}
# the amplifier's outputs, folding and sink nodes and the bank reference keep 3 um from
# other trunks too, which run beside them for the height of the source row
set guarded {outp outn foldp foldn sinkp sinkn vsink}
# other trunks keep 5 um clear of a summing-node track that they would cross, since it lies lowest
set quietspans {}
foreach ch {namp switch} {
    set xs {}
    foreach pin $chpins($ch) {
        if {[lindex $pin 1] in {xp xn}} { lappend xs [lindex $pin 2] }
    }
    foreach net {xp xn} { lappend xs $xexit($net) }
    lappend quietspans [list [chindex $ch] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc trunk_free {net x lo hi} {
    global trunks quiet guarded quietspans
    if {$net ni $quiet} {
        foreach s $quietspans {
            lassign $s c x0 x1
            if {$lo < $c && $c <= $hi && $x > $x0 - 5.0 && $x < $x1 + 5.0} { return 0 }
        }
    }
    foreach t $trunks {
        lassign $t n tx tlo thi
        set wide [expr {$n in $quiet || $net in $quiet || $n in $guarded || $net in $guarded}]
        set gap [expr {$wide ? 3.0 : 0.7}]
        if {abs($tx - $x) < $gap && $lo <= $thi && $tlo <= $hi} { return 0 }
    }
    return 1
}
set trunknets [concat $quiet $guarded]
foreach net [lsort [dict keys $netch]] {
    if {$net in $trunknets} continue
    if {[llength [lsort -unique [dict get $netch $net]]] > 1} { lappend trunknets $net }
}
foreach net $trunknets {
    set chs [lsort -unique [dict get $netch $net]]
    set idx [lsort -integer [lmap c $chs {chindex $c}]]
    set lo [lindex $idx 0]
    set hi [lindex $idx end]
    if {[info exists xexit($net)]} {
        set x $xexit($net)
    } elseif {[info exists fixedx($net)]} {
        set x $fixedx($net)
    } else {
        set xs [lsort -real $netx($net)]
        set x [lindex $xs [expr {[llength $xs] / 2}]]
        set x [expr {round($x * 20) / 20.0 + 0.25}]
        set step 0
        while {![trunk_free $net $x $lo $hi]} {
            incr step
            set x [expr {$x + ($step % 2 ? 1 : -1) * $step * 0.7}]
        }
    }
    if {![trunk_free $net $x $lo $hi]} { error "trunk of $net collides" }
    lappend trunks [list $net $x $lo $hi]
    set trunkx($net) $x
}

# tracks: one per net in each channel, packed from the left, the quiet
# nodes first and one empty track between them and the rest
foreach ch $channels {
    set spans {}
    foreach net [lsort -unique [lmap p $chpins($ch) {lindex $p 1}]] {
        set xs {}
        foreach p $chpins($ch) { if {[lindex $p 1] eq $net} { lappend xs [lindex $p 2] } }
        if {[info exists trunkx($net)]} { lappend xs $trunkx($net) }
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.25}]
        set x1 [expr {max([lindex $xs end] + 0.25, $x0 + 1.0)}]
        lappend spans [list $net $x0 $x1]
    }
    set ends {}
    set first {}
    set clocks {}
    set rest {}
    foreach s [lsort -real -index 1 $spans] {
        set net [lindex $s 0]
        if {$net in $quiet} {
            lappend first $s
        } elseif {$ch eq "cmfb" && $net in {phi1 phi2}} {
            lappend clocks $s
        } else {
            lappend rest $s
        }
    }
    # above the common-mode block the clocks take the low tracks, so that the bank
    # reference lies among the driven nets
    # the other nets keep off the quiet nets' tracks, also beyond their ends
    set floor 0
    foreach s [concat $first [list gap] $clocks $rest] {
        if {$s eq "gap"} {
            if {[llength $ends]} {
                set gaptrack($ch) [list [llength $ends] [tcl::mathfunc::max {*}$ends]]
                lappend ends 1e9
                set floor [llength $ends]
            }
            continue
        }
        lassign $s net x0 x1
        set t $floor
        while {$t < [llength $ends] && [lindex $ends $t] + 0.45 > $x0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
        set track($ch,$net) [list $t $x0 $x1]
    }
    set ntracks($ch) [llength $ends]
}
# one more track under the switch row, which carries the summing nodes' drains, and under
# the sinks, whose gates are cmfbgate
incr ntracks(namp)
incr ntracks(pamp)

# y plan, from the bottom
proc channel_at {ch base} {
    global chbase chtop ntracks
    set chbase($ch) $base
    set chtop($ch) [expr {$base + 0.4 + ($ntracks($ch) - 1) * 0.7 + 0.4}]
    return $chtop($ch)
}
proc track_y {ch net} {
    global chbase track
    return [expr {$chbase($ch) + 0.4 + [lindex $track($ch,$net) 0] * 0.7}]
}

set y [channel_at cmfb $cmfbtop]
foreach row $rows {
    lassign $row rid kind rail devices
    set yr($rid) [expr {$y + 0.6}]
    set yb($rid) [expr {$yr($rid) + 0.6}]
    set top 0
    foreach d $plan($rid) {
        lassign $d name model w
        set t [expr {$yb($rid) + $w + [gatepad $model] + 0.45}]
        if {$t > $top} { set top $t }
    }
    set y [channel_at $rid [expr {$top + 0.3}]]
}
set y [channel_at array $y]
set yland [expr {$y + 1.0}]
set ay0 [expr {$yland + 1.0 + 3.66}]

# power straps on the left
set xvss {0.6 1.6}
set xvdd {2.0 3.0}
set ytop [expr {$ay0 + 4 * $dy + 3.66}]
area m2 [lindex $xvss 0] 0.3 [lindex $xvss 1] [expr {$ay0 - 3.8}]
area m2 [lindex $xvdd 0] 0.3 [lindex $xvdd 1] $chtop(switch)

# tap strip and rail of a row, and the n-well of a pmos row
proc rail {kind x0row x1 ry top} {
    global xvss xvdd
    if {$kind eq "n"} {
        set tap psc
        set implant psd
        set strap $xvss
    } else {
        set tap nsc
        set implant nsd
        set strap $xvdd
    }
    area $tap [expr {$x0row - 0.2}] [expr {$ry - 0.085}] [expr {$x1 - 0.2}] [expr {$ry + 0.085}]
    area li [expr {$x0row - 0.28}] [expr {$ry - 0.165}] [expr {$x1 - 0.12}] [expr {$ry + 0.165}]
    area $implant [expr {$x0row - 0.32}] [expr {$ry - 0.205}] [expr {$x1 - 0.08}] [expr {$ry + 0.205}]
    area mcon [expr {$x0row - 0.2}] [expr {$ry - 0.085}] [expr {$x1 - 0.2}] [expr {$ry + 0.085}]
    area m1 [lindex $strap 0] [expr {$ry - 0.2}] [expr {$x1 - 0.1}] [expr {$ry + 0.2}]
    area via1 [expr {[lindex $strap 0] + 0.1}] [expr {$ry - 0.13}] [expr {[lindex $strap 1] - 0.1}] [expr {$ry + 0.13}]
    if {$kind eq "p"} {
        area nwell [expr {$x0row - 0.6}] [expr {$ry - 0.45}] [expr {$x1 + 0.3}] $top
    }
}

# a tap column up from the rail, for diffusion that the rail's strip does not reach
proc tapcolumn {kind x y0 y1} {
    if {$kind eq "n"} {
        set tap psc
        set implant psd
    } else {
        set tap nsc
        set implant nsd
    }
    area $tap [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    area li [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] [expr {$y1 + 0.08}]
    area $implant [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] [expr {$y1 + 0.12}]
}

# a device with its first stripe at x0 and its gate bar out to a via on the given side
proc device {name model w l nf x0 base side} {
    place $name sky130_fd_pr__$model [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    set p [pitch $l]
    if {[string match *pfet* $model]} {
        moveto $name [expr {$x0 - 0.145 - 0.18}] [expr {$base - 0.31}]
    } else {
        moveto $name [expr {$x0 - 0.145}] [expr {$base - 0.13}]
    }
    set yg [expr {$base + $w + [gatepad $model]}]
    set padw [expr {max($l - 0.16, 0.17) + 0.12}]
    if {$side < 0} {
        area m1 [expr {$x0 - 0.63}] [expr {$yg - 0.115}] \
            [expr {$x0 + ($nf - 0.5) * $p + $padw / 2.0}] [expr {$yg + 0.115}]
    } else {
        area m1 [expr {$x0 + 0.5 * $p - $padw / 2.0}] [expr {$yg - 0.115}] \
            [expr {$x0 + $nf * $p + 0.63}] [expr {$yg + 0.115}]
    }
    return $yg
}

# draw the rows
foreach row $rows {
    lassign $row rid kind rail devices
    set ry $yr($rid)
    set base $yb($rid)
    set wmax 0
    foreach d $plan($rid) { if {[lindex $d 2] > $wmax} { set wmax [lindex $d 2] } }
    rail $kind $rowstart($rid) $rowend($rid) $ry [expr {$base + $wmax + 0.55}]
    if {[info exists taps($rid)]} {
        foreach x $taps($rid) { tapcolumn $kind $x $ry [expr {$base + $wmax - 0.2}] }
    }
    foreach d $plan($rid) {
        lassign $d name model w l nf x0 dnet gnet snet side
        set gatey($name) [device $name $model $w $l $nf $x0 $base $side]
        set stripey($name) [expr {$base + $w - 0.18}]
        # sources on the rail
        set p [pitch $l]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $snet : $dnet}]
            if {$net eq $rail} {
                set xs [expr {$x0 + $k * $p}]
                area m1 [expr {$xs - 0.115}] [expr {$ry}] [expr {$xs + 0.115}] [expr {$base + 0.3}]
            }
        }
    }
}

# common-mode feedback block
rail n $rowstart(cmfb) $rowend(cmfb) $yr(cmfbn) 0
rail p $rowstart(cmfb) $rowend(cmfb) $yr(cmfbp) [expr {$yb(cmfbp) + 0.42 + 0.55}]
foreach c $cmfb_caps {
    lassign $c name w top bottom bank offset
    set cc [expr {$xcentre + $bank * $bankoffset + $offset}]
    place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]
    # the bottom plate's contact strip faces away from the group's centre
    if {$offset < 0} {
        sideways
        moveto $name [expr {$cc - $w / 2.0 - 1.66}] [expr {$captop - $w - 0.2}]
        set xbottom [expr {$cc - $w / 2.0 - 0.4}]
    } else {
        moveto $name [expr {$cc - $w / 2.0 - 0.2}] [expr {$captop - $w - 0.2}]
        set xbottom [expr {$cc + $w / 2.0 + 0.4}]
    }
    area m4 [expr {$cc - 0.3}] [expr {$captop - 0.5}] [expr {$cc + 0.3}] $ytoppin
    area m3 [expr {$cc - 0.3}] [expr {$ytoppin - 0.3}] [expr {$cc + 0.3}] [expr {$ytoppin + 0.3}]
    via3 $cc $ytoppin
    via2 $cc $ytoppin
    area m2 [expr {$cc - 0.14}] $ytoppin [expr {$cc + 0.14}] [dict get $floattrack $top]
    via2 $cc [dict get $floattrack $top]
    via2 $xbottom [expr {$captop - 0.3}]
    if {$bottom in $cmfb_floating} {
        set yt [dict get $floattrack $bottom]
        area m2 [expr {$xbottom - 0.14}] [expr {$captop - 0.3}] [expr {$xbottom + 0.14}] $yt
        via2 $xbottom $yt
    }
}
foreach d $cmfb_plan {
    lassign $d name model row x0 side xa xd xg dnet snet
    device $name $model 0.42 0.15 1 $x0 $yb($row) $side
    set ys [expr {$yb($row) + 0.24}]
    via1 $xa $ys
    via1 $xd $ys
    via1 $xg [expr {$yb($row) + 0.42 + [gatepad $model]}]
    foreach x [list $xa $xd] net [list $snet $dnet] {
        if {$net in $cmfb_floating} {
            set yt [dict get $floattrack $net]
            area m2 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] $ys
            via2 $x $yt
        }
    }
}
place R1 sky130_fd_pr__res_high_po_0p35 [list w 0.35 l 1 guard 0]
clockwise 90
select cell R1
set b [box values]
set bw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
set bh [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
moveto R1 [expr {$resx - $bw / 2.0}] [expr {$resy - $bh / 2.0}]
via1 [expr {$resx - 1.5}] $resy
via1 [expr {$resx + 1.5}] $resy
area m2 [expr {$resx + 1.5 - 0.13}] [dict get $floattrack cmfb] [expr {$resx + 1.5 + 0.13}] $resy
via2 [expr {$resx + 1.5}] [dict get $floattrack cmfb]
# vss shield over the floating tracks, on the nmos rail
set yshield $yr(cmfbn)
area m3 $rowstart(cmfb) [expr {$yshield - 0.17}] $rowend(cmfb) [expr {$yshield + 0.17}]
foreach x [list [expr {$rowstart(cmfb) + 0.3}] [expr {$xcentre - 3.0}] [expr {$xcentre + 3.0}] [expr {$rowend(cmfb) - 0.5}]] {
    via1 $x $yshield
    via2 $x $yshield
}
foreach net $cmfb_floating {
    set xs [lsort -real $floatx($net)]
    set yt [dict get $floattrack $net]
    area m3 [expr {[lindex $xs 0] - 0.25}] [expr {$yt - 0.17}] [expr {[lindex $xs end] + 0.25}] [expr {$yt + 0.17}]
}

# array units, dummies and their ties
for {set c 0} {$c < 10} {incr c} {
    for {set r 0} {$r < 5} {incr r} {
        set cx [expr {$ax0 + $c * $dx}]
        set cy [expr {$ay0 + $r * $dy}]
        set f [flip $c]
        place u$c$r sky130_fd_pr__cap_mim_m3_1 [list w $unitw l $unitw]
        if {$f < 0} { sideways }
        moveto u$c$r [expr {$cx - 4.39}] [expr {$cy - 3.66}]
        set dummy [expr {$c == 0 || $c == 9 || $r == 0 || $r == 4}]
        if {$dummy} {
            # top plate to own bottom plate, bottom plates in a ring
            area m4 [expr {$cx + $f * 2.3}] [expr {$cy - 1.0}] [expr {$cx + $f * 4.0}] [expr {$cy + 1.0}]
            if {($r == 0 || $r == 4) && $c < 9} {
                area m3 [expr {$cx + 4.3}] [expr {$cy - 1.0}] [expr {$cx + $dx - 4.3}] [expr {$cy + 1.0}]
            }
            if {($c == 0 || $c == 9) && $r < 4} {
                area m3 [expr {$cx - 1.0}] [expr {$cy + 3.6}] [expr {$cx + 1.0}] [expr {$cy + $dy - 3.6}]
            }
        } else {
            # top plates joined up each column, and to the metal5 bars in the gaps above rows 1 and 3
            if {$r < 3} {
                area m4 [expr {$cx - $f * 2.5}] [expr {$cy + 3.0}] [expr {$cx + $f * 1.0}] [expr {$cy + $dy - 3.0}]
            }
            set yg [expr {$cy + $dy / 2.0}]
            if {$r == 3} {
                area m4 [expr {$cx - $f * 0.73 - 0.59}] [expr {$cy + 3.0}] [expr {$cx - $f * 0.73 + 0.59}] $yg
            }
            if {$r == 1 || $r == 3} { via4 [expr {$cx - $f * 0.73}] $yg }
        }
    }
}
# The metal5 bars run in the gaps between rows so that each unit's bottom plate sees
# them alike; a bar over a row would cross some bottom-plate contacts and not others.
foreach {net x0 x1} [list xp [expr {$ax0 + $dx - 1.53}] [expr {$ax0 + 4 * $dx + 0.07}] \
        xn [expr {$ax0 + 5 * $dx - 0.07}] [expr {$ax0 + 8 * $dx + 1.53}]] {
    foreach r {1 3} {
        set yg [expr {$ay0 + ($r + 0.5) * $dy}]
        area m5 $x0 [expr {$yg - 0.8}] $x1 [expr {$yg + 0.8}]
    }
    set xe $xexit($net)
    area m5 [expr {$xe - 0.8}] [expr {$yland - 0.8}] [expr {$xe + 0.8}] [expr {$ay0 + 1.5 * $dy}]
    via4 $xe $yland
}
# vss lines between a bottom-plate contact and the next column's top plate, tied to the ring
foreach c {1 2 3 6 7 8} {
    set xl [expr {$c < 5 ? $ax0 + $c * $dx + 5.02 : $ax0 + $c * $dx - 5.02}]
    area m4 [expr {$xl - 0.15}] $ay0 [expr {$xl + 0.15}] [expr {$ay0 + 4 * $dy}]
    via3 $xl $ay0
    via3 $xl [expr {$ay0 + 4 * $dy}]
}
# dummy ring to the ground strap through a tab clear of the corner capacitor
area m3 0.3 [expr {$ay0 - 5.0}] 1.9 [expr {$ay0 - 3.5}]
via2 1.1 [expr {$ay0 - 4.6}]
via2 1.1 [expr {$ay0 - 4.0}]

# tracks, pins, stubs and trunks
foreach ch $channels {
    foreach key [array names track $ch,*] {
        set net [lindex [split $key ,] 1]
        lassign $track($key) t x0 x1
        set yt [track_y $ch $net]
        area m3 $x0 [expr {$yt - 0.17}] $x1 [expr {$yt + 0.17}]
    }
    foreach pin $chpins($ch) {
        lassign $pin - net x kind owner
        set yt [track_y $ch $net]
        switch $kind {
            gate - stripe {
                set yp [expr {$kind eq "gate" ? $gatey($owner) : $stripey($owner)}]
                via1 $x $yp
                area m2 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] $yt
                via2 $x $yt
            }
            rise {
                area m2 [expr {$x - 0.13}] $owner [expr {$x + 0.13}] $yt
                via2 $x $yt
            }
            plate {
                lassign [split $owner ,] c r
                set yp [expr {$ay0 + $r * $dy - 3.3}]
                via2 $x $yp
                area m2 [expr {$x - 0.14}] $yt [expr {$x + 0.14}] $yp
                via2 $x $yt
            }
        }
    }
}
# vss shield on the empty track above the quiet nets, tied to the strap on the left
foreach ch {nsink namp switch} {
    lassign $gaptrack($ch) t x1
    set yt [expr {$chbase($ch) + 0.4 + $t * 0.7}]
    area m3 0.8 [expr {$yt - 0.17}] [expr {$x1 + 0.5}] [expr {$yt + 0.17}]
    via2 1.1 $yt
}
# and on the top tracks of the amplifier channels, under the switches and the sinks
foreach {ch above} {namp switch pamp nsink} {
    set yt [expr {$chbase($ch) + 0.4 + ($ntracks($ch) - 1) * 0.7}]
    area m3 0.8 [expr {$yt - 0.17}] $rowend($above) [expr {$yt + 0.17}]
    via2 1.1 $yt
}
foreach t $trunks {
    lassign $t net x lo hi
    set ys {}
    foreach ch [lsort -unique [dict get $netch $net]] {
        if {[info exists track($ch,$net)]} {
            set yt [track_y $ch $net]
            lappend ys $yt
            via3 $x $yt
        }
    }
    if {[info exists xexit($net)]} { lappend ys $yland }
    set ys [lsort -real $ys]
    area m4 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
}

# port labels on a track of each port net, probes on the summing nodes and bank nets
set ports {vinp vinn vgp vgn t1 t2 t3 n resp resn outp outn phi1 phi1b phi1e phi2 phi2b
    vrefp vrefn vcm vbn vbp vbcn vbcp vdd vss}
proc label_net {net} {
    global track channels
    if {$net eq "vss"} {
        box values [u 1.1] [u 0.5] [u 1.1] [u 0.5]
        label vss FreeSans 0.3um 0 0 0 c metal2
        return
    }
    if {$net eq "vdd"} {
        box values [u 2.5] [u 0.5] [u 2.5] [u 0.5]
        label vdd FreeSans 0.3um 0 0 0 c metal2
        return
    }
    foreach ch $channels {
        if {[info exists track($ch,$net)]} {
            set x [expr {[lindex $track($ch,$net) 1] + 0.04}]
            set y [track_y $ch $net]
            box values [u $x] [u $y] [u $x] [u $y]
            label $net FreeSans 0.3um 0 0 0 c metal3
            return
        }
    }
    error "no metal for $net"
}
set index 0
foreach net $ports {
    label_net $net
    port make [incr index]
}
foreach net {xp xn vsink} { label_net $net }
set x [expr {[lindex [lsort -real $floatx(cmfb)] 0] - 0.21}]
set y [dict get $floattrack cmfb]
box values [u $x] [u $y] [u $x] [u $y]
label cmfb FreeSans 0.3um 0 0 0 c metal3

select top cell
puts "mdac1_core [box values]"
file mkdir build/layout
cd build/layout
writeall force
gds write mdac1_core.gds
quit -noprompt
