# LUF-TWINHOLD

LUF-TWINHOLD is a two-channel time-interleaved track-and-hold macro for the IHP SG13G2 process, built on sg13_lv devices and one 1.08 V to 1.32 V supply. It feeds the IF converter of a digital-IF receiver in an automotive V2X radio chip. Channels A and B sample on alternate rising edges of the 80 MHz master clock, so the macro delivers 80 MS/s from two 40 MS/s channels. Each channel is a bottom-plate sampled flip-around stage with constant-VGS bootstrapped switches, held on a fully differential folded-cascode OTA with switched-capacitor common-mode feedback for at least 11 ns after its sampling edge.

Both sampling instants come from CLK rising edges through two identical NOR gates, one for each channel, so channel timing skew is set by two matched gates rather than by the divider. Each NOR gate drives its channel's bottom-plate cell, whose two switches share a gate boosted above VCMI by a MIM charged to VDD, so their on-resistance no longer rests on a small overdrive that follows the supply. The fall of that boosted gate is the sampling instant. Each channel's track, hold and reset phases are derived from its own bottom-plate phase, and its hold phase ends on the other channel's sampling edge.

The OTA's cascodes are gain-boosted on both sides, and each booster loop is shown stable on its own in the loop bench. The sampling core (bootstrapped switches, sample gates, bottom-plate switches and the common-centroid Cs array) is drawn by a Magic Tcl script, and every bench simulates its extracted netlist. Its Cs array couples each channel's plates equally into the other channel's two OTA inputs, and each channel's OTA and CMFB have bias lines of their own, so that one channel's track start leaves the other channel's held sample alone. After PD is released, the sequencer releases the bias for 32 cycles, holds the CMFB in reset for 8, lets both channels sample for 24, and then raises READY, 66 cycles after the release.

## 1 Block diagram

```
INP/INN --+--> [bootstrap A+/A-] --> Cs A 1.2 pF --[flip bootstrap A]--> [OTA A + CMFB A] --> OUTAP/OUTAN
          +--> [bootstrap B+/B-] --> Cs B 1.2 pF --[flip bootstrap B]--> [OTA B + CMFB B] --> OUTBP/OUTBN
CLK --> [sample gate A | sample gate B] --> bottom-plate switches          (sampling core)
CLK --> [clockgen: divider, track, hold, reset per channel] --> switches, HOLDA/HOLDB
PD  --> [clock gate + synchroniser, kit cells] --> [wake-up sequencer] --> BIAS_EN, CMFB_RST, SAMPLE_EN, READY
[bias: constant-gm, start-up, PD] --> each channel's OTA biases, VCMI       VCM from outside --> CMFB
```

## 2 Results

The table below gives every row of the specification and the project's own rows. Every row comes from the CI run of commit d73b800 (`signoff run` on each configuration inside `.ci/run`, on a clean clone with an empty HOME; 59.1 minutes of wall time and 413.8 CPU-minutes on 8 cores). Source E is transistors with the sampling core from its extracted layout (capacitance only) and the other blocks as schematics with estimated wire loads, S block schematics, M the real-number model and L the logic. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives). Noise is at 125 C at every corner, and it is an estimate from .noise because ngspice has no periodic noise analysis. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures with the ports, timing, model parameters and curves.

| Figure | Conditions | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| Tone against input (dB) | 19.375 MHz, 1.0 Vppd, 80 MS/s, 128 points | -1.0 to 0.5 | -0.017 | -0.015 | -0.035 | E |
| SFDR (dBc) | same | at least 60 (stretch 66) | 95.8 | 93.5 | 72.8 | E |
| SNDR (dB) | same |  | 90.4 | 87.0 | 72.1 | E |
| Third / second harmonic (dBc) | same |  | -103.4 / -110.9 | -94.1 / -98.0 | -72.8 / -111.9 | E |
| Image at fs/2 - fin, no mismatch (dBc) | same |  | -95.8 | -93.5 | -96.1 | E |
| Power (mW) | 80 MS/s | at most 5.0 at typical | 4.43 | 2.43 | 8.00 | E |
| First 8 samples after READY against the settled record (% of 0.5 V) | same | at most 0.1 (project) | 0.0041 | 0.0083 | 0.0161 | E |
| Held error 11 ns after a -FS to +FS step (%) |  | at most 0.05 at slow | 0.0014 | 0.0179 | 0.0385 | E |
| Largest held error from 11 ns to the hold's end (%) |  | at most 0.05 at slow (project) | 0.0419 | 0.0461 | 0.0407 | E |
| Held output step at the other channel's track start / sampling instant (% of 0.5 V) | settle bench, clock running against stopped | at most 0.01 / 0.01 (project) | 0.0012 / 0.0191 | 0.0040 / 0.0086 | 0.0018 / 0.0328 | E |
| VCMI at the sampling instant (V) | settle bench |  | 0.229 | 0.205 | 0.257 | E |
| Image at fs/2 - fin, worst of 20 mismatch seeds (dBc) | model fed by the mismatch bench | at most -50 | -76.2 (seed 7) | -65.8 (seed 8) | -67.4 (seed 12) | M from E |
| Offset spur at fs/2, worst of 20 mismatch seeds (dBc) | same | at most -40 | -45.0 (seed 14) | -40.1 (seed 10) | -44.6 (seed 15) | M from E |
| Image and offset spur, nominal sample without mismatch (dBc) | same | at most -70 / -60 (project) | -95.8 / -100.9 | -93.1 / -103.5 | -95.0 / -98.1 | M from E |
| Output noise, differential (uVrms) | 125 C, estimate from .noise | at most 250 | 268.1 | 269.5 | 278.6 | S |
| PSRR (dB) | 10 mVpp at 1.25 MHz on VDD, tone on | at least 45 | 62.9 | 47.4 | 66.2 | E |
| PD release to READY (ns) |  | at most 1000 | 815.4 | 815.6 | 815.3 | E |
| Held error at READY (%) |  | at most 0.1 | 0.00052 | 0.00178 | 0.00006 | E |
| Power-down current (uA) | PD high, CLK running | at most 5 at typical (stretch 20 at fast) | 1.54 | | 16.74 | E |
| Differential / common-mode loop phase margin (deg) | hold phase, outputs at 0.55 V | at least 60 / 45 | 71.4 / 95.4 | 71.0 / 96.4 | 72.9 / 96.9 | S |
| Booster loop phase margin, NMOS / PMOS side (deg) |  | plan: at least 60 | 65.9 / 62.1 | 65.3 / 66.7 | 73.1 / 63.9 | S |
| Loop gain at 0.30 / 0.55 V per side (dB) |  | plan: at least 60 | 57.5 / 58.8 | 61.0 / 61.8 | 39.1 / 51.1 | S |
| Bias start-up (ns) | supply ramp and PD release, worst | at most 300 | 118.5 | 164.7 | 102.9 | S |
| Hold length (ns) | each channel | at least 11 (project) | 12.34 | 12.26 | 12.38 | S |
| Hold end to own bottom-plate rise (ps) |  | at least 150 (project) | 6079 | 5989 | 6115 | S |
| Model SNDR against transistors (dB) | noise off, record at reltol 1e-4; model 92.78, transistors 91.77 | at most 1.5 | 1.02 |  |  | M against E |
| Sequencer bench failures | Icarus, RTL and kit cell models with the model | 0 | 0 |  |  | L |
| Unknown outputs after reset | Icarus | 0 | 0 |  |  | L |
| Routing and DRC violations | stock OpenROAD flow | 0 | 0 |  |  | L |
| Worst setup / hold slack (ns) | slow and fast Liberty, 5 % derate | at least 0 | 9.189 / 0.118 |  |  | L |

The whole-circuit decks (the fft deck with and without ripple, wake, powerdown) use trapezoidal integration at reltol 1e-3 and a 100 ps largest step, chosen by the recorded comparisons in doc/records/runtime.txt. The fft bench runs its deck as written and with the ripple, two ngspice processes at once, and prints the spectrum figures of the first and the psrr of the two; the agree bench simulates its own record. The settle, mismatch and tone decks run at ngspice's trtol 1; the whole-circuit decks keep its default, under their 100 ps largest step. The settle bench runs at every corner for the two crosstalk rows, the held output's step at the other channel's track start and at its sampling instant, read as the difference between its runs with the clock running and stopped. The two nominal-sample rows are the project's, for the deterministic image and offset of the plan, and they catch the planted faults on channel B's OTA. The sign-off judges a row with mismatch samples at typical unless the row lists its corners, so the project's rows offset_spur_fast, offset_spur_slow and image_slow_fast hold the specification's image and offset rows at slow and fast. The loop gain at 0.55 V and the booster margins come from the same run's loop bench. The rows that are not met (noise, and the project's crosstalk at the sampling instant) stand in signoff/pending with their reasons. The drawn sampling core has its own configuration, signoff/sampling_core.toml: zero DRC errors in the kit's KLayout deck, an LVS match (226 devices and 106 nets in Netgen's report), and an extracted skew between the boosted gates GA and GB of 0.075 ps at typical, 0.095 ps at slow and 0.065 ps at fast against the project's 2 ps (SIGNOFF PASS in the CI run of commit d73b800). Its layout is shown below, drawn by `make layout_view`.

![Sampling core layout](doc/layout_sampling_core.png)

The spectrum at typical below was drawn by `python3 scripts/plot_spectrum.py` from the record of the fft bench at typical in the CI run of commit d73b800.

![Interleaved spectrum at typical](doc/spectrum_typical.png)

## 3 Use

The main job first builds everything that the benches simulate (`make build`: the leaf netlists, the sequencer's co-simulation library and the drawn sampling core). It then runs the whole circuit at the typical corner, prints the interleaved tone, SFDR, SNDR and power, and writes the spectrum plot doc/spectrum_typical.png. A missed row is reported and the plot is still drawn, but a sign-off error (exit status 2) stops the job. The run takes about 15 to 25 minutes on one core, and says so before it starts:

    make

The tests build the same (`make build`), run the measurement scripts' unit tests, and then the sign-off on every configuration in signoff/ (twinhold.toml for the whole circuit, sampling_core.toml for the drawn core):

    make test

Both install the Python packages that the scripts and tests import (numpy, scipy, pytest and matplotlib, by pip) before anything else. They need the project's sign-off tool, `signoff`, on the PATH, together with xschem, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog (iverilog and vvp, for the model and the sequencer benches), Magic, Netgen, KLayout, OpenROAD with OpenSTA and Yosys (for the sequencer's stock flow, OpenROAD-flow-scripts under $FLOW_HOME), Python 3.11, and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

The real-number model (model/twinhold_model.sv) holds each channel's gain, offset, sampling instant and tracking lag, the held value's settling at 11 ns, a second- and third-order term and the output noise. The agree bench takes those terms from block runs of the signal path at the typical corner (a 19.375 MHz tone of 64 samples a channel, the mismatch bench's ramp, the settle bench), simulates the whole circuit's 128-point record itself (the fft bench's deck without ripple, at the configuration's reltol of 1e-4, since at the deck's 1e-3 its integration error reaches the SNDR compared), and compares the model's SNDR, noise off, with the transistors'. The records too long for CI come from the model at each corner's parameters, made by the same block runs:

    make -j3 model-parameters
    make model-records MODEL_SOURCE="the run that made the parameter files"

The sequencer's two logic benches run in Icarus on its RTL and the kit's cell models, in a few seconds. The self-checking bench drives PD and CLK around the sequencer and the channel model, and prints its failures. The reset test starts the sequencer from an unknown state and counts unknown outputs. How PD must be driven in such a simulation is given in the datasheet, section 4.2:

    make sequencer

The runs that are too long or too special for CI are make targets, and their results are kept in doc/records:

| Target | Runs |
|---|---|
| `make layout` | the sampling core's GDS from layout/sampling_core.tcl, under build/layout |
| `make layout_view` | the layout picture doc/layout_sampling_core.png |
| `make -j4 crossings` | each block's shortest bench at the four crossings (signoff/recorded/passives.toml holds the passive corners) |
| `make crossings-fft` | fft at ff, 1.08 V, 125 C and at ss, 1.08 V, 125 C |
| `make -j2 psrr-scaling` | the fft bench's psrr at slow with 5 mV and 1.58 mV of ripple |
| `make -j5 psrr-trace` | psrr at slow with the ripple on one block group's supply at a time |
| `make -j2 reltol-compare CORNER=slow` | the fft record with the fixture's tolerance against reltol 1e-4 |
| `make mismatch` | the 20 mismatch samples at each corner and their tables |
| `make psrr-worst-seed` | the fft bench's psrr at typical up to the worst mismatch seed |
| `make sequencer` | the sequencer's self-checking bench and reset test |
| `make sequencer-flow` | the stock OpenROAD flow on the sequencer, under build/flow/sequencer |
| `make -j3 model-parameters` | the model's parameter file at each corner, under build/model |
| `make model-records` | the model's 4096-point spectra and its SFDR against input level and frequency, doc/records/model.txt and three plots in doc/ |

## 4 Layout of the repository

The files are arranged by view, as listed in the table below.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: bootstrap, sample_gate, bottom_plate, clockgen, ota, cmfb, bias |
| spice/ | hand-written levels above the leaf cells: sampling_core, signal_path, wake_sequencer, twinhold |
| layout/ | Magic Tcl script of the sampling core |
| rtl/ | wake-up sequencer in SystemVerilog and its d_cosim build |
| model/ | real-number SystemVerilog model of the two channels and its record bench |
| benches/ | ngspice testbenches, the whole-circuit fixture, the block benches, and the sequencer's Icarus benches in benches/sequencer/ |
| scripts/ | measurement scripts run after the benches, the commands of the fft, mismatch, agree and sequencer benches, and decks.py, which writes and runs their ngspice decks |
| tests/ | unit tests of the scripts, and planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list; recorded/ holds the configurations of the recorded runs outside CI |
| doc/ | design review, design notes and recorded runs |
