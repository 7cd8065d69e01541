* the taps at code 0 on held lines: each tap's line at a fixed voltage, sink lines 0.55 V and
* source lines VDD / 2, read by vtapk (an off line held by its consumer's diode alone carries
* picoamperes, and an operating point at slow with reltol 1e-5 or less does not converge)
vtap0 tap0 0 0.55
vtap1 tap1 0 0.55
vtap2 tap2 0 0.55
vtap3 tap3 0 0.55
vtap4 tap4 0 {vdd / 2}
vtap5 tap5 0 {vdd / 2}
vtap6 tap6 0 {vdd / 2}
vtap7 tap7 0 {vdd / 2}
