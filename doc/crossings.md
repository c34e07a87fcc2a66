This file is written by benches/crossings_table.py from the runs of `make crossings`.

# Crossings of the operating range

The four sign-off corners do not cover every crossing that the operating range allows (2.7 to 3.6 V,
-40 to 125 C, process tt, ss, ff, sf and fs, passives typ, bcs and wcs). We run the shortest bench of
each block once at each crossing below, outside CI, and every figure is judged against the limit of
its row in the sign-off configuration. MET and MISSED are signoff's own verdicts from
`signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`. A run that crashed or gave
no figure reads FAILED with its reason.

The runs were made at commit 8915142. As signoff reports it, the runs simulated the schematic of
ocobpf_bias, ocobpf_buf, ocobpf_cbank, and the extracted layout of ocobpf_core.

| crossing | process | res, cap, hbt | VDD (V) | temp (C) |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | ss | wcs | 3.6 | -40 |
| ff_bcs_hot_2v7 | ff | bcs | 2.7 | 125 |
| tt_typ_hot_2v7 | tt | typ | 2.7 | 125 |
| ss_bcs_hot_2v7 | ss | bcs | 2.7 | 125 |
| ss_bcs_cold_2v7 | ss | bcs | 2.7 | -40 |
| ff_wcs_cold_3v6 | ff | wcs | 3.6 | -40 |
| ff_wcs_hot_2v7 | ff | wcs | 2.7 | 125 |
| fs_typ_hot_3v6 | fs | typ | 3.6 | 125 |

## Misses and failures

Every figure met its row at every crossing.

## Bias and core start-up (startup)

This is the bias block's bench. It times the bias and the core after VDD ramps of 1 us and 1 ms and after
EN rises, and the core after RANGE falls.

| crossing | bias_startup, us (at most 20) | core_startup, us (at most 20) | core_range_startup, us (at most 20) | note |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.08667 MET | 5.979 MET | 5.471 MET |  |
| ff_bcs_hot_2v7 | 0.05335 MET | 4.263 MET | 4.326 MET |  |
| tt_typ_hot_2v7 | 0.08762 MET | 4.93 MET | 5.116 MET |  |
| ss_bcs_hot_2v7 | 0.06409 MET | 4.125 MET | 4.317 MET |  |
| ss_bcs_cold_2v7 | 0.08164 MET | 4.314 MET | 4.197 MET |  |
| ff_wcs_cold_3v6 | 0.08432 MET | 5.962 MET | 5.443 MET |  |
| ff_wcs_hot_2v7 | 0.09863 MET | 5.836 MET | 6 MET |  |
| fs_typ_hot_3v6 | 0.08806 MET | 5.251 MET | 5.245 MET |  |

## Headroom of the signal path (op)

This bench covers the current follower, the voltage follower and the core. Its row takes the least Vds -
Vdsat over both followers and the buffer, with Itune placed for range 1 and at 50 uA, and the worst
device of each case is given beside it.

| crossing | sat_margin, mV (at least 50) | Itune placed | Itune 50 uA | note |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 83.57 MET | 83.57, xcore.x13 (xcf_ni1 xcf_ni xcf_sq1) | 86.26, xcore.x27 (xcf_dp1 xcf_dp xcf_sp1) |  |
| ff_bcs_hot_2v7 | 83.27 MET | 83.27, xcore.x81 (xcf_dp1 VCASP xcf_dp) | 107.3, xcore.x81 (xcf_dp1 VCASP xcf_dp) |  |
| tt_typ_hot_2v7 | 125.9 MET | 126.2, xcore.x13 (xcf_ni1 xcf_ni xcf_sq1) | 125.9, xcore.x10 (xvf_a xvf_vcnf VSS) |  |
| ss_bcs_hot_2v7 | 70.11 MET | 130.3, xcore.x13 (xcf_ni1 xcf_ni xcf_sq1) | 70.11, xcore.x10 (xvf_a xvf_vcnf VSS) |  |
| ss_bcs_cold_2v7 | 78.96 MET | 85.98, xcore.x13 (xcf_ni1 xcf_ni xcf_sq1) | 78.96, xcore.x10 (xvf_a xvf_vcnf VSS) |  |
| ff_wcs_cold_3v6 | 72.92 MET | 72.92, xcore.x13 (xcf_ni1 xcf_ni xcf_sq1) | 75.25, xcore.x27 (xcf_dp1 xcf_dp xcf_sp1) |  |
| ff_wcs_hot_2v7 | 118.2 MET | 118.2, xcore.x81 (xcf_dp1 VCASP xcf_dp) | 131.4, xcore.x39 (xcf_dn1 VCASN xcf_dn) |  |
| fs_typ_hot_3v6 | 117.2 MET | 117.2, xcore.x13 (xcf_ni1 xcf_ni xcf_sq1) | 144.6, xcore.x39 (xcf_dn1 VCASN xcf_dn) |  |

## Re(Zin) of the core (core)

This bench covers the followers and the core. It places Itune on each carrier with Cf on T, then reads
Re(Zin) of the core with its C bank alone, at 1.25 MHz in range 0 and at 2.5 MHz in range 1.

| crossing | core_series_r0, ohm (at least -270, at most 500) | core_series_r1, ohm (at least -270, at most 500) | Itune r0, uA | Itune r1, uA | note |
|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 161.2 MET | 199.2 MET | 19.06 | 19.96 |  |
| ff_bcs_hot_2v7 | 94.35 MET | 33.61 MET | 21.41 | 22.56 |  |
| tt_typ_hot_2v7 | 153.2 MET | 124 MET | 26.84 | 28.34 |  |
| ss_bcs_hot_2v7 | 115.6 MET | 36.35 MET | 23.72 | 25.14 |  |
| ss_bcs_cold_2v7 | 108.2 MET | 52.34 MET | 14.73 | 15.58 |  |
| ff_wcs_cold_3v6 | 149.9 MET | 195.5 MET | 17.14 | 17.96 |  |
| ff_wcs_hot_2v7 | 178.7 MET | 188.2 MET | 29.88 | 31.46 |  |
| fs_typ_hot_3v6 | 126.9 MET | 119.4 MET | 25.46 | 26.74 |  |

## f0 at the ends of the Itune span (tune)

This bench covers the C bank and the whole filter, with f0 at Itune 5 uA and 50 uA in both ranges.

| crossing | f0_r0_at_itune_min, MHz (at most 1.25) | f0_r0_at_itune_max, MHz (at least 1.25) | f0_r1_at_itune_min, MHz (at most 2.5) | f0_r1_at_itune_max, MHz (at least 2.5) | note |
|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.5459 MET | 2.141 MET | 1.065 MET | 4.131 MET |  |
| ff_bcs_hot_2v7 | 0.4871 MET | 1.993 MET | 0.9453 MET | 3.835 MET |  |
| tt_typ_hot_2v7 | 0.4302 MET | 1.73 MET | 0.8363 MET | 3.336 MET |  |
| ss_bcs_hot_2v7 | 0.4642 MET | 1.828 MET | 0.8989 MET | 3.514 MET |  |
| ss_bcs_cold_2v7 | 0.6332 MET | 2.439 MET | 1.226 MET | 4.673 MET |  |
| ff_wcs_cold_3v6 | 0.5801 MET | 2.283 MET | 1.132 MET | 4.403 MET |  |
| ff_wcs_hot_2v7 | 0.4027 MET | 1.641 MET | 0.7852 MET | 3.171 MET |  |
| fs_typ_hot_3v6 | 0.4422 MET | 1.817 MET | 0.8614 MET | 3.508 MET |  |

## Q and gain at f0 (ac)

This bench covers the C bank and the whole filter, with Itune placed on each carrier. The placed Itune is
shown beside the rows.

| crossing | q_r0 (at least 2.5, at most 5) | q_r1 (at least 2.5, at most 5) | gain_r0, dB (at least -2, at most 1) | gain_r1, dB (at least -2, at most 1) | Itune r0, uA | Itune r1, uA | note |
|---|---|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 3.933 MET | 3.967 MET | -0.605 MET | -0.6385 MET | 19.16 | 20.17 |  |
| ff_bcs_hot_2v7 | 2.853 MET | 2.968 MET | -0.2658 MET | -0.05389 MET | 21.54 | 22.83 |  |
| tt_typ_hot_2v7 | 3.396 MET | 3.536 MET | -0.5358 MET | -0.3084 MET | 26.99 | 28.66 |  |
| ss_bcs_hot_2v7 | 2.825 MET | 2.97 MET | -0.3515 MET | -0.05907 MET | 23.86 | 25.46 |  |
| ss_bcs_cold_2v7 | 2.756 MET | 2.871 MET | -0.2947 MET | -0.08671 MET | 14.81 | 15.77 |  |
| ff_wcs_cold_3v6 | 3.959 MET | 3.972 MET | -0.5504 MET | -0.6292 MET | 17.23 | 18.13 |  |
| ff_wcs_hot_2v7 | 3.99 MET | 4.102 MET | -0.754 MET | -0.6213 MET | 30.03 | 31.78 |  |
| fs_typ_hot_3v6 | 3.445 MET | 3.536 MET | -0.4081 MET | -0.2976 MET | 25.6 | 27.03 |  |

## Buffer phase margin (buf_pm)

The buffer loop is broken at the output and loaded with 200 ohm and 5 pF.

| crossing | buffer_phase_margin, deg (at least 55) | note |
|---|---|---|
| ss_wcs_cold_3v6 | 79.94 MET |  |
| ff_bcs_hot_2v7 | 71.88 MET |  |
| tt_typ_hot_2v7 | 74.42 MET |  |
| ss_bcs_hot_2v7 | 71.63 MET |  |
| ss_bcs_cold_2v7 | 72.62 MET |  |
| ff_wcs_cold_3v6 | 80.54 MET |  |
| ff_wcs_hot_2v7 | 77.22 MET |  |
| fs_typ_hot_3v6 | 75.58 MET |  |

## Run times

Wall and CPU time of each run in seconds, for signoff, ngspice and the post step together. Three
runs shared the machine at a time.

| bench | ss_wcs_cold_3v6 | ff_bcs_hot_2v7 | tt_typ_hot_2v7 | ss_bcs_hot_2v7 | ss_bcs_cold_2v7 | ff_wcs_cold_3v6 | ff_wcs_hot_2v7 | fs_typ_hot_3v6 |
|---|---|---|---|---|---|---|---|---|
| startup | 594.0 / 567.3 | 431.2 / 408.6 | 465.4 / 443.4 | 383.1 / 381.9 | 522.6 / 521.5 | 468.8 / 469.4 | 381.8 / 382.5 | 360.3 / 361.2 |
| op | 78.0 / 78.5 | 65.3 / 65.8 | 71.4 / 71.9 | 69.3 / 69.9 | 88.1 / 88.7 | 70.3 / 71.0 | 74.2 / 74.8 | 67.2 / 67.7 |
| core | 75.3 / 75.9 | 46.4 / 46.9 | 59.3 / 59.9 | 69.8 / 70.4 | 98.1 / 98.5 | 56.0 / 56.5 | 56.0 / 56.5 | 47.3 / 47.2 |
| tune | 34.5 / 34.1 | 23.7 / 23.6 | 31.4 / 31.4 | 27.3 / 27.5 | 32.8 / 33.0 | 30.6 / 30.6 | 25.7 / 25.8 | 31.6 / 31.6 |
| ac | 65.6 / 65.6 | 55.2 / 55.3 | 59.9 / 60.1 | 64.3 / 64.7 | 76.3 / 76.6 | 61.1 / 61.5 | 61.9 / 62.2 | 54.2 / 54.5 |
| buf_pm | 1.5 / 1.8 | 1.6 / 1.8 | 1.1 / 1.4 | 1.1 / 1.4 | 1.4 / 1.7 | 1.5 / 1.8 | 1.4 / 1.8 | 1.5 / 1.7 |
