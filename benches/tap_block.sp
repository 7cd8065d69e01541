* tap_block: cb_taps alone, DC: code 1 against the copy, INL, swing, supply
* vcas from its generator: cb_psplit with 10 uA out of IIN_P through 1 GOhm, its dump into
* cb_bias (the N dump 0.9 uA out of ndump through 1 GOhm, as bias_inok), its output into a kit
* NMOS diode. The tap copy: an ideal 100 nA out of tap. Sink taps 0-3 into kit PMOS diodes
* W 3u L 10u from VDD, source taps 4-7 into kit NMOS diodes W 3u L 10u, 1 pF of line each.
* Prints, tap k: r1_tk (code 1 against the copy, %), inl_tk (largest |I(c) - c I(1)| / c I(1)
* over codes 1-7, %), step_tk (least step I(c+1) - I(c) over I(1)), sw1_tk and sw7_tk (change
* over the output range at codes 1 and 7, % of the mid-range current); idd0_ua and idd7_ua
* (the cell's own supply and its sink taps' currents, all taps at code 0 and 7), off_na (the
* largest tap current at code 0); vcas, vcp, vcn, yn_mv and xp_mv (the N master unit's drain above
* VSS, the P master unit's drain below VDD) and their ratios to U_T.
.include ../cells/cb_psplit.spice
.include ../cells/cb_bias.spice
.include ../cells/cb_taps.spice

.csparam vdd_cs={vdd}
vdd vdd 0 {vdd}
* U_T, read
but ut 0 v=8.617e-5*(temper+273.15)
rut ut 0 1g
* the cell's own supply, read
vdt vdd vdt 0

* vcas generator
iinp inp 0 10u
rinp inp 0 1g
xp inp ia vcas vdd 0 cb_psplit
xia ia ia 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ind ndump 0 0.9u
rnd ndump 0 1g
xb vcas ndump inok vdd 0 cb_bias
* vcas load elsewhere: cb_corr's turnaround cascode
xlt 0 vcas 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap copy
icp tap 0 100n

* group enables, all off; alter sets them
vg0 tg0 0 0
vg1 tg1 0 0
vg2 tg2 0 0
vg3 tg3 0 0
vg4 tg4 0 0
vg5 tg5 0 0
vg6 tg6 0 0
vg7 tg7 0 0
vg8 tg8 0 0
vg9 tg9 0 0
vg10 tg10 0 0
vg11 tg11 0 0
vg12 tg12 0 0
vg13 tg13 0 0
vg14 tg14 0 0
vg15 tg15 0 0
vg16 tg16 0 0
vg17 tg17 0 0
vg18 tg18 0 0
vg19 tg19 0 0
vg20 tg20 0 0
vg21 tg21 0 0
vg22 tg22 0 0
vg23 tg23 0 0

xt tap tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15
+ tg16 tg17 tg18 tg19 tg20 tg21 tg22 tg23 t0 t1 t2 t3 t4 t5 t6 t7 vcas vdt 0 cb_taps

* sink loads: PMOS diode from VDD, 1 pF of line; vm reads the current and, for the swing, sets
* the line's voltage against the diode's
.subckt ld_sink t vdd
c1 t 0 1p
vm ld t 0
xd ld ld vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends ld_sink
* source loads: NMOS diode to VSS
.subckt ld_src t
c1 t 0 1p
vm t ld 0
xd ld ld 0 0 sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends ld_src
xl0 t0 vdd ld_sink
xl1 t1 vdd ld_sink
xl2 t2 vdd ld_sink
xl3 t3 vdd ld_sink
xl4 t4 ld_src
xl5 t5 ld_src
xl6 t6 ld_src
xl7 t7 ld_src

.control
set num_threads=1
let ic = vector(64)
let isw = vector(88)
let vln = vector(88)
let vsk = 0
let vso = 0
let it = 0
let p = 0
let k = 0
* all taps at code c, c = 0..7
let c = 0
while c < 8
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4)
  let k = 0
  while k < 8
    let v0 = b0 * vdd_cs
    let v1 = b1 * vdd_cs
    let v2 = b2 * vdd_cs
    let n0 = 3 * k
    let n1 = 3 * k + 1
    let n2 = 3 * k + 2
    alter vg$&n0 dc = $&v0
    alter vg$&n1 dc = $&v1
    alter vg$&n2 dc = $&v2
    let k = k + 1
  end
  op
  let k = 0
  while k < 8
    let ic[8 * c + k] = i(v.xl{$&k}.vm)
    let k = k + 1
  end
  if c = 0
    print v(t0) v(t4) v(xt.xt0.xc0.y) v(xt.xt0.c2) v(xt.xt4.xc0.x) v(xt.xt4.c2)
    let ut = v(ut)
    let vcas = v(vcas)
    let vcp = v(xt.vcp)
    let vcn = v(xt.vcn)
    let yn_mv = 1000 * v(xt.xnm0.y)
    let xp_mv = 1000 * (v(vdt) - v(xt.xp))
    let yn_ut = v(xt.xnm0.y) / ut
    let xp_ut = (v(vdt) - v(xt.xp)) / ut
    let tap_v = v(tap)
    let tn_v = v(xt.tn)
    let casc_n_mv = 1000 * (v(xt.tn) - v(xt.xnm0.y))
    let idd0_ua = 1e6 * (i(vdt) + ic[0] + ic[1] + ic[2] + ic[3])
    print vcas vcp vcn yn_mv xp_mv yn_ut xp_ut tap_v tn_v casc_n_mv idd0_ua
  end
  if c = 7
    let idd7_ua = 1e6 * (i(vdt) + ic[56] + ic[57] + ic[58] + ic[59])
    print idd7_ua
  end
  let c = c + 1
end
let off_na = 0
let k = 0
while k < 8
  if abs(ic[k]) * 1e9 > off_na
    let off_na = abs(ic[k]) * 1e9
  end
  let r1 = 100 * (ic[8 + k] / 100n - 1)
  let inl = 0
  let step = 10
  let c = 1
  while c < 8
    let e = 100 * abs(ic[8 * c + k] / (c * ic[8 + k]) - 1)
    if e > inl
      let inl = e
    end
    if c < 7
      let s = (ic[8 * (c + 1) + k] - ic[8 * c + k]) / ic[8 + k]
      if s < step
        let step = s
      end
    end
    let c = c + 1
  end
  echo "r1_t$&k = $&r1"
  echo "inl_t$&k = $&inl"
  echo "step_t$&k = $&step"
  let k = k + 1
end
let off_sink_na = 1e9 * ic[0]
let off_src_na = 1e9 * ic[4]
print off_na off_sink_na off_src_na

* swing: each line set through its vm, sink taps 0.3 to 0.8 V, source taps 0.3 V to VDD - 0.4 V,
* 11 points, codes 1 and 7; a second operating point corrects vm for the diode's own change
foreach code 1 7
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4)
  let k = 0
  while k < 8
    let v0 = b0 * vdd_cs
    let v1 = b1 * vdd_cs
    let v2 = b2 * vdd_cs
    let n0 = 3 * k
    let n1 = 3 * k + 1
    let n2 = 3 * k + 2
    alter vg$&n0 dc = $&v0
    alter vg$&n1 dc = $&v1
    alter vg$&n2 dc = $&v2
    let k = k + 1
  end
  let p = 0
  while p < 11
    let const.vsk = 0.3 + 0.05 * p
    let const.vso = 0.3 + (vdd_cs - 0.7) * p / 10
    let it = 0
    while it < 3
      op
      let k = 0
      while k < 8
        if k < 4
          let vmk = v(xl{$&k}.ld) - const.vsk
        else
          let vmk = const.vso - v(xl{$&k}.ld)
        end
        let const.isw[11 * k + p] = i(v.xl{$&k}.vm)
        let const.vln[11 * k + p] = v(t$&k)
        alter v.xl{$&k}.vm dc = $&vmk
        let k = k + 1
      end
      let it = it + 1
    end
    let p = p + 1
  end
  let k = 0
  while k < 8
    let imin = 1
    let imax = 0
    let verr = 0
    let p = 0
    while p < 11
      let ik = const.isw[11 * k + p]
      if ik < imin
        let imin = ik
      end
      if ik > imax
        let imax = ik
      end
      if k < 4
        let ve = abs(const.vln[11 * k + p] - 0.3 - 0.05 * p)
      else
        let ve = abs(const.vln[11 * k + p] - 0.3 - (vdd_cs - 0.7) * p / 10)
      end
      if ve > verr
        let verr = ve
      end
      let p = p + 1
    end
    let sw = 100 * (imax - imin) / const.isw[11 * k + 5]
    let verr_mv = verr * 1000
    echo "sw{$code}_t$&k = $&sw"
    echo "vset_err{$code}_t$&k = $&verr_mv"
    let k = k + 1
  end
  let k = 0
  while k < 8
    alter v.xl{$&k}.vm dc = 0
    let k = k + 1
  end
end
.endc
.end
