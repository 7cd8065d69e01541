* tap_dc: the fan-out taps at DC against I_OUT, cb_analog as after DONE; inputs 10 uA through
* 1 GOhm and 1 pF of pin, IOUT into its next stage, each tap into its consumer. One operating
* point a case:
*   every tap at code 1, trim codes 6, 12 and 14: ratio_pct, the largest error of a tap against
*   I_OUT (ratio_sink_pct, ratio_source_pct for each kind);
*   every tap at codes 1 to 7, trim code 12: inl_pct, the largest error against code times the
*   tap's code-1 current; nonmono, the steps of a tap's current that do not rise;
*   every tap at code 0: off_na, the largest tap current.
* tap_code.txt: every tap's current (nA) at codes 0 to 7, trim code 12.
.include ../cells/cb_analog.spice

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
xa vdd 0 inn inp iout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 oe ce cal rst stb t0 t1 t2 t3 t4
+ tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19
+ tg20 tg21 tg22 tg23 dec inok cb_analog
.include done_state.inc
.include tap_loads.inc
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0
.csparam vdd_cs={vdd}
* each operating point from the one before it: with noopiter (gmin stepping from scratch at
* every point) one code's point at slow found no solution

.control
set num_threads=1
let worst_sink = 0
let worst_source = 0
let worst_inl = 0
let nonmono = 0
let iout_na = 0
let off = 0
echo "code tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7" > tap_code.txt
let ione = vector(8)
let iprev = vector(8)
* tap code c on every tap; at c = 1 trim codes 6, 14 and 12, so that I_OUT and the code-1
* currents kept are code 12's
foreach c 0 1 2 3 4 5 6 7
  foreach n 0 3 6 9 12 15 18 21
    let v = vdd_cs * ($c % 2)
    alter vtg$n dc = $&v
  end
  foreach n 1 4 7 10 13 16 19 22
    let v = vdd_cs * (floor($c / 2) % 2)
    alter vtg$n dc = $&v
  end
  foreach n 2 5 8 11 14 17 20 23
    let v = vdd_cs * (floor($c / 4) % 2)
    alter vtg$n dc = $&v
  end
  if $c eq 0
    op
    foreach tap vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7
      if abs(i($tap)) gt off
        let off = abs(i($tap))
      end
    end
  end
  if $c eq 1
    foreach code 6 14 12
      let vb0 = vdd_cs * ($code % 2)
      let vb1 = vdd_cs * (floor($code / 2) % 2)
      let vb2 = vdd_cs * (floor($code / 4) % 2)
      let vb3 = vdd_cs * (floor($code / 8) % 2)
      let vb4 = vdd_cs * (floor($code / 16) % 2)
      alter vt0 dc = $&vb0
      alter vt1 dc = $&vb1
      alter vt2 dc = $&vb2
      alter vt3 dc = $&vb3
      alter vt4 dc = $&vb4
      op
      let iload = vload#branch
      let iout_na = iload * 1e9
      let k = 0
      foreach tap vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7
        let e = 100 * (i($tap) / iload - 1)
        if k lt 4
          if abs(e) gt abs(worst_sink)
            let worst_sink = e
          end
        else
          if abs(e) gt abs(worst_source)
            let worst_source = e
          end
        end
        let ione[k] = i($tap)
        let iprev[k] = i($tap)
        let k = k + 1
      end
    end
  end
  if $c gt 1
    op
    let k = 0
    foreach tap vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7
      let e = 100 * (i($tap) / ($c * ione[k]) - 1)
      if abs(e) gt abs(worst_inl)
        let worst_inl = e
      end
      if i($tap) le iprev[k]
        let nonmono = nonmono + 1
      end
      let iprev[k] = i($tap)
      let k = k + 1
    end
  end
  let n0 = i(vtap0) * 1e9
  let n1 = i(vtap1) * 1e9
  let n2 = i(vtap2) * 1e9
  let n3 = i(vtap3) * 1e9
  let n4 = i(vtap4) * 1e9
  let n5 = i(vtap5) * 1e9
  let n6 = i(vtap6) * 1e9
  let n7 = i(vtap7) * 1e9
  echo "$c $&n0 $&n1 $&n2 $&n3 $&n4 $&n5 $&n6 $&n7" >> tap_code.txt
end
let ratio_sink_pct = worst_sink
let ratio_source_pct = worst_source
let ratio_pct = worst_sink
if abs(worst_source) gt abs(worst_sink)
  let ratio_pct = worst_source
end
let inl_pct = worst_inl
let off_na = off * 1e9
let tap0_c7_na = vtap0#branch * 1e9
let tap4_c7_na = vtap4#branch * 1e9
print ratio_pct ratio_sink_pct ratio_source_pct inl_pct nonmono off_na iout_na tap0_c7_na tap4_c7_na
.endc
.end
