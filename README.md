# umbcsa

umbcsa is one readout channel for an avalanche photodiode behind a Ce:GAGG
scintillator, for a hard X-ray monitor ASIC, on SKY130 at 1.71 to 1.89 V and
-40 to 85 C. A charge of 0 to 300 fC from the APD anode becomes a held voltage
on a 2 pF load, at about 0.63 mV/fC, with an ENC of about 1400 e- rms at
100 pF and 2 nA. A built-in test mode injects a known charge for a production
tester.

The signal path is a folded-cascode charge amplifier with an aggregated
pfet_01v8 input array, a pole-zero stage whose replica of the feedback
transistor cancels the CSA pole, a unity-gain Sallen-Key shaper (CR-RC2,
tau0 = 1.23 us), and a sample-and-hold with a PMOS source follower. A bias
cell feeds every block, and a SystemVerilog sequencer runs the hold and the
test mode.

```
 vtest --[injection]----+
                        |
 APD ---------------- in --[csa: 512 x pfet_01v8 on vdd_in, Cf || Mf]-- out
                                                                         |
       +---[Mz x 6 on the level-shifted output, Cpz = 6 Cf]--------------+
       |
       pz --[pz_stage: ota_n, Rfb || Cfb]-- pz_out --[shaper: Sallen-Key, ota_p]--+
                                                                                  |
 out <--[PMOS follower]--[CH 2 pF]--[transmission gate]<--------------------------+

 clk, rst_n, test_en, trig, hold_dly[5:0] --[sequencer, d_cosim]--[kit buffers]-- inj, hold
 bias cell (beta multiplier, start-up branch) --> every block, Iped into pz
```

## Results

The table below gives the figures of the run `signoff run signoff/umbcsa.toml`
of 2026-12-21 (signoff 1.6c), on the schematic netlists of every block; no
block is drawn yet. Each figure is the bench's worst at the corner named. The
corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high passives) and
ff_hot (ff, 1.89 V, 85 C, low passives). The ENC rows come from the enc bench
run afterwards at the three corners, once it read its charge back from the
source (100.6 fC) instead of assuming 100 fC.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 100 pF and 2 nA | at most 2500 e- | 1438 | 1386 | 1452 | met |
| ENC, stretch | at most 1800 e- | 1438 | 1386 | 1452 | met |
| Peaking time | 2.25 to 3.75 us | 3.17 | 3.90 | 2.53 | missed at ss_cold |
| INL, 0 to 300 fC, held | at most 2 % | 0.12 | 0.08 | 1.63 | met |
| CSA loop phase margin | at least 60 deg | 92.5 | 95.0 | 111.2 | met |
| Baseline sigma, 30 samples | at most 25 mV | 5.8 | | | met (tt) |
| Test mode against external charge | at most 3 % | 0.013 | 0.111 | 0.009 | met |
| Power | at most 1.2 mW | 0.90 | | | met (tt) |
| Return 20 us after 300 fC, stretch | at most 1 % | 0.02 | 0.09 | 0.76 | met |
| Conversion gain, 100 fC held | 0.4 to 2.0 mV/fC (tt), 0.3 to 2.5 | 0.628 | 0.563 | 0.627 | met |
| PZ stage loop phase margin | at least 45 deg | 58.6 | 71.5 | 55.1 | met |
| Shaper loop phase margin | at least 45 deg | 87.6 | 91.6 | 84.9 | met |
| Bias start-up, ramp and zero-current | at most 50 us | 7.7 | 9.3 | 5.5 | met |
| Test kept during a pulse against one kept during the guard | at most 3 % | 0.010 | 0.009 | 0.015 | met |
| Plate return from 1.5 V | at most 200 us | 72 | 102 | 45 | met |

The last two rows are the project's own, from the second review of the
plan.

The model agreement, the sequencer's logic bench, reset test and flow, and
the drawn CSA core are not built yet. Every open item stands in
[signoff/pending](signoff/pending) with its reason. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Tools

The project needs the machine's EDA image: ngspice 45 (with d_cosim), xschem,
Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command. signoff judges every bench against the locked limits; only a last
line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure is on the pending list. Python 3 with numpy and pytest runs the
measurement code and its tests.

## Use

Two commands do all the set-up on a fresh machine of this image. The first
runs the main job, the whole channel with its sequencer at typical, and
prints its held output and figures (conversion gain, held signal and
baseline, peak and hold instants):

```
make channel
```

The second builds everything from source, runs the pytest suite and then
`signoff run` on every configuration in signoff/, which is what CI runs:

```
make test
```

`make netlists` writes the leaf cells' netlists into build/xschem, `make rtl`
compiles the sequencer for d_cosim, and
`signoff sim signoff/umbcsa.toml BENCH --corner tt` runs one bench at one
corner.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: csa, ota_n, ota_p, sample_hold, injection, bias |
| spice/ | pz_stage, shaper, sequencer_io and channel, hand-written |
| rtl/ | sequencer.sv and its d_cosim top |
| benches/ | one ngspice deck for each row, and shared includes in inc/ |
| umbcsa/ | measurement code (INL fit, ENC arithmetic, log parsing) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest suite, its cases and the planted fault |
| tools/ | the script that writes xschem/csa.sch |
| doc/ | datasheet, plan review record and design notes |
