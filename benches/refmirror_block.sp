* refmirror_block: cb_refmirror alone, I_REF / I_IN against 1/100 with the comparator holding
* the output at vg, then cal low
* copy sinks 10 uA (cb_nsplit's cascoded copy) with 1 GOhm across and 1 pF of pin, read on its
* way out; cal high through 1 kOhm. ref drives the comparator node: cb_cmp's reset pair (kit
* NMOS and PMOS W 0.3u L 0.13u, rst high) ties it to vg, and cb_corr's output mirror with its
* comparator cascode sinks 100 nA from it. I_REF read by a 0 V source before the node.
* Prints iin_ua, iref_na, ref_ratio_err_pct = 100 * (100 * I_REF / I_IN - 1), dvsd_ref_mv =
* V_SD(output) - V_SG(diode), and iref_off_na with cal low.
.include ../cells/cb_refmirror.spice

vdd vdd 0 {vdd}
* copy: 10 uA out of the pin
vin copy cps 0
iin cps 0 10u
rin cps 0 1g
cin copy 0 1p
* cal through 1 kOhm
vcal cal_s 0 {vdd}
rcal cal_s cal 1k
xdut copy refx vg cal vdd 0 cb_refmirror
vref refx node 0
* reset pair, rst high: sw at VDD, swb at 0, each through 1 kOhm
vsw sw_s 0 {vdd}
rsw sw_s sw 1k
vswb swb_s 0 0
rswb swb_s swb 1k
xsn node sw vg 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp node swb vg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* I_CORR: 100 nA with 1 GOhm across into cb_corr's output mirror as drawn, an NMOS diode
* W 3u L 10u under a diode-connected cascode W 1u L 16u; the output device's cascode, gate on
* the diode cascode's top, sinks it from the node
icr vdd dc 100n
rcr vdd dc 1g
xmc dc dc ds 0 sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd ds ds 0 0 sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmo e ds 0 0 sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcc node dc e 0 sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vin) i(vref) v(vdd) v(vg) v(node) v(copy)
op
let iin_ua = i(vin) * 1e6
let iref_na = i(vref) * 1e9
let ref_ratio_err_pct = 100 * (100 * i(vref) / i(vin) - 1)
let dvsd_ref_mv = (v(vg) - v(node)) * 1e3
let vsg_mv = (v(vdd) - v(vg)) * 1e3
print iin_ua iref_na ref_ratio_err_pct dvsd_ref_mv vsg_mv
* cal low: the switch opens and the copy's sink, in triode in the IP, carries nothing
alter vcal dc=0
alter iin dc=0
op
let iref_off_na = i(vref) * 1e9
let vg_off_mv = (v(vdd) - v(vg)) * 1e3
print iref_off_na vg_off_mv v(copy)
.endc
.end
