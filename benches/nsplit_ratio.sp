* nsplit_ratio: cb_nsplit's division ratio I_in / I_out, each output into its next stage's diode
.include ../cells/cb_nsplit.spice

vdd vdd 0 {vdd}
* the sink input: 10 uA with 1 GOhm across and 1 pF of pin, read on its way in
iin vdd ins 10u
rin vdd ins 1g
vin ins in 0
cin in 0 1p
xdut in outx copyx vdd 0 cb_nsplit
* out into cb_corr's outer PMOS diode B (32 units of W 0.3u L 10u)
vout outd outx 0
xlo outd outd vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* copy into the reference mirror's diode (100 units of W 3u L 10u)
vcopy copyd copyx 0
xlc copyd copyd vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.control
set num_threads=1
save i(vin) i(vout) i(vcopy) v(xdut.cx) v(xdut.g) v(in)
op
let iin_ua = i(vin) * 1e6
let iout_na = i(vout) * 1e9
let ratio = 10e-6 / i(vout)
let copy_ratio = i(vcopy) / i(vin)
* the copy's drain against the diode's
let dvds_copy_mv = (v(xdut.cx) - v(xdut.g)) * 1e3
let pin_v = v(in)
print iin_ua iout_na ratio copy_ratio dvds_copy_mv pin_v
.endc
.end
