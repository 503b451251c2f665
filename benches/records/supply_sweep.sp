* umbcsa supply rejection against frequency, both detector returns
* ------------------------------------------------------------------
* supply_sweep.sp  charge per mV of vdd and vdd_in, 10 Hz to 10 MHz
* ------------------------------------------------------------------
* A sine of amplitude A at out reads as the charge whose pulse peaks at
* A there, so the ac magnitude per mV of supply is divided by the peak
* per fC of a 100 fC pulse. The detector returns to vdd_in in the shared
* bench. A vss return is modelled by an opposite ripple on vreturn,
* which holds the far plate still while vdd_in moves.
* The last sweep drives a current into the input. The charge that
* flows into the input per mV of supply is the output's supply
* response over the output per fC of a sine of charge at the same
* frequency.

.include ../inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

* 100 fC in 10 ns, 1 ns edges, at 2 us
iq vdd_in in dc 0 ac 0 pwl(0 0 2u 0 2.001u 10u 2.010u 10u 2.011u 0)

.control
set num_threads=1

* output shift at DC, the small-signal gain from vdd_in. tf runs first,
* because it keeps no data once the save below is in force.
tf v(out) vsupply_in

save v(out) v(in)

* charge gain at the peak of out
tran 5n 12u
* The transient starts at rest, so its first point is the baseline. The
* signoff line holds 30 figures, so no helper value is printed by meas.
let baseline = v(out)[0]
let vmax = vecmax(v(out))
let gain = (vmax - baseline) * 1e3 / 100
echo gain_mv_fc = $&gain

* 1 mV on vdd
alter @vsupply[acmag] = 1m
ac dec 20 10 10meg
let charge = mag(v(out)) * 1e3 / tran1.gain
meas ac vdd_100hz_fc_mv find charge at = 100
meas ac vdd_1khz_fc_mv find charge at = 1k
meas ac vdd_10khz_fc_mv find charge at = 10k
meas ac vdd_100khz_fc_mv find charge at = 100k
meas ac vdd_1mhz_fc_mv find charge at = 1meg
meas ac vdd_worst_fc_mv max charge
meas ac vdd_worst_hz max_at charge

* 1 mV on vdd_in, detector returned to vdd_in
alter @vsupply[acmag] = 0
alter @vsupply_in[acmag] = 1m
ac dec 20 10 10meg
let charge = mag(v(out)) * 1e3 / tran1.gain
let response = v(out)
meas ac vdd_in_100hz_fc_mv find charge at = 100
meas ac vdd_in_1khz_fc_mv find charge at = 1k
meas ac vdd_in_10khz_fc_mv find charge at = 10k
meas ac vdd_in_100khz_fc_mv find charge at = 100k
meas ac vdd_in_1mhz_fc_mv find charge at = 1meg
meas ac vdd_in_worst_fc_mv max charge
meas ac vdd_in_worst_hz max_at charge

* 1 mV on vdd_in, detector returned to vss
alter @vreturn[acmag] = 1m
alter @vreturn[acphase] = 180
ac dec 20 10 10meg
let charge = mag(v(out)) * 1e3 / tran1.gain
let response = v(out)
let follow = mag(v(in)) / 1m
meas ac vss_100hz_fc_mv find charge at = 100
meas ac vss_1khz_fc_mv find charge at = 1k
meas ac vss_10khz_fc_mv find charge at = 10k
meas ac vss_100khz_fc_mv find charge at = 100k
meas ac vss_1mhz_fc_mv find charge at = 1meg
meas ac vss_worst_fc_mv max charge
meas ac vss_worst_hz max_at charge
let worst_hz = vss_worst_hz
meas ac vss_input_follow find follow at = $&worst_hz

* 1 A into the input; out per fC of a sine of charge is 2 pi f v(out) 1e-15
alter @vsupply_in[acmag] = 0
alter @vreturn[acmag] = 0
alter @iq[acmag] = 1
ac dec 20 10 10meg
let sine_gain = 2 * pi * frequency * mag(v(out)) * 1e-12
let flow_vdd_in = mag(ac2.response) * 1e3 / sine_gain
let flow_vss = mag(ac3.response) * 1e3 / sine_gain
let sine_over_pulse = sine_gain / tran1.gain
let worst_hz = ac3.worst_hz
meas ac flow_vss_fc_mv find flow_vss at = $&worst_hz
meas ac flow_vdd_in_fc_mv find flow_vdd_in at = $&worst_hz
meas ac ratio_at_worst find sine_over_pulse at = $&worst_hz

let shift_dc = abs(tf1.transfer_function)
let shift_100khz = ac2.vdd_in_100khz_fc_mv * tran1.gain
echo held_shift_dc_mv_mv = $&shift_dc
echo held_shift_100khz_mv_mv = $&shift_100khz
.endc
.end
