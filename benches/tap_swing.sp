* tap_swing: a tap's current against its line's voltage, cb_analog as after DONE; inputs 10 uA
* through 1 GOhm and 1 pF of pin, IOUT into its next stage. Tap 0 (sink) swept 0.3 to 0.8 V and
* tap 4 (source) 0.3 V to VDD - 0.4 V, each at code 1 and at code 7, by the sources that read
* them; the other taps at code 0 on fixed lines. Prints, for each, 100 (max - min) / the current
* at the range's middle, and swing_pct, the largest.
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
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0
* the lines
vfs0 tap0 0 0.55
vfs1 tap1 0 0.55
vfs2 tap2 0 0.55
vfs3 tap3 0 0.55
vfs4 tap4 0 {vdd / 2}
vfs5 tap5 0 {vdd / 2}
vfs6 tap6 0 {vdd / 2}
vfs7 tap7 0 {vdd / 2}
.csparam vdd_cs={vdd}
.option noopiter

.control
set num_threads=1
let src_hi = vdd_cs - 0.4
let src_mid = (0.3 + src_hi) / 2
foreach c 1 7
  let v0 = vdd_cs * ($c % 2)
  let v1 = vdd_cs * (floor($c / 2) % 2)
  let v2 = vdd_cs * (floor($c / 4) % 2)
  alter vtg0 dc = $&v0
  alter vtg1 dc = $&v1
  alter vtg2 dc = $&v2
  alter vtg12 dc = $&v0
  alter vtg13 dc = $&v1
  alter vtg14 dc = $&v2
  dc vfs0 0.3 0.8 0.01
  let isink = -i(vfs0)
  meas dc smax max isink
  meas dc smin min isink
  meas dc smid find isink at=0.55
  let d = 100 * (smax - smin) / smid
  set sink$c = "$&d"
  dc vfs4 0.3 $&src_hi 0.01
  let isource = i(vfs4)
  meas dc pmax max isource
  meas dc pmin min isource
  meas dc pmid find isource at=$&src_mid
  let d = 100 * (pmax - pmin) / pmid
  set source$c = "$&d"
end
let swing_sink_c1_pct = $sink1
let swing_sink_c7_pct = $sink7
let swing_source_c1_pct = $source1
let swing_source_c7_pct = $source7
let s = (swing_sink_c1_pct + swing_sink_c7_pct + abs(swing_sink_c1_pct - swing_sink_c7_pct)) / 2
let p = (swing_source_c1_pct + swing_source_c7_pct + abs(swing_source_c1_pct - swing_source_c7_pct)) / 2
let swing_pct = (s + p + abs(s - p)) / 2
print swing_pct swing_sink_c1_pct swing_sink_c7_pct swing_source_c1_pct swing_source_c7_pct
.endc
.end
