# umbcsa

umbcsa is one readout channel for an avalanche photodiode behind a Ce:GAGG
scintillator, for a hard X-ray monitor ASIC, on SKY130 at 1.71 to 1.89 V and
-40 to 85 C. A charge of 0 to 300 fC from the APD anode becomes a held voltage
on a 2 pF load, at about 0.67 mV/fC, with an ENC of about 1200 e- rms at
100 pF and 2 nA where the system ADC reads it. The detector returns to
vdd_in, the channel's detector reference pin. A built-in test mode injects a
known charge for a production tester.

The signal path is a folded-cascode charge amplifier with an aggregated
pfet_01v8 input array, a pole-zero stage whose replica of the feedback
transistor cancels the CSA pole, a unity-gain Sallen-Key shaper (CR-RC2,
tau0 = 1.23 us), and a sample-and-hold with a PMOS source follower biased
through a filtered 1:1 mirror. A bias cell feeds every block, and a
SystemVerilog sequencer runs the hold and the test mode.

```
 vtest --[injection]----+
                        |
 APD ---------------- in --[csa: 512 x pfet_01v8 on vdd_in, Cf || Mf]-- out
 (returned to vdd_in)  (drawn core; bias filters in csa_filter)          |
       +---[Mz x 6 on the level-shifted output, Cpz = 6 Cf]--------------+
       |
       pz --[pz_stage: ota_n, Rfb || Cfb]-- pz_out --[shaper: Sallen-Key, ota_p]--+
                                                                                  |
 out <--[PMOS follower, 6 pF]--[CH 4 pF]--[transmission gate]<--------------------+

 clk, rst_n, test_en, trig, hold_dly[5:0] --[sequencer, d_cosim]--[kit buffers]-- inj, hold
 bias cell (beta multiplier, start-up branch) --> every block, Iped into pz
```

## Results

The table below gives the figures of a clean-clone CI run (`bash .ci/run`,
which ends in `make test`) of 2026-12-23 on commit 5db7243 (signoff 1.6c),
which ran `signoff run` on signoff/csa.toml, on the configuration of each
other drawn leaf (all SIGNOFF PASS) and on signoff/umbcsa.toml, whose 36
rows all passed (its faults are discussed under Use below).
In the channel every leaf is simulated from the merged extraction of its
drawn layout (capacitance only), and the nets between the leaves, whose
top level is not drawn yet, carry estimated loads. Every bench models the
detector returned to vdd_in. Each
figure is the bench's worst at the corner named. The corners are tt
(1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high passives) and ff_hot (ff,
1.89 V, 85 C, low passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 100 pF and 2 nA, shaper output | at most 2500 e- | 1126 | 1032 | 1206 | met |
| ENC, stretch | at most 1800 e- | 1126 | 1032 | 1206 | met |
| Peaking time | 2.25 to 3.75 us | 3.09 | 3.68 | 2.51 | met |
| INL, 0 to 300 fC, held | at most 2 % | 0.076 | 0.037 | 0.124 | met |
| CSA loop phase margin, channel | at least 60 deg | 92.4 | 92.4 | 92.5 | met |
| CSA loop phase margin, drawn core alone | at least 60 deg | 89.3 | 88.8 | 89.3 | met |
| Baseline sigma, 30 samples | at most 25 mV | 4.72 | | | met (tt) |
| Test mode against Cinj x step, Cinj with its plate wiring | at most 3 % | 0.014 | 0.099 | 0.006 | met |
| Power | at most 1.2 mW | 0.882 | | | met (tt) |
| Return 20 us after 300 fC, stretch | at most 1 % | 0.13 | 0.09 | 0.11 | met |
| Conversion gain, 100 fC held | 0.4 to 2.0 mV/fC (tt), 0.3 to 2.5 | 0.654 | 0.581 | 0.740 | met |
| PZ stage loop phase margin | at least 45 deg | 68.0 | 75.8 | 60.3 | met |
| Shaper loop phase margin | at least 45 deg | 72.6 | 75.8 | 69.5 | met |
| Bias start-up, ramp and zero-current | at most 50 us | 2.9 | 3.1 | 2.7 | met |
| Power at every corner | at most 1.2 mW | 0.882 | 0.655 | 1.134 | met |
| ENC at the held output, track mode | at most 1800 e- | 1129 | 1036 | 1206 | met |
| Test kept during a pulse against one kept during the guard | at most 3 % | 0.11 | 0.09 | 0.09 | met |
| Plate return from 1.5 V | at most 200 us | 111 | 137 | 81 | met |
| Plate return from 0.5 V | at least 20 us | 44.3 | 52.6 | 33.4 | met |
| CSA loop gain at 10 Hz | at least 74 dB | 81.3 | 81.3 | 79.5 | met |
| Second of two 100 fC pulses 15 us apart | at most 1 % | 0.18 | 0.16 | 0.15 | met |
| Peaking time at the trimmed code | 2.85 to 3.15 us | 3.09 | 2.94 | 3.04 | met |
| Second of two pulses, at the trimmed code | at most 1 % | 0.18 | 0.16 | 0.21 | met |
| Pole-zero residual 20 us after 300 fC, 30 samples | at most 1 % | 0.18 | | | met (tt) |
| ota_n least Vds - Vdsat | at least 50 mV | 225 | 208 | 245 | met |
| ota_p least Vds - Vdsat | at least 50 mV | 342 | 217 | 404 | met |
| Room of the baselines over the eight tau codes | at least 50 mV | | 69 | 162 | met (ss_cold, ff_hot) |
| Pedestal DAC DNL | at most 0.5 LSB | 0.041 | 0.037 | 0.055 | met |
| Baseline sigma after the pedestal trim, 30 samples | at most 1 mV | 0.24 | | | met (tt) |
| Input charge per mV of vdd_in, 1 kHz to 1 MHz | at most 3 fC/mV | 1.46 | 1.65 | 1.43 | met |
| Input charge per mV of vdd, 1 kHz to 1 MHz | at most 0.5 fC/mV | 0.118 | 0.131 | 0.115 | met |
| Model against transistors, held 100 fC | at most 3 % | 0.99 | 1.78 | 0.95 | met |
| Model against transistors, trimmed code | at most 3 % | 1.00 | 0.51 | 1.06 | met |
| Sequencer testbench failures | 0 | 0 | | | met (one run) |
| Sequencer outputs unknown after reset | 0 | 0 | | | met (one run) |
| Sequencer routing violations | 0 | 0 | | | met (one run) |
| Sequencer worst setup slack, slow and fast, 5 % derate | at least 0 ns | 76.3 | | | met (one run) |
| Sequencer worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.111 | | | met (one run) |

The ENC at the held output is read in track mode, where the follower's
bandwidth also filters the shaper's noise above about 1.5 MHz. A hold
freezes that noise on CH in full, and the enc_held bench prints the ENC on
CH beside its row: 1151, 1055 and 1230 e- at tt, ss_cold and ff_hot, about
2 % above the shaper's (doc/notes_noise.rst).

Cinj in the test-mode row is the extracted cell's whole capacitance from
the plate to the input, the MIM and about 2.3 fF of plate wiring, and the
test charge carries both. Against the MIM's value alone the test charge is
about 1 % larger (datasheet section 3.2).

The drawn core alone is the row of signoff/csa.toml, whose run also passed
DRC in both decks, LVS and the planted layout fault (SIGNOFF PASS). Each
other leaf has a configuration of its own with one row on the leaf alone
(doc/notes_layout.rst, section 7), and doc/notes_layout.rst, section 9,
gives every row of the channel with the leaves from their schematics and
from their extractions. The leaves total 0.33 mm2 (datasheet section 10).
The crossings, the records and the model records that the datasheet quotes
were run on the extracted leaves too. The rows from the power at every
corner to the supply rows are the project's own.
The power, held ENC and supply rows hold the channel where its user reads
it, the kept tests and the plate returns guard the test mode, and the loop
gain, the pulse pair, the pole-zero residual and the OTA margins hold the
headroom and matching that the reviews found short (doc/design_review.rst,
sections 4 and 5). The model and sequencer rows come from the same run.
The testbench and the flow run once, at the corner tt of the table,
because Icarus has no corner and the flow times its own slow and fast
Liberty corners.

Two static codes trim a die after test: tau_trim[2:0] scales the three
time constants together (0.66 to 1.45 in steps of 1.11 to 1.13, 3'b100
untrimmed), and ped_trim[5:0] moves the baseline in steps of about 0.82 mV
(6'b100000 untrimmed). Every row of the specification reads the untrimmed
codes. The trim rows come from the tau_trim search, the trim_levels,
ped_dac and ped_trim benches, in the same run. The pedestal current comes
from a replica of the trimmed feedback resistor, so the baseline holds at
every tau code (datasheet section 3.5).

Before trim the peaking time misses its window at three crossings of the
passives against the transistors (2.186 to 4.211 us), the kit's spread that
the trim is for. At the code of the search every crossing holds the pulse
pair, and every crossing but one peaks within 2.85 to 3.15 us (datasheet
section 4.3, [doc/crossings.rst](doc/crossings.rst), `make crossings` on
commit 2416495, every leaf from its extraction). At ff, 1.89 V, 85 C with
high passives the search takes code 0, the end of the trim range, which
peaks at 3.161 us. The untrimmed misses stand in
[signoff/pending](signoff/pending) as the floor of the kit's spread before
trim, and the trimmed miss as a trim range not yet widened. The records
were run on the extracted leaves on the same commit, and the model records
and the baseline shares on commit 93d37e9, which has the same circuits.

The model, its ENC against detector capacitance and the 662 keV line width
(2.02 % FWHM at 100 pF) are in [doc/model.rst](doc/model.rst), the records
of supply rejection, leakage, overload, clock phase, temperature, power-up,
the hold delay scan, the trigger delay and a change of the tau code in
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

CI runs `bash .ci/run`, which installs what the project uses and then calls
`make test`. A clean-clone CI of commit 5db7243 (empty HOME, `CI=true`,
2026-12-23), with every leaf simulated from its extraction, took 30.8
minutes wall on 8 cores and 183.6 CPU minutes (user 180.9 plus sys 2.7,
measured with `time`). That is over the budget of 150 CPU minutes, and it
stands in [signoff/pending](signoff/pending) as ci_cpu_budget. With the
leaves other than the core from their schematics, the clean-clone CIs of
commits 7562458 and 3ce76ce had taken 136.3 and 121.6 CPU minutes, so the
same work varies by about 15 CPU minutes from run to run here. A second
clean-clone CI, of commit d764462, which changed only documents and the
reading of netlist lines, took 30.0 minutes wall and 180.8 CPU minutes
(user 178.2 plus sys 2.7) and gave the same figures to the printed digits.
The latest, of commit 2416495, which changed only documents, took 29.3
minutes wall and 175.6 CPU minutes (user 172.8 plus sys 2.8), with the same
verdicts and the same figures of the test-mode row. The run of 5db7243
gave the figures above. pytest passed 201 tests, the
configurations of the csa core and of the ten other leaves ended SIGNOFF
PASS, and signoff/umbcsa.toml ended SIGNOFF PASS with its 36 spec rows and
its four planted faults caught (channel_hold_from_pz by model_agreement at
99.2 to 99.6 %, bias_startup_open by bias_startup at 240 us). The core's
layout fault and the
sample-and-hold's (layout_hold_cap_open, a via left out so that CH
floats) are caught by their cells' LVS. The bias start-up fault is planted
in the drawn layout as well as the schematic, so that the channel's
extraction carries it. The channel, inl and model csa_step decks run with
larger step caps than before (doc/notes_benches.rst, section 6).

`make netlists` writes the leaf cells' netlists into build/xschem, `make rtl`
compiles the sequencer for d_cosim, `make flow` runs it through the
OpenROAD flow in build/flow (under 2 minutes), `make layout` draws every
leaf into build/layout (and makes the merged extraction of the csa core),
and
`signoff sim signoff/umbcsa.toml BENCH --corner tt` runs one bench at one
corner.

The records run outside CI, and each writes its own document:

| Target | Writes | Run time on 8 cores |
|---|---|---|
| `make crossings` | doc/crossings.rst | 102 minutes (477 CPU minutes) on commit 2416495, on the extracted leaves, with the records running beside it |
| `make records` | doc/records.rst | 84 minutes (309 CPU minutes) on commit 2416495, on the extracted leaves, as four `tools/records.py` commands of two or three records each, two runs at once in each, beside make crossings |
| `make records-supply` | supply rejection, both detector returns, in doc/records.rst | about 1 minute |
| `make records-hold_scan` | hold delay scan in test mode, in doc/records.rst | about 10 minutes |
| `make records-trig_delay` | held signal against the trigger delay, in doc/records.rst | about 5.5 minutes |
| `make records-trim_change` | out after a change of the tau code and after power-up at codes 0 and 7, in doc/records.rst | 10 minutes (2 runs at once, 15 CPU minutes) on commit 260f1ba |
| `make model_records` | doc/model.rst, doc/img/enc_capacitance.png | 9.8 minutes (28 CPU minutes) on commit 93d37e9, on the extracted leaves, beside make baseline_shares |
| `make baseline_shares` | doc/baseline_shares.rst | 5.4 minutes (18 CPU minutes) on commit 93d37e9, on the extracted leaves, beside make model_records |
| `make plots` | doc/img/pulse.png, doc/img/linearity.png (after a signoff run and model_records) | about 1 minute |

`$PYTHON_EXE tools/plots/layout.py` draws doc/img/CELL_layout.png for every
drawn leaf after `make layout`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: csa, csa_filter, ota_n, ota_p, sample_hold, injection, bias, ped_dac (generated by tools/ped_dac_schematic.py) |
| layout/ | one Magic script for each leaf, their shared procedures (lib.tcl, procs/) and the merged extraction of the csa core |
| spice/ | trim (code decoder), pz_stage, shaper, sequencer_io and channel, hand-written; leaves/ holds the leaf cells pz_feedback, sallen_key and ped_replica (the trimmed passives) |
| rtl/ | sequencer.sv, its d_cosim top, and its testbench and reset test in tb/ |
| flow/ | OpenROAD flow settings, constraints and timing script of the sequencer |
| benches/ | one ngspice deck for each row, shared includes in inc/, the leaves' own decks in leaves/, the model's block decks in model/ and the records' decks in records/ |
| umbcsa/ | the channel model and its bench, the logic and flow commands, and measurement code (INL fit, ENC arithmetic, log parsing) |
| signoff/ | configurations of the channel and of each drawn leaf (their kind and corners in common/leaf.toml), the locked limits and the pending list |
| crossings/, records/ | configurations of the crossings and the records, outside CI |
| tests/ | pytest suite, its cases and the planted faults |
| tools/ | the crossings, records and model-records runs, the plot scripts and the ped_dac schematic's generator |
| doc/ | datasheet, plan review record and design notes |
