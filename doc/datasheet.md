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

READY rises 815.4 ns after PD falls at typical (815.3 ns to 815.6 ns over the corners), 0.3 ns to 0.6 ns after the CLK rise on which channel A takes its 23rd sample. The held output of that sample is valid within 0.1 %. The first sampling edge after READY is channel B's, and the channels then alternate.

## 5 Performance

RESULTS_TABLE

## 6 Curves

CURVES

## 7 Real-number model

MODEL

## 8 Open items

OPEN
