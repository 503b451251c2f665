* umbcsa peaking time: CSA to shaper, 100 fC
* ------------------------------------------------------------------
* peaking.sp  peaking time of the shaped pulse
* ------------------------------------------------------------------

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

* 100 fC in 10 ns, 1 ns edges, at 2 us
iq vdd_in in pwl(0 0 2u 0 2.001u 10u 2.010u 10u 2.011u 0)

.control
set num_threads=1
tran 5n 12u
meas tran baseline avg v(shaper_out) from=1.5u to=2u
meas tran tmax max_at v(shaper_out) from=2u to=12u
meas tran vmax max v(shaper_out) from=2u to=12u
let tpeak = (tmax - 2.0055u) * 1e6
let amplitude = (vmax - baseline) * 1e3
echo tpeak_us = $&tpeak
echo amplitude_mv = $&amplitude
.endc
.end
