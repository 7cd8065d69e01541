* window: I_OUT at codes 0, 12 and 31, and the pre-trim error that the trim can correct
* cb_analog as after DONE, IOUT into a kit PMOS diode read by vload.
* window_lo_pct / window_hi_pct: the pre-trim error range for which some code reaches I_OUT of
* code 12's own ideal value, 100 (I(12)/I(31) - 1) and 100 (I(12)/I(0) - 1).
.include ../cells/cb_analog.spice

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
xa vdd 0 inn inp iout oe ce cal rst stb t0 t1 t2 t3 t4 dec inok cb_analog
.include done_state.inc
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0

.control
set num_threads=1
op
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
* the three operating points are the plots op1 (code 12), op2 (code 0) and op3 (code 31)
let i12 = op1.vload#branch
let i0 = op2.vload#branch
let i31 = op3.vload#branch
let iout_c0_na = i0 * 1e9
let iout_c12_na = i12 * 1e9
let iout_c31_na = i31 * 1e9
let window_lo_pct = 100 * (i12 / i31 - 1)
let window_hi_pct = 100 * (i12 / i0 - 1)
print iout_c0_na iout_c12_na iout_c31_na window_lo_pct window_hi_pct
.endc
.end
