# LUF-TWINHOLD datasheet

Two-channel time-interleaved bootstrapped track-and-hold, 80 MS/s, IHP SG13G2

## 1 Description

LUF-TWINHOLD is a hard macro on IHP SG13G2 (sg13_lv devices, one 1.08 V to 1.32 V supply) that feeds the IF converter of a digital-IF receiver. Channels A and B sample the differential input on alternate rising edges of the 80 MHz master clock CLK, so the macro delivers 80 MS/s from two 40 MS/s channels. Each channel is a bottom-plate sampled flip-around stage with constant-VGS bootstrapped switches and 1.2 pF a side, held on a fully differential gain-boosted folded-cascode OTA with switched-capacitor common-mode feedback. Both sampling instants come from the same CLK rising edge through two identical NOR gates, one for each channel, drawn as translated copies in the sampling core.

The two channels share the input, the clock, VCMI and the bias cell's core, but each channel's OTA and CMFB have their own bias lines, and the drawn Cs array couples each channel's plates equally into the other channel's OTA inputs, so that one channel's track start does not move the other channel's held output. The channels are not trimmed. Their offset difference is set by the OTAs' input-referred offset, which the flip-around hold passes to the output, so the OTA's input pair, level-shift followers and sinks are drawn above minimum length, and the sinks take a bias line of their own at 0.5 um.

A wake-up sequencer releases the bias, then the CMFB reset, then sampling, and raises READY once the held outputs are valid. PD powers the macro down at once and restarts the whole sequence when it is released.

## 2 Ports

The macro has the ports below. Analog levels assume VCM = 0.55 V.

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | analog supply, shared with the clock drivers and the sequencer's cells |
| INP, INN | input | VCM +/- 0.25 V (1.0 Vppd full scale) | differential input, driven through 50 ohm a side in every bench |
| VCM | input | 0.55 V | output common-mode reference from outside, 100 ohm source in every bench |
| CLK | input | CMOS, 0 to VDD | 80 MHz master clock, 50 ohm source, 50 ps edges in every bench |
| PD | input | CMOS, active high | asynchronous power-down; must be high while VDD ramps |
| OUTAP, OUTAN | output | VCM +/- 0.25 V | held output of channel A, each side loaded by 0.5 pF |
| OUTBP, OUTBN | output | VCM +/- 0.25 V | held output of channel B, each side loaded by 0.5 pF |
| HOLDA, HOLDB | output | CMOS | high while the channel holds |
| READY | output | CMOS | high once the wake-up sequence has finished |

## 3 Operating conditions

The figures of section 5 hold at the three corners listed below, which the sign-off runs on every landing.

| Corner | MOS | Passives | VDD | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 1.20 V | 27 C |
| slow | ss | wcs | 1.08 V | -40 C |
| fast | ff | bcs | 1.32 V | 125 C |

Noise is given at 125 C at every corner. The crossings (ff at 1.08 V and 125 C, ss at 1.08 V and 125 C, and the passives against the transistors) are recorded runs outside CI, kept in doc/records/crossings.txt.

## 4 Timing

### 4.1 Sampling and hold

A channel tracks while its bottom-plate phase PB is high, from the CLK fall before its sampling edge, and samples when PB falls after the CLK rise. PB drives the channel's bottom-plate cell, whose boosted gate falls about 60 ps to 110 ps after PB (fast to slow), and that fall is the sampling instant. The phases of one channel, measured by the clockgen bench at typical, are given below against the fall of its PB.

| Event | Time after PB falls |
|---|---|
| track phase PT ends | 0.23 ns |
| hold phase PH starts (HOLDx rises) | 0.49 ns |
| the other channel samples | 12.50 ns |
| hold phase PH ends (HOLDx falls) | 12.83 ns (hold of 12.34 ns) |
| PB rises, next track phase | 18.90 ns |

The held output must be read 11 ns after the sampling edge, and no later than the end of the hold. The channel's effective sampling instant lies about 19 ps before the 50 % point of the CLK rise at typical (the tracking lag of about 0.20 ns, read to the boosted gate's half fall, less the delay from CLK to that fall), the same for both channels within the skew of section 5.

### 4.2 Wake-up

PD resets the sequencer at once, which drops READY, BIAS_EN and SAMPLE_EN and raises CMFB_RST. In a logic simulation PD must be set high by an assignment at or after time zero. A PD that is only initialised high in its declaration makes no event, and CMFB_RST, SAMPLE_EN and READY stay unknown until the first CLK edge after PD falls. After PD falls, the clock gate and a two-stage reset synchroniser (kit cells) release the cycle counter, and the sequence below follows, counted in CLK periods.

| Step | CLK periods | Ends at |
|---|---|---|
| synchroniser | 2 | release of the counter and BIAS_EN |
| bias start-up | 32 | end of the bias window |
| CMFB reset | 8 | CMFB_RST falls, SAMPLE_EN rises |
| sampling before READY | 24 | READY rises |

READY rises 815.4 ns at typical (815.3 ns to 815.6 ns over the corners) after PD falls, 0.3 ns to 0.6 ns after the CLK rise on which channel A takes its twelfth sample (the 23rd of both channels since SAMPLE_EN). The held output of that sample is valid within 0.1 % from 11 ns after that edge. The first sampling edge after READY is channel B's, and the channels then alternate. The fft bench's record starts at the first channel A edge after READY, one period later.

## 5 Performance

The table below gives every row of the specification and the project's own rows. Every row comes from the CI run of commit d73b800 (`signoff run` on each configuration inside `.ci/run`, on a clean clone with an empty HOME; 59.1 minutes of wall time and 413.8 CPU-minutes on 8 cores), the mismatch bench with its 20 samples at each corner. The source column says what made each figure: E is transistors, the whole circuit or the signal path with the sampling core from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads; S is block schematics alone; M is the real-number model; L is the logic in Icarus or through the stock OpenROAD flow. The sign-off's own table labels the E figures "on the schematic", because the configuration judges the macro's schematic with the extracted core supplied as one of its cells. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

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

Over the twenty mismatch seeds at typical, slow and fast, the skew between the channels' effective instants is -0.37, -0.28 and -0.31 ps on average (sigma 1.46, 2.38 and 1.25 ps), the gain difference has a sigma of 0.0054, 0.0292 and 0.0283 %, and the offset difference 1.01, 1.86 and 0.09 mV on average (sigma 2.52, 3.25 and 3.28 mV). The worst offset spur is seed 10 at slow, 9.90 mV of offset difference. The sign-off judges the specification's image and offset rows at typical, and the project's rows offset_spur_slow, offset_spur_fast and image_slow_fast judge them at slow and fast. The drawn sampling core has its own configuration: zero DRC errors, an LVS match (226 devices and 106 nets in Netgen's report) and 0.075 ps of extracted skew between the boosted gates GA and GB at typical, 0.095 ps at slow and 0.065 ps at fast (SIGNOFF PASS in the CI run of commit d73b800). The settle figures are read with the clock running. The crosstalk rows are the settle bench's difference between its runs with the clock running and stopped, across the other channel's PB rise (its track start, 6.25 ns into the hold) and its PB fall (its sampling instant, 12.5 ns in).

## 6 Curves

The curves below were drawn by committed scripts from the runs that their captions name.

![Interleaved spectrum at typical](spectrum_typical.png)

Figure 1. Interleaved spectrum of the whole circuit at typical, 19.375 MHz at 1.0 Vppd, 80 MS/s, 128 samples from the first channel A edge after READY, extracted sampling core (fft bench at typical in the CI run of commit d73b800, drawn by scripts/plot_spectrum.py).

![Held-output settling at typical](settling_typical.png)

Figure 2. Held output of channel A at typical for the eight largest samples of the same record, as the error against its value 12.2 ns after the sampling edge, in % of 0.5 V. The band is the settle row's 0.05 %, and the dashed line marks 11 ns. The kick near 7 ns is the start of the other channel's track phase (CLK falls 6.25 ns after the edge), and it has settled by 10 ns. (The same fft run, drawn by scripts/plot_settling.py.)

![Model spectrum, 4096 points](model_spectrum_4096.png)

Figure 3. Spectrum of the real-number model at the typical corner's parameters, 4096 points, tone at bin 991 (19.36 MHz), noise on and off (make model-records on the parameter files of make -j3 model-parameters on the sources of commit d73b800, doc/records/model.txt).

![Model SFDR against input level](model_sfdr_level.png)

Figure 4. SFDR and SNDR of the model against input level at typical, 1024 points, tone at bin 247 (19.30 MHz) (make model-records on the parameter files of make -j3 model-parameters on the sources of commit d73b800, doc/records/model.txt).

![Model SFDR against input frequency](model_sfdr_frequency.png)

Figure 5. SFDR of the model against input frequency over the IF band at each corner's parameters, 1024 points, 1.0 Vppd. The harmonic terms are fitted at 19.375 MHz and held constant over frequency, so the curve shows how the tracking lag and the channel mismatch terms move with frequency and not how the harmonics do (make model-records on the parameter files of make -j3 model-parameters on the sources of commit d73b800, doc/records/model.txt).

![Sampling core layout](layout_sampling_core.png)

Figure 6. Layout of the sampling core, drawn by layout/sampling_core.tcl in Magic and rendered by scripts/render_layout.py.

## 7 Real-number model

The real-number model (model/twinhold_model.sv) computes each channel's held sample as

    held = gain * (1 + settle) * (x + second * x^2 + third * x^3) + offset + noise

where x is the differential input tracked through a first-order lag tau and taken tau after the channel's effective instant, delay after its CLK edge. Each term comes from a block run of the signal path at the same corner, made by the agree bench (and by the model_parameters bench, which runs the same block runs alone), as listed below.

| Term | Block run |
|---|---|
| gain, offset, delay of each channel | a 19.375 MHz tone at 1.0 Vppd on the signal path, 64 samples a channel after 30 cycles (benches/channel_tone.sp), fitted for DC, the tone and its second and third harmonic |
| tau of each channel | the mismatch bench's ramp in both channel orders, as the lag of the effective instant behind the bottom-plate gate's fall |
| settle | the settle bench, held value 11 ns after a full-scale step over its value after a long hold |
| second, third | the same tone run, averaged over both channels |
| noise | the noise bench (.noise at the track and hold operating points), at the corner's own temperature |

Noise is drawn from a seeded Gaussian source and can be switched off. The third-order term is fitted at 19.375 MHz only and held constant over frequency. The parameters at each corner are given below, from `make -j3 model-parameters` on the sources of commit d73b800.

| Term (SI units) | Typical | Slow | Fast |
|---|---|---|---|
| gain_a | 0.998376 | 0.998561 | 0.99647 |
| offset_a | -0.000795396 | -0.000751799 | -0.00102733 |
| delay_a | -1.36899e-11 | -8.22335e-12 | -2.54415e-11 |
| tau_a | 1.92019e-10 | 2.69996e-10 | 1.65402e-10 |
| gain_b | 0.99837 | 0.998557 | 0.996464 |
| offset_b | -0.000804688 | -0.00076047 | -0.00103852 |
| delay_b | -1.39079e-11 | -8.54808e-12 | -2.56681e-11 |
| tau_b | 1.92331e-10 | 2.70408e-10 | 1.65752e-10 |
| settle | -1.34391e-05 | 0.000179261 | 0.000384631 |
| second | -6.84243e-06 | 7.01699e-05 | -1.24773e-05 |
| third | -0.000203638 | 0.000465841 | -0.00367106 |
| noise | 0.00023124 | 0.000196614 | 0.000278623 |


With its noise off the model is compared with the transistors at typical by the agree bench, in the same set of runs as section 5. The bench simulates the whole circuit's 128-point record itself, with the fft bench's deck at the configuration's reltol of 1e-4 in place of that deck's 1e-3, and feeds the model the block runs of the same command.

| Figure, typical, 128 points | Transistors | Model |
|---|---|---|
| SNDR (dB) | 91.77 | 92.78 |
| SFDR (dBc) | 95.82 | 97.24 |
| Third harmonic (dBc) | -97.21 | -97.91 |
| Second harmonic (dBc) | -111.70 | -115.34 |
| Image (dBc) | -95.82 | -97.24 |

The SNDR difference is 1.02 dB, against the specification's 1.5 dB.

The mismatch rows use the same model with each seed's gain, offset, instant and lag from the mismatch bench (both channel orders, averaged), at each corner.

## 8 Open items

The items below are open and stand in signoff/pending with their reasons and records, as of the runs of section 5.

| Item | Figure | Status |
|---|---|---|
| Output noise at 125 C | 268.1 uVrms typical, 269.5 slow, 278.6 fast, against 250 | not met after three recorded attempts |
| Held output step at the other channel's sampling instant | 0.0191 % typical, 0.0328 % fast, against 0.01 | about half through VCMI; one recorded attempt |
| SFDR stretch and PSRR at ff, 1.08 V, 125 C | 64.00 dBc against 66, 40.47 dB against 45 | missed at a crossing; 64.79 dBc and 41.90 dB before the booster inputs of design note 1.70 |
| Tracking lag at slow | 270.4 ps, against the plan's 0.25 ns | plan budget missed |
| fft record at slow with the boosted bottom-plate cells | 10.8 % more CPU time, against the 10 % allowed | plan budget missed |
| Bootstrap on-resistance at ss MOS with bcs passives | 67.0 ohm against the plan's 60 | plan budget missed at a crossing |
| CPU time of CI | 413.8 CPU-minutes for .ci/run on 8 cores in the CI run of commit d73b800, against the plan's 150; the run held to two cores was not made | plan budget missed |
| Run time of a mismatch sample | 157 to 165 CPU-seconds of ngspice on average at trtol 1, over the plan's one minute | plan budget missed |
