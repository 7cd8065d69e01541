* emi: settled DC shift of I_OUT under a continuous wave on both input branches
* cb_analog as after DONE: code 12 with out_en, cal_en, cmp_en, rst and strobe low (the
* reference mirror and the comparator off, the copy branch idle). Both inputs 10 uA through
* 1 GOhm and 1 pF of pin; from t_on a current of amp peak at freq rides on each of them, its first
* half period at half amplitude, so that the start leaves no net charge on the pins. IOUT into a
* kit PMOS diode from VDD, read by vload. cushion_bias.emi prints the shift from emi.txt: the
* last 100 periods against the 100 before t_on (5.5 us of wave: at typ within 0.001 % of I_OUT
* of a 12 us wave).
.include ../cells/cb_analog.spice

* a shift of a few thousandths of a percent: at reltol 1e-4 the simulator's floor is near 0.1 %
* of I_OUT (doc/model_range.md); trapezoidal at 1e-6 agrees with gear and a halved step
.option method=trap reltol=1e-6

.param amp=50u freq=100meg t_on=1u t_run=5.5u
.csparam freq_hz={freq}
.csparam t_stop={t_on + t_run}

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
* the wave, into the N input and out of the P input, from t_on; half amplitude for half a period
iemn 0 inn sin(0 {amp/2} {freq} {t_on})
iemnh 0 inn sin(0 {-amp/2} {freq} {t_on + 0.5/freq})
iemp 0 inp sin(0 {amp/2} {freq} {t_on})
iemph 0 inp sin(0 {-amp/2} {freq} {t_on + 0.5/freq})
xa vdd 0 inn inp iout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 oe ce cal rst stb t0 t1 t2 t3 t4
+ tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19 tg20 tg21 tg22 tg23 dec inok cb_analog
.include done_state.inc
.include tap_lines.inc
* IOUT's next stage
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
