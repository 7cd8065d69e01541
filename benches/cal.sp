* cal: the whole IP on transistors with its search logic, calibrating itself from EN
.param p_late=0 n_on=1 pull=0
.include ../cells/cushion_bias.spice
.include cal_rig.inc
* the taps' serial pins held low
vcfgc cfg_clk_s 0 0
vcfgd cfg_data_s 0 0
vcfgl cfg_load_s 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) i(vdd) v(done) v(xdut.xa.vcas) v(xdut.cmp_en) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.dec) v(xdut.xa.vg) v(xdut.inok)
tran 50n $&t_stop_s
let half = vdd_cs / 2
let t_end = t_stop_s
* first times above half: DONE, cmp_en, inok (t_end + 1 if never)
let t_done = vecmin(time * (v(done) gt half) + (t_end + 1) * (v(done) le half))
let t_cmp = vecmin(time * (v(xdut.cmp_en) gt half) + (t_end + 1) * (v(xdut.cmp_en) le half))
let t_inok = vecmin(time * (v(xdut.inok) gt half) + (t_end + 1) * (v(xdut.inok) le half))
* windows clipped to the run: preset (last cycle before cmp_en), post (20-25 us after DONE),
* end (last 5 us)
let t_cmpc = (t_cmp + t_end - abs(t_cmp - t_end)) / 2
let t_pre0 = t_cmpc - 1u
let t_post1 = t_done + 25u
let t_post1 = (t_post1 + t_end - abs(t_post1 - t_end)) / 2
let t_post0 = t_post1 - 5u
let t_end0 = t_end - 5u
let t_last = t_end - 50n
meas tran ipre avg i(vload) from=$&t_pre0 to=$&t_cmpc
meas tran ipost avg i(vload) from=$&t_post0 to=$&t_post1
meas tran isup avg i(vdd) from=$&t_post0 to=$&t_post1
meas tran iend avg i(vload) from=$&t_end0 to=$&t_end
let t_pull0 = t_pull_s - 5u
meas tran ibefore avg i(vload) from=$&t_pull0 to=$&t_pull_s
meas tran b0 find v(xdut.t0) at=$&t_post1
meas tran b1 find v(xdut.t1) at=$&t_post1
meas tran b2 find v(xdut.t2) at=$&t_post1
meas tran b3 find v(xdut.t3) at=$&t_post1
meas tran b4 find v(xdut.t4) at=$&t_post1
meas tran e0 find v(xdut.t0) at=$&t_last
meas tran e1 find v(xdut.t1) at=$&t_last
meas tran e2 find v(xdut.t2) at=$&t_last
meas tran e3 find v(xdut.t3) at=$&t_last
meas tran e4 find v(xdut.t4) at=$&t_last
meas tran dec_v find v(xdut.dec) at=$&t_post1
meas tran done_end_v find v(done) at=$&t_last
let iout_pre_na = ipre * 1e9
let iout_post_na = ipost * 1e9
let iout_end_na = iend * 1e9
let idd_ua = -isup * 1e6
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let code_end = (e0 gt half) + 2*(e1 gt half) + 4*(e2 gt half) + 8*(e3 gt half) + 16*(e4 gt half)
let t_done_us = t_done * 1e6
let code_moved = abs(code_end - code)
* I_OUT over the last 5 us against the 5 us before t_pull
let pull_back_pct = 100 * (iend / ibefore - 1)
* inok: from IIN_P's edge (or from power-up) to inok high
let inok_rise_us = (t_inok - t_p_s) * 1e6
* vcas: from IIN_P's edge (or power-up) to 99 % of its final value
meas tran vcas_end find v(xdut.xa.vcas) at=$&t_last
let t_vcas = vecmin(time * (v(xdut.xa.vcas) gt 0.99 * vcas_end) + (t_end + 1) * (v(xdut.xa.vcas) le 0.99 * vcas_end))
let vcas_rise_us = (t_vcas - t_p_s) * 1e6
* DONE low at any time after the pull: its least level from the pull to the end
let after_pull = time gt t_pull_s
let done_min_after_pull_v = vecmin(v(done) * after_pull + vdd_cs * (1 - after_pull))
* charge of reverse current out of IOUT in the 100 ns after DONE
let near_done = (time ge t_done) * (time le t_done + 100n)
let irev = near_done * (i(vload) lt 0) * i(vload)
let qrev = integ(irev)
let done_rev_fc = qrev[length(qrev) - 1] * 1e15
* reference mirror at the first integration, against its value 0.5 us before DONE
let t_late = t_post1 - 25.5u
let t_int = t_cmpc + 1u
let t_int = (t_int + t_end - abs(t_int - t_end)) / 2
meas tran vg_first find v(xdut.xa.vg) at=$&t_int
meas tran vg_late find v(xdut.xa.vg) at=$&t_late
let vg_settle_mv = (vg_first - vg_late) * 1e3
let tc = @rinn[temp]
let ut = 8.617e-5 * (tc + 273.15)
let iref_settle_pct = 100 * (exp(abs(vg_first - vg_late) / ut) - 1)
print iout_pre_na iout_post_na iout_end_na code code_end idd_ua dec_v t_done_us done_end_v
print code_moved pull_back_pct vcas_rise_us inok_rise_us done_min_after_pull_v done_rev_fc vg_settle_mv iref_settle_pct
wrdata cal.txt i(vload) v(done) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
echo $&t_en_s > t_en.txt
* settling marks for cushion_bias.settle: from DONE (valid_us), from the pull (pull_us)
let t_done_s = t_done
echo "--mark valid=$&t_done_s" > marks.txt
if pull_s > 0
  echo "--mark pull=$&t_pull_s" >> marks.txt
end
.endc
.end
