* input_z: the small-signal load that each input pin puts on the pickup, at the wave's frequency
* cb_analog as after DONE (code 12), inputs 10 uA through 1 GOhm with 1 pF of pin, IOUT into
* its next stage; 1 A of AC into each pin in turn. Prints, at freq:
*   cpin_n_pf, cpin_p_pf  1 / (2 pi f |Z|) of the IIN_N and IIN_P nodes, the bench's 1 pF included
*   g_atten_n             |v(IIN_N)| / |v(g)|, cb_nsplit's common gate behind its input cascode
.include ../cells/cb_analog.spice

.param freq=100meg acn=1 acp=0
.csparam freq_hz={freq}

vdd vdd 0 {vdd}
iinn vdd inn dc 10u ac {acn}
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 dc 10u ac {acp}
rinp inp 0 1g
cinp inp 0 1p
xa vdd 0 inn inp iout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 oe ce cal rst stb t0 t1 t2 t3 t4
+ tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19 tg20 tg21 tg22 tg23 dec inok cb_analog
.include done_state.inc
.include tap_lines.inc
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0

.control
set num_threads=1
save v(inn) v(inp) v(xa.xn.g)
ac lin 1 $&freq_hz $&freq_hz
let cpin_n_pf = 1e12 / (2 * pi * freq_hz * abs(v(inn)))
let g_atten_n = abs(v(inn)) / abs(v(xa.xn.g))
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
