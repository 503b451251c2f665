* umbcsa baseline terms along the chain, no charge, one mismatch sample
* ------------------------------------------------------------------
* baseline_shares.sp  held baseline split into the steps of the chain
* ------------------------------------------------------------------
* The held output is the sum of vref and the steps after it: the ota_n
* offset (pz - vref), Iped through Rfb (pz_out - pz), the shaper
* (shaper_out - pz_out), the follower in track mode (out - shaper_out)
* and the pedestal of the hold (held - tracked out). Event 1 holds at
* count 30 with no charge, as in the baseline bench.

.include ../inc/channel_bench.inc
.include ../inc/start_slots.inc
.param trig1 = 1

.control
set num_threads=1
stop when time = 9.5u
tran 5n 24u
meas tran level find v(vdd) at = 1u
let count = 30
.include ../inc/hold_bits.inc
resume

meas tran vref_v avg v(xch.xfront.vref) from = 14u to = 16u
meas tran pz_v avg v(xch.xfront.pz) from = 14u to = 16u
meas tran pz_out_v avg v(xch.pz_out) from = 14u to = 16u
meas tran shaper_v avg v(xch.shaper_out) from = 14u to = 16u
meas tran track_v avg v(out) from = 14u to = 16u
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
