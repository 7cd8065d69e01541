* swing: I_OUT against the output voltage, 0.3 to 0.8 V, at code 12 (fixed)
* cb_analog as after DONE; inputs 10 uA through 1 GOhm and 1 pF of pin; the output driven by a
* swept source, which reads I_OUT. Prints delta_pct = 100 (max - min) / I_OUT at 0.55 V.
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
vout iout 0 0.55

.control
set num_threads=1
dc vout 0.3 0.8 0.01
let iout = -i(vout)
meas dc imax max iout
meas dc imin min iout
meas dc imid find iout at=0.55
let delta_pct = 100 * (imax - imin) / imid
let iout_mid_na = imid * 1e9
print delta_pct iout_mid_na
.endc
.end
