* ocobpf_cmp: input offset by bisection and decisions on a fast-slewing sine
.include cells/ocobpf_bias.spice

.param fin=2.5meg amp=0.15 dph=0 lead=0.5 tfirst=4u ttest=6u
.param dx=0 mode=0 acton=1

* supplies and bias
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven ensrc 0 pwl(0 0 10n {vdd})
ren ensrc en 1k
iitune itune 0 dc 16u
xbias vdd 0 en itune mid vc vbn vbp vcasp vcasn ocobpf_bias

* controls, VDD level with 1 ns edges through 1 kohm
vact actsrc 0 pwl(0 0 100n 0 101n {vdd*acton})
ract actsrc act 1k
vpre presrc 0 pwl(0 0 100n 0 101n {vdd*acton} 600n {vdd*acton} 601n 0)
rpre presrc pre 1k
vref refsrc 0 pwl(0 0 {tfirst} 0 {tfirst+1n} {vdd*acton} {tfirst+0.5/fin} {vdd*acton} {tfirst+0.5/fin+1n} 0
+ {ttest} 0 {ttest+1n} {vdd*acton} {ttest+0.5/fin} {vdd*acton} {ttest+0.5/fin+1n} 0)
rref refsrc ref 1k

* IN, the filter's OUT through the buffer's 200 ohm, with the ADC's load
* mode 0: a cosine from 0.7 us (it starts at its peak, so the mean has no start-up term), for the decisions.
* mode 1: a step of dx at 0.8 us from the precharged level, for the bisection.
bin insrc 0 v = {vdd/2} + (1 - {mode}) * {amp} * cos(6.283185307 * {fin} * (time - 0.7u) + {dph})
+ * min(1, max(0, (time - 0.7u) / 5n)) + {mode} * {dx} * min(1, max(0, (time - 0.8u) / 1n))
rbuf insrc in 200
radc in adc 200
cadc adc 0 5p

vdut vdd vddc 0
xdut vddc 0 act vbn pre ref in sign ocobpf_cmp
csign sign 0 10f

.control
set wr_singlescale
save v(in) v(ref) v(sign) v(mid) v(xdut.mean) v(xdut.hi) i(vdut)

* offset: the mean precharged to VDD/2, IN stepped by dx 100 ns before the second REF edge
* Fourteen steps halve a 40 mV bracket to 2.4 uV. The bracket's ends are checked first.
alterparam mode = 1
alterparam fin = 2.5meg
alterparam tfirst = 0.65u
alterparam ttest = 0.9u
alterparam dx = -0.02
reset
tran 2n 1.15u
let sg = -1
let hv = 0
meas tran sg find v(sign) at=1.1u
meas tran hv find v(mid) at=1.1u
set half = "$&hv"
let side = sg / (2 * $half)
echo "offset_bracket_low = $&side"
alterparam dx = 0.02
reset
tran 2n 1.15u
let sg = -1
let idd = 0
meas tran sg find v(sign) at=1.1u
meas tran idd avg i(vdut) from=0.7u to=0.8u
let iddua = 1e6 * idd
let side = sg / (2 * $half)
echo "offset_bracket_high = $&side"
echo "idd_active_ua = $&iddua"
set lo = -0.02
set hi = 0.02
repeat 14
  let trial = ($lo + $hi) / 2
  set trialv = "$&trial"
  alterparam dx = $trialv
  reset
  tran 2n 1.15u
  let sg = -1
  meas tran sg find v(sign) at=1.1u
  if sg > $half
    set hi = "$trialv"
  else
    set lo = "$trialv"
  end
end
let trip = 1000 * ($lo + $hi) / 2
echo "offset_trip_mv = $&trip"

* supply and SIGN with ACT low
alterparam acton = 0
reset
tran 2n 1.15u
let idd = 1
let sg = -1
meas tran idd avg i(vdut) from=0.7u to=1.1u
meas tran sg find v(sign) at=1.1u
let iddua = 1e6 * idd
echo "idd_idle_ua = $&iddua"
echo "sign_idle = $&sg"
alterparam acton = 1

* decisions: REF rises once where IN peaks or dips, so that SIGN starts opposite, then where IN
* crosses its mean. A first run finds IN - mean and its slope at the second edge, and the sine is
* shifted so that the second run sees the target there.
alterparam mode = 0
foreach range 0 1
  if $range = 0
    set freq = 1.25e6
  else
    set freq = 2.5e6
  end
  alterparam fin = $freq
  foreach slope 1 -1
    if $slope = 1
      set phase = 0.75
    else
      set phase = 0.25
    end
    foreach target 2.5 -2.5
      if $target > 0
        let first = 0.7u + 2.5 / $freq - 0.5n
      else
        let first = 0.7u + 2 / $freq - 0.5n
      end
      let test = 0.7u + (4 + $phase) / $freq - 0.5n
      let stop = test + 300n
      set firstv = "$&first"
      set testv = "$&test"
      set stopv = "$&stop"
      alterparam tfirst = $firstv
      alterparam ttest = $testv
      set shift = 0
      repeat 3
        alterparam dph = $shift
        reset
        tran 2n $stopv
        let edge = -1
        let vin = 0
        let vmean = 0
        let vlate = 0
        let vearly = 0
        meas tran edge when v(ref)=$half rise=2
        meas tran vin find v(in) at=edge
        meas tran vmean find v(xdut.mean) at=edge
        let tlate = edge + 1n
        let tearly = edge - 1n
        meas tran vlate find v(in) at=tlate
        meas tran vearly find v(in) at=tearly
        let rate = (vlate - vearly) / 2n
        let diff = vin - vmean
        let newshift = $shift + 6.283185307 * $freq * ($target / 1000 - diff) / rate
        set shift = "$&newshift"
      end
      let read = edge + 200n
      let before = edge - 2n
      let sgread = -1
      let sgbefore = -1
      let delay = -1
      meas tran sgread find v(sign) at=read
      meas tran sgbefore find v(sign) at=before
      meas tran delay when v(sign)=$half cross=1 td=edge
      let held = edge + 10n
      let vhi = 0
      let vhm = 0
      meas tran vhi find v(xdut.hi) at=held
      meas tran vhm find v(xdut.mean) at=held
      let heldmv = 1000 * (vhi - vhm)
      let ratio = sgread / (2 * $half)
      let early = sgbefore / (2 * $half)
      let diffmv = 1000 * diff
      let ripplemv = 1000 * (vmean - $half)
      let delayns = 1e9 * (delay - edge)
      echo decision $range $slope $target $&diffmv $&ratio $&early $&delayns $&ripplemv $&heldmv
    end
  end
end
.endc
.end
