* each tap into its consumer over 1 pF of line: sink taps 0-3 into a kit PMOS diode from VDD,
* source taps 4-7 into a kit NMOS diode; vtapk reads the current that the consumer takes, vpink
* the current at the tap's pin, each positive as it flows
xld0 ld0 ld0 vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap0 ld0 line0 0
cld0 line0 0 1p
vpin0 line0 tap0 0
xld1 ld1 ld1 vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap1 ld1 line1 0
cld1 line1 0 1p
vpin1 line1 tap1 0
xld2 ld2 ld2 vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap2 ld2 line2 0
cld2 line2 0 1p
vpin2 line2 tap2 0
xld3 ld3 ld3 vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap3 ld3 line3 0
cld3 line3 0 1p
vpin3 line3 tap3 0
xld4 ld4 ld4 0 0 sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap4 line4 ld4 0
cld4 line4 0 1p
vpin4 tap4 line4 0
xld5 ld5 ld5 0 0 sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap5 line5 ld5 0
cld5 line5 0 1p
vpin5 tap5 line5 0
xld6 ld6 ld6 0 0 sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap6 line6 ld6 0
cld6 line6 0 1p
vpin6 tap6 line6 0
xld7 ld7 ld7 0 0 sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap7 line7 ld7 0
cld7 line7 0 1p
vpin7 tap7 line7 0
