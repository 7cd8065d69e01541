cushion-bias cb_cmp block bench: decisions at +-0.39 nA (a quarter trim step), then cal low
* Three comparisons with the search's timing (rst 1 us, integrate 4 us, strobe 1 us):
* di = +0.39 nA (dec_hi), -0.39 nA (dec_lo), +0.39 nA again (dec_hold, read after the strobe);
* then cal low: dec_off and the cell's supply current idd_off_na, averaged 2-5 us after cal fell.
* di is the net current into node while node sits at vg: I_REF - I_CORR including the two
* 1 GOhm resistors, whose share (vdd - 2 vg)/1 GOhm is taken from the operating point and
* added to I_CORR.
* cnode_ff: the node's capacitance, from its slope over 1 us of the first integration
* (di = 0.39 nA there).

.include ../cells/cb_cmp.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param di=0.39n
.param irc=0

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
* the cell's own supply, read by vidd
vidd vdd vddc 0

xdut node vg rst_i strobe_i dec cal_i vddc 0 cb_cmp

* dec drives a kit buffer, as in the IP; its output load about one gate and a wire
xbuf deco dec vdd 0 sg13g2_buf_1
xcparasitic_deco deco 0 cparasitic c=3f

* vg: a kit PMOS diode like the 100:1 mirror's (400/10 um in 40 fingers), fed 10 uA
xdio vg vg vdd vdd sg13_lv_pmos w=400u l=10u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
ivg vg 0 10u

* the two neighbours on node: 100 nA each way with 1 GOhm across, and their drain capacitance
* (100:1 mirror output 4/10 um PMOS: junction and overlap about 4 fF; correlator comparator
* cascode NMOS: about 3 fF)
iref vdd node 100n
rref vdd node 1g
icorr node 0 pwl(0 {100n-di+irc} 6.5u {100n-di+irc} 6.51u {100n+di+irc}
+ 12.5u {100n+di+irc} 12.51u {100n-di+irc})
rcorr node 0 1g
xcparasitic_ref node 0 cparasitic c=4f
xcparasitic_corr node 0 cparasitic c=3f

* digital inputs, ns edges through 1 kOhm: three cycles of the search (rst high 1 us,
* integrate 4 us, strobe 1 us); rst stays high after the last one, as the search leaves it;
* cal high from 0.2 us to 19 us (low at the start: the latch starts reset)
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 18u 0 18.002u {vdd})
rrst rst rst_i 1k
vstb strobe 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 12u {vdd}
+ 12.002u 0 17u 0 17.002u {vdd} 18u {vdd} 18.002u 0)
rstb strobe strobe_i 1k
vcal cal 0 pulse(0 {vdd} 0.2u 2n 2n 18.8u 100u)
rcal cal cal_i 1k

.control
set num_threads=1
save v(dec) v(node) v(vg) v(vdd) i(vidd)
op
let irc_a = (v(vdd) - 2*v(vg))/1e9
alterparam irc = $&irc_a
reset
tran 2n 24u
meas tran dec_hi find v(dec) at=5.9u
meas tran dec_lo find v(dec) at=11.9u
meas tran dec_hold find v(dec) at=18.9u
meas tran dec_off find v(dec) at=24u
meas tran idd_off avg i(vidd) from=21u to=24u
meas tran vg_v find v(vg) at=4.9u
meas tran vn1 find v(node) at=1.1u
meas tran vn2 find v(node) at=2.1u
let idd_off_na = idd_off*1e9
let cnode_ff = 0.39e-9*1e-6/(vn2 - vn1)*1e15
print idd_off_na
print cnode_ff
.endc

.end
