# jarnic_core drawn from the kit's device generators, run by `make layout`

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out cells]
cd [file join $out cells]

# Sizes come from the netlists, so a resized device needs no edit here.
# Devices are keyed as lna.NAME and bias.NAME, nets are those of jarnic_core.
proc read_netlist {path prefix ports} {
    global dev
    set text [string map {"\n+" " "} [read [open $path]]]
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> pins]} {
            set map {}
            foreach pin $pins net $ports {dict set map $pin $net}
            continue
        }
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set nodes {}
        foreach token $rest {
            if {[string match sky130_fd_pr__* $token]} {set model $token; break}
            lappend nodes [expr {[dict exists $map $token] ? [dict get $map $token] : $token}]
        }
        set params [dict create W 0 L 0 nf 1 MF 1 mult 1]
        foreach {all key value} [regexp -all -inline {\s(W|L|nf|MF|mult)=([0-9.eE+-]+)} $line] {
            dict set params $key $value
        }
        set dev($prefix.$name) [dict merge $params [dict create model $model nodes $nodes]]
    }
}

set drawnlist {}

# RF nets keep their distance from other nets in lanes and channels, and
# the gates of bias devices are taken out on the side away from them.
set rfnets {RFIN RFOUT X G2 G3 XF}
# Diffusion contacts on part of the finger width only, in percent. The li1
# columns of RFOUT in the M2 and MB rows couple to the D2 and SB columns
# beside them along their whole length, and the contacts' resistance is
# small beside 1/gm there. MN7 and MN8 follow M2, and MP10 follows MB.
array set coverage {lna.M2 50 bias.MN7 50 lna.MB 30 bias.MP10 30}
set backgates {VC1 VC2 VBP LG}
read_netlist $root/build/jarnic_lna.spice lna \
    {VDD VSS RFIN RFOUT G2 VC1 VC2 VBP VREF ISRV EN SOUT LG X G3 D1 D2 ENB}
read_netlist $root/build/jarnic_bias.spice bias \
    {VDD VSS EN ENB RFIN G2 VC1 VC2 VBP VREF VREP ISRV IDET pbias core_gate core_b_source}

proc param {name key} {global dev; return [dict get $dev($name) $key]}
proc drawn {name} {
    global drawnlist
    if {[lsearch $drawnlist $name] < 0} {lappend drawnlist $name}
}

# Geometry helpers, in microns on the 5 nm grid
proc ongrid {v} {return [expr {round($v / 0.005) * 0.005}]}
proc rect {layer x1 y1 x2 y2} {
    return [list $layer [ongrid [expr {min($x1,$x2)}]] [ongrid [expr {min($y1,$y2)}]] \
        [ongrid [expr {max($x1,$x2)}]] [ongrid [expr {max($y1,$y2)}]]]
}
proc square {layer x y half} {
    return [rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]]
}
proc via1 {x y} {
    return [list [square m1 $x $y 0.16] [square via1 $x $y 0.13] [square m2 $x $y 0.16]]
}
proc via2 {x y} {
    return [list [rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]] \
        [square via2 $x $y 0.14] [square m3 $x $y 0.2]]
}
proc via3 {x y} {
    return [list [square m3 $x $y 0.21] [square via3 $x $y 0.16] [square m4 $x $y 0.21]]
}

# Generated cells are written out and read back, so the script follows the
# generator's geometry rather than restating its rules.
proc generate {model args} {
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    writeall force $cell
    lassign [readcell $cell] ring shapes
    return [list $cell $ring $shapes]
}
proc readcell {cell} {
    set shapes {}
    set layer ""
    foreach line [split [read [open $cell.mag]] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes [list $layer [expr {$x1*0.005}] [expr {$y1*0.005}] \
                [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set ring [list [expr {$x1*0.005}] [expr {$y1*0.005}] [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
    }
    return [list $ring $shapes]
}
proc centres {shapes layers} {
    set found {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {[lsearch $layers $layer] >= 0} {
            lappend found [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}] $y1 $y2]
        }
    }
    return [lsort -real -index 0 $found]
}

# Lanes: each net gets one m2 bar over its terminals, and bars whose spans
# do not meet share a lane.
proc lanes {bars} {
    set ends {}
    set result {}
    foreach bar [lsort -real -index 1 $bars] {
        lassign $bar net lo hi
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $lo - 0.7} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $hi} else {lset ends $lane $hi}
        lappend result [list $net $lo $hi $lane]
    }
    return $result
}
proc spans {points} {
    set span [dict create]
    foreach point $points {
        lassign $point net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set bars {}
    dict for {net range} $span {lappend bars [list $net {*}$range]}
    return $bars
}

# An element is {cell shapes pins box}: its instance, its own wires, the
# m2 pins that stubs may land on ({net xlo xhi y}) and its extent, all
# relative to its origin.
proc element {cell ring shapes diffusion gatepins body} {
    global facing
    lassign $ring rx1 ry1 rx2 ry2
    set wires {}
    set pins {}

    # diffusion columns, bars across the band
    if {[llength $diffusion]} {
        set band [expr {min(abs([lindex $diffusion 0 2]), abs([lindex $diffusion 0 3])) + 0.06}]
        set points {}
        foreach column $diffusion {lappend points [list [lindex $column 4] [lindex $column 0]]}
        set bars [lanes [spans $points]]
        # where every net has a bar of its own, RF bars go to the channel side
        if {[llength [lsort -unique [lmap bar $bars {lindex $bar 3}]]] == [llength $bars]} {
            set ranked [lsort -integer -index 1 [lmap bar $bars {list $bar [expr {[lindex $bar 0] in $::rfnets}]}]]
            if {$facing < 0} {set ranked [lreverse $ranked]}
            set bars {}
            foreach item $ranked {lappend bars [lreplace [lindex $item 0] 3 3 [llength $bars]]}
        }
        set count [expr {1 + max(0, [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 3}]])}]
        if {($count - 1) * 0.46 + 0.32 > 2 * $band + 0.001} {
            error "$cell: $count diffusion nets do not fit in [expr {2*$band}] um"
        }
        # lanes spread over the band to keep the coupling between them low
        set pitch [expr {$count > 1 ? min(1.5, (2 * $band - 0.32) / ($count - 1)) : 0}]
        set first [lindex $diffusion 0 0]
        set last [lindex $diffusion end 0]
        foreach bar $bars {
            lassign $bar net lo hi lane
            set y [ongrid [expr {($lane - ($count - 1) / 2.0) * $pitch}]]
            if {$lo == $first} {set lo [expr {$rx1 - 2.0}]}
            if {$hi == $last} {set hi [expr {$rx2 + 2.0}]}
            lappend wires [rect m2 [expr {$lo-0.16}] [expr {$y-0.16}] [expr {$hi+0.16}] [expr {$y+0.16}]]
            foreach column $diffusion {
                if {[lindex $column 4] eq $net} {
                    lappend wires {*}[via1 [lindex $column 0] $y] [square mcon [lindex $column 0] $y 0.085]
                }
            }
            lappend pins [list $net $lo $hi $y m2]
        }
    }

    # gate pads and resistor heads, lifted in m1 past the ring to lanes outside
    foreach side {1 -1} {
        set points {}
        foreach pad $gatepins {
            lassign $pad x y net
            if {$y * $side > 0} {lappend points [list $net $x $y]}
        }
        if {![llength $points]} continue
        set bars [lanes [lmap bar [spans $points] {
            lassign $bar net lo hi
            list $net [expr {$lo - 1.0}] [expr {$hi + 1.0}]
        }]]
        set edge [expr {$side > 0 ? $ry2 : $ry1}]
        set pitch 0.46
        foreach bar $bars {if {[lindex $bar 0] in $::rfnets} {set pitch 1.5}}
        foreach bar $bars {
            lassign $bar net lo hi lane
            set y [expr {$edge + $side * (0.75 + $pitch * $lane)}]
            lappend wires [rect m2 [expr {$lo-0.16}] [expr {$y-0.16}] [expr {$hi+0.16}] [expr {$y+0.16}]]
            lappend pins [list $net $lo $hi $y m2]
            foreach point $points {
                lassign $point pnet x py
                if {$pnet ne $net} continue
                lappend wires [rect m1 [expr {$x-0.13}] $py [expr {$x+0.13}] $y]
                lappend wires {*}[via1 $x $y]
            }
        }
    }

    # ring tie at the corner that faces the channel
    set y [expr {$facing > 0 ? $ry2 - 0.3 : $ry1 + 0.3}]
    lappend wires {*}[via1 $rx1 $y] [rect m2 [expr {$rx1-2.2}] [expr {$y-0.16}] $rx1 [expr {$y+0.16}]]
    lappend pins [list $body [expr {$rx1-2.2}] $rx1 $y m2]

    set ys [lmap wire $wires {lindex $wire 4}]
    set ylo [tcl::mathfunc::min {*}[lmap wire $wires {lindex $wire 2}] [expr {$ry1-0.5}]]
    set yhi [tcl::mathfunc::max {*}$ys [expr {$ry2+0.5}]]
    return [list $cell $wires $pins [list [expr {$rx1-2.6}] $ylo [expr {$rx2+2.6}] $yhi]]
}

set sided 0
# Short gates get one contact a finger from the generator, on alternate
# sides, so two nets that alternate along a row (G2 and VC2 in the M2 row)
# both reach lanes on both sides, where their risers run side by side. Here
# the pads move so that each run of fingers on one net has its pads on one
# side, runs alternating, with RF gates towards the channel and bias gates
# away from it where the pattern allows, and neighbouring pads of a run are
# joined in poly and li1.
proc padsides {cell shapes w gates} {
    global facing
    set edge [expr {$w / 2}]
    set pads [centres $shapes {polycont}]
    set runs {}
    set run -1
    set previous ""
    foreach net $gates {
        if {$net ne $previous} {incr run}
        lappend runs $run
        set previous $net
    }
    set best -1
    foreach parity {0 1} {
        set score 0
        foreach net $gates run $runs {
            set front [expr {($run + $parity) % 2 == 0}]
            if {$front && $net in $::rfnets} {incr score}
            if {!$front && $net in $::backgates} {incr score}
        }
        if {$score > $best} {set best $score; set chosen $parity}
    }
    load $cell
    set reach [expr {([lindex $pads end 0] - [lindex $pads 0 0]) / ([llength $pads] - 1) / 2 - 0.01}]
    set wanted {}
    foreach pad $pads net $gates run $runs {
        lassign $pad x y
        set sign [expr {$y > 0 ? 1 : -1}]
        set side [expr {($run + $chosen) % 2 == 0 ? $facing : -$facing}]
        lappend wanted [list $x $side]
        if {$sign == $side} continue
        set moved {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ni {poly polycont locali viali metal1}} continue
            if {$x1 < $x - $reach || $x2 > $x + $reach} continue
            if {min($y1 * $sign, $y2 * $sign) < $edge + 0.1 || max($y1 * $sign, $y2 * $sign) > $edge + 0.6} continue
            lappend moved $shape
        }
        set far [expr {$sign > 0 ? $edge + 0.6 : -$edge - 0.6}]
        set near [expr {$sign * ($edge + 0.05)}]
        box values [expr {$x - $reach}]um [expr {min($near, $far)}]um [expr {$x + $reach}]um [expr {max($near, $far)}]um
        erase poly,polycont,locali,viali,metal1
        set cap [expr {$sign * ($edge + 0.13)}]
        box values [expr {$x - 0.075}]um [expr {min($sign * $edge, $cap)}]um [expr {$x + 0.075}]um [expr {max($sign * $edge, $cap)}]um
        paint poly
        foreach layer {poly polycont locali viali metal1} {
            foreach shape $moved {
                lassign $shape shapelayer x1 y1 x2 y2
                if {$shapelayer ne $layer} continue
                box values ${x1}um [expr {-$y2}]um ${x2}um [expr {-$y1}]um
                paint $layer
            }
        }
    }
    # join the pads of a run
    foreach a [lrange $wanted 0 end-1] b [lrange $wanted 1 end] net [lrange $gates 0 end-1] next [lrange $gates 1 end] {
        if {$net ne $next} continue
        lassign $a xa side
        lassign $b xb
        set lo [expr {$side * ($edge + 0.11)}]
        set hi [expr {$side * ($edge + 0.44)}]
        box values ${xa}um [expr {min($lo, $hi)}]um ${xb}um [expr {max($lo, $hi)}]um
        paint poly
        set lo [expr {$side * ($edge + 0.19)}]
        set hi [expr {$side * ($edge + 0.36)}]
        box values ${xa}um [expr {min($lo, $hi)}]um ${xb}um [expr {max($lo, $hi)}]um
        paint locali
    }
    # Saved under a name of its own, because the generator would paint a
    # fresh row over this cell for the next device of the same size.
    set name ${cell}_S[incr ::sided]
    save $name
    return [list $name {*}[readcell $name]]
}

# MOS row: gates has one net a finger, diffs one net a column (fingers + 1).
# Every finger is drawn by one generator call, and the wiring decides which
# transistor each finger belongs to. The diffusion columns stay in li1 with
# one contact under their bar, because full metal1 columns couple each drain
# strongly to the source or cascode columns beside it.
proc mosrow {model w l gates diffs body {names {}} {back {}}} {
    global facing
    set fingers [llength $gates]
    # a row with columns taken out the back has its gate contacts on the front only
    set top [expr {[llength $back] == 0 || $facing > 0}]
    set bottom [expr {[llength $back] == 0 || $facing < 0}]
    set cover 100
    foreach name [lsort -unique $names] {if {[info exists ::coverage($name)]} {set cover $::coverage($name)}}
    lassign [generate $model w $w l $l nf $fingers guard 1 viagl 100 viagr 0 \
        topc $top botc $bottom viasrc 0 viadrn 0 diffcov $cover] cell ring shapes
    set pads [centres $shapes {polycont}]
    if {$top && $bottom && $fingers > 1 && [llength $pads] == $fingers} {
        lassign [padsides $cell $shapes $w $gates] cell ring shapes
        set pads [centres $shapes {polycont}]
    }
    set columns [centres $shapes {ndiffc pdiffc}]
    set pitch [expr {([lindex $columns end 0] - [lindex $columns 0 0]) / $fingers}]
    set x0 [lindex $columns 0 0]
    set gatepins {}
    set extra {}

    # Columns of the nets in back leave in m1 on the side away from the
    # channel, where they get lanes like the gates, so that a row of many
    # drains needs no more lanes across its band than its width holds.
    set diffusion {}
    foreach column $columns net $diffs {
        if {$net in $back} {
            lassign $column x y y1 y2
            set end [expr {$facing > 0 ? $y1 + 0.2 : $y2 - 0.2}]
            lappend gatepins [list $x $end $net]
            lappend extra [square mcon $x $end 0.085] \
                [rect m1 [expr {$x-0.13}] [expr {$end+$facing*0.15}] [expr {$x+0.13}] $end]
        } else {
            lappend diffusion [list {*}$column $net]
        }
    }

    # Every gate pad grows outwards to the minimum m1 area, used or not.
    foreach pad $pads {
        lassign $pad x y
        set sign [expr {$y > 0 ? 1 : -1}]
        lappend extra [rect m1 [expr {$x-0.145}] [expr {$y-$sign*0.115}] [expr {$x+0.145}] [expr {$y+$sign*0.3}]]
    }
    set chosen {}
    foreach pad $pads {
        lassign $pad x y
        set finger [expr {int(floor(($x - $x0) / $pitch))}]
        # one pad a finger is enough, the one on the gate's own side where both ends have one
        set side [expr {[lindex $gates $finger] in $::backgates ? -$facing : $facing}]
        if {![dict exists $chosen $finger] || $y * $side > 0} {dict set chosen $finger [list $x $y]}
    }
    dict for {finger pad} $chosen {lappend gatepins [list {*}$pad [lindex $gates $finger]]}
    set element [element $cell $ring $shapes $diffusion $gatepins $body]
    lset element 1 [concat [lindex $element 1] $extra]

    # finger centres by device, for the centroids of the matched groups
    set located {}
    foreach name $names left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        if {$name ne ""} {lappend located [list $name [expr {([lindex $left 0] + [lindex $right 0]) / 2}]]}
    }
    lappend element $located
    return $element
}

# Resistor row: one generator call, segment i from tops(i) to bottoms(i)
proc resrow {model l tops bottoms {names {}}} {
    lassign [generate $model l $l nx [llength $tops] guard 1 viagl 100] cell ring shapes
    set heads [centres $shapes {xpolycontact}]
    set gatepins {}
    set lower [lsort -real -index 0 [lrange [lsort -real -index 1 $heads] 0 [expr {[llength $tops]-1}]]]
    set upper [lsort -real -index 0 [lrange [lsort -real -index 1 $heads] [llength $tops] end]]
    foreach head $upper net $tops {lappend gatepins [list [lindex $head 0] [lindex $head 1] $net]}
    foreach head $lower net $bottoms {lappend gatepins [list [lindex $head 0] [lindex $head 1] $net]}
    set element [element $cell $ring $shapes {} $gatepins VSS]
    set located {}
    foreach name $names head $upper {if {$name ne ""} {lappend located [list $name [lindex $head 0]]}}
    lappend element $located
    return $element
}

# MIM unit: both plates are taken out on m4 past the bottom plate and
# dropped to m3 there, clear of the capacitor.
proc capunit {w l top bottom} {
    lassign [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l] cell ring shapes
    set plate {}
    set strip {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "mimcapcontact"} {set plate [list $x1 $y1 $x2 $y2]}
        if {$layer eq "via3"} {set strip [list $x1 $y1 $x2 $y2]}
    }
    set m3lo [tcl::mathfunc::min {*}[lmap s $shapes {expr {[lindex $s 0] eq "metal3" ? [lindex $s 2] : 0}}]]
    set m3hi [tcl::mathfunc::max {*}[lmap s $shapes {expr {[lindex $s 0] eq "metal3" ? [lindex $s 4] : 0}}]]
    set wires {}
    set pins {}
    set tx [expr {[lindex $plate 0] + 1.5}]
    set bx [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}]
    global facing
    set side $facing
    set edge [expr {$side > 0 ? $m3hi : $m3lo}]
    set plateedge [lindex $plate [expr {$side > 0 ? 3 : 1}]]
    if 1 {
        set y [expr {$edge + $side * 2.2}]
        lappend wires [rect m4 [expr {$tx-0.5}] $plateedge [expr {$tx+0.5}] [expr {$y+$side*0.21}]]
        lappend wires {*}[via3 $tx $y]
        lappend wires [rect m4 [expr {$bx-0.24}] [expr {$side > 0 ? [lindex $strip 3] : [lindex $strip 1]}] \
            [expr {$bx+0.24}] [expr {$y+$side*0.21}]]
        lappend wires {*}[via3 $bx $y]
        foreach x [list $tx $bx] {
            lappend wires [rect m3 [expr {$x-2.0}] [expr {$y-0.2}] [expr {$x+2.0}] [expr {$y+0.2}]]
        }
        lappend pins [list $top [expr {$tx-1.8}] [expr {$tx+1.8}] $y m3] \
            [list $bottom [expr {$bx-1.8}] [expr {$bx+1.8}] $y m3]
    }
    set m3left [tcl::mathfunc::min {*}[lmap s $shapes {expr {[lindex $s 0] eq "metal3" ? [lindex $s 1] : 0}}]]
    set m3right [tcl::mathfunc::max {*}[lmap s $shapes {expr {[lindex $s 0] eq "metal3" ? [lindex $s 3] : 0}}]]
    return [list $cell $wires $pins [list [expr {$m3left-1}] [expr {$m3lo-2.6}] \
        [expr {$m3right+1}] [expr {$m3hi+2.6}]]]
}

# Device builders on top of the rows
# A device in parts is drawn in as many calls, and the first parts take one
# finger more where the count does not divide.
proc mos {name {fold 1} {parts 1}} {
    set part [expr {[info exists ::partsdrawn($name)] ? $::partsdrawn($name) : 0}]
    set ::partsdrawn($name) [expr {$part + 1}]
    drawn $name
    lassign [dict get $::dev($name) nodes] drain gate source body
    set w [expr {double([param $name W]) / [param $name nf] / $fold}]
    set total [expr {int([param $name nf] * [param $name mult] * $fold)}]
    set fingers [expr {$total / $parts + ($part < $total % $parts ? 1 : 0)}]
    set gates [lrepeat $fingers $gate]
    set diffs {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend diffs [expr {$i % 2 ? $drain : $source}]}
    return [mosrow [param $name model] $w [param $name L] $gates $diffs $body [lrepeat $fingers $name]]
}

# A resistor longer than the longest segment is drawn as equal segments in
# series (LVS merges them), and segments sharing a node keep it on one side.
proc segments {names {longest 20}} {
    set list {}
    foreach name $names {
        if {$name eq "dummy"} {lappend list {VSS VSS}; continue}
        drawn $name
        lassign [dict get $::dev($name) nodes] a b
        set count [expr {int(ceil(double([param $name L]) / $longest - 1e-9))}]
        for {set i 0} {$i < $count} {incr i} {
            set lo [expr {$i == 0 ? $a : "$name.$i"}]
            set hi [expr {$i == $count - 1 ? $b : "$name.[expr {$i+1}]"}]
            lappend list [list $lo $hi]
        }
    }
    set tops {}
    set bottoms {}
    foreach pair $list {
        lassign $pair a b
        if {[llength $tops] && ($b eq [lindex $tops end] || $a eq [lindex $bottoms end])} {
            lappend tops $b; lappend bottoms $a
        } else {
            lappend tops $a; lappend bottoms $b
        }
    }
    return [list $tops $bottoms]
}
proc res {names {longest 20}} {
    set first [lindex [lsearch -all -inline -not $names dummy] 0]
    set count [expr {int(ceil(double([param $first L]) / $longest - 1e-9))}]
    lassign [segments $names $longest] tops bottoms
    return [resrow [param $first model] [ongrid [expr {double([param $first L]) / $count}]] $tops $bottoms]
}
# Parallel units and a series ladder of the same size in one row, the ladder's
# segments spread evenly among the units, so the two groups share their
# centroid (to within a fraction of a pitch where both counts are odd). Each
# node of the ladder stays on one side of the row and needs no channel track.
proc ladderrow {units ladder} {
    set total [expr {[llength $units] + [llength $ladder]}]
    set at {}
    for {set i 0} {$i < [llength $ladder]} {incr i} {
        lappend at [expr {round(($i + 0.5) * $total / [llength $ladder] - 0.5)}]
    }
    set tops {}
    set bottoms {}
    set names {}
    set step 0
    set unit 0
    for {set position 0} {$position < $total} {incr position} {
        if {$position in $at} {
            set name [lindex $ladder $step]
            lassign [dict get $::dev($name) nodes] a b
            if {$step % 2 == 0} {lappend tops $a; lappend bottoms $b} else {lappend tops $b; lappend bottoms $a}
            incr step
        } else {
            set name [lindex $units $unit]
            lassign [dict get $::dev($name) nodes] a b
            lappend tops $a
            lappend bottoms $b
            incr unit
        }
        drawn $name
        lappend names $name
    }
    set first [lindex $ladder 0]
    return [resrow [param $first model] [param $first L] $tops $bottoms $names]
}
proc caps {name} {
    drawn $name
    lassign [dict get $::dev($name) nodes] top bottom
    set units {}
    for {set i 0} {$i < [param $name MF]} {incr i} {
        lappend units [capunit [param $name W] [param $name L] $top $bottom]
    }
    return $units
}

# Interleaved rows. The bottom device and its cascode share their middle
# node, the follower takes pairs of fingers at spread drain columns, and two
# dummies close each end. Every finger has the bottom device's width, so the
# follower gets its total width in fewer, wider fingers. An odd follower
# finger count starts the row from the drain column: the lone finger sits at
# the left end beside dummies on its supply, and the right end gets dummies on
# the drain net, because both ends of such a row are drain columns.
proc cascoderow {bottom cascode {follower {}} {parts 1} {part 0}} {
    foreach name [list $bottom $cascode $follower] {if {$name ne ""} {drawn $name}}
    lassign [dict get $::dev($bottom) nodes] mid gate source body
    lassign [dict get $::dev($cascode) nodes] drain bias
    set w [expr {double([param $bottom W]) / [param $bottom nf]}]
    set units [expr {[param $bottom nf] / 2}]
    set units [expr {$units / $parts + ($part < $units % $parts ? 1 : 0)}]
    set fingers 0
    set input ""
    if {$follower ne ""} {
        lassign [dict get $::dev($follower) nodes] supply input
        set fingers [expr {int(round([param $follower W] / $w))}]
    }
    set inserts {}
    set pairs [expr {$fingers / 2}]
    for {set k 0} {$k < $pairs} {incr k} {lappend inserts [expr {int(($k + 0.5) * $units / $pairs)}]}
    if {$fingers % 2 == 0} {
        set gates [list VSS VSS]
        set diffs [list VSS VSS $source]
        for {set u 0} {$u < $units} {incr u} {
            lappend gates $gate $bias
            lappend diffs $mid $drain
            if {[lsearch $inserts $u] >= 0} {
                lappend gates $input $input
                lappend diffs $supply $drain
            }
            lappend gates $bias $gate
            lappend diffs $mid $source
        }
        lappend gates VSS VSS
        lappend diffs VSS VSS
    } else {
        set gates [list $supply $supply $input]
        set diffs [list $supply $supply $supply $drain]
        for {set u 0} {$u < $units} {incr u} {
            lappend gates $bias $gate $gate $bias
            lappend diffs $mid $source $mid $drain
            if {[lsearch $inserts $u] >= 0} {
                lappend gates $input $input
                lappend diffs $supply $drain
            }
        }
        lappend gates $drain $drain
        lappend diffs $drain $drain
    }
    set names [lmap net $gates {
        expr {$net eq $gate ? $bottom : $net eq $bias ? $cascode : $net eq $input && $follower ne "" ? $follower : ""}
    }]
    return [mosrow [param $bottom model] $w [param $bottom L] $gates $diffs $body $names]
}

# Common-centroid mirror over a given number of rows. Every device shares the
# reference's gate and source. Devices with the reference's finger width and
# an even finger count are interleaved in one array, in units of two fingers
# around a drain column, and each row of it reads the same from both ends, so
# every such device is centred in x. Units go in pairs of rows that sit
# symmetrically about the middle, so the centroid is also centred in y wherever
# the counts divide. Other devices are split into pieces at both ends of every
# row. Each array and piece closes with two dummies on each end.
proc mirrorplan {reference names rows} {
    global mirror
    lassign [dict get $::dev($reference) nodes] drain gate source body
    set width [expr {double([param $reference W]) / [param $reference nf]}]
    set pairs {}
    for {set r 0} {$r < $rows / 2} {incr r} {lappend pairs [list $r [expr {$rows - 1 - $r}]]}
    if {$rows % 2} {lappend pairs [list [expr {$rows / 2}]]}
    for {set r 0} {$r < $rows} {incr r} {
        set half($r) {}
        set centre($r) {}
        set ends($r) {}
    }
    set cursor 0
    set lone 0
    set start 0
    set singles {}
    foreach name $names {
        drawn $name
        lassign [dict get $::dev($name) nodes] d g s b
        if {$g ne $gate || $s ne $source || $b ne $body} {error "$name does not share the gate and source of $reference"}
        set fingers [expr {int([param $name nf] * [param $name mult])}]
        set own [expr {double([param $name W]) / [param $name nf]}]
        if {abs($own - $width) < 1e-6 && $fingers % 2 == 0} {
            # units of two fingers: quads to a pair of rows, then one pair to a row, then a centre
            set units [expr {$fingers / 2}]
            for {set q 0} {$q < $units / 4} {incr q} {
                foreach r [lindex $pairs [expr {$cursor % [llength $pairs]}]] {lappend half($r) $name}
                incr cursor
            }
            if {$units % 4 >= 2} {
                lappend half([expr {$lone % $rows}]) $name
                incr lone
            }
            if {$units % 2} {lappend singles [list $name $units]}
        } else {
            # pieces: the ends of the rows, in pairs that are point-symmetric about the middle
            set order {}
            foreach pair $pairs {
                lassign $pair a b
                if {$b eq ""} {set b $a}
                lappend order [list $a left] [list $b right] [list $a right] [list $b left]
            }
            # a device with fewer fingers than slots starts where the last one stopped
            set count [llength $order]
            foreach k [lsearch -all $order *] {
                set size [expr {$fingers / $count + ($k < $fingers % $count ? 1 : 0)}]
                set slot [lindex $order [expr {($k + $start) % $count}]]
                if {$size} {lappend ends([lindex $slot 0]) [list $name $size [lindex $slot 1]]}
            }
            if {$fingers < $count} {set start [expr {($start + 2 * (($fingers + 1) / 2)) % $count}]}
        }
    }

    # A device with an odd number of units leaves one in the middle of a row,
    # the middle rows first and the smallest devices first. A second unit in
    # the middle of a row sits beside the first, off centre.
    set order [lsort -integer [lmap r [lsearch -all [lrepeat $rows 0] 0] {expr {abs(2 * $r - $rows + 1) * 100 + $r}}]]
    set order [lmap key $order {expr {$key % 100}}]
    foreach single [lsort -integer -index 1 $singles] k [lsearch -all $singles *] {
        lappend centre([lindex $order [expr {$k % $rows}]]) [lindex $single 0]
    }

    # each half spread evenly, so that no device gathers at one end
    for {set r 0} {$r < $rows} {incr r} {
        set counts [dict create]
        foreach name $half($r) {dict incr counts $name}
        set spread {}
        set index 0
        dict for {name count} $counts {
            for {set i 0} {$i < $count} {incr i} {lappend spread [list [expr {($i + 0.5) / $count}] $index $name]}
            incr index
        }
        set left [lmap unit [lsort -real -index 0 $spread] {lindex $unit 2}]
        set units [concat $left $centre($r) [lreverse $left]]
        dict set mirror $r [list $reference $units $ends($r)]
    }
}

# One row of the mirror: its left pieces, the array, its right pieces
proc mirrorrow {row} {
    lassign [dict get $::mirror $row] reference units ends
    lassign [dict get $::dev($reference) nodes] drain gate source body
    set elements {}
    # the largest pieces sit next to the array on both sides
    set left [lsort -integer -index 1 [lsearch -all -inline -index 2 $ends left]]
    set right [lsort -integer -decreasing -index 1 [lsearch -all -inline -index 2 $ends right]]
    foreach piece $left {lappend elements [mirrorpiece $piece]}
    dict set ::mirror $row [list $reference $units $ends [llength $elements]]
    if {[llength $units]} {
        set gates [list $source $source]
        set diffs [list $source $source $source]
        set names {"" ""}
        foreach name $units {
            lappend gates $gate $gate
            lappend diffs [lindex [dict get $::dev($name) nodes] 0] $source
            lappend names $name $name
        }
        lappend gates $source $source
        lappend diffs $source $source
        lappend names "" ""
        set width [expr {double([param $reference W]) / [param $reference nf]}]
        set drains [lsort -unique [lsearch -all -inline -not -exact $diffs $source]]
        lappend elements [mosrow [param $reference model] $width [param $reference L] $gates $diffs $body $names $drains]
    }
    foreach piece $right {lappend elements [mirrorpiece $piece]}
    return $elements
}

# A piece of odd fingers ends on its drain column. Its outer dummies keep their gates and far
# columns on VDD, because a dummy gated by the drain net would tie that net to the n-well through
# its whole gate capacitance (core_gate rose to 0.5 V in the supply ramp). The first of them is
# then an off device on the drain net, and the schematic carries it as DUM_<device>.
proc mirrorpiece {piece} {
    lassign $piece name fingers
    lassign [dict get $::dev($name) nodes] drain gate source body
    set gates [list $source $source]
    set diffs [list $source $source $source]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates $gate
        lappend diffs [expr {$i % 2 ? $source : $drain}]
    }
    lappend gates $source $source
    lappend diffs $source $source
    set names [concat {"" ""} [lrepeat $fingers $name] {"" ""}]
    set width [expr {double([param $name W]) / [param $name nf]}]
    return [mosrow [param $name model] $width [param $name L] $gates $diffs $body $names [list $drain]]
}

# every device named prefix and a number, in order, for groups that grow
proc numbered {prefix} {
    return [lsort -dictionary [array names ::dev -regexp "^[string map {. \\.} $prefix]\[0-9\]+\$"]]
}

# Floorplan, top to bottom. Each channel has the row above it, which faces
# down, and the row below it, which faces up. The RF devices share the first
# channel in signal order from RFIN on the left, so that no RF net needs a
# riser, and the servo and bias blocks follow below. The replicas that set I1
# and I2 sit beside M1 and M2 in the same row, and the bleed's replica and
# ladder beside MB and its degeneration.
mirrorplan bias.MP2 {bias.MP2 bias.MP15 bias.MP4 bias.MP1 bias.MP3 bias.MP9 bias.MP7 bias.MP6 bias.MP5 bias.MP8} 6
set plan {
    {{caps lna.CF}
     {res {dummy lna.RF bias.RB1 bias.RB2 bias.RB3 bias.RB4 bias.RB5 bias.RB6 bias.RB7 bias.RB8 bias.RB9 dummy}}
     {res {lna.RLP}} {caps lna.C3} {res {lna.R3}} {res {bias.R10 bias.R11}} {caps lna.CC2} {res {lna.RLQ}}
     {ladderrow [numbered lna.RDEG] [numbered bias.RL]}}
    {{cascoderow lna.M1 lna.M1C} {cascoderow bias.MN23 bias.MN24} {mos lna.ML 0.5}
     {cascoderow lna.M2 lna.M2C lna.M3 2 0} {cascoderow bias.MN7 bias.MN8} {cascoderow lna.M2 lna.M2C {} 2 1}
     {mos lna.MB 1 2} {mos bias.MP10} {mos lna.MB 1 2}}

    {{caps lna.CCOMP} {caps lna.CLP} {caps lna.CLQ} {res {lna.RLP2}} {res {lna.RLQ2}}
     {res {lna.RDG}} {res {lna.RX1 lna.RX2 lna.RX3 lna.RX4}} {res {lna.RDG2}}
     {res {bias.R12}} {res {bias.R13}} {res {bias.R14}} {res {bias.R15}} {res {bias.RREF}} {mos lna.MDBP 2}}
    {{mos lna.MSD} {mos lna.MSTA} {mos lna.MSTB} {mos lna.MPA} {mos lna.MPB} {mos lna.MNA} {mos lna.MNB}
     {mos lna.MPD} {mos lna.MVB3} {mos lna.MPDNE} {mos lna.MPDSRV} {mos lna.MNCPD} {mos lna.MXSW} {mos lna.MSTC} {mos lna.MSTD} {mos lna.MPC} {mos lna.MPE2} {mos lna.MNC}
     {mos lna.MND} {mos lna.MNC2} {mos lna.MPE} {mos lna.MPO} {mos lna.MNO}}

    {{mos bias.MN1} {mos bias.MN3} {mos bias.MN5} {mos bias.MN6} {mos bias.MN9} {mos bias.MN10}
     {mos bias.MN11} {mos bias.MN12} {mos bias.MN13 1 3} {mos bias.MN13 1 3}}
    {{mos bias.MN14} {mos bias.MN15} {mos bias.MN16} {mos bias.MN17} {mos bias.MN18}
     {mos bias.MN19} {mos bias.MN25} {mos bias.MN20} {mos bias.MN21} {mos bias.MN22}
     {mos bias.MP11} {mos bias.MP12} {mos bias.MP13} {mos bias.MP14} {mos bias.MPREF} {mos bias.MP16}
     {mos lna.MCB3 6} {mos lna.MDC1 2} {mos lna.MDC2 2}
     {mos bias.MN13 1 3}}

    {{mirrorrow 0}}
    {{mirrorrow 1}}

    {{mirrorrow 2}}
    {{mirrorrow 3}}

    {{mirrorrow 4} {mos bias.C1 3}}
    {{mirrorrow 5} {mos bias.C2 3}}
}
set ports {VDD VSS RFIN RFOUT EN ENB VREP IDET SOUT LG}
set power {VDD VSS}

# Build every element, then count the bars of each net: a net drawn as one
# bar is finished inside its element and needs no channel.
set rows {}
set centred [dict create]
foreach {above below} $plan {
    foreach row [list $above $below] facing {-1 1} {
        set elements {}
        foreach command $row {
            if {[lindex $command 0] in {caps mirrorrow}} {
                if {[lindex $command 0] eq "mirrorrow"} {
                    set array [lindex $command 1]
                    set first [llength $elements]
                }
                lappend elements {*}[eval $command]
                if {[lindex $command 0] eq "mirrorrow"} {
                    dict set centred [llength $rows] [expr {$first + [lindex [dict get $mirror $array] 3]}]
                }
            } else {
                lappend elements [eval $command]
            }
        }
        lappend rows $elements
    }
}
# a device added to a schematic needs its place here; the mirror's gated-off dummies
# (DUM_<device>) are drawn with the pieces of their device
foreach name [array names dev bias.DUM_*] {drawn $name}
set missing [lmap name [lsort [array names dev]] {expr {$name in $drawnlist ? [continue] : $name}}]
if {[llength $missing]} {error "not placed: $missing"}

set bars [dict create]
foreach elements $rows {
    foreach element $elements {
        foreach pin [lindex $element 2] {dict incr bars [lindex $pin 0]}
    }
}
proc routed {net} {
    expr {[dict get $::bars $net] > 1 || $net in $::ports}
}

# Rows left to right, and the nets of each channel. A net that both rows of
# a channel use gets one track there, so only nets that leave the channel
# need a riser.
set gap 2.0
# The arrays of the mirror's rows share one axis, so that their centroids
# meet. centred holds each such row and the index of its array.
proc middle {elements core} {
    set x 0.0
    foreach element [lrange $elements 0 $core] {
        lassign [lindex $element 3] xlo ylo xhi yhi
        set x [expr {$x + $xhi - $xlo + $::gap}]
    }
    lassign [lindex $elements $core 3] xlo ylo xhi yhi
    return [expr {$x - $::gap - ($xhi - $xlo) / 2}]
}
set axis 0.0
dict for {index core} $centred {set axis [expr {max($axis, [middle [lindex $rows $index] $core])}]}
set channels {}
set placed {}
set index 0
foreach {above below} $rows {
    set pair {}
    set sides {}
    foreach elements [list $above $below] {
        set nets {}
        set x [expr {[dict exists $centred $index] ? $axis - [middle $elements [dict get $centred $index]] : 0.0}]
        incr index
        set list {}
        foreach element $elements {
            lassign [lindex $element 3] xlo ylo xhi yhi
            lappend list [list $element [expr {$x - $xlo}]]
            set x [expr {$x + $xhi - $xlo + $gap}]
            foreach pin [lindex $element 2] {
                set net [lindex $pin 0]
                if {[routed $net] && $net ni $nets} {lappend nets $net}
            }
        }
        lappend pair $list
        lappend sides $nets
    }
    # tracks from the top: upper row only, both rows, lower row only
    lassign $sides upper lower
    set nets [concat [lmap net $upper {expr {$net in $lower ? [continue] : $net}}] \
        [lmap net $upper {expr {$net in $lower ? $net : [continue]}}] \
        [lmap net $lower {expr {$net in $upper ? [continue] : $net}}]]
    lappend channels $nets
    lappend placed $pair
}
set reach [dict create]
foreach nets $channels {foreach net $nets {dict incr reach $net}}
set risers {}
dict for {net count} $reach {if {$count > 1} {lappend risers $net}}
proc wide {net kind} {
    set power [expr {$net in $::power}]
    if {$kind eq "track"} {return [expr {$power ? 1.0 : 0.32}]}
    return [expr {$power ? 2.0 : 0.4}]
}
# RF tracks keep clear of their neighbours
proc clearance {net} {
    return [expr {$net in $::rfnets ? 3.0 : 0.3}]
}
set x 2.0
foreach net $risers {
    dict set riserx $net [expr {$x + [wide $net riser] / 2}]
    set x [expr {$x + [wide $net riser] + 0.6}]
}
set left [expr {$x + 3.0}]

# Heights: rows, then the channel's tracks, from the top down
set wires {}
set instances {}
set y 0.0
set trackys {}
set labelat [dict create]
foreach pair $placed nets $channels {
    lassign $pair above below
    set top 0.0
    foreach item $above {lassign [lindex $item 0 3] xlo ylo xhi yhi; set top [expr {max($top, $yhi - $ylo)}]}
    set bottom 0.0
    foreach item $below {lassign [lindex $item 0 3] xlo ylo xhi yhi; set bottom [expr {max($bottom, $yhi - $ylo)}]}
    set edge [expr {$y - $top - 0.5}]
    set t [expr {$edge - 1.0}]
    set tracky [dict create]
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set t [expr {$t - max([clearance $net], [clearance $previous])}]
        }
        set t [expr {$t - [wide $net track] / 2}]
        dict set tracky $net $t
        set t [expr {$t - [wide $net track] / 2}]
        set previous $net
    }
    lappend trackys $tracky
    set floor [expr {$t - 1.7}]
    set upper {}
    foreach item $above {
        lassign $item element x
        lassign [lindex $element 3] xlo ylo
        lappend upper [list $element [expr {$x + $left}] [expr {$edge - $ylo}]]
    }
    set lower {}
    foreach item $below {
        lassign $item element x
        lassign [lindex $element 3] xlo ylo xhi yhi
        lappend lower [list $element [expr {$x + $left}] [expr {$floor - 0.5 - $yhi}]]
    }

    # Stubs: pins with one place first, then the narrowest spans. A stub goes
    # beside one of its own net where it can, because the one-unit replica rows
    # leave no room for a net whose stubs are spread over the row.
    set used {}
    set ordered [list]
    foreach item [concat $upper $lower] {
        lassign $item element ex ey
        foreach pin [lindex $element 2] {
            lassign $pin net lo hi py layer
            if {![routed $net]} continue
            lappend ordered [list [expr {$hi - $lo}] $net [expr {$lo + $ex}] [expr {$hi + $ex}] [expr {$py + $ey}] $layer]
        }
    }
    set extent [dict create]
    foreach stub [lsort -real -index 0 $ordered] {
        lassign $stub span net lo hi py layer
        set pitch 0.4
        set ty [dict get $tracky $net]
        set ylo [expr {min($py, $ty) - 0.5}]
        set yhi [expr {max($py, $ty) + 0.5}]
        if {$span == 0} {
            set sx $lo
        } else {
            set best {}
            set candidates {}
            for {set s [expr {int(ceil($lo / $pitch))}]} {$s * $pitch <= $hi} {incr s} {lappend candidates [list 1 [expr {$s * $pitch}]]}
            foreach other $used {
                lassign $other ox olo ohi owner
                if {$owner eq $net && $ox >= $lo && $ox <= $hi} {lappend candidates [list 0 $ox]}
            }
            foreach candidate $candidates {
                lassign $candidate apart cx
                set free 1
                foreach other $used {
                    lassign $other ox olo ohi owner
                    set dx [expr {abs($ox - $cx)}]
                    if {$dx < 0.75 && ($owner ne $net || $dx > 0.001) && $olo < $yhi && $ohi > $ylo} {set free 0; break}
                }
                if {$free} {lappend best [list $apart [expr {abs($cx - ($lo + $hi) / 2)}] $cx]}
            }
            if {![llength $best]} {error "no room for a stub of $net between $lo and $hi"}
            set sx [lindex [lsort -integer -index 0 [lsort -real -index 1 $best]] 0 2]
        }
        foreach other $used {
            lassign $other ox olo ohi owner
            if {abs($ox - $sx) < 0.75 && ($owner ne $net || abs($ox - $sx) > 0.001) && $olo < $yhi && $ohi > $ylo} {
                error "stub of $net at $sx meets $owner"
            }
        }
        lappend used [list $sx $ylo $yhi $net]
        if {$layer eq "m2"} {lappend wires {*}[via2 $sx $py]}
        lappend wires [rect m3 [expr {$sx-0.2}] $py [expr {$sx+0.2}] $ty]
        lappend wires {*}[via2 $sx $ty]
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] a b
            dict set extent $net [list [expr {min($a,$sx)}] [expr {max($b,$sx)}]]
        } else {
            dict set extent $net [list $sx $sx]
        }
    }

    # tracks, reaching the riser where the net leaves the channel
    dict for {net range} $extent {
        lassign $range a b
        if {[dict exists $riserx $net]} {
            set a [dict get $riserx $net]
            lappend wires {*}[via2 $a [dict get $tracky $net]]
        }
        set half [expr {[wide $net track] / 2}]
        set ty [dict get $tracky $net]
        lappend wires [rect m2 [expr {$a-0.2}] [expr {$ty-$half}] [expr {max($b, $a+1.6)+0.2}] [expr {$ty+$half}]]
        if {![dict exists $labelat $net]} {dict set labelat $net [list [expr {$a+0.6}] $ty]}
    }
    lappend instances {*}$upper {*}$lower
    set y [expr {$floor - 1.0 - $bottom - 4.0}]
}

# risers
foreach net $risers {
    set ys {}
    foreach tracky $trackys {if {[dict exists $tracky $net]} {lappend ys [dict get $tracky $net]}}
    set half [expr {[wide $net riser] / 2}]
    set x [dict get $riserx $net]
    lappend wires [rect m3 [expr {$x-$half}] [tcl::mathfunc::min {*}$ys] [expr {$x+$half}] [tcl::mathfunc::max {*}$ys]]
}

# Draw
cellname create jarnic_core
load jarnic_core
box values 0 0 0 0
set count 0
foreach item $instances {
    lassign $item element ex ey
    lassign $element cell own
    getcell $cell child 0 0 parent ${ex}um ${ey}um
    identify [format "D%03d" [incr count]]
    foreach wire $own {
        lassign $wire layer x1 y1 x2 y2
        lappend wires [list $layer [expr {$x1+$ex}] [expr {$y1+$ey}] [expr {$x2+$ex}] [expr {$y2+$ey}]]
    }
    foreach finger [lindex $element 4] {
        lassign $finger name fx
        lappend fingerat($name) [list [expr {$fx + $ex}] $ey]
    }
}

# Centroids of the matched groups, each copy against its reference, in
# build/layout/centroids.txt for doc/layout.md
set groups {
    {lna.M1 bias.MN23} {lna.M1C bias.MN24} {lna.M2 bias.MN7} {lna.M2C bias.MN8} {lna.MB bias.MP10} {lna.RDEG* bias.RL*}
    {bias.MP2 bias.MP1} {bias.MP2 bias.MP3} {bias.MP2 bias.MP4} {bias.MP2 bias.MP5} {bias.MP2 bias.MP6}
    {bias.MP2 bias.MP7} {bias.MP2 bias.MP8} {bias.MP2 bias.MP9} {bias.MP2 bias.MP15}
}
proc centroid {pattern} {
    set fingers {}
    foreach name [array names ::fingerat -glob $pattern] {lappend fingers {*}$::fingerat($name)}
    set xs [lmap f $fingers {lindex $f 0}]
    set ys [lmap f $fingers {lindex $f 1}]
    return [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
}
set report [open [file join $out centroids.txt] w]
puts $report [format "%-10s %-10s %8s %8s %8s %8s %8s" reference copy x y dx dy distance]
foreach group $groups {
    lassign $group reference copy
    lassign [centroid $reference] x0 y0
    lassign [centroid $copy] x1 y1
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    puts $report [format "%-10s %-10s %8.2f %8.2f %8.2f %8.2f %8.2f" $reference $copy $x1 $y1 $dx $dy [expr {hypot($dx, $dy)}]]
}
close $report

# metals first: painting a metal over a via would take the via away
set metals [lsearch -all -inline -regexp -index 0 $wires {^m[0-9]$}]
set vias [lsearch -all -inline -regexp -index 0 $wires {^(via|mcon)}]
foreach wire [concat $metals $vias] {
    lassign $wire layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Ports, labelled on their first track
set index 0
foreach net $ports {
    lassign [dict get $labelat $net] x ty
    box values [expr {$x-0.1}]um [expr {$ty-0.1}]um [expr {$x+0.1}]um [expr {$ty+0.1}]um
    label $net c m2
    port make [incr index]
}
# Inner nets that the benches probe, labelled on their first track so that they
# keep their names in the extracted core and under a layout fault. D1 and D2
# stay inside their cascode rows and have no track: the extraction names them
# from the schematic.
foreach net {X G3 pbias core_gate core_b_source} {
    if {![dict exists $labelat $net]} {error "inner net $net has no track to carry its label"}
    lassign [dict get $labelat $net] x ty
    box values [expr {$x-0.1}]um [expr {$ty-0.1}]um [expr {$x+0.1}]um [expr {$ty+0.1}]um
    label $net c m2
}

cd $out
save jarnic_core
gds write jarnic_core.gds
quit -noprompt
