* ocobpf_cmp: aperture delay and decisions on a 150 mV sine
.include cells/ocobpf_bias.spice

.param fin=2.5meg amp=0.15 lag=0 tfirst=4u ttest=6u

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
vact actsrc 0 pwl(0 0 100n 0 101n {vdd})
ract actsrc act 1k
vpre presrc 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
rpre presrc pre 1k
vref refsrc 0 pwl(0 0 {tfirst} 0 {tfirst+1n} {vdd} {tfirst+0.5/fin} {vdd} {tfirst+0.5/fin+1n} 0
+ {ttest} 0 {ttest+1n} {vdd} {ttest+0.5/fin} {vdd} {ttest+0.5/fin+1n} 0)
rref refsrc ref 1k

* IN, the filter's OUT through the buffer's 200 ohm, with the ADC's load
* A cosine from 0.6 us starts at its peak, so the mean carries no start-up term. lag delays it.
bin insrc 0 v = {vdd/2} * min(1, time / 20n) + {amp} * cos(6.283185307 * {fin} * (time - 0.6u - {lag}))
+ * min(1, max(0, (time - 0.6u) / 5n))
rbuf insrc in 200
radc in adc 200
cadc adc 0 5p

xdut vdd 0 act vbn pre ref in sign ocobpf_cmp
csign sign 0 10f

.control
set wr_singlescale
save v(in) v(ref) v(sign) v(mid) v(xdut.mean)
tran 2n 100n
let hv = 0
meas tran hv find v(mid) at=90n
set half = "$&hv"

* aperture: on each slope the sine's lag is bisected for the flip of SIGN, and the flip is read as the
* time from REF's 50 % crossing to the zero crossing of IN - mean
alterparam fin = 2.5meg
alterparam tfirst = 0.3u
foreach slope 1 -1
  if $slope = 1
    set tagearly = aperture_rise_early
    set taglate = aperture_rise_late
    set tagns = aperture_rise_ns
    set tagwidthns = aperture_rise_width_ns
    set tagslewmvns = aperture_rise_slew_mv_ns
    let test = 0.6u + 1.75 / 2.5meg - 0.5n
  else
    set tagearly = aperture_fall_early
    set taglate = aperture_fall_late
    set tagns = aperture_fall_ns
    set tagwidthns = aperture_fall_width_ns
    set tagslewmvns = aperture_fall_slew_mv_ns
    let test = 0.6u + 1.25 / 2.5meg - 0.5n
  end
  let stop = test + 210n
  set testv = "$&test"
  set stopv = "$&stop"
  alterparam ttest = $testv
  set lo = -15n
  set hi = 25n
  set count = 0
  set flipearly = -1000
  set fliplate = 1000
  foreach trial -15n 25n 0 0 0 0 0 0 0 0 0 0 0 0 0
    if $count > 1
      let mid = ($lo + $hi) / 2
      set trial = "$&mid"
    end
    alterparam lag = $trial
    reset
    tran 1n $stopv
    let edge = -1
    let cross = -1
    let sg = -1
    let late = $testv + 200n
    meas tran edge when v(ref)=$half rise=2
    meas tran sg find v(sign) at=late
    let from = edge - 30n
    if $slope = 1
      meas tran cross when v(in)=v(xdut.mean) rise=1 from=from
    else
      meas tran cross when v(in)=v(xdut.mean) fall=1 from=from
    end
    let ratio = sg / (2 * $half)
    let flip = 1e9 * (cross - edge)
    if $count = 0
      echo "$tagearly = $&ratio"
    end
    if $count = 1
      echo "$taglate = $&ratio"
    end
    if $count > 1
      let onearly = (sg gt $half) * ($slope gt 0) + (sg lt $half) * ($slope lt 0)
      if onearly > 0.5
        set lo = "$trial"
        set flipearly = "$&flip"
      else
        set hi = "$trial"
        set fliplate = "$&flip"
      end
    end
    let next = $count + 1
    set count = "$&next"
  end
  let flipns = ($flipearly + $fliplate) / 2
  let widthns = $fliplate - $flipearly
  let tl = edge - 1n
  let tr = edge + 1n
  let vl = 0
  let vr = 0
  meas tran vl find v(in) at=tl
  meas tran vr find v(in) at=tr
  let slew = 1000 * abs(vr - vl) / 2
  echo "$tagns = $&flipns"
  echo "$tagwidthns = $&widthns"
  echo "$tagslewmvns = $&slew"
  if $slope = 1
    set riseflip = "$&flipns"
  else
    set fallflip = "$&flipns"
  end
end
let aperture = ($riseflip + $fallflip) / 2
set ap = "$&aperture"

* decisions: REF rises once where IN peaks or dips, so that SIGN starts opposite, then where IN - mean
* reaches the target at REF's edge plus the aperture just measured. A first run finds IN - mean and its
* slope there, and the sine is moved so that the last run sees the target.
alterparam lag = 0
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
        let first = 0.6u + 0.5 / $freq - 0.5n
      else
        let first = 0.6u + 1 / $freq - 0.5n
      end
      let test = 0.6u + (2 + $phase) / $freq - 0.5n
      let stop = test + 300n
      set firstv = "$&first"
      set testv = "$&test"
      set stopv = "$&stop"
      alterparam tfirst = $firstv
      alterparam ttest = $testv
      set shift = 0
      repeat 3
        alterparam lag = $shift
        reset
        tran 1n $stopv
        let edge = -1
        let vin = 0
        let vmean = 0
        let vlate = 0
        let vearly = 0
        meas tran edge when v(ref)=$half rise=2
        let sample = edge + $ap * 1e-9
        let tlate = sample + 1n
        let tearly = sample - 1n
        meas tran vin find v(in) at=sample
        meas tran vmean find v(xdut.mean) at=sample
        meas tran vlate find v(in) at=tlate
        meas tran vearly find v(in) at=tearly
        let rate = (vlate - vearly) / 2n
        let diff = vin - vmean
        let newshift = $shift - ($target / 1000 - diff) / rate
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
      let ratio = sgread / (2 * $half)
      let early = sgbefore / (2 * $half)
      let diffmv = 1000 * diff
      let ripplemv = 1000 * (vmean - $half)
      let delayns = 1e9 * (delay - edge)
      echo decision $range $slope $target $&diffmv $&ratio $&early $&delayns $&ripplemv
    end
  end
end
.endc
.end
