=====================================
LUF-TWINHOLD design notes
=====================================

1 Failures met during design
============================

Each design failure met while building the circuit is kept here with its
symptom, its cause, the fix and the run that showed it. Runs are named by
the command that made them, at the corner given.

1.1 Sequencer co-simulation library missing
-------------------------------------------

Symptom: vlnggen reported ``%Error-BADVLTPRAGMA`` and wrote no shared
library, yet ngspice exited 0. Cause: a comment that began with the word
Verilator was read as a Verilator directive. Fix: the comment was reworded,
and rtl/Makefile now checks that the library exists after the build. Run:
``make -C rtl cosim``.

1.2 CMFB_RST low at the operating point
---------------------------------------

Symptom: CMFB_RST sat at 0 V at the operating point and rose only 0.14 ns into
the transient, so the CMFB was briefly out of reset at start-up. Cause: a
d_cosim output is low until the core first evaluates and its output delay has
passed. Fix: the core sends CMFB_RST inverted and its dac_bridge swaps the
levels, so the reset is high from the operating point on. Run:
``signoff sim signoff/twinhold.toml sequencer_cosim --corner typical``, which
prints cmfb_rst_held = 1.

1.3 Sequencer bench slow
------------------------

Symptom: 229 s and 177,254 time points for the sequencer bench. Cause: ngspice
limits its internal time step to the print step, which was 10 ps. Fix: a
print step of 25 ps in that bench, and 100 ps in the whole-circuit benches,
where the edges still set the step. Run:
``signoff sim signoff/twinhold.toml sequencer_cosim --corner typical``.

1.4 Wide single-finger devices
------------------------------

Symptom: a 40 um single-finger NMOS in the OTA design carried 1.5 uA instead of
about 50 uA, and a 10 um sink finger against a 3.2 um bias unit gave about
50 % more current than the width ratio. Cause: the compact model's width
dependence at these sizes. Fix: every finger is at most 10 um wide, and
matched NMOS use 4 um fingers. Run: operating points of the OTA at typical,
outside the sign-off benches.

1.5 Plain folded cascode short of gain
--------------------------------------

Symptom: a plain folded cascode reached about 44 dB in hand analysis against
the 62 dB needed for 60 dB of loop gain. Cause: the low intrinsic gain of the
NMOS devices at the lengths that keep the folding pole high. Fix: each
cascode has a small booster amplifier, fed from a replica of the cascode
stack, so the cascodes still follow the wide-swing bias. A first booster with
a PMOS input pair on the folding node left its output near triode; level
shifting followers ahead of NMOS input pairs fixed it. Run:
``signoff sim signoff/twinhold.toml ota_ac --corner typical``.

1.6 Floating resistor body
--------------------------

Symptom: ``singular matrix, check node xbias.sub!`` in the loop bench. Cause:
the rppd body, written as ``sub!``, became a local node inside the
subcircuit. Fix: the body is connected to VSS. Run:
``signoff sim signoff/twinhold.toml loop --corner typical``.

1.7 Failed measure in the start-up bench
----------------------------------------

Symptom: with the start-up device removed, a measure found no crossing and the
run was voided, so no start-up time was printed at all. Cause: ngspice's
measure fails when the bias never starts. Fix: the settling time is computed
with vector arithmetic, and a bias that never starts prints the run length.
Run: ``signoff sim signoff/twinhold.toml startup --corner typical`` on a copy
with tests/faults/no_startup.patch applied.

1.8 Loop bench copies sharing sources
-------------------------------------

Symptom: the injected signal of one copy of the loop leaked into the others.
Cause: the four copies in the loop bench shared one supply and VCM source.
Fix: each copy has its own sources. Run:
``signoff sim signoff/twinhold.toml loop --corner typical``.

1.9 Bootstrap stuck after the first turn-off
--------------------------------------------

Symptom: every other level of the on-resistance sweep read 6.8 Mohm, with the
boost cap's top plate at 0.5 V and the switch gate at 0.12 V after turn-off.
Cause: the top switch stayed on after EN fell, because its gate node was
dragged to -0.3 V with the bottom plate, and the gate pull-down then drained
the boost cap faster than the charge PMOS refilled it. Fix: a PMOS gated by EN
pulls that node to VDD when EN falls. Run:
``signoff sim signoff/twinhold.toml bootstrap_ron --corner slow``.

1.10 Bootstrap on-resistance at slow
------------------------------------

Symptom: 66.8 ohm at slow and 0.85 V with a 32 um switch and a 0.4 pF boost
cap, against 60 ohm. Cause: body effect and charge sharing with the gate left
about 0.86 V of gate drive. Fix: a 0.45 pF boost cap and a 48 um switch,
56.2 ohm after the final sizing. Run:
``signoff sim signoff/twinhold.toml bootstrap_ron --corner slow``.

1.11 Bootstrap stress at fast
-----------------------------

Symptom: 1.68 V gate to source on the enable device of the top switch's gate
node at fast. Cause: the bottom plate dipped to -0.36 V at turn-on while the
gate and the top switch's gate drew charge with that plate floating. A clamp
NMOS from VIN to the bottom plate, gated by EN, raised the plate before the
gate pull-down released and gave 1.54 V, and gating the clamp with a delayed
enable was worse. Fix: clamp 1.5 um, top switch 5 um, bottom-plate switch
8 um, which gives 1.437 V. Run:
``signoff sim signoff/twinhold.toml bootstrap_stress --corner fast``.

1.12 Clock generator operating point at slow
--------------------------------------------

Symptom: ``Transient op failed, timestep too small`` in the clock generator
bench at slow. Cause: floating stack nodes and latch nodes made gmin and
source stepping fail. Fix: the bench ramps its supplies from zero with uic,
and EN low resets every latch and the divider. Run:
``signoff sim signoff/twinhold.toml clockgen_phases --corner slow``.

1.13 Hold phase late at slow
----------------------------

Symptom: with a NOR hold latch the hold phase rose 0.95 ns after the sampling
edge at slow, against 0.8 ns for the phases. Cause: two rising edges through
series PMOS stacks. Fix: a NAND latch with active-low set and reset pulses,
418 ps from track fall to hold rise. Run:
``signoff sim signoff/twinhold.toml clockgen_phases --corner slow``.

1.14 String test in a bench
---------------------------

Symptom: the clock generator bench measured the wrong channel's edges. Cause:
``if $channel = a`` in the ngspice control language silently took the else
branch. Fix: a numeric channel index. Run:
``signoff sim signoff/twinhold.toml clockgen_phases --corner typical``.

1.15 Empty CMFB netlist in the loop bench
-----------------------------------------

Symptom: the common-mode part of the loop bench divided by zero, and every
loop run was void. Cause: the CMFB had been netlisted with the xschem set-up
of another kit, which the shell's PDK variable named, so every device was an
``IS MISSING`` comment, and make kept the stale file. Fix: the Makefile always
uses the IHP kit, deletes a netlist whose command fails and rejects one with
missing symbols. The earlier loop figures, made without the CMFB load, were
dropped. Run: ``signoff sim signoff/twinhold.toml loop --corner typical``.

1.16 Operating point of the loop bench with the CMFB
----------------------------------------------------

Symptom: gmin and source stepping failed, and the transient operating point
then put the outputs at 1.1 V, because the servo chokes of the bench act as
opens. Cause: the CMFB booster wells and gates have no DC path in hold, and
four copies of the loop shared one operating point. Fix: ``rshunt=1e12`` in
the bench (checked to add no noise) and one copy of the loop for each
injection. Run: ``signoff sim signoff/twinhold.toml loop`` at all three
corners.

1.17 Track operating point in the noise bench
---------------------------------------------

Symptom: the track operating point failed. Cause: the input servo chokes of the
bench fought the output reset switch. Fix: the servos are cut off by a
noiseless 1e12 ohm resistor in the track case. Run:
``signoff sim signoff/twinhold.toml noise --corner typical``.

1.18 Loop gain at the fast corner
---------------------------------

Symptom: loop gain 35.0 dB with the outputs at 0.30 V and 0.80 V at fast,
46.6 dB at 0.55 V, against 60 dB. Cause: at ff/125 C with OUTP at 0.30 V the
folding node sits at 0.246 V, so the NMOS cascode has 0.059 V across it
against a saturation voltage of 0.21 V, and the sinks have 0.246 V against
0.18 V. At these current densities the saturation voltage does not fall below
about 0.17 V at 125 C, which is the failing case of finding R1 of the design
review. One attempt lowered the cascode bias resistor from 52 um to 40 um and
to 30 um; it cost 2.4 dB to 5.6 dB at slow and gained only 2.4 dB at fast, so
it was not kept. The fix still to make is several times wider sinks and
cascodes near weak inversion at fast, with the booster level shifts moved
with them, and a bias current that rises less from slow to fast. Run:
``signoff sim signoff/twinhold.toml loop --corner fast``.

1.19 Third harmonic at -52.8 dBc
--------------------------------

Symptom: SFDR of 52.8 dBc at typical in the whole-circuit spectrum, set by the
aliased third harmonic, with the image and offset spurs near -80 dBc. Cause:
the held output is still settling at 11 ns, and that remaining settling is
nonlinear. The track path alone gives -87 dBc, and one channel's hold gives
-52.2 dBc at 11 ns and -57.1 dBc at 12.5 ns. A single exponential through the
two readings has a tail of about 2.7 ns, against about 0.5 ns for the main
closed-loop pole, which points at the gain-boost amplifiers of the OTA (20 uA
tails, long channels) being slower than the loop. That attribution is
inferred and was not confirmed by a run with faster boosters. Fix, not made
yet: booster unity-gain frequency above about 320 MHz and below the folding
pole, for example three times the booster tail current at about 0.38 mW for
both OTAs. Doubling the input switch made the sampled charge 24 dB worse and
is not a fix. Runs: ``signoff sim signoff/twinhold.toml fft --corner
typical``, ``hd3_track`` and ``hd3_hold`` at typical.

1.20 Warm-up and resampling in the third-harmonic benches
---------------------------------------------------------

Symptom: the first track-path run showed -64.4 dBc of third harmonic with a
broadband floor of -72 dBc to -64 dBc, and an ideal source read through the
same measurement gave a floor of -80.9 dBc. Cause: sample 0 came from the
first track phase after the operating point, and ``meas find at=`` read the
adaptive time points. Fix: eight warm-up cycles and ``linearize`` onto a 5 ps
grid, which gave -87.0 dBc for the track path and -190.9 dBc for the ideal
source. Run: ``hd3_track`` at typical, before and after.


1.21 Ringing of the gain-boost loops
------------------------------------

Symptom: in the settle bench at slow the held output rang with a period near
7 ns, and the error was 0.48 % at 11 ns and 1.5 % at 13 ns. Cause: the booster
loops, measured for the first time by breaking each one between the booster
output and its cascode gate, had 41 degrees (NMOS side) and 51 degrees (PMOS
side) of phase margin at typical and 40 and 57 degrees at slow, with unity-gain
frequencies of 58 MHz to 98 MHz, well below the 160 MHz to 290 MHz crossover
of the hold loop. The 10 um by 1 um PMOS mirrors at 11 uA put a pole near
300 MHz, and the 16 um by 2 um booster inputs loaded the 10 uA level-shift
followers with a pole near 400 MHz. Fix: booster inputs of 8 um by 1 um (16 um
on the PMOS side for headroom), three-unit tails on the NMOS side and six on
the PMOS side, followers at three units with 12 um devices, and mirrors of
5 um by 1 um and 4 um by 0.5 um. The booster loops then have at least 61.6
degrees at every corner and crossing (with the followers of 1.36). Runs: ``signoff sim signoff/twinhold.toml loop`` and
``settle --corner slow`` on the schematics before and after.

1.22 Reference followers at another density
-------------------------------------------

Symptom: loop gain fell from 58 dB to 48 dB at typical when only the signal
followers of the boosters got three times their current. Cause: each booster
holds its follower output equal to the reference follower output, so a
follower VGS that differs from the reference's moves the folding-node and
top-node targets by the difference, and the sinks and sources left
saturation. Fix: the reference followers MG5, MG6, MF5 and MF6 carry the same
density as the signal followers. Run: the loop bench at typical and slow on a
netlist copy, before and after.

1.23 Slow NMOS-side boosters ring with the hold loop
----------------------------------------------------

Symptom: with two-unit tails and 5 um by 2 um mirrors on the NMOS-side
boosters, chosen to cut their noise, the held error at slow was 0.28 % at
11 ns, and 0.06 % to 0.09 % with other slow variants, all with a visible
ringing. Cause: the booster unity-gain frequency (100 MHz to 140 MHz) sat well
below the hold loop's crossover (235 MHz at slow), so the pole-zero doublet
lay inside the loop bandwidth. Fix: three-unit tails and 5 um by 1 um mirrors
(157 MHz at slow), which give 0.016 % at 11 ns and 0.040 % up to 13 ns with
the followers of 1.36, and a ringing that still decays inside the window. A
five-unit tail (228 MHz) gave 0.016 % without the ringing but left no
operating point at fast, see 1.24, and more noise. Run:
``signoff sim signoff/twinhold.toml settle --corner slow`` on netlist copies
of each variant.

1.24 Operating point lost at fast by the sparse solver
------------------------------------------------------

Symptom: with the faster boosters the loop bench and the noise bench at fast
ended in "Transient op failed, timestep too small" at some output levels,
after gmin and source stepping, and larger iteration limits, gmin steps or
pivot settings did not help. Whether a level failed changed with small
changes of the mirror length. Cause: a failure of the default sparse solver,
not of the circuit: a transient of the same loop from rest settles at a
regular operating point (folding node 0.243 V, cascode gates 0.55 V), and KLU
finds that operating point at once. Fix: the loop bench runs on KLU, which
gives the same figures as the sparse solver at typical to five digits. ngspice
45 refuses .noise with KLU, and the noise analysis finds its own operating
point on the sparse solver, so the noise bench still gives no figure at fast.
Runs: ``signoff sim signoff/twinhold.toml loop --corner fast`` before and
after, and the noise bench at fast.

1.25 Held error at READY
------------------------

Symptom: the first channel A sample after READY was 2.84 % off its final
value at slow (1.51 % at typical, 3.10 % at fast), and the fft record at slow
started 7.25 % of full scale away from the fit over its second half. Cause:
the CMFB reset leaves VCTRL at VBN, which puts the output common mode at
0.12 V at slow. The switched-capacitor loop then removed only a third of the
error each channel cycle (C1 60 fF against a C2 of 30 fF), so the common mode
was still 0.28 V when READY rose 4 cycles after sampling started, and the
negative output clipped. Fix: C2 is twice C1 (120 fF), so two thirds of the
error goes each refresh, and sampling runs 24 cycles before READY instead of
4. READY now comes 66 cycles after the release, 815.9 ns at slow in the
sequencer bench. Runs: ``signoff sim signoff/twinhold.toml wake --corner
slow`` (2.84 % before, 0.173 % with 12 sampling cycles, 0.0104 % with 16),
typical and fast with 12 sampling cycles (0.0147 % and 0.0028 %). With the
faster OTA and the drawn core, the fft record at slow still started 0.266 %
of full scale off its fit with 16 sampling cycles, a decaying error that
alternates from one sample of a channel to the next, and 0.032 % with 24
(``signoff sim signoff/twinhold.toml fft --corner slow``, commits 7777b2e
and 6e76d2e).

1.26 Sequencer bench timeline
-----------------------------

Symptom: the sequencer_cosim bench found no READY rise before its PD pulse.
Cause: READY now comes 715 ns (later 815 ns) after the release, after the
pulse at 810 ns.
Fix: the pulse moved to 1010 ns, in the same clock-low phase, and the
power-down window to 1900 ns to 2100 ns. Run: ``signoff sim
signoff/twinhold.toml sequencer_cosim --corner typical``, READY at 715.7 ns and
again 715.2 ns after the pulse, and at slow with 24 sampling cycles, 815.9 ns
and 815.3 ns.

1.27 Vias over generated devices in the layout script
-----------------------------------------------------

Symptom: Magic's DRC of the first bootstrap leaf listed 178 errors, most of
them "This layer can't abut or partially overlap between subcells", where the
script painted Via1 onto the source and drain strips of generated devices, and
M2 minimum-area errors on the gate pads. Cause: a contact painted in the
parent over a contact of a subcell. Fix: each generated MOS is flattened into
its leaf as soon as it is placed, the generator draws the source and drain
vias itself (drain at the top 40 %, source at the bottom 40 % of a finger),
and the script's M2 bars join them. Run: ``make layout`` with Magic's DRC of
each leaf, 0 errors after the fix.

1.28 Guard ring too close to a single-contact gate
--------------------------------------------------

Symptom: "pFET spacing to tap < 0.33 (pSD.i + pSD.d1)" and "nFET spacing to
tap" on every device drawn with its bottom gate contact removed. Cause: with
``botc 0`` the generator places the guard ring by the gate's poly end alone.
Fix: both gate contacts are kept. The 0.5 um PMOS of the bootstrap (MXP) gets
no gate vias, because its gate vias collide with its drain and source vias,
and one top contact with ``set_y_to_guard 0.9``. Run: Magic's DRC of the
bootstrap leaf.

1.29 Gate shorted to the well of MXP
------------------------------------

Symptom: the first LVS of the bootstrap leaf found 10 nets against 11, with G
and T merged. Cause: MXP's M1 gate jog ran out to the riser on the line of its
own guard ring, whose well is T. Fix: the gate goes up to M2 above its contact
and crosses the ring on M2. Run: ``signoff extract`` on the leaf, which then
matched uniquely.

1.30 Floating dummy units
-------------------------

Symptom: the core_skew bench found its operating point only by ngspice's
transient fallback, with "singular matrix: check node
xcore.net_133_96_3_m5". Cause: the ring of dummy Cs units had each unit's
plates joined but left floating. Fix: each dummy unit is taken to a VSS track
and so to both VSS buses; LVS drops the shorted dummies. Run:
``signoff sim signoff/sampling_core.toml core_skew --corner typical``, no
singular matrix after the fix.

1.31 Unequal PB wiring
----------------------

Symptom: an extracted skew of 0.81 ps at typical (delay_a_ps 78.56,
delay_b_ps 79.37). Cause: channel B's bottom-plate switch pair sat 24 um
farther from its PB bus than channel A's, so PBB carried 38.4 fF of wiring
against 33.6 fF on PBA. Fix: both pairs and both gates are placed at the same
distance from their own bus, which leaves 33.6 fF and 33.2 fF and a skew of
0.03 ps. Run: ``signoff sim signoff/sampling_core.toml core_skew --corner
typical`` before and after.

1.32 Coupling between the OTA inputs in the drawn core
------------------------------------------------------

Symptom: with the extracted core in place of the schematic one, the settle
bench at slow read 2.24 % against 0.040 % on the schematic core. The extracted
top plates carried 71 fF (XAP) and 90 fF (XAN), with 30.8 fF from XAP to XAN,
18.0 fF from channel A's P-side bottom plate to XAN and 13.8 fF from VCMI to
XAN, against the 15 fF wire load that the schematic had assumed. Cause: the
top-plate tracks of the Cs array and their buses ran next to each other and
next to the opposite side's bottom plate, and the buses ran up to the top
edge. Fix: each top plate runs beside its own bottom plate, where the coupling
only adds to Cs, with an empty track on its other side, and its bus ends at
the bottom-plate switches. XAP to XAN fell to 9.7 fF, and the opposite-side
coupling to 0. The settle figure at slow moved to 1.87 %, so most of the gap
to the schematic is not this coupling. Runs: ``signoff extract
signoff/sampling_core.toml sampling_core`` and ``signoff sim
signoff/twinhold.toml settle --corner slow``, before and after, and with
``--schematic``.

1.33 The settle figure reads the ringing of the hold loop
---------------------------------------------------------

Symptom: the settle bench at slow gave 0.040 % on the schematic core and
1.87 % on the extracted one. Cause: both held outputs ring with a period near
7 ns, as in finding R13 of the design review. Their errors are -3.0 % and
-3.2 % at 550 ns, +1.4 % and +1.6 % at 553 ns, and the reading at 551.025 ns
falls near a zero crossing of the schematic's ringing. The extracted core's
parasitics delay the ringing by about 0.5 ns, which moves the reading off that
zero. Fix: none in the layout. The settle row follows the hold loop's
stability, which R13 assigns to the OTA's gain-boost loops. Run: the
settle run.sp of both cases rerun with ngspice and the differential output
written to a raw file, both at slow.

1.34 Instant of the mismatch ramp moved by the previous sample
--------------------------------------------------------------

Symptom: with the ramp passing zero at the sampling edge and the instant
taken against the two-level offset, the tracking lag read about 415 ps and
the skew of one seed 23.5 ps, and both moved by tens of picoseconds when the
order of the levels changed. Cause: the held value depends on the channel's
previous sample. Between the two orders (both levels after a +level sample,
against each level after the other one) the two-level gain of seed 1 moved
from 1.0117 to 1.0025 and its offset from 4.67 mV to 0.56 mV, a memory term
near 0.9 % of the previous input. Read at zero input, that term moves the
instant by about 90 ps at 86.6 mV/ns. Fix: each channel samples -level, then
+level, -level and a ramp through +level, so the ramp is compared with the
+level sample at the same input and after the same previous samples, and
both channels see the same input in their track phases. The lag then reads
about 340 ps. The source of the memory was not traced. Runs: ``signoff sim
signoff/twinhold.toml mismatch --corner typical --samples 2`` before and
after.

1.35 Output common mode from the CMFB reset
-------------------------------------------

Symptom: from the operating point with CMFB_RST high, the outputs sit near
0.08 V, and after release the output common mode is still about 25 mV below VCM
160 ns later, while the held differential values drift by up to 0.1 mV a
cycle. The channel figures of the mismatch bench move with the warm-up. At
seed 14, measured after 4, 5, 6, 8 and 10 cycles of each channel, the gain
difference read 0.380, 0.441, 0.482, 0.527 and 0.547 %, the skew 21.0, 17.0,
14.4, 11.9 and 11.1 ps, and the model's image -52.64, -52.14, -51.72, -51.20
and -50.94 dBc, for 47, 53, 48, 68 and 79 s of ngspice CPU time. Cause: the
reset ties VCTRL to VBN, which is not the operating value for an output
common mode at VCM, so the switched-capacitor CMFB has to walk the outputs up
over about ten cycles of each channel. Fix in the bench: it measures after
ten cycles, where the step to the next two cycles is 0.26 dB of image, at
the cost of about 80 s of CPU time a sample instead of the planned minute.
The fix planned for the wake-up accuracy (the reset leaving the CMFB
capacitors and outputs at their operating state) would shorten this
warm-up. Runs: the mismatch deck of seed 14 with its first measured edge
moved, run by hand with ngspice in a scratch folder, and ``signoff sim
signoff/twinhold.toml mismatch --corner typical`` with six cycles of
warm-up (commit 26c2b17).

1.36 NMOS-side boosters without room when hot
---------------------------------------------

Symptom: at ss, 1.08 V, 125 C the loop gain was 45.7 dB at the 0.30 V level,
and the noise at slow (125 C) 305.8 uVrms against 282.2 uVrms at typical,
with the NMOS-side booster devices on top. Cause: the booster held its
follower output 38 mV below the reference instead of at it, because its input
device had 0.21 V across it against a saturation voltage of 0.21 V. The
follower shift (0.53 V) puts the input pair's source high, while the cascode
gate that the booster must drive is low when hot. Fix: followers of 36 um
instead of 12 um, which shift less, leave 20 mV of error and raise the
loop gain at ss, 1.08 V, 125 C to 47.6 dB and at fast to 38.1 dB, and bring
the noise at slow to 282 uVrms. Wider followers (72 um) and wider booster
inputs made the error larger again. Run: the loop bench at ss, 1.08 V, 125 C
and the noise bench at slow, on netlist copies.

1.37 Noise attempts on the hold term
------------------------------------

Three changes were run against the noise row, on netlist copies with the
noise bench at typical and 125 C (282.2 uVrms before). Input pair of 120 um
instead of 180 um, for less folding-node capacitance: 285.1 uVrms, so the
pair's drains are not the lever. NMOS-side booster tails of five units with
0.1 pF of cap_cmim on each booster output, for the same bandwidth from more
gm: 263.4 uVrms at typical and 0.003 % settling at slow, but 433 uVrms at
slow, because the larger booster current left its input device in the linear
region when hot (1.36). A 0.2 pF output capacitor inside the OTA, on a
variant with slower NMOS-side boosters: 265.0 uVrms, with the held error at
slow rising to 0.40 %. None was kept. The main amplifier's own 183 uVrms
(sources, pair, sinks, cascodes) is already its whole budget, so the row
needs a lower-noise main stage as well as quieter boosters.

1.38 Hold ringing on the extracted core
---------------------------------------

Symptom: with the sampling core simulated from its extracted layout, the
settle bench at slow read 0.0786 % at 11 ns and 0.0662 % up to 13 ns, over
the 0.05 % limit of both rows, where the schematic core had given 0.0158 %
and 0.0396 %. The held output rang with a period near 4.8 ns, its error
peaking at 0.90 %, 0.14 % and 0.034 % at 7.8 ns, 10.2 ns and 12.7 ns. Cause:
the NMOS-side booster loops had only 61.7 degrees at slow. The schematic
core rang at the same period, falling by about seven times a half period,
and the extracted input nodes (71 fF to 79 fF of wiring against 15 fF) slowed
that to four to six times, so the ringing still showed after 11 ns.
Faster NMOS-side boosters at the same densities (tails of four and five
units) rang more, 0.090 % and 0.126 % up to 13 ns, so the booster's phase
margin, not its unity-gain frequency, was short. The 5 um by 1 um PMOS
mirrors of those boosters put their gate capacitance on the mirror node and
took the phase. Fix: mirrors MAN4, MAN5, MBN4 and MBN5 of 2.5 um by 0.5 um,
the same W/L at the same current. The NMOS-side booster margin rose to
67.3 degrees at slow and 69.8 degrees at typical, and settle at slow reads
0.0101 % and 0.0137 %, with no ringing after 10 ns. Runs: ``signoff sim
signoff/twinhold.toml settle --corner slow`` before and after, ngspice on
copies of its deck for the other variants, and the loop bench at every corner
and both crossings.

1.39 Third harmonic at fast
---------------------------

Symptom: the fft bench at fast gave 56.49 dBc SFDR on the schematic core,
set by the third harmonic, with the first samples after READY on the
second-half fit, so the hold phase set it. Cause: at the 0.30 V output level
the NMOS cascode MC1 is in the linear region (0.065 V across it, folding node
at 0.237 V), so the loop gain there is 37.7 dB against 53.5 dB at 0.55 V, and
its booster loop slows to 31 MHz, which left a 9 ns tail in the held output.
Fix: the short booster mirrors of 1.38 removed most of the tail (settle at
fast 0.0184 % on the extracted core, 0.0827 % before on the schematic
core) and gave 60.37 dBc. The replica cascode
MRN2 of 3.5 um instead of 4 um lowers the folding nodes, which raises the
loop gain at the 0.30 V level at fast to 39.2 dB and gives 62.82 dBc, while
slow keeps 60.3 dB. A 3 um replica gave 40.9 dB at fast but 59.6 dB at slow.
The lower node costs settling at fast (0.0296 % at 11 ns) and 2.4 uVrms of
noise at typical. The two NMOS under a 0.30 V output still cannot both be
saturated at fast, so the loop gain of 60 dB there stays missed. Runs:
``signoff sim signoff/twinhold.toml fft --corner fast``, ``loop`` and
``settle`` at every corner, before and after each change.

1.40 Supply ripple moves the bottom-plate switch resistance
-----------------------------------------------------------

Symptom: the psrr figure at slow was near 20 dB against the 45 dB limit,
and with the ripple on one block group at a time the sampling core alone
gave 20.20 dB, the bias 33.42 dB and every other group more than 41 dB. The
core's error is a timing modulation of about 16 ps peak for 5 mV of ripple,
alike in both channels. Cause: the gate of each bottom-plate switch is
driven to VDD and its source sits at VCMI, a quarter of VDD from an rppd
divider, so the switch overdrive moves with 0.75 of the ripple. At slow
that overdrive is only about 90 mV, so the switch resistance, and with it
the tracking lag of about 340 ps, moves by about 3 ps per mV. Fix tried,
not kept: VCMI was made from VDD by a PMOS diode and a resistor over a sink
mirrored from the beta multiplier, with its decoupling capacitor to VDD, so
that it follows about 0.65 of the ripple and sits at 0.18 V at slow. psrr at
slow rose to 27.92 dB, but the settle error at slow rose from 0.079 % to
0.171 % and the held full-scale value fell by 3 %. With four times the
current the settle error was 0.092 % and the held value still 3.7 % low.
The divider was restored and the row stays unmet. Runs: ``make
psrr-trace``, ``signoff sim signoff/twinhold.toml psrr --corner slow`` and
``signoff sim signoff/twinhold.toml settle --corner slow`` on each version,
all recorded with their figures in the project's supply rejection records.

1.41 Planted bias fault no longer caught
----------------------------------------

Symptom: the fault phase of the CI run of commit f97b927 failed, because the
exchanged VBP and VBPC pins on channel B's OTA left every one of the twenty
image figures under -50 dBc (worst -58.7 dBc). Cause: with the OTA of design
notes 1.38 and 1.39 the swapped PMOS bias leaves the channels' gains 0.02 % to
0.13 % apart and their instants 0.9 ps to 16 ps apart, so the fault moves the
offset spur more than the image. Fix: none to the design. The fault stays as a listed miss, and a second
planted fault exchanges VBN and VBNC on the same instance, which leaves
channel B's gain at 0.44 to 0.98 and the image at -42.7 dBc and -8.1 dBc on
two seeds. Runs: `.ci/run` on a clean clone of f97b927, and
``signoff sim signoff/twinhold.toml mismatch --corner typical --samples 2``
on a patched copy.

1.42 Mismatch bench stops on a channel with no tracking lag
-----------------------------------------------------------

Symptom: the fault phase of the CI run of commit 4f2a235 failed on the planted
ota_b_sink_swap fault. At sample 7 the mismatch bench exited with an error,
because channel B's effective sampling instant lay 41.6 ps after the fall of
its bottom-plate gate, so the image item had a sample with no value and the
fault did not count as caught. Cause: the bench split the effective instant
into the gate's fall less a first-order tracking lag and refused a lag that
is not positive. With the OTA's NMOS sinks and cascodes biased the wrong way
round, the held value is far from settled and the instant read from the ramp
lands after the gate's fall. Fix: the measured instant is kept, and such a
channel is modelled as sampling at that instant with a tracking time constant
of 1 ps; the three held values it is measured from are unchanged by this. The
measured lag is printed on its own. Runs: the mismatch bench tests
(synthetic channel sampling 40 ps after its gate's fall, in both channel
orders, and a known pair with one channel at the floor), and
``signoff sim signoff/twinhold.toml mismatch --corner typical --samples 8``
on a patched copy: image -43.1 dBc to -7.3 dBc.

1.43 Wider bottom-plate switches and a lower VCMI
-------------------------------------------------

Symptom: psrr at slow stayed near 22 dB after the VCMI of design note 1.40
was withdrawn. Cause: the bottom-plate switches' overdrive, PB high less
VCMI less the threshold, is small at slow, so their resistance and the
tracking lag move with the supply (design note 1.40). Fix tried, not kept:
switches of 24 um and 48 um instead of 8 um, with VCMI lowered from about
VDD / 4 to VDD / 7 or VDD / 10 by a shorter lower divider resistor. The
instant's supply sensitivity at typical fell from 0.49 ps/mV to 0.013 ps/mV,
and psrr at slow rose from 23.9 dB to at most 42.8 dB (48 um, VDD / 7,
schematic core); on the drawn core the 48 um versions met the row at
typical (48.2 and 48.8 dB) and fast (54.1 and 54.2 dB) but gave only 35.9
and 36.8 dB at slow. The costs: the settle error at fast rose from 0.030 %
to 0.046 % and 0.063 %, while the OTA input nodes dipped to -0.06 V and
-0.12 V during the flip (the link between the two was not traced), and on
the drawn
core with 48 um and VDD / 7 the offset spur reached -39.95 dBc on one of
the twenty mismatch seeds, over its -40 dBc limit. The circuit stays as it
was and the psrr row stays unmet after four recorded attempts. Runs: the
mismatch bench at 1.20 V and 1.21 V, and psrr, settle, fft, loop, noise,
wake and mismatch on each version, all listed with their commands in the
project's supply rejection records, section 5.

1.44 Sequencer core too small for the power grid
------------------------------------------------

Symptom: the stock OpenROAD flow on the sequencer stopped in its power grid
step with PDN-0185, at 40 % core utilisation (core 43.68 um wide) and again
at 25 % (core 52.92 um tall). Cause: the platform's grid places TopMetal1 and
TopMetal2 straps 13.6 um into the core and needs about 54 um in each
direction for them, while the sequencer's 37 cells take only 780 square
micrometres. Fix: the flow's core utilisation was lowered to 20 %, which
gives a core of 61.2 um and a die of 97.5 um square. Run:
``make sequencer-flow``.

1.45 Mismatch bench skew from the order of the channels
-------------------------------------------------------

Symptom: without mismatch, the mismatch bench read a skew of -5.0 ps and a
gain difference of 0.014 % at typical, while the whole circuit's 128-point
fft record at typical gave +0.7 ps and 0.0007 % (image -87.4 dBc). Over the
twenty seeds on the drawn core the bench's skew averaged -7.0 ps, which was
listed as a deterministic skew of the drawn core not yet traced to a net.
Cause: the stimulus. Channel A always sampled the +level, -level and ramp
sequence one period before channel B, so the two channels saw different
neighbours, namely the other channel's previous sample and the input while
each one holds. The held output is kicked when the other channel's track
phase starts, about 6.25 ns after the edge. With trapezoidal integration and
KLU, the bench read -4.66 ps, +0.0139 % and +0.121 mV of offset difference,
and the same deck with the whole stimulus one period later, so that channel
B sampled first, read +3.59 ps, -0.0145 % and -0.086 mV. Twenty cycles of
warm-up, a ramp 300 ps earlier, a ramp starting 10 ns before the edge, a
falling ramp and a ramp through -level all left the skew between -5.75 ps
and -4.17 ps. A 19.375 MHz tone on the signal path, 45 samples a channel,
gave -1.0 ps and 0.002 %. Fix: after three samples of -level the
sequence runs again from a channel B edge, and each channel's gain, offset,
instant and lag are the means over the two orders. Without mismatch the
bench now reads -0.11 ps (-3.50 ps with channel A first and +3.28 ps with
channel B first) and -0.0001 %. At seeds 1 to 3, with the same gear
integration as the CI run of commit 5f3db67, the skew moved by +4.6 ps to
+5.4 ps and the gain difference by about -0.014 %. The longer transient is
paid for in part by trapezoidal integration with KLU (mismatch record,
section 8). Runs: ``signoff sim signoff/twinhold.toml mismatch --corner
typical --samples 0`` on scratch copies of the bench with each change above,
and on the new bench the same command and ``--samples 3 -j 1``. The tone
figures come from a scratch copy of the mismatch deck with a 19.375 MHz tone
in place of the levels and ramp, run to 1400 ns, and the whole-circuit
figures from the record of the fft bench at typical in the CI run of commit
5f3db67. Both were fitted for each channel's amplitude and phase by a
throwaway script that is not in the project.

1.46 Model terms that a DC run and the ramp do not show
-------------------------------------------------------

Symptom: fed with the mismatch bench's channel figures at typical with no
mismatch, the model gave an image of -70.2 dBc, and a static transfer of
nine DC levels on the signal path gave a third harmonic of -92.8 dBc
(channel A) and -96.6 dBc (channel B). The whole circuit's record at
typical shows -87.4 dBc and -83.4 dBc. Cause: the ramp and the two levels
carry the stimulus-order term of note 1.45, and the third harmonic is made
while the channel tracks the tone, which a DC level does not exercise (the
same tone on the signal path gives -83.5 dBc on both channels). Fix: the
agree bench takes each channel's gain, instant, offset and both harmonics
from a 19.375 MHz tone of 64 samples a channel on the signal path
(benches/channel_tone.sp), and only the tracking lag from the ramp. The
model then gives an SNDR of 81.40 dB against 80.84 dB on transistors. The
third-order term is taken at this one frequency, so the model's sweep over
frequency holds it constant. At slow the tone record first began after ten
cycles, as the mismatch bench's does, and its two halves fitted 0.09 % of
gain and 11 ps apart on channel A, so the record now begins after thirty.
With trapezoidal integration and KLU the tone run at slow also stopped
2.05 us in with a timestep too small, at the same instant in two runs, so it
runs on gear and the default solver. With gear the two halves at slow agree
within 0.0001 % of gain and 0.1 ps; which of the two changes removed the
drift was not separated. Runs: ``signoff sim signoff/twinhold.toml
mismatch --corner typical --samples 0``, the static transfer deck (not
kept), and ``signoff sim signoff/twinhold.toml agree --corner typical``.

1.47 Mismatch sample without an operating point under KLU
---------------------------------------------------------

Symptom: in the CI run of commit 8e8387f the mismatch bench's sample 19
stopped at the transient's operating point ("Transient op failed, timestep
too small"), so the image and offset spur rows had no value there. Cause:
the KLU solver, which the bench had taken up with trapezoidal integration
(note 1.45). The default solver finds that sample's operating point with and
without the shunt resistance, and KLU finds it in neither case; at slow the
default solver needs the shunt. Fix: the bench keeps trapezoidal integration
and the shunt and leaves KLU out. Runs: the operating point of sample 19 on
its own deck from the CI run folder with each solver and shunt setting, and
the bench's twenty samples at typical afterwards (mismatch record, section 9).

1.48 Main job stopped on a fresh clone
--------------------------------------

Symptom: ``make`` on a clean clone of commit 45f25b4 with an empty HOME
stopped in the fft run with "SIGNOFF ERROR: schematic of sampling_core:
there is no file build/netlist/drawn/bootstrap.spice", printed that a row
was missed at typical, and then failed at the plot. ``make sim`` had the
same gap. Cause: the fft and sim targets built the leaf netlists and the
sequencer's co-simulation library but not the drawn core, and .ci/run built
the layout itself before the test command, so CI never met the gap. The job
also took every non-zero status of signoff sim for a missed row. Fix: one
target, ``make build``, builds everything the benches simulate, and fft,
sim, test and the recorded-run targets depend on it. .ci/run runs
``make clean`` and then only the test command. The main job reports exit
status 1 as a missed row and stops on any other status, such as 2 for a
SIGNOFF ERROR, and so do ``make mismatch`` and ``make psrr-worst-seed``
through the same Makefile rule. Runs: ``make fft CONFIG=signoff/nokit.toml`` (stops with
"fft: signoff sim failed with exit status 2") and ``make`` on a fresh
clone of commit 35d3193 with an empty HOME (the typical figures and the
spectrum plot, 9.9 minutes).

1.49 CI over a two-core machine's time
--------------------------------------

Symptom: .ci/run took 294 CPU-minutes on a clean clone of commit 45f25b4
(GNU time), so a machine of two cores would need about 147 minutes against
CI's 120. Cause: the two OTA faults reran the 20-sample image row, about 85
CPU-minutes between them, and the mismatch samples, the tone deck and the
psrr records ran on settings chosen before CPU time was counted. Fix: the
OTA faults are aimed at a project row on the mismatch bench's nominal
sample (image_deterministic), which also catches ota_b_bias_swap, the
listed miss of the 20-sample row; the mismatch and tone decks ask for KLU
and repeat a failed run with the default solver; psrr runs at a 200 ps
step, clockgen_phases at 20 ps and core_skew at 5 ps; the agree bench runs
its four simulations side by side. Each change was judged by a recorded
comparison, and the cheaper settings of the fft record that move its spurs
by more than 0.2 dB were not kept (runtime record, section 10). Run:
``/usr/bin/time -v bash .ci/run`` on a clean clone of commit 0de2c4b,
175.8 CPU-minutes and 25.7 minutes of wall time on 8 cores, still over the
150 CPU-minutes of the plan.

1.50 Settle figure read at a zero of the ringing tail
-----------------------------------------------------

Symptom: the settle bench held CLK high from the measured edge on, so the
other channel's track start, 6.25 ns later, never kicked the held output.
With the clock running the held error at slow swung through zero near
11 ns. Cause: the bench, not the circuit. Fix: the bench reads 11 ns and the
largest error up to the end of the hold with the clock running, and the
final value from a second run of the same sample with the clock stopped.
The measured edge is edge 54, eleven samples of each channel after the CMFB
reset. The hold ends where the channel's hold phase falls through 90 % of
VDD: a first version that ended it at HOLDA's half level read 0.167 %,
because the flip-around switch is already opening there. Runs: ``signoff sim
signoff/twinhold.toml settle --corner slow`` on the circuit of commit
79460e2 with the new deck: error_pct 0.0171 %, tail_error_pct 0.0497 %,
0.0008 % with the clock stopped.

1.51 Bottom-plate switches at 90 mV of overdrive
------------------------------------------------

Symptom: psrr 22.4 dB at slow, and the effective instant of each channel
moved 2.6 ps per mV of supply at slow (mismatch bench nominal at 1.08 V and
1.09 V). Cause: the bottom-plate switches' gates went to VDD with their
sources at VCMI, so the switches ran at about 90 mV of overdrive at slow and
set most of a 0.70 ns tracking lag that followed the supply. Fix: one cell a
channel, bottom_plate, whose two 36 um switches share a gate boosted above
VCMI by a 0.66 pF MIM charged to VDD, 0.89 V of VGS at slow. The instant
moved 0.02 and -0.09 ps/mV at slow on the schematic core, psrr read 53.3,
65.4 and 57.6 dB there, and 38.6, 53.9 and 58.8 dB on the drawn core at
slow, typical and fast. At 24 um psrr at slow fell to 47.6 dB on the
schematic core. Runs: mismatch, psrr, settle and fft, recorded with their
commands in the supply rejection records, section 6.

1.52 Boosted bottom-plate gate over the stress limit
----------------------------------------------------

Symptom: 1.49 V across the precharge device at fast, then 1.51 V between
the boost MIM's top plate and the gate. Cause: a 1.5 um precharge let the
boost MIM's bottom plate dip 0.17 V below VSS while the gate took its
charge; with a wider pull-down of the gate, the gate fell faster than the
MIM's bottom plate. Fix: a 4 um precharge and a 10 um bottom-plate
pull-down on the same enable as the gate's, 1.42 V at fast. Two versions
that released the bottom plate later, to keep VCMI clear of the
pull-down, gave 1.59 V and 1.66 V and were not kept. Run: ``signoff sim
signoff/twinhold.toml bottom_plate --corner fast``.

1.53 Held output kicked through VCMI on the drawn core
------------------------------------------------------

Symptom: on the drawn core the new cell's settle figures at slow read
0.069 % and 0.110 % (0.0103 % and 0.0279 % on the schematic core). Cause:
each boosted gate takes its charge from VCMI through the boost MIM, so at
slow VCMI stepped down by 57 mV at the other channel's track start and by
36 mV at its sampling edge, where a follower device gated by the boosted
gate also joined VCMI to VSS for as long as the gate fell. The drawn core coupled VCMI 4.5 fF more to one top plate than to the
other, and its top plates carry about 85 fF of wiring. Fix: VCMI is drawn
between the two top plates of each cell and the VSS bus shields the inner
top plate from the VCMI bus (0.031 % and 0.076 %); the follower is removed
and the precharge alone holds the bottom plate (0.068 %); the bias cell's
VCMI decoupling is raised from 1 pF to about 7 pF (0.0317 % and 0.0520 %).
The tail is still 0.002 % over its row; it follows VCMI's decoupling and
not the VCMI wiring, and its path into the held output is not found yet.
Runs: copies of the extracted settle run with parts of its wiring removed,
supply rejection records, section 6.5.

1.54 Sampling instants without a name in the extracted core
-----------------------------------------------------------

Symptom: the boosted gates are internal to the bottom-plate cell, and the
extracted core is flat, so no bench could measure the instant. Ports GA and
GB on sampling_core alone failed LVS against the floating schematic nets.
Cause: the gate was not a port of the cell. Fix: G is the cell's seventh
port, and GA and GB are ports of the core that the signal path leaves open;
core_skew measures CLK to each gate's fall through half of its level, on
the CLK rises 2 to 5, because channel A's first fall comes before its boost
MIM is charged and read 0.7 ps early. Runs: ``signoff extract
signoff/sampling_core.toml sampling_core`` and ``signoff run
signoff/sampling_core.toml``.

1.55 Input bootstraps weakened by their own wiring on the drawn core
--------------------------------------------------------------------

Symptom: psrr 38.6 dB at slow on the drawn core against 53.3 dB on the
schematic core, with the boosted bottom-plate switches of 1.51 in both.
Cause: in the drawn bootstrap cell the boosted gate carries 41 fF of
wiring, the boost MIM's top plate 26 fF and its bottom plate 41 fF, where
the schematic estimated 6 fF and 4 fF. The 0.45 pF MIM shares its charge
with that wiring, so the switch's gate drive falls: the bootstrap_ron
bench with those loads read 137.8 ohm at slow and 0.85 V against 56.2 ohm,
and its lag into 1.45 pF moved 1.19 ps per mV of supply there against
0.32. psrr at slow read 51.1 dB with the wiring of the input bootstraps
taken out of the extracted netlist, 50.5 dB with all wiring taken out and
38.8 dB with only the wiring to VDD taken out, so the path is the boost
and not a coupling from the supply. Fix: the schematic's wire estimates
are the extracted loads (41 fF, 28 fF and 44 fF), and the boost MIM grows
from 17.3 um to 22 um (0.73 pF): 56.8 ohm at slow and 0.85 V, about
0.33 ps/mV. A 23 um MIM gave 49.9 ohm but 1.439 V across MGC at fast,
24.5 um 1.468 V. With 22 um, MGC, the cascode above the gate's pull-down,
saw 1.448 V at slow and 1.452 V at ff MOS with wcs passives, so it grows
from 3 um to 4 um: 1.406 V and 1.412 V. Runs: psrr.py
at slow on edited copies of the extracted netlist, and bootstrap_ron and
bootstrap_stress on edited copies of the schematic run, supply rejection
records, section 8.

1.56 Model agreement lost to the tone run's truncation error
-------------------------------------------------------------

Symptom: model_agreement read 1.563 dB against 1.5 in the CI run of commit
9ff734a, where it read 0.26 dB before; the model's third harmonic was
-93.2 dBc against the transistors' -100.9. Cause: the stronger input
bootstraps of 1.55 lowered the whole circuit's third harmonic at typical
from -91.7 to -100.9 dBc, below the truncation error of the tone run that
the model's harmonic terms are fitted on: at ngspice's default trtol of 7
that run read -92.6 and -93.8 dBc for channels A and B, where the whole
circuit's record, at trtol 1, reads -99.7 and -102.0 with the same fit.
Fix: the tone deck runs at trtol 1, as the whole-circuit decks do: -99.9
and -99.5 dBc, and the model on that run's terms with the CI run's other
block runs read 1.30 dB (model 94.00 dB, transistors 92.70). The tone run
takes 1618 CPU-seconds against 1112. Runs: the agree bench's tone deck of
that CI run, by hand with .options trtol=1 added, and the agree bench's
model step on its output in /tmp (not kept).

1.57 One channel's track start in the other channel's held output
-----------------------------------------------------------------

Symptom: the held output of channel A stepped by 0.0355 % of 0.5 V at slow,
0.0439 % at typical and 0.1186 % at fast when channel B's PB rose 6.25 ns
into the hold, which set most of the settle error at 11 ns (0.0292 % at
slow) and of the settle tail (0.0509 %). Cause: not VCMI, which dips by 12
to 18 mV there; a VCMI on an ideal source left the step as it was. At
channel B's track start its bottom plates take a differential step to the
input and its top plates a common-mode step to VCMI, and the drawn core
coupled them unequally into channel A's OTA inputs (0.374 fF more from
bbp into XAP than into XAN, 2.2 fF from XBN into XAP against 0.22 into
XAN), because the Cs pattern puts each channel's plus unit beside the other
channel's minus unit and the array's M4 tracks ran unequal lengths side by
side. With those capacitances moved to VSS in a copy the step fell to
0.0063 %. Fix: VSS walls between the Cs columns and over the lower rows,
each channel's tracks grouped with VSS between the groups, and the P and N
tracks swapped in rows 2 and 3; the coupling differences are at most
0.001 fF, and the step reads 0.0019 % at slow and 0.0053 % at typical.
Runs: the settle bench and copies of its extracted runs, crosstalk
records, sections 1, 2 and 4.

1.58 Shared bias lines carry the other channel's edges at fast
--------------------------------------------------------------

Symptom: on the balanced core the step at channel B's track start still
read 0.0695 % at fast. Cause: both OTAs and CMFBs hung on the same VBP,
VBPC, VBN and VBNC lines. Channel B's tail node and output branches jump
at its track start and kick those lines through their gate-drain
capacitance, and each line, several pF of gate load behind a 10 uA diode,
recovers over tens of ns; at fast the hold loop's low gain turns the small
change of channel A's currents into a held error. The kicks on VBP and VBN
are of opposite sign, so taking one line away alone made the step larger.
Fix: the bias cell holds the four generators twice, one set for each
channel, fed from the same core mirror (40 uA more at typical); the step
reads 0.0038 % at fast, 0.0046 % at slow and 0.0006 % at typical. With
this change and the balanced core of 1.57, the fft record at fast reads
SFDR 72.4 dBc and its third harmonic -72.4 dBc, against 63.3 dBc before,
while the image without mismatch reads -95.3 and -91.1 dBc at typical and
slow against -100.5 and -95.8 (CI run of commit 8c0f9f4); which of the two
changes moved them was not run apart. Runs: crosstalk records, sections 3,
4 and 6.

1.59 VCMI decoupling raised the settle tail
-------------------------------------------

Symptom: with 24 MIM units on VCMI (18 to VSS, 6 to VDD in the divider's
ratio) the step at channel B's sampling instant fell from 0.0191 to
0.0133 % at typical and from 0.0318 to 0.0227 % at fast, but the settle
tail at slow rose from 0.0465 to 0.0501 %, over its 0.05 % row. Cause:
VCMI no longer dips at each edge, and its level at the sampling instant
rose by 17 to 20 mV (0.2044 to 0.2239 V at slow), which moves the
channel's own hold end, where the tail's largest value lies. Fix: none
kept; the decoupling was taken out, and the fall step stands open in
signoff/pending. Runs: crosstalk records, section 7.

1.60 The settle tail moved with the truncation tolerance
--------------------------------------------------------

Symptom: the settle bench at trtol 1 read the tail at slow as 0.0538 %,
against 0.0465 % at ngspice's default trtol of 7, on the same circuit,
while every other figure of the bench moved by at most 0.0002 %. Cause:
the tail's largest value lies at the end of its window, 1 ps before the
channel's own hold phase reaches 90 %, where the held output already moves
steeply with the hold end, and the coarser steps of trtol 7 did not follow
it. Fix: the settle deck runs at trtol 1, about 40 % more CPU time. The
tail row stays open at 0.0538 %. Runs: the settle bench and the same runs
with trtol 1, crosstalk records, section 8.

1.61 Offset spur over its limit at the fast corner
--------------------------------------------------

Symptom: with the mismatch bench at fast the worst of the 20 seeds read
-34.6 dBc of offset spur (seed 4, 18.6 mV), five seeds over -40 dBc, and
the channel offset difference had a sigma of 8.46 mV against 4.4 mV at
typical. Cause: the hold amplifier's input-referred offset, which the
flip-around hold passes to the output. With mismatch off in both OTAs the
sigma fell to 0.084 mV, so neither the core's switches nor the bias nor the
CMFB take part. The input pair was drawn at 0.13 um, where the kit's 2 nm
spread of length moves the drain current most, and more so when fast and
hot; the same held for the 0.13 um level-shift followers ahead of the
NMOS-side boosters, and for the sinks at 0.3 um. Fix: input pair at 0.18 um
(220 um), followers at 0.26 um (72 um), and the OTA sinks with their
replica at 0.5 um on a bias line of their own (VBNS, note 1.63). The worst
seed reads -44.0 dBc at typical and -42.8 dBc at fast, but -39.0 dBc at
slow (seed 10, 11.2 mV, 5.7 mV at typical), so the row stayed open at
slow until note 1.70. Runs: the mismatch bench at each corner and the
ota_offset bench by device group, mismatch records, sections 12.1 to 12.7.

1.62 A longer input pair cost supply rejection at slow
------------------------------------------------------

Symptom: with the input pair at 0.2 um and 280 um, psrr at slow read
46.4 dB against 49.1 dB, and the tracking lag at fast grew from 161 to
170 ps. Cause: the pair's gate capacitance rose from 49 fF to 217 fF, which
the top-plate node carries while the channel tracks, so the supply-dependent
switch resistance moves the sampling instant more. Fix: 0.18 um and 220 um
(139 fF), which read 48.2 dB in the same run with the old pair at 48.8 dB,
at the cost of about 15 % of the offset gain. The circuit as built reads
47.4 dB at slow. The larger input capacitance also lowers the hold loop's
feedback factor: at slow the held error at 11 ns reads 0.0216 % (0.0011 %
before) and SFDR 84.9 dBc (91.1 before), within their rows. Runs: the fft
bench at slow on three netlist copies, mismatch records, sections 12.3 and
12.7.

1.63 Power-down current of the longer NMOS unit
-----------------------------------------------

Symptom: with every NMOS unit on VBN at 0.5 um (bias diode, sinks,
followers' sinks and booster tails), the power-down current at fast read
27.9 uA against 16.55 uA, over the stretch row's 20 uA. Cause: in this kit
the 0.5 um NMOS has a lower threshold than the 0.3 um one, so at the same
W/L its leakage at VGS = 0 is 2.5 times larger at 125 C. The booster tails
and follower sinks, whose drains sit high in power-down, carried it: 10.5 uA
an OTA against 5.0 uA. Fix: only the OTA sinks and their replica move to
0.5 um, on a VBNS line from a unit of their own in the bias cell (one more
10 uA unit a channel); the other NMOS devices stay on VBN at 0.3 um. An
operating point of one OTA and the bias cell in power-down reads 5.0 uA for
the OTA again. Runs: the powerdown bench at fast, and that operating point,
mismatch records, section 12.4.

1.64 CMFB share of the sinks at 0.5 um slowed the common-mode loop
------------------------------------------------------------------

Symptom: the settle bench at fast read 0.098 % at 11 ns against 0.030 %,
with the clock stopped as well, so the channel's own hold settled slower.
Cause: the CMFB drives the VCTRL sinks through its capacitors, and at
0.5 um their gate load tripled, which halved the common-mode loop's
unity-gain frequency (71 to 34 MHz at typical). Fix: the VCTRL sinks stay at
0.3 um on the CMFB's VBN reference; their share of the offset is small
(sigma 1.14 mV against 1.01 mV in the ota_offset bench at typical). The
settle bench at fast reads 0.0065 % at 11 ns and 0.0265 % to the hold's end.
Runs: the settle bench at fast on netlist copies, mismatch records,
section 12.5.

1.65 Wider booster inputs left the booster in triode when slow and hot
----------------------------------------------------------------------

Symptom: NMOS-side booster inputs of 32 um read 265 uVrms of noise at
typical but 334 uVrms at slow, 125 C. Cause: at 1.08 V and 125 C the lower
VGS raised the booster tail node until the reference-side input device sat
at 34 mV of VDS. Fix: the booster inputs stay at 8 um, and a 75 fF MIM (the
least the kit draws) on each cascode gate narrows the booster loop and its
noise band, from 70 to 74 degrees of margin at typical. Noise reads 270.8
and 269.4 uVrms at typical and slow, against 284.5 and 287.6, and the bench
now finds its operating point at fast, 280.7 uVrms. Runs: the noise and loop
benches on netlist copies, mismatch records, sections 12.6 and 12.7.

1.66 No operating point for eight mismatch samples at slow
----------------------------------------------------------

Symptom: with the mismatch bench at slow, 8 of the 20 samples (seeds 1, 2,
4, 7, 10, 11, 18 and 19) stopped at the transient's operating point under
KLU and again under the default solver, every node at NaN; the nominal
sample ran. Cause: at -40 C the devices leak almost nothing, and the nodes
that have no DC path while the CMFB is in reset hang on the 1e12 ohm shunt
alone. Gmin stepping stalled at 3.9e-12 S for seed 1, and neither a nodeset
of every node from the nominal operating point nor more stepping helped.
Fix: the bench's shunt is 1e10 ohm, with which seeds 1, 2, 4 and 7 found
their operating point under both solvers; it moved the nominal sample's skew
by at most 0.06 ps and a channel's offset by at most 6 uV. Runs: the
mismatch bench at slow, and its sample decks with `op`, mismatch records,
section 12.8.

1.67 A broken channel stopped the mismatch bench instead of failing it
----------------------------------------------------------------------

Symptom: with channel B's OTA bias pins exchanged (a planted fault), the
mismatch bench at slow stopped with "the held ramp value 0.7214 V lies
outside the ramp", so the image row had no figure there and the fault was
not counted as caught. Cause: the bench reads a channel's instant where the
input ramp passes the channel's held ramp value, and a broken channel's value
lay beyond the ramp's ends. Fix: such a value is placed on the ramp's
straight line extended, so the broken channel reads an instant some
nanoseconds off and an image far over the limit (-11.3 dBc at slow for that
fault); a ramp that is not straight still stops the bench. Runs: the
mismatch bench's nominal sample on copies with each planted fault applied,
mismatch records, section 12.9.

1.68 The model agreement missed by the record's integration error
-----------------------------------------------------------------

Symptom: after the offset work of note 1.61 the agree bench read a model
SNDR of 93.01 dB against 91.45 dB for the transistors at typical, a
difference of 1.57 dB against 1.5 dB; the transistor SNDR had not moved.
Cause: the transistor record, at the whole-circuit decks' reltol of 1e-3,
carries a residual of 5.6 uVrms (-96 dBc) spread over the bins, twice that of
the tone run; the model has no such term. The same deck at reltol 1e-4 read
92.54 dB and a third harmonic of -100.5 dBc against -104.8 dBc, and with gear
at 1e-3 88.74 dB. The OTA change lowered the model's own spurs, so that
residual set the difference. Fix: the agree bench runs its record at the
configuration's reltol of 1e-4, and reads 0.47 dB. Runs: the agree bench
and its record's deck at three settings, mismatch records, section 12.7.

1.69 The mismatch rows judged at typical alone
----------------------------------------------

Symptom: in the CI run of commit 65cbbe9 the sign-off judged the image and
offset_spur rows on the 20 samples at typical only, ran no sample at slow,
and reported the pending offset row, which holds the miss at slow, as
failing nothing. Cause: the sign-off runs a row with samples at the typical
corner unless the row lists its corners, and the locked rows list none.
Fix: project rows offset_spur_slow and image_slow_fast hold the same figures
over the same 20 samples at slow, and at slow and fast, beside
offset_spur_fast; the miss at slow stands under offset_spur_slow. Runs: that
CI run, mismatch records, section 12.

1.70 Offset spur over its limit at slow, seed 10
------------------------------------------------

Symptom: after note 1.61 the mismatch bench at slow read -39.02 dBc of
offset spur at seed 10 (11.18 mV of channel offset difference), and the
in-circuit offset difference was 1.7 to 1.9 times what the ota_offset bench
gave for two OTAs. Cause: seed 10's OTA input offset in the hold is static
(4.74 mV for channel A, unchanged over 760 ns of hold with the clock
stopped, and the same with a small signal), and the flip-around stage passes
it on with a gain of 1.27. The ota_offset bench's 20 samples had put the
OTA's sigma low: 1.31 mV at slow, against 1.61 mV over 200 samples. At slow
the sinks sit at the edge of triode (91 mV across them against 102 mV of
saturation voltage), so an offset of the NMOS-side booster, which sets their
drain voltage, moves their current; that group alone gave 0.68 mV, beside
0.75 and 0.78 mV for the two kinds of sink and 0.64 mV for the input pair.
Fix: NMOS-side booster inputs at 16 um (8 um before). The ota_offset sigma
over 200 samples reads 1.44 mV at slow, and the offset spur's worst seed
reads -45.00, -40.07 and -44.61 dBc at typical, slow and fast (seed 10 at
slow: 9.90 mV). The sinks' share is now the largest; more drain voltage
for them would take the cascodes' headroom at fast. The wider inputs moved
the NMOS booster's phase margin from 74.5 to 65.9 degrees at typical and
its unity-gain frequency at fast from 35 to 45 MHz, and the held error
11 ns into the hold at fast from 0.0065 to 0.0385 %, the same with the
clock stopped, and the model agreement from 0.47 to 1.02 dB (transistor
SNDR at typical 91.77 against 92.54 dB); those were not traced. Runs: seed
10's deck at slow with the OTA inputs saved, with the clock stopped and with
a small signal; the ota_offset bench over 200 samples by device group and
with each variant; the mismatch bench at each corner; the CI run of commit
d73b800; mismatch records, section 13.

1.71 Longer PMOS-side followers slowed the PMOS-side booster
------------------------------------------------------------

Symptom: with the PMOS-side followers at 0.26 um and 24 um beside the
booster inputs of note 1.70 (commit 1743056), the settle bench's tail at
slow read 0.0531 %, over settle_tail's 0.05 %, and the fft bench at ff,
1.08 V, 125 C an SFDR of 61.01 dBc and a psrr of 38.55 dB, against 64.79
and 41.90 before. Cause: the followers' larger gate load on the PMOS
cascode's source node slowed the PMOS-side booster, from 228 to 175 MHz at
fast in the loop bench; with the followers alone the tail at slow read
0.0546 % and that crossing 61.45 dBc, with the booster inputs alone 0.0461 %
and 64.00 dBc. Fix: the followers stay at 0.13 um and 12 um; they had
brought seed 10 at slow from 9.90 to 8.96 mV, though not the OTA's sigma
over 200 samples. Runs: the settle, fft and loop benches on netlist copies
with one change each, mismatch records, section 13.4.
