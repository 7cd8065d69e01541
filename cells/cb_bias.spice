* cb_bias: the cascode bias vcas, made of cb_psplit's dump current (0.9 uA), so it costs no supply
* current of its own. No feedback amplifier and no self-biased loop: vcas exists when the P
* input current does.
*
* Ports: vcas   bias of cb_corr's output cascodes, and the node into which cb_psplit's dump
*               branch sources its 0.9 uA
*        vss
* (The detector of both input currents, inok, will join this block with its own ports.)
*
* The NMOS diode W 0.3u L 4u at 0.9 uA (strong inversion, 0.75 uA/sq) sits one V_GS of a
* cascode (W 1u L 2u at 100 nA, weak inversion) plus 0.18-0.2 V above ground at typ, slow and
* fast, so that cb_corr's output node e sits near 0.2 V: both the output device and the
* cascode stay saturated with IOUT down to 0.3 V at slow, 0 C.
* The MIM capacitor (0.5 pF, 18.3 um square, 1.5 fF/um^2) holds vcas when a cascode gate is
* switched onto it, and filters ripple that the P splitter passes on in its dump current.
.subckt cb_bias vcas vss
xd vcas vcas vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcdec vcas vss cap_cmim w=18.3u l=18.3u
xcparasitic_vcas vcas vss cparasitic c=20f
.ends cb_bias
