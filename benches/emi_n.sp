* emi_n: the N splitter alone under the wave: the settled DC shift of its output, with its sign,
* and its input node's ripple; the P input stays quiet
.param wn=1 wp=0
.include emi_path.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ts = 0.05 / freq_hz
save i(vro_n) v(inn)
tran $&ts $&t_stop 0 $&ts
wrdata emi.txt i(vro_n) v(inn)
* again at gear: the two runs' difference is the figure's floor
option method=gear
tran $&ts $&t_stop 0 $&ts
wrdata emi_gear.txt i(vro_n)
echo $&freq_hz > emi_freq.txt
.endc
.end
