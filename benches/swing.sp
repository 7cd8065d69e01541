* swing: I_OUT against the output voltage, 0.3 to 0.8 V, code 12 with out_en (fixed)
* The core (both splitters, the correlator and its bias) fed as in the IP; the output driven by a
* swept source, which reads I_OUT. Prints delta_pct = 100 * (max - min) / I_OUT at 0.55 V.
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

vdd vdd 0 {vdd}
* inputs: 10 uA each, 1 GOhm across, 1 pF of pin and wiring
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
* the IP's core, wired as in cells/cushion_bias.spice
xn inn ibn copy vdd 0 cb_nsplit
xp inp ia vcas vdd 0 cb_psplit
xb vcas 0 cb_bias
xc ia ibn iout cmp vcas oe ce t0 t1 t2 t3 t4 vdd 0 cb_corr
* the copy's load while the mirror is off: its drain pulled down by the copy itself (cal low),
* here held by a kit PMOS diode as the mirror would be, so the copy branch runs as in calibration
xcl copy copy vdd vdd sg13_lv_pmos w=3u l=10u m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the comparator node, at the mirror's gate voltage
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* code 12 with out_en: digital levels through 1 kOhm, as a driver's output would be
voe oe_s 0 {vdd}
roe oe_s oe 1k
vce ce_s 0 0
rce ce_s ce 1k
vt0 t0_s 0 0
rt0 t0_s t0 1k
vt1 t1_s 0 0
rt1 t1_s t1 1k
vt2 t2_s 0 {vdd}
rt2 t2_s t2 1k
vt3 t3_s 0 {vdd}
rt3 t3_s t3 1k
vt4 t4_s 0 0
rt4 t4_s t4 1k
* the output, swept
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
