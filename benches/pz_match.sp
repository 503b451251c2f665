* umbcsa pole-zero residual 20 us after 300 fC, one mismatch sample
* ------------------------------------------------------------------
* pz_match.sp  residual of the shaped pulse 20 us after 300 fC
* ------------------------------------------------------------------
* The residual is what the six Mz stacks leave when they miss six
* times the current of Mf, so each mismatch sample of the stacks shows
* in it.

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

* 300 fC in 10 ns, 1 ns edges, at 2 us
iq vdd_in in pwl(0 0 2u 0 2.001u 30u 2.010u 30u 2.011u 0)

.control
set num_threads=1
tran 20n 23u
meas tran baseline avg v(shaper_out) from=1.5u to=2u
meas tran vmax max v(shaper_out) from=2u to=12u
meas tran late find v(shaper_out) at=22.0055u
let residual = abs(late - baseline) / abs(vmax - baseline) * 100
echo residual_pct = $&residual
.endc
.end
