This file is written by benches/crossings_table.py from the runs of `make crossings`.

# Crossings of the operating range

The four sign-off corners do not cover every crossing that the operating range allows (2.7 to 3.6 V,
-40 to 125 C, process tt, ss, ff, sf and fs, passives typ, bcs and wcs). We run the shortest bench of
each block once at each crossing below, outside CI, and every figure is judged against the limit of
its row in the sign-off configuration. MET and MISSED are signoff's own verdicts from
`signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`. A run that crashed or gave
no figure reads FAILED with its reason.

The runs were made at commit 94e4483. As signoff reports it, the runs simulated the schematic of
ocobpf_bias, ocobpf_buf, ocobpf_cbank, ocobpf_cf, ocobpf_vf.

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

- ff_bcs_hot_2v7, op: sat_margin -74.81 mV missed (at least 50), XMP1C (CF) with Itune placed
- tt_typ_hot_2v7, op: sat_margin 33.72 mV missed (at least 50), XMP1C (CF) with Itune placed
- ss_bcs_hot_2v7, op: sat_margin 33.57 mV missed (at least 50), XMQ1C (CF) with Itune placed
- ff_wcs_hot_2v7, op: sat_margin 19.06 mV missed (at least 50), XMP1C (CF) with Itune placed
- fs_typ_hot_3v6, op: sat_margin 8.301 mV missed (at least 50), XMQ1C (CF) with Itune placed
- ff_bcs_hot_2v7, core: core_series_r1 -294.4 ohm missed (at least -270, at most 500)

## Bias and core start-up (startup)

This is the bias block's bench. It times the bias and the core after VDD ramps of 1 us and 1 ms and after
EN rises, and the core after RANGE falls.

| crossing | bias_startup, us (at most 20) | core_startup, us (at most 20) | core_range_startup, us (at most 20) | note |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.106 MET | 5.569 MET | 4.439 MET |  |
| ff_bcs_hot_2v7 | 0.1025 MET | 4.21 MET | 3.1 MET |  |
| tt_typ_hot_2v7 | 0.1128 MET | 5.154 MET | 3.556 MET |  |
| ss_bcs_hot_2v7 | 0.1046 MET | 4.245 MET | 2.848 MET |  |
| ss_bcs_cold_2v7 | 0.1009 MET | 4.068 MET | 2.815 MET |  |
| ff_wcs_cold_3v6 | 0.09988 MET | 5.505 MET | 4.19 MET |  |
| ff_wcs_hot_2v7 | 0.1223 MET | 6.061 MET | 4.274 MET |  |
| fs_typ_hot_3v6 | 0.1063 MET | 5.23 MET | 3.833 MET |  |

## Headroom of the signal path (op)

This bench covers the current follower, the voltage follower and the core. Its row takes the least Vds -
Vdsat over both followers and the buffer, with Itune placed for range 1 and at 50 uA, and the worst
device of each case is given beside it.

| crossing | sat_margin, mV (at least 50) | Itune placed | Itune 50 uA | note |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 67.57 MET | 148.5, XMP1 (CF) | 67.57, XMP1 (CF) |  |
| ff_bcs_hot_2v7 | -74.81 MISSED | -74.81, XMP1C (CF) | 32.64, XMP1C (CF) |  |
| tt_typ_hot_2v7 | 33.72 MISSED | 33.72, XMP1C (CF) | 121.2, XMP1C (CF) |  |
| ss_bcs_hot_2v7 | 33.57 MISSED | 33.57, XMQ1C (CF) | 65.89, XMS3 (VF) |  |
| ss_bcs_cold_2v7 | 66.51 MET | 186.2, XMP1 (CF) | 66.51, XMS3 (VF) |  |
| ff_wcs_cold_3v6 | 66.93 MET | 152.6, XMP1 (CF) | 66.93, XMP1 (CF) |  |
| ff_wcs_hot_2v7 | 19.06 MISSED | 19.06, XMP1C (CF) | 93.65, XMP1C (CF) |  |
| fs_typ_hot_3v6 | 8.301 MISSED | 8.301, XMQ1C (CF) | 97.58, XMQ1C (CF) |  |

## Re(Zin) of the core (core)

This bench covers the followers and the core. It reads Re(Zin) of the core with its C bank at Itune 18
uA, at 1.25 MHz in range 0 and at 2.5 MHz in range 1.

| crossing | core_series_r0, ohm (at least -270, at most 500) | core_series_r1, ohm (at least -270, at most 500) | note |
|---|---|---|---|
| ss_wcs_cold_3v6 | 122.9 MET | 317.6 MET |  |
| ff_bcs_hot_2v7 | -131.1 MET | -294.4 MISSED |  |
| tt_typ_hot_2v7 | 7.806 MET | -8.759 MET |  |
| ss_bcs_hot_2v7 | -96.27 MET | -247.2 MET |  |
| ss_bcs_cold_2v7 | 2.574 MET | 11.21 MET |  |
| ff_wcs_cold_3v6 | 92.58 MET | 269.1 MET |  |
| ff_wcs_hot_2v7 | 127.6 MET | 264.2 MET |  |
| fs_typ_hot_3v6 | -23.48 MET | 0.4624 MET |  |

## f0 at the ends of the Itune span (tune)

This bench covers the C bank and the whole filter, with f0 at Itune 5 uA and 50 uA in both ranges.

| crossing | f0_r0_at_itune_min, MHz (at most 1.25) | f0_r0_at_itune_max, MHz (at least 1.25) | f0_r1_at_itune_min, MHz (at most 2.5) | f0_r1_at_itune_max, MHz (at least 2.5) | note |
|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.5542 MET | 2.243 MET | 1.096 MET | 4.444 MET |  |
| ff_bcs_hot_2v7 | 0.4917 MET | 2.103 MET | 0.9571 MET | 4.141 MET |  |
| tt_typ_hot_2v7 | 0.4363 MET | 1.832 MET | 0.8554 MET | 3.614 MET |  |
| ss_bcs_hot_2v7 | 0.4715 MET | 1.938 MET | 0.9222 MET | 3.812 MET |  |
| ss_bcs_cold_2v7 | 0.6444 MET | 2.581 MET | 1.266 MET | 5.076 MET |  |
| ff_wcs_cold_3v6 | 0.5892 MET | 2.395 MET | 1.166 MET | 4.747 MET |  |
| ff_wcs_hot_2v7 | 0.4076 MET | 1.736 MET | 0.8001 MET | 3.432 MET |  |
| fs_typ_hot_3v6 | 0.4483 MET | 1.904 MET | 0.8806 MET | 3.763 MET |  |

## Q and gain at f0 (ac)

This bench covers the C bank and the whole filter, with Itune placed on each carrier. The placed Itune is
shown beside the rows.

| crossing | q_r0 (at least 2.5, at most 5) | q_r1 (at least 2.5, at most 5) | gain_r0, dB (at least -2, at most 1) | gain_r1, dB (at least -2, at most 1) | Itune r0, uA | Itune r1, uA | note |
|---|---|---|---|---|---|---|---|
| ss_wcs_cold_3v6 | 3.939 MET | 3.714 MET | -0.4847 MET | -1.007 MET | 18.26 | 18.59 |  |
| ff_bcs_hot_2v7 | 2.923 MET | 3.015 MET | 0.056 MET | 0.2895 MET | 20.45 | 21.05 |  |
| tt_typ_hot_2v7 | 3.426 MET | 3.422 MET | -0.3476 MET | -0.3841 MET | 25.32 | 25.95 |  |
| ss_bcs_hot_2v7 | 2.867 MET | 2.955 MET | -0.09793 MET | 0.1226 MET | 22.47 | 23.15 |  |
| ss_bcs_cold_2v7 | 2.809 MET | 2.874 MET | -0.009257 MET | 0.1469 MET | 14.18 | 14.6 |  |
| ff_wcs_cold_3v6 | 3.996 MET | 3.769 MET | -0.3632 MET | -0.8791 MET | 16.43 | 16.73 |  |
| ff_wcs_hot_2v7 | 3.975 MET | 3.806 MET | -0.6898 MET | -1.079 MET | 28.09 | 28.69 |  |
| fs_typ_hot_3v6 | 3.488 MET | 3.441 MET | -0.1884 MET | -0.3277 MET | 24.13 | 24.66 |  |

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
| startup | 231.9 / 230.1 | 178.9 / 176.7 | 175.8 / 174.2 | 188.8 / 188.6 | 242.9 / 242.5 | 208.4 / 208.7 | 168.0 / 167.5 | 160.6 / 160.0 |
| op | 5.8 / 6.0 | 5.1 / 5.2 | 4.6 / 4.8 | 4.5 / 4.7 | 5.6 / 5.8 | 6.3 / 6.5 | 4.2 / 4.4 | 6.1 / 6.3 |
| core | 6.1 / 6.2 | 2.7 / 2.9 | 2.7 / 2.9 | 3.1 / 3.3 | 3.4 / 3.6 | 3.4 / 3.6 | 2.4 / 2.6 | 2.6 / 2.8 |
| tune | 4.2 / 4.4 | 3.2 / 3.5 | 3.5 / 3.7 | 3.6 / 3.8 | 4.7 / 5.0 | 4.4 / 4.6 | 3.5 / 4.1 | 4.0 / 4.4 |
| ac | 12.9 / 13.4 | 5.7 / 6.2 | 6.7 / 6.9 | 7.7 / 7.7 | 8.8 / 8.8 | 8.2 / 8.3 | 4.9 / 5.0 | 6.8 / 6.9 |
| buf_pm | 1.1 / 1.4 | 1.1 / 1.3 | 1.1 / 1.4 | 1.1 / 1.3 | 1.3 / 1.4 | 1.3 / 1.5 | 1.2 / 1.3 | 1.1 / 1.3 |
