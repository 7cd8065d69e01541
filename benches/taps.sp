* taps: the whole IP calibrating itself from EN, its tap codes loaded through the serial pins
* (benches/taps.vec: 10 MHz, 2 ns edges, through 1 kOhm): pattern A at 20 us, during the search;
* B at 85 us, after DONE; C at 110 us, B with tap 1 stepped from 0 to 7; D at 135 us, every tap
* at 7. Each tap into its consumer, IOUT into its next stage (benches/cal_rig.inc). Prints:
*   off_search_na   the largest current at a tap's pin from pattern A's load to 0.2 us before DONE
*   settle_done_us  DONE to every tap of A's codes but 0 within 1 % of its value before B
*   settle_load_us  B's load edge to every tap of B's codes but 0 within 1 % of its value before C
*                   (a tap turned to 0 is off at once; its consumer's diode then discharges its
*                   1 pF as C n U_T / t, 1.8 nA 20 us on)
*   settle_us       the larger
*   tapK_na         each tap at pattern B, pattern_pct the largest error against code x I_OUT
*   step_iout_pct   I_OUT after C against before it; step_tap_pct the largest change of a tap
*                   other than tap 1; step_pct the larger in size
*   idd_ua          supply current, every tap at 7 (the last 5 us), VDD and the source input
.param p_late=0 n_on=1 pull=0
.include ../cells/cushion_bias.spice
.include cal_rig.inc
* the serial pins from their vectors, each edge 2 ns
acfg [cfg_clk_d cfg_data_d cfg_load_d] cfg_vectors
.model cfg_vectors d_source input_file="$ROOT/benches/taps.vec"
abr [cfg_clk_d cfg_data_d cfg_load_d] [cfg_clk_s cfg_data_s cfg_load_s] cfg_dac
.model cfg_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=2n t_fall=2n
.csparam t_a=20u t_b=85u t_c=110u t_d=135u t_end=160u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) i(vdd) v(done) v(cfg_clk) v(cfg_load) i(vtap0) i(vtap1) i(vtap2) i(vtap3) i(vtap4) i(vtap5) i(vtap6) i(vtap7) i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7)
tran 50n $&t_end
wrdata taps.txt i(vload) v(done) i(vtap0) i(vtap1) i(vtap2) i(vtap3) i(vtap4) i(vtap5) i(vtap6) i(vtap7)
let half = vdd_cs / 2
let t_done = vecmin(time * (v(done) gt half) + (t_end + 1) * (v(done) le half))
* load edges: CFG_CLK rising while CFG_LOAD is high, after each pattern's start
let ld = (v(cfg_load) gt half) * (v(cfg_clk) gt half)
let t_lb = vecmin(time * ld * (time gt t_b) + (t_end + 1) * (1 - ld * (time gt t_b)))
let t_lc = vecmin(time * ld * (time gt t_c) + (t_end + 1) * (1 - ld * (time gt t_c)))
let t_b0 = t_b - 2u
let t_c0 = t_c - 2u
let t_d0 = t_d - 2u
let t_e0 = t_end - 5u
let t_a1 = t_a + 3u
meas tran iout_b avg i(vload) from=$&t_c0 to=$&t_c
meas tran iout_c avg i(vload) from=$&t_d0 to=$&t_d
meas tran isup avg i(vdd) from=$&t_e0 to=$&t_end
let off_search = 0
let tapb = vector(8)
let settle_done = 0
let settle_load = 0
let pattern_worst = 0
let step_worst = 0
* pattern B's codes, taps 0 to 7
compose codes values 5 0 3 6 1 7 4 2
* pattern A's codes
compose codes_a values 1 4 6 3 7 0 2 5
foreach k 0 1 2 3 4 5 6 7
  let code = codes[$k]
  let code_a = codes_a[$k]
  let itap = i(vtap$k)
  meas tran fa avg i(vtap$k) from=$&t_b0 to=$&t_b
  meas tran fb avg i(vtap$k) from=$&t_c0 to=$&t_c
  meas tran fc avg i(vtap$k) from=$&t_d0 to=$&t_d
  * held off from pattern A's load to DONE
  let before = (time ge t_a1) * (time lt t_done - 0.2u)
  let m = vecmax(abs(i(vpin$k)) * before)
  if m gt off_search
    let off_search = m
  end
  * DONE to within 1 % of the value before B
  let tol = 0.01 * (abs(fa) + 1e-7 + abs(abs(fa) - 1e-7)) / 2
  let out = (abs(itap - fa) gt tol) * (time ge t_done) * (time lt t_b)
  let s = vecmax(time * out) - t_done
  if code_a gt 0
    if s gt settle_done
      let settle_done = s
    end
  end
  * B's load edge to within 1 % of the value before C
  let tol = 0.01 * (abs(fb) + 1e-7 + abs(abs(fb) - 1e-7)) / 2
  let out = (abs(itap - fb) gt tol) * (time ge t_lb) * (time lt t_c)
  let s = vecmax(time * out) - t_lb
  if code gt 0
    if s gt settle_load
      let settle_load = s
    end
  end
  * pattern B against code x I_OUT
  if code gt 0
    let e = 100 * (fb / (code * iout_b) - 1)
    if abs(e) gt abs(pattern_worst)
      let pattern_worst = e
    end
  end
  let tapb[$k] = fb * 1e9
  * C: every tap but tap 1 holds its code
  if $k ne 1
    let e = 100 * (fc / fb - 1)
    if abs(e) gt abs(step_worst)
      let step_worst = e
    end
  end
end
let off_search_na = off_search * 1e9
let settle_done_us = settle_done * 1e6
let settle_load_us = settle_load * 1e6
let settle_us = (settle_done_us + settle_load_us + abs(settle_done_us - settle_load_us)) / 2
let pattern_pct = pattern_worst
let step_iout_pct = 100 * (iout_c / iout_b - 1)
let step_tap_pct = step_worst
let step_pct = step_tap_pct
if abs(step_iout_pct) gt abs(step_tap_pct)
  let step_pct = step_iout_pct
end
let idd_ua = -isup * 1e6
let t_done_us = t_done * 1e6
let iout_na = iout_b * 1e9
let tap0_na = tapb[0]
let tap1_na = tapb[1]
let tap2_na = tapb[2]
let tap3_na = tapb[3]
let tap4_na = tapb[4]
let tap5_na = tapb[5]
let tap6_na = tapb[6]
let tap7_na = tapb[7]
print tap0_na tap1_na tap2_na tap3_na tap4_na tap5_na tap6_na tap7_na
print off_search_na settle_done_us settle_load_us settle_us pattern_pct step_iout_pct step_tap_pct step_pct idd_ua t_done_us iout_na
.endc
.end
