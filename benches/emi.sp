* emi: settled DC shift of I_OUT under a continuous wave on both input branches
* The core (both splitters, the correlator, its bias) at code 12 with out_en, IOUT loaded by its
* next stage (a kit PMOS diode from VDD, read by a 0 V source). Both inputs carry 10 uA through
* 1 GOhm and 1 pF of pin; from t_on a current of amp peak at freq rides on each of them.
* The deck writes I_OUT and the input nodes to emi.txt; cushion_bias.emi prints the shift.
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

.param amp=50u freq=100meg t_on=5u t_run=25u
.csparam freq_hz={freq}
.csparam t_stop={t_on + t_run}

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
* the continuous wave, into the N input and out of the P input (the same wave on both
* branches of the user's reference), from t_on
iemn 0 inn sin(0 {amp} {freq} {t_on})
iemp 0 inp sin(0 {amp} {freq} {t_on})

xn inn ibn copy vdd 0 cb_nsplit
xp inp ia vcas vdd 0 cb_psplit
xb vcas 0 cb_bias
xc ia ibn iout cmp vcas oe ce t0 t1 t2 t3 t4 vdd 0 cb_corr
* the copy branch: its cascode's drain held by a kit PMOS diode like the mirror's
xcl copy copy vdd vdd sg13_lv_pmos w=3u l=10u m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the comparator node at a mirror-gate voltage (its cascode is off here)
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* code 12 with out_en, through 1 kOhm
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
* IOUT's next stage: a kit PMOS diode from VDD (W 3u L 10u, like a mirror input), 1 pF of wiring,
* read by vload
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ts = 0.05 / freq_hz
save i(vload) v(inn) v(inp)
tran $&ts $&t_stop 0 $&ts
wrdata emi.txt i(vload) v(inn) v(inp)
echo $&freq_hz > emi_freq.txt
.endc
.end
