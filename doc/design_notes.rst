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

