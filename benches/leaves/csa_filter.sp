* umbcsa csa_filter alone, corners of the bias line filters
* ------------------------------------------------------------------
* csa_filter.sp  -3 dB corner of each filter from its input
* ------------------------------------------------------------------
* Each input is held by a source at the level of the csa's reference
* diode on that line at tt (csa core at 10 uA references), so that the
* gate capacitors are biased as in the channel. The csa's own gates are
* left out, which puts the corners above the channel's.

vsupply vdd   0 {vdd}
vibp    ibp   0 dc {vdd - 1.2} ac 1
vibn    ibn   0 dc 0.98 ac 1
vcasn   vcasn 0 dc 1.16 ac 1

xfilter ibp vbpf ibn vbnf vcasn vcasnf vdd 0 csa_filter

.control
set num_threads=1
save v(vbpf) v(vbnf) v(vcasnf)
ac dec 100 1 1e6

meas ac f_load    when vdb(vbpf)   = -3.0103 fall = 1
meas ac f_sink    when vdb(vbnf)   = -3.0103 fall = 1
meas ac f_cascode when vdb(vcasnf) = -3.0103 fall = 1
let load_khz    = f_load * 1e-3
let sink_khz    = f_sink * 1e-3
let cascode_khz = f_cascode * 1e-3
let corner_khz  = max(load_khz, max(sink_khz, cascode_khz))
echo load_khz = $&load_khz
echo sink_khz = $&sink_khz
echo cascode_khz = $&cascode_khz
echo corner_khz = $&corner_khz
.endc
.end
