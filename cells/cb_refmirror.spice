* cb_refmirror: the quiet reference, a 100:1 long-channel PMOS mirror of a copy of the N input,
* on only while calibrating. Output about 100 nA, sourced into the comparator node.
*
* Ports: copy  sinks the 10 uA copy from cb_nsplit (its cascoded copy branch)
*        ref   the 100:1 output, sourcing I_in/100 into the comparator node
*        vg    the mirror's gate; cb_cmp resets its node to it, so that the output works at
*              the diode's own V_SD (R3)
*        cal   digital, 0 / VDD: low opens the copy and pulls the gate to VDD
*        vdd vss
*
* Unit W 3u L 10u (the long channel of the specification, L >= 10 um). Sizing reasons:
*  - the output is one unit at 100 nA, W/L 0.3, 0.33 uA/sq: weak to moderate inversion, DIBL
*    small at L 10 um; sigma(Vt) = 2.2 mV*um / sqrt(30 um^2) = 0.40 mV, about 1.2 % of I_REF,
*    within the mismatch budget (sigma of the reference ratio near 1 %).
*  - the diode is 100 units in parallel, written as one device with m = 100: its units share all
*    four terminals, and the kit draws its mismatch as delvto / sqrt(m * W * L), which is the
*    spread of the sum of 100 independent units. Its gate, about 40 pF, slews from VDD within
*    about 2 us at 10 uA when cal rises (R5), inside the 10-cycle preset window.
* The copy switch is a PMOS (W 10u L 0.5u) in series between the diode and the copy input: on
* with V_SG = vg (0.6 V even at slow) it drops under 30 mV at 10 uA.
.subckt cb_refmirror copy ref vg cal vdd vss
xd vg vg vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xo ref vg vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* copy switch, on while cal is high
xsw vg calb copy vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* gate pull-up, on while cal is low: the mirror and its 100:1 output are off
xpu vg cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* local inverter for calb (minimum devices)
xin calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcparasitic_vg vg vdd cparasitic c=30f
xcparasitic_copy copy vdd cparasitic c=20f
xcparasitic_ref ref vdd cparasitic c=10f
.ends cb_refmirror
