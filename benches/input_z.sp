* input_z: the small-signal load that each input pin puts on the pickup (R9), at the wave's
* frequency. The core as in the emi bench (both splitters, cb_bias, cb_corr at code 12 with
* out_en, IOUT into its next stage), the inputs at 10 uA through 1 GOhm with 1 pF of pin; an AC
* current of 1 A into each pin in turn (the other pin's AC source is 0) gives its impedance.
* Prints, at freq:
*   cpin_n_pf, cpin_p_pf  1 / (2 pi f |Z|) of the IIN_N and IIN_P nodes, the bench's 1 pF included
*   g_atten_n             |v(IIN_N)| / |v(g)|: how much less ripple cb_nsplit's common gate g,
*                         behind its input cascode, sees than its pin (cb_psplit's pin is its
*                         common gate)
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

.param freq=100meg acn=1 acp=0
.csparam freq_hz={freq}

vdd vdd 0 {vdd}
iinn vdd inn dc 10u ac {acn}
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 dc 10u ac {acp}
rinp inp 0 1g
cinp inp 0 1p
xn inn ibn copy vdd 0 cb_nsplit
xp inp ia vcas vdd 0 cb_psplit
xb vcas 0 cb_bias
* the copy into a 100:1 diode like the reference mirror's (on while calibrating)
xcl copy copy vdd vdd sg13_lv_pmos w=3u l=10u m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc ia ibn iout cmp vcas oe ce t0 t1 t2 t3 t4 vdd 0 cb_corr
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
* IOUT's next stage
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0

.control
set num_threads=1
save v(inn) v(inp) v(xn.g)
ac lin 1 $&freq_hz $&freq_hz
let cpin_n_pf = 1e12 / (2 * pi * freq_hz * abs(v(inn)))
let g_atten_n = abs(v(inn)) / abs(v(xn.g))
* kept in variables: the vectors go with this plot when the next analysis makes a new one
set cn = "$&cpin_n_pf"
set ga = "$&g_atten_n"
alterparam acn = 0
alterparam acp = 1
reset
ac lin 1 $&freq_hz $&freq_hz
let cpin_p_pf = 1e12 / (2 * pi * freq_hz * abs(v(inp)))
echo "cpin_n_pf = $cn"
echo "g_atten_n = $ga"
print cpin_p_pf
.endc
.end
