* umbcsa baselines of the pole-zero stage, shaper and hold node at each tau code
* ------------------------------------------------------------------
* trim_levels.sp  rest levels against their ranges over the tau codes
* ------------------------------------------------------------------
* The shaper follows pz_out at DC, so pz_out shares the 0.3 V input
* floor of ota_p. pz_out and out keep 0.2 V below vdd over their swing
* for 300 fC (0.75 V and 0.19 V), and shaper_out keeps its 0.2 V swing
* below the 1.1 V input top of ota_p.

.include inc/front_bench.inc
xfront vdd 0 vdd_in in in pz_out shaper_out ibp_sh ibn_inj
+      tau2 tau1 tau0 ped5 ped4 ped3 ped2 ped1 ped0 front

.control
set num_threads=1

* ranges
let input_floor  = 0.3
let input_top    = 1.1
let headroom     = 0.2
let pz_swing     = 0.75
let shaper_swing = 0.2
let out_swing    = 0.19

* Vectors made before the first analysis stay in the constant plot, so
* least is carried across the plots that each op makes.
let least = 1e3

foreach code 0 1 2 3 4 5 6 7
  alterparam tau_code = $code
  reset
  op
  let pz = v(pz_out)
  let shaped = v(shaper_out)
  let held = v(out)
  let ceiling = v(vdd) - headroom
  let room = min(pz - input_floor, ceiling - pz_swing - pz)
  let room = min(room, min(shaped - input_floor, input_top - shaper_swing - shaped))
  let room = min(room, ceiling - out_swing - held)
  let least = min(least, room)
  echo pz_out_v_$code = $&pz
  echo shaper_out_v_$code = $&shaped
  echo out_v_$code = $&held
end

let margin = least * 1e3
echo margin_mv = $&margin
.endc
.end
