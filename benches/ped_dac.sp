* umbcsa pedestal DAC over its 64 codes, fed by the bias cell
* ------------------------------------------------------------------
* ped_dac.sp  pedestal step, linearity, range and cell current
* ------------------------------------------------------------------
* Rfix and Rrep are fixed strings at the untrimmed value, half of Rfb.
* The baseline equivalent is Iped times 2 Rrep, with Rrep read at the
* middle code. The cell has a supply source of its own, so that its
* current is that source's less Iped, plus the I0 and Is that the bias
* cell feeds in.

.option sparse

* supplies
vsupply     vdd     0 {vdd}
vsupply_ped vdd_ped 0 {vdd}

* bias cell, its other outputs held at mid-supply
xbias  vdd 0 ibn_csa ibp_csa ibn_otan ibp_otap ibp_sh ibn_inj i0_out ipdac_out ibp_ped bias
vload1 ibn_csa  0 0.9
vload2 ibp_csa  0 0.9
vload3 ibn_otan 0 0.9
vload4 ibp_otap 0 0.9
vload5 ibp_sh   0 0.9
vload6 ibn_inj  0 0.9
vi0    i0_out    i0    0
vis    ipdac_out ipdac 0

* cell under test
xdac vdd_ped 0 i0 ipdac ibp_ped vfix rrep p5 p4 p3 p2 p1 p0 iped ped_dac

* Rfix and Rrep, three 83.37 um units each
XRFIX1 vfix    rfix1 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFIX2 rfix1   rfix2 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFIX3 rfix2   0     0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRREP1 rrep    rrep1 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRREP2 rrep1   rrep2 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRREP3 rrep2   rrep3 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
vrrep  rrep3   0     0

* pz held at 1.3 V
vpz iped 0 1.3

* ped_trim[5:0], set by the loop
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0

.control
set num_threads=1
op
let level = v(vdd)
set level = $&level
setplot const
let iped_code = vector(64)
let rrep_code = vector(64)
set failed = 0

* ------------------------------------------------------------------
* Sweep of the codes
* ------------------------------------------------------------------
* A failed operating point would leave the previous plot in place, so
* every point must show its own bit levels and a closed loop (Rrep
* within 5 mV of vtop) to be kept.

let code = 0
while code < 64
  let rest = code
  let bit0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit4 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit5 = rest - 2 * floor(rest / 2)
  let volt0 = bit0 * $level
  let volt1 = bit1 * $level
  let volt2 = bit2 * $level
  let volt3 = bit3 * $level
  let volt4 = bit4 * $level
  let volt5 = bit5 * $level
  alter vp0 dc = $&volt0
  alter vp1 dc = $&volt1
  alter vp2 dc = $&volt2
  alter vp3 dc = $&volt3
  alter vp4 dc = $&volt4
  alter vp5 dc = $&volt5
  op
  let bits_error = abs(v(p0) - volt0) + abs(v(p1) - volt1) + abs(v(p2) - volt2)
  let bits_error = bits_error + abs(v(p3) - volt3) + abs(v(p4) - volt4) + abs(v(p5) - volt5)
  let loop_error = abs(v(rrep) - v(ipdac))
  if bits_error > 1m or loop_error > 5m
    set failed = 1
  end
  let const.iped_code[code] = i(vpz)
  let const.rrep_code[code] = v(rrep) / i(vrrep)
  if code = 32
    let supply_ua = (-i(vsupply_ped) - i(vpz) + i(vi0) + i(vis)) * 1e6
    let i0_ua = i(vi0) * 1e6
    let ipdac_na = i(vis) * 1e9
    set supply_ua = $&supply_ua
    set i0_ua = $&i0_ua
    set ipdac_na = $&ipdac_na
  end
  let code = code + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

setplot const
if $failed = 1
  echo Error: an operating point of the code sweep failed or left the loop open
  quit 1
end

let baseline = iped_code * 2 * rrep_code[32]
let steps = baseline[1,63] - baseline[0,62]
let lsb = (baseline[63] - baseline[0]) / 63
if lsb <= 0
  echo Error: the baseline does not rise with the code
  quit 1
end
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let lsb_mv = lsb * 1e3
let range_low_mv = abs(baseline[0] - baseline[32]) * 1e3
let range_high_mv = abs(baseline[63] - baseline[32]) * 1e3
let iped_ua = iped_code[32] * 1e6

echo lsb_mv = $&lsb_mv
echo dnl_lsb = $&dnl_lsb
echo range_low_mv = $&range_low_mv
echo range_high_mv = $&range_high_mv
echo iped_ua = $&iped_ua
echo supply_ua = $supply_ua
echo i0_ua = $i0_ua
echo ipdac_na = $ipdac_na
.endc
.end
