* the whole IP in its bench: VDD rises from 0 in 1 us at power-up (t = 0); both inputs 10 uA
* through 1 GOhm with 1 pF of pin; CLK 1 MHz and EN with 2 ns edges through 1 kOhm; IOUT into
* a kit PMOS diode from VDD with 1 pF, read by vload; each tap into its consumer; DONE into a
* kit buffer. Cases by parameter, set by the deck: p_late > 0, IIN_P arrives p_late
* after EN (1 us edge); n_on = 0, IIN_N absent; pull > 0, a 25 ns pull of that many amperes out
* of IIN_N at t_pull, 27 us after the nominal DONE (also when IIN_P is late). The deck includes
* the IP.
.param t_en=5u
.param t_p={t_en + p_late}
.param p_start={p_late > 0 ? 0 : 10u}
.param t_pull={t_en + p_late + 70u}
.param t_stop={pull > 0 ? t_pull + 10u : t_pull}
.csparam t_en_s={t_en}
.csparam t_p_s={p_late > 0 ? t_en + p_late : 0}
.csparam t_pull_s={t_pull}
.csparam pull_s={pull}
.csparam t_stop_s={t_stop}
.csparam vdd_cs={vdd}

vdd vdd 0 pwl(0 0 1u {vdd})
* inputs
iinn vdd iin_n {10u * n_on}
rinn vdd iin_n 1g
cinn iin_n 0 1p
iinp iin_p 0 pwl(0 {p_start} {t_p} {p_start} {t_p + 1u} 10u)
rinp iin_p 0 1g
cinp iin_p 0 1p
* pickup on IIN_N after DONE: 25 ns at full amplitude, 2 ns edges
ipull iin_n 0 pwl(0 0 {t_pull} 0 {t_pull + 2n} {pull} {t_pull + 27n} {pull} {t_pull + 29n} 0)
* clock and enable
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 1k
cclk clk 0 5f
ven en_s 0 pulse(0 {vdd} {t_en} 2n 2n 1 2)
ren en_s en 1k
cen en 0 5f
* the taps' serial pins, each from the deck's level or wave on cfg_clk_s, cfg_data_s and
* cfg_load_s through 1 kOhm
rcfgc cfg_clk_s cfg_clk 1k
ccfgc cfg_clk 0 5f
rcfgd cfg_data_s cfg_data 1k
ccfgd cfg_data 0 5f
rcfgl cfg_load_s cfg_load 1k
ccfgl cfg_load 0 5f
xdut vdd 0 iin_n iin_p iout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 clk en cfg_clk cfg_data cfg_load done cushion_bias
.include tap_loads.inc
* IOUT's next stage
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0
* DONE into a kit buffer
xdl done_l done vdd 0 sg13g2_buf_1

