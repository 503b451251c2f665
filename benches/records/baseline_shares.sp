* umbcsa baseline terms along the chain, no charge, one mismatch sample
* ------------------------------------------------------------------
* baseline_shares.sp  held baseline split into the steps of the chain
* ------------------------------------------------------------------
* The held output is the sum of vref and the steps after it: the ota_n
* offset (pz - vref), Iped through Rfb (pz_out - pz), the shaper
* (shaper_out - pz_out), the follower in track mode (out - shaper_out)
* and the pedestal of the hold (held - tracked out). Event 0 holds at
* count 30 with no charge, as in the baseline bench, and the steps are
* read in track mode before it.

.include ../inc/channel_bench.inc
.include ../inc/start_slots.inc
.param trig0 = 1
.param hdb1 = 1 hdb2 = 1 hdb3 = 1 hdb4 = 1

.control
set num_threads=1
tran 5n 7.5u
meas tran level find v(vdd) at = 1u

meas tran vref_v avg v(xch.xfront.vref) from = 1.5u to = 2u
meas tran pz_v avg v(xch.xfront.pz) from = 1.5u to = 2u
meas tran pz_out_v avg v(xch.pz_out) from = 1.5u to = 2u
meas tran shaper_v avg v(xch.shaper_out) from = 1.5u to = 2u
meas tran track_v avg v(out) from = 1.5u to = 2u
let event = 1
.include ../inc/held_value.inc

let vref_mv = vref_v * 1e3
let otan_mv = (pz_v - vref_v) * 1e3
let iped_mv = (pz_out_v - pz_v) * 1e3
let shaper_mv = (shaper_v - pz_out_v) * 1e3
let follower_mv = (track_v - shaper_v) * 1e3
let pedestal_mv = (held - track_v) * 1e3
let held_mv = held * 1e3
echo vref_mv = $&vref_mv
echo otan_mv = $&otan_mv
echo iped_mv = $&iped_mv
echo shaper_mv = $&shaper_mv
echo follower_mv = $&follower_mv
echo pedestal_mv = $&pedestal_mv
echo held_mv = $&held_mv
.endc
.end
