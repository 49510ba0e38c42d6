Capacitor ratio of the drawn array

* Top plates held at AC ground; each bottom plate driven alone in turn
xdut tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn 0 cap_array
vtap tap 0 dc {vcm}
vtan tan 0 dc {vcm}
vtbp tbp 0 dc {vcm}
vtbn tbn 0 dc {vcm}
vb1ap b1ap 0 dc {vcm} ac 0
vb2ap b2ap 0 dc {vcm} ac 0
vb1an b1an 0 dc {vcm} ac 0
vb2an b2an 0 dc {vcm} ac 0
vb1bp b1bp 0 dc {vcm} ac 0
vb2bp b2bp 0 dc {vcm} ac 0
vb1bn b1bn 0 dc {vcm} ac 0
vb2bn b2bn 0 dc {vcm} ac 0

.control
* Capacitance in fF at 1 MHz, from the top plate's current
let c1ap = 0
let c2ap = 0
let c1an = 0
let c2an = 0
let c1bp = 0
let c2bp = 0
let c1bn = 0
let c2bn = 0
let worst = 0
alter @vb1ap[acmag] = 1
ac lin 1 1meg 1meg
let const.c1ap = mag(i(vtap)) / (2 * pi * 1e6) * 1e15
alter @vb1ap[acmag] = 0
alter @vb2ap[acmag] = 1
ac lin 1 1meg 1meg
let const.c2ap = mag(i(vtap)) / (2 * pi * 1e6) * 1e15
alter @vb2ap[acmag] = 0
alter @vb1an[acmag] = 1
ac lin 1 1meg 1meg
let const.c1an = mag(i(vtan)) / (2 * pi * 1e6) * 1e15
alter @vb1an[acmag] = 0
alter @vb2an[acmag] = 1
ac lin 1 1meg 1meg
let const.c2an = mag(i(vtan)) / (2 * pi * 1e6) * 1e15
alter @vb2an[acmag] = 0
alter @vb1bp[acmag] = 1
ac lin 1 1meg 1meg
let const.c1bp = mag(i(vtbp)) / (2 * pi * 1e6) * 1e15
alter @vb1bp[acmag] = 0
alter @vb2bp[acmag] = 1
ac lin 1 1meg 1meg
let const.c2bp = mag(i(vtbp)) / (2 * pi * 1e6) * 1e15
alter @vb2bp[acmag] = 0
alter @vb1bn[acmag] = 1
ac lin 1 1meg 1meg
let const.c1bn = mag(i(vtbn)) / (2 * pi * 1e6) * 1e15
alter @vb1bn[acmag] = 0
alter @vb2bn[acmag] = 1
ac lin 1 1meg 1meg
let const.c2bn = mag(i(vtbn)) / (2 * pi * 1e6) * 1e15
alter @vb2bn[acmag] = 0
* Worst ratio error of C1 to C2 over the banks and sides, in ppm
let err = abs(const.c1ap / const.c2ap - 1) * 1e6
if err > const.worst
  let const.worst = err
end
let err = abs(const.c1an / const.c2an - 1) * 1e6
if err > const.worst
  let const.worst = err
end
let err = abs(const.c1bp / const.c2bp - 1) * 1e6
if err > const.worst
  let const.worst = err
end
let err = abs(const.c1bn / const.c2bn - 1) * 1e6
if err > const.worst
  let const.worst = err
end
echo "c1ap_ff = $&const.c1ap"
echo "c2ap_ff = $&const.c2ap"
echo "c1an_ff = $&const.c1an"
echo "c2an_ff = $&const.c2an"
echo "c1bp_ff = $&const.c1bp"
echo "c2bp_ff = $&const.c2bp"
echo "c1bn_ff = $&const.c1bn"
echo "c2bn_ff = $&const.c2bn"
echo "c1c2_err_ppm = $&const.worst"
.endc
.end
