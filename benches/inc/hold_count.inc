* ------------------------------------------------------------------
* hold_count.inc  hold_dly nearest the tracked peak
* ------------------------------------------------------------------
* Needs the vectors t0 (counting edge), tend, tclk, latency (clocks
* from the count reaching hold_dly to the hold edge) and level (the
* logic high) in the current transient plot of a channel_bench.inc deck.
* The peak is read on the hold capacitor in track mode, the node that a
* hold freezes; out follows it about 0.1 us late through the
* follower's bounded bandwidth, so its peak would set a later count.
* Leaves tpeak and count, and sets the hold delay through hold_bits.inc.
* A peak outside its window ends the run with exit code 1 before any
* figure is printed, so the row that the deck feeds fails.

let track = v(xch.xhold.ch)
meas tran tpeak max_at track from=$&t0 to=$&tend
let count = floor((tpeak - t0) / tclk + 0.5) - latency
if tpeak < t0 + tclk
  echo Error: the tracked output has no peak after the counting edge
  quit 1
end
if tpeak > tend - tclk
  echo Error: the tracked output is still rising at the end of its window
  quit 1
end
if count > 63
  echo Error: the tracked peak lies beyond the hold counter
  quit 1
end
.include hold_bits.inc
