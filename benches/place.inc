* Itune search: places f0 (zero phase from VIN to T) on $carrier, leaves the current in $itune
.control
if $?tank = 0
  set tank = xdut.t
end
set itune_low = 5e-6
set itune_high = 50e-6

* both ends of the span first
alter iitune dc = $itune_low
ac dec 40 50k 30meg
meas ac fzero when vp($tank)=0 fall=1
set f_a = "$&fzero"
alter iitune dc = $itune_high
ac dec 40 50k 30meg
meas ac fzero when vp($tank)=0 fall=1
set f_b = "$&fzero"
let bracketed = ($f_a lt $carrier) & ($f_b gt $carrier)
if bracketed = 0
  echo "Error: carrier $carrier Hz not bracketed, f0 is $f_a Hz at 5 uA and $f_b Hz at 50 uA"
end
let x = sqrt($itune_low)
set x_a = "$&x"
let x = sqrt($itune_high)
set x_b = "$&x"

* secant steps on f0 against sqrt(Itune)
repeat 6
  let x = $x_b + ($carrier - $f_b) * ($x_b - $x_a) / ($f_b - $f_a)
  let x = (x lt sqrt($itune_low)) * sqrt($itune_low) + (x ge sqrt($itune_low)) * x
  let x = (x gt sqrt($itune_high)) * sqrt($itune_high) + (x le sqrt($itune_high)) * x
  let current = x * x
  set x_a = "$x_b"
  set f_a = "$f_b"
  set x_b = "$&x"
  alter iitune dc = $&current
  ac dec 40 50k 30meg
  meas ac fzero when vp($tank)=0 fall=1
  set f_b = "$&fzero"
  let miss = abs($f_b / $carrier - 1)
  if miss lt 0.001
    break
  end
end

let miss = abs($f_b / $carrier - 1)
if miss gt 0.005
  echo "Error: f0 $f_b Hz not placed within 0.5% of $carrier Hz"
end
let current = $x_b * $x_b
set itune = "$&current"
alter iitune dc = $itune
.endc
