* umbcsa drawn ota_p alone, shaper loop gain with its real load
* ------------------------------------------------------------------
* ota_p.sp  shaper loop phase margin of ota_p with ideal passives
* ------------------------------------------------------------------
* ota_p is the follower of the Sallen-Key network, with ideal passives
* of the channel's values: R1 C1 R2 C2 and, at the output, the
* sample-and-hold in track mode (its switch of 0.6 kohm into CH) and
* the wiring load. The input rests at the PZ baseline, vref less
* iped Rfb, from a replica of the vref diode (17 pfet_01v8 8/0.5 units
* at 10 uA) and is held at AC ground. The loop is cut at the OTA
* output, as in shaper_loop.

vsupply vdd 0 {vdd}

* 5 uA sunk from ibp, the vref diode and the PZ baseline
iref  ibp  0 dc 5u
irep  vref 0 dc 10u
xmrep vref vref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 m=17
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
rfb   vref in 492k
iped  in   0 dc 0.68u
chold in   0 1u

xota b shaper_out ota_out ibp vdd 0 ota_p
vprobe shaper_out ota_out dc 0 ac 0
iprobe 0 shaper_out dc 0 ac 0

* Sallen-Key network
r1 in a          122.3k
c1 a  shaper_out 17.7p
r2 a  b          40.8k
c2 b  0          13.4p

* sample-and-hold in track mode and the wiring
rswitch      shaper_out ch 600
ch           ch         0  4p
cwire_shaper shaper_out 0  50f

.control
set num_threads=1
op
set loop_a = ota_out
set loop_b = shaper_out
.include ../inc/loop_gain.inc
.endc
.end
