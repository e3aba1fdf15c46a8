two-pole loops of known phase margin through the stability bench's return ratio

* The transconductor draws gm v(x) out of the column side y, and rfeed returns y to the gate side x,
* which has a pole of its own. The return ratio is gm/(rf D(s)) with D(s) = cx cy (s^2 + s_sum s + p_prod).
* Its phase is 180 - pm at wu, the positive root of tan(pm) w^2 - s_sum w - tan(pm) p_prod = 0, and gm
* makes its magnitude 1 there. This holds for margins below 90 degrees.
.subckt two_pole x y pm=60
.param rx=100k cx=100f ry=100k cy=1p rf=100k
.param ax={1/rx + 1/rf} ay={1/ry + 1/rf}
.param s_sum={ax/cx + ay/cy} p_prod={(ax*ay - 1/(rf*rf))/(cx*cy)}
.param t={tan(pm*atan(1)/45)}
.param wu={(s_sum + sqrt(s_sum*s_sum + 4*t*t*p_prod))/(2*t)}
.param gm={rf*cx*cy*sqrt((p_prod - wu*wu)*(p_prod - wu*wu) + s_sum*s_sum*wu*wu)}
gforward y 0 x 0 {gm}
rload y 0 {ry}
cload y 0 {cy}
rfeed y x {rf}
rgate x 0 {rx}
cgate x 0 {cx}
.ends

xloop60 x60 y60 two_pole pm=60
xloop45 x45 y45 two_pole pm=45

* probe currents, x then y
iix60 0 x60 dc 0 ac 0
iiy60 0 y60 dc 0 ac 0
iix45 0 x45 dc 0 ac 0
iiy45 0 y45 dc 0 ac 0

.control
set num_threads=1

alter iix60 acmag=1
alter iix45 acmag=1
ac dec 40 100k 10g
set at_x = $curplot
alter iix60 acmag=0
alter iix45 acmag=0

alter iiy60 acmag=1
alter iiy45 acmag=1
ac dec 40 100k 10g
set at_y = $curplot

let z11 = {$at_x}.v(x60)
let z21 = {$at_x}.v(y60)
let z12 = {$at_y}.v(x60)
let z22 = {$at_y}.v(y60)
benches/lib/loop_margin pm60
echo "pm60_deg = $&pm60_pm"
echo "pm60_fu_mhz = $&pm60_fu_mhz"

let z11 = {$at_x}.v(x45)
let z21 = {$at_x}.v(y45)
let z12 = {$at_y}.v(x45)
let z22 = {$at_y}.v(y45)
benches/lib/loop_margin pm45
echo "pm45_deg = $&pm45_pm"
echo "pm45_fu_mhz = $&pm45_fu_mhz"
.endc
.end
