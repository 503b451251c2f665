* umbcsa drawn sample_hold alone, hold pedestal and droop
* ------------------------------------------------------------------
* sample_hold.sp  hold pedestal over the swing and droop in 10 us
* ------------------------------------------------------------------
* Two copies of the cell track an ideal input, one at the shaper
* baseline and one 0.2 V above it (about 300 fC), each with its 5 uA
* bias and the 2 pF load. The baseline is vref less iped Rfb, from a
* replica of the vref diode (17 pfet_01v8 8/0.5 units at 10 uA).
* hold rises at 1 us through a kit buffer, as from the sequencer.
* Each step at out is divided by the track-mode gain, so that the
* figures are referred to the signal at in. The pedestal is the step
* from 10 ns before hold rises to 0.5 us after it, the droop the
* change in the next 10 us.

vsupply vdd 0 {vdd}

* baseline and the two input levels
irep  vref 0 dc 10u
xmrep vref vref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 m=17
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
rfb   vref base 492k
iped  base 0 dc 0.68u
cbase base 0 1u
vlow  in_low  base dc 0
vhigh in_high base dc 0.2

* hold through a kit buffer
vhold hold_a 0 pwl(0 0 1u 0 1.001u {vdd})
xbuf  hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
cwire_hold hold 0 50f

xlow  in_low  out_low  hold ibp_low  vdd 0 sample_hold
xhigh in_high out_high hold ibp_high vdd 0 sample_hold
iref_low  ibp_low  0 dc 5u
iref_high ibp_high 0 dc 5u
cload_low  out_low  0 2p
cload_high out_high 0 2p

.control
set num_threads=1
save v(out_low) v(out_high)

* The steps are some 1e-5 of out, far inside the default reltol of
* 1e-3, which left 0.2 mV of numerical drift in 10 us at ff_hot.
option reltol=1e-6
tran 0.5n 11.6u 0 5n

* A meas result keeps only seven digits, too few for a step of some uV
* on 1 V, so out is read from a regular grid of 0.5 ns instead:
* index 1980 is 0.99 us (track), 3000 is 1.5 us (held), 23000 11.5 us.
linearize v(out_low) v(out_high)
let low  = v(out_low)
let high = v(out_high)
let gain = (high[1980] - low[1980]) / 0.2
let pedestal_low  = (low[3000] - low[1980]) / gain * 1e3
let pedestal_high = (high[3000] - high[1980]) / gain * 1e3
let pedestal = max(abs(pedestal_low), abs(pedestal_high))
let pedestal_span = abs(pedestal_high - pedestal_low) * 1e3
let droop = max(abs(low[23000] - low[3000]), abs(high[23000] - high[3000])) / gain * 1e3
echo gain = $&gain
echo pedestal_low_mv = $&pedestal_low
echo pedestal_high_mv = $&pedestal_high
echo pedestal_mv = $&pedestal
echo pedestal_span_uv = $&pedestal_span
echo droop_mv = $&droop
.endc
.end
