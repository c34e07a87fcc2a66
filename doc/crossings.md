This file is written by benches/crossings_table.py from the runs of `make crossings`.

# Crossings of the operating range

The four sign-off corners do not cover every crossing that the operating range allows (2.7 to 3.6 V,
-40 to 125 C, process tt, ss, ff, sf and fs, passives typ, bcs and wcs). We run the shortest bench of
each block once at each crossing below, outside CI, and every figure is judged against the limit of
its row in the sign-off configuration. MET and MISSED are signoff's own verdicts from
`signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`. A run that crashed or gave
no figure reads FAILED with its reason.

The runs were made at commit e812b3f. As signoff reports it, the runs simulated the schematic of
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

- ff_bcs_hot_2v7, core: core_series_r0 -278.1 ohm missed (at least -270, at most 500)
- ff_bcs_hot_2v7, core: core_series_r1 -584.4 ohm missed (at least -270, at most 500)
- tt_typ_hot_2v7, core: core_series_r1 -458.9 ohm missed (at least -270, at most 500)
- ss_bcs_hot_2v7, core: core_series_r0 -303.9 ohm missed (at least -270, at most 500)
- ss_bcs_hot_2v7, core: core_series_r1 -707.9 ohm missed (at least -270, at most 500)
- fs_typ_hot_3v6, core: core_series_r1 -426.3 ohm missed (at least -270, at most 500)

## Bias and core start-up (startup)

This is the bias block's bench. It times the bias and the core after VDD ramps of 1 us and 1 ms and after
EN rises, and the core after RANGE falls.

| crossing | bias_startup, us (at most 20) | core_startup, us (at most 20) | core_range_startup, us (at most 20) | note |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.08499 MET | 5.672 MET | 4.585 MET |  |
| ff_bcs_hot_2v7 | 0.05348 MET | 4.307 MET | 3.194 MET |  |
| tt_typ_hot_2v7 | 0.08712 MET | 4.967 MET | 3.664 MET |  |
| ss_bcs_hot_2v7 | 0.06417 MET | 4.138 MET | 3.329 MET |  |
| ss_bcs_cold_2v7 | 0.08077 MET | 3.898 MET | 2.914 MET |  |
| ff_wcs_cold_3v6 | 0.08449 MET | 5.693 MET | 4.32 MET |  |
| ff_wcs_hot_2v7 | 0.1001 MET | 5.955 MET | 4.411 MET |  |
| fs_typ_hot_3v6 | 0.09139 MET | 5.253 MET | 3.954 MET |  |

## Headroom of the signal path (op)

This bench covers the current follower, the voltage follower and the core. Its row takes the least Vds -
Vdsat over both followers and the buffer, with Itune placed for range 1 and at 50 uA, and the worst
device of each case is given beside it.

| crossing | sat_margin, mV (at least 50) | Itune placed | Itune 50 uA | note |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 83 MET | 83, xcore.x20 (xcf_sq1 xcf_ni xcf_ni1) | 86.2, xcore.x40 (xcf_dp1 xcf_dp xcf_sp1) |  |
| ff_bcs_hot_2v7 | 82.99 MET | 82.99, xcore.x5 (xcf_dp VCASP xcf_dp1) | 105.5, xcore.x39 (xcf_dn VCASN xcf_dn1) |  |
| tt_typ_hot_2v7 | 124.9 MET | 124.9, xcore.x20 (xcf_sq1 xcf_ni xcf_ni1) | 125.9, xcore.x65 (VSS xvf_vcn xvf_a) |  |
| ss_bcs_hot_2v7 | 70.08 MET | 129.1, xcore.x20 (xcf_sq1 xcf_ni xcf_ni1) | 70.08, xcore.x65 (VSS xvf_vcn xvf_a) |  |
| ss_bcs_cold_2v7 | 78.91 MET | 85.23, xcore.x20 (xcf_sq1 xcf_ni xcf_ni1) | 78.91, xcore.x65 (VSS xvf_vcn xvf_a) |  |
| ff_wcs_cold_3v6 | 72.31 MET | 72.31, xcore.x20 (xcf_sq1 xcf_ni xcf_ni1) | 75.13, xcore.x40 (xcf_dp1 xcf_dp xcf_sp1) |  |
| ff_wcs_hot_2v7 | 117.1 MET | 117.1, xcore.x5 (xcf_dp VCASP xcf_dp1) | 127.5, xcore.x39 (xcf_dn VCASN xcf_dn1) |  |
| fs_typ_hot_3v6 | 116 MET | 116, xcore.x20 (xcf_sq1 xcf_ni xcf_ni1) | 146.1, xcore.x8 (xcf_ni1 VCASN xcf_ni) |  |

## Re(Zin) of the core (core)

This bench covers the followers and the core. It reads Re(Zin) of the core with its C bank at Itune 18
uA, at 1.25 MHz in range 0 and at 2.5 MHz in range 1.

| crossing | core_series_r0, ohm (at least -270, at most 500) | core_series_r1, ohm (at least -270, at most 500) | note |
|---|---|---|---|
| ss_wcs_cold_3v6 | 30.14 MET | 130.5 MET |  |
| ff_bcs_hot_2v7 | -278.1 MISSED | -584.4 MISSED |  |
| tt_typ_hot_2v7 | -202.7 MET | -458.9 MISSED |  |
| ss_bcs_hot_2v7 | -303.9 MISSED | -707.9 MISSED |  |
| ss_bcs_cold_2v7 | -77.75 MET | -159.3 MET |  |
| ff_wcs_cold_3v6 | 20.23 MET | 123.1 MET |  |
| ff_wcs_hot_2v7 | -78.6 MET | -156 MET |  |
| fs_typ_hot_3v6 | -231.1 MET | -426.3 MISSED |  |

## f0 at the ends of the Itune span (tune)

This bench covers the C bank and the whole filter, with f0 at Itune 5 uA and 50 uA in both ranges.

| crossing | f0_r0_at_itune_min, MHz (at most 1.25) | f0_r0_at_itune_max, MHz (at least 1.25) | f0_r1_at_itune_min, MHz (at most 2.5) | f0_r1_at_itune_max, MHz (at least 2.5) | note |
|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.5491 MET | 2.16 MET | 1.074 MET | 4.191 MET |  |
| ff_bcs_hot_2v7 | 0.4901 MET | 2.014 MET | 0.9535 MET | 3.891 MET |  |
| tt_typ_hot_2v7 | 0.4325 MET | 1.745 MET | 0.8428 MET | 3.379 MET |  |
| ss_bcs_hot_2v7 | 0.4666 MET | 1.839 MET | 0.906 MET | 3.55 MET |  |
| ss_bcs_cold_2v7 | 0.6374 MET | 2.465 MET | 1.237 MET | 4.748 MET |  |
| ff_wcs_cold_3v6 | 0.5838 MET | 2.305 MET | 1.143 MET | 4.473 MET |  |
| ff_wcs_hot_2v7 | 0.4048 MET | 1.656 MET | 0.7912 MET | 3.215 MET |  |
| fs_typ_hot_3v6 | 0.4446 MET | 1.833 MET | 0.8681 MET | 3.555 MET |  |

## Q and gain at f0 (ac)

This bench covers the C bank and the whole filter, with Itune placed on each carrier. The placed Itune is
shown beside the rows.

| crossing | q_r0 (at least 2.5, at most 5) | q_r1 (at least 2.5, at most 5) | gain_r0, dB (at least -2, at most 1) | gain_r1, dB (at least -2, at most 1) | Itune r0, uA | Itune r1, uA | note |
|---|---|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 4.114 MET | 4.027 MET | -0.2039 MET | -0.4932 MET | 18.91 | 19.79 |  |
| ff_bcs_hot_2v7 | 3.029 MET | 3.215 MET | 0.2636 MET | 0.6426 MET | 21.24 | 22.37 |  |
| tt_typ_hot_2v7 | 3.573 MET | 3.705 MET | -0.08112 MET | 0.1106 MET | 26.63 | 28.09 |  |
| ss_bcs_hot_2v7 | 2.983 MET | 3.189 MET | 0.1349 MET | 0.5623 MET | 23.56 | 24.98 |  |
| ss_bcs_cold_2v7 | 2.912 MET | 3.082 MET | 0.1957 MET | 0.5335 MET | 14.61 | 15.46 |  |
| ff_wcs_cold_3v6 | 4.168 MET | 4.069 MET | -0.09375 MET | -0.3942 MET | 16.99 | 17.74 |  |
| ff_wcs_hot_2v7 | 4.153 MET | 4.131 MET | -0.3941 MET | -0.5383 MET | 29.62 | 31.12 |  |
| fs_typ_hot_3v6 | 3.644 MET | 3.733 MET | 0.0915 MET | 0.1855 MET | 25.25 | 26.5 |  |

## Buffer phase margin (buf_pm)

The buffer loop is broken at the output and loaded with 200 ohm and 5 pF.

| crossing | buffer_phase_margin, deg (at least 55) | note |
|---|---|---|
| ss_wcs_cold_3v6 | 79.95 MET |  |
| ff_bcs_hot_2v7 | 71.89 MET |  |
| tt_typ_hot_2v7 | 74.42 MET |  |
| ss_bcs_hot_2v7 | 71.63 MET |  |
| ss_bcs_cold_2v7 | 72.62 MET |  |
| ff_wcs_cold_3v6 | 80.55 MET |  |
| ff_wcs_hot_2v7 | 77.22 MET |  |
| fs_typ_hot_3v6 | 75.58 MET |  |

## Run times

Wall and CPU time of each run in seconds, for signoff, ngspice and the post step together. Three
runs shared the machine at a time.

| bench | ss_wcs_cold_3v6 | ff_bcs_hot_2v7 | tt_typ_hot_2v7 | ss_bcs_hot_2v7 | ss_bcs_cold_2v7 | ff_wcs_cold_3v6 | ff_wcs_hot_2v7 | fs_typ_hot_3v6 |
|---|---|---|---|---|---|---|---|---|
| startup | 695.3 / 502.0 | 463.4 / 336.9 | 433.0 / 325.7 | 496.1 / 356.8 | 689.1 / 499.7 | 664.4 / 500.4 | 478.3 / 354.0 | 531.6 / 371.4 |
| op | 104.3 / 74.2 | 81.3 / 57.2 | 115.2 / 82.1 | 101.5 / 78.1 | 105.4 / 82.5 | 81.0 / 68.7 | 61.4 / 61.6 | 57.0 / 57.2 |
| core | 19.7 / 20.0 | 14.2 / 14.5 | 13.6 / 13.6 | 14.1 / 14.2 | 15.8 / 15.9 | 20.3 / 20.5 | 12.7 / 12.9 | 16.4 / 16.4 |
| tune | 42.6 / 42.7 | 21.4 / 21.6 | 22.4 / 22.4 | 31.7 / 31.8 | 29.5 / 29.8 | 31.6 / 31.8 | 25.5 / 25.6 | 25.7 / 25.8 |
| ac | 70.4 / 70.6 | 42.7 / 42.9 | 50.4 / 50.5 | 55.3 / 55.5 | 55.4 / 55.6 | 60.0 / 60.1 | 49.0 / 48.9 | 44.8 / 44.9 |
| buf_pm | 1.4 / 1.6 | 1.8 / 2.1 | 1.8 / 2.0 | 1.4 / 1.6 | 1.7 / 1.8 | 1.6 / 1.9 | 1.4 / 1.4 | 1.5 / 1.8 |
