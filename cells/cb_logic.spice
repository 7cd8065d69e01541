* cb_logic: rtl/cb_logic.sv (the trim search cb_sar and the taps' serial interface cb_cfg)
* in ngspice's d_cosim, run by Icarus.
* Analog pins in and out go through kit buffers (sg13g2_buf_*, transistor level): the
* deck that includes this file also includes the kit's sg13g2_stdcell.spice, and supplies
* the models and .param vdd.
* Inputs : pin -> sg13g2_buf_1 -> adc_bridge (0.3/0.7 vdd, 100 ps) -> d_cosim din
* Outputs: d_cosim dout -> dac_bridge (0 / vdd, 300 ps edges) -> sg13g2_buf_1/_2 -> pin
* d_cosim fills each vector from its MSB, so the node lists run from the top bit down:
*   din  = {cfg_load, cfg_data, cfg_clk, inok, dec, en, clk}                  (din[0] = clk)
*   dout = {tg[23:0], done, strobe, rst, cal_en, cmp_en, out_en, trim[4:0]}  (dout[0] = t0)
* (dout is two ports of rtl/cb_logic_cosim.sv, tg and the rest: Icarus' shim takes 32 bits a port)

.subckt cb_logic clk en dec inok cfg_clk cfg_data cfg_load t0 t1 t2 t3 t4 out_en cmp_en
+ cal_en rst strobe done tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14
+ tg15 tg16 tg17 tg18 tg19 tg20 tg21 tg22 tg23 vdd vss

* input buffers: square up the driven edges and present one kit gate as the pin load
xbi_clk      clk_b      clk      vdd vss sg13g2_buf_1
xbi_en       en_b       en       vdd vss sg13g2_buf_1
xbi_dec      dec_b      dec      vdd vss sg13g2_buf_1
xbi_inok     inok_b     inok     vdd vss sg13g2_buf_1
xbi_cfg_clk  cfg_clk_b  cfg_clk  vdd vss sg13g2_buf_1
xbi_cfg_data cfg_data_b cfg_data vdd vss sg13g2_buf_1
xbi_cfg_load cfg_load_b cfg_load vdd vss sg13g2_buf_1

* wire from each input buffer to the logic's first gate (estimate)
xcparasitic_clk clk_b vss cparasitic c=2f
xcparasitic_en en_b vss cparasitic c=2f
xcparasitic_dec dec_b vss cparasitic c=2f
xcparasitic_inok inok_b vss cparasitic c=2f
xcparasitic_cfg_clk cfg_clk_b vss cparasitic c=2f
xcparasitic_cfg_data cfg_data_b vss cparasitic c=2f
xcparasitic_cfg_load cfg_load_b vss cparasitic c=2f

abridge_in [cfg_load_b cfg_data_b cfg_clk_b inok_b dec_b en_b clk_b]
+ [cfg_load_d cfg_data_d cfg_clk_d inok_d dec_d en_d clk_d] cb_logic_adc
.model cb_logic_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* the logic; delay = clock-to-output of a kit flop at typ (about 0.3 ns)
alogic [cfg_load_d cfg_data_d cfg_clk_d inok_d dec_d en_d clk_d]
+ [tg23_d tg22_d tg21_d tg20_d tg19_d tg18_d tg17_d tg16_d tg15_d tg14_d tg13_d tg12_d tg11_d
+ tg10_d tg9_d tg8_d tg7_d tg6_d tg5_d tg4_d tg3_d tg2_d tg1_d tg0_d done_d strobe_d rst_d
+ cal_en_d cmp_en_d out_en_d t4_d t3_d t2_d t1_d t0_d] cb_logic_rtl
.model cb_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cb_logic.vvp"] delay=300p

abridge_out [tg23_d tg22_d tg21_d tg20_d tg19_d tg18_d tg17_d tg16_d tg15_d tg14_d tg13_d
+ tg12_d tg11_d tg10_d tg9_d tg8_d tg7_d tg6_d tg5_d tg4_d tg3_d tg2_d tg1_d tg0_d done_d
+ strobe_d rst_d cal_en_d cmp_en_d out_en_d t4_d t3_d t2_d t1_d t0_d]
+ [tg23_a tg22_a tg21_a tg20_a tg19_a tg18_a tg17_a tg16_a tg15_a tg14_a tg13_a tg12_a tg11_a
+ tg10_a tg9_a tg8_a tg7_a tg6_a tg5_a tg4_a tg3_a tg2_a tg1_a tg0_a done_a strobe_a rst_a
+ cal_en_a cmp_en_a out_en_a t4_a t3_a t2_a t1_a t0_a] cb_logic_dac
.model cb_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=300p t_fall=300p

* output buffers: buf_1 for the trim switches, the enables and the taps' cascode gates
* (a few small gates each); buf_2 for rst and strobe, which switch the comparator's reset
* device and the StrongARM's clocked devices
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
xbo_tg0    tg0    tg0_a    vdd vss sg13g2_buf_1
xbo_tg1    tg1    tg1_a    vdd vss sg13g2_buf_1
xbo_tg2    tg2    tg2_a    vdd vss sg13g2_buf_1
xbo_tg3    tg3    tg3_a    vdd vss sg13g2_buf_1
xbo_tg4    tg4    tg4_a    vdd vss sg13g2_buf_1
xbo_tg5    tg5    tg5_a    vdd vss sg13g2_buf_1
xbo_tg6    tg6    tg6_a    vdd vss sg13g2_buf_1
xbo_tg7    tg7    tg7_a    vdd vss sg13g2_buf_1
xbo_tg8    tg8    tg8_a    vdd vss sg13g2_buf_1
xbo_tg9    tg9    tg9_a    vdd vss sg13g2_buf_1
xbo_tg10   tg10   tg10_a   vdd vss sg13g2_buf_1
xbo_tg11   tg11   tg11_a   vdd vss sg13g2_buf_1
xbo_tg12   tg12   tg12_a   vdd vss sg13g2_buf_1
xbo_tg13   tg13   tg13_a   vdd vss sg13g2_buf_1
xbo_tg14   tg14   tg14_a   vdd vss sg13g2_buf_1
xbo_tg15   tg15   tg15_a   vdd vss sg13g2_buf_1
xbo_tg16   tg16   tg16_a   vdd vss sg13g2_buf_1
xbo_tg17   tg17   tg17_a   vdd vss sg13g2_buf_1
xbo_tg18   tg18   tg18_a   vdd vss sg13g2_buf_1
xbo_tg19   tg19   tg19_a   vdd vss sg13g2_buf_1
xbo_tg20   tg20   tg20_a   vdd vss sg13g2_buf_1
xbo_tg21   tg21   tg21_a   vdd vss sg13g2_buf_1
xbo_tg22   tg22   tg22_a   vdd vss sg13g2_buf_1
xbo_tg23   tg23   tg23_a   vdd vss sg13g2_buf_1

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
xcparasitic_tg0 tg0_a vss cparasitic c=2f
xcparasitic_tg1 tg1_a vss cparasitic c=2f
xcparasitic_tg2 tg2_a vss cparasitic c=2f
xcparasitic_tg3 tg3_a vss cparasitic c=2f
xcparasitic_tg4 tg4_a vss cparasitic c=2f
xcparasitic_tg5 tg5_a vss cparasitic c=2f
xcparasitic_tg6 tg6_a vss cparasitic c=2f
xcparasitic_tg7 tg7_a vss cparasitic c=2f
xcparasitic_tg8 tg8_a vss cparasitic c=2f
xcparasitic_tg9 tg9_a vss cparasitic c=2f
xcparasitic_tg10 tg10_a vss cparasitic c=2f
xcparasitic_tg11 tg11_a vss cparasitic c=2f
xcparasitic_tg12 tg12_a vss cparasitic c=2f
xcparasitic_tg13 tg13_a vss cparasitic c=2f
xcparasitic_tg14 tg14_a vss cparasitic c=2f
xcparasitic_tg15 tg15_a vss cparasitic c=2f
xcparasitic_tg16 tg16_a vss cparasitic c=2f
xcparasitic_tg17 tg17_a vss cparasitic c=2f
xcparasitic_tg18 tg18_a vss cparasitic c=2f
xcparasitic_tg19 tg19_a vss cparasitic c=2f
xcparasitic_tg20 tg20_a vss cparasitic c=2f
xcparasitic_tg21 tg21_a vss cparasitic c=2f
xcparasitic_tg22 tg22_a vss cparasitic c=2f
xcparasitic_tg23 tg23_a vss cparasitic c=2f

.ends cb_logic
