* umbcsa pedestal trim of one die, output at rest in track mode
* ------------------------------------------------------------------
* ped_trim.sp  pedestal code search at rest, one mismatch sample
* ------------------------------------------------------------------
* The held baseline differs from out in track mode by the hold's own
* pedestal, whose spread is 0.01 mV, so the search reads out at rest.
* The typical die is the same circuit with the kit's mismatch switched
* off, and its untrimmed level is the target of every die.

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front
iq vdd_in in dc 0
.option sparse

.control
set num_threads=1

* Each op makes a plot of its own, so levels are kept as variables.

* this die, untrimmed
op
let level = v(out)
set untrimmed = $&level

* slope of the DAC from a second code
alterparam ped_code = 0
reset
op
let level = v(out)
set lowest = $&level

* typical die
alterparam MC_MM_SWITCH = 0
alterparam ped_code = 32
reset
op
let level = v(out)
set target = $&level
alterparam MC_MM_SWITCH = 1
reset
op
let level = v(out)
set repeat = $&level

* code nearest the target, then its check and one step to the side
let step = ($untrimmed - $lowest) / 32
let code = max(min(floor(32 + ($target - $untrimmed) / step + 0.5), 63), 0)
set step = $&step
set code = $&code
set first_code = $&code
alterparam ped_code = $code
reset
op
let level = v(out)
set first = $&level
set trimmed = $&level
let side = floor(($first - $target) / $step + 0.5)
if side ne 0
  let code = max(min($code - side, 63), 0)
  set code = $&code
  alterparam ped_code = $code
  reset
  op
  if abs(v(out) - $target) < abs($first - $target)
    let level = v(out)
    set trimmed = $&level
  else
    set code = $first_code
  end
end

let untrimmed_mv = $untrimmed * 1e3
let lowest_mv = $lowest * 1e3
let target_mv = $target * 1e3
let repeat_mv = $repeat * 1e3
let first_mv = $first * 1e3
let trimmed_mv = $trimmed * 1e3
echo untrimmed_mv = $&untrimmed_mv
echo lowest_mv = $&lowest_mv
echo target_mv = $&target_mv
echo repeat_mv = $&repeat_mv
echo first_code = $first_code
echo first_mv = $&first_mv
echo code = $code
echo trimmed_mv = $&trimmed_mv
.endc
.end
