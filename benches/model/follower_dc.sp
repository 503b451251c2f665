* umbcsa model block: sample-and-hold and follower transfer
* ------------------------------------------------------------------
* follower_dc.sp  held output against input level, in track mode
* ------------------------------------------------------------------

vsupply vdd 0 {vdd}
xbias   vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj iped ipdac vdd bias
rdac    ipdac 0 100k
viped   iped bias_sink 0
rsink   bias_sink 0 100k
xhold   shaper_out out 0 ibp_sh vdd 0 sample_hold
cload   out 0 2p
vin     input 0 0.5
rin     input shaper_out 50

.control
set num_threads=1
dc vin 0.2 1.3 0.005
let follower_out = v(out)
wrdata follower_dc.dat follower_out
.endc
.end
