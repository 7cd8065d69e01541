* tap_cross: settled DC shift of I_OUT and of the other taps under a continuous wave on one
* tap's line. cb_analog as after DONE; taps 0, 1 (sink) and 4 (source) at code 1, each into its
* consumer with 1 pF of line. From t_on a current of amp peak at freq rides on tap 0's line,
* its first half period at half amplitude; 8 us of wave, as tap 0's own current settles in about
* 4 us. cushion_bias.emi prints I_OUT's shift (shift_pct), tap 1's and tap 4's (the victims;
* largest_pct the largest of the three) and tap 0's own.
.include ../cells/cb_analog.spice

* shifts of a few hundredths of a percent against a limit of 1 %: gear at 1e-5
.option method=gear reltol=1e-5
* every operating point of this core needs gmin stepping: go to it at once
.option noopiter

.param amp=50u freq=100meg t_on=1u t_run=8u
.csparam freq_hz={freq}
.csparam t_stop={t_on + t_run}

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
* taps 0, 1 (sink) and 4 (source) into their consumers over 1 pF of line, read by vtapk; the
* others at code 0 on held lines
xld0 ld0 ld0 vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap0 ld0 line0 0
cld0 line0 0 1p
vpin0 line0 tap0 0
xld1 ld1 ld1 vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap1 ld1 line1 0
cld1 line1 0 1p
vpin1 line1 tap1 0
xld4 ld4 ld4 0 0 sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap4 line4 ld4 0
cld4 line4 0 1p
vpin4 tap4 line4 0
vtap2 tap2 0 0.55
vtap3 tap3 0 0.55
vtap5 tap5 0 {vdd / 2}
vtap6 tap6 0 {vdd / 2}
vtap7 tap7 0 {vdd / 2}
* taps 0, 1 and 4 at code 1 (after done_state.inc's codes)
.param c0=1 c1=1 c4=1
* the wave on tap 0's line
iem 0 line0 sin(0 {amp/2} {freq} {t_on})
iemh 0 line0 sin(0 {-amp/2} {freq} {t_on + 0.5/freq})
* IOUT's next stage
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ts = 0.05 / freq_hz
save i(vload) i(vtap0) i(vtap1) i(vtap4)
tran $&ts $&t_stop 0 $&ts
wrdata emi.txt i(vload) i(vtap0) i(vtap1) i(vtap4)
echo $&freq_hz > emi_freq.txt
.endc
.end
