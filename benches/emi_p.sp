* emi_p: the P splitter alone under the continuous wave (R9): its output's settled DC shift,
* with its sign, and its input node's ripple. cb_psplit drives the real cb_corr (its next stage)
* and cb_bias (its dump); the correlator's other input I_B is sunk by a quiet bench source.
* vro reads the P output.
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

.param amp=50u freq=100meg t_on=5u t_run=12u
.csparam freq_hz={freq}
.csparam t_stop={t_on + t_run}

vdd vdd 0 {vdd}
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
iemp 0 inp sin(0 {amp} {freq} {t_on})
xp inp iax vcas vdd 0 cb_psplit
vro iax ia 0
iib ibn 0 100n
rib ibn 0 1g
xb vcas 0 cb_bias
xc ia ibn iout cmp vcas oe ce t0 t1 t2 t3 t4 vdd 0 cb_corr
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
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
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ts = 0.05 / freq_hz
save i(vro) v(inp)
tran $&ts $&t_stop 0 $&ts
wrdata emi.txt i(vro) v(inp)
echo $&freq_hz > emi_freq.txt
.endc
.end
