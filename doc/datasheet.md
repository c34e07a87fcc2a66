# ocobpf datasheet

ocobpf is a second-order band-pass filter whose inductor is an active gyrator, for the ADC input of a
microcontroller on IHP SG13G2 (3.3 V devices). It selects a 1.25 MHz or 2.5 MHz carrier with a Q near
3.5 and drives the ADC's sampling load directly. All figures below come from the clean-clone CI run of
`signoff run signoff/ocobpf.toml`, with the active-inductor core extracted from its drawn layout and the
bias, the capacitor banks and the buffer on their schematics. The real-number model is not built yet,
so no figure here comes from it.

## How it works

VIN reaches the tank node T through Rf (40 kohm of rppd). Cf sits from T to VSS. The inductor from T to
VSS is a current follower (CF) and a voltage follower (VF) around the grounded capacitor C on node P.
The VF's Y input and the CF's Z+ output sit on T, and the VF's X, the CF's X and its Z- output (gain two)
sit on P. With Rx1 = Rx2 = Rx this gives Zin = s*C*Rx^2, so f0 = 1/(2*pi*Rx*sqrt(C*Cf)) and
Q = Rf*w0*Cf. The X stages are class-AB source-follower pairs, so Rx = 1/(gmn + gmp) and f0 rises with
the followers' idle current. That current is a fixed multiple of Itune, which the ITUNE pin draws through
a diode-connected PMOS replica. A unity-gain two-stage buffer drives OUT.

Each follower lags slightly, which leaves a negative series resistance -w^2*L*tau in the inductor and
would raise Q. Each C unit therefore carries a series rppd with R*C close to that lag. Every mirror of
the current follower has an rppd in the source of each unit, which cuts the mismatch of the 2:1 ratio,
and the mirror cascodes are biased from copies of Itune at the mirrors' own current density, so they stay
saturated from -40 C to 125 C. RANGE switches an
equal unit of C and of Cf through transmission gates, so f0 halves at the same Q. While a unit is parked
its plate is held at VREF.

While EN is low, every block is off and T and P are held at VREF. After EN rises the bias starts within
0.1 us and T settles to within 10 mV of VREF within 6.2 us.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 2.7 V to 3.6 V |
| VIN | input | signal, DC at VREF |
| VREF | input | mid-supply reference (VDD/2), gates and hold switches only |
| ITUNE | input | tuning current drawn out of the pin into VSS, 5 uA to 50 uA |
| RANGE | input | CMOS level; low selects 1.25 MHz, high 2.5 MHz |
| EN | input | CMOS level; low powers the filter down |
| OUT | output | band-pass output, for 200 ohm in series with 5 pF to VSS |

## Operating conditions

| quantity | range |
|---|---|
| supply | 2.7 V to 3.6 V |
| temperature | -40 C to 125 C |
| Itune | 5 uA to 50 uA |
| input | 100 mV peak around VREF at the carrier |

## Characteristics

Corners: tt (3.3 V, 27 C), ss_hot (ss, 2.7 V, 125 C, passives wcs), ss_cold (ss, 2.7 V, -40 C, passives
wcs), ff_cold (ff, 3.6 V, -40 C, passives bcs). Itune is placed per corner so that f0 (zero phase from
VIN to T) lies within 0.5 % of the carrier, unless the row says otherwise.

| figure | range | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| placed Itune (uA) | 0 | 19.1 | 33.5 | 20.3 | 12.3 | 5 to 50 |
| placed Itune (uA) | 1 | 20.0 | 35.5 | 21.4 | 12.9 | 5 to 50 |
| f0 at Itune 5 uA (MHz) | 0 | 0.53 | 0.39 | 0.53 | 0.71 | at most 1.25 |
| f0 at Itune 50 uA (MHz) | 0 | 2.16 | 1.51 | 2.02 | 2.80 | at least 1.25 |
| f0 at Itune 5 uA (MHz) | 1 | 1.04 | 0.75 | 1.03 | 1.38 | at most 2.5 |
| f0 at Itune 50 uA (MHz) | 1 | 4.17 | 2.92 | 3.90 | 5.40 | at least 2.5 |
| Q | 0 | 3.57 | 4.05 | 4.00 | 3.00 | 2.5 to 5.0 |
| Q | 1 | 3.65 | 4.07 | 3.98 | 3.14 | 2.5 to 5.0 |
| gain at f0 (dB) | 0 | +0.10 | -0.60 | -0.45 | +0.44 | -2 to +1 |
| gain at f0 (dB) | 1 | +0.17 | -0.66 | -0.60 | +0.71 | -2 to +1 |
| carrier gain, started by EN (dB) | 0 | +0.06 | -0.61 | -0.48 | +0.38 | -2 to +1 |
| carrier gain, started by EN (dB) | 1 | +0.14 | -0.66 | -0.63 | +0.65 | -2 to +1 |
| f0/2 tone rejection (dB) | 0 | 14.7 | 15.7 | 15.7 | 13.4 | at least 10 |
| f0/2 tone rejection (dB) | 1 | 14.9 | 15.8 | 15.6 | 13.8 | at least 10 |
| THD, 100 mV peak (dBc) | 0 | -46.3 | -48.7 | -48.2 | -47.1 | at most -40 |
| THD, 100 mV peak (dBc) | 1 | -44.8 | -49.2 | -47.9 | -43.4 | at most -40 |
| ringing, late over early (dB) | 1 | -172 | -210 | -170 | -163 | at most -40 |
| buffer phase margin (deg) | | 76.1 | 76.9 | 77.8 | 75.1 | at least 55 |
| buffer unity-gain bandwidth (MHz) | | 52.9 | 41.4 | 45.1 | 66.2 | |
| core start-up (us) | | 5.1 | 6.2 | 5.7 | 4.1 | at most 20 |
| least Vds - Vdsat (mV) | | 89 | 69 | 79 | 69 | at least 50 |
| noise over the -3 dB band (uVrms, stretch) | 1 | 312 | 410 | 297 | 246 | at most 150 |

At tt only: the supply current with Itune placed is 0.69 mA (limit 2.4 mA). At fixed Itune, f0 moves by
-2.77 % (range 0) and -2.92 % (range 1) from 3.3 V to 2.7 V at -40 C, and by -2.02 % and -2.19 % at 125 C
(limit 3 %). From 27 C to the temperature ends f0 moves by at most -16.1 % (stretch limit 20 %). With tt
and ff devices at 125 C and 2.7 V the least Vds - Vdsat is 125 mV and 83 mV.

## Mismatch

Over 20 fixed seeds at tt, Q stays between 3.22 and 3.95 and the late ringing stays at or below -149 dB
of the early ringing. Over 20 seeds at ss_hot and at ff_cold, where the process spread of Rf*Cf leaves the
least room, Q stays between 2.67 and 4.27, but the gain at f0 reaches +1.39 dB (range 0) and +1.68 dB
(range 1) at ff_cold, against the +1 dB limit, on 4 and 8 of the 40 values. This row is not met. The
design notes give the three attempts and the cause (the corner mean of the inductor's series
resistance).

![VIN to OUT at each corner, Itune placed](plots/response.png)

The plot is drawn by `doc/plot_response.py` from the ac runs of `signoff run signoff/ocobpf.toml`
(extracted core, four corners).

## Blocks

| cell | job |
|---|---|
| ocobpf_bias | beta multiplier with start-up (VBN, VBP), Itune replica (VC), and the cascode biases VCASN and VCASP from Itune copies |
| ocobpf_cf | current follower: class-AB X stage with Y at VREF, Z+ (1:1) and Z- (2:1) through cascoded, degenerated mirrors |
| ocobpf_vf | voltage follower: the same X stage, its outputs into copies of the CF's mirror inputs |
| ocobpf_core | the gyrator, with the switches that hold T and P at VREF while EN is low; drawn in Magic |
| ocobpf_cbank | C (2 x 34.1 pF) and Cf (2 x 5.4 pF) in cap_cmim, gate-switched halves, series rppd on C, keepers |
| ocobpf_buf | two-stage Miller buffer, its inverting input FB tied to OUT at the top |
| ocobpf | the top: blocks, Rf and the estimated wiring on T and P |

## Layout and area

The active-inductor core is drawn (`layout/ocobpf_core.tcl`, Magic with the kit's device generators) and
measures 166.0 um by 194.0 um, 32,200 um^2. It passes the kit's DRC with no errors and matches its
schematic in LVS. The other blocks are not drawn yet, so their area is an estimate. The cap_cmim plates
take 52,600 um^2 (C 45,400 um^2, Cf 7,200 um^2) before enclosures and spacing, and Rf (2 um by 306 um of
rppd) about 650 um^2.

![ocobpf_core, drawn](plots/ocobpf_core.png)
