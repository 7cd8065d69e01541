* window: I_OUT at every code, and the pre-trim error that the trim can correct
* cb_analog as after DONE, IOUT into a kit PMOS diode read by vload; one operating point a code.
* window_lo_pct / window_hi_pct: the range of pre-trim error, 100 (I(12) / 100 nA - 1), that some
* code brings back to 100 nA: 100 (I(12)/I(31) - 1) and 100 (I(12)/I(0) - 1). headroom_pct: the
* least further error of either sign, such as mismatch, that the window still takes at this
* corner. iout_code.txt: the table.
.include ../cells/cb_analog.spice

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
xa vdd 0 inn inp iout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 oe ce cal rst stb t0 t1 t2 t3 t4
+ tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19 tg20 tg21 tg22 tg23 dec inok cb_analog
.include done_state.inc
.include tap_lines.inc
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0
.csparam vdd_cs={vdd}
* every operating point of this core needs gmin stepping: go to it at once
.option noopiter

.control
set num_threads=1
echo "code iout_na" > iout_code.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vb0 = vdd_cs * ($c % 2)
  let vb1 = vdd_cs * (floor($c / 2) % 2)
  let vb2 = vdd_cs * (floor($c / 4) % 2)
  let vb3 = vdd_cs * (floor($c / 8) % 2)
  let vb4 = vdd_cs * (floor($c / 16) % 2)
  alter vt0 dc = $&vb0
  alter vt1 dc = $&vb1
  alter vt2 dc = $&vb2
  alter vt3 dc = $&vb3
  alter vt4 dc = $&vb4
  op
  let ina = vload#branch * 1e9
  echo "$c $&ina" >> iout_code.txt
  set i$c = "$&ina"
end
let iout_c0_na = $i0
let iout_c12_na = $i12
let iout_c31_na = $i31
let window_lo_pct = 100 * (iout_c12_na / iout_c31_na - 1)
let window_hi_pct = 100 * (iout_c12_na / iout_c0_na - 1)
let pretrim_err_pct = iout_c12_na - 100
let up = window_hi_pct - pretrim_err_pct
let down = pretrim_err_pct - window_lo_pct
let headroom_pct = (up + down - abs(up - down)) / 2
print iout_c0_na iout_c12_na iout_c31_na window_lo_pct window_hi_pct pretrim_err_pct headroom_pct
.endc
.end
