* cal: the whole IP on transistors with its search logic, calibrating itself from EN
* Bench: both inputs 10 uA through 1 GOhm with 1 pF of pin, present from the start (settled
* before EN, as the pins require); CLK 1 MHz and EN with 2 ns edges through 1 kOhm into the
* pins; IOUT into its next stage, a kit PMOS diode from VDD with 1 pF, read by vload.
* Prints iout_pre_na (I_OUT at the preset code, mean over the last cycle of the preset window),
* iout_post_na (I_OUT 20-25 us after DONE), code (the kept trim), idd_ua (VDD, which also feeds
* the N input's source, mean over 20-25 us after DONE) and dec_v (the comparator's output,
* held low after calibration, R8); cushion_bias.settle adds cycles (EN to I_OUT within 1 %).
* R5: vg_settle_mv is the reference mirror's gate at the start of the first integration less its
* value 0.5 us before DONE; iref_settle_pct bounds the I_REF error that this leaves at the first
* comparison, 100 (exp(|dvg| / U_T) - 1), which holds for any weak-inversion slope factor n >= 1.
.include ../cells/cushion_bias.spice

.param t_en=5u
.csparam t_en_s={t_en}
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}
* inputs
iinn vdd iin_n 10u
rinn vdd iin_n 1g
cinn iin_n 0 1p
iinp iin_p 0 10u
rinp iin_p 0 1g
cinp iin_p 0 1p
* clock and enable: driven edges through a series resistance, a few fF of pin wiring
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 1k
cclk clk 0 5f
ven en_s 0 pulse(0 {vdd} {t_en} 2n 2n 1 2)
ren en_s en 1k
cen en 0 5f
* the IP
xdut vdd 0 iin_n iin_p iout clk en done cushion_bias
* IOUT's next stage
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0
* DONE drives a kit buffer's input
xdl done_l done vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) i(vdd) v(done) v(xdut.cmp_en) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.dec) v(xdut.vg)
tran 50n 80u
let half = vdd_cs / 2
meas tran t_cmp when v(xdut.cmp_en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let t_pre0 = t_cmp - 1u
let t_post0 = t_done + 20u
let t_post1 = t_done + 25u
meas tran ipre avg i(vload) from=$&t_pre0 to=$&t_cmp
meas tran ipost avg i(vload) from=$&t_post0 to=$&t_post1
meas tran isup avg i(vdd) from=$&t_post0 to=$&t_post1
meas tran b0 find v(xdut.t0) at=$&t_post1
meas tran b1 find v(xdut.t1) at=$&t_post1
meas tran b2 find v(xdut.t2) at=$&t_post1
meas tran b3 find v(xdut.t3) at=$&t_post1
meas tran b4 find v(xdut.t4) at=$&t_post1
meas tran dec_v find v(xdut.dec) at=$&t_post1
let t_late = t_done - 0.5u
* the first integration starts one cycle after cmp_en rises (rst falls)
let t_int = t_cmp + 1u
meas tran vg_first find v(xdut.vg) at=$&t_int
meas tran vg_late find v(xdut.vg) at=$&t_late
let iout_pre_na = ipre * 1e9
let iout_post_na = ipost * 1e9
let idd_ua = -isup * 1e6
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let done_us = t_done * 1e6
let vg_settle_mv = (vg_first - vg_late) * 1e3
* the run's temperature, in C, read from a resistor of the bench
let tc = @rinn[temp]
let ut = 8.617e-5 * (tc + 273.15)
let iref_settle_pct = 100 * (exp(abs(vg_first - vg_late) / ut) - 1)
print iout_pre_na iout_post_na code idd_ua dec_v done_us vg_settle_mv iref_settle_pct
wrdata cal.txt i(vload)
echo $&t_en_s > t_en.txt
.endc
.end
