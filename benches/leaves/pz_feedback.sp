* umbcsa PZ feedback network alone, time constant at each tau code
* ------------------------------------------------------------------
* pz_feedback.sp  Rfb Cfb of the drawn network over the eight codes
* ------------------------------------------------------------------
* pz is held at 1.3 V, the level the pole-zero stage keeps it at, and
* pzo is driven from the same level. The network's admittance at
* 10 kHz gives its time constant, C over G. The time constant at each
* code over that at code 4 is held against the designed scale: Cfb and
* the sheet resistance cancel, so a segment drawn at a wrong length or
* left out shows at every corner.

vsupply vdd 0 {vdd}
vpz     pz  0 1.3
vpzo    pzo 0 dc 1.3 ac 1

xfeedback pzo pz vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 pz_feedback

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
let tau = vector(8)
compose scale values 0.662 0.734 0.814 0.903 1.000 1.131 1.280 1.452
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
  ac lin 1 10k 10k
  let admittance = i(vpz)
  let const.tau[$code] = imag(admittance) / (2 * pi * 10e3 * real(admittance))
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

setplot const
if $failed = 1
  echo Error: an operating point of the code sweep failed
  quit 1
end

let error_pct = vecmax(abs(tau / tau[4] / scale - 1)) * 100
let ratio = tau[7] / tau[0]
let tau4_us = tau[4] * 1e6

echo tap_error_pct = $&error_pct
echo ratio_7_0 = $&ratio
echo tau4_us = $&tau4_us
.endc
.end
