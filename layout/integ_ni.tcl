# rows of devices, each terminal on M2 to its net's M3 track in the channel beside the row;
# tracks meet on M4 spines between the caps and the rows
random seed 1
file mkdir build/layout
cd build/layout
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load integ_ni -silent

proc r {v} {format %.3f [expr {round($v * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
  box values [r $x1]um [r $y1]um [r $x2]um [r $y2]um
  paint $layer
}
proc sq {layer x y h} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

# rects of the given layers of a generated cell, in um, in the order the cell lists them
proc layrects {cn layers} {
  set f [open $cn.mag]
  set txt [read $f]
  close $f
  set s [expr {[regexp {magscale 1 2} $txt] ? 200.0 : 100.0}]
  set heads [lmap l $layers {string cat "<< " $l " >>"}]
  set rs {}
  set on 0
  foreach line [split $txt \n] {
    if {[string match "<< *" $line]} {set on [expr {$line in $heads}]; continue}
    if {$on && [lindex $line 0] eq "rect"} {lappend rs [lmap v [lrange $line 1 4] {expr {$v / $s}}]}
  }
  return $rs
}

# M2 pads of a generated cell (via1 and metal2), merged, in um
proc pads {cn} {
  set rs [layrects $cn {metal2 via1}]
  set done 0
  while {!$done} {
    set done 1
    for {set i 0} {$i < [llength $rs]} {incr i} {
      for {set j [expr {$i + 1}]} {$j < [llength $rs]} {incr j} {
        lassign [lindex $rs $i] a1 b1 c1 d1
        lassign [lindex $rs $j] a2 b2 c2 d2
        if {$a2 <= $c1 && $a1 <= $c2 && $b2 <= $d1 && $b1 <= $d2} {
          lset rs $i [list [expr {min($a1,$a2)}] [expr {min($b1,$b2)}] [expr {max($c1,$c2)}] [expr {max($d1,$d2)}]]
          set rs [lreplace $rs $j $j]
          set done 0
          break
        }
      }
      if {!$done} break
    }
  }
  return $rs
}

# a device cell from the kit's generator, written out so that its pads can be read
set cells {}
proc mkcell {type params} {
  box 0 0 0 0
  magic::gencell sg13g2::$type tmp {*}$params
  select cell tmp
  set cn [lindex [lindex [lindex [what -list] 2] 0] 1]
  delete
  if {$cn ni $::cells} {
    lappend ::cells $cn
    writeall force $cn
  }
  return $cn
}
proc gen {inst type x y params} {
  set cn [mkcell $type $params]
  getcell $cn child 0 0 parent [r $x]um [r $y]um
  identify $inst
  select clear
  return $cn
}

# terminals: {row net x y dir}, dir up or dn, y where the wire leaves the device
set terms {}
proc term {row net x y dir} {lappend ::terms [list $row $net [r $x] $y $dir]}

set gap 0.6
# one MOS row: devices {inst type w l nf d g s}, bottom of the gate pads at y0
proc mosrow {row x0 y0 devs} {
  set x $x0
  set top $y0
  foreach d $devs {
    lassign $d inst type w l nf dn gn sn
    set cn [mkcell $type [list w $w l $l nf $nf m 1 topc 0 botc 1]]
    set ps [pads $cn]
    set xl 1e9; set xr -1e9; set yl 1e9; set yh -1e9
    foreach q $ps {
      lassign $q a b c e
      set xl [expr {min($xl,$a)}]; set xr [expr {max($xr,$c)}]
      set yl [expr {min($yl,$b)}]; set yh [expr {max($yh,$e)}]
    }
    set cx [expr {$x + 0.3 - $xl}]
    set cy [expr {$y0 - $yl}]
    getcell $cn child 0 0 parent [r $cx]um [r $cy]um
    identify $inst
    select clear
    set sd {}
    foreach q $ps {
      lassign $q a b c e
      if {$e - $b > 0.75} {lappend sd [list [expr {($a + $c) / 2}] [expr {($b + $e) / 2}]]} else {
        term $row $gn [expr {$cx + ($a + $c) / 2}] [expr {$cy + ($b + $e) / 2}] dn
      }
    }
    set k 0
    foreach q [lsort -real -index 0 $sd] {
      term $row [expr {$k % 2 ? $sn : $dn}] [expr {$cx + [lindex $q 0]}] [expr {$cy + [lindex $q 1]}] up
      incr k
    }
    set top [expr {max($top, $cy + $yh)}]
    set x [expr {$cx + $xr + 0.3 + $::gap}]
  }
  return [list $x $top]
}

# kit npn13G2 cells in a row, pitch 7.1 um (pSD space); C, E, B brought up to M2 above the cell
proc npnrow {row x0 y0 devs} {
  set x [expr {$x0 + 3.5}]
  set yc [expr {$y0 + 3.4}]
  foreach d $devs {
    lassign $d inst c b e
    getcell npn13G2 child 0 0 parent [r $x]um [r $yc]um
    identify $inst
    select clear
    set yt [expr {$yc + 4.3}]
    rect m1 [expr {$x + 0.45}] [expr {$yc + 1.02}] [expr {$x + 0.85}] $yt
    sq via1 [expr {$x + 0.65}] [expr {$yt - 0.2}] 0.1
    term $row $c [expr {$x + 0.65}] [expr {$yt - 0.35}] up
    rect m1 [expr {$x - 1.75}] [expr {$yc - 1.25}] [expr {$x - 0.9}] [expr {$yc - 1.01}]
    rect m1 [expr {$x - 1.75}] [expr {$yc - 1.25}] [expr {$x - 1.35}] $yt
    sq via1 [expr {$x - 1.55}] [expr {$yt - 0.2}] 0.1
    term $row $b [expr {$x - 1.55}] [expr {$yt - 0.35}] up
    term $row $e $x $yc up
    set x [expr {$x + 7.1}]
  }
  return [list [expr {$x - 3.6}] [expr {$yc + 4.3}]]
}

set X0 72.3
set Y0 1.0

# npn row about xqx: xqc and xqo, the loop's xqt and xqs and the reference xqr1 and xqrb each
# mirrored about it, so each pair and the two sides of the loop share a centroid; dummies at the ends
lassign [npnrow q $X0 $Y0 {
  {xqd1 vss vss vss} {xqh ch nn ng} {xqr1 r1 r1 vss} {xqt ct vbt x} {xqc x c2 vss} {xqx cx in c2}
  {xqo out c2 vss} {xqs c2 x vss} {xqrb vbr vbr r1} {xqd3 vss vss vss} {xqd2 vss vss vss}
}] xq yq

# the pin cascode's second half at the row's end, so that no other device moves
set nmos {
  {xmpre sg13_hv_nmos 1 0.5 1 c2 prs iref}
  {xmien sg13_hv_nmos 1 0.5 1 enl enb vss}
  {xmqb sg13_hv_nmos 1 0.5 1 preb pre vss}
  {xmqd sg13_hv_nmos 1 0.5 1 prs preb vss}
  {xmqf sg13_hv_nmos 1 0.5 1 prk prs vss}
  {xmrel sg13_hv_nmos 1 2 1 pre nc vss}
  {xmkz sg13_hv_nmos 5 0.5 2 kk prk vss}
  {xmnr sg13_hv_nmos 4 2 1 r1 nc vss}
  {xmrefc sg13_hv_nmos 5 0.5 2 pr vcas0 cref}
  {xmref sg13_hv_nmos 4 2 2 cref nref vss}
  {xmxc sg13_hv_nmos 5 0.5 2 vdd vcas1 cx}
  {xmtc sg13_hv_nmos 5 0.5 2 nn vcas1 ct}
  {xmhc sg13_hv_nmos 5 0.5 2 vdd vcas1 ch}
  {xmfl sg13_hv_nmos 1 2 1 vdd vcas1 nn}
  {xmhs sg13_hv_nmos 4 2 2 ng nc vss}
  {xmno1 sg13_hv_nmos 2 0.5 4 no ng vss}
  {xmnd sg13_hv_nmos 2 0.5 1 nna ng vss}
  {xmno5 sg13_hv_nmos 2 0.5 4 no ng vss}
  {xmndc sg13_hv_nmos 4 0.5 1 nn vcas0 nna}
  {xmnk sg13_hv_nmos 2 0.5 1 nka ng vss}
  {xmnkc sg13_hv_nmos 4 0.5 1 pp vcas0 nka}
  {xmnoc sg13_hv_nmos 4 0.5 4 outq vcas0 no}
  {xmnb sg13_hv_nmos 2 0.5 1 nkb ng vss}
  {xmnbc sg13_hv_nmos 4 0.5 1 fb vcas0 nkb}
  {xmnoc2 sg13_hv_nmos 4 0.5 4 outq vcas0 no}
}
# pmos: the pr mirror ABBA, the pin stage's fixed sources ABBA, the detector mirror ABBA; the
# second copy's fold at the end, so that no track near c2 moves
set pmos {
  {xmie sg13_hv_pmos 1 0.5 1 enl enb vdd}
  {xmpu sg13_hv_pmos 1 0.5 1 pre enl vdd}
  {xmqa sg13_hv_pmos 1 0.5 1 preb pre vdd}
  {xmqc sg13_hv_pmos 2 0.5 1 prs preb vdd}
  {xmqe sg13_hv_pmos 1 0.5 1 prk prs vdd}
  {xmks sg13_hv_pmos 2 0.5 1 kk prk kp}
  {xmkp sg13_hv_pmos 4 2 2 kp pg vdd}
  {xmpb sg13_hv_pmos 4 2 2 vbra pg vdd}
  {xmr1a sg13_hv_pmos 4 2 1 r1a pr vdd}
  {xmrda sg13_hv_pmos 4 2 1 pra pr vdd}
  {xmrdb sg13_hv_pmos 4 2 1 pra pr vdd}
  {xmr1b sg13_hv_pmos 4 2 1 r1a pr vdd}
  {xmr1c sg13_hv_pmos 4 0.5 2 r1 pc r1a}
  {xmrdc sg13_hv_pmos 4 0.5 2 pr pc pra}
  {xmpbc sg13_hv_pmos 4 0.5 2 vbr pc vbra}
  {xmsaa sg13_hv_pmos 4 2 1 sa pr vdd}
  {xmsba sg13_hv_pmos 4 2 1 sb pr vdd}
  {xmsbb sg13_hv_pmos 4 2 1 sb pr vdd}
  {xmsab sg13_hv_pmos 4 2 1 sa pr vdd}
  {xmsac sg13_hv_pmos 4 0.5 2 nn pc sa}
  {xmsbc sg13_hv_pmos 4 0.5 2 nn pc sb}
  {xmpka sg13_hv_pmos 2 0.5 1 ppk pp vdd}
  {xmpda sg13_hv_pmos 2 0.5 1 ppa pp vdd}
  {xmpdb sg13_hv_pmos 2 0.5 1 ppa pp vdd}
  {xmpkb sg13_hv_pmos 2 0.5 1 ppk pp vdd}
  {xmpdc sg13_hv_pmos 4 0.5 1 pp pc ppa}
  {xmpkc sg13_hv_pmos 4 0.5 1 det pc ppk}
  {xmba sg13_hv_pmos 4 2 2 fb pr vdd}
  {xmbb sg13_hv_pmos 4 2 2 fb pr vdd}
  {xmbac sg13_hv_pmos 4 0.5 2 detb pc fb}
  {xmbbc sg13_hv_pmos 4 0.5 2 detb pc fb}
}

# nets of a row's terminals that leave in one direction
proc chnets {row dir} {
  set ns {}
  foreach t $::terms {
    lassign $t rw n x y d
    if {$rw eq $row && $d eq $dir && $n ni $ns} {lappend ns $n}
  }
  return $ns
}

set TP 0.6
# channel above row q
set ch(q) [chnets q up]
set yU0 [expr {$yq + 0.6}]
# the nmos gate channel: its nets are known from the list
set gN {}
foreach d $nmos {if {[lindex $d 6] ni $gN} {lappend gN [lindex $d 6]}}
set yGN [expr {$yU0 + [llength $ch(q)] * $TP + 0.6}]
set yN [expr {$yGN + [llength $gN] * $TP + 1.9}]
lassign [mosrow n $X0 $yN $nmos] xn topn
set ch(n) [chnets n up]
set ch(gn) [chnets n dn]
set yUN [expr {$topn + 0.6}]
set gP {}
foreach d $pmos {if {[lindex $d 6] ni $gP} {lappend gP [lindex $d 6]}}
set yGP [expr {$yUN + [llength $ch(n)] * $TP + 1.2}]
set yP [expr {$yGP + [llength $gP] * $TP + 2.5}]
lassign [mosrow p $X0 $yP $pmos] xp topp
set ch(p) [chnets p up]
set ch(gp) [chnets p dn]
set yUP [expr {$topp + 0.6}]

# track y of each net in each channel (first track 0.3 inside the channel)
proc tracks {c y0 dir} {
  set i 0
  foreach n $::ch($c) {
    set ::ty($c,$n) [expr {$dir eq "up" ? $y0 + 0.3 + $i * $::TP : $y0 - 0.3 - $i * $::TP}]
    incr i
  }
}
tracks q $yU0 up
tracks n $yUN up
tracks p $yUP up
tracks gn [expr {$yN - 1.6}] dn
tracks gp [expr {$yP - 2.2}] dn

# body ties under the gate pads
set ytn [expr {$yN - 0.9}]
rect hvpsd [expr {$X0 - 0.5}] [expr {$ytn - 0.25}] [expr {$xn - 0.2}] [expr {$ytn + 0.25}]
rect m1 [expr {$X0 - 0.5}] [expr {$ytn - 0.15}] [expr {$xn - 0.2}] [expr {$ytn + 0.15}]
rect hvpsc [expr {$X0 - 0.3}] [expr {$ytn - 0.08}] [expr {$xn - 0.4}] [expr {$ytn + 0.08}]
set ytp [expr {$yP - 1.5}]
rect nwell [expr {$X0 - 1.0}] [expr {$ytp - 1.0}] [expr {$xp + 0.6}] [expr {$topp + 0.1}]
rect hvnsd [expr {$X0 - 0.3}] [expr {$ytp - 0.25}] [expr {$xp - 0.1}] [expr {$ytp + 0.25}]
rect m1 [expr {$X0 - 0.3}] [expr {$ytp - 0.15}] [expr {$xp - 0.1}] [expr {$ytp + 0.15}]
rect hvnsc [expr {$X0 - 0.1}] [expr {$ytp - 0.08}] [expr {$xp - 0.3}] [expr {$ytp + 0.08}]

# kick resistor, four rppd in a folded chain right of the npn and nmos rows, top ends under channel n
set rx0 [expr {max($xq, $xn) + 2.0}]
set rtop [expr {$yUN - 0.4}]
set ryc [expr {$rtop - 14.7}]
for {set i 0} {$i < 4} {incr i} {
  gen xrk[expr {$i + 1}] rppd [expr {$rx0 + $i * 2.12}] $ryc {w 1 l 27.2 m 1 nx 1 bar 0}
}
# Magic writes no EXTBlock (111/0) over rppd: a GDS cell of it, read back readonly
proc rec {type dtype data} {
  if {[string length $data] % 2} {append data \x00}
  binary format Scca* [expr {[string length $data] + 4}] $type $dtype $data
}
set g [rec 0 2 [binary format S 600]][rec 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
append g [rec 2 6 extb][rec 3 5 [binary format H16H16 3e4189374bc6a7f0 3944b82fa09b5a54]]
append g [rec 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][rec 6 6 integ_ni_extb]
for {set i 0} {$i < 4} {incr i} {
  set x [expr {$rx0 + $i * 2.12}]
  lassign [lmap v [list [expr {$x - 0.7}] [expr {$ryc - 14.21}] [expr {$x + 0.7}] [expr {$ryc + 14.21}]] {expr {round($v * 1000)}}] a b c d
  append g [rec 8 0 {}][rec 13 2 [binary format S 111]][rec 14 2 [binary format S 0]]
  append g [rec 16 3 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]][rec 17 0 {}]
}
append g [rec 7 0 {}][rec 4 0 {}]
set f [open integ_ni_extb.gds wb]
puts -nonewline $f $g
close $f
gds read [file normalize integ_ni_extb.gds]
load integ_ni -silent
getcell integ_ni_extb child 0 0 parent 0 0
set ye [expr {$ryc + 13.88}]
set yb [expr {$ryc - 13.88}]
term n kk $rx0 $ye up
rect m2 [expr {$rx0 + 2.12 - 0.43}] [expr {$ye - 0.2}] [expr {$rx0 + 4.24 + 0.43}] [expr {$ye + 0.2}]
rect m2 [expr {$rx0 - 0.43}] [expr {$yb - 0.2}] [expr {$rx0 + 2.12 + 0.43}] [expr {$yb + 0.2}]
rect m2 [expr {$rx0 + 4.24 - 0.43}] [expr {$yb - 0.2}] [expr {$rx0 + 6.36 + 0.43}] [expr {$yb + 0.2}]
set x4 [expr {$rx0 + 6.36}]
term n vss $x4 $ye up
# guard ring to the vss end
rect m1 [expr {$x4 - 0.3}] [expr {$ye - 0.1}] [expr {$x4 + 0.3}] [expr {$ryc + 14.6}]

# terminal wires: M2 from the device to the track, via2 on it
foreach t $terms {
  lassign $t row n x y d
  if {$d eq "up"} {
    set c $row
  } else {
    set c g$row
  }
  set yt $ty($c,$n)
  if {$d eq "up"} {rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + 0.15}]} else {
    rect m2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $y
  }
  sq via2 $x $yt 0.1
  if {![info exists xl($c,$n)] || $x < $xl($c,$n)} {set xl($c,$n) $x}
  if {![info exists xh($c,$n)] || $x > $xh($c,$n)} {set xh($c,$n) $x}
}

# spines for the cap nets and the ports; any other net in more than one channel climbs
# on an M4 riser over its own devices, which keeps its tracks short. detb's spine is last, next
# to the rows, so that no spine beside c2's moves
set ports {vdd vss enb in out outq det pg pc nc vcas0 vcas1 iref detb vbt vbr nref}
set spines {pre kk c2 vss}
foreach n $ports {if {$n ni $spines} {lappend spines $n}}
set XS0 59.0
# spine pitch; the ports added last (vbt, vbr, nref) take the last spines, so that the
# others keep their places, and the rows start 1.8 um further right for them
set SP 0.6
set i 0
foreach n $spines {set sx($n) [expr {$XS0 + $i * $SP}]; incr i}
if {$XS0 + $i * $SP > $X0 - 1.0} {error "spines reach the rows"}
set risers {}
foreach c {q gn n gp p} {
  foreach n $ch($c) {
    if {[info exists sx($n)] || [info exists rx($n)]} continue
    set cs {}
    set xs {}
    foreach cc {q gn n gp p} {
      if {$n in $ch($cc)} {lappend cs $cc; lappend xs $xl($cc,$n) $xh($cc,$n)}
    }
    if {[llength $cs] < 2} continue
    set ys [lmap cc $cs {set ty($cc,$n)}]
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set x [r [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
    set free 0
    while {!$free} {
      set free 1
      foreach q $risers {
        lassign $q x2 lo2 hi2
        if {abs($x - $x2) < 0.6 && $lo < $hi2 + 0.6 && $lo2 < $hi + 0.6} {set free 0; set x [r [expr {$x + 0.6}]]; break}
      }
    }
    lappend risers [list $x $lo $hi]
    set rx($n) $x
    rect m4 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
  }
}

# tracks, from the spine when the net has one, through the riser when it has one
foreach c {q gn n gp p} {
  foreach n $ch($c) {
    set a $xl($c,$n)
    set b $xh($c,$n)
    if {[info exists sx($n)]} {
      set a $sx($n)
      sq via3 $a $ty($c,$n) 0.1
      lappend sy($n) $ty($c,$n)
    } elseif {[info exists rx($n)]} {
      set a [expr {min($a, $rx($n))}]
      set b [expr {max($b, $rx($n))}]
      sq via3 $rx($n) $ty($c,$n) 0.1
    }
    rect m3 [expr {$a - 0.15}] [expr {$ty($c,$n) - 0.15}] [expr {$b + 0.15}] [expr {$ty($c,$n) + 0.15}]
  }
}

# body ties to their spines
proc stack {x y} {
  sq via1 $x $y 0.1
  sq m2 $x $y 0.2
  sq via2 $x $y 0.1
  sq m3 $x $y 0.2
  sq via3 $x $y 0.1
}
rect m1 [expr {$sx(vss) - 0.25}] [expr {$ytn - 0.15}] [expr {$X0}] [expr {$ytn + 0.15}]
sq m1 $sx(vss) $ytn 0.2
stack $sx(vss) $ytn
lappend sy(vss) $ytn
rect m1 [expr {$sx(vdd) - 0.25}] [expr {$ytp - 0.15}] [expr {$X0}] [expr {$ytp + 0.15}]
sq m1 $sx(vdd) $ytp 0.2
stack $sx(vdd) $ytp
lappend sy(vdd) $ytp

# caps left of the spines: C2 above, precharge and kick caps under it
proc cap {inst w x y top bot ytop ybot} {
  gen $inst cap_cmim $x $y [list w $w l $w wmax 60 lmax 60]
  set e [expr {$x + $w / 2 + 0.6}]
  # bottom plate: M5 tab, down to M3
  rect m5 [expr {$e - 1.0}] [expr {$ybot - 1.0}] [expr {$e + 2.0}] [expr {$ybot + 1.0}]
  sq via4 [expr {$e + 1.0}] $ybot 0.5
  sq via3 [expr {$e + 1.0}] $ybot 0.5
  strap $bot [expr {$e + 1.0}] $ybot
  # top plate: TM1 tab past the bottom plate, down to M3
  rect m6 [expr {$e - 2.6}] [expr {$ytop - 1.0}] [expr {$e + 3.0}] [expr {$ytop + 1.0}]
  sq via5 [expr {$e + 2.1}] $ytop 0.6
  sq via4 [expr {$e + 2.1}] $ytop 0.5
  sq via3 [expr {$e + 2.1}] $ytop 0.5
  strap $top [expr {$e + 2.1}] $ytop
}
proc strap {n x y} {
  rect m3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$::sx($n) + 0.15}] [expr {$y + 0.25}]
  sq via3 $::sx($n) $y 0.1
  lappend ::sy($n) $y
}
# each cap's side, one number a cap (the lead retrims them on the extracted cell): C2, its
# second-band bank, the kick cap and its bank, the precharge cap
set wC2 53.05
set wC2B 53.9
set wCK 17
set wCKB 17
set wCPRE 20
# a cap's centre from its metal5 plate's right edge (the plate is 0.6 past the MIM a side)
proc cx {xr w} {expr {$xr - $w / 2.0 - 0.6}}
set yr [expr {$Y0 + 1.0}]
# bottom row, right to left: the kick cap by the spines, its bank, then the precharge cap far
# enough left for its tabs (TM1 1.64 um from the bank's plate)
set xk [cx 55.1 $wCK]
set xkbr [expr {55.1 - $wCK - 2.4}]
set xkb [cx $xkbr $wCKB]
set xpre [cx [expr {$xkbr - $wCKB - 1.2 - 4.0}] $wCPRE]
cap xcpre $wCPRE $xpre [expr {$wCPRE / 2.0 + 0.6}] pre vss [expr {$yr + 5.5}] [expr {$yr + 1.5}]
cap xckick $wCK $xk [expr {$wCK / 2.0 + 0.6}] c2 kk [expr {$yr + 3.5}] [expr {$yr + 0.0}]
# C2 with its plate's right edge and top where they were; its bank left of it, the two top
# plates 1.2 um apart and joined on TM1 across the gap, the shortest c2 strap there is
set ytop 77.8
set yc2 [expr {$ytop - $wC2 / 2.0 - 0.6}]
cap xc2 $wC2 [cx 55.1 $wC2] $yc2 c2 vss [expr {$yP + 1.0}] [expr {$yN + 1.0}]
# C2's return to the vss spine, which the bank's switch shares through the precharge cap's
# plate: the tab 3 um tall on via3 and via4 arrays, the strap 2.5 um wide, a column of six
# via3 on the spine (9 ohm a cut: about 2.3 ohm from C2's plate to the spine, 9 before)
set e2 55.1
rect m5 [expr {$e2 - 1.0}] [expr {$yN + 0.0}] [expr {$e2 + 2.0}] [expr {$yN + 3.0}]
rect m4 [expr {$e2 + 0.2}] [expr {$yN + 0.15}] [expr {$e2 + 1.9}] [expr {$yN + 2.85}]
rect via3 [expr {$e2 + 0.3}] [expr {$yN + 0.35}] [expr {$e2 + 1.8}] [expr {$yN + 2.65}]
rect via4 [expr {$e2 + 0.3}] [expr {$yN + 0.35}] [expr {$e2 + 1.8}] [expr {$yN + 2.65}]
rect m3 [expr {$e2 + 0.2}] [expr {$yN + 0.25}] [expr {$sx(vss) + 0.15}] [expr {$yN + 2.75}]
rect via3 [expr {$sx(vss) - 0.1}] [expr {$yN + 0.35}] [expr {$sx(vss) + 0.1}] [expr {$yN + 2.65}]
set xc2br [expr {55.1 - $wC2 - 1.2 - 1.2}]
set xc2b [cx $xc2br $wC2B]
set yc2b [expr {$ytop - $wC2B / 2.0 - 0.6}]
gen xc2b cap_cmim $xc2b $yc2b [list w $wC2B l $wC2B wmax 60 lmax 60]
set yj [expr {min($yc2, $yc2b)}]
rect m6 [expr {$xc2br - 2.0}] [expr {$yj - 5.0}] [expr {$xc2br + 3.2}] [expr {$yj + 5.0}]
# the kick cap's bank beside it, its top plate joined on TM1 straight up to C2's, 5 um; no wire
# of the bank or of its switch runs through the kick cap, so the planted fault no_kick takes
# the kick cap out alone
set yk [expr {$wCK / 2.0 + 0.6}]
gen xckb cap_cmim $xkb $yk [list w $wCKB l $wCKB wmax 60 lmax 60]
rect m6 [expr {$xkb - 4.0}] [expr {$wCKB - 0.8}] [expr {$xkb + 4.0}] [expr {$yc2 - $wC2 / 2.0 + 1.4}]

# a bank switch, wired by hand: the kit's device with its guard ring; the outer strips (odd
# count) on M3 over the device's lower half, the inner ones over its upper half, each strip on
# a column of via2; the gates on an M3 bar over the top contacts (the bottom ones get M2 for
# its minimum area); the ring's left side up to M3 over the lower half. Returns the two plates
# {x1 y1 x2 y2}, the gate bar and the ring's patch.
proc bankswitch {inst w l nf x y} {
  set cn [mkcell sg13_hv_nmos [list w $w l $l nf $nf m 1 guard 1]]
  getcell $cn child 0 0 parent [r $x]um [r $y]um
  identify $inst
  select clear
  set st [lsort -real -index 0 [lmap q [layrects $cn hvndiffc] {
    list [expr {$x + ([lindex $q 0] + [lindex $q 2]) / 2}] [expr {$y + [lindex $q 1]}] [expr {$y + [lindex $q 3]}]}]]
  set y1 [lindex $st 0 1]
  set y2 [lindex $st 0 2]
  set ym [expr {($y1 + $y2) / 2}]
  set k 0
  foreach q $st {
    set sx [lindex $q 0]
    if {$k % 2} {set a [expr {$ym + 0.3}]; set b [expr {$y2 - 0.15}]} else {set a [expr {$y1 + 0.15}]; set b [expr {$ym - 0.3}]}
    rect via2 [expr {$sx - 0.1}] $a [expr {$sx + 0.1}] $b
    incr k
  }
  set xa [expr {[lindex $st 0 0] - 0.1}]
  set xz [expr {[lindex $st end 0] + 0.1}]
  set outer [list $xa [expr {$y1 + 0.05}] $xz [expr {$ym - 0.2}]]
  set inner [list $xa [expr {$ym + 0.2}] $xz [expr {$y2 - 0.05}]]
  rect m3 {*}$outer
  rect m3 {*}$inner
  set gs [lmap q [layrects $cn polycont] {list [expr {$x + ([lindex $q 0] + [lindex $q 2]) / 2}] [expr {$y + ([lindex $q 1] + [lindex $q 3]) / 2}]}]
  set top {}
  foreach g [lsort -real -index 0 $gs] {
    lassign $g gx gy
    if {$gy < $ym} {
      rect m2 [expr {$gx - 0.14}] [expr {$gy - 0.5}] [expr {$gx + 0.14}] [expr {$gy + 0.1}]
      continue
    }
    rect m2 [expr {$gx - 0.14}] [expr {$gy - 0.1}] [expr {$gx + 0.14}] [expr {$gy + 0.5}]
    sq via2 $gx [expr {$gy + 0.2}] 0.1
    lappend top $g
  }
  set gy [lindex $top 0 1]
  set gate [list [expr {[lindex $top 0 0] - 0.3}] [expr {$gy - 0.05}] [expr {[lindex $top end 0] + 0.3}] [expr {$gy + 0.45}]]
  rect m3 {*}$gate
  # the ring's left side: its contact column, widened on M1, up to M3 over the lower half
  set rl [lindex [lsort -real -index 0 [layrects $cn hvpsubdiffcont]] 0]
  set rx [expr {$x + ([lindex $rl 0] + [lindex $rl 2]) / 2}]
  set ya [expr {$y1 + 0.15}]
  set yb [expr {$ym - 0.3}]
  rect m1 [expr {$rx - 0.15}] $ya [expr {$rx + 0.15}] $yb
  rect m2 [expr {$rx - 0.15}] $ya [expr {$rx + 0.15}] $yb
  rect via1 [expr {$rx - 0.1}] [expr {$ya + 0.1}] [expr {$rx + 0.1}] [expr {$yb - 0.1}]
  rect via2 [expr {$rx - 0.1}] [expr {$ya + 0.1}] [expr {$rx + 0.1}] [expr {$yb - 0.1}]
  set ring [list [expr {$rx - 0.15}] $ya [expr {$rx + 0.15}] $yb]
  rect m3 {*}$ring
  return [list $outer $inner $gate $ring]
}
# via3 and via4 over a rect, with M4 over it (M3 and M5 are drawn by the caller)
proc v34 {x1 y1 x2 y2} {
  rect m4 $x1 $y1 $x2 $y2
  rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# the bank's switch xms2 (p2 bsw vss vss), 160/0.45 in 8 fingers of 20 um, under the bank's bottom
# edge beside the precharge cap: its inner strips (p2) up through one via array into an M5 tab
# of the bank's bottom plate, its outer strips and ring (vss) through another into an M5 tab
# of the precharge cap's bottom plate, which an M5 bridge joins to C2's bottom plate: about
# 0.1 ohm of plate to C2's strap. Its gate bar at the height of the kick switch's, so that bsw
# runs straight between them
set ybsw [expr {$yk + $wCK / 2.0 + 0.6 + 3.4}]
set xprel [expr {$xpre - $wCPRE / 2.0 - 0.6}]
# placed by the generated cell's ring and top gate contacts (8 devices extracted, not 16)
set cs2 [mkcell sg13_hv_nmos {w 20 l 0.45 nf 8 m 1 guard 1}]
load $cs2 -silent
set hw2 [lindex [property FIXED_BBOX] 2]
load integ_ni -silent
set gt2 [tcl::mathfunc::max {*}[lmap q [layrects $cs2 polycont] {expr {([lindex $q 1] + [lindex $q 3]) / 2}}]]
set xs2 [expr {$xprel - 3.0 - $hw2}]
set ys2 [expr {$ybsw - 0.2 - $gt2}]
lassign [bankswitch xms2 20 0.45 8 $xs2 $ys2] so2 si2 g2 rg2
# p2: the inner plate's via arrays up into a tab of the bank's plate
lassign $si2 a b c d
v34 $a $b $c $d
rect m5 $a $b $c [expr {$yc2b - $wC2B / 2.0 - 0.6 + 0.5}]
# vss: the outer plate and the ring's patch run right past the ring to the precharge cap's tab
lassign $so2 a b c d
set xv [expr {$xs2 + $hw2 + 0.5}]
rect m3 [lindex $rg2 0] $b $a $d
rect m3 $c $b [expr {$xprel - 0.2}] $d
v34 $xv $b [expr {$xprel - 0.2}] $d
rect m5 $xv $b [expr {$xprel + 0.5}] $d
# the precharge cap's bottom plate joined to C2's, both vss
set yc2bot [expr {$yc2 - $wC2 / 2.0 - 0.6}]
rect m5 [expr {max($xprel + 1.0, 55.1 - $wC2 - 0.7)}] [expr {$wCPRE + 0.7}] [expr {$xpre + $wCPRE / 2.0 - 0.4}] [expr {$yc2bot + 0.5}]

# the kick bank's switch xmkb (kb bsw kk vss), 4/0.45 in two fingers, in the gap above the two
# kick caps: its middle strip (kb) into a tab of the bank's plate, its outer strips (kk) into a
# tab of the kick cap's plate, its ring up an M4 riser into C2's bottom plate (vss)
set xmk [expr {$xkbr + 0.6}]
set ymk [expr {$ybsw - 0.2 - 1.22}]
lassign [bankswitch xmkb 2 0.45 2 $xmk $ymk] sok sik gk rgk
set ykt [expr {$wCK + 1.2}]
lassign $sik a b c d
rect m3 [expr {$xmk - 3.4}] $b $c $d
v34 [expr {$xmk - 3.4}] $b [expr {$xmk - 2.2}] $d
rect m5 [expr {$xmk - 3.6}] [expr {$ykt - 0.5}] [expr {$xmk - 2.0}] [expr {$d + 0.2}]
lassign $sok a b c d
rect m3 $a $b [expr {$xmk + 2.6}] $d
v34 [expr {$xmk + 1.4}] $b [expr {$xmk + 2.6}] $d
rect m5 [expr {$xmk + 1.2}] [expr {$ykt - 0.5}] [expr {$xmk + 2.8}] [expr {$d + 0.2}]
# kk: down an M4 drop beside the switch and along M3 under the kick cap to kk's spine
rect m4 [expr {$xmk + 1.8}] [expr {$yr - 0.25}] [expr {$xmk + 2.2}] $d
sq via3 [expr {$xmk + 2.0}] $yr 0.1
rect m3 [expr {$xmk + 1.75}] [expr {$yr - 0.25}] [expr {$sx(kk) + 0.15}] [expr {$yr + 0.25}]
sq via3 $sx(kk) $yr 0.1
lappend sy(kk) $yr
lassign $rgk a b c d
set xr [expr {($a + $c) / 2}]
rect m4 [expr {$xr - 0.2}] $b [expr {$xr + 0.2}] [expr {$yc2bot + 0.55}]
sq via3 $xr [expr {($b + $d) / 2}] 0.1
sq via4 $xr [expr {$yc2bot + 0.3}] 0.1
# bsw, the bank switches' gate, from xms2's gate bar to xmkb's: the cell's port
rect m3 [lindex $g2 2] [lindex $g2 1] [lindex $gk 0] [lindex $g2 3]

# spines, labelled where a port
foreach n $spines {
  set lo [tcl::mathfunc::min {*}$sy($n)]
  set hi [tcl::mathfunc::max {*}$sy($n) [expr {$lo + 1.0}]]
  rect m4 [expr {$sx($n) - 0.15}] [expr {$lo - 0.15}] [expr {$sx($n) + 0.15}] [expr {$hi + 0.15}]
  if {$n in $ports} {
    box values [r [expr {$sx($n) - 0.15}]]um [r [expr {$hi - 0.15}]]um [r [expr {$sx($n) + 0.15}]]um [r [expr {$hi + 0.15}]]um
    label $n c metal4
    port make
  }
}

box values [r [expr {[lindex $g2 2] + 1.0}]]um [r [lindex $g2 1]]um [r [expr {[lindex $g2 2] + 1.4}]]um [r [lindex $g2 3]]um
label bsw c metal3
port make

select top cell
puts "integ_ni bbox [box values]"
save integ_ni
writeall force npn13G2 {*}[cellname list children npn13G2] integ_ni_extb
quit -noprompt
