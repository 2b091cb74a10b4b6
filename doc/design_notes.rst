..
   =============================================================================
   design_notes.rst    design failures met, their causes and fixes
   =============================================================================

Edern design notes
==================

1. Failures and fixes
---------------------

Each failure met while designing Edern is listed below with its cause and its fix, in the order in which it was met.

1.1 Whole bench stopped at the first clock edge
   The whole bench at tt stopped 10 ns into the run with "timestep too small" on the supply branch. The reference clock started while VDD was still at 36 mV of its ramp, and its first edge took every d_cosim output from unknown to its reset level, which drove 1.8 V into the control buffers of an unpowered core. The clock now starts 1 us after the ramp ends, while EN is still low, so the logic leaves its unknown state with the supply up.
