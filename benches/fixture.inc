* ocobpf bench fixture: supplies, pins and the ADC load
.include cells/ocobpf.spice

vdd vdd 0 {vdd}
vref_src vref_src 0 {vdd/2}
rref vref_src vref 100
rin vin_src vin 50
vbias vin_dc 0 dc {vdd/2} ac 1
iitune itune 0 dc 16u
* The ideal sink has no compliance, and while EN is low the pin is open, so the operating point put
* ITUNE near -24 V. A diode to VSS stands in for the DAC's compliance and holds it near -0.6 V.
ditune 0 itune dcompliance
.model dcompliance d is=1e-15
vrange range 0 0

* AUTO low: Itune from the pin, and the tuning controller parked, its outputs low
vvddd vddd 0 {vddd}
vauto auto 0 0
xdut vdd 0 vin vref itune range en out vddd auto 0 0 0 0 0 0 0 0 0 en_d range_d sign_d ocobpf
cen_d en_d 0 5f
crange_d range_d 0 5f
csign_d sign_d 0 5f
rload out adc 200
cadc adc 0 5p
