* umbcsa drawn ota_n alone, PZ loop gain with its real load
* ------------------------------------------------------------------
* ota_n.sp  PZ loop phase margin of ota_n with ideal passives
* ------------------------------------------------------------------
* The feedback and load are ideal passives of the channel's values:
* Rfb || Cfb from pz_out to pz, Cpz from pz to the CSA output (held at
* ground here), the Sallen-Key input R1 C1 R2 C2 and the wiring loads
* between the blocks. vref is a replica diode of 17 pfet_01v8 8/0.5
* units at 10 uA as in the CSA, and iped sets the PZ baseline. The loop
* is cut at the OTA output, as in pz_loop.

vsupply vdd 0 {vdd}

* 5 uA into ibn, 10 uA through the vref diode, iped into pz
iref  vdd ibn  dc 5u
irep  vref 0   dc 10u
iped  vdd pz   dc 0.68u
xmrep vref vref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 m=17
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

xota vref pz ota_out ibn vdd 0 ota_n
vprobe pz_out ota_out dc 0 ac 0
iprobe 0 pz_out dc 0 ac 0

* feedback and CSA side
rfb  pz_out pz 492k
cfb  pz_out pz 2.44p
cpz  pz     0  3.7p

* Sallen-Key input, the follower's output taken as ground
r1   pz_out a  122k
c1   a      0  17.7p
r2   a      b  40.8k
c2   b      0  13.4p

* wiring between the blocks
cwire_pz     pz     0 50f
cwire_pz_out pz_out 0 50f

.control
set num_threads=1
op
set loop_a = ota_out
set loop_b = pz_out
.include ../inc/loop_gain.inc
.endc
.end
