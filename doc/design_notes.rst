=====================================
LUF-TWINHOLD design notes
=====================================

1 Failures met during design
============================

Each design failure met while building the circuit is kept here with its
symptom, its cause, the fix and the run that showed it. Runs are named by
the command that made them, at the corner given.

