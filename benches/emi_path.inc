* the analog core wired as in cb_analog, with 0 V sources vro_n and vro_p reading each
* splitter's output on its way into cb_corr; cb_refmirror and cb_cmp as after DONE (cal_en low),
* code 12 with out_en. Both inputs 10 uA through 1 GOhm and 1 pF of pin; the wave (amp peak at
* freq from t_on) rides on IIN_N times wn and on IIN_P times wp. IOUT into its next stage.
.include ../cells/cb_analog.spice
.option method=trap reltol=1e-6

.param amp=50u freq=100meg t_on=2u t_run=6u
.csparam freq_hz={freq}
.csparam t_stop={t_on + t_run}

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
iemn 0 inn sin(0 {amp * wn} {freq} {t_on})
iemp 0 inp sin(0 {amp * wp} {freq} {t_on})
xn inn ibnx copy ndump 0 cb_nsplit
vro_n ibn ibnx 0
xp inp iax vcas vdd 0 cb_psplit
vro_p iax ia 0
xb vcas ndump inok vdd 0 cb_bias
xc ia ibn iout cmpn tap vcas oe ce cal t0 t1 t2 t3 t4 vdd 0 cb_corr
xtd td td vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap td tap 0
xr copy cmpn vg cal vdd 0 cb_refmirror
xk cmpn vg rst stb dec cal vdd 0 cb_cmp
.include done_state.inc
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cld ld 0 1p
vload ld iout 0
