# cushion-bias: crossings of the specified ranges

Written by `benches/crossings.py` (`make crossings`) on commit 0744913; each block's shortest bench, every block extracted. Corners: typ (tt, 1.2 V, 27 C); slow_cold (ss, 1.08 V, 0 C, res/cap wcs); fast_lowv (ff, 1.08 V, 70 C, res/cap bcs); ff_wcs (ff, 1.32 V, 70 C, res/cap wcs); ss_bcs (ss, 1.08 V, 0 C, res/cap bcs).

## nsplit_ratio

- `signoff sim signoff/crossings/crossings.toml nsplit_ratio --corner typ`
  - nsplit_ratio typ: iin_ua=10.001, iout_na=100.16, ratio=99.841, copy_ratio=1.0001, dvds_copy_mv=0.16504, pin_v=0.6251
  - row nsplit_ratio, met: 99.84082 (at least 98, at most 102) at typ
- `signoff sim signoff/crossings/crossings.toml nsplit_ratio --corner slow_cold`
  - nsplit_ratio slow_cold: iin_ua=10, iout_na=98.094, ratio=101.94, copy_ratio=0.99991, dvds_copy_mv=-0.19907, pin_v=0.80635
  - row nsplit_ratio, met: 101.9429 (at least 98, at most 102) at slow_cold
- `signoff sim signoff/crossings/crossings.toml nsplit_ratio --corner fast_lowv`
  - nsplit_ratio fast_lowv: iin_ua=10.001, iout_na=100.87, ratio=99.134, copy_ratio=1.0002, dvds_copy_mv=0.56649, pin_v=0.4062
  - row nsplit_ratio, met: 99.13358 (at least 98, at most 102) at fast_lowv
- `signoff sim signoff/crossings/crossings.toml nsplit_ratio --corner ff_wcs`
  - nsplit_ratio ff_wcs: iin_ua=10.001, iout_na=101.32, ratio=98.697, copy_ratio=1.0004, dvds_copy_mv=0.80879, pin_v=0.4062
  - row nsplit_ratio, met: 98.69705 (at least 98, at most 102) at ff_wcs
- `signoff sim signoff/crossings/crossings.toml nsplit_ratio --corner ss_bcs`
  - nsplit_ratio ss_bcs: iin_ua=10, iout_na=98.094, ratio=101.94, copy_ratio=0.99991, dvds_copy_mv=-0.19907, pin_v=0.80635
  - row nsplit_ratio, met: 101.9429 (at least 98, at most 102) at ss_bcs

## psplit_ratio

- `signoff sim signoff/crossings/crossings.toml psplit_ratio --corner typ`
  - psplit_ratio typ: ratio=100.73, dump_ratio=11.199, pin_v=0.80636
  - row psplit_ratio, met: 100.728 (at least 98, at most 102) at typ
- `signoff sim signoff/crossings/crossings.toml psplit_ratio --corner slow_cold`
  - psplit_ratio slow_cold: ratio=101.35, dump_ratio=11.274, pin_v=0.62558
  - row psplit_ratio, met: 101.3467 (at least 98, at most 102) at slow_cold
- `signoff sim signoff/crossings/crossings.toml psplit_ratio --corner fast_lowv`
  - psplit_ratio fast_lowv: ratio=99.915, dump_ratio=11.112, pin_v=0.76154
  - row psplit_ratio, met: 99.91477 (at least 98, at most 102) at fast_lowv
- `signoff sim signoff/crossings/crossings.toml psplit_ratio --corner ff_wcs`
  - psplit_ratio ff_wcs: ratio=99.918, dump_ratio=11.107, pin_v=1.0015
  - row psplit_ratio, met: 99.91763 (at least 98, at most 102) at ff_wcs
- `signoff sim signoff/crossings/crossings.toml psplit_ratio --corner ss_bcs`
  - psplit_ratio ss_bcs: ratio=101.35, dump_ratio=11.274, pin_v=0.62558
  - row psplit_ratio, met: 101.3467 (at least 98, at most 102) at ss_bcs

## corr_kcc

- `signoff sim signoff/crossings/crossings.toml corr_kcc --corner typ`
  - corr_kcc typ: kcc=2.0162, iout_na=101.72
  - row corr_kcc, met: 2.016185 (at least 1.58, at most 2.42) at typ
- `signoff sim signoff/crossings/crossings.toml corr_kcc --corner slow_cold`
  - corr_kcc slow_cold: kcc=1.9989, iout_na=100.67
  - row corr_kcc, met: 1.998909 (at least 1.58, at most 2.42) at slow_cold
- `signoff sim signoff/crossings/crossings.toml corr_kcc --corner fast_lowv`
  - corr_kcc fast_lowv: kcc=2.0283, iout_na=102.29
  - row corr_kcc, met: 2.028336 (at least 1.58, at most 2.42) at fast_lowv
- `signoff sim signoff/crossings/crossings.toml corr_kcc --corner ff_wcs`
  - corr_kcc ff_wcs: kcc=2.0365, iout_na=102.95
  - row corr_kcc, met: 2.036493 (at least 1.58, at most 2.42) at ff_wcs
- `signoff sim signoff/crossings/crossings.toml corr_kcc --corner ss_bcs`
  - corr_kcc ss_bcs: kcc=1.9989, iout_na=100.67
  - row corr_kcc, met: 1.998909 (at least 1.58, at most 2.42) at ss_bcs

## inok_threshold

- `signoff sim signoff/crossings/crossings.toml inok_threshold --corner typ`
  - inok_threshold typ: p_low=4.1558e-06, p_high=1.915e-05, n_low=5.7497e-06, n_high=2.0872e-05, p_low_ua=4.1558, p_high_ua=19.15, n_low_ua=5.7497, n_high_ua=20.872
  - row inok_p_low, met: 4.15582 uA (at least 2.5, at most 7.5) at typ
- `signoff sim signoff/crossings/crossings.toml inok_threshold --corner slow_cold`
  - inok_threshold slow_cold: p_low=3.95e-06, p_high=1.835e-05, n_low=5.95e-06, n_high=2.1654e-05, p_low_ua=3.95, p_high_ua=18.35, n_low_ua=5.95, n_high_ua=21.654
  - row inok_p_low, met: 3.94998 uA (at least 2.5, at most 7.5) at slow_cold
- `signoff sim signoff/crossings/crossings.toml inok_threshold --corner fast_lowv`
  - inok_threshold fast_lowv: p_low=4.9537e-06, p_high=1.9752e-05, n_low=5.65e-06, n_high=1.8848e-05, p_low_ua=4.9537, p_high_ua=19.752, n_low_ua=5.65, n_high_ua=18.848
  - row inok_p_low, met: 4.95369 uA (at least 2.5, at most 7.5) at fast_lowv
- `signoff sim signoff/crossings/crossings.toml inok_threshold --corner ff_wcs`
  - inok_threshold ff_wcs: p_low=4.9763e-06, p_high=1.975e-05, n_low=5.65e-06, n_high=1.8806e-05, p_low_ua=4.9763, p_high_ua=19.75, n_low_ua=5.65, n_high_ua=18.806
  - row inok_p_low, met: 4.97626 uA (at least 2.5, at most 7.5) at ff_wcs
- `signoff sim signoff/crossings/crossings.toml inok_threshold --corner ss_bcs`
  - inok_threshold ss_bcs: p_low=3.95e-06, p_high=1.835e-05, n_low=5.95e-06, n_high=2.1654e-05, p_low_ua=3.95, p_high_ua=18.35, n_low_ua=5.95, n_high_ua=21.654
  - row inok_p_low, met: 3.94998 uA (at least 2.5, at most 7.5) at ss_bcs

## refmirror

- `signoff sim signoff/crossings/crossings.toml refmirror --corner typ`
  - refmirror typ: dvds_copy_mv=0.15008, dvsd_ref_mv=0.00016554, ref_ratio_err_pct=0.0023625, iref_na=100
  - row ref_ratio, met: 0.002362517 % (at least -0.5, at most 0.5) at typ
- `signoff sim signoff/crossings/crossings.toml refmirror --corner slow_cold`
  - refmirror slow_cold: dvds_copy_mv=-0.59721, dvsd_ref_mv=-0.35543, ref_ratio_err_pct=-0.051188, iref_na=99.949
  - row ref_ratio, met: -0.05118802 % (at least -0.5, at most 0.5) at slow_cold
- `signoff sim signoff/crossings/crossings.toml refmirror --corner fast_lowv`
  - refmirror fast_lowv: dvds_copy_mv=0.54644, dvsd_ref_mv=0.024186, ref_ratio_err_pct=0.024315, iref_na=100.02
  - row ref_ratio, met: 0.02431479 % (at least -0.5, at most 0.5) at fast_lowv
- `signoff sim signoff/crossings/crossings.toml refmirror --corner ff_wcs`
  - refmirror ff_wcs: dvds_copy_mv=0.79983, dvsd_ref_mv=0.016223, ref_ratio_err_pct=0.048371, iref_na=100.05
  - row ref_ratio, met: 0.04837094 % (at least -0.5, at most 0.5) at ff_wcs
- `signoff sim signoff/crossings/crossings.toml refmirror --corner ss_bcs`
  - refmirror ss_bcs: dvds_copy_mv=-0.59721, dvsd_ref_mv=-0.35543, ref_ratio_err_pct=-0.051188, iref_na=99.949
  - row ref_ratio, met: -0.05118802 % (at least -0.5, at most 0.5) at ss_bcs

## cmp_block

- `signoff sim signoff/crossings/crossings.toml cmp_block --corner typ`
  - cmp_block typ: dec_hi=1.2, dec_lo=6.9793e-08, dec_hold=1.2, dec_off=6.9798e-08, idd_off=6.5636e-10, vg_v=0.80686, vn1=0.80664, vn2=0.81194, idd_off_na=0.65636, cnode_ff=73.609
  - row cmp_dec_hi, met: 1.2 V (at least 0.9) at typ
  - row cmp_dec_lo, met: 6.97929e-08 V (at most 0.1) at typ
  - row cmp_dec_off, met: 6.979768e-08 V (at most 0.1) at typ
- `signoff sim signoff/crossings/crossings.toml cmp_block --corner slow_cold`
  - cmp_block slow_cold: dec_hi=1.08, dec_lo=4.611e-09, dec_hold=1.08, dec_off=4.611e-09, idd_off=8.4983e-11, vg_v=0.62604, vn1=0.62585, vn2=0.63073, idd_off_na=0.084983, cnode_ff=79.82
  - row cmp_dec_hi, met: 1.08 V (at least 0.9) at slow_cold
  - row cmp_dec_lo, met: 4.610999e-09 V (at most 0.1) at slow_cold
  - row cmp_dec_off, met: 4.61096e-09 V (at most 0.1) at slow_cold
- `signoff sim signoff/crossings/crossings.toml cmp_block --corner fast_lowv`
  - cmp_block fast_lowv: dec_hi=1.08, dec_lo=2.7569e-06, dec_hold=1.08, dec_off=2.7569e-06, idd_off=1.5787e-08, vg_v=0.762, vn1=0.76184, vn2=0.76762, idd_off_na=15.787, cnode_ff=67.43
  - row cmp_dec_hi, met: 1.079999 V (at least 0.9) at fast_lowv
  - row cmp_dec_lo, met: 2.756943e-06 V (at most 0.1) at fast_lowv
  - row cmp_dec_off, met: 2.756876e-06 V (at most 0.1) at fast_lowv
- `signoff sim signoff/crossings/crossings.toml cmp_block --corner ff_wcs`
  - cmp_block ff_wcs: dec_hi=1.32, dec_lo=2.7172e-06, dec_hold=1.32, dec_off=2.7171e-06, idd_off=1.9672e-08, vg_v=1.002, vn1=1.0018, vn2=1.0067, idd_off_na=19.672, cnode_ff=79.478
  - row cmp_dec_hi, met: 1.319999 V (at least 0.9) at ff_wcs
  - row cmp_dec_lo, met: 2.717193e-06 V (at most 0.1) at ff_wcs
  - row cmp_dec_off, met: 2.717128e-06 V (at most 0.1) at ff_wcs
- `signoff sim signoff/crossings/crossings.toml cmp_block --corner ss_bcs`
  - cmp_block ss_bcs: dec_hi=1.08, dec_lo=4.611e-09, dec_hold=1.08, dec_off=4.611e-09, idd_off=8.4976e-11, vg_v=0.62604, vn1=0.6258, vn2=0.63157, idd_off_na=0.084976, cnode_ff=67.618
  - row cmp_dec_hi, met: 1.08 V (at least 0.9) at ss_bcs
  - row cmp_dec_lo, met: 4.610999e-09 V (at most 0.1) at ss_bcs
  - row cmp_dec_off, met: 4.610959e-09 V (at most 0.1) at ss_bcs
