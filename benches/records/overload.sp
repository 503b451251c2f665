* umbcsa return of the shaper output after 1 pC
* ------------------------------------------------------------------
* overload.sp  time to return within 1 % of a 100 fC peak
* ------------------------------------------------------------------
* 100 fC at 2 us sets the band and 1 pC follows at 30 us, where the
* tail of the first pulse is well inside the band. A run still outside
* the band in its last 20 us is void.

.include ../inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

* 100 fC and 1 pC, 10 ns each with 1 ns edges
iq vdd_in in pwl(0 0 2u 0 2.001u 10u 2.010u 10u 2.011u 0
+ 30u 0 30.001u 100u 30.010u 100u 30.011u 0)

.control
set num_threads=1
save v(shaper_out)
tran 10n 180u

meas tran baseline avg v(shaper_out) from = 1.5u to = 2u
meas tran small_top max v(shaper_out) from = 2u to = 12u
meas tran large_top max v(shaper_out) from = 30u to = 60u
meas tran large_at max_at v(shaper_out) from = 30u to = 60u
meas tran lowest min v(shaper_out) from = $&large_at to = 180u
let band = 0.01 * (small_top - baseline)
let outside = abs(v(shaper_out) - baseline) gt band
let after = time gt 30u
let last = vecmax(outside * after * time)
if last > 160u
  echo Error: the shaper output is still outside the band in the last 20 us
  quit 1
end

let return_us = (last - 30.0055u) * 1e6
let small_mv = (small_top - baseline) * 1e3
let large_mv = (large_top - baseline) * 1e3
let undershoot_pct = (baseline - lowest) / (small_top - baseline) * 100
echo return_us = $&return_us
echo peak_100fc_mv = $&small_mv
echo peak_1pc_mv = $&large_mv
echo undershoot_pct = $&undershoot_pct
.endc
.end
