# LUF-TWINHOLD

LUF-TWINHOLD is a two-channel time-interleaved track-and-hold macro for the IHP SG13G2 process, built on sg13_lv devices and one 1.08 V to 1.32 V supply. It feeds the IF converter of a digital-IF receiver in an automotive V2X radio chip. Channels A and B sample on alternate rising edges of the 80 MHz master clock, so the macro delivers 80 MS/s from two 40 MS/s channels. Each channel is a bottom-plate sampled flip-around stage with constant-VGS bootstrapped switches, held on a fully differential folded-cascode OTA with switched-capacitor common-mode feedback for at least 11 ns after its sampling edge.

Both sampling instants come from CLK rising edges through two identical NOR gates, one for each channel, so channel timing skew is set by two matched gates rather than by the divider. Each channel's track, hold and reset phases are derived from its own bottom-plate phase, and its hold phase ends on the other channel's sampling edge.

## 1 Block diagram

```
INP/INN --+--> [bootstrap A+/A-] --> Cs A 1.2 pF --[flip bootstrap A]--> [OTA A + CMFB A] --> OUTAP/OUTAN
          +--> [bootstrap B+/B-] --> Cs B 1.2 pF --[flip bootstrap B]--> [OTA B + CMFB B] --> OUTBP/OUTBN
CLK --> [sample gate A | sample gate B] --> bottom-plate switches          (sampling core)
CLK --> [clockgen: divider, track, hold, reset per channel] --> switches, HOLDA/HOLDB
PD  --> [clock gate + synchroniser, kit cells] --> [wake-up sequencer] --> BIAS_EN, CMFB_RST, SAMPLE_EN, READY
[bias: constant-gm, start-up, PD] --> OTA biases, VCMI       VCM from outside --> CMFB
```

RESULTS_TABLE

## 2 Use

The main job runs the whole circuit at the typical corner and prints the interleaved tone, SFDR, SNDR and power, then writes the spectrum plot doc/spectrum_typical.png:

    make

The tests run the measurement scripts' unit tests and then the sign-off on every configuration in signoff/:

    make test

Both need the project's sign-off tool, `signoff`, on the PATH, together with xschem, ngspice 45 with its vlnggen script, Verilator, Python 3.11 with numpy, scipy, pytest and matplotlib, and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## 3 Layout of the repository

The files are arranged by view, as listed in the table below.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: bootstrap, sample_gate, clockgen, ota, cmfb, bias |
| spice/ | hand-written levels above the leaf cells: sampling_core, signal_path, wake_sequencer, twinhold |
| rtl/ | wake-up sequencer in SystemVerilog and its d_cosim build |
| benches/ | ngspice testbenches, one for each figure of the specification and the block benches |
| scripts/ | measurement scripts run after the benches |
| tests/ | unit tests of the scripts, and planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and recorded runs |
