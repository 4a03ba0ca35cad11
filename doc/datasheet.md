# LUF-TWINHOLD datasheet

Two-channel time-interleaved bootstrapped track-and-hold, 80 MS/s, IHP SG13G2

## 1 Description

LUF-TWINHOLD is a hard macro on IHP SG13G2 (sg13_lv devices, one 1.08 V to 1.32 V supply) that feeds the IF converter of a digital-IF receiver. Channels A and B sample the differential input on alternate rising edges of the 80 MHz master clock CLK, so the macro delivers 80 MS/s from two 40 MS/s channels. Each channel is a bottom-plate sampled flip-around stage with constant-VGS bootstrapped switches and 1.2 pF a side, held on a fully differential gain-boosted folded-cascode OTA with switched-capacitor common-mode feedback. Both sampling instants come from the same CLK rising edge through two identical NOR gates, one for each channel, drawn as translated copies in the sampling core.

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

A channel tracks while its bottom-plate phase PB is high, from the CLK fall before its sampling edge, and samples when PB falls after the CLK rise. The phases of one channel, measured by the clockgen bench at typical, are given below against the fall of its PB.

| Event | Time after PB falls |
|---|---|
| track phase PT ends | 0.23 ns |
| hold phase PH starts (HOLDx rises) | 0.49 ns |
| the other channel samples | 12.50 ns |
| hold phase PH ends (HOLDx falls) | 12.83 ns (hold of 12.34 ns) |
| PB rises, next track phase | 18.90 ns |

The held output must be read 11 ns after the sampling edge, and no later than the end of the hold. The channel's effective sampling instant lies about 0.31 ns before the 50 % point of the CLK rise (the tracking lag of about 0.39 ns less the gate delay), the same for both channels within the skew of section 5.

### 4.2 Wake-up

PD resets the sequencer at once, which drops READY, BIAS_EN and SAMPLE_EN and raises CMFB_RST. After PD falls, the clock gate and a two-stage reset synchroniser (kit cells) release the cycle counter, and the sequence below follows, counted in CLK periods.

| Step | CLK periods | Ends at |
|---|---|---|
| synchroniser | 2 | release of the counter and BIAS_EN |
| bias start-up | 32 | end of the bias window |
| CMFB reset | 8 | CMFB_RST falls, SAMPLE_EN rises |
| sampling before READY | 24 | READY rises |

READY rises {{ready}} after PD falls, 0.3 ns to 0.6 ns after the CLK rise on which channel A takes its twelfth sample (the 23rd of both channels since SAMPLE_EN). The held output of that sample is valid within 0.1 % from 11 ns after that edge. The first sampling edge after READY is channel B's, and the channels then alternate. The fft bench's record starts at the first channel A edge after READY, one period later.

## 5 Performance

RESULTS_TABLE

## 6 Curves

The curves below were drawn by committed scripts from the runs that their captions name.

![Interleaved spectrum at typical](spectrum_typical.png)

Figure 1. Interleaved spectrum of the whole circuit at typical, 19.375 MHz at 1.0 Vppd, 80 MS/s, 128 samples from the first channel A edge after READY, extracted sampling core ({{run}}, fft bench, drawn by scripts/plot_spectrum.py).

![Held-output settling at typical](settling_typical.png)

Figure 2. Held output of channel A at typical for the eight largest samples of the same record, as the error against its value 12.2 ns after the sampling edge, in % of 0.5 V. The band is the settle row's 0.05 %, and the dashed line marks 11 ns. The kick near 7 ns comes when the other channel's track phase starts. ({{run}}, fft bench, drawn by scripts/plot_settling.py.)

![Model spectrum, 4096 points](model_spectrum_4096.png)

Figure 3. Spectrum of the real-number model at the typical corner's parameters, 4096 points, tone at bin 991 (19.36 MHz), noise on and off ({{model_run}}).

![Model SFDR against input level](model_sfdr_level.png)

Figure 4. SFDR and SNDR of the model against input level at typical, 1024 points, tone at bin 247 (19.30 MHz) ({{model_run}}).

![Model SFDR against input frequency](model_sfdr_frequency.png)

Figure 5. SFDR of the model against input frequency over the IF band at each corner's parameters, 1024 points, 1.0 Vppd. The harmonic terms are fitted at 19.375 MHz and held constant over frequency, so the curve shows how the tracking lag and the channel mismatch terms move with frequency and not how the harmonics do ({{model_run}}).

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

Noise is drawn from a seeded Gaussian source and can be switched off. The third-order term is fitted at 19.375 MHz only and held constant over frequency. The parameters at each corner are given below, from MODEL_PARAMETER_RUN.

MODEL_TABLE

With its noise off the model agrees with the transistors on SNDR as shown below, from the agree bench of RUN_NAME, which runs the whole circuit's 128-point record at typical in the same command.

AGREE_TABLE

The mismatch rows use the same model with each seed's gain, offset, instant and lag from the mismatch bench (both channel orders, averaged), at typical.

## 8 Open items

OPEN
