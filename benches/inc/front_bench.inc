* ------------------------------------------------------------------
* front_bench.inc  supplies, detector and loads around the front end
* ------------------------------------------------------------------
* The deck places the front end between in and shaper_out (whole, or
* opened at a probe), the external charge iq and its own analyses.

.include ../../spice/channel.spice
.include trim_codes.inc

* detector capacitance, swept by make model_records
.param cdet = 100p

* supplies
vsupply    vdd    0 {vdd}
vsupply_in vdd_in 0 {vdd_in}

* detector on vdd_in: cdet, 2 nA of leakage into the input, and a 2qI
* noise source (25.87 Mohm at a fixed 27 C behind a blocking capacitor).
* vreturn is a zero-volt source, so that the supply record can cancel
* the ripple of vdd_in on the far plate and model a return to vss.
vreturn    detector_return vdd_in 0
cdetector  in detector_return {cdet}
ileak      detector_return in dc 2n
rshot      shot detector_return 25.87meg temp=27
cblock     in shot 1u

* next stages as the load, in track mode
xhold  shaper_out out 0 ibp_sh vdd 0 sample_hold
cload  out 0 2p
xinj   in vtest 0 ibn_inj vdd 0 injection
vtest  vtest_source 0 0.5
rtest  vtest_source vtest 50
