* cushion_bias: the whole IP, a 100 nA sinking bias current made of a 10 uA source input and a
* 10 uA sink input, trimmed at power-up. Technique: "A Current Generator Robust to EMI for
* Ultra-Low-Voltage ICs", Section 4 and Figure 6 (complementary splitters into a correlator).
*
* Pins: VDD VSS
*       IIN_N  takes 10 uA in (from the user's reference)
*       IIN_P  gives 10 uA out (to the user's sink)
*       IOUT   sinks 100 nA from a load at 0.3 to 0.8 V
*       CLK    1 MHz
*       EN     high starts the calibration; low resets the logic and turns IOUT off
*       DONE   high once the trim is set
* Digital pins go through kit standard cells (transistor level). Both input currents must be
* present, settled within 1 % and free of start-up transients before EN rises: the trim is found
* once, against the currents present then (the datasheet states this as a condition of use).
.include cb_nsplit.spice
.include cb_psplit.spice
.include cb_corr.spice
.include cb_bias.spice
.include cb_refmirror.spice
.include cb_cmp.spice
.include cb_logic.spice

.subckt cushion_bias VDD VSS IIN_N IIN_P IOUT CLK EN DONE
* analog core: N path (its dump to VDD, R4), P path (its dump makes vcas)
xn IIN_N ibn copy VDD VSS cb_nsplit
xp IIN_P ia vcas VDD VSS cb_psplit
xb vcas VSS cb_bias
xc ia ibn IOUT cmpn vcas out_en cmp_en t0 t1 t2 t3 t4 VDD VSS cb_corr
* calibration: reference mirror and integrating comparator
xr copy cmpn vg cal_en VDD VSS cb_refmirror
xk cmpn vg rst strobe dec cal_en VDD VSS cb_cmp
* the search logic and its kit-buffered ports
xl clk_i en_i dec inok t0 t1 t2 t3 t4 out_en cmp_en cal_en rst strobe done_i VDD VSS cb_logic
* pin buffers
xbclk clk_i CLK VDD VSS sg13g2_buf_1
xben en_i EN VDD VSS sg13g2_buf_1
xbdone DONE done_i VDD VSS sg13g2_buf_2
* inok: both input currents present. Its detector is not built yet; the input is tied high.
xtie inok VDD VSS sg13g2_tiehi
.ends cushion_bias
