* umbcsa Sallen-Key network alone, R1 over R2 and the double pole
* ------------------------------------------------------------------
* sallen_key.sp  string ratio and pole balance at each tau code
* ------------------------------------------------------------------
* The shaper's double pole relies on C1 R1 = 4 C2 R2, with R1 = 3 R2
* at every code. Two copies of the network run at the 0.5 V level of
* the shaper. xdc carries a DC current from in to b, and with the
* inner node a probed it gives R1 and R2. xac is closed by an ideal
* unity buffer from b to out, and its response at 30 kHz gives the
* terms of 1 / H = 1 + s C2 (R1 + R2) + s^2 R1 C1 R2 C2, hence
* C1 R1 / (4 C2 R2) and the pole pair's Q.

vsupply vdd 0 {vdd}

* DC copy
vin_dc in_dc 0 0.55
vb_dc  b_dc  0 0.45
vout   out_dc 0 0.5
xdc in_dc out_dc b_dc vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sallen_key

* AC copy with an ideal buffer
vin_ac in_ac 0 dc 0.5 ac 1
ebuffer out_ac 0 b_ac 0 1
xac in_ac out_ac b_ac vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sallen_key

* code, set by the sweep
vs0  s0  0 0
vs1  s1  0 0
vs2  s2  0 0
vs3  s3  0 0
vs4  s4  0 0
vs5  s5  0 0
vs6  s6  0 0
vs7  s7  0 0
vsb0 sb0 0 0
vsb1 sb1 0 0
vsb2 sb2 0 0
vsb3 sb3 0 0
vsb4 sb4 0 0
vsb5 sb5 0 0
vsb6 sb6 0 0
vsb7 sb7 0 0

.control
set num_threads=1
op
let level = v(vdd)
set level = $&level
setplot const
let balance = vector(8)
let quality = vector(8)
let r1 = vector(8)
let r2 = vector(8)
set failed = 0

* ------------------------------------------------------------------
* Sweep of the codes
* ------------------------------------------------------------------
* A failed operating point would leave the previous plot in place, so
* every point must show its own gate levels to be kept.

foreach code 0 1 2 3 4 5 6 7
  foreach gate 0 1 2 3 4 5 6 7
    alter vs$gate dc = 0
    alter vsb$gate dc = $level
  end
  alter vs$code dc = $level
  alter vsb$code dc = 0
  op
  if abs(v(s$code) - $level) > 1m or abs(v(sb$code)) > 1m
    set failed = 1
  end
  let current = abs(i(vin_dc))
  let const.r1[$code] = (v(in_dc) - v(xdc.a)) / current
  let const.r2[$code] = (v(xdc.a) - v(b_dc)) / current
  ac lin 1 30k 30k
  let omega = 2 * pi * 30e3
  let inverse = v(in_ac) / v(out_ac)
  let first = imag(inverse) / omega
  let second = (1 - real(inverse)) / omega^2
  let ratio = const.r1[$code] / const.r2[$code]
  let const.balance[$code] = second * (ratio + 1)^2 / (4 * first^2)
  let const.quality[$code] = sqrt(second) / first
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

setplot const
if $failed = 1
  echo Error: an operating point of the code sweep failed
  quit 1
end

let error_pct = vecmax(abs(r1 / r2 / 2.9975 - 1)) * 100
let balance_low = vecmin(balance)
let balance4 = balance[4]
let quality4 = quality[4]
let r1_kohm = r1[4] / 1e3
let r2_kohm = r2[4] / 1e3
print balance quality r1 r2

echo ratio_error_pct = $&error_pct
echo balance_code4 = $&balance4
echo balance_low = $&balance_low
echo q_code4 = $&quality4
echo r1_kohm = $&r1_kohm
echo r2_kohm = $&r2_kohm
.endc
.end
