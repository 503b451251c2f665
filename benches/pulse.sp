* umbcsa waveforms of one 100 fC event, for the datasheet plot
* ------------------------------------------------------------------
* pulse.sp  node voltages of a tracked and a held 100 fC event
* ------------------------------------------------------------------

.include inc/channel_bench.inc
.include inc/start_slots.inc
.param q0 = 100 q1 = 100 trig1 = 1

.control
set num_threads=1
stop when time = 1u
tran 5n 30u 0 10n
meas tran level find v(vdd) at = 0.9u
* the count that the channel bench finds at tt (datasheet, section 3.1);
* tools/plots/plots.py reads it for the plot's title
let count = 30
.include inc/hold_bits.inc
resume
let csa = v(xch.xfront.csa_out)
let pz = v(xch.pz_out)
let shaper = v(xch.shaper_out)
let held = v(out)
let holding = v(hold)
wrdata pulse.txt csa pz shaper held holding
meas tran shaper_peak max v(xch.shaper_out) from = 2.4u to = 9u
.endc
.end
