* ocobpf_cmp: input offset by a slow bisection against the held mean, and supply current
.include cells/ocobpf_bias.spice

.param dx=0 acton=1

* supplies and bias
* VDD ramps from zero, so the operating point at t = 0 is the trivial one. With VDD up at t = 0 and
* every enable low, the floating tail and latch nodes stopped a few mismatch samples at ff_cold.
vdd vdd 0 pwl(0 0 20n {vdd})
vmid mid 0 pwl(0 0 20n {vdd/2})
ven ensrc 0 pwl(0 0 30n 0 40n {vdd})
ren ensrc en 1k
iitune itune 0 dc 16u
xbias vdd 0 en itune mid vc vbn vbp vcasp vcasn ocobpf_bias

* controls, VDD level with 1 ns edges through 1 kohm
vact actsrc 0 pwl(0 0 100n 0 101n {vdd*acton})
ract actsrc act 1k
vpre presrc 0 pwl(0 0 100n 0 101n {vdd*acton} 350n {vdd*acton} 351n 0)
rpre presrc pre 1k
vref refsrc 0 pwl(0 0 550n 0 551n {vdd*acton} 750n {vdd*acton} 751n 0)
rref refsrc ref 1k

* IN through the buffer's 200 ohm with the ADC's load, stepped by dx 50 ns before REF
bin insrc 0 v = {vdd/2} * min(1, time / 20n) + {dx} * min(1, max(0, (time - 500n) / 1n))
rbuf insrc in 200
radc in adc 200
cadc adc 0 5p

vdut vdd vddc 0
xdut vddc 0 act vbn pre ref in sign ocobpf_cmp
csign sign 0 10f

.control
set wr_singlescale
save v(in) v(ref) v(sign) v(mid) v(xdut.mean) i(vdut)

* bracket ends first
* The trip point is taken as IN - mean at REF's 50 % crossing, so the precharge pedestal on the mean
* (the PRE switch's charge) stays out of the comparator's offset.
alterparam dx = -0.02
reset
tran 2n 760n
let sg = -1
let hv = 0
meas tran sg find v(sign) at=750n
meas tran hv find v(mid) at=750n
set half = "$&hv"
let side = sg / (2 * $half)
echo "offset_bracket_low = $&side"
let edge = -1
let pedestal = 0
meas tran pedestal find v(xdut.mean) at=490n
meas tran edge when v(ref)=$half rise=1
set edgev = "$&edge"
let pedestalmv = 1000 * (pedestal - $half)
echo "mean_pedestal_mv = $&pedestalmv"
alterparam dx = 0.02
reset
tran 2n 760n
let sg = -1
let idd = 0
meas tran sg find v(sign) at=750n
meas tran idd avg i(vdut) from=400n to=500n
let iddua = 1e6 * idd
let side = sg / (2 * $half)
echo "offset_bracket_high = $&side"
echo "idd_active_ua = $&iddua"

* twelve halvings of the 40 mV bracket in the step
set lo = -0.02
set hi = 0.02
set difflo = -1
set diffhi = 1
repeat 12
  let trial = ($lo + $hi) / 2
  set trialv = "$&trial"
  alterparam dx = $trialv
  reset
  tran 2n 760n
  let sg = -1
  let vin = 0
  let vmean = 0
  meas tran sg find v(sign) at=750n
  echo "trial $trialv $&sg"
  meas tran vin find v(in) at=$edgev
  meas tran vmean find v(xdut.mean) at=$edgev
  if sg > $half
    set hi = "$trialv"
    let diff = vin - vmean
    set diffhi = "$&diff"
  else
    set lo = "$trialv"
    let diff = vin - vmean
    set difflo = "$&diff"
  end
end
let trip = 1000 * ($difflo + $diffhi) / 2
let width = 1000 * ($diffhi - $difflo)
echo "offset_trip_mv = $&trip"
echo "offset_width_mv = $&width"

* supply and SIGN with ACT low
alterparam acton = 0
reset
tran 2n 760n
let idd = 1
let sg = -1
meas tran idd avg i(vdut) from=400n to=750n
meas tran sg find v(sign) at=750n
let iddua = 1e6 * idd
let side = sg / (2 * $half)
echo "idd_idle_ua = $&iddua"
echo "sign_idle = $&side"
.endc
.end
