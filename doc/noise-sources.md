This file is written by benches/noise_sources.py from the runs of `make noise-sources`.

# Noise sources

The noise row takes the output noise density over the -3 dB band, integrates its square and divides the
root by the gain at the carrier, so it reads in uVrms at VIN. Here that figure is split by source.
ngspice's .noise gives each device's own output noise density, we add the devices' powers by source, and
each source is integrated and referred to VIN in the same way. The sources' powers add up to the total,
so the percent beside each figure is its share of the total power.

The runs were made at commit 952e826, at the four sign-off corners with Itune placed on each carrier, on
the schematic of ocobpf_bias, ocobpf_buf, ocobpf_cbank and the extracted layout of ocobpf_core. At each
corner `signoff sim benches/noise_sources.toml noise_sources` made the breakdown, and `signoff sim
benches/noise_sources.toml noise` the sign-off figure beside it.

| source | devices |
|---|---|
| Rf | the 40 kohm rppd from VIN to T |
| CF X stage | the current follower's class-AB pair on X (XMO3, XMO4) |
| CF shifter bias | the current follower's VCN bias, an Itune/4 copy into a diode and its filter (XMB1, XMB2, XRBF, XCBF) |
| CF level shifters | the current follower's level shifters from VREF to A and B (XMS1 to XMS5) |
| CF Z+ mirrors | the mirror inputs and the Z+ outputs, with cascodes (XMP1, XMP2, XMN1, XMN2) |
| CF Z- mirrors | the copies to Z- and the Z- sink and source, with cascodes (XMP3, XMN3, XMQ, XMR) |
| CF degeneration | the mirrors' source resistors (XRP, XRN, XRQ, XRR) |
| VF X stage | the voltage follower's pair on X and its dummy loads |
| VF shifter bias | the voltage follower's VCN bias and its filter (XMB1, XMB2, XRBF, XCBF) |
| VF level shifters | the voltage follower's level shifters from T to A and B (XMS1 to XMS5) |
| Itune replica | the Itune replica and its switch, which set VC (XMR, XMSW) |
| cascode bias | the stacks that set VCASN and VCASP |
| beta multiplier | the beta multiplier, its start-up and the VBN and VBP outputs |
| C bank | C and Cf with their series resistors, switches, keepers and range drive |
| buffer | the output buffer |
| enable and hold | enable inverters, hold switches, power-down clamps and the start-up pull-up |
| dummies | shorted dummy fingers of the drawn core |
| extraction ties | the 1e15 ohm resistors that extraction puts on floating nets |
| testbench | the testbench's source, VREF and ADC-load resistors |

## Range 0, 1.25 MHz

Input-referred noise in uVrms, and each source's percent of the total power.

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---:|---:|---:|---:|
| Rf | 13.7 (0.6 %) | 15.5 (0.5 %) | 11.8 (0.5 %) | 12.6 (0.8 %) |
| CF X stage | 45.0 (6.5 %) | 59.5 (7.0 %) | 43.1 (7.0 %) | 35.7 (6.1 %) |
| CF shifter bias | 31.4 (3.2 %) | 34.1 (2.3 %) | 25.1 (2.4 %) | 29.8 (4.2 %) |
| CF level shifters | 95.5 (29.1 %) | 122.4 (29.8 %) | 88.6 (29.7 %) | 76.5 (27.9 %) |
| CF Z+ mirrors | 50.1 (8.0 %) | 61.0 (7.4 %) | 45.3 (7.7 %) | 42.7 (8.7 %) |
| CF Z- mirrors | 41.8 (5.6 %) | 51.8 (5.3 %) | 37.9 (5.4 %) | 35.5 (6.0 %) |
| CF degeneration | 100.0 (31.9 %) | 127.1 (32.1 %) | 91.7 (31.7 %) | 81.5 (31.7 %) |
| VF X stage | 18.4 (1.1 %) | 24.8 (1.2 %) | 17.7 (1.2 %) | 14.6 (1.0 %) |
| VF shifter bias | 13.3 (0.6 %) | 14.6 (0.4 %) | 10.6 (0.4 %) | 12.6 (0.8 %) |
| VF level shifters | 39.3 (4.9 %) | 51.3 (5.2 %) | 36.7 (5.1 %) | 31.4 (4.7 %) |
| Itune replica | 50.6 (8.2 %) | 64.5 (8.3 %) | 47.1 (8.4 %) | 40.3 (7.7 %) |
| cascode bias | 0.5 (0.0 %) | 0.5 (0.0 %) | 0.4 (0.0 %) | 0.4 (0.0 %) |
| beta multiplier | 1.3 (0.0 %) | 1.9 (0.0 %) | 1.3 (0.0 %) | 1.0 (0.0 %) |
| C bank | 6.4 (0.1 %) | 8.7 (0.2 %) | 6.3 (0.2 %) | 5.1 (0.1 %) |
| buffer | 7.7 (0.2 %) | 9.8 (0.2 %) | 7.0 (0.2 %) | 6.6 (0.2 %) |
| enable and hold | 0.1 (0.0 %) | 0.1 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| dummies | 0.1 (0.0 %) | 0.1 (0.0 %) | 0.1 (0.0 %) | 0.0 (0.0 %) |
| extraction ties | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| testbench | 6.0 (0.1 %) | 7.7 (0.1 %) | 5.8 (0.1 %) | 4.7 (0.1 %) |
| total | 177.0 | 224.4 | 162.7 | 144.8 |
| sign-off noise bench | 177.0 | 224.4 | 162.7 | 144.8 |
| placed Itune (uA) | 19.4 | 33.9 | 20.6 | 12.5 |

## Range 1, 2.5 MHz

Input-referred noise in uVrms, and each source's percent of the total power.

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---:|---:|---:|---:|
| Rf | 19.2 (0.8 %) | 21.6 (0.6 %) | 16.4 (0.7 %) | 17.5 (1.0 %) |
| CF X stage | 58.7 (7.2 %) | 76.7 (7.7 %) | 55.6 (7.7 %) | 46.8 (7.0 %) |
| CF shifter bias | 21.5 (1.0 %) | 22.9 (0.7 %) | 16.9 (0.7 %) | 20.4 (1.3 %) |
| CF level shifters | 128.9 (34.9 %) | 163.9 (35.0 %) | 118.6 (35.0 %) | 102.9 (33.9 %) |
| CF Z+ mirrors | 67.5 (9.6 %) | 81.0 (8.6 %) | 60.0 (9.0 %) | 57.7 (10.7 %) |
| CF Z- mirrors | 56.4 (6.7 %) | 68.8 (6.2 %) | 50.3 (6.3 %) | 48.1 (7.4 %) |
| CF degeneration | 102.1 (21.9 %) | 132.7 (23.0 %) | 94.8 (22.4 %) | 81.2 (21.1 %) |
| VF X stage | 24.6 (1.3 %) | 32.6 (1.4 %) | 23.3 (1.4 %) | 19.6 (1.2 %) |
| VF shifter bias | 9.6 (0.2 %) | 10.3 (0.1 %) | 7.5 (0.1 %) | 9.1 (0.3 %) |
| VF level shifters | 54.7 (6.3 %) | 70.5 (6.5 %) | 50.4 (6.3 %) | 43.6 (6.1 %) |
| Itune replica | 67.9 (9.7 %) | 86.3 (9.7 %) | 62.9 (9.9 %) | 53.9 (9.3 %) |
| cascode bias | 0.9 (0.0 %) | 1.1 (0.0 %) | 0.8 (0.0 %) | 0.8 (0.0 %) |
| beta multiplier | 3.4 (0.0 %) | 4.8 (0.0 %) | 3.5 (0.0 %) | 2.6 (0.0 %) |
| C bank | 10.9 (0.3 %) | 14.0 (0.3 %) | 10.4 (0.3 %) | 8.8 (0.2 %) |
| buffer | 10.3 (0.2 %) | 12.8 (0.2 %) | 9.2 (0.2 %) | 8.8 (0.2 %) |
| enable and hold | 0.1 (0.0 %) | 0.3 (0.0 %) | 0.1 (0.0 %) | 0.1 (0.0 %) |
| dummies | 0.1 (0.0 %) | 0.2 (0.0 %) | 0.1 (0.0 %) | 0.1 (0.0 %) |
| extraction ties | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| testbench | 8.1 (0.1 %) | 10.4 (0.1 %) | 7.8 (0.2 %) | 6.4 (0.1 %) |
| total | 218.3 | 277.0 | 200.5 | 176.7 |
| sign-off noise bench | 218.3 | 277.0 | 200.5 | 176.7 |
| placed Itune (uA) | 20.4 | 36.2 | 21.8 | 13.2 |

## Largest devices at tt

The fingers of each device in the extracted core are added up and named after the schematic device with
the same nets.

| range | device | fingers | source | uVrms |
|---|---|---:|---|---:|
| 0 | XMS4 (CF) | 16 | CF level shifters | 57.7 |
| 0 | XMR (bias) | 1 | Itune replica | 50.6 |
| 0 | XMS3 (CF) | 16 | CF level shifters | 49.5 |
| 0 | XMS2 (CF) | 4 | CF level shifters | 48.1 |
| 0 | XMN1 (CF) | 8 | CF Z+ mirrors | 34.1 |
| 1 | XMS4 (CF) | 16 | CF level shifters | 79.1 |
| 1 | XMR (bias) | 1 | Itune replica | 67.9 |
| 1 | XMS3 (CF) | 16 | CF level shifters | 66.3 |
| 1 | XMS2 (CF) | 4 | CF level shifters | 65.3 |
| 1 | XMN1 (CF) | 8 | CF Z+ mirrors | 45.0 |

## Noise of Rf

Rf is an rppd, whose noise comes from the kit's model. To check that the model makes noise in .noise,
Rf's share is set beside 4kT*Rf times the transfer from VIN to OUT, integrated and referred in the same
way. Rf is read from the ac run at the bottom of the sweep (200 kHz in range 0, 400 kHz in range 1),
since near the carrier little current flows through it.

| corner | range | Rf (kohm) | from .noise (uVrms) | from 4kT*Rf (uVrms) | ratio |
|---|---|---:|---:|---:|---:|
| tt | 0 | 39.58 | 13.71 | 13.71 | 0.9999 |
| tt | 1 | 39.58 | 19.17 | 19.17 | 0.9999 |
| ss_hot | 0 | 44.42 | 15.49 | 15.50 | 0.9999 |
| ss_hot | 1 | 44.43 | 21.60 | 21.60 | 0.9998 |
| ss_cold | 0 | 43.12 | 11.82 | 11.82 | 0.9999 |
| ss_cold | 1 | 43.12 | 16.37 | 16.38 | 0.9998 |
| ff_cold | 0 | 35.29 | 12.57 | 12.57 | 0.9999 |
| ff_cold | 1 | 35.29 | 17.51 | 17.51 | 0.9999 |
