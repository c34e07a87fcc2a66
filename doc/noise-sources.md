This file is written by benches/noise_sources.py from the runs of `make noise-sources`.

# Noise sources

The noise row takes the output noise density over the -3 dB band, integrates its square and divides the
root by the gain at the carrier, so it reads in uVrms at VIN. Here that figure is split by source.
ngspice's .noise gives each device's own output noise density, we add the devices' powers by source, and
each source is integrated and referred to VIN in the same way. The sources' powers add up to the total,
so the percent beside each figure is its share of the total power.

The runs were made at commit 666aac4, at the four sign-off corners with Itune placed on each carrier, on
the schematic of ocobpf_bias, ocobpf_buf, ocobpf_cbank and the extracted layout of ocobpf_core. At each
corner `signoff sim benches/noise_sources.toml noise_sources` made the breakdown, and `signoff sim
benches/noise_sources.toml noise` the sign-off figure beside it.

| source | devices |
|---|---|
| Rf | the 40 kohm rppd from VIN to T |
| CF X stage | the current follower's class-AB pair on X (XMO3, XMO4) |
| CF shifter bias | the current follower's VCN bias, an Itune/4 copy into a diode (XMB1, XMB2) |
| CF level shifters | the current follower's level shifters from VREF to A and B (XMS1 to XMS5) |
| CF Z+ mirrors | the mirror inputs and the Z+ outputs, with cascodes (XMP1, XMP2, XMN1, XMN2) |
| CF Z- mirrors | the copies to Z- and the Z- sink and source, with cascodes (XMP3, XMN3, XMQ, XMR) |
| CF degeneration | the mirrors' source resistors (XRP, XRN, XRQ, XRR) |
| VF X stage | the voltage follower's pair on X and its dummy loads |
| VF shifter bias | the voltage follower's VCN bias (XMB1, XMB2) |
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
| Rf | 13.3 (0.3 %) | 15.3 (0.3 %) | 11.6 (0.3 %) | 12.1 (0.4 %) |
| CF X stage | 43.3 (3.6 %) | 58.4 (3.8 %) | 42.0 (3.8 %) | 34.2 (3.4 %) |
| CF shifter bias | 134.4 (34.2 %) | 174.1 (33.6 %) | 125.0 (33.5 %) | 108.3 (34.4 %) |
| CF level shifters | 132.5 (33.2 %) | 173.0 (33.2 %) | 124.4 (33.2 %) | 105.7 (32.8 %) |
| CF Z+ mirrors | 56.2 (6.0 %) | 71.9 (5.7 %) | 53.2 (6.1 %) | 46.8 (6.4 %) |
| CF Z- mirrors | 43.1 (3.5 %) | 55.0 (3.4 %) | 40.1 (3.5 %) | 36.2 (3.8 %) |
| CF degeneration | 59.0 (6.6 %) | 80.6 (7.2 %) | 58.0 (7.2 %) | 45.9 (6.2 %) |
| VF X stage | 17.7 (0.6 %) | 24.2 (0.6 %) | 17.2 (0.6 %) | 14.0 (0.6 %) |
| VF shifter bias | 55.9 (5.9 %) | 73.4 (6.0 %) | 52.1 (5.8 %) | 45.0 (5.9 %) |
| VF level shifters | 54.7 (5.7 %) | 72.3 (5.8 %) | 51.5 (5.7 %) | 43.5 (5.6 %) |
| Itune replica | 9.4 (0.2 %) | 12.6 (0.2 %) | 8.6 (0.2 %) | 7.1 (0.1 %) |
| cascode bias | 0.3 (0.0 %) | 0.4 (0.0 %) | 0.3 (0.0 %) | 0.2 (0.0 %) |
| beta multiplier | 1.2 (0.0 %) | 1.8 (0.0 %) | 1.3 (0.0 %) | 0.9 (0.0 %) |
| C bank | 5.4 (0.1 %) | 8.2 (0.1 %) | 5.8 (0.1 %) | 3.9 (0.0 %) |
| buffer | 7.0 (0.1 %) | 9.3 (0.1 %) | 6.6 (0.1 %) | 6.0 (0.1 %) |
| enable and hold | 0.0 (0.0 %) | 0.1 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| dummies | 0.0 (0.0 %) | 0.1 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| extraction ties | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| testbench | 5.8 (0.1 %) | 7.6 (0.1 %) | 5.7 (0.1 %) | 4.5 (0.1 %) |
| total | 229.8 | 300.3 | 216.0 | 184.5 |
| sign-off noise bench | 229.8 | 300.3 | 216.0 | 184.5 |
| placed Itune (uA) | 19.1 | 33.5 | 20.3 | 12.3 |

## Range 1, 2.5 MHz

Input-referred noise in uVrms, and each source's percent of the total power.

| source | tt | ss_hot | ss_cold | ff_cold |
|---|---:|---:|---:|---:|
| Rf | 18.6 (0.4 %) | 21.6 (0.3 %) | 16.4 (0.3 %) | 16.8 (0.5 %) |
| CF X stage | 56.9 (3.3 %) | 77.1 (3.5 %) | 55.8 (3.5 %) | 44.5 (3.3 %) |
| CF shifter bias | 181.5 (33.9 %) | 237.1 (33.4 %) | 171.5 (33.4 %) | 143.5 (33.9 %) |
| CF level shifters | 180.1 (33.4 %) | 237.0 (33.4 %) | 171.5 (33.4 %) | 141.4 (32.9 %) |
| CF Z+ mirrors | 71.7 (5.3 %) | 90.9 (4.9 %) | 67.6 (5.2 %) | 59.6 (5.8 %) |
| CF Z- mirrors | 56.7 (3.3 %) | 72.1 (3.1 %) | 52.7 (3.2 %) | 47.4 (3.7 %) |
| CF degeneration | 83.3 (7.1 %) | 114.9 (7.8 %) | 82.8 (7.8 %) | 63.9 (6.7 %) |
| VF X stage | 23.7 (0.6 %) | 32.4 (0.6 %) | 23.2 (0.6 %) | 18.6 (0.6 %) |
| VF shifter bias | 77.8 (6.2 %) | 102.9 (6.3 %) | 73.3 (6.1 %) | 61.7 (6.3 %) |
| VF level shifters | 76.0 (5.9 %) | 101.1 (6.1 %) | 72.2 (5.9 %) | 59.8 (5.9 %) |
| Itune replica | 14.8 (0.2 %) | 19.4 (0.2 %) | 13.5 (0.2 %) | 11.4 (0.2 %) |
| cascode bias | 0.5 (0.0 %) | 0.7 (0.0 %) | 0.5 (0.0 %) | 0.4 (0.0 %) |
| beta multiplier | 3.2 (0.0 %) | 4.8 (0.0 %) | 3.5 (0.0 %) | 2.4 (0.0 %) |
| C bank | 10.4 (0.1 %) | 15.1 (0.1 %) | 11.0 (0.1 %) | 7.5 (0.1 %) |
| buffer | 9.4 (0.1 %) | 12.9 (0.1 %) | 9.2 (0.1 %) | 7.7 (0.1 %) |
| enable and hold | 0.0 (0.0 %) | 0.2 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| dummies | 0.1 (0.0 %) | 0.2 (0.0 %) | 0.1 (0.0 %) | 0.1 (0.0 %) |
| extraction ties | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) | 0.0 (0.0 %) |
| testbench | 7.8 (0.1 %) | 10.5 (0.1 %) | 7.9 (0.1 %) | 6.1 (0.1 %) |
| total | 311.6 | 410.1 | 296.6 | 246.4 |
| sign-off noise bench | 311.6 | 410.1 | 296.6 | 246.4 |
| placed Itune (uA) | 20.0 | 35.5 | 21.4 | 12.9 |

## Largest devices at tt

The fingers of each device in the extracted core are added up and named after the schematic device with
the same nets.

| range | device | fingers | source | uVrms |
|---|---|---:|---|---:|
| 0 | XMB2 (CF) | 4 | CF shifter bias | 98.6 |
| 0 | XMB1 (CF) | 8 | CF shifter bias | 91.3 |
| 0 | XMS4 (CF) | 8 | CF level shifters | 79.1 |
| 0 | XMS3 (CF) | 8 | CF level shifters | 70.2 |
| 0 | XMS2 (CF) | 2 | CF level shifters | 66.1 |
| 1 | XMB2 (CF) | 4 | CF shifter bias | 132.8 |
| 1 | XMB1 (CF) | 8 | CF shifter bias | 123.6 |
| 1 | XMS4 (CF) | 8 | CF level shifters | 109.3 |
| 1 | XMS3 (CF) | 8 | CF level shifters | 94.9 |
| 1 | XMS2 (CF) | 2 | CF level shifters | 90.4 |

## Noise of Rf

Rf is an rppd, whose noise comes from the kit's model. To check that the model makes noise in .noise,
Rf's share is set beside 4kT*Rf times the transfer from VIN to OUT, integrated and referred in the same
way. Rf is read from the ac run at the bottom of the sweep (200 kHz in range 0, 400 kHz in range 1),
since near the carrier little current flows through it.

| corner | range | Rf (kohm) | from .noise (uVrms) | from 4kT*Rf (uVrms) | ratio |
|---|---|---:|---:|---:|---:|
| tt | 0 | 39.58 | 13.29 | 13.29 | 0.9999 |
| tt | 1 | 39.58 | 18.61 | 18.62 | 0.9999 |
| ss_hot | 0 | 44.42 | 15.31 | 15.31 | 0.9999 |
| ss_hot | 1 | 44.43 | 21.63 | 21.63 | 0.9998 |
| ss_cold | 0 | 43.12 | 11.57 | 11.57 | 0.9999 |
| ss_cold | 1 | 43.12 | 16.37 | 16.38 | 0.9998 |
| ff_cold | 0 | 35.29 | 12.15 | 12.15 | 0.9999 |
| ff_cold | 1 | 35.29 | 16.76 | 16.76 | 0.9999 |
