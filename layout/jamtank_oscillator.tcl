proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
  if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
# snap the centre, not the edges, or a via square can come out 5 nm short and lose its cut
proc sq {layer x y h} {
  set x [g $x]; set y [g $y]
  rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc mname {i} { return [lindex {x metal1 metal2 metal3 metal4 metal5 metal6 metal7} $i] }
proc vname {i} { return [lindex {x via1 via2 via3 via4 via5 via6} $i] }

# a single via stack at (x, y) from metal level lo to hi, pads at the minimum areas
proc stack {x y lo hi} {
  for {set i $lo} {$i <= $hi} {incr i} {
    if {$i == 6} { sq metal6 $x $y 0.9 } elseif {$i == 5 && $hi == 6} { sq metal5 $x $y 0.45 } \
    else { sq [mname $i] $x $y 0.2 }
  }
  for {set i $lo} {$i < $hi} {incr i} {
    if {$i == 5} { sq via5 $x $y 0.31 } else { sq [vname $i] $x $y 0.1 }
  }
}

# via arrays over a rectangle; Magic fills each via area with cuts
proc stack_rect {x1 y1 x2 y2 lo hi} {
  for {set i $lo} {$i <= $hi} {incr i} { rect [mname $i] $x1 $y1 $x2 $y2 }
  for {set i $lo} {$i < $hi} {incr i} {
    set inset [expr {$i == 5 ? 0.45 : ($i == 6 ? 0.1 : 0.06)}]
    rect [vname $i] [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y2-$inset}]
  }
}
proc vias {x1 y1 x2 y2 lo hi} {
  for {set i $lo} {$i < $hi} {incr i} {
    set inset [expr {$i == 5 ? 0.45 : 0.06}]
    rect [vname $i] [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y2-$inset}]
  }
}

# device sizes from the schematic, keyed by subcircuit and instance
array set SIZE {}
foreach cell {jamtank_oscillator jamtank_core jamtank_tail jamtank_bank jamtank_varactor} {
  set f [open ../../spice/$cell.sp]
  set sub ""
  foreach line [split [read $f] \n] {
    set line [string tolower [string trim $line]]
    if {[regexp {^\.subckt\s+(\S+)} $line all name]} { set sub [string map {jamtank_ ""} $name]; continue }
    if {![regexp {^x\S*} $line inst]} continue
    foreach word [lrange $line 1 end] {
      if {[regexp {^(w|l|ng)=([0-9.]+(e[-+]?[0-9]+)?)(u?)$} $word all key value]} {
        set SIZE($sub.$inst.$key) $value
      }
    }
  }
  close $f
}
proc size {path key {default ""}} {
  global SIZE
  if {[info exists SIZE($path.$key)]} { return $SIZE($path.$key) }
  if {$default ne ""} { return $default }
  error "no $key for $path in the schematic"
}
# finger width, length and fingers of a MOS
proc mos_size {path} {
  set nf [expr {int([size $path ng 1])}]
  return [list [expr {double([size $path w]) / $nf}] [size $path l] $nf]
}

# MOS with its guard ring, box corner (bx, by): stripe i at bx + 0.51 + i * pitch, diffusion from by + 0.59.
# Gates are contacted at both ends and strapped on Metal2 there (viagate).
proc rfmos {name kind wf l nf bx by args} {
  box [g $bx]um [g $by]um [g $bx]um [g $by]um
  magic::gencell sg13g2::$kind $name w $wf l $l nf $nf guard 1 conn_gates 1 viagate 100 full_metal 0 glc 0 {*}$args
}
proc pitch {l} { return [expr {$l + 0.38}] }

load jamtank_oscillator -silent
box 0 0 0 0
set TAPS {}
proc tap {name net x1 y1 x2 y2} {
  global TAPS
  lappend TAPS [format "tap %s %s %.3f %.3f %.3f %.3f" $name $net [g $x1] [g $y1] [g $x2] [g $y2]]
}

# tank lines at -/+ (LINE_GAP .. LINE_GAP + LINE_W); TopMetal2 beside TopMetal2 needs 5 um (TM2.bR)
set LINE_W 12.0
set LINE_GAP 5.0
set LINE_C [expr {$LINE_GAP + $LINE_W / 2.0}]
# via stacks onto a line keep 1 um inside it
set STACK_IN [expr {$LINE_GAP + 1.0}]
set STACK_OUT [expr {$LINE_GAP + $LINE_W - 1.0}]

# core pair
set CORE_Y 9.0
lassign [mos_size core.xm1a] cw cl cnf
lassign [mos_size core.xdum1] dw dl dnf
set cp [pitch $cl]
set ORDER {xdum1 xm1a xm2a xm2b xm1b xdum2}
set ring_gap 0.3
set row_w [expr {-$ring_gap}]
foreach d $ORDER {
  lassign [mos_size core.$d] w l nf
  set row_w [expr {$row_w + 1.32 + $nf * [pitch $l] + $ring_gap}]
}
set x [expr {-$row_w / 2.0}]
array set S0 {}; array set SN {}
foreach d $ORDER {
  lassign [mos_size core.$d] w l nf
  set bx [expr {$x + 0.15}]
  rfmos core_$d sg13_lv_pmos $w $l $nf $bx $CORE_Y
  set S0($d) [expr {$bx + 0.51}]
  set SN($d) [expr {$S0($d) + $nf * [pitch $l]}]
  set x [expr {$x + 1.32 + $nf * [pitch $l] + $ring_gap}]
}
set d0 [expr {$CORE_Y + 0.59}]
set dtop [expr {$d0 + $cw}]
set low [list [expr {$d0 + 0.2}] [expr {$d0 + $cw / 2.0 - 0.2}]]
set high [list [expr {$d0 + $cw / 2.0 + 0.2}] [expr {$dtop - 0.2}]]
set gb0 [expr {$CORE_Y + 0.225}]; set gb1 [expr {$CORE_Y + 0.515}]
set gt0 [expr {$dtop + 0.075}]; set gt1 [expr {$dtop + 0.365}]

# the pair's straps: m1 drains in the lower band and m2 drains in the upper one, so that each band's Metal4
# bus takes one tank net across the row; the tail takes the other band and steps between devices
proc stripes_via {d parity y1 y2} {
  global S0 cp
  lassign [mos_size core.$d] w l nf
  for {set i $parity} {$i <= $nf} {incr i 2} {
    set xs [expr {$S0($d) + $i * $cp}]
    rect via2 [expr {$xs-0.1}] [expr {$y1+0.06}] [expr {$xs+0.1}] [expr {$y2-0.06}]
  }
}
foreach d {xm1a xm2a xm2b xm1b} {
  if {[string match xm1* $d]} { set drain $low; set tail $high } else { set drain $high; set tail $low }
  rect metal3 [expr {$S0($d)-0.1}] [lindex $drain 0] [expr {$SN($d)+0.1}] [lindex $drain 1]
  stripes_via $d 0 {*}$drain
  rect metal3 [expr {$S0($d)-0.35}] [lindex $tail 0] [expr {$SN($d)+0.35}] [lindex $tail 1]
  stripes_via $d 1 {*}$tail
  vias [expr {$S0($d)-0.1}] [lindex $drain 0] [expr {$SN($d)+0.1}] [lindex $drain 1] 3 4
}
foreach d {xdum1 xdum2} {
  rect metal3 [expr {$S0($d)-0.35}] $gb0 [expr {$SN($d)+0.35}] $gt1
  stripes_via $d 0 [lindex $low 0] [lindex $high 1]
  stripes_via $d 1 [lindex $low 0] [lindex $high 1]
  foreach {y1 y2} [list $gb0 $gb1 $gt0 $gt1] {
    rect via2 [expr {$S0($d)+0.05}] [expr {$y1+0.045}] [expr {$SN($d)-0.05}] [expr {$y2-0.045}]
  }
}
# tail steps in the gaps, with the guard rings' bulk pads
foreach a [lrange $ORDER 0 end-1] b [lrange $ORDER 1 end] {
  set x1 [expr {$SN($a) + 0.35}]; set x2 [expr {$S0($b) - 0.35}]
  rect metal3 $x1 [lindex $low 0] $x2 [lindex $high 1]
  set yc [expr {$d0 + $cw / 2.0}]
  rect metal1 [expr {$SN($a) + 0.40}] [expr {$yc-0.3}] [expr {$SN($a) + 0.90}] [expr {$yc+0.3}]
  rect metal2 [expr {$SN($a) + 0.45}] [expr {$yc-0.3}] [expr {$SN($a) + 0.85}] [expr {$yc+0.3}]
  sq via1 [expr {$SN($a) + 0.65}] $yc 0.1
  sq via2 [expr {$SN($a) + 0.65}] $yc 0.1
}
set yc [expr {$d0 + $cw / 2.0}]
set xr [expr {$SN(xdum2) + 0.40}]
rect metal1 $xr [expr {$yc-0.3}] [expr {$xr + 0.5}] [expr {$yc+0.3}]
rect metal2 [expr {$xr + 0.05}] [expr {$yc-0.3}] [expr {$xr + 0.45}] [expr {$yc+0.3}]
sq via1 [expr {$xr + 0.25}] $yc 0.1
sq via2 [expr {$xr + 0.25}] $yc 0.1

# tail leaves the pair at both ends on Metal3 and Metal4, outside the tank lines even for a narrower pair,
# bridged on Metal3 from the pair's end where the pair is narrower than the lines
set CORE_L [expr {min($S0(xdum1) - 0.35, -($LINE_GAP + $LINE_W + 1.5))}]
set CORE_R [expr {max($SN(xdum2) + 0.35, $LINE_GAP + $LINE_W + 1.5)}]
rect metal3 $CORE_L [lindex $low 0] [expr {$S0(xdum1) - 0.35}] [lindex $high 1]
rect metal3 [expr {$SN(xdum2) + 0.35}] [lindex $low 0] $CORE_R [lindex $high 1]
set TAIL_EXIT 6.0
stack_rect [expr {$CORE_L - $TAIL_EXIT}] [lindex $low 0] $CORE_L [lindex $high 1] 3 4
stack_rect $CORE_R [lindex $low 0] [expr {$CORE_R + $TAIL_EXIT}] [lindex $high 1] 3 4
rect metal3 [expr {$CORE_R - 0.1}] [lindex $low 0] [expr {$xr + 0.5}] [lindex $high 1]

# drain buses and their stacks onto the lines
rect metal4 [expr {$S0(xm1a)-0.1}] [lindex $low 0] [expr {$SN(xm1b)+0.1}] [lindex $low 1]
rect metal4 [expr {$S0(xm1a)-0.1}] [lindex $high 0] [expr {$SN(xm1b)+0.1}] [lindex $high 1]
stack_rect -$STACK_OUT [lindex $low 0] -$STACK_IN [lindex $low 1] 4 6
stack_rect $STACK_IN [lindex $high 0] $STACK_OUT [lindex $high 1] 4 6
tap core.drain tankp -$STACK_OUT [lindex $low 0] -$STACK_IN [lindex $low 1]
tap core.drain tankn $STACK_IN [lindex $high 0] $STACK_OUT [lindex $high 1]

# gate straps at both ends of the fingers: m1 gates (tankn) join a Metal4 bus next to the pair, m2 gates
# (tankp) a Metal3 bus beyond it, so the two cross without a via
set busn_bot [list [expr {$gb0 - 3.4}] [expr {$gb0 - 1.8}]]
set busp_bot [list [expr {$gb0 - 5.6}] [expr {$gb0 - 4.0}]]
set busn_top [list [expr {$gt1 + 1.8}] [expr {$gt1 + 3.4}]]
set busp_top [list [expr {$gt1 + 4.0}] [expr {$gt1 + 5.6}]]
foreach d {xm1a xm2a xm2b xm1b} {
  set x1 [expr {$S0($d)-0.1}]; set x2 [expr {$SN($d)+0.1}]
  foreach {y1 y2} [list $gb0 $gb1 $gt0 $gt1] {
    rect via2 [expr {$S0($d)+0.05}] [expr {$y1+0.045}] [expr {$SN($d)-0.05}] [expr {$y2-0.045}]
  }
  if {[string match xm1* $d]} {
    rect metal3 $x1 [lindex $busn_bot 0] $x2 $gb1
    rect metal3 $x1 $gt0 $x2 [lindex $busn_top 1]
    vias $x1 [lindex $busn_bot 0] $x2 [lindex $busn_bot 1] 3 4
    vias $x1 [lindex $busn_top 0] $x2 [lindex $busn_top 1] 3 4
  } else {
    rect metal3 $x1 [lindex $busp_bot 0] $x2 $gb1
    rect metal3 $x1 $gt0 $x2 [lindex $busp_top 1]
  }
}
foreach bus [list $busn_bot $busn_top] {
  rect metal4 [expr {$S0(xm1a)-0.1}] [lindex $bus 0] [expr {max($SN(xm1b)+0.1, $STACK_OUT)}] [lindex $bus 1]
  stack_rect $STACK_IN [lindex $bus 0] $STACK_OUT [lindex $bus 1] 4 6
}
foreach bus [list $busp_bot $busp_top] {
  rect metal3 -$STACK_OUT [lindex $bus 0] [expr {$SN(xm2b)+0.1}] [lindex $bus 1]
  stack_rect -$STACK_OUT [lindex $bus 0] -$STACK_IN [lindex $bus 1] 3 6
}
tap core.gate tankp -$STACK_OUT [lindex $busp_bot 0] -$STACK_IN [lindex $busp_bot 1]
tap core.gate tankn $STACK_IN [lindex $busn_bot 0] $STACK_OUT [lindex $busn_bot 1]
set CORE_TOP [lindex $busp_top 1]

# a MIM cap centred at xc with its Metal5 plate from yb; returns the MIM box
proc mim {name w l xc yb} {
  box [g [expr {$xc - $w/2.0 - 0.6}]]um [g $yb]um [g [expr {$xc - $w/2.0 - 0.6}]]um [g $yb]um
  magic::gencell sg13g2::cap_cmim $name w $w l $l
  return [list [expr {$xc - $w/2.0}] [expr {$yb + 0.6}] [expr {$xc + $w/2.0}] [expr {$yb + 0.6 + $l}]]
}

# fixed capacitors: each plate of one half joins its own line, the bottom plate through TopVia1 under the
# other line
set wf [size oscillator.xcfixp w]; set lf [size oscillator.xcfixp l]
set y [expr {$CORE_TOP + 1.0}]
foreach half {xcfixp xcfixn} side {-1 1} top {tankp tankn} bottom {tankn tankp} {
  set xc [expr {$side * $LINE_C}]
  tap $half.top $top {*}[mim $half $wf $lf $xc $y]
  set edge [expr {$xc - $side * ($wf/2.0 + 0.6)}]
  rect metal5 $edge $y [expr {-$side * $STACK_OUT}] [expr {$y + $lf + 1.2}]
  stack_rect [expr {-$side * $STACK_IN}] $y [expr {-$side * $STACK_OUT}] [expr {$y + $lf + 1.2}] 5 6
  tap $half.bottom $bottom [expr {-$side * $STACK_IN}] $y [expr {-$side * $STACK_OUT}] [expr {$y + $lf + 1.2}]
  set y [expr {$y + $lf + 1.2 + 0.6}]
}

# varactor segments: series cap under its line, the pmos outside it, the gate bias resistor below the pmos,
# the gate node on Metal5 over the three
set VAR_Y0 $y
set VAR_OUT 0
array set VAR_ROW {}
foreach s {0 2 1} {
  set wc [size varactor.xcs${s}p w]; set lc [size varactor.xcs${s}p l]
  lassign [mos_size varactor.xv${s}p] vw vl vnf
  set vp [pitch $vl]
  set rw [size varactor.xrg${s}p w]; set rl [size varactor.xrg${s}p l]
  set uc [expr {max($LINE_C, 1.6 + $wc / 2.0)}]
  set plate [expr {$uc + $wc / 2.0 + 0.6}]
  set ring [expr {1.32 + $vnf * $vp}]
  set pin [expr {$plate + 0.9}]
  set pout [expr {$pin + $ring}]
  set rin [expr {$plate + 0.5}]
  set rout [expr {$rin + $rl + 0.86}]
  set VAR_OUT [expr {max($VAR_OUT, $pout + 0.5, $rout)}]
  set by [expr {$y + 2.6}]
  set vd0 [expr {$by + 0.59}]
  set vgt0 [expr {$vd0 + $vw + 0.075}]
  set VAR_ROW($s) [list $y [expr {$vd0 + $vw / 2.0}] [expr {$y + 0.3 + $rw / 2.0}] $pout $rout]
  foreach side {-1 1} h {p n} net {tankp tankn} {
    tap var.xcs$s$h $net {*}[mim var_xcs$s$h $wc $lc [expr {$side * $uc}] $y]
    set xl [expr {$side > 0 ? $pin : -$pout}]
    rfmos var_xv$s$h sg13_lv_pmos $vw $vl $vnf [expr {$xl + 0.15}] $by viasrc 70 viadrn 70
    set s0 [expr {$xl + 0.66}]
    set sn [expr {$s0 + $vnf * $vp}]
    # source, drain and well on vtune
    set vy1 [expr {$vd0 + 0.3}]; set vy2 [expr {$vd0 + $vw - 0.3}]
    rect metal3 [expr {$s0 - 0.1}] $vy1 [expr {$sn + 0.9}] $vy2
    # the cuts stay on the generator's Metal2, which covers 70% of each finger
    set yc [expr {$vd0 + $vw / 2.0}]
    set cut [expr {0.35 * $vw - 0.06}]
    for {set i 0} {$i <= $vnf} {incr i} {
      set xs [expr {$s0 + $i * $vp}]
      rect via2 [expr {$xs-0.1}] [expr {$yc - $cut}] [expr {$xs+0.1}] [expr {$yc + $cut}]
    }
    rect metal1 [expr {$sn + 0.40}] [expr {$yc-0.3}] [expr {$sn + 0.90}] [expr {$yc+0.3}]
    rect metal2 [expr {$sn + 0.45}] [expr {$yc-0.3}] [expr {$sn + 0.85}] [expr {$yc+0.3}]
    sq via1 [expr {$sn + 0.65}] $yc 0.1
    sq via2 [expr {$sn + 0.65}] $yc 0.1
    # gate straps at both ends up to the gate node
    stack_rect [expr {$s0 - 0.1}] [expr {$by - 0.45}] [expr {$sn + 0.1}] [expr {$by + 0.515}] 3 5
    rect via2 [expr {$s0 + 0.05}] [expr {$by + 0.27}] [expr {$sn - 0.05}] [expr {$by + 0.47}]
    stack_rect [expr {$s0 - 0.1}] $vgt0 [expr {$sn + 0.1}] [expr {$vgt0 + 0.9}] 3 5
    rect via2 [expr {$s0 + 0.05}] [expr {$vgt0 + 0.045}] [expr {$sn - 0.05}] [expr {$vgt0 + 0.245}]
    # bias resistor, its gate end under the node
    set rx [expr {$side > 0 ? $rin : -$rout}]
    set ry [expr {$y + 0.3}]
    box [g $rx]um [g $ry]um [g $rx]um [g $ry]um
    magic::gencell sg13g2::rppd var_xrg$s$h w $rw l $rl bar 0 vias 0 guard 0
    select cell var_xrg$s$h
    rotate 90
    set near [expr {$side > 0 ? $rx + 0.15 : $rx + $rl + 0.71}]
    set far [expr {$side > 0 ? $rx + $rl + 0.71 : $rx + 0.15}]
    stack $near [expr {$ry + $rw / 2.0}] 1 5
    stack $far [expr {$ry + $rw / 2.0}] 1 3
    rect metal5 [expr {$side * ($plate - 0.1)}] $y [expr {$side * ($pout + 0.5)}] [expr {$vgt0 + 0.9}]
  }
  # the segment's two vtune bars joined straight across on Metal3, under the series caps and between the
  # lines, so that the differential channel current of the pair closes here and not through the trunks
  rect metal3 [expr {-($plate + 0.66)}] $vy1 [expr {$plate + 1.46}] $vy2
  set y [expr {$y + max($lc + 1.2, $vgt0 + 0.9 - $y) + 0.6}]
}
set VAR_TOP $y

# bank branches: caps under the lines, the switch between them, the bias resistors outside each cap in
# a straight row; the gate lines come down between the lines on Metal4
set wb [size bank_unit.xcp w]; set lb [size bank_unit.xcp l]
lassign [mos_size bank_unit.xsw] bw bl bnf
set bp [pitch $bl]
set brw [size bank_unit.xrd_a w]; set brl [size bank_unit.xrd_a l]
set BANK_Y0 $y
set BLINE {b0 -4.3 b1 -3.6 b2 -2.9}
set TIE_X 3.3
set UNITS {u0 0 u1a 1 u1b 1 u2a 2 u2b 2 u2c 2 u2d 2}
set BRES_OUT 0
array set BANK_ROW {}
foreach {u bit} $UNITS {
  set ym [expr {$y + ($lb + 1.2) / 2.0}]
  set bx [expr {-($bnf * $bp + 0.3) / 2.0}]
  set by [expr {$ym - 0.37 - $bw / 2.0}]
  box [g $bx]um [g $by]um [g $bx]um [g $by]um
  magic::gencell sg13g2::sg13_lv_nmos bank_x${u}_xsw w $bw l $bl nf $bnf guard 0 conn_gates 1 viagate 100
  set s0 [expr {$bx + 0.15}]; set sn [expr {$s0 + $bnf * $bp}]
  set bd0 [expr {$by + 0.37}]
  set bgt0 [expr {$bd0 + $bw + 0.075}]
  set lowb [list [expr {$bd0 + 0.15}] [expr {$bd0 + $bw / 2.0 - 0.15}]]
  set highb [list [expr {$bd0 + $bw / 2.0 + 0.15}] [expr {$bd0 + $bw - 0.15}]]
  set uplate [expr {$LINE_C - $wb / 2.0 - 0.6}]
  foreach side {-1 1} c {xcp xcn} net {tankp tankn} band [list $lowb $highb] parity {0 1} {
    tap bank.x$u.$c $net {*}[mim bank_x${u}_$c $wb $lb [expr {$side * $LINE_C}] $y]
    lassign $band y1 y2
    rect metal3 [expr {$side > 0 ? $s0 - 0.1 : $sn + 0.1}] $y1 [expr {$side * 6.4}] $y2
    for {set i $parity} {$i <= $bnf} {incr i 2} {
      set xs [expr {$s0 + $i * $bp}]
      rect via2 [expr {$xs-0.1}] [expr {$y1+0.06}] [expr {$xs+0.1}] [expr {$y2-0.06}]
    }
    stack_rect [expr {$side * 6.4}] $y1 [expr {$side * 5.6}] $y2 3 5
    rect metal5 [expr {$side * 5.6}] $y1 [expr {$side * $uplate}] $y2
  }
  # gate at both ends, 0.25 um clear of the wide drain and source bands (M3.e)
  set xb [dict get $BLINE b$bit]
  foreach {y1 y2} [list [expr {$by - 0.4}] [expr {$by + 0.27}] [expr {$bgt0 + 0.025}] [expr {$bgt0 + 0.7}]] {
    rect metal3 [expr {$xb - 0.3}] $y1 [expr {$sn + 0.1}] $y2
    rect via3 [expr {$xb - 0.14}] [expr {$y1 + 0.06}] [expr {$xb + 0.14}] [expr {$y2 - 0.06}]
  }
  rect via2 [expr {$s0 + 0.05}] [expr {$by + 0.05}] [expr {$sn - 0.05}] [expr {$by + 0.25}]
  rect via2 [expr {$s0 + 0.05}] [expr {$bgt0 + 0.045}] [expr {$sn - 0.05}] [expr {$bgt0 + 0.245}]
  # bias resistors in series, drain and source ends at the plates
  set rin [expr {$LINE_C + $wb / 2.0 + 1.6}]
  set rlen [expr {$brl + 0.86}]
  set ry [expr {$ym - $brw / 2.0}]
  foreach side {-1 1} names {{xrd_a xrd_b} {xrs_a xrs_b}} {
    set u1 $rin
    foreach r $names {
      set rx [expr {$side > 0 ? $u1 : -($u1 + $rlen)}]
      box [g $rx]um [g $ry]um [g $rx]um [g $ry]um
      magic::gencell sg13g2::rhigh bank_x${u}_$r w $brw l $brl bar 0 vias 0 guard 0
      select cell bank_x${u}_$r
      rotate 90
      set u1 [expr {$u1 + $rlen + 0.8}]
    }
    set unear [expr {$rin + 0.15}]
    set umid [expr {$rin + $rlen - 0.15}]
    rect metal1 [expr {$side * $umid}] [expr {$ym - 0.23}] [expr {$side * ($umid + 1.1)}] [expr {$ym + 0.23}]
    stack [expr {$side * $unear}] $ym 1 5
    rect metal5 [expr {$side * ($unear + 0.2)}] [expr {$ym - 0.45}] [expr {$side * ($LINE_C + $wb / 2.0)}] [expr {$ym + 0.45}]
    set ufar [expr {$rin + 2 * $rlen + 0.8 - 0.15}]
    stack [expr {$side * $ufar}] $ym 1 3
    set BRES_OUT [expr {$ufar + 0.5}]
  }
  set BANK_ROW($u) [list $bit $ym $y]
  set y [expr {$y + $lb + 1.2 + 0.3}]
}
set BANK_TOP $y

# substrate tie strips beside the bank switches
foreach side {-1 1} {
  set x [expr {$side * $TIE_X}]
  rect psubdiff [expr {$x - 0.3}] $BANK_Y0 [expr {$x + 0.3}] [expr {$BANK_TOP + 2.0}]
  rect psubdiffcont [expr {$x - 0.2}] [expr {$BANK_Y0 + 0.12}] [expr {$x + 0.2}] [expr {$BANK_TOP + 1.88}]
  rect metal1 [expr {$x - 0.25}] [expr {$BANK_Y0 + 0.05}] [expr {$x + 0.25}] [expr {$BANK_TOP + 1.95}]
}

# the tank lines, TopMetal2 over TopMetal1
set LINE_TOP [expr {$BANK_TOP - 0.3}]
foreach side {-1 1} net {tankp tankn} {
  stack_rect [expr {$side * $LINE_GAP}] 0 [expr {$side * ($LINE_GAP + $LINE_W)}] $LINE_TOP 6 7
  # the coil lands on TopMetal2 over the middle of the pair, so the core's gates lie just behind the pin
  # and every other element runs out along one branch
  set x [expr {$side * $LINE_C}]
  set yp [expr {$d0 + $cw / 2.0}]
  box [g [expr {$x-0.1}]]um [g [expr {$yp-0.1}]]um [g [expr {$x+0.1}]]um [g [expr {$yp+0.1}]]um
  label $net c metal7
  port make
}

# tail row: the four quarters and the tail switch in one row beside the pair, drains (tail) in the lower
# band and sources (tailsource) in the upper band, each band Metal3 and Metal4 along the whole row.
# Sized for 4.3 mA, the tail at fast: the process specification's 2 mA/um on Metal2-5 and 0.4 mA a Via1-4,
# halved for 125 C and halved again as margin, want 8.6 um of strap and 43 cuts; each band is 4.6 um on
# two layers. The switch's vdd band is 2.1 um on three layers, about 0.68 mA/um at its end.
lassign [mos_size tail.xtail_a] tw tl tnf
set tp [pitch $tl]
lassign [mos_size tail.xtailsw] sw sl snf
set spp [pitch $sl]
set td0 10.0
set tby [expr {$td0 - 0.59}]
set tlow [list [expr {$td0 + 0.2}] [expr {$td0 + $tw / 2.0 - 0.2}]]
set thigh [list [expr {$td0 + $tw / 2.0 + 0.2}] [expr {$td0 + $tw - 0.2}]]
set tgt0 [expr {$td0 + $tw + 0.075}]
set x [expr {$CORE_L - $TAIL_EXIT - 0.8}]
array set TS0 {}; array set TSN {}
foreach q {a b c d} {
  set bx [expr {$x - 0.66 - $tnf * $tp - 0.51}]
  rfmos tail_xtail_$q sg13_lv_pmos $tw $tl $tnf $bx $tby viasrc 70 viadrn 70
  set TS0($q) [expr {$bx + 0.51}]; set TSN($q) [expr {$TS0($q) + $tnf * $tp}]
  for {set i 0} {$i <= $tnf} {incr i} {
    set band [expr {$i % 2 ? $thigh : $tlow}]
    set xs [expr {$TS0($q) + $i * $tp}]
    rect via2 [expr {$xs-0.1}] [expr {[lindex $band 0]+0.06}] [expr {$xs+0.1}] [expr {[lindex $band 1]-0.06}]
  }
  rect via2 [expr {$TS0($q) + 0.05}] [expr {$tby + 0.27}] [expr {$TSN($q) - 0.05}] [expr {$tby + 0.47}]
  rect via2 [expr {$TS0($q) + 0.05}] [expr {$tgt0 + 0.045}] [expr {$TSN($q) - 0.05}] [expr {$tgt0 + 0.245}]
  set x [expr {$bx - 0.15 - 0.3}]
}
# switch, its diffusion top level with the quarters', so its drain band lies inside their source band
set sd0 [expr {$td0 + $tw - $sw}]
set sby [expr {$sd0 - 0.59}]
set sbx [expr {$x - 0.66 - $snf * $spp - 0.51}]
rfmos tail_xtailsw sg13_lv_pmos $sw $sl $snf $sbx $sby glc 1
set SW0 [expr {$sbx + 0.51}]; set SWN [expr {$SW0 + $snf * $spp}]
set slow [list [expr {$sd0 + 0.2}] [expr {$sd0 + $sw / 2.0 - 0.2}]]
set shigh [list [expr {$sd0 + $sw / 2.0 + 0.2}] [expr {$sd0 + $sw - 0.2}]]
for {set i 0} {$i <= $snf} {incr i} {
  set band [expr {$i % 2 ? $slow : $shigh}]
  set xs [expr {$SW0 + $i * $spp}]
  rect via2 [expr {$xs-0.1}] [expr {[lindex $band 0]+0.06}] [expr {$xs+0.1}] [expr {[lindex $band 1]-0.06}]
}
set sgt0 [expr {$sd0 + $sw + 0.075}]
rect via2 [expr {$SW0 + 0.05}] [expr {$sby + 0.27}] [expr {$SWN - 0.05}] [expr {$sby + 0.47}]
rect via2 [expr {$SW0 + 0.05}] [expr {$sgt0 + 0.045}] [expr {$SWN - 0.05}] [expr {$sgt0 + 0.245}]

# bands
set TAIL_RIGHT [expr {$CORE_L - $TAIL_EXIT}]
stack_rect [expr {$TS0(d) - 0.35}] [lindex $tlow 0] $TAIL_RIGHT [lindex $tlow 1] 3 4
stack_rect [expr {$TS0(d) - 0.35}] [lindex $thigh 0] [expr {$TSN(a) + 0.35}] [lindex $thigh 1] 3 4
stack_rect [expr {$SW0 - 0.1}] [lindex $shigh 0] [expr {$TS0(d) - 0.35}] [lindex $shigh 1] 3 4
set VDD_TAIL [expr {$SW0 - 3.0}]
stack_rect $VDD_TAIL [lindex $slow 0] [expr {$SWN + 0.1}] [lindex $slow 1] 3 5
# switch well tie on its left ring
set yc [expr {([lindex $slow 0] + [lindex $slow 1]) / 2.0}]
rect metal1 [expr {$sbx - 0.5}] [expr {$yc-0.3}] [expr {$sbx + 0.08}] [expr {$yc+0.3}]
stack [expr {$sbx - 0.3}] $yc 1 3
# quarter gates: Metal3 bands at both ends, joined on Metal5 between quarters b and c
set gbot [list [expr {$tby - 1.0}] [expr {$tby + 0.515}]]
set gtop [list $tgt0 [expr {$tgt0 + 1.2}]]
rect metal3 [expr {$TS0(d) - 0.1}] [lindex $gbot 0] [expr {$TSN(a) + 0.1}] [lindex $gbot 1]
rect metal3 [expr {$TS0(d) - 0.1}] [lindex $gtop 0] [expr {$TSN(a) + 0.1}] [lindex $gtop 1]
set xj [expr {($TSN(c) + $TS0(b)) / 2.0}]
stack_rect [expr {$xj - 0.5}] [lindex $gbot 0] [expr {$xj + 0.5}] [lindex $gbot 1] 3 5
stack_rect [expr {$xj - 0.5}] [lindex $gtop 0] [expr {$xj + 0.5}] [lindex $gtop 1] 3 5
rect metal5 [expr {$xj - 0.5}] [lindex $gbot 0] [expr {$xj + 0.5}] [lindex $gtop 1]
# switch gates (core_n)
set sgbot [list [expr {$sby - 1.0}] [expr {$sby + 0.515}]]
set sgtop [list $sgt0 [expr {$sgt0 + 1.2}]]
rect metal3 [expr {$SW0 - 0.1}] [lindex $sgbot 0] [expr {$SWN + 0.1}] [lindex $sgbot 1]
rect metal3 [expr {$SW0 - 0.1}] [lindex $sgtop 0] [expr {$SWN + 0.1}] [lindex $sgtop 1]
set TAIL_LEFT [expr {$sbx - 0.6}]
set TAIL_ROW_TOP [lindex $gtop 1]

# the pair's right tail exit returns under the pins' end of the lines
set XR [expr {$CORE_R + $TAIL_EXIT}]
foreach {x1 x2} [list $CORE_R $XR [expr {$CORE_L - $TAIL_EXIT}] $CORE_L] {
  stack_rect $x1 0.3 $x2 [expr {[lindex $low 0] - 0.6}] 3 4
  rect metal3 $x1 0.3 $x2 [lindex $low 0]
  rect metal4 $x1 0.3 $x2 [lindex $low 0]
}
rect metal3 $CORE_L 0.3 $CORE_R 3.0
rect metal4 $CORE_L 0.3 $CORE_R 3.0

# tail capacitors right of the pair, their top plates on TopMetal1 to the exit
set wt [size tail.xctail0 w]; set lt [size tail.xctail0 l]
set cx [expr {$XR + 1.4}]
foreach c {xctail0 xctail1} {
  mim tail_$c $wt $lt [expr {$cx + $wt / 2.0 + 0.6}] 0.3
  set cx [expr {$cx + $wt + 1.2 + 0.6}]
}
set CT_RIGHT [expr {$cx - 0.6}]
stack_rect [expr {$CORE_R + 0.6}] 1.0 [expr {$XR - 0.6}] [expr {[lindex $low 0] - 0.5}] 4 6
rect metal6 [expr {$XR - 1.0}] 1.0 [expr {$XR + 3.0}] [expr {[lindex $low 0] - 0.5}]
rect metal6 [expr {$XR + 1.4 + $wt}] 4.0 [expr {$XR + 1.4 + $wt + 2.8}] 12.0
rect metal5 [expr {$XR + 1.4 + $wt + 1.2}] 0.3 [expr {$XR + 1.4 + $wt + 1.8}] [expr {$lt + 1.5}]
set CT_VSS [expr {$CT_RIGHT + 0.9}]
rect metal5 [expr {$CT_RIGHT - 0.1}] 0.3 [expr {$CT_RIGHT + 0.3}] [expr {$lt + 1.5}]
stack_rect [expr {$CT_RIGHT + 0.25}] 0.3 [expr {$CT_RIGHT + 1.5}] 20.0 4 5

puts "floor: VAR_OUT $VAR_OUT BRES_OUT $BRES_OUT VAR_Y0 $VAR_Y0 VAR_TOP $VAR_TOP BANK_Y0 $BANK_Y0 BANK_TOP $BANK_TOP CORE_TOP $CORE_TOP TAIL_LEFT $TAIL_LEFT TAIL_ROW_TOP $TAIL_ROW_TOP CT_RIGHT $CT_RIGHT"

# small devices: guard ring at (x, y), drains on a Metal3 bar just below the ring, sources on a second bar
# below it, the gate from the top strip carried left past the ring, the well or substrate tie on the right
proc dev {name path kind x y} {
  lassign [mos_size $path] w l nf
  set p [pitch $l]
  set bx [expr {$x + 0.15}]; set by [expr {$y + 0.15}]
  box [g $bx]um [g $by]um [g $bx]um [g $by]um
  magic::gencell sg13g2::$kind $name w $w l $l nf $nf guard 1 conn_gates 1 viagate 0 full_metal 0 glc 0
  set s0 [expr {$bx + 0.51}]; set sn [expr {$s0 + $nf * $p}]
  set d0 [expr {$by + 0.59}]
  set ylast(0) $s0; set ylast(1) [expr {$s0 + $p}]
  for {set i 0} {$i <= $nf} {incr i} {
    set xs [expr {$s0 + $i * $p}]
    set yv [expr {$i % 2 ? $by - 1.3 : $by - 0.6}]
    rect metal2 [expr {$xs-0.1}] [expr {$yv - 0.2}] [expr {$xs+0.1}] [expr {$d0 + 0.1}]
    sq via2 $xs $yv 0.1
    set ylast([expr {$i % 2}]) $xs
  }
  rect metal3 [expr {$s0 - 0.1}] [expr {$by - 0.75}] [expr {$ylast(0) + 0.1}] [expr {$by - 0.45}]
  rect metal3 [expr {$s0 + $p - 0.1}] [expr {$by - 1.45}] [expr {$ylast(1) + 0.1}] [expr {$by - 1.15}]
  if {$nf == 1} {
    # the lone bottom gate contact's Metal1 is under the minimum area (M1.d): widen it
    set xc [expr {($s0 + $sn) / 2.0}]
    rect metal1 [expr {$xc - 0.36}] [expr {$d0 - 0.30}] $xc [expr {$d0 - 0.14}]
  }
  set gy [expr {$d0 + $w + 0.22}]
  rect metal1 [expr {$bx - 1.2}] [expr {$gy - 0.08}] $s0 [expr {$gy + 0.08}]
  stack [expr {$bx - 1.0}] $gy 1 3
  set yc [expr {$d0 + $w / 2.0}]
  rect metal1 [expr {$sn + 0.35}] [expr {$yc - 0.2}] [expr {$sn + 0.75}] [expr {$yc + 0.2}]
  stack [expr {$sn + 0.55}] $yc 1 3
  return [dict create D [list $s0 [expr {$by - 0.6}]] S [list $ylast(1) [expr {$by - 1.3}]] \
    G [list [expr {$bx - 1.0}] $gy] B [list [expr {$sn + 0.55}] $yc] \
    right [expr {$sn + 0.85}] top [expr {$d0 + $w + 0.9}] bottom [expr {$by - 1.6}]]
}

# explicit wiring: a Metal4 drop from a Metal3 pin to a Metal3 track, and the track itself
proc drop {x y1 y2} {
  foreach y [list $y1 $y2] { sq via3 $x $y 0.1; sq metal4 $x $y 0.15 }
  sq metal3 $x $y1 0.2
  set x2 [g $x]; set y3 [g $y2]
  rect metal3 [expr {$x2 - 0.25}] [expr {$y3 - 0.15}] [expr {$x2 + 0.25}] [expr {$y3 + 0.15}]
  rect metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}
proc track {y x1 x2 {w 0.3}} {
  if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
  rect metal3 [expr {$x1 - 0.15}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.15}] [expr {$y + $w / 2.0}]
}
# every pin onto the track at y; pins are {x y}
proc net {y pins} {
  set xs {}
  foreach p $pins { lassign $p px py; drop $px $py $y; lappend xs $px }
  set xs [lsort -real $xs]
  track $y [lindex $xs 0] [lindex $xs end]
}
proc pin {d t} { return [dict get $d $t] }

# reference, legs, bypass switches and enable inverters in one row above the tail row, the reference diode
# over the first quarters in their orientation; their nets on tracks below the row
proc devw {path} { lassign [mos_size $path] w l nf; return [expr {1.32 + $nf * [pitch $l]}] }
set ROWA {
  xref sg13_lv_pmos {diode diode refsource vdd}
  xrefrs sg13_lv_pmos {refsource vss vdd vdd}
  xrefsw sg13_lv_nmos {diode bias_en iref vss}
  xrefup sg13_lv_pmos {diode bias_en vdd vdd}
  xgateup sg13_lv_pmos {gate bias_en vdd vdd}
  xleg_var sg13_lv_pmos {ivar diode vdd vdd}
  xleg_buf sg13_lv_pmos {ibuf gate vdd vdd}
  xbypn sg13_lv_nmos {diode settle gate vss}
  xbypp sg13_lv_pmos {diode settle_n gate vdd}
  xbip sg13_lv_pmos {bias_n bias_en vdd vdd}
  xbin sg13_lv_nmos {bias_n bias_en vss vss}
  xcip sg13_lv_pmos {core_n core_en vdd vdd}
  xcin sg13_lv_nmos {core_n core_en vss vss}
  xsip sg13_lv_pmos {settle_n settle vdd vdd}
  xsin sg13_lv_nmos {settle_n settle vss vss}
}
set TRACKS_A {diode refsource iref bias_en gate ivar ibuf settle settle_n bias_n core_en core_n}
set ya [expr {$TAIL_ROW_TOP + 2.6 + 0.6 * [llength $TRACKS_A] + 3.2}]
array set TA {}
set k 0
foreach n $TRACKS_A { set TA($n) [expr {$ya - 2.0 - 0.6 * $k}]; incr k }
set TA(vss) [expr {$ya - 2.0 - 0.6 * $k - 0.35}]
set TA(vdd) [expr {$TA(vss) - 1.4}]
array set PINS_A {}
set x -62.0
foreach {d kind nets} $ROWA {
  set x [expr {$x - 0.85 - [devw tail.$d] + 0.15}]
  set pins [dev tail_$d tail.$d $kind $x $ya]
  foreach t {D G S B} n $nets { lappend PINS_A($n) [pin $pins $t] }
  set x [expr {$x - 1.3 - 1.0}]
  set GAP_A($d) [expr {$x + 0.5}]
}
set ROWA_LEFT $x
set ROWA_TOP [expr {$ya + 0.59 + [lindex [mos_size tail.xref] 0] + 1.2}]

# gate-line filter: the sixteen filter caps and the two charge-return caps in a grid above the row, top
# plates (gate) bridged on TopMetal1, the filter caps' bottom plates (vdd) bridged on Metal5
set wg [size tail.xcfilt0 w]; set wq [size tail.xcomp0 w]
set GRID_PITCH [expr {$wg + 1.8}]
set GRID_X0 [expr {$TAIL_LEFT + 2.0}]
set GRID_Y0 [expr {$ROWA_TOP + 4.0}]
set CAPS {}
set CAPS [list xcomp0 $wq xcomp1 $wq]
for {set i 0} {$i < 16} {incr i} { lappend CAPS xcfilt$i $wg }
set i 0
array set CELL {}
foreach {c w} $CAPS {
  set col [expr {$i % 5}]; set row [expr {$i / 5}]
  set bx [expr {$GRID_X0 + $col * $GRID_PITCH}]
  set by [expr {$GRID_Y0 + $row * $GRID_PITCH}]
  mim tail_$c $w $w [expr {$bx + $w / 2.0 + 0.6}] $by
  set CELL($c) [list $bx $by $w]
  incr i
}
# bridges: TopMetal1 between every neighbour, Metal5 between filter caps only
foreach {c w} $CAPS {
  lassign $CELL($c) bx by
  set i [lsearch -exact $CAPS $c]; set i [expr {$i / 2}]
  set col [expr {$i % 5}]
  set right [lindex $CAPS [expr {2 * ($i + 1)}]]
  set up [lindex $CAPS [expr {2 * ($i + 5)}]]
  set ym [expr {$by + 0.8 + min($w, $wq) / 2.0}]
  if {$col < 4 && $right ne ""} {
    rect metal6 [expr {$bx + $w + 0.2}] [expr {$ym - 1.5}] [expr {$bx + $GRID_PITCH + 1.0}] [expr {$ym + 1.5}]
    if {[string match xcfilt* $c] && [string match xcfilt* $right]} {
      rect metal5 [expr {$bx + $w + 1.0}] [expr {$ym - 3.0}] [expr {$bx + $GRID_PITCH + 0.2}] [expr {$ym + 3.0}]
    }
  }
  if {$up ne ""} {
    set xm [expr {$bx + 0.8 + $wq / 2.0}]
    rect metal6 [expr {$xm - 1.5}] [expr {$by + $w + 0.2}] [expr {$xm + 1.5}] [expr {$by + $GRID_PITCH + 1.0}]
    if {[string match xcfilt* $c] && [string match xcfilt* $up]} {
      rect metal5 [expr {$xm - 3.0}] [expr {$by + $w + 1.0}] [expr {$xm + 3.0}] [expr {$by + $GRID_PITCH + 0.2}]
    }
  }
}
# gate: a TopMetal1 strip below the first row, stacked down to Metal4 over a gap of the row below
set GATE_DROP_X $GAP_A(xgateup)
set ys [expr {$GRID_Y0 - 3.0}]
lassign $CELL(xcfilt2) bx by
rect metal6 [expr {$GATE_DROP_X - 1.0}] $ys [expr {$bx + 6.0}] [expr {$ys + 2.0}]
rect metal6 [expr {$bx + 3.0}] $ys [expr {$bx + 6.0}] [expr {$by + 2.0}]
stack_rect [expr {$GATE_DROP_X - 1.0}] $ys [expr {$GATE_DROP_X + 1.0}] [expr {$ys + 2.0}] 4 6
set GRID_GATE [list $GATE_DROP_X [expr {$ys + 1.0}]]
# vdd: a Metal5 tab left of the first column
lassign $CELL(xcfilt3) bx by
set VDD_X [expr {$TAIL_LEFT - 1.0}]
rect metal5 [expr {$VDD_X - 0.5}] [expr {$by + 5.0}] [expr {$bx + 0.2}] [expr {$by + 7.0}]
stack_rect [expr {$VDD_X - 0.5}] [expr {$by + 5.0}] [expr {$VDD_X + 0.5}] [expr {$by + 7.0}] 4 5
set GRID_VDD_Y [expr {$by + 6.0}]
# charge-return caps' bottom plates (core_n), tabs below
foreach c {xcomp0 xcomp1} {
  lassign $CELL($c) bx by
  rect metal5 [expr {$bx + 2.0}] [expr {$by - 2.0}] [expr {$bx + 4.0}] [expr {$by + 0.2}]
  stack_rect [expr {$bx + 2.0}] [expr {$by - 2.0}] [expr {$bx + 4.0}] [expr {$by - 0.8}] 4 5
  set COMP($c) [list [expr {$bx + 3.0}] [expr {$by - 1.4}]]
}

# filter resistors, standing over the reference diode
set rfl [size tail.xrfilt_1 l]; set rfw [size tail.xrfilt_1 w]
set RF_Y0 [expr {$ROWA_TOP + 3.0}]
set RFX(xrfilt_1) -70.0
set RFX(xrfilt_2) -68.0
foreach r {xrfilt_1 xrfilt_2} {
  box [g $RFX($r)]um [g $RF_Y0]um [g $RFX($r)]um [g $RF_Y0]um
  magic::gencell sg13g2::rhigh tail_$r w $rfw l $rfl bar 0 vias 0 guard 0
}
set rtop [expr {$RF_Y0 + $rfl + 0.86 - 0.15}]
set rbot [expr {$RF_Y0 + 0.15}]
set rxc [expr {$rfw / 2.0}]
rect metal1 [expr {$RFX(xrfilt_1) + $rxc - 0.2}] [expr {$rtop - 0.2}] [expr {$RFX(xrfilt_2) + $rxc + 0.2}] [expr {$rtop + 0.2}]
foreach r {xrfilt_1 xrfilt_2} {
  rect metal1 [expr {$RFX($r) + $rxc - 0.15}] [expr {$rbot - 1.6}] [expr {$RFX($r) + $rxc + 0.15}] $rbot
  stack [expr {$RFX($r) + $rxc}] [expr {$rbot - 1.6}] 1 3
  set RFPIN($r) [list [expr {$RFX($r) + $rxc}] [expr {$rbot - 1.6}]]
}

# varactor bias right of the tail capacitors: settle inverter and tap bypass switches in a row level with
# the reference row, the two tap filter strings and the tap divider standing beside it, the tap filter
# caps above; its nets share the reference row's track heights
set VROW {
  xsip sg13_lv_pmos {settle_n settle vdd vdd}
  xsin sg13_lv_nmos {settle_n settle vss vss}
  xbyp_hin sg13_lv_nmos {ivar settle tap_hi vss}
  xbyp_hip sg13_lv_pmos {ivar settle_n tap_hi vdd}
  xbyp_midn sg13_lv_nmos {string_mid settle tap_mid vss}
  xbyp_midp sg13_lv_pmos {string_mid settle_n tap_mid vdd}
}
array set TV {}
set TV(vtune) $TA(diode); set TV(tap_hi) $TA(refsource); set TV(tap_mid) $TA(iref)
set TV(string_mid) $TA(bias_n); set TV(settle_n) $TA(core_n)
foreach n {ivar settle vdd vss} { set TV($n) $TA($n) }
array set PINS_V {}
set x [expr {$CT_RIGHT + 4.0}]
foreach {d kind nets} $VROW {
  set pins [dev var_$d varactor.$d $kind $x $ya]
  foreach t {D G S B} n $nets { lappend PINS_V($n) [pin $pins $t] }
  set x [expr {[dict get $pins right] + 1.0 + 1.3}]
}
# filter strings: ten straight segments each, joined alternately at top and bottom
set rvl [size varactor.xrf_hi_1 l]; set rvw [size varactor.xrf_hi_1 w]
set RS_Y0 [expr {$ya + 1.0}]
set rtopv [expr {$RS_Y0 + $rvl + 0.86 - 0.15}]
set rbotv [expr {$RS_Y0 + 0.15}]
set x [expr {$x + 1.0}]
foreach {chain start end} {hi ivar tap_hi mid string_mid tap_mid} {
  for {set k 1} {$k <= 10} {incr k} {
    box [g $x]um [g $RS_Y0]um [g $x]um [g $RS_Y0]um
    magic::gencell sg13g2::rhigh var_xrf_${chain}_$k w $rvw l $rvl bar 0 vias 0 guard 0
    set xc [expr {$x + $rvw / 2.0}]
    if {$k < 10} {
      set yj [expr {$k % 2 ? $rtopv : $rbotv}]
      rect metal1 [expr {$xc - 0.2}] [expr {$yj - 0.2}] [expr {$xc + 1.7}] [expr {$yj + 0.2}]
    }
    if {$k == 1 || $k == 10} {
      rect metal1 [expr {$xc - 0.15}] [expr {$rbotv - 1.6}] [expr {$xc + 0.15}] $rbotv
      stack $xc [expr {$rbotv - 1.6}] 1 3
      lappend PINS_V([expr {$k == 1 ? $start : $end}]) [list $xc [expr {$rbotv - 1.6}]]
    }
    set x [expr {$x + 1.5}]
  }
  set x [expr {$x + 1.0}]
}
# tap divider
set rdl [size varactor.xrtap_hi l]; set rdw [size varactor.xrtap_hi w]
foreach {r top bottom} {xrtap_hi ivar string_mid xrtap_lo string_mid vss} {
  box [g $x]um [g $RS_Y0]um [g $x]um [g $RS_Y0]um
  magic::gencell sg13g2::rppd var_$r w $rdw l $rdl bar 0 vias 0 guard 0
  set xc [expr {$x + $rdw / 2.0}]
  set yt [expr {$RS_Y0 + $rdl + 0.86 - 0.15}]
  rect metal1 [expr {$xc - 0.15}] [expr {$rbotv - 1.6}] [expr {$xc + 0.15}] $rbotv
  stack $xc [expr {$rbotv - 1.6}] 1 3
  lappend PINS_V($bottom) [list $xc [expr {$rbotv - 1.6}]]
  rect metal1 [expr {$xc - 0.6}] [expr {$yt - 0.2}] [expr {$xc + 0.6}] [expr {$yt + 0.2}]
  set xs [expr {$xc - 1.4}]
  rect metal1 [expr {$xs - 0.2}] [expr {$yt - 0.2}] [expr {$xc - 0.6}] [expr {$yt + 0.2}]
  stack $xs $yt 1 3
  lappend PINS_V($top) [list $xs $yt]
  set x [expr {$x + $rdw + 3.0}]
}
set VRIGHT $x

# tap filter caps, top plates bridged by tap on TopMetal1, bottom plates (vss) all bridged on Metal5
set wv [size varactor.xcf_hi0 w]
set VGP [expr {$wv + 1.8}]
set VG_X0 [expr {$BRES_OUT + 12.5}]
set VG_Y0 [expr {$RS_Y0 + $rvl + 4.0}]
foreach tap {hi mid} row {0 1} {
  for {set i 0} {$i < 5} {incr i} {
    set bx [expr {$VG_X0 + $i * $VGP}]; set by [expr {$VG_Y0 + $row * $VGP}]
    mim var_xcf_$tap$i $wv $wv [expr {$bx + $wv / 2.0 + 0.6}] $by
    set ym [expr {$by + 0.8 + $wv / 2.0}]
    if {$i < 4} {
      rect metal6 [expr {$bx + $wv + 0.2}] [expr {$ym - 1.5}] [expr {$bx + $VGP + 1.0}] [expr {$ym + 1.5}]
      rect metal5 [expr {$bx + $wv + 1.0}] [expr {$ym - 3.0}] [expr {$bx + $VGP + 0.2}] [expr {$ym + 3.0}]
    }
    if {$row == 0} {
      set xm [expr {$bx + 0.8 + $wv / 2.0}]
      rect metal5 [expr {$xm - 3.0}] [expr {$by + $wv + 1.0}] [expr {$xm + 3.0}] [expr {$by + $VGP + 0.2}]
    }
  }
}
# their taps: TopMetal1 tabs out to the left edge, stacked down; vss from a Metal5 tab
set VG_DROP(tap_hi) [expr {$VG_X0 - 4.5}]
set VG_DROP(tap_mid) [expr {$VG_X0 - 2.5}]
set VG_DROP(vss) [expr {$VG_X0 - 1.0}]
foreach tap {hi mid} row {0 1} {
  set by [expr {$VG_Y0 + $row * $VGP}]
  set yt [expr {$by + 4.0 + $row * 4.0}]
  set xd $VG_DROP(tap_$tap)
  rect metal6 [expr {$xd - 0.8}] $yt [expr {$VG_X0 + 2.0}] [expr {$yt + 2.0}]
  stack_rect [expr {$xd - 0.8}] $yt [expr {$xd + 0.8}] [expr {$yt + 2.0}] 4 6
  lappend PINS_V(tap_$tap) [list $xd [expr {$yt + 1.0}]]
}
set yt [expr {$VG_Y0 + 10.0}]
rect metal5 [expr {$VG_DROP(vss) - 0.5}] $yt [expr {$VG_X0 + 0.2}] [expr {$yt + 1.2}]
stack_rect [expr {$VG_DROP(vss) - 0.5}] $yt [expr {$VG_DROP(vss) + 0.5}] [expr {$yt + 1.2}] 4 5
lappend PINS_V(vss) [list $VG_DROP(vss) [expr {$yt + 0.6}]]

# bank bias above the bank: the divider string, the foot switch and the per-bit bias switches in a row,
# their nets on tracks between the row and the bank
set TOP_NETS {divider foot bias0 bias1 bias2 b0 b1 b2 bias_en}
set yt [expr {$BANK_TOP + 4.0 + 0.6 * [llength $TOP_NETS] + 3.2}]
array set TT {}
set k 0
foreach n $TOP_NETS { set TT($n) [expr {$yt - 2.0 - 0.6 * $k}]; incr k }
set TT(vdd) [expr {$yt - 2.0 - 0.6 * $k - 0.35}]
set TT(vss) [expr {$TT(vdd) - 1.4}]
array set PINS_T {}
set TROW {
  xfoot bank sg13_lv_nmos {foot bias_en vss vss}
  xup bank_bias sg13_lv_pmos {bias0 b0 divider divider}
  xdown bank_bias sg13_lv_nmos {bias0 b0 vss vss}
  xup bank_bias sg13_lv_pmos {bias1 b1 divider divider}
  xdown bank_bias sg13_lv_nmos {bias1 b1 vss vss}
  xup bank_bias sg13_lv_pmos {bias2 b2 divider divider}
  xdown bank_bias sg13_lv_nmos {bias2 b2 vss vss}
}
set x 6.0
set k 0
foreach {d sub kind nets} $TROW {
  set name [expr {$sub eq "bank" ? "bank_$d" : "bank_xbias[expr {($k - 1) / 2}]_$d"}]
  set pins [dev $name $sub.$d $kind $x $yt]
  foreach t {D G S B} n $nets { lappend PINS_T($n) [pin $pins $t] }
  set x [expr {[dict get $pins right] + 1.0 + 1.3}]
  incr k
}
# divider string: ten segments joined alternately at top and bottom, the divider at the fifth top
set rbl [size bank.xrtop_1 l]; set rbw [size bank.xrtop_1 w]
set ryb [expr {$yt + 1.0}]
set rtopb [expr {$ryb + $rbl + 0.86 - 0.15}]
set rbotb [expr {$ryb + 0.15}]
set x -36.0
set k 1
foreach r {xrtop_1 xrtop_2 xrtop_3 xrtop_4 xrtop_5 xrbot_1 xrbot_2 xrbot_3 xrbot_4 xrbot_5} {
  box [g $x]um [g $ryb]um [g $x]um [g $ryb]um
  magic::gencell sg13g2::rppd bank_$r w $rbw l $rbl bar 0 vias 0 guard 0
  set xc [expr {$x + $rbw / 2.0}]
  if {$k < 10} {
    set yj [expr {$k % 2 ? $rtopb : $rbotb}]
    rect metal1 [expr {$xc - 0.2}] [expr {$yj - 0.2}] [expr {$xc + 1.7}] [expr {$yj + 0.2}]
  }
  if {$k == 1 || $k == 10} {
    rect metal1 [expr {$xc - 0.15}] [expr {$rbotb - 1.6}] [expr {$xc + 0.15}] $rbotb
    stack $xc [expr {$rbotb - 1.6}] 1 3
    lappend PINS_T([expr {$k == 1 ? "vdd" : "foot"}]) [list $xc [expr {$rbotb - 1.6}]]
  }
  if {$k == 5} { set XDIV [expr {$xc + 0.75}] }
  set x [expr {$x + 1.5}]
  incr k
}
rect metal1 [expr {$XDIV - 0.15}] $rtopb [expr {$XDIV + 0.15}] [expr {$rtopb + 1.2}]
stack $XDIV [expr {$rtopb + 1.2}] 1 3
lappend PINS_T(divider) [list $XDIV [expr {$rtopb + 1.2}]]
set TOP_Y1 [expr {$rtopb + 2.0}]

# bank gate lines up to their tracks, bias trunks outside the resistors, ties onto vss
foreach {b xb} $BLINE {
  rect metal4 [expr {$xb - 0.2}] $BANK_Y0 [expr {$xb + 0.2}] $TT($b)
  lappend PINS_T($b) [list $xb $TT($b)]
}
foreach k {0 1 2} {
  foreach side {-1 1} {
    set xt [expr {$side * ($BRES_OUT + 4.0 + $k)}]
    set ys {}
    foreach {u bit} $UNITS {
      if {$bit != $k} continue
      lassign $BANK_ROW($u) b ym
      set xf [expr {$side * ($BRES_OUT - 0.5)}]
      track $ym $xf $xt
      lappend ys $ym
    }
    set ys [lsort -real $ys]
    drop $xt [lindex $ys 0] $TT(bias$k)
    foreach y $ys { sq via3 $xt $y 0.1; sq metal4 $xt $y 0.15 }
    lappend PINS_T(bias$k) [list $xt $TT(bias$k)]
  }
}
foreach side {-1 1} {
  set x [expr {$side * $TIE_X}]
  stack $x [expr {$BANK_TOP + 1.7}] 1 3
  rect metal3 [expr {$x - 0.2}] [expr {$BANK_TOP + 1.7}] [expr {$x + 0.2}] $TT(vss)
}

# named straps between the groups
lappend PINS_A(gate) [list $GATE_DROP_X [expr {$tgt0 + 0.6}]] $GRID_GATE $RFPIN(xrfilt_2)
lappend PINS_A(diode) $RFPIN(xrfilt_1)
lappend PINS_A(core_n) [list [expr {$SW0 + 2.0}] [expr {$sgt0 + 0.6}]] $COMP(xcomp0) $COMP(xcomp1)
set RISER {vdd -58.0 vss -59.0 bias_en -60.0}
foreach {n xr} $RISER {
  drop $xr $TA($n) $TT($n)
  lappend PINS_A($n) [list $xr $TA($n)]
  lappend PINS_T($n) [list $xr $TT($n)]
}
rect metal4 [expr {$VDD_X - 0.5}] [lindex $slow 0] [expr {$VDD_X + 0.5}] $GRID_VDD_Y
rect via3 [expr {$VDD_X - 0.4}] [expr {$TA(vdd) - 0.4}] [expr {$VDD_X + 0.4}] [expr {$TA(vdd) + 0.4}]
lappend PINS_A(vdd) [list $VDD_X $TA(vdd)]
drop $CT_VSS 19.5 $TA(vss)
lappend PINS_V(vss) [list $CT_VSS $TA(vss)]

# varactor trunks on both sides
set VNETS {vtune tap_hi tap_mid vss}
foreach side {-1 1} {
  array unset TOPY
  foreach s {0 2 1} tap {vss tap_hi tap_mid} {
    lassign $VAR_ROW($s) y vty ry pout rout
    set xv [expr {$side * ($VAR_OUT + 1.0)}]
    track $vty [expr {$side * ($pout - 1.0)}] $xv 0.6
    sq via3 $xv $vty 0.1; sq metal4 $xv $vty 0.15
    set xt [expr {$side * ($VAR_OUT + 1.0 + [lsearch $VNETS $tap])}]
    track $ry [expr {$side * ($rout - 0.15)}] $xt
    sq via3 $xt $ry 0.1; sq metal4 $xt $ry 0.15
    set TOPY(vtune) $vty
    if {![info exists TOPY($tap)] || $ry > $TOPY($tap)} { set TOPY($tap) $ry }
  }
  foreach n $VNETS {
    set xt [expr {$side * ($VAR_OUT + 1.0 + [lsearch $VNETS $n])}]
    set yv [expr {$n eq "vss" ? $TA(vss) : $TV($n)}]
    drop $xt $yv $TOPY($n)
    lappend PINS_V($n) [list $xt $yv]
  }
}

foreach n {ivar settle vdd vss} {
  if {[info exists PINS_V($n)]} { lappend PINS_A($n) {*}$PINS_V($n); unset PINS_V($n) }
}
proc wire_group {pinsname tyname} {
  upvar #0 $pinsname pins $tyname ty
  foreach n [array names pins] {
    if {$n eq "vdd" || $n eq "vss"} {
      set xs {}
      foreach p $pins($n) { lassign $p px py; drop $px $py $ty($n); lappend xs $px }
      set xs [lsort -real $xs]
      track $ty($n) [lindex $xs 0] [lindex $xs end] 1.0
    } else {
      net $ty($n) $pins($n)
    }
  }
}
wire_group PINS_A TA
wire_group PINS_V TV
wire_group PINS_T TT

# p+ ring to vss (the substrate) around the core pair, the tail row and the tail capacitors: a 0.6 um pSD
# strip with its contacts and Metal1, below the tail's return, above the pair and the tail row and under
# the reference row's tracks, outside the tail's left end and the tail capacitors' right edge
proc ptie {x1 y1 x2 y2} {
  rect psubdiff $x1 $y1 $x2 $y2
  rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
set RING_L [expr {$TAIL_LEFT - 2.6}]
set RING_R [expr {$CT_RIGHT + 2.0}]
set RING_B -1.5
set RING_T [expr {max($TAIL_ROW_TOP, $CORE_TOP) + 0.6}]
ptie $RING_L $RING_B $RING_R [expr {$RING_B + 0.6}]
ptie $RING_L $RING_T $RING_R [expr {$RING_T + 0.6}]
ptie $RING_L $RING_B [expr {$RING_L + 0.6}] [expr {$RING_T + 0.6}]
ptie [expr {$RING_R - 0.6}] $RING_B $RING_R [expr {$RING_T + 0.6}]

# ports
foreach {n x y} [list vdd [expr {$VDD_X + 2.0}] $TA(vdd) vss -59.0 $TA(vss) \
    iref [lindex [lindex $PINS_A(iref) 0] 0] $TA(iref) vtune [expr {$VAR_OUT + 1.0}] $TV(vtune) \
    bias_en [lindex [lindex $PINS_A(bias_en) 0] 0] $TA(bias_en) settle [lindex [lindex $PINS_A(settle) 0] 0] $TA(settle) \
    core_en [lindex [lindex $PINS_A(core_en) 0] 0] $TA(core_en) ibuf [lindex [lindex $PINS_A(ibuf) 0] 0] $TA(ibuf) \
    b0 -4.3 $TT(b0) b1 -3.6 $TT(b1) b2 -2.9 $TT(b2)] {
  box [g [expr {$x-0.1}]]um [g [expr {$y-0.1}]]um [g [expr {$x+0.1}]]um [g [expr {$y+0.1}]]um
  label $n c metal3
  port make
}

set f [open jamtank_oscillator.taps w]
puts $f [join $TAPS \n]
close $f

select top cell
puts "jamtank_oscillator: bbox [box values]"
gds write jamtank_oscillator.gds
quit -noprompt
