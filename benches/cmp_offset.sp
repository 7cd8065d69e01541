cushion-bias cb_cmp offset bench: the current difference at which dec flips
* The set-up of cmp_block.sp and one comparison of the search (rst 1 us, integrate 4 us,
* strobe 1 us) per run; a binary search over di = I_REF - I_CORR (the net current into node
* while node sits at vg) from -3 to +3 nA in 12 steps (1.5 pA) gives ios_na: dec = 1 exactly
* when I_REF - I_CORR > ios. The deck sets no seed: under mismatch the run's sample stays
* across alterparam and reset.
* cnode_ff: the node's whole capacitance (MIM, wiring, input gate, switches, the neighbours'
* drains), from its slope over 1 us of integration with di = 1 nA, less the two resistors'
* share.

.include ../cells/cb_cmp.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param di=0
.param irc=0

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vidd vdd vddc 0

xdut node vg rst_i strobe_i dec cal_i vddc 0 cb_cmp

* dec drives a kit buffer, as in the IP
xbuf deco dec vdd 0 sg13g2_buf_1
xcparasitic_deco deco 0 cparasitic c=3f

* vg: a kit PMOS diode like the 100:1 mirror's (400/10 um in 40 fingers), fed 10 uA
xdio vg vg vdd vdd sg13_lv_pmos w=400u l=10u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
ivg vg 0 10u

* the two neighbours on node: 100 nA each way with 1 GOhm across, and their drain capacitance;
* irc (from the operating point) cancels the resistors' net current at node = vg
iref vdd node 100n
rref vdd node 1g
icorr node 0 {100n-di+irc}
rcorr node 0 1g
xcparasitic_ref node 0 cparasitic c=4f
xcparasitic_corr node 0 cparasitic c=3f

* digital inputs, ns edges through 1 kOhm: cal low for 0.2 us (the latch starts reset),
* rst high to 1 us, integrate 1-5 us, strobe 5-6 us
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rrst rst rst_i 1k
vstb strobe 0 pwl(0 0 5u 0 5.002u {vdd})
rstb strobe strobe_i 1k
vcal cal 0 pwl(0 0 0.2u 0 0.202u {vdd})
rcal cal cal_i 1k

.control
set num_threads=1
save v(dec) v(vdd) v(vg) v(node)
op
let irc_a = (v(vdd) - 2*v(vg))/1e9
alterparam irc = $&irc_a
alterparam di = 1e-9
reset
tran 2n 2.2u
meas tran vgv find v(vg) at=1.1u
meas tran vn1 find v(node) at=1.1u
meas tran vn2 find v(node) at=2.1u
let cnode_ff = (1e-9 - 2*((vn1 + vn2)/2 - vgv)/1e9)*1e-6/(vn2 - vn1)*1e15
print cnode_ff
set lo = -3e-9
set hi = 3e-9
repeat 12
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam di = $midv
  reset
  tran 2n 6u
  meas tran decv find v(dec) at=5.9u
  meas tran vddv find v(vdd) at=5.9u
  if decv > vddv/2
    set hi = $midv
  else
    set lo = $midv
  end
end
let ios_na = ($lo + $hi)/2*1e9
print ios_na
* the same figure in amps, for the mismatch bench's replay table
let ios_a = ios_na * 1e-9
echo "ios = $&ios_a" > ios.txt
.endc

.end
