* umbcsa supply rejection referred to the input charge
* ------------------------------------------------------------------
* supply.sp  charge per mV on vdd and vdd_in against frequency
* ------------------------------------------------------------------
* A sine of amplitude A at the shaper output reads as the charge whose
* shaped pulse peaks at A, so the ac magnitude per mV of supply is
* divided by the shaper's peak per fC from the 100 fC pulse.

.include ../inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj front

* 100 fC in 10 ns, 1 ns edges, at 2 us
iq 0 in pwl(0 0 2u 0 2.001u 10u 2.010u 10u 2.011u 0)

.control
set num_threads=1
save v(shaper_out)

* charge gain at the shaper peak
tran 5n 12u
meas tran baseline avg v(shaper_out) from=1.5u to=2u
meas tran vmax max v(shaper_out) from=2u to=12u
let shaper_gain = (vmax - baseline) * 1e3 / 100
echo shaper_gain_mv_fc = $&shaper_gain

* 1 mV on vdd, then on vdd_in
alter @vsupply[acmag] = 1m
ac dec 20 10 10meg
let charge = mag(v(shaper_out)) * 1e3 / tran1.shaper_gain
meas ac vdd_100hz_fc_mv find charge at = 100
meas ac vdd_1khz_fc_mv find charge at = 1k
meas ac vdd_10khz_fc_mv find charge at = 10k
meas ac vdd_100khz_fc_mv find charge at = 100k
meas ac vdd_1mhz_fc_mv find charge at = 1meg
meas ac vdd_worst_fc_mv max charge
meas ac vdd_worst_hz max_at charge

alter @vsupply[acmag] = 0
alter @vsupply_in[acmag] = 1m
ac dec 20 10 10meg
let charge = mag(v(shaper_out)) * 1e3 / tran1.shaper_gain
meas ac vdd_in_100hz_fc_mv find charge at = 100
meas ac vdd_in_1khz_fc_mv find charge at = 1k
meas ac vdd_in_10khz_fc_mv find charge at = 10k
meas ac vdd_in_100khz_fc_mv find charge at = 100k
meas ac vdd_in_1mhz_fc_mv find charge at = 1meg
meas ac vdd_in_worst_fc_mv max charge
meas ac vdd_in_worst_hz max_at charge
.endc
.end
