# ocobpf datasheet

ocobpf is a second-order band-pass filter whose inductor is an active gyrator, for the ADC input of a
microcontroller on IHP SG13G2 (3.3 V devices). It selects a 1.25 MHz or 2.5 MHz carrier with a Q near
3.5 and drives the ADC's sampling load directly. All figures below come from
`signoff run signoff/ocobpf.toml` on the schematic. No block is drawn yet, so nothing here comes from an
extracted layout, and the real-number model is not built yet.

## How it works

VIN reaches the tank node T through Rf (40 kohm of rppd). Cf sits from T to VSS. The inductor from T to
VSS is a current follower (CF) and a voltage follower (VF) around the grounded capacitor C on node P.
The VF's Y input and the CF's Z+ output sit on T, and the VF's X, the CF's X and its Z- output (gain two)
sit on P. With Rx1 = Rx2 = Rx this gives Zin = s*C*Rx^2, so f0 = 1/(2*pi*Rx*sqrt(C*Cf)) and
Q = Rf*w0*Cf. The X stages are class-AB source-follower pairs, so Rx = 1/(gmn + gmp) and f0 rises with
the followers' idle current. That current is a fixed multiple of Itune, which the ITUNE pin draws through
a diode-connected PMOS replica. A unity-gain two-stage buffer drives OUT.

Each follower lags slightly, which leaves a negative series resistance -w^2*L*tau in the inductor and
would raise Q. Each C unit therefore carries a series rppd with R*C close to that lag. RANGE switches an
equal unit of C and of Cf through transmission gates, so f0 halves at the same Q. While a unit is parked
its plate is held at VREF.

While EN is low, every block is off and T and P are held at VREF. After EN rises the bias starts within
0.2 us and T settles to within 10 mV of VREF within 6.2 us.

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
| placed Itune (uA) | 0 | 18.4 | 31.4 | 19.5 | 12.0 | 5 to 50 |
| placed Itune (uA) | 1 | 18.8 | 32.1 | 20.0 | 12.3 | 5 to 50 |
| f0 at Itune 5 uA (MHz) | 0 | 0.54 | 0.39 | 0.53 | 0.71 | at most 1.25 |
| f0 at Itune 50 uA (MHz) | 0 | 2.24 | 1.60 | 2.13 | 2.90 | at least 1.25 |
| f0 at Itune 5 uA (MHz) | 1 | 1.07 | 0.77 | 1.05 | 1.41 | at most 2.5 |
| f0 at Itune 50 uA (MHz) | 1 | 4.43 | 3.16 | 4.21 | 5.73 | at least 2.5 |
| Q | 0 | 3.43 | 3.87 | 3.84 | 2.89 | 2.5 to 5.0 |
| Q | 1 | 3.38 | 3.75 | 3.68 | 2.93 | 2.5 to 5.0 |
| gain at f0 (dB) | 0 | -0.17 | -0.90 | -0.72 | +0.22 | -2 to +1 |
| gain at f0 (dB) | 1 | -0.31 | -1.21 | -1.11 | +0.32 | -2 to +1 |
| carrier gain, started by EN (dB) | 0 | -0.21 | -0.92 | -0.77 | +0.16 | -2 to +1 |
| carrier gain, started by EN (dB) | 1 | -0.35 | -1.23 | -1.15 | +0.27 | -2 to +1 |
| f0/2 tone rejection (dB) | 0 | 14.3 | 15.3 | 15.3 | 13.1 | at least 10 |
| f0/2 tone rejection (dB) | 1 | 14.2 | 15.1 | 15.0 | 13.2 | at least 10 |
| THD, 100 mV peak (dBc) | 0 | -47.1 | -46.2 | -50.0 | -51.8 | at most -40 |
| THD, 100 mV peak (dBc) | 1 | -45.8 | -47.2 | -50.0 | -45.6 | at most -40 |
| buffer phase margin (deg) | | 76.1 | 76.9 | 77.8 | 75.1 | at least 55 |
| core start-up (us) | | 4.9 | 6.1 | 5.6 | 4.1 | at most 20 |
| noise over the -3 dB band (uVrms, stretch) | larger | 345 | 461 | 336 | 271 | at most 150 |

At tt only: the supply current with Itune placed is 0.70 mA (limit 2.4 mA). At fixed Itune, f0 moves by
-2.67 % (range 0) and -2.84 % (range 1) from 3.3 V to 2.7 V at -40 C, and by -1.81 % and -1.95 % at 125 C
(limit 3 %). From 27 C to the temperature ends f0 moves by at most -16.1 % (stretch limit 20 %). Over 20
mismatch seeds at tt, Q stays between 2.88 and 4.33 and the late ringing stays below -153 dB of the early
ringing.

![VIN to OUT at each corner, Itune placed](plots/response.png)

The plot is drawn by `doc/plot_response.py` from the ac runs of `signoff run signoff/ocobpf.toml`
(schematic, four corners).

## Blocks

| cell | job |
|---|---|
| ocobpf_bias | beta multiplier with start-up, Itune replica (VC), VBN, VBP and the cascode biases VCASN and VCASP |
| ocobpf_cf | current follower: class-AB X stage with Y at VREF, Z+ (1:1) and Z- (2:1) through cascoded mirrors |
| ocobpf_vf | voltage follower: the same X stage, its outputs into copies of the CF's mirror inputs |
| ocobpf_core | the gyrator, with the switches that hold T and P at VREF while EN is low |
| ocobpf_cbank | C (2 x 34.1 pF) and Cf (2 x 5.4 pF) in cap_cmim, gate-switched halves, series rppd on C, keepers |
| ocobpf_buf | two-stage Miller buffer, its inverting input FB tied to OUT at the top |
| ocobpf | the top: blocks, Rf and the estimated wiring on T and P |

## Area

Only the capacitors are counted so far, because nothing is drawn. The cap_cmim plates take 52,600 um^2
(C 45,400 um^2, Cf 7,200 um^2) before enclosures and spacing.
