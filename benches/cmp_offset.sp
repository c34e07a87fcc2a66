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

* ten halvings of the 40 mV bracket in the step, to 0.04 mV
* The trip point is taken as IN - mean at REF's 50 % crossing, so the precharge pedestal on the mean
* (the PRE switch's charge) stays out of the comparator's offset. A trip point outside the bracket
* leaves one side without a trial, and measure.py then refuses the figure. Each run counts as complete
* only if its transient reached its end.
set lo = -0.02
set hi = 0.02
set difflo = -1
set diffhi = 1
set runs = 0
set complete = 0
set lows = 0
set highs = 0
repeat 10
  let trial = ($lo + $hi) / 2
  set trialv = "$&trial"
  alterparam dx = $trialv
  reset
  tran 2n 760n
  let last = time[length(time) - 1]
  let next = $runs + 1
  set runs = "$&next"
  let next = $complete + (last gt 759.9e-9)
  set complete = "$&next"

  * supply level, REF's edge, pedestal and supply current, all ahead of the step, from the first run
  if $runs = 1
    let hv = 0
    let edge = -1
    let pedestal = 0
    let idd = 0
    meas tran hv find v(mid) at=750n
    set half = "$&hv"
    meas tran edge when v(ref)=$half rise=1
    set edgev = "$&edge"
    meas tran pedestal find v(xdut.mean) at=490n
    let pedestalmv = 1000 * (pedestal - $half)
    echo "mean_pedestal_mv = $&pedestalmv"
    meas tran idd avg i(vdut) from=400n to=500n
    let iddua = 1e6 * idd
    echo "idd_active_ua = $&iddua"
  end

  let sg = -1
  let vin = 0
  let vmean = 0
  meas tran sg find v(sign) at=750n
  echo "trial $trialv $&sg"
  meas tran vin find v(in) at=$edgev
  meas tran vmean find v(xdut.mean) at=$edgev
  let diff = vin - vmean
  if sg > $half
    set hi = "$trialv"
    set diffhi = "$&diff"
    let next = $highs + 1
    set highs = "$&next"
  else
    set lo = "$trialv"
    set difflo = "$&diff"
    let next = $lows + 1
    set lows = "$&next"
  end
end
let trip = 1000 * ($difflo + $diffhi) / 2
let width = 1000 * ($diffhi - $difflo)
echo "offset_trip_mv = $&trip"
echo "offset_width_mv = $&width"
echo "offset_trials_low = $lows"
echo "offset_trials_high = $highs"

* supply and SIGN with ACT low
alterparam acton = 0
reset
tran 2n 760n
let last = time[length(time) - 1]
let next = $runs + 1
set runs = "$&next"
let next = $complete + (last gt 759.9e-9)
set complete = "$&next"
let idd = 1
let sg = -1
meas tran idd avg i(vdut) from=400n to=750n
meas tran sg find v(sign) at=750n
let iddua = 1e6 * idd
let side = sg / (2 * $half)
echo "idd_idle_ua = $&iddua"
echo "sign_idle = $&side"
echo "offset_runs = $runs"
echo "offset_runs_complete = $complete"
.endc
.end
