# LUF-TWINHOLD

LUF-TWINHOLD is a two-channel time-interleaved track-and-hold macro for the IHP SG13G2 process, built on sg13_lv devices and one 1.08 V to 1.32 V supply. It feeds the IF converter of a digital-IF receiver in an automotive V2X radio chip. Channels A and B sample on alternate rising edges of the 80 MHz master clock, so the macro delivers 80 MS/s from two 40 MS/s channels. Each channel is a bottom-plate sampled flip-around stage with constant-VGS bootstrapped switches, held on a fully differential folded-cascode OTA with switched-capacitor common-mode feedback for at least 11 ns after its sampling edge.

Both sampling instants come from CLK rising edges through two identical NOR gates, one for each channel, so channel timing skew is set by two matched gates rather than by the divider. Each channel's track, hold and reset phases are derived from its own bottom-plate phase, and its hold phase ends on the other channel's sampling edge.

The OTA's cascodes are gain-boosted on both sides, and each booster loop is shown stable on its own in the loop bench. The sampling core (bootstrapped switches, sample gates, bottom-plate switches and the common-centroid Cs array) is drawn by a Magic Tcl script, and every bench simulates its extracted netlist. After PD is released, the sequencer releases the bias for 32 cycles, holds the CMFB in reset for 8, lets both channels sample for 24, and then raises READY, 66 cycles after the release.

## 1 Block diagram

```
INP/INN --+--> [bootstrap A+/A-] --> Cs A 1.2 pF --[flip bootstrap A]--> [OTA A + CMFB A] --> OUTAP/OUTAN
          +--> [bootstrap B+/B-] --> Cs B 1.2 pF --[flip bootstrap B]--> [OTA B + CMFB B] --> OUTBP/OUTBN
CLK --> [sample gate A | sample gate B] --> bottom-plate switches          (sampling core)
CLK --> [clockgen: divider, track, hold, reset per channel] --> switches, HOLDA/HOLDB
PD  --> [clock gate + synchroniser, kit cells] --> [wake-up sequencer] --> BIAS_EN, CMFB_RST, SAMPLE_EN, READY
[bias: constant-gm, start-up, PD] --> OTA biases, VCMI       VCM from outside --> CMFB
```

## 2 Results

The table below gives every figure of the specification that has a bench, from the schematics with estimated wire loads. Figures of the fft, psrr, wake and powerdown benches come from `signoff sim signoff/twinhold.toml BENCH --corner CORNER` at commit 8e21b2a, settle at commit 8ce4203, and the loop, noise, startup and clockgen_phases benches from the same command on the same cell schematics. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives). Noise is at 125 C at every corner, and it is an estimate from .noise because ngspice has no periodic noise analysis.

| Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Tone against input (dB) | -1.0 to 0.5 | 0.027 | -0.036 | -0.100 | met |
| SFDR (dBc) | at least 60 | 53.0 | 43.8 | 59.2 | not met |
| SNDR (dB) | | 50.6 | 37.4 | 56.2 | |
| Image at fs/2 - fin, no mismatch (dBc) | | -77.9 | -51.9 | -77.3 | |
| Offset spur at fs/2, no mismatch (dBc) | | -77.1 | -75.0 | -83.4 | |
| Power at 80 MS/s (mW) | at most 5.0 at typical | 3.55 | 1.93 | 6.45 | met |
| Held error 11 ns after a full-scale step (%) | at most 0.05 at slow | | 0.48 | | not met |
| Output noise, differential (uVrms) | at most 250 | 328 | 338 | 319 | not met |
| PSRR, 10 mVpp at 1.25 MHz (dB) | at least 45 | 33.4 | 19.4 | 42.0 | not met |
| PD release to READY (ns) | at most 1000 | 565.4 | 565.6 | 565.3 | met |
| Held error at READY (%) | at most 0.1 | 1.51 | 2.84 | 3.10 | not met |
| Power-down current (uA) | at most 5 at typical | 1.50 | | 10.8 | met |
| Differential loop phase margin (deg) | at least 60 | 85.0 | 72.1 | 94.7 | met |
| Common-mode loop phase margin (deg) | at least 45 | 86.2 | 91.7 | 87.8 | met |
| Loop gain at 0.30 / 0.55 / 0.80 V per side (dB) | plan: at least 60 | 57.6 / 59.2 / 57.6 | 62.4 / 63.1 / 62.4 | 35.0 / 46.6 / 35.0 | |
| Bias start-up (ns) | at most 300 | 122.5 | 176.1 | 80.1 | met |
| Hold end to own bottom-plate rise (ps) | at least 150 | 6077 | 5988 | 6113 | met |
| Hold length (ns) | at least 11 | 12.34 | 12.26 | 12.38 | met |

The rows that are not met, and the rows whose benches are not built yet (mismatch image and offset spur, model agreement, the sequencer's logic checks), stand in signoff/pending with their reasons. The spectrum at typical below is from the fft run at commit 8e21b2a.

![Interleaved spectrum at typical](doc/spectrum_typical.png)

## 3 Use

The main job runs the whole circuit at the typical corner and prints the interleaved tone, SFDR, SNDR and power, then writes the spectrum plot doc/spectrum_typical.png:

    make

The tests build the leaf netlists, the sequencer's co-simulation library and the sampling core's layout, run the measurement scripts' unit tests, and then the sign-off on every configuration in signoff/ (twinhold.toml for the whole circuit, sampling_core.toml for the drawn core):

    make test

Both need the project's sign-off tool, `signoff`, on the PATH, together with xschem, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog (iverilog and vvp, for the model), Magic, Netgen and KLayout, Python 3.11 with numpy, scipy, pytest and matplotlib, and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

The runs that are too long or too special for CI are make targets, and their results are kept in doc/records:

| Target | Runs |
|---|---|
| `make layout` | the sampling core's GDS from layout/sampling_core.tcl, under build/layout |
| `make layout_view` | the layout picture doc/layout_sampling_core.png |
| `make -j4 crossings` | each block's shortest bench at the four crossings (signoff/recorded/passives.toml holds the passive corners) |
| `make crossings-fft` | fft at ff, 1.08 V, 125 C and at ss, 1.08 V, 125 C |
| `make -j2 psrr-scaling` | psrr at slow with 5 mV and 1.58 mV of ripple |
| `make -j5 psrr-trace` | psrr at slow with the ripple on one block group's supply at a time |
| `make -j2 reltol-compare CORNER=slow` | the fft record with the fixture's tolerance against reltol 1e-4 |
| `make mismatch` | the 20 mismatch samples and their table |
| `make psrr-worst-seed` | psrr at typical up to the worst mismatch seed |

## 4 Layout of the repository

The files are arranged by view, as listed in the table below.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: bootstrap, sample_gate, clockgen, ota, cmfb, bias |
| spice/ | hand-written levels above the leaf cells: sampling_core, signal_path, wake_sequencer, twinhold |
| layout/ | Magic Tcl script of the sampling core |
| rtl/ | wake-up sequencer in SystemVerilog and its d_cosim build |
| model/ | real-number SystemVerilog model of the two channels and its record bench |
| benches/ | ngspice testbenches, the whole-circuit fixture, and the block benches |
| scripts/ | measurement scripts run after the benches, and the mismatch bench's command |
| tests/ | unit tests of the scripts, and planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list; recorded/ holds the configurations of the recorded runs outside CI |
| doc/ | design review, design notes and recorded runs |
