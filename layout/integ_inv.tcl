# bands of devices in guard rings, a channel between bands: each terminal drops a metal2 stub
# to its net's metal3 track; a net on more than one track gets a metal4 trunk. The damping
# mirror's matched nets are drawn by hand over their group instead
drc off
set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
file mkdir $out

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

set pitch 0.5
set tw 0.24
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
proc via {layer x y {h 0.1}} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# Magic writes no EXTBlock (111/0) over an rppd: the bar goes out to GDS, gets the kit
# PCell's EXTBlock (poly ends grown 0.18 um, the SalBlock over the body) and comes back
# read-only
proc gdsrec {type dtype data} { return "[binary format Scc [expr {4 + [string length $data]}] $type $dtype]$data" }
proc extblock {g name boxes} {
    global out
    load $g -silent
    gds write $out/$g.gds
    set f [open $out/$g.gds rb]; set d [read $f]; close $f
    set o ""
    set i 0
    while {$i < [string length $d]} {
        binary scan $d @${i}Sucu len type
        if {$len == 0} { break }
        set rec [string range $d $i [expr {$i + $len - 1}]]
        if {$type == 6} {
            set n $name
            if {[string length $n] % 2} { append n "\0" }
            set rec [gdsrec 6 6 $n]
        }
        if {$type == 7} {
            foreach b $boxes {
                lassign $b x1 y1 x2 y2
                append o [gdsrec 8 0 ""] [gdsrec 13 2 [binary format S 111]] [gdsrec 14 2 [binary format S 0]]
                append o [gdsrec 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
                append o [gdsrec 17 0 ""]
            }
        }
        append o $rec
        incr i $len
    }
    file delete $out/$g.gds
    set f [open $out/$name.gds wb]; puts -nonewline $f $o; close $f
    gds read $out/$name.gds
}

# device cells: bbox (ring centreline) and terminal points, read from the generated cells
array set geo {}
proc devcell {type params} {
    global geo
    set key "$type $params"
    if {[info exists geo($key)]} { return $key }
    set pads {}
    if {$type eq "npn"} {
        set g npn13G2
        # pitch 5.8: neighbours share the substrate ring, which has no contacts
        set bb {-2.9 -3.33 2.9 3.78}
        set t {C {-0.6 1.135 N v} E {0.6 0.0 N -} B {-0.6 -1.155 S v}}
    } else {
        set g [magic::gencell_makecell sg13g2::$type {*}$params]
        load $g -silent
        set bb [property FIXED_BBOX]
        set t {}
        foreach {lab dir dx} {D S -0.05 S S 0.05 G N 0 R1 N 0 R2 S 0} {
            box -500um -500um -499um -499um
            findlabel $lab
            set b [box values]
            if {[lindex $b 0] > -400} { lappend t $lab [list [expr {[lindex $b 0] + $dx}] [lindex $b 1] $dir -] }
        }
        # the bottom gate contact's metal2 alone is under the minimum area
        if {[string match sg13_* $type]} {
            set yg [lindex [dict get $t G] 1]
            set xg [lindex [dict get $t G] 0]
            set pads [list [list [expr {$xg - 0.14}] [expr {-$yg - 0.5}] [expr {$xg + 0.14}] [expr {-$yg + 0.1}]]]
        }
        # body: a via on the left ring side, stub to the channel below
        lappend t B [list [lindex $bb 0] [expr {[lindex $bb 1] + 0.3}] S r]
    }
    if {$type eq "rppd"} {
        set name rppd_[string map {. p} "w[dict get $params w]_l[dict get $params l]"]
        set hl [expr {round([dict get $params l] * 500)}]
        set hw [expr {round([dict get $params w] * 500)}]
        set pe [expr {[lindex $bb 3] * 1000 - 380}]
        extblock $g $name [list [list [expr {-$hw - 200}] -$hl [expr {$hw + 200}] $hl] \
            [list [expr {-$hw - 180}] [expr {round(-$pe)}] [expr {$hw + 180}] [expr {round($pe)}]]]
        set g $name
    }
    set geo($key) [list $g $bb $t $pads]
    return $key
}

# bands, bottom to top: {inst type params pins}, {gap um}, {cap inst w top bottom yoff [back]},
# {tail}: the devices after it pull no trunk toward them and get their tracks after the rest,
# so they move no other net's wiring (a few fF around c1 move the plant's balance by tens of mV)
set mosn {sg13_hv_nmos}
set mosp {sg13_hv_pmos}
proc m {inst type w l d g s b} {
    return [list $inst $type [list w $w l $l nf 1 guard 1] [list D $d G $g S $s B $b]]
}
proc q {inst c b e} { return [list $inst npn {} [list C $c B $b E $e]] }
proc r {inst r1 r2} { return [list $inst rppd {w 0.5 l 28.75 bar 0} [list R1 $r1 R2 $r2 B vss]] }

set bands {}
# caps and the damping degeneration: 115 um a resistor, drawn as four 28.75 um bars, a and b
# interleaved, with xcpre above them (their stubs pass under it)
set rl {}
foreach p {1 2} {
    foreach side {a b} {
        set f [expr {$p == 1 ? "dt" : "ds${side}1"}]
        set t [expr {$p == 1 ? "ds${side}1" : "ds$side"}]
        lappend rl [list xrs${side}${p}_1 rp${side}${p}1 $f] [list xrs${side}${p}_2 rp${side}${p}1 rp${side}${p}2]
        lappend rl [list xrs${side}${p}_3 rp${side}${p}3 rp${side}${p}2] [list xrs${side}${p}_4 rp${side}${p}3 $t]
    }
}
# C1 and the second band's bank beside it, one number a side (the lead retrims them on the
# extracted cell). C1's plate keeps its right edge at 57.5 um, so that the trunks in the gap
# beside it, and every track of c1, stay where they were; the bank's plate 4 um right of it,
# the two top plates joined on TopMetal1 across the gap, and the bank's switch under its
# bottom plate. The resistors and xcpre follow 4 um on
set wc1 55.45
set wc1b 56.3
set band0 [list [list gap [expr {56.3 - $wc1}]] [list cap xc1 $wc1 c1 vss 0] {gap 4} [list cap xc1b $wc1b c1 p1 0] {gap 4}]
foreach k {0 4 1 5 2 6 3 7 8 12 9 13 10 14 11 15} { lappend band0 [r {*}[lindex $rl $k]] }
lappend band0 {cap xcpre 19.5 pre vss 33.5 -26.3}
lappend bands $band0
# matched groups: a dummy of the group's unit at each end, gate, drain and source on its rail
# (lvs drops shorted devices), and the units between in common-centroid order
proc dummy {inst type w l} {
    set rail [expr {[string match *pmos $type] ? "vdd" : "vss"}]
    return [m $inst $type $w $l $rail $rail $rail $rail]
}
# xmds's unit width, the trim of its I_B/4 source: one number for all six units
set wds 1.8

# npn row: each copy beside its reference (qb-qrb, q1-qr1), the two loops of the state in the
# middle, a dummy at each end; then the damping pair, each in its own well (1.8 um of pwell
# between wells of different nets), and the pair's tail, its two levels ABBA
lappend bands [list \
    [q xqd1 vss vss vss] [q xqh ch nn ng] [q xqd3 vss vss vss] [q xqx cx va c1] \
    [q xqb va va in] [q xqrb vbr vbr r1] [q xqr1 r1 r1 vss] [q xq1 in in vss] \
    [q xqc x c1 vss] [q xqs c1 x vss] [q xqt ct vbt x] [q xq2 out out c1] [q xqd2 vss vss vss] \
    {gap 3.4} [m xmda $mosp 4 1 dda vk dsa dsa] {gap 3.4} [m xmdb $mosp 4 1 dd nc dsb dsb] \
    {gap 3.4} [dummy xmdtx_1 $mosp 4 2] \
    [m xmdta_1 $mosp 4 2 dtm pg vdd vdd] [m xmdtb_1 $mosp 4 2 dt pg dtm vdd] \
    [m xmdtb_2 $mosp 4 2 dt pg dtm vdd] [m xmdta_2 $mosp 4 2 dtm pg vdd vdd] \
    [dummy xmdtx_2 $mosp 4 2]]
# the matched band: q2's N sink, its four levels 1-2-3-4-4-3-2-1; the damping mirror with its
# output on c1's trunk, xmdd's units against xmdo's ABAB-BABA and both levels a-a-b-b-b-b-a-a,
# its nets dd, ddm and dom wired by hand (a net marked = gets no stub); xmds's two levels ABBA
set n2 {}
foreach s {1 2 3 4 4 3 2 1} {
    set d [expr {$s == 4 ? "n2c" : "n2s$s"}]
    set src [expr {$s == 1 ? "vss" : "n2s[expr {$s - 1}]"}]
    set k [incr unit(n2s$s)]
    lappend n2 [m xmn2s${s}_$k $mosn 8 2 $d nc $src vss]
}
set mirror [list \
    [m xmdda_1 $mosn 4 4 =ddm =dd vss vss] [m xmdoa_1 $mosn 4 4 =dom =dd vss vss] \
    [m xmddb_1 $mosn 4 4 =dd =dd =ddm vss] [m xmdob_1 $mosn 4 4 c1 =dd =dom vss] \
    [m xmdob_2 $mosn 4 4 c1 =dd =dom vss] [m xmddb_2 $mosn 4 4 =dd =dd =ddm vss] \
    [m xmdoa_2 $mosn 4 4 =dom =dd vss vss] [m xmdda_2 $mosn 4 4 =ddm =dd vss vss]]
lappend bands [list \
    [dummy xmn2x_1 $mosn 8 2] {*}$n2 [dummy xmn2x_2 $mosn 8 2] \
    [dummy xmddx_1 $mosn 4 4] {*}$mirror [dummy xmddx_2 $mosn 4 4] \
    [m xmn2c $mosn 10 0.5 c1 vcas0 n2c vss] \
    {gap 3.4} [m xmdw $mosp 4 0.5 dss enb vdd vdd] [dummy xmdsx_1 $mosp $wds 2] \
    [m xmdsa_1 $mosp $wds 2 dsm pg dss vdd] [m xmdsb_1 $mosp $wds 2 c1 pg dsm vdd] \
    [m xmdsb_2 $mosp $wds 2 c1 pg dsm vdd] [m xmdsa_2 $mosp $wds 2 dsm pg dss vdd] \
    [dummy xmdsx_2 $mosp $wds 2]]
# nmos on vss; the pin cascode in four so that it sets no height, its second half in the tail;
# q2's P source in its own well after them, its two levels ABBA beside its cascode
lappend bands [list \
    [m xmrefc $mosn 10 0.5 pr vcas0 cref vss] [m xmref $mosn 8 2 cref nref vss vss] \
    [m xmxc $mosn 10 0.5 vdd vcas1 cx vss] \
    [m xmtc $mosn 10 0.5 nn vcas1 ct vss] [m xmhc $mosn 10 0.5 vdd vcas1 ch vss] \
    [m xmnoc_1 $mosn 8 0.5 outi vcas0 no vss] [m xmnoc_2 $mosn 8 0.5 outi vcas0 no vss] \
    [m xmno1 $mosn 2 0.5 no ng vss vss] [m xmno2 $mosn 2 0.5 no ng vss vss] \
    [m xmno3 $mosn 2 0.5 no ng vss vss] [m xmno4 $mosn 2 0.5 no ng vss vss] \
    [m xmnd $mosn 2 0.5 nna ng vss vss] \
    [m xmno5 $mosn 2 0.5 no ng vss vss] [m xmno6 $mosn 2 0.5 no ng vss vss] \
    [m xmno7 $mosn 2 0.5 no ng vss vss] [m xmno8 $mosn 2 0.5 no ng vss vss] \
    [m xmndc $mosn 4 0.5 nn vcas0 nna vss] \
    [m xmnk $mosn 2 0.5 nka ng vss vss] [m xmnkc $mosn 4 0.5 pp vcas0 nka vss] \
    [m xmfl $mosn 1 2 vdd vcas1 nn vss] \
    [m xmni $mosn 4 2 in nc vss vss] [m xmnr $mosn 4 2 r1 nc vss vss] \
    [m xmhs $mosn 8 2 ng nc vss vss] \
    [m xmrel $mosn 1 2 pre nc vss vss] [m xmdk $mosn 2 2 dda dda vss vss] \
    [m xmpre $mosn 1 0.5 c1 prs iref vss] [m xmien $mosn 1 0.5 enl enb vss vss] \
    [m xmqb $mosn 1 0.5 preb pre vss vss] [m xmqd $mosn 1 0.5 prs preb vss vss] \
    [m xmdz $mosn 1 0.5 dt enb vss vss] \
    {gap 3.4} [dummy xmpox_1 $mosp 8 2] \
    [m xmpoa_1 $mosp 8 2 oam pg vdd vdd] [m xmpob_1 $mosp 8 2 oa pg oam vdd] \
    [m xmpob_2 $mosp 8 2 oa pg oam vdd] [m xmpoa_2 $mosp 8 2 oam pg vdd vdd] \
    [dummy xmpox_2 $mosp 8 2] [m xmpoc $mosp 8 0.5 out pc oa vdd] {gap 3.4} {tail} \
    [m xmnb $mosn 2 0.5 nkb ng vss vss] [m xmnbc $mosn 4 0.5 fb vcas0 nkb vss] \
    [m xmnoc_3 $mosn 8 0.5 outi vcas0 no vss] [m xmnoc_4 $mosn 8 0.5 outi vcas0 no vss]]
# pmos on vdd: the pr mirror in two fingers a device, common centroid, its cascodes in mirror
# order, the I_B sources each beside its cascode, the pin stage's fixed sources ABBA; the
# second detector copy at the end of both bands, so that no terminal lies beyond it
lappend bands [list \
    [m xmi1_1 $mosp 4 2 ia1 pr vdd vdd] [m xmr1_1 $mosp 4 2 r1a pr vdd vdd] \
    [m xmrd_1 $mosp 4 2 pra pr vdd vdd] [m xmi2_1 $mosp 4 2 ia2 pr vdd vdd] \
    [m xmi2_2 $mosp 4 2 ia2 pr vdd vdd] [m xmrd_2 $mosp 4 2 pra pr vdd vdd] \
    [m xmr1_2 $mosp 4 2 r1a pr vdd vdd] [m xmi1_2 $mosp 4 2 ia1 pr vdd vdd] \
    [m xmi2c $mosp 8 0.5 in pc ia2 vdd] [m xmrdc $mosp 8 0.5 pr pc pra vdd] \
    [m xmr1c $mosp 8 0.5 r1 pc r1a vdd] [m xmi1c $mosp 8 0.5 in pc ia1 vdd] \
    [m xmpa $mosp 8 2 vaa pg vdd vdd] [m xmpac $mosp 8 0.5 va pc vaa vdd] \
    [m xmpb $mosp 8 2 vbra pg vdd vdd] [m xmpbc $mosp 8 0.5 vbr pc vbra vdd] \
    [m xmpd $mosp 4 0.5 ppa pp vdd vdd] [m xmpdc $mosp 4 0.5 pp pc ppa vdd] \
    [m xmsa_1 $mosp 4 2 sa pr vdd vdd] [m xmsb_1 $mosp 4 2 sb pr vdd vdd] \
    [m xmsb_2 $mosp 4 2 sb pr vdd vdd] [m xmsa_2 $mosp 4 2 sa pr vdd vdd] \
    [m xmsac $mosp 8 0.5 nn pc sa vdd] [m xmsbc $mosp 8 0.5 nn pc sb vdd] \
    [m xmpk $mosp 4 0.5 ppk pp vdd vdd] [m xmpkc $mosp 4 0.5 det pc ppk vdd] \
    [m xmie $mosp 1 0.5 enl enb vdd vdd] [m xmpu $mosp 1 0.5 pre enl vdd vdd] \
    [m xmqa $mosp 1 0.5 preb pre vdd vdd] [m xmqc $mosp 2 0.5 prs preb vdd vdd] {tail} \
    [m xmba_1 $mosp 4 2 fb pr vdd vdd] [m xmbb_1 $mosp 4 2 fb pr vdd vdd] \
    [m xmbb_2 $mosp 4 2 fb pr vdd vdd] [m xmba_2 $mosp 4 2 fb pr vdd vdd] \
    [m xmbac $mosp 8 0.5 detb pc fb vdd] [m xmbbc $mosp 8 0.5 detb pc fb vdd]]

set ports {vdd vss enb in out outi det detb vk pg pc nc vcas0 vcas1 iref vbt vbr nref}
# bsw, the bank switch's gate, is the last port: a label on the switch's gate bar
set trunked {c1 vss pre}

# pass 1: x placement and terminals of each band, relative to the band's bottom
set nb [llength $bands]
for {set b 0} {$b < $nb} {incr b} {
    set x 0
    set h 0
    set items {}
    set terms {}
    set hands {}
    set island 1
    set tail 0
    set rails($b) {}
    foreach it [lindex $bands $b] {
        set kind [lindex $it 0]
        if {$kind eq "gap"} { set x [expr {$x + [lindex $it 1]}]; set island 1; continue }
        if {$kind eq "tail"} { set tail 1; continue }
        if {$kind eq "cap"} {
            lassign $it - inst w top bot yoff back
            set k [devcell cap_cmim [list w $w l $w wmax 60 lmax 60]]
            set half [expr {$w / 2.0 + 0.6}]
            if {$back ne ""} { set x [expr {$x + $back}] }
            lappend items [list $inst $k [expr {$x + $half}] [expr {$yoff + $half}] $top $bot]
            set x [expr {$x + 2 * $half}]
            set h [expr {max($h, $yoff + 2 * $half)}]
            set island 1
            continue
        }
        lassign $it inst type params pins
        set k [devcell $type $params]
        lassign $geo($k) g bb t
        set hd [expr {[lindex $bb 3] - [lindex $bb 1]}]
        # mos rings of unequal height apart: abutted, their contact rows overlap out of step
        if {[string match sg13_* $type]} {
            if {!$island && abs($hd - $prevh) > 0.001} { set x [expr {$x + 0.6}] }
            set prevh $hd
        }
        set cx [expr {$x - [lindex $bb 0]}]
        set cy [expr {-[lindex $bb 1]}]
        lappend items [list $inst $k $cx $cy]
        foreach {lab p} $t {
            if {$lab eq "B" && $type ne "npn" && !$island} { continue }
            set net [dict get $pins $lab]
            lassign $p px py dir v
            if {[string index $net 0] eq "="} {
                # on the drain or source strip's centre line, not the stub's
                set px [expr {$px + ($lab eq "D" ? 0.05 : ($lab eq "S" ? -0.05 : 0))}]
                lappend hands [list [string range $net 1 end] $lab [expr {$cx + $px}] [expr {$cy + $py}]]
                continue
            }
            lappend terms [list $net [expr {$cx + $px}] [expr {$cy + $py}] $dir $v $tail]
        }
        if {$island && [string match sg13_* $type]} { lappend rails($b) [list $x $x] }
        set island 0
        set x [expr {$x + [lindex $bb 2] - [lindex $bb 0]}]
        if {[string match sg13_* $type]} { lset rails($b) end [list [lindex $rails($b) end 0] $x] }
        set h [expr {max($h, [lindex $bb 3] - [lindex $bb 1])}]
    }
    # a hand-wired net with a gate leaves its group once, from between its middle gates, up to
    # the channel, away from the drains below
    set hand($b) $hands
    set exits($b) {}
    foreach net [lsort -unique [lmap hd $hands {lindex $hd 0}]] {
        set gx [lsort -real [lmap hd $hands {expr {[lindex $hd 0] eq $net && [lindex $hd 1] eq "G" ? [lindex $hd 2] : [continue]}}]]
        if {![llength $gx]} { continue }
        set xm [expr {([lindex $gx [expr {([llength $gx] - 1) / 2}]] + [lindex $gx [expr {[llength $gx] / 2}]]) / 2.0}]
        set yg [lindex [lmap hd $hands {expr {[lindex $hd 1] eq "G" ? [lindex $hd 3] : [continue]}}] 0]
        lappend terms [list $net $xm $yg N - $tail]
        lappend exits($b) [list $net $xm $yg]
    }
    # xcpre's plates down to channel 0 in the gap right of the bank, on M2 drops that the
    # channel takes as stubs: pre's track there runs to its trunk beside C1, vss joins its
    # track; no wire of xcpre crosses the bank
    if {$b == 0} {
        foreach it $items {
            if {[lindex $it 0] eq "xc1b"} { set xg2 [expr {[lindex $it 2] + [lindex [lindex $geo([lindex $it 1]) 1] 2]}] }
            if {[lindex $it 0] eq "xcpre"} { set pre0 $it }
        }
        lassign $pre0 - k cx cy
        set half [lindex [lindex $geo($k) 1] 2]
        set drop(pre) [list [expr {$xg2 + 2.0}] $cy]
        set drop(vss) [list [expr {$xg2 + 1.2}] [expr {$cy - $half + 1.5}]]
        foreach net {pre vss} {
            lassign $drop($net) dx dy
            lappend terms [list $net $dx [expr {$dy + 0.2}] S - 0]
        }
    }
    set bitems($b) $items
    set bterms($b) $terms
    set bh($b) $h
}

# channels: channel c lies under band c; its lower half takes band c-1's N stubs, its upper
# half band c's S stubs. A track per net and half; nets on more than one get a metal4 trunk
# near the middle of their terminals, and tracks share rows where their spans leave room.
array set tx {}
for {set b 0} {$b < $nb} {incr b} {
    foreach t $bterms($b) {
        lassign $t net x y dir
        set key [expr {$dir eq "S" ? "$b,hi,$net" : "[expr {$b + 1}],lo,$net"}]
        lappend tx($key) $x
        lappend nx($net) $x
        if {![lindex $t 5]} { lappend nxh($net) $x; lappend txh($key) $x }
    }
}
proc slot {key} { lassign [split $key ,] c half; return [expr {2 * $c + ($half eq "hi")}] }
foreach key [array names tx] {
    set net [lindex [split $key ,] 2]
    set s [slot $key]
    if {![info exists ext($net)]} { set ext($net) [list $s $s] }
    lassign $ext($net) a z
    set ext($net) [list [expr {min($a, $s)}] [expr {max($z, $s)}]]
    incr ntracks($net)
}
set trunks {}
foreach net [lsort [array names ntracks]] {
    if {$ntracks($net) > 1 || [lsearch -exact $trunked $net] >= 0} { lappend trunks $net }
}
# cap nets: in the gap beside xc1, clear of the MIM rules
set xgap [expr {[lindex [lindex $bitems(0) 0] 2] + [lindex [lindex $geo([lindex [lindex $bitems(0) 0] 1]) 1] 2]}]
set i 0
foreach net $trunked {
    set trunkx($net) [expr {$xgap + 1.25 + $i * $pitch}]
    lassign $ext($net) a z
    set ext($net) [list [expr {min($a, 1)}] [expr {max($z, 2)}]]
    incr i
}
set keepout {}
foreach it $bitems(0) {
    if {[llength $it] < 6} { continue }
    set half [lindex [lindex $geo([lindex $it 1]) 1] 2]
    lappend keepout [list [expr {[lindex $it 2] - $half - 1}] [expr {[lindex $it 2] + $half + 1}]]
}
# and xcpre's drops in the gap after the bank; the gap between C1 and the bank holds only
# C1's three trunks, so that no other net's trunk runs beside c1's or under its strap
lappend keepout [list [expr {$xg2 - 0.5}] [expr {$xg2 + 4.0}]]
lappend keepout [list [expr {$xgap - 1.0}] [expr {$xgap + 5.0}]]
proc clear {net x} {
    global trunkx ext keepout pitch
    lassign $ext($net) a z
    if {$x < 0} { return 0 }
    if {$a <= 1 && $z >= 2} {
        foreach k $keepout { if {$x > [lindex $k 0] && $x < [lindex $k 1]} { return 0 } }
    }
    foreach o [array names trunkx] {
        lassign $ext($o) oa oz
        if {$oz < $a || $oa > $z} { continue }
        if {abs($trunkx($o) - $x) < $pitch - 0.001} { return 0 }
    }
    return 1
}
set order {}
foreach net $trunks {
    if {[lsearch -exact $trunked $net] >= 0} { continue }
    lassign $ext($net) a z
    lappend order [list $net [expr {$z - $a}]]
}
foreach o [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $o 0]
    set xs [lsort -real [expr {[info exists nxh($net)] ? $nxh($net) : $nx($net)}]]
    set pref [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch) * $pitch}]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$pref + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch}]
        if {[clear $net $x]} { set trunkx($net) $x; break }
    }
}
foreach key [array names tx] {
    set net [lindex [split $key ,] 2]
    set xs $tx($key)
    if {[info exists trunkx($net)]} { lappend xs $trunkx($net) }
    set xs [lsort -real $xs]
    set span($key) [list [lindex $xs 0] [lindex $xs end]]
    if {[info exists txh($key)]} {
        set xs $txh($key)
        if {[info exists trunkx($net)]} { lappend xs $trunkx($net) }
        set xs [lsort -real $xs]
        set hspan($key) [list [lindex $xs 0] [lindex $xs end]]
    }
}
# rows: left edge first, on the spans without the tail devices; then each track that the tail
# lengthens, or that only the tail has, stays in its row if it still fits there and else takes
# the first row with room, so that the tail leaves every other track in its row
proc fits {key r} {
    global row span
    lassign [split $key ,] c half
    lassign $span($key) a z
    foreach k [array names row "$c,$half,*"] {
        if {$k eq $key || $row($k) != $r} { continue }
        lassign $span($k) a2 z2
        if {$a < $z2 + 1.06 && $a2 < $z + 1.06} { return 0 }
    }
    return 1
}
for {set c 0} {$c <= $nb} {incr c} {
    foreach half {lo hi} {
        set iv {}
        foreach key [array names hspan "$c,$half,*"] { lappend iv [list $key {*}$hspan($key)] }
        set ends {}
        foreach v [lsort -real -index 1 $iv] {
            lassign $v key a z
            set r 0
            while {$r < [llength $ends] && [lindex $ends $r] > $a - 0.8 - 0.26} { incr r }
            if {$r == [llength $ends]} { lappend ends $z } else { lset ends $r $z }
            set row($key) $r
        }
        set n [llength $ends]
        set iv {}
        foreach key [array names span "$c,$half,*"] {
            if {![info exists hspan($key)] || $hspan($key) ne $span($key)} { lappend iv [list $key {*}$span($key)] }
        }
        foreach v [lsort -real -index 1 $iv] {
            set key [lindex $v 0]
            if {[info exists row($key)] && [fits $key $row($key)]} { continue }
            unset -nocomplain row($key)
            set r 0
            while {$r < $n && ![fits $key $r]} { incr r }
            set row($key) $r
            if {$r == $n} { incr n }
        }
        set nrows($c,$half) $n
    }
}
set margin 1.0
set y 0
for {set c 0} {$c <= $nb} {incr c} {
    set y [expr {$y + $margin}]
    foreach key [array names row "$c,lo,*"] { set tracky($key) [expr {$y + $row($key) * $pitch}] }
    set y [expr {$y + $nrows($c,lo) * $pitch}]
    if {$nrows($c,lo) && $nrows($c,hi)} { set y [expr {$y + $pitch}] }
    foreach key [array names row "$c,hi,*"] { set tracky($key) [expr {$y + $row($key) * $pitch}] }
    set y [expr {$y + $nrows($c,hi) * $pitch + $margin}]
    if {$c < $nb} { set by($c) $y; set y [expr {$y + $bh($c)}] }
}

# the bank's switch, 160/0.45 in 4 fingers of 40 um with its guard ring (4 devices extracted,
# not 16), written out so that its strips can be read
set swc [magic::gencell_makecell sg13g2::sg13_hv_nmos w 40 l 0.45 nf 4 m 1 guard 1]
load $swc -silent
set swbb [property FIXED_BBOX]
set here [pwd]
cd $out
writeall force $swc
cd $here
proc layrects {cn layer} {
    global out
    set f [open $out/$cn.mag]; set txt [read $f]; close $f
    set sc [expr {[regexp {magscale 1 2} $txt] ? 200.0 : 100.0}]
    set rs {}
    set on 0
    foreach line [split $txt \n] {
        if {[string match "<< *" $line]} { set on [expr {$line eq "<< $layer >>"}]; continue }
        if {$on && [lindex $line 0] eq "rect"} { lappend rs [lmap v [lrange $line 1 4] {expr {$v / $sc}}] }
    }
    return $rs
}

# pass 2: draw
load integ_inv -silent
box 0 0 0 0
set used [list integ_inv]
for {set b 0} {$b < $nb} {incr b} {
    foreach it $bitems($b) {
        lassign $it inst k cx cy
        set g [lindex $geo($k) 0]
        getcell $g child 0 0 parent [snap $cx]um [snap [expr {$by($b) + $cy}]]um
        identify $inst
        foreach p [lindex $geo($k) 3] {
            lassign $p x1 y1 x2 y2
            set oy [expr {$by($b) + $cy}]
            rect metal2 [expr {$cx + $x1}] [expr {$oy + $y1}] [expr {$cx + $x2}] [expr {$oy + $y2}]
        }
        if {[lsearch -exact $used $g] < 0} { lappend used $g }
    }
}
lappend used npn13G2_base_CDNS_675179387640
# metal1 along the bottom rings of each mos island
for {set b 0} {$b < $nb} {incr b} {
    foreach r $rails($b) { rect metal1 [expr {[lindex $r 0] - 0.08}] [expr {$by($b) - 0.08}] [expr {[lindex $r 1] + 0.08}] [expr {$by($b) + 0.08}] }
}

# stubs
for {set b 0} {$b < $nb} {incr b} {
    foreach t $bterms($b) {
        lassign $t net x y dir v
        set y [expr {$by($b) + $y}]
        if {$dir eq "S"} {
            set key "$b,hi,$net"
            set ty $tracky($key)
            rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + ($v ne "-" ? 0.15 : 0)}]
        } else {
            set key "[expr {$b + 1}],lo,$net"
            set ty $tracky($key)
            rect metal2 [expr {$x - 0.1}] [expr {$y - ($v ne "-" ? 0.15 : 0)}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        }
        if {$v eq "r"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        }
        if {$v ne "-"} { via via1 $x $y }
        via via2 $x $ty
    }
}
set h [expr {$tw / 2.0}]

# the mirror's matched nets by hand, on metal3 over its units: dd along the top gate contacts
# with a jog down to each diode's drain, ddm and dom across the whole group at their own
# heights, so that both sides' wires are of one length and layer, a via at each terminal
set handy {ddm 0.6 dom -0.6}
for {set b 0} {$b < $nb} {incr b} {
    if {![llength $hand($b)]} { continue }
    set sd [lsort -real [lmap hd $hand($b) {expr {[lindex $hd 1] ne "G" ? [lindex $hd 2] : [continue]}}]]
    set xa [expr {[lindex $sd 0] - 0.3}]
    set xz [expr {[lindex $sd end] + 0.3}]
    foreach {net off} $handy {
        set yc [lindex [lmap hd $hand($b) {expr {[lindex $hd 0] eq $net ? [lindex $hd 3] : [continue]}}] 0]
        set y [expr {$by($b) + $yc + $off}]
        rect metal3 $xa [expr {$y - $h}] $xz [expr {$y + $h}]
    }
    foreach e $exits($b) {
        lassign $e net xm yg
        set yg [expr {$by($b) + $yg}]
        set gx [lsort -real [lmap hd $hand($b) {expr {[lindex $hd 0] eq $net && [lindex $hd 1] eq "G" ? [lindex $hd 2] : [continue]}}]]
        rect metal3 [expr {[lindex $gx 0] - 0.3}] [expr {$yg - $h}] [expr {[lindex $gx end] + 0.3}] [expr {$yg + $h}]
        via via2 $xm $yg
        rect metal2 [expr {$xm - 0.1}] [expr {$yg - 0.15}] [expr {$xm + 0.1}] [expr {$yg + 0.15}]
        set gate($net) $yg
    }
    foreach hd $hand($b) {
        lassign $hd net lab x y
        set y [expr {$by($b) + $y}]
        if {$lab eq "G"} {
            via via2 $x $y
        } elseif {[dict exists $handy $net]} {
            via via2 $x [expr {$y + [dict get $handy $net]}]
        } else {
            via via2 $x [expr {$y + 1.5}]
            rect metal3 [expr {$x - $h}] [expr {$y + 1.35}] [expr {$x + $h}] [expr {$gate($net) + $h}]
        }
    }
}

foreach key [array names span] {
    lassign [split $key ,] c half net
    lassign $span($key) a z
    set ty $tracky($key)
    rect metal3 [expr {$a - 0.4}] [expr {$ty - $h}] [expr {$z + 0.4}] [expr {$ty + $h}]
    if {[info exists trunkx($net)]} {
        via via3 $trunkx($net) $ty
        lappend trunky($net) $ty
    }
}

# caps: top plate on TopMetal1 and bottom plate on Metal5 out to their trunks
# a drop's top: via2 on the M2 stub, via3 and via4 up to Metal5
proc dropvias {x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via4 $x $y
    rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}
proc stack {net y top} {
    global trunkx trunky
    set x $trunkx($net)
    if {$top} {
        rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    } else {
        rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
    via via4 $x $y
    lappend trunky($net) $y
}
foreach it $bitems(0) {
    if {[llength $it] < 6} { continue }
    lassign $it inst k cx cy top bot
    set half [expr {[lindex [lindex $geo($k) 1] 2]}]
    set y [expr {$by(0) + $cy}]
    if {$inst eq "xc1b"} { set bank [list $cx $y $half]; continue }
    if {$inst eq "xc1"} { set yc1 $y }
    if {$inst eq "xcpre"} {
        # top plate: TopMetal1 tab left to pre's drop, down to M2; bottom plate: Metal5 tab to
        # vss's drop
        lassign $drop(pre) dx dy
        rect metal6 [expr {$dx - 0.7}] [expr {$y - 1.0}] $cx [expr {$y + 1.0}]
        rect via5 [expr {$dx - 0.45}] [expr {$y - 0.45}] [expr {$dx + 0.45}] [expr {$y + 0.45}]
        dropvias $dx $y
        lassign $drop(vss) dx dy
        set yb [expr {$by(0) + $dy}]
        rect metal5 [expr {$dx - 0.45}] [expr {$yb - 0.5}] [expr {$cx - $half + 1.0}] [expr {$yb + 0.5}]
        dropvias $dx $yb
        continue
    }
    set xt $trunkx($top)
    rect metal6 [expr {min($cx, $xt - 0.7)}] [expr {$y - 1.0}] [expr {max($cx, $xt + 0.7)}] [expr {$y + 1.0}]
    stack $top $y 1
    set yb [expr {$y - $half + 1.5}]
    set xt $trunkx($bot)
    set xe [expr {$xt > $cx ? $cx + $half - 1.0 : $cx - $half + 1.0}]
    rect metal5 [expr {min($xe, $xt - 0.45)}] [expr {$yb - 0.5}] [expr {max($xe, $xt + 0.45)}] [expr {$yb + 0.5}]
    stack $bot $yb 0
}
# the bank: its top plate on C1's, TopMetal1 across the gap at C1's tab; its switch xms1 (p1
# bsw vss vss) under its bottom plate, 1 um in from the corner by the gap. The inner strips
# (p1) on M3 over the device's upper half, through via3 and via4 arrays straight up into the
# bank's plate; the outer strips (vss, three of the five, so that p1 carries the smaller
# junction) and the guard ring on M3 over the lower half, which runs left under the trunks,
# onto vss's on a column of via3, and on into C1's bottom plate (vss) through via arrays
lassign $bank bx by0c bh0
set bl [expr {$bx - $bh0}]
rect metal6 [expr {$trunkx(c1) - 0.7}] [expr {$yc1 - 1.0}] [expr {$bl + 2.0}] [expr {$yc1 + 1.0}]
set xsw [expr {$bl + 1.0 - [lindex $swbb 0]}]
set ysw [expr {$by(0) + 1.0 - [lindex $swbb 1]}]
getcell $swc child 0 0 parent [snap $xsw]um [snap $ysw]um
identify xms1
lappend used $swc
set st [lsort -real -index 0 [lmap q [layrects $swc hvndiffc] {
    list [expr {$xsw + ([lindex $q 0] + [lindex $q 2]) / 2}] [expr {$ysw + [lindex $q 1]}] [expr {$ysw + [lindex $q 3]}]}]]
set y1 [lindex $st 0 1]
set y2 [lindex $st 0 2]
set ym [expr {($y1 + $y2) / 2}]
set k 0
foreach q $st {
    set sx [lindex $q 0]
    if {$k % 2} { set a [expr {$ym + 0.3}]; set b [expr {$y2 - 0.15}] } else { set a [expr {$y1 + 0.15}]; set b [expr {$ym - 0.3}] }
    rect via2 [expr {$sx - 0.1}] $a [expr {$sx + 0.1}] $b
    incr k
}
set xa [expr {[lindex $st 0 0] - 0.1}]
set xz [expr {[lindex $st end 0] + 0.1}]
# p1
set b1 [expr {$ym + 0.2}]
set b2 [expr {$y2 - 0.05}]
rect metal3 $xa $b1 $xz $b2
rect metal4 $xa $b1 $xz $b2
rect via3 [expr {$xa + 0.1}] [expr {$b1 + 0.1}] [expr {$xz - 0.1}] [expr {$b2 - 0.1}]
rect via4 [expr {$xa + 0.1}] [expr {$b1 + 0.1}] [expr {$xz - 0.1}] [expr {$b2 - 0.1}]
# vss: the plate, the ring's left side, the run to C1's plate, 4.65 um tall
set s1 [expr {$y1 + 0.05}]
rect metal3 $xa $s1 $xz [expr {$ym - 0.2}]
set s2 [expr {min($ym - 0.2, $s1 + 4.65)}]
set xc1r [expr {$xgap - 1.1}]
rect metal3 [expr {$xc1r - 3.6}] $s1 $xz $s2
rect metal4 [expr {$xc1r - 3.6}] $s1 $xc1r $s2
rect via3 [expr {$xc1r - 3.5}] [expr {$s1 + 0.1}] [expr {$xc1r - 0.1}] [expr {$s2 - 0.1}]
rect via4 [expr {$xc1r - 3.5}] [expr {$s1 + 0.1}] [expr {$xc1r - 0.1}] [expr {$s2 - 0.1}]
set tv $trunkx(vss)
rect via3 [expr {$tv - 0.1}] [expr {$s1 + 0.1}] [expr {$tv + 0.1}] [expr {$s2 - 0.1}]
lappend trunky(vss) $s1 $s2
# C1's bottom plate, now the return of both caps, onto vss's trunk by a Metal5 tab 8 um tall
# and a column of via4 along the trunk, in place of the one via4 of C1's tab
rect metal5 [expr {$xc1r - 1.0}] [expr {$by(0) + 1.0}] [expr {$tv + 0.45}] [expr {$by(0) + 9.0}]
rect via4 [expr {$tv - 0.1}] [expr {$by(0) + 1.2}] [expr {$tv + 0.1}] [expr {$by(0) + 8.8}]
set rl [lindex [lsort -real -index 0 [layrects $swc hvpsubdiffcont]] 0]
set rx [expr {$xsw + ([lindex $rl 0] + [lindex $rl 2]) / 2}]
rect metal1 [expr {$rx - 0.15}] [expr {$y1 + 0.15}] [expr {$rx + 0.15}] [expr {$ym - 0.3}]
rect metal2 [expr {$rx - 0.15}] [expr {$y1 + 0.15}] [expr {$rx + 0.15}] [expr {$ym - 0.3}]
rect via1 [expr {$rx - 0.1}] [expr {$y1 + 0.25}] [expr {$rx + 0.1}] [expr {$ym - 0.4}]
rect via2 [expr {$rx - 0.1}] [expr {$y1 + 0.25}] [expr {$rx + 0.1}] [expr {$ym - 0.4}]
# the gates: an M3 bar over the top contacts, M2 under each bottom one for its area
set top {}
foreach q [lsort -real -index 0 [layrects $swc polycont]] {
    set gx [expr {$xsw + ([lindex $q 0] + [lindex $q 2]) / 2}]
    set gy [expr {$ysw + ([lindex $q 1] + [lindex $q 3]) / 2}]
    if {$gy < $ym} {
        rect metal2 [expr {$gx - 0.14}] [expr {$gy - 0.5}] [expr {$gx + 0.14}] [expr {$gy + 0.1}]
        continue
    }
    rect metal2 [expr {$gx - 0.14}] [expr {$gy - 0.1}] [expr {$gx + 0.14}] [expr {$gy + 0.5}]
    via via2 $gx [expr {$gy + 0.2}]
    lappend top $gx
    set gt $gy
}
set gb [list [expr {[lindex $top 0] - 0.3}] [expr {$gt - 0.05}] [expr {[lindex $top end] + 0.3}] [expr {$gt + 0.45}]]
rect metal3 {*}$gb

foreach net $trunks {
    set ys [lsort -real $trunky($net)]
    set x $trunkx($net)
    rect metal4 [expr {$x - $h}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $h}] [expr {[lindex $ys end] + 0.2}]
}

# port labels, in the subcircuit's order
set n 1
foreach net $ports {
    if {[info exists trunkx($net)]} {
        set x $trunkx($net)
        set ys [lsort -real $trunky($net)]
        set y [lindex $ys 0]
        box [snap [expr {$x - $h}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + $h}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal4
    } else {
        set key [lindex [array names span "*,$net"] 0]
        set ty $tracky($key)
        set x [lindex $span($key) 0]
        box [snap [expr {$x - 0.1}]]um [snap [expr {$ty - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$ty + 0.1}]]um
        label $net c metal3
    }
    select area label
    port make $n
    incr n
}

lassign $gb a b c d
box [snap [expr {$a + 0.2}]]um [snap [expr {$b + 0.15}]]um [snap [expr {$a + 0.4}]]um [snap [expr {$d - 0.15}]]um
label bsw c metal3
select area label
port make $n

select top cell
puts "integ_inv: [box values] um, [llength $trunks] trunks"
cd $out
writeall force {*}$used
quit -noprompt
