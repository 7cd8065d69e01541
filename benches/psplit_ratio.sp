* psplit_ratio: cb_psplit's division I_in / I_out, each output into its next stage's input device
* 10 uA sunk from the pin through a real source (1 GOhm, 1 pF); out into cb_corr's turnaround
* diode (NMOS W 4u L 40u), dump into cb_bias (NMOS W 0.3u L 4u with its 0.5 pF MIM)

vdd vdd 0 {vdd}
iin inp 0 10u
rin inp 0 1g
cin inp 0 1p
vin in inp 0

xdut in outx dumpx vdd 0 cb_psplit

vout outx outl 0
xlo outl outl 0 0 sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vdump dumpx dumpl 0
xld dumpl dumpl 0 0 sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd dumpl 0 cap_cmim w=18.3u l=18.3u

.save i(vin) i(vout) i(vdump) v(in)

.control
set num_threads=1
op
let ratio = i(vin) / i(vout)
let dump_ratio = i(vin) / i(vdump)
let pin_v = v(in)
print ratio dump_ratio pin_v
.endc
.end
