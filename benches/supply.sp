* umbcsa supply rejection with the detector returned to vdd_in
* ------------------------------------------------------------------
* supply.sp  input charge and output shift per mV of supply
* ------------------------------------------------------------------
* A sine of amplitude A at out reads as the charge whose pulse peaks at
* A there, so the ac magnitude per mV of supply is divided by the peak
* per fC of a 100 fC pulse. The sample-and-hold tracks, so out at DC is
* also the held output's shift.

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

* 100 fC in 10 ns, 1 ns edges, at 2 us
iq vdd_in in pwl(0 0 2u 0 2.001u 10u 2.010u 10u 2.011u 0)

.control
set num_threads=1

* output shift at DC, the small-signal gain from vdd_in. tf runs first,
* because it keeps no data once the save below is in force.
tf v(out) vsupply_in

save v(out)

* charge gain at the peak of out
tran 5n 8u
meas tran baseline avg v(out) from = 1.5u to = 2u
meas tran vmax max v(out) from = 2u to = 8u
meas tran tmax max_at v(out) from = 2u to = 8u
if tmax > 7.5u
  echo Error: the pulse at out is still rising at the end of the window
  quit 1
end
let gain = (vmax - baseline) * 1e3 / 100
echo gain_mv_fc = $&gain

* 1 mV on vdd_in, then on vdd, worst over 1 kHz to 1 MHz
alter @vsupply_in[acmag] = 1m
ac dec 20 1k 1meg
let charge = mag(v(out)) * 1e3 / tran1.gain
meas ac vdd_in_fc_mv max charge
meas ac vdd_in_worst_hz max_at charge
let shift = mag(v(out))
meas ac shift_100k find shift at = 100k

alter @vsupply_in[acmag] = 0
alter @vsupply[acmag] = 1m
ac dec 20 1k 1meg
let charge = mag(v(out)) * 1e3 / tran1.gain
meas ac vdd_fc_mv max charge
meas ac vdd_worst_hz max_at charge

let shift_dc = abs(tf1.transfer_function)
let shift_100khz = ac1.shift_100k / 1m
echo held_shift_dc_mv_mv = $&shift_dc
echo held_shift_100khz_mv_mv = $&shift_100khz
.endc
.end
