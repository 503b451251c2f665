* umbcsa pedestal DAC alone over its 64 codes, ideal references
* ------------------------------------------------------------------
* ped_dac.sp  pedestal step and linearity of the DAC cell
* ------------------------------------------------------------------
* The bias cell's outputs are replaced by ideal sources at their tt
* values: I0 0.61 uA into i0, Is 19.2 nA into ipdac and 0.25 uA sunk
* from ibp. Rfix and Rrep are fixed strings at the untrimmed value,
* half of Rfb, and iped sits on 1.3 V as pz does. The DNL is taken on
* Iped, which is Vtop / Rrep with Vtop moved by Is r a code.

.option sparse

vsupply vdd 0 {vdd}

* references
ii0  0     i0    dc 0.61u
iis  0     ipdac dc 19.2n
iibp ibp   0     dc 0.25u

xdac vdd 0 i0 ipdac ibp vfix rrep p5 p4 p3 p2 p1 p0 iped ped_dac

* Rfix and Rrep, three 83.37 um units each
XRFIX1 vfix    rfix1 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFIX2 rfix1   rfix2 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRFIX3 rfix2   0     0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRREP1 rrep    rrep1 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRREP2 rrep1   rrep2 0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1
XRREP3 rrep2   0     0 sky130_fd_pr__res_high_po W=0.35 L=83.37 mult=1 m=1

* pz held at 1.3 V
vpz iped 0 1.3

* code, set by the sweep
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
set failed = 0

* ------------------------------------------------------------------
* Sweep of the codes
* ------------------------------------------------------------------
* A failed operating point would leave the previous plot in place, so
* every point must show its own bit levels and a closed loop (rrep
* within 5 mV of ipdac) to be kept.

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

let steps = iped_code[1,63] - iped_code[0,62]
let lsb = (iped_code[63] - iped_code[0]) / 63
if lsb <= 0
  echo Error: Iped does not rise with the code
  quit 1
end
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let lsb_na = lsb * 1e9
let iped_ua = iped_code[32] * 1e6

echo dnl_lsb = $&dnl_lsb
echo lsb_na = $&lsb_na
echo iped_ua = $&iped_ua
.endc
.end
