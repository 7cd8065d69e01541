* cb_logic: the search logic cb_sar (rtl/cb_sar.sv) in ngspice's d_cosim, run by Icarus.
* Analog pins in and out go through kit buffers (sg13g2_buf_*, transistor level): the
* deck that includes this file also includes the kit's sg13g2_stdcell.spice, and supplies
* the models and .param vdd.
* Inputs : pin -> sg13g2_buf_1 -> adc_bridge (0.3/0.7 vdd, 100 ps) -> d_cosim din
* Outputs: d_cosim dout -> dac_bridge (0 / vdd, 300 ps edges) -> sg13g2_buf_1/_2 -> pin
* d_cosim fills each vector from its MSB, so the node lists run from the top bit down:
*   din  = {inok, dec, en, clk}                                    (din[0] = clk)
*   dout = {done, strobe, rst, cal_en, cmp_en, out_en, trim[4:0]}  (dout[0] = trim[0] = t0)

.subckt cb_logic clk en dec inok t0 t1 t2 t3 t4 out_en cmp_en cal_en rst strobe done vdd vss

* input buffers: square up the driven edges and present one kit gate as the pin load
xbi_clk  clk_b  clk  vdd vss sg13g2_buf_1
xbi_en   en_b   en   vdd vss sg13g2_buf_1
xbi_dec  dec_b  dec  vdd vss sg13g2_buf_1
xbi_inok inok_b inok vdd vss sg13g2_buf_1

* wire from each input buffer to the logic's first gate (estimate)
xcparasitic_clk clk_b vss cparasitic c=2f
xcparasitic_en en_b vss cparasitic c=2f
xcparasitic_dec dec_b vss cparasitic c=2f
xcparasitic_inok inok_b vss cparasitic c=2f

abridge_in [inok_b dec_b en_b clk_b] [inok_d dec_d en_d clk_d] cb_logic_adc
.model cb_logic_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* the logic; delay = clock-to-output of a kit flop at typ (about 0.3 ns)
alogic [inok_d dec_d en_d clk_d] [done_d strobe_d rst_d cal_en_d cmp_en_d out_en_d t4_d t3_d t2_d t1_d t0_d] cb_sar_logic
.model cb_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cb_sar.vvp"] delay=300p

abridge_out [done_d strobe_d rst_d cal_en_d cmp_en_d out_en_d t4_d t3_d t2_d t1_d t0_d] [done_a strobe_a rst_a cal_en_a cmp_en_a out_en_a t4_a t3_a t2_a t1_a t0_a] cb_logic_dac
.model cb_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=300p t_fall=300p

* output buffers: buf_1 for the trim switches and enables (a few small gates each);
* buf_2 for rst and strobe, which switch the comparator's reset device and the
* StrongARM's clocked devices
xbo_t0     t0     t0_a     vdd vss sg13g2_buf_1
xbo_t1     t1     t1_a     vdd vss sg13g2_buf_1
xbo_t2     t2     t2_a     vdd vss sg13g2_buf_1
xbo_t3     t3     t3_a     vdd vss sg13g2_buf_1
xbo_t4     t4     t4_a     vdd vss sg13g2_buf_1
xbo_out_en out_en out_en_a vdd vss sg13g2_buf_1
xbo_cmp_en cmp_en cmp_en_a vdd vss sg13g2_buf_1
xbo_cal_en cal_en cal_en_a vdd vss sg13g2_buf_1
xbo_rst    rst    rst_a    vdd vss sg13g2_buf_2
xbo_strobe strobe strobe_a vdd vss sg13g2_buf_2
xbo_done   done   done_a   vdd vss sg13g2_buf_1

* wire from the logic's output flops to each output buffer (estimate)
xcparasitic_t0 t0_a vss cparasitic c=2f
xcparasitic_t1 t1_a vss cparasitic c=2f
xcparasitic_t2 t2_a vss cparasitic c=2f
xcparasitic_t3 t3_a vss cparasitic c=2f
xcparasitic_t4 t4_a vss cparasitic c=2f
xcparasitic_out_en out_en_a vss cparasitic c=2f
xcparasitic_cmp_en cmp_en_a vss cparasitic c=2f
xcparasitic_cal_en cal_en_a vss cparasitic c=2f
xcparasitic_rst rst_a vss cparasitic c=2f
xcparasitic_strobe strobe_a vss cparasitic c=2f
xcparasitic_done done_a vss cparasitic c=2f

.ends cb_logic
