* inok_threshold: where inok switches, one input swept with the other at 10 uA
* Both splitters and cb_bias, each input through 1 GOhm, cb_corr as their next stage at code 12;
* inok into a kit buffer. Prints the swept input's current in uA where inok crosses VDD / 2:
* p_low_ua / p_high_ua with IIN_P swept, n_low_ua / n_high_ua with IIN_N swept.
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

.csparam vdd_cs={vdd}
vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
iinp inp 0 10u
rinp inp 0 1g
xn inn ibn copy ndump 0 cb_nsplit
xp inp ia vcas vdd 0 cb_psplit
xb vcas ndump inok vdd 0 cb_bias
xbi inokb inok vdd 0 sg13g2_buf_1
xc ia ibn iout cmp tap vcas vdd 0 0 0 0 vdd vdd 0 vdd 0 cb_corr
xtd td td vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap td tap 0
xcl copy copy vdd vdd sg13_lv_pmos w=3u l=10u m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0

.control
set num_threads=1
save v(inok)
let half = vdd_cs / 2
dc iinp 0.2u 30u 0.1u
meas dc p_low when v(inok)=$&half rise=1
meas dc p_high when v(inok)=$&half fall=1
let p_low_ua = p_low * 1e6
let p_high_ua = p_high * 1e6
set pl = "$&p_low_ua"
set ph = "$&p_high_ua"
dc iinn 0.2u 30u 0.1u
meas dc n_low when v(inok)=$&half rise=1
meas dc n_high when v(inok)=$&half fall=1
let n_low_ua = n_low * 1e6
let n_high_ua = n_high * 1e6
echo "p_low_ua = $pl"
echo "p_high_ua = $ph"
print n_low_ua n_high_ua
.endc
.end
