* umbcsa Iped replica string alone, resistance at each tau code
* ------------------------------------------------------------------
* ped_replica.sp  tap ratios of the replica string
* ------------------------------------------------------------------
* The string is driven at a with 0.17 V and b is held at vss, as Rrep
* sits in the channel. Each code turns on its own transmission gate.
* The resistance at each code over that at code 4 is held against the
* designed scale. No process corner moves the ratios, so a segment
* drawn at a wrong length or left out shows at every corner.

vsupply vdd 0 {vdd}
va      a   0 0.17

xrep a 0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 ped_replica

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
let resistance = vector(8)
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
  let const.resistance[$code] = 0.17 / abs(i(va))
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

setplot const
if $failed = 1
  echo Error: an operating point of the code sweep failed
  quit 1
end

let error_pct = vecmax(abs(resistance / resistance[4] / scale - 1)) * 100
let ratio = resistance[7] / resistance[0]
let code4_kohm = resistance[4] / 1e3

echo tap_error_pct = $&error_pct
echo ratio_7_0 = $&ratio
echo code4_kohm = $&code4_kohm
.endc
.end
