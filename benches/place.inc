* Itune search: places f0 (zero phase from VIN to T) on $carrier, leaves the current in $itune
.control
if $?tank = 0
  set tank = xdut.t
end
set itune_low = 5e-6
set itune_high = 50e-6

* Every AC run repeats the whole filter's operating point, which costs far more than its sweep, so the
* search starts near the expected current (20 uA, or $itune_start where the deck knows better) and steps
* on f0 ~ Itune^0.6, the law of the tune bench, instead of first reading both ends of the span.
if $?itune_start = 0
  set itune_start = 20e-6
end
let x = ln($itune_start)
set x_b = "$&x"
alter iitune dc = $itune_start
ac dec 40 50k 30meg
meas ac fzero when vp($tank)=0 fall=1
set f_b = "$&fzero"
set x_a = "$x_b"
set f_a = "$f_b"
let miss = abs($f_b / $carrier - 1)
if miss ge 0.001
  let x = ($x_a) + ln($carrier / $f_a) / 0.6
  let x = (x lt ln($itune_low)) * ln($itune_low) + (x ge ln($itune_low)) * x
  let x = (x gt ln($itune_high)) * ln($itune_high) + (x le ln($itune_high)) * x
  set x_b = "$&x"
  let current = exp(x)
  alter iitune dc = $&current
  ac dec 40 50k 30meg
  meas ac fzero when vp($tank)=0 fall=1
  set f_b = "$&fzero"
end

* secant steps on ln(f0) against ln(Itune)
repeat 6
  let miss = abs($f_b / $carrier - 1)
  if miss lt 0.001
    break
  end
  let step = ($x_b) - ($x_a)
  if abs(step) lt 1e-6
    break
  end
  let slope = ln($f_b / $f_a) / step
  if abs(slope) lt 0.05
    break
  end
  let x = ($x_b) + ln($carrier / $f_b) / slope
  let x = (x lt ln($itune_low)) * ln($itune_low) + (x ge ln($itune_low)) * x
  let x = (x gt ln($itune_high)) * ln($itune_high) + (x le ln($itune_high)) * x
  set x_a = "$x_b"
  set f_a = "$f_b"
  set x_b = "$&x"
  let current = exp(x)
  alter iitune dc = $&current
  ac dec 40 50k 30meg
  meas ac fzero when vp($tank)=0 fall=1
  set f_b = "$&fzero"
end

let miss = abs($f_b / $carrier - 1)
if miss gt 0.005
  echo "Error: f0 $f_b Hz not placed within 0.5% of $carrier Hz"
end
let current = exp($x_b)
set itune = "$&current"
alter iitune dc = $itune
unset itune_start
.endc
