# umbcsa

umbcsa is one readout channel for an avalanche photodiode behind a Ce:GAGG
scintillator, for a hard X-ray monitor ASIC, on SKY130 at 1.71 to 1.89 V and
-40 to 85 C. A charge of 0 to 300 fC from the APD anode becomes a held voltage
on a 2 pF load, at about 0.61 mV/fC, with an ENC of about 1450 e- rms at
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
                       (drawn core; bias filters in csa_filter)          |
       +---[Mz x 6 on the level-shifted output, Cpz = 6 Cf]--------------+
       |
       pz --[pz_stage: ota_n, Rfb || Cfb]-- pz_out --[shaper: Sallen-Key, ota_p]--+
                                                                                  |
 out <--[PMOS follower]--[CH 2 pF]--[transmission gate]<--------------------------+

 clk, rst_n, test_en, trig, hold_dly[5:0] --[sequencer, d_cosim]--[kit buffers]-- inj, hold
 bias cell (beta multiplier, start-up branch) --> every block, Iped into pz
```

## Results

The table below gives the figures of the run `make signoff` of 2026-12-22
(signoff 1.6c), which ran `signoff run` on signoff/csa.toml and
signoff/umbcsa.toml. In the channel the charge amplifier core (csa) is
simulated from its extracted layout (capacitance only), and every other
block from its schematic netlist. Each figure is the bench's worst at the
corner named. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, high passives) and ff_hot (ff, 1.89 V, 85 C, low passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 100 pF and 2 nA | at most 2500 e- | 1448 | 1380 | 1468 | met |
| ENC, stretch | at most 1800 e- | 1448 | 1380 | 1468 | met |
| Peaking time | 2.25 to 3.75 us | 2.96 | 3.64 | 2.34 | met |
| INL, 0 to 300 fC, held | at most 2 % | 0.13 | 0.10 | 0.17 | met |
| CSA loop phase margin, channel | at least 60 deg | 93.5 | 93.9 | 93.6 | met |
| CSA loop phase margin, drawn core alone | at least 60 deg | 89.3 | 88.8 | 89.3 | met |
| Baseline sigma, 30 samples | at most 25 mV | 6.5 | | | met (tt) |
| Test mode against external charge | at most 3 % | 0.023 | 0.109 | 0.038 | met |
| Power | at most 1.2 mW | 0.90 | | | met (tt) |
| Return 20 us after 300 fC, stretch | at most 1 % | 0.35 | 0.37 | 0.24 | met |
| Conversion gain, 100 fC held | 0.4 to 2.0 mV/fC (tt), 0.3 to 2.5 | 0.608 | 0.543 | 0.687 | met |
| PZ stage loop phase margin | at least 45 deg | 69.3 | 78.2 | 58.8 | met |
| Shaper loop phase margin | at least 45 deg | 93.9 | 97.5 | 90.0 | met |
| Bias start-up, ramp and zero-current | at most 50 us | 7.7 | 9.3 | 5.5 | met |
| Test kept during a pulse against one kept during the guard | at most 3 % | 0.10 | 0.12 | 0.03 | met |
| Plate return from 1.5 V | at most 200 us | 107 | 151 | 67 | met |
| Plate return from 0.5 V | at least 20 us | 42.5 | 57.9 | 28.1 | met |
| CSA loop gain at 10 Hz | at least 74 dB | 81.4 | 81.4 | 78.4 | met |
| Second of two 100 fC pulses 15 us apart | at most 1 % | 0.43 | 0.52 | 0.39 | met |
| Pole-zero residual 20 us after 300 fC, 30 samples | at most 1 % | 0.43 | | | met (tt) |
| ota_n least Vds - Vdsat | at least 50 mV | 222 | 211 | 230 | met |
| ota_p least Vds - Vdsat | at least 50 mV | 334 | 282 | 302 | met |
| Input charge per mV of vdd_in, detector on vdd_in, 1 kHz to 1 MHz | at most 3 fC/mV | 1.57 | 1.76 | 1.48 | met (own run) |
| Input charge per mV of vdd, 1 kHz to 1 MHz | at most 0.5 fC/mV | 0.109 | 0.133 | 0.092 | met (own run) |
| Model against transistors, held 100 fC | at most 3 % | 0.42 | 0.01 | 0.61 | met |
| Sequencer testbench failures | 0 | 0 | | | met (one run) |
| Sequencer outputs unknown after reset | 0 | 0 | | | met (one run) |
| Sequencer routing violations | 0 | 0 | | | met (one run) |
| Sequencer worst setup slack, slow and fast, 5 % derate | at least 0 ns | 76.3 | | | met (one run) |
| Sequencer worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.111 | | | met (one run) |

The two supply rows were added after that run, and their figures come from
`signoff sim signoff/umbcsa.toml supply --corner tt` (and ss_cold, ff_hot)
of 2026-12-22 on commit 5237420. Every bench models the detector returned
to vdd_in, which is the channel's detector reference pin.

The drawn core alone is the row of signoff/csa.toml, whose run also passed
DRC in both decks, LVS and the planted layout fault (SIGNOFF PASS). The rows
from the kept tests to the OTA margins are the project's own: the kept tests
and the plate returns guard the test mode, and the loop gain, the pulse
pair, the pole-zero residual and the OTA margins hold the headroom and
matching that the review of the schematic channel found short
(doc/design_review.rst, section 4).

The model row comes from the model bench in `make model_records` of
2026-12-22 (commit 975edee), which runs the same bench as CI at the three
corners. The sequencer's rows come from `signoff sim signoff/umbcsa.toml
logic flow --corner tt` of 2026-12-22 on the sources of that commit. Both
the testbench and the flow run once, at the corner tt of the table, because
Icarus has no corner and the flow times its own slow and fast Liberty
corners.

At the crossings of process, supply, temperature and passives every row is
met except the peaking time with the passives against the transistors
(2.10 us to 4.05 us), which no centring of the time constant can hold, and
at ff, 1.89 V, 85 C with high passives the pulse pair (1.0007 %) and the
stretch return (1.02 %), where the slow time constant leaves the pole-zero
tail above 1 % ([doc/crossings.rst](doc/crossings.rst), `make crossings` of
2026-12-22 on the extracted core). Both stand in
[signoff/pending](signoff/pending) with their reasons.

The model, its ENC against detector capacitance and the 662 keV line width
(2.02 % FWHM at 100 pF) are in [doc/model.rst](doc/model.rst), the records
of supply rejection, leakage, overload, clock phase, temperature, power-up,
the hold delay scan and the trigger delay in
[doc/records.rst](doc/records.rst), and the whole description in the
datasheet, [doc/datasheet.rst](doc/datasheet.rst).

## Tools

The project needs the machine's EDA image: ngspice 45 (with d_cosim), xschem,
Icarus Verilog, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, the
OpenROAD flow scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA,
and `signoff`, the sign-off command. signoff judges every bench against the
locked limits; only a last line of `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that every failure is on the pending list. Python 3 with
numpy, scipy and pytest runs the model, the measurement code and its tests,
and matplotlib draws the datasheet's plots (`make plots` and
`make model_records` only). `scripts/setup` installs the Python packages and
checks for the rest.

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
compiles the sequencer for d_cosim, `make flow` runs it through the
OpenROAD flow in build/flow (under 2 minutes), `make layout` draws the csa
core into build/layout and extracts it, and
`signoff sim signoff/umbcsa.toml BENCH --corner tt` runs one bench at one
corner.

The records run outside CI, and each writes its own document:

| Target | Writes | Run time on 8 cores |
|---|---|---|
| `make crossings` | doc/crossings.rst | about 15 minutes |
| `make records` | doc/records.rst | about 54 minutes (2 runs at once) |
| `make records-supply` | supply rejection, both detector returns, in doc/records.rst | about 1 minute |
| `make records-hold_scan` | hold delay scan in test mode, in doc/records.rst | about 10 minutes |
| `make records-trig_delay` | held signal against the trigger delay, in doc/records.rst | about 5.5 minutes |
| `make model_records` | doc/model.rst, doc/img/enc_capacitance.png | about 6 minutes |
| `make baseline_shares` | doc/baseline_shares.rst | about 3 minutes |
| `make plots` | doc/img/pulse.png, doc/img/linearity.png (after a signoff run and model_records) | about 1 minute |

`$PYTHON_EXE tools/plots/csa_layout.py` draws doc/img/csa_layout.png after
`make layout`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: csa, csa_filter, ota_n, ota_p, sample_hold, injection, bias |
| layout/ | Magic scripts that draw and extract the csa core |
| spice/ | pz_stage, shaper, sequencer_io and channel, hand-written |
| rtl/ | sequencer.sv, its d_cosim top, and its testbench and reset test in tb/ |
| flow/ | OpenROAD flow settings, constraints and timing script of the sequencer |
| benches/ | one ngspice deck for each row, shared includes in inc/, the model's block decks in model/ and the records' decks in records/ |
| umbcsa/ | the channel model and its bench, the logic and flow commands, and measurement code (INL fit, ENC arithmetic, log parsing) |
| signoff/ | configurations of the channel and the drawn core, the locked limits and the pending list |
| crossings/, records/ | configurations of the crossings and the records, outside CI |
| tests/ | pytest suite, its cases and the planted faults |
| tools/ | the crossings, records and model-records runs, and the plot scripts |
| doc/ | datasheet, plan review record and design notes |
