* bias_inok: cb_bias alone, where inok switches as ratios of the two dumps, and vcas
* The P dump sources 0.9 uA into vcas, the N dump sinks 0.9 uA out of ndump, each a current
* source with 1 GOhm across and 1 pF of pin. vcas carries the gate of cb_corr's turnaround
* cascode; inok drives the logic's input buffer.
* One dump swept with the other at 0.9 uA: p_low, p_high are I_P / I_N where inok rises and
* falls with I_P swept; n_low, n_high are I_N / I_P with I_N swept. margin_pct, once for each
* threshold: how far it lies from equal dumps, (max(r, 1/r) - 1) * 100.
.include ../cells/cb_bias.spice

.csparam vdd_cs={vdd}
vdd vdd 0 {vdd}
* P dump: from cb_psplit's stage-2 cascodes into vcas
ipd vdd vcas 0.9u
rpd vdd vcas 1g
cpd vcas 0 1p
* N dump: out of ndump into cb_nsplit's stage-2 cascodes
ind ndump 0 0.9u
rnd ndump 0 1g
cnd ndump 0 1p
xdut vcas ndump inok vdd 0 cb_bias
* vcas load: cb_corr's turnaround cascode (W 1u L 2u)
xlt 0 vcas 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* inok into the logic's input buffer
xbuf inokb inok vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(inok) v(vcas)
let half = vdd_cs / 2
op
let vcas_v = v(vcas)
print vcas_v
dc ipd 0.09u 9u 0.005u
meas dc ip_rise when v(inok)=$&half rise=1
meas dc ip_fall when v(inok)=$&half fall=1
let p_low = ip_rise / 0.9u
let p_high = ip_fall / 0.9u
let m_pl = (1 / p_low - 1) * 100
let m_ph = (p_high - 1) * 100
set s_pl = "$&p_low"
set s_ph = "$&p_high"
set s_mpl = "$&m_pl"
set s_mph = "$&m_ph"
dc ind 0.09u 9u 0.005u
meas dc in_rise when v(inok)=$&half rise=1
meas dc in_fall when v(inok)=$&half fall=1
let n_low = in_rise / 0.9u
let n_high = in_fall / 0.9u
let m_nl = (1 / n_low - 1) * 100
let m_nh = (n_high - 1) * 100
echo "p_low = $s_pl"
echo "p_high = $s_ph"
print n_low n_high
echo "margin_pct = $s_mpl"
echo "margin_pct = $s_mph"
let margin_pct = m_nl
print margin_pct
let margin_pct = m_nh
print margin_pct
.endc
.end
