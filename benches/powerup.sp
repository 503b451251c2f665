* umbcsa front end power-up after a 100 us supply ramp
* ------------------------------------------------------------------
* powerup.sp  time for the input to settle after the supplies ramp
* ------------------------------------------------------------------
* Both supplies ramp from 0 V in 100 us. The detector on vdd_in lifts
* the input with the ramp, and the CSA output stays at the bottom rail
* until Mf has pulled the input down to its level, so the input level
* is the last node to settle. Gear integration, because the trapezoidal
* rule stops on a replica stack node while the gate bias rises.

.include ../spice/channel.spice

vsupply    vdd    0 pwl(0 0 1u 0 101u {vdd})
vsupply_in vdd_in 0 pwl(0 0 1u 0 101u {vdd_in})

* detector on vdd_in: 100 pF and 2 nA of leakage into the input
cdetector  in vdd_in 100p
ileak      vdd_in in dc 2n

* untrimmed codes, tied to the ramping supply
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      vdd 0 0 vdd 0 0 0 0 0 front

* next stages as the load, in track mode
xhold  shaper_out out 0 ibp_sh vdd 0 sample_hold
cload  out 0 2p
xinj   in vtest 0 ibn_inj vdd 0 injection
vtest  vtest_source 0 0.5
rtest  vtest_source vtest 50
.option sparse method=gear

.control
set num_threads=1
save v(in) v(shaper_out)
tran 1u 8m 0 2u uic
let last = length(time) - 1
let input = v(in)
let shaped = v(shaper_out)
let input_final = input[last]
let shaper_final = shaped[last]
* last sample outside 1 % of the input's final level, and outside 1 mV
* of the shaper output's
let input_out = abs(input - input_final) gt (0.01 * input_final)
let shaper_out_band = abs(shaped - shaper_final) gt 1m
let settle_ms = (vecmax(input_out * time) - 101u) * 1e3
let shaper_ms = (vecmax(shaper_out_band * time) - 101u) * 1e3

* Settling is read against the last sample, so a node still moving near
* the end of the 8 ms window would read as settled. Such a run is void.
if settle_ms > 6 or shaper_ms > 6
  echo Error: the channel is still settling in the last 2 ms of the window
  quit 1
end
if settle_ms < 0
  let settle_ms = 0
end
if shaper_ms < 0
  let shaper_ms = 0
end
echo input_final_v = $&input_final
echo settle_ms = $&settle_ms
echo shaper_settle_ms = $&shaper_ms
.endc
.end
