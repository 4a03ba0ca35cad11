=====================================
LUF-TWINHOLD design review
=====================================

1 Scope
=======

The plan of LUF-TWINHOLD was reviewed against the specification before any
design work. The findings were worked as concrete failing cases by hand, and
the plan was fixed before the first circuit was drawn. A second reading of the
fixed plan found one more case (R12). The first whole circuit was then
reviewed by rerunning its benches (R13 to R19), and the revised plan by
reading it against the sign-off tool's rules (R20 to R25). A review of the
built specification found, among others, R26 and R29 on supply rejection
and settling, and R33 and R34 on the run time of CI and on the main job. A
review of the supply-rejection landing found R35 to R37 and R39 on shared
results, run time and crosstalk between the channels, and its reading of the
next work order R41 to R45. No limit of the specification was eased by any fix.

2 Findings
==========

Each finding is given with its failing case, its severity, the fix that was
taken and the bench or recorded run that shows it. Status says whether that
bench has been run on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A constant-gm bias raises every overdrive about 2.7 times from
       ss/-40 C to ff/125 C, so output devices sized at 0.10 V at slow need
       0.50 V under a 0.30 V output at fast, and loop gain collapses at the
       negative peaks.
     - high
     - Output-branch devices sized for at most 0.12 V at ff/125 C, cascodes
       from a wide-swing bias, headroom budgeted at both temperature ends.
     - loop bench, loop gain at 0.30, 0.55 and 0.80 V per side at every
       corner; fft at fast. Open: in the CI run of commit f97b927 the loop
       gain at 0.30 V is 60.3 dB at slow, 57.1 dB at typical and 39.2 dB at
       fast, because the folding node leaves the NMOS cascode about 0.07 V
       at ff/125 C (design note 1.39); fft at fast meets the SFDR row at
       62.8 dBc.
   * - R2
     - At ss/1.08 V/-40 C an NMOS and a PMOS at 0.55 V are both below
       threshold, so a transmission-gate flip-around switch is about
       2 kohm, a pole near 320 MHz inside the hold loop.
     - high
     - Flip-around and output reset switches bootstrapped with the same
       constant-VGS cell, CMFB switches at VCM with boosted gates.
     - bootstrap_ron sweep from 0.25 V to 0.85 V at slow, 56.2 ohm worst;
       loop at slow, 69.3 degrees, and settle at slow, 0.0085 %, in the CI
       run of commit f97b927. At ss MOS with bcs passives the on-resistance
       is 73.1 ohm (crossings record), listed.
   * - R3
     - Two synchroniser flops clocked at 80 MHz during power-down draw more
       than the 5 uA budget together, and a co-simulated sequencer draws no
       supply current, so a bench would pass where silicon fails.
     - high
     - Nothing is clocked during power-down. The clock gate and reset
       synchroniser are kit cells, simulated at transistor level in every
       whole-circuit deck.
     - powerdown at typical, 1.50 uA, and at fast 10.8 uA against the
       20 uA stretch row.
   * - R4
     - The sampled noise is 2kT/(beta Cs), the flip switch adds about 40 uV
       and the bcs capacitors are 0.9 times nominal, so with gamma times
       nf near 2.8 the noise is 253 uV against 250 uV.
     - high
     - Cs of 1.2 pF a side, 0.3 pF output cap a side, OTA at 1.45 mA, noise
       budget 220 uV.
     - noise bench at every corner at 125 C, printing the sampled, hold and
       switch terms. Open: 285.0 uV at typical and 287.8 uV at slow in the
       CI run of commit f97b927, with the hold term at 260 uV to 265 uV;
       no figure at fast (R18).
   * - R5
     - A track gate built from a delayed CLK and the selects sees the select
       change while its clock input is still low, and pulses the idle
       channel's track phase at the other channel's sampling instant.
     - medium
     - Each channel's track, hold and reset phases are derived from its own
       bottom-plate phase, never from CLK and the selects again.
     - clockgen_phases at slow and fast, idle channel's peak below 0.1 VDD.
       Met: 0.4 mV at both.
   * - R6
     - With CLK gated directly by PD, a 3 ns pulse inside CLK low toggles
       the divider early and leaves channel A on the odd edges with READY
       still high.
     - medium
     - PD resets the sequencer at once and drops READY. The clock generator
       is enabled only by SAMPLE_EN through a latch-based clock gate.
     - sequencer_cosim with a PD pulse, which drops READY, BIAS_EN and
       SAMPLE_EN within 0.7 ns at every corner; clockgen_phases with an
       enable pulse, after which channel A tracks first again. The
       sequencer's own bench cases are not built yet.
   * - R7
     - The stress budget as stated for every terminal pair cannot be met by
       any constant-VGS switch, since gate to bulk reaches 1.9 V.
     - medium
     - The budget is \|VGS\|, \|VGD\| and \|VDS\| of every device at most
       1.45 V at fast with a 1.2 Vppd input. Junctions are judged as
       reverse bias.
     - bootstrap_stress at fast, 1.437 V worst. The flip-around and reset
       connections were not run.
   * - R8
     - The supply ripple is common mode and reaches the differential output
       only as sidebands at fin +/- 1.25 MHz, one of which falls on the
       image bin, so a single spectrum cannot separate PSRR from mismatch.
     - medium
     - The psrr bench runs with the tone on, with and without ripple, and
       reads the largest bin of the complex difference of the two records.
     - psrr at every corner. Open: 34.1 dB at typical, 22.3 dB at slow and
       41.7 dB at fast in the CI run of commit f97b927 (R16). The PSRR of
       the worst mismatch seed was not run.
   * - R9
     - At reltol 1e-3 the integration error is near the -60 dBc spurs that
       are measured, and at 1e-4 a whole-circuit run is about 21 minutes.
     - medium
     - 20 CPU-minute budget per whole-circuit run at reltol 1e-4, and a
       recorded comparison of the spurs at 1e-3 and 1e-4.
     - recorded run at both tolerances, on the whole fft record at typical
       rather than a slice: every spur moved by 0.10 dB or less. Open: the
       fft run at typical took 25.5 CPU-minutes, over the 20-minute
       budget. A whole .ci/run took 55 minutes on 8 cores, led by the psrr
       bench at about 52 CPU-minutes a corner. Superseded by R17: the
       whole-circuit records now run at reltol 1e-3 with KLU.
   * - R10
     - Taken as channel differences at 3 sigma with 5 ps of deterministic
       skew, the stated sigmas give an image of -52.5 dBc to -55 dBc.
     - low
     - Sigmas stated as channel differences at 3 sigma, image planned at
       -55 dBc.
     - mismatch bench at 20 seeds on the drawn core: image -63.1 dBc at
       the worst seed (CI run of commit f97b927). The 7 ps mean difference
       of the effective instants read then was the bench's stimulus order
       (design note 1.45); with both orders the bench reads -0.11 ps
       without mismatch.
   * - R11
     - A 24-cycle bias window equals the 300 ns start-up limit.
     - low
     - Bias window of 32 cycles, 46 cycles to READY, later 66 (R15).
     - startup and wake at every corner. Met: start-up at most 176.1 ns,
       READY 815.6 ns after PD release at worst (CI run of commit
       f97b927).
   * - R12
     - The hold phase of a channel must end before its own bottom-plate
       phase rises again, yet that phase has no edge between the sampling
       instant and 1.5 periods later. Ending the hold from its own next
       rise lets track, bottom-plate and hold overlap while HOLDA is still
       high, so a converter that latches on the fall of HOLDA captures the
       live input. Every bench that reads at 11 ns still passes.
     - high
     - The hold phase of each channel ends on the other channel's sampling
       edge (the fall of its bottom-plate phase) plus a short delay, which
       still gives more than 11 ns of hold. The hold phase is forced low
       while the clock generator is disabled.
     - clockgen_phases at every corner: hold end to own bottom-plate rise,
       and hold length, both rows of the project's configuration. Met: at
       least 5988 ps and 12.26 ns.

3 Findings on the first circuit and the revised plan
====================================================

The findings below came from rerunning the first whole circuit's benches and
from reading the revised plan. Each status names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R13
     - The hold loop rang with a period near 7 ns at slow, and the four
       gain-boost outputs rang with it. The settle figure read 0.48 % at
       11 ns only because 11 ns fell near a zero of the ringing.
     - high
     - Faster, stable gain-boost amplifiers (design notes 1.21 to 1.24).
       The loop bench breaks each booster loop and prints its margin. A
       project row (settle_tail) takes the largest error from 11 ns to
       13 ns.
     - loop at every corner: booster margins 61.6 to 74.6 degrees, also at
       both crossings. settle at slow on the schematic core: 0.0158 % and
       0.0396 % (tail). On the drawn core, after shorter NMOS-side booster mirrors (design note 1.38): 0.0085 % and 0.0143 % in the CI run of commit f97b927. Met.
   * - R14
     - The loop bench found no operating point at ff, 1.08 V, 125 C.
     - high
     - The loop bench runs on KLU, which finds the operating point that a
       transient from rest also reaches (design note 1.24).
     - loop and settle at both crossings reach an operating point (analog
       record). Loop gain at 0.30 V per side is 37.6 dB at ff, 1.08 V,
       125 C and 47.6 dB at ss, 1.08 V, 125 C, against the plan's 60 dB.
       Open (R1).
   * - R15
     - READY rose before the held outputs were valid: the CMFB reset left
       the output common mode at 0.12 V at slow, and the first samples were
       off by up to 34 mV.
     - high
     - CMFB refresh capacitor twice C1, and 24 sampling cycles before READY
       (66 cycles, 815.9 ns at slow), design note 1.25. A project row
       (ready_settled) judges the first eight samples after READY against a
       fit of the record's second half.
     - wake at every corner; fft at slow on the drawn core: 0.032 % of full
       scale (commit 6e76d2e). CI run of commit f97b927: held error at READY 0.0002 % to 0.0009 %, READY 815.3 ns to 815.6 ns after the release, first samples after READY 0.0040 % to 0.036 % of full scale. Met.
   * - R16
     - Supply ripple modulates the channel gain: the largest bin of the psrr
       difference is a sideband of the tone.
     - medium
     - The ripple is put on one block group's supply at a time by
       ``make psrr-trace`` (signoff/recorded/psrr_trace.toml).
     - make psrr-trace at slow on commit 32ec01e names the sampling core's supply (20.2 dB alone, a 16 ps sampling-time modulation through the bottom-plate switch's gate drive against VCMI), then the bias (33.4 dB) and the OTAs (41.8 dB); psrr record and design note 1.40. A VCMI that follows VDD gave 27.9 dB but slowed the settling and was not kept. Three more attempts widened the bottom-plate switches to 24 um and 48 um and lowered VCMI to a seventh or a tenth of VDD: at best 42.8 dB at slow on the schematic core and 36.8 dB on the drawn core, where the 48 um versions reach 48.2 to 48.8 dB at typical and 54.1 to 54.2 dB at fast, at the cost of the offset spur on one mismatch seed (-39.95 dBc) and a settle error at fast up to twice that of the kept circuit, so none was kept (supply rejection record, section 5; design note 1.43). psrr in the CI run of commit 522f1c4: 34.0, 22.4 and 41.7 dB. Open, after four recorded attempts.
   * - R17
     - CI was near its limit before the layout, mismatch and model existed.
     - medium
     - The whole-circuit records run at reltol 1e-3 with the KLU solver from
       one fixture, chosen by a recorded comparison against 1e-4.
     - runtime record: every spur above -80 dBc within 0.075 dB. The fft
       record at slow takes 15.6 to 15.9 CPU-minutes on the drawn core and
       psrr 31.6, over the plan's 12 and 24. A whole .ci/run took 59.6 minutes on 8 cores (commit f97b927), led by the psrr bench (about 44 minutes of wall time a corner). Trapezoidal integration, chosen by a recorded comparison on commit 0794a7d (every spur above -80 dBc within 0.15 dB, psrr within 0.16 dB), cut the fft record at slow from 1116 to 831 CPU-seconds and psrr from 1898 to 1572 under the same load, still over budget. The CI runs of commits 522f1c4 and 5f3db67 took 43.3 and 51.8 minutes on 8 cores (runtime record, section 7), so the plan's 45 minutes is not reliably met. The psrr bench now runs its two records at once; with the agree bench, the sequencer's flow and the mismatch bench in both channel orders added, the CI run of commit 0c02e85 took 57.4 minutes (part of it shared with a nice 19 model run). Open for the CI time and the fft and psrr CPU budgets.
   * - R18
     - The noise was over its limit at every corner, led by the gain-boost
       amplifiers and level-shift followers.
     - high
     - Boosters and followers resized for noise as far as settling allowed
       (design note 1.37, three recorded attempts).
     - noise at 125 C: 285.0 uV at typical and 287.8 uV at slow against
       250 uV (CI run of commit f97b927). The fast corner gives no figure, because ngspice refuses
       .noise with KLU and the sparse solver loses the operating point.
       Open.
   * - R19
     - The four whole-circuit decks repeated the same bench conditions.
     - low
     - benches/whole_circuit.inc and benches/bench_conditions.inc hold the
       supply, references, clock, PD and loads once.
     - powerdown at typical after the change: 1.5012 uA, as before.
   * - R20
     - A skew row on the shared CLK net cannot catch a detour on one
       channel's net.
     - high
     - The skew row of the drawn core compares CLK to PBA against CLK to
       PBB, and the planted detour lies on PBA.
     - sampling_core configuration: 0.02 ps at every corner, limit 2 ps set
       from the clean figure; the PBA detour reads 3.66 to 5.68 ps and is
       caught (layout record).
   * - R21
     - The image and offset rows could not see the drawn core or a planted
       fault in one channel.
     - high
     - The mismatch bench simulates the product's signal path with the
       extracted core. The planted fault exchanges two bias pins on channel
       B's OTA.
     - mismatch at 20 seeds (mismatch record): image -63.1 dBc at the worst
       seed on the drawn core (CI run of commit f97b927). With the present
       OTA the exchanged VBP and VBPC pins give -58.7 dBc and are no longer
       caught by the image row (listed); a second fault exchanging VBN and
       VBNC is caught at -8.1 dBc and -42.7 dBc on two seeds.
   * - R22
     - A psrr run without ripple measures nothing.
     - medium
     - A scaling run at 5 mV and 1.58 mV of ripple (``make psrr-scaling``).
     - runtime record: 20.439 dB and 20.465 dB at slow, within 0.03 dB.
       psrr at 1e-4 against 1e-3 at slow was not run.
   * - R23
     - The mismatch rows would push CI past 45 minutes.
     - medium
     - Both channels, both levels and the ramp in one transient per seed.
     - about 87 CPU-seconds a sample, over the planned minute, because the
       outputs need ten cycles of each channel after the CMFB reset
       (design note 1.35). The fault phase of the CI run took 555 s.
   * - R24
     - A start-up test against a pure sine fails a circuit that meets its
       SFDR row.
     - medium
     - The first samples are judged against a fit of the record's second
       half holding the tone, its second and third harmonics, their images
       and fs/2.
     - fft_post start_error_pct, with its tests.
   * - R25
     - The crossings left out the passives against the transistors.
     - low
     - signoff/recorded/passives.toml holds ss MOS with bcs passives and ff
       MOS with wcs, outside CI's loop, run by ``make crossings``.
     - crossings record: the bootstrap's on-resistance reaches 73.1 ohm at
       ss MOS with bcs passives, over the 60 ohm budget; listed.
   * - R26
     - The bottom-plate switches follow the supply: their gates go to VDD
       with their sources at VCMI, about 90 mV of overdrive at slow, so the
       tracking lag moves about 3 ps per mV of ripple and psrr reads 22.4,
       34.1 and 41.8 dB at slow, typical and fast.
     - high
     - A bottom-plate cell whose two switches share a gate boosted above
       VCMI by a MIM charged to VDD, the instant still set by the PB fall;
       VCMI drawn between the top plates and decoupled by about 7 pF
       (design notes 1.51 to 1.53).
     - psrr on the drawn core 38.61, 53.86 and 58.80 dB at slow, typical
       and fast with the new cell (supply rejection records, section 6).
       The drawn core's loss at slow came from the input bootstraps' own
       wiring, which took a share of their boost charge; with a 22 um boost
       MIM (design note 1.55) psrr reads 50.0, 64.8 and 59.8 dB in the CI
       run of commit 6156c4e, and the instant moves -0.03 and -0.02 ps/mV
       at slow from 1.08 V to 1.13 V (section 8). Met.
   * - R29
     - The settle bench stops CLK at the measured edge, so the other
       channel's track start never kicks the held output and the 11 ns
       reading can fall near a zero of the tail.
     - medium
     - The bench reads 11 ns and the tail with the clock running, the final
       value from a second run with the clock stopped, at edge 54, and ends
       the hold where the hold phase starts to fall (design note 1.50).
     - settle at slow on the circuit of commit 79460e2: 0.0171 % and
       0.0497 %; with the boosted bottom-plate cells: 0.0317 % and
       0.0520 %; with the 22 um input boost MIM: 0.0292 % and 0.0509 % (CI
       run of commit 6156c4e). The settle row is met, the tail row is open
       by 0.001 %. With the other channel's track start taken out of the
       held output (R37) and the settle deck at trtol 1, settle reads
       0.0011 % and the tail 0.0538 % at slow, set by the channel's own
       hold end (CI run of commit 8c0f9f4).
   * - R33
     - CI does not fit a machine of two cores: 294 CPU-minutes (GNU time) on
       a clean clone of commit 45f25b4, and the fault phase reran the
       20-sample mismatch row twice.
     - high
     - The OTA faults are aimed at a project row on the mismatch bench's
       nominal sample (image_deterministic, at most -70 dBc); KLU in the
       mismatch and tone decks with the default solver where it fails;
       psrr at a 200 ps step, clockgen_phases at 20 ps and core_skew at
       5 ps, each by a recorded comparison; the agree bench runs its
       simulations side by side.
     - CI run of commit 0de2c4b: 175.8 CPU-minutes and 25.7 minutes of wall
       time on 8 cores, fault phase 80 s, faults 4 of 4 caught (runtime
       record, section 10). Over the plan's 150 CPU-minutes: the
       whole-circuit records alone take about 130, and their cheaper
       settings moved the fft record's spurs by more than 0.2 dB. Since
       commit 9ff734a the fft, psrr and agree benches share one
       whole-circuit record a corner (runtime record, section 12), two
       records a corner where there were about 2.3 and one more at
       typical; the CI run of commit 6156c4e took 364.3 CPU-minutes, with
       211 CPU-seconds of ngspice a mismatch sample on average against
       74 in the run of 0de2c4b. Open.
   * - R34
     - The main job fails on a fresh clone: ``make`` did not build the
       drawn core, and reported the sign-off error as a missed row.
     - high
     - One target, ``make build``, behind ``make``, ``make sim`` and
       ``make test``; .ci/run runs ``make clean`` and then only the test
       command; the main job stops on any status but a missed row
       (design note 1.48).
     - ``make`` on a fresh clone of commit 35d3193 with an empty HOME:
       the typical figures and the spectrum plot in 9.9 minutes. Met.
   * - R35
     - Benches shared results: scripts/decks.py kept finished runs in a
       store inside the signoff run's folder, so the fft bench's record was
       also the psrr bench's clean record and the agree bench's record, and
       a bench run alone judged other runs than the same bench inside
       ``signoff run``.
     - high
     - The store, its locks and its tests are gone. The fft bench runs its
       record with and without the ripple itself (two ngspice processes)
       and prints the spectrum and supply figures; the psrr bench is gone
       and the lock's psrr row reads fft.psrr_db (R41); the agree bench
       runs its own record at typical. ngspice runs beyond the cores that
       a bench may use wait in a queue.
     - ``make`` on a fresh clone of commit ec65b36 with an empty HOME (the
       fft bench at typical alone) gave the figures of the same bench in
       the CI run of commit 6156c4e to the digits printed (runtime record,
       section 13.2), and in the CI run of commit 8c0f9f4 the fft and settle
       benches gave the figures of the same benches run alone (section
       13.3). Met.
   * - R36
     - CI over its budget, and cheaper settings judged by a rule stricter
       than the rows: 177.7 CPU-minutes on the review's clean clone.
     - medium
     - A cheaper setting is kept where each figure that a row judges moves
       by at most a tenth of its margin and no other spur by more than
       1 dB. The 200 ps step of the fft record moved SNDR at typical by
       0.32 dB against a tenth of the model agreement's margin (0.02 dB)
       and HD3 at typical by 1.9 dB, so it was not kept (runtime record,
       section 13.1).
     - CI run of commit 8c0f9f4: 265.4 CPU-minutes by GNU time (runtime
       record, section 13.3). The run held to two cores was not made; it
       would need at least 133 minutes. Open.
   * - R37
     - One channel's sampling moved the other channel's held output: 0.0355,
       0.0439 and 0.1186 % at the other channel's track start at slow,
       typical and fast, and the settle tail read 0.0509 % at slow.
     - medium
     - The path was found on copies of the extracted run: not VCMI, but
       the drawn core's unequal coupling of one channel's plates into the
       other channel's OTA inputs, and at fast the shared bias lines
       (design notes 1.57 and 1.58). The Cs array's wiring is balanced
       and each channel has its own bias lines. VCMI decoupling was tried
       and taken out (design note 1.59).
     - Settle bench at every corner, with the crosstalk rows
       crosstalk_rise and crosstalk_fall, in the CI run of commit 8c0f9f4:
       0.0006, 0.0046 and 0.0038 % at the track start and 0.0192, 0.0088
       and 0.0320 % at the sampling instant at typical, slow and fast; the
       tail 0.0538 % at slow, set by the channel's own hold end. The track
       start is met; the sampling instant and the tail are open in
       signoff/pending.
   * - R39
     - The settle and mismatch decks ran at ngspice's trtol 7, the
       whole-circuit decks at trtol 1.
     - medium
     - The mismatch deck runs at trtol 1 (trtol 7 moved the nominal
       sample's image by 16 dB, runtime record, section 10.8), and so
       does the settle deck: at trtol 7 the tail at slow read 0.0465 %
       against 0.0538 % (design note 1.60).
     - Settle at every corner at both tolerances (crosstalk records,
       section 8). Met.
   * - R41
     - A merged whole-circuit bench left the locked psrr row without a
       figure, because the lock named psrr.psrr_db.
     - high
     - The lock reads fft.psrr_db, copied into signoff/; its limit, corners
       and conditions are unchanged.
     - CI run of commit 8c0f9f4: lock PASS, psrr 63.3, 49.1 and 64.9 dB
       at typical, slow and fast. Met.
   * - R42
     - A crosstalk step read at the other channel's sampling edge could miss
       its cause: the other channel disturbs the hold at its PB rise and
       again at its PB fall, 0.1 ns before the held channel's hold ends.
     - high
     - The settle bench prints the step across each event, from the
       difference of its two runs, with VCMI at the sampling instant and at
       both events. The rise made the tail's excess at slow.
     - Settle bench at every corner (crosstalk records, section 1). Met.
   * - R43
     - A VCMI held stiff at a quarter of VDD would move the switch
       overdrive, the tracking lag, psrr and the OTA input pair's headroom,
       which rest on VCMI's level in operation (0.205 V at slow).
     - high
     - VCMI's level is printed at the sampling instant at every corner:
       0.204, 0.229 and 0.257 V at slow, typical and fast. The kept design
       does not move it, because VCMI is not the rise's path; the
       decoupling tried for the fall raised it by 17 to 20 mV and was taken
       out.
     - Settle at every corner; the mismatch bench's nominal sample at slow
       with VCMI forced to 0.19 and 0.25 of VDD: tracking lag 263.4 and
       275.3 ps (crosstalk records, section 9). Met for the kept design.
   * - R44
     - A driver that replaces VCMI's edge charge costs more power than is
       left.
     - medium
     - No driver. Decoupling sized for the edge charge (24 MIM units) was
       run and not kept (design note 1.59).
     - Crosstalk records, section 7.
   * - R45
     - The CPU budget does not close with the listed savings.
     - medium
     - The mismatch deck moved to trtol 1; the settle bench runs at every
       corner. The warm-up of the mismatch and settle decks and the agree
       bench's tone run were not shortened.
     - CI run of commit 8c0f9f4: 265.4 CPU-minutes, each bench's share in
       the runtime record, section 13.3. Open.
   * - R46
     - Offset spur -34.6 dBc at fast.
     - high
     - Input pair, followers and sinks above minimum length; NMOS-side
       booster inputs at 16 um (design notes 1.61 to 1.64, 1.70).
     - Mismatch bench at every corner in CI: met.
