..
   =============================================================================
   design_review.rst    faults found in the plan, their fixes and tests
   =============================================================================

Edern design review
===================

1. Findings
-----------

The plan of Edern was read against the specification before design work, by readers with no part in it, and again after its first fixes. Each finding below was a case worked through the plan that failed. The table gives the case, its severity, the fix now in the design and the bench or run that covers it. A "not built" entry names a part that stands in signoff/pending. Each run is named with the commit it ran on, and a run that predates a later change of the circuit it measures says so. The cases of the second reading of the plan (CAL_FAIL at codes 0 and 31, the whole-circuit rows passing with the ring stopped or the noise shorted, and noise in the calibration counts) are findings 14 to 16. Finding 20 came later, from the first run of the whole bench, and changed the DAC that the plan sized. Findings 21 to 25 came from the review of the first circuit, read as netlists and waveforms and run on a clean clone, findings 26 to 28 from a reading of the plan for the second and third releases, findings 29 to 37 from the review of the third release, findings 38 to 43 from a reading of the plan for the fourth, and finding 44 from runs at fast transistors and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Op-amp offset times 100 pins the threshold outside the loop's range
     - blocking
     - Amplifier at VCM = 0.5 VDD with a large nfet pair; its output reaches VTH through a high-pass network to VREF (threshold cell)
     - amp_loop prints out_dc_v and vth_dc_v at every corner (the CI run of commit e57d69c); make mismatch over 20 samples at tt on commit 23e10f1 (design notes, section 6), which predates the search, the OTA change and the DAC change, with the jitter sweep stopped after 17 of its 20 samples; not run again
   * - 2
     - One-period SAR counts carry the jitter
     - serious
     - CAL shorts VTH to VREF during the search
     - logic bench (tests/logic), searches over 1,000 seeds of 5 ns count jitter at T(16) of 1.25, 2.0 and 2.84 us, with the residual printed (the CI run of commit e57d69c); whole bench with the search at every corner (the CI run of commit e57d69c)
   * - 3
     - PMOS input pairs lack headroom at ss_cold
     - serious
     - Loop input pairs are pfet_01v8_lvt, VREF = 0.28 VDD
     - ota_loop prints the OTA's and the comparator's tail VSD at every corner (the CI run of commit e57d69c); make crossings at the four crossings on commit 23e10f1 (design notes, section 4), where the comparator's pair was found in triode at ff, 1.62 V, 105 C and mended (design notes, 1.21); that run predates the OTA change, after which only ota_loop was run again at the crossings (design notes, 1.32)
   * - 4
     - Jitter formula and T_S miss the fast-noise and delay terms
     - serious
     - Two poles in the noise path, T_S = 2 (VH/s + 2 t_d); the estimate weights the noise by the comparator's input pole, fitted at each corner from a block run of the comparator
     - jitter bench prints comparator_pole_mhz and sigma_ratio at every corner (the CI run of commit e57d69c); make noise-check at tt on commit 42cd3dd (design notes, section 5), which predates the comparator of design notes 1.21, the 4.65 pF capacitor, the OTA and DAC changes and the fitted pole; not run again
   * - 5
     - Whole bench stops before the first bit can come
     - serious
     - The whole bench stops at EN + 44 us and prints when its window closes
     - whole bench prints stop_us and window_end_us at every corner (the CI run of commit e57d69c)
   * - 6
     - Start-up budget omits the first ramp and the reset code
     - serious
     - PRE holds the capacitor at VREF while EN is low, CODE resets to 16
     - whole bench first_bit_us at every corner (the CI run of commit e57d69c)
   * - 7
     - DAC unit mismatch breaks the step limit at the carry
     - serious
     - Steered unit cells with long-channel switches; unit cut to I0/30 (design notes, 1.36)
     - trim bench over 20 samples at tt with worst_step_code printed (the CI run of commit e57d69c), and at ss_cold, ff_hot and the four crossings on commit 963dacf (design notes, sections 2 and 4); make dac-mismatch on the kit's binned models (design notes, 1.36)
   * - 8
     - Trim range used up by the corners
     - serious
     - Low bits weigh 1.5 with bit 4 set
     - trim bench over 20 samples at tt (the CI run of commit e57d69c), at ss_cold and ff_hot and at the four crossings on commit 963dacf (design notes, sections 2 and 4); logic bench cases with railed periods, T(0) = 1.7 us and T(31) = 2.5 us (the CI run of commit e57d69c)
   * - 9
     - Calibration residual one-sided, noise shifts the mean
     - serious
     - Bit kept at a count of 64 or more; two-pole noise path
     - logic bench searches over 1,000 seeds with the residual printed (the CI run of commit e57d69c); model bench carries the noise shift into the calibrated period at every corner (the CI run of commit e57d69c); make noise-check printed a shift of 1.49 % at tt on commit 42cd3dd (design notes, section 5), which predates the comparator of design notes 1.21, the OTA and DAC changes; not run again
   * - 10
     - T flip-flop duty budget twice the bit-bias limit
     - serious
     - Complementary tff outputs and a symmetric sampler, 80 ps in all
     - model bench's sampled-duty run at every corner, which feeds bit_bias (the CI run of commit e57d69c)
   * - 11
     - EN released asynchronously, no reset at power-up
     - serious
     - EN is the reset, held low by the chip while VDD ramps, released through two flip-flops; unused states decode to reset
     - whole bench (VDD ramp, EN released at 2 us); Icarus reset test with EN low and for 16 cycles after its release; logic bench with EN released at 16 phases against CLK_REF and dropped in the search and while bits flow
   * - 12
     - The ring has six inversions and latches
     - blocking
     - Four starved inverters and one starved NAND
     - ring bench prints start_periods and still_mv
   * - 13
     - Supply table does not add up
     - minor
     - Table resummed; the logic's share comes from the flow
     - whole bench idd_ua at typical, logic excluded; the flow's power report at its default switching activity (design notes, section 8)
   * - 14
     - CAL_FAIL at codes 0 and 31 rejects good parts, since code 0 is never counted
     - serious
     - A search ending at 0 or 31 counts one more period there
     - logic bench cases T(0) = 2.05 with T(1) = 1.97 us, T(0) = 1.7 us, T(31) = 1.99, 2.05 and 2.5 us (design notes, section 8)
   * - 15
     - Whole-circuit rows pass with the ring stopped or the noise shorted out
     - serious
     - A bit counts only if the tff toggled ten times since the last bit and BIT equals the tff state at the SLOW edge; jitter .noise on edern_core at run-mode levels
     - whole bench bits (the CI run of commit e57d69c); jitter bench on edern_core (the CI run of commit e57d69c); make review-cases on commit 19f463c, RING_EN inverted and the sampler's data tied low (design notes, section 7), which predates the OTA and DAC changes and the registered controls; logic bench checks CAL, PRE, RING_EN and BIAS_EN at their run-mode levels on every cycle while bits flow (the CI run of commit e57d69c)
   * - 16
     - Shorting VTH to VREF leaves amplified noise in the calibration counts
     - serious
     - During CAL the comparator takes VREFQ, a divider that no amplifier drives
     - jitter bench prints count_jitter_ns from .noise in CAL mode
   * - 17
     - The CAL_FAIL window rejects good parts that end at code 0
     - serious
     - Only the lower bound is checked at code 0, only the upper at 31
     - logic bench case T(1) = 1.99 with T(0) = 2.08 us at 16 CLK_REF phases (design notes, section 8)
   * - 18
     - whole.bits counts bits from a stuck sampler
     - serious
     - whole.bits is zero unless every delivered bit is true; bits within 0.2 ns of a tff edge are skipped
     - whole bench (the CI run of commit e57d69c); tests/test_whole.py (stuck BIT high and low); make review-cases on commit 19f463c, sampler's data tied low (design notes, section 7), which predates the OTA and DAC changes and the registered controls
   * - 19
     - CAL swapped between the logic and the analog top passes every row
     - serious
     - whole.bits is zero unless CAL, PRE, RING_EN and BIAS_EN stand at run-mode levels at edern_core's pins through the bit window
     - whole bench (the CI run of commit e57d69c); tests/test_whole.py (CAL left high); make review-cases on commit 19f463c, CAL and CAL_DONE swapped, and CAL inverted in the jitter bench (design notes, section 7), which predates the OTA and DAC changes and the registered controls
   * - 20
     - The DAC's 10 nA units, sized for sigma under 3 %, load the reference with about 17 pF of gate, so from power-down the reference needs about 50 us against the 64-cycle settling of the sequence (found in the whole bench at tt)
     - blocking
     - The reference takes the whole 1 uA of IB into a diode of unit fingers (119 since design notes 1.36), and the units are 1.5/6 um; the gate line settles about 3 us after BIAS_EN
     - whole bench at every corner (the CI run of commit e57d69c); start-up bench at every corner and crossing on commit 963dacf (design notes, section 3); trim bench over 20 samples at every corner and crossing on commit 963dacf
   * - 21
     - CI passes only in the checkout where it was written, because three benches include netlists by an absolute path
     - blocking
     - No deck includes what signoff supplies; other project files are reached through $ROOT
     - .ci/run on a clean clone in a fresh folder with an empty HOME
   * - 22
     - PRE is released 2.0 us after EN, before VREF (2.07 us at ss_cold) and the pump current settle, so the discarded period at ff_hot is 1.994 us against 1.496 us steady
     - serious
     - The sequencer waits 352 CLK_REF cycles of SETTLE (11.09 us after EN, design notes 1.46); the worst settling, the down current of the pump at ss_cold and at ss, -40 C with the passives low, is 8.66 us on the drawn loop
     - start-up bench at the corners on commit 312d513 and at the crossings within make crossings on the circuit of commit 6d88b67, worst settling 8.66 us against the 11.09 us wait, 28 % margin (design notes, section 3); whole bench prints pre_release_us, first_slow_us and discard_period_us at every corner (the CI run of commit e57d69c)
   * - 23
     - Nodes float in power-down: 14 to 38 uA with EN low and SLOW toggling
     - serious
     - Mirror lines pulled to VDD by the bias block, N1 of the amplifier held at VDD, and the comparator's X node, the OTA's output and every ring stage held low by PD
     - whole bench prints idd_pd_ua (beside IBIAS) and slow_edges_pd at every corner (the CI run of commit e57d69c)
   * - 24
     - The trim range has 0.4 % of margin at ff_hot (code 0 at 2.009 us)
     - serious
     - Design aim of T(0) at least 2.10 us and T(31) at most 1.90 us in every sample at every corner and crossing, steps within 5 %
     - trim bench over 20 samples at tt (the CI run of commit e57d69c), at ss_cold and ff_hot and at the four crossings on commit 963dacf; lowest code 0 of 2.114 us and highest code 31 of 1.794 us, at the crossings (design notes, sections 2 and 4)
   * - 25
     - The loop-gain bench breaks the loop inside noise_amp, which an extracted netlist renumbers, and loads it with a hand copy of the comparator's pair
     - serious
     - R1's top is the pin FB, joined to OUT in edern_core; the loop is broken there and loaded by the threshold and comparator cells
     - amp_loop on the extracted amplifier in signoff/edern.toml and noise_amp_loop in signoff/noise_amp.toml; the open Miller capacitor fault fails the latter
   * - 26
     - The OTA mirror-diode fault can't fail ota_phase_margin, because a diode-loaded buffer has a loop gain near 1
     - serious
     - The fault is aimed at trim_code31 (VTRI then follows the capacitor with a gain near 0.55 and T_S grows) and at model_agreement, since the model has no OTA term
     - [[fault]] ota_mirror_diode_model (model_agreement) in signoff/edern.toml, caught by signoff run (the CI run of commit e57d69c); the entry on trim_code31 is not caught with the final OTA and stands in signoff/pending as a tool limit (design notes, 1.35)
   * - 27
     - The sampler-from-ring fault fails bit_bias only for a lopsided ring
     - serious
     - The fault is aimed at function_typical, since BIT then leaves the tff state
     - [[fault]] sampler_from_ring in signoff/edern.toml, caught by signoff run
   * - 28
     - The bit-test stretch row fails for an ideal source, since 180 P-values at 0.01 all pass only 16 % of the time
     - serious
     - A test passes at a corner by the proportion rule of NIST SP 800-22 section 4.2.1 (19 of 20 sequences), every P-value listed, and test_misses counts the test and corner pairs that fail it
     - tests/test_bit_tests.py, numpy's generator scored under both rules; model bench prints every P-value and test_misses at each corner
   * - 29
     - The largest trim step is a false edge: a meas with td returned a crossing before its own td, so trim_step read 4.98 % where the true worst step was 3.41 %
     - serious
     - Each code is timed from rising edges found by count alone, picked by time at least one expected period after the release, and each edge used is checked against the release and the waveform (design notes, 1.33)
     - trim bench at every corner with worst_step_code printed (the CI run of commit e57d69c); make datasheet-runs and the 20-sample runs at every corner and crossing on commit 963dacf
   * - 30
     - The DAC's unit matching rests on the continuous models, which mismatch vth0 alone (2.4 % a unit against 5.8 % on the binned models)
     - serious
     - Unit cut to I0/30 with I0 near 253 nA (design notes, 1.36); the binned-model estimate of the worst step is recorded
     - trim bench over 20 samples at tt (the CI run of commit e57d69c); make dac-mismatch on both model sets (design notes, 1.36)
   * - 31
     - The comparator pole of the jitter estimate and the model is a constant fitted once at tt on an earlier comparator
     - serious
     - The jitter and model benches fit the pole at their own corner from a block run of the comparator and print it
     - jitter.comparator_pole_mhz and model.comparator_pole_mhz at every corner (the CI run of commit e57d69c); pytest case on a known one-pole response
   * - 32
     - Analog controls are decoded from the state register, so a synthesised decode can glitch PRE high in the middle of a count
     - serious
     - BIAS_EN, PRE, CAL, RING_EN and CODE each come from a flip-flop
     - flow.unregistered_controls from the routed netlist (the CI run of commit e57d69c); the logic bench checks that the controls change only on CLK_REF edges (the CI run of commit e57d69c)
   * - 33
     - Nine single-line changes of the search pass the logic bench
     - serious
     - Cases count_saturated, code31_over, code31_under, code0_over, code0_under, stall_at_start and stall_in_warmup; a loop model with a settling lag; exact latencies; a reset test over the whole sequence
     - logic bench (the CI run of commit e57d69c); make logic-mutants on commit e57d69c (design notes, section 8)
   * - 34
     - Crossings, mismatch, seeded-noise and review-case records predate the final design
     - serious
     - Records rerun where the repair moves them, each naming its commit, and the rest marked as predating the change
     - design notes sections 3 to 7, each naming its run: make crossings (trim over 20 samples and start-up at every crossing) and make mismatch on the drawn loop (circuit and configuration of commit 6d88b67), make noise-check at tt, ss_cold and ff_hot on the same circuit (mean shift -0.98 to -1.16 %), make review-cases on commit 5e21853, start-up at the corners on commit 312d513; the seeded-noise check misses its comparator_pole row at tt and ff_hot (+21.9 and +21.6 %), listed in signoff/pending
   * - 35
     - The OTA fault's trim entry can't be caught once the faulted loop stops
     - minor
     - None in the design; the entry stays in signoff/pending as a tool limit, and the model_agreement entry stands in
     - faults check of the CI run of commit e57d69c
   * - 36
     - Supply current counts the bench's IBIAS, power-down current does not
     - minor
     - Both conventions are stated beside the figures, and the logic's current is given from the flow's power report
     - README.md section 1 and the datasheet's supply table
   * - 37
     - The noise-density plot aliases its period weight and omits the comparator pole
     - minor
     - The plot draws the weight's envelope times the comparator response
     - doc/noise_density.png, made by doc/plots.py from the run named on it
   * - 38
     - The narrower DAC range was cut from code 0's end, which would put code 0 near 1.95 us at a crossing
     - serious
     - I0 kept near 253 nA and the unit cut to I0/30 (design notes, 1.36)
     - trim bench over 20 samples at every corner and crossing on commit 963dacf (lowest code 0 2.114 us)
   * - 39
     - Drawing the loop hides the planted OTA fault, whose patch edits a schematic that no simulation then reads
     - serious
     - The slip is planted in layout/ota.tcl (built by make layout) with its two entries, and a second circuit fault that moves a model figure, the timing node's wiring estimate typed as 5 pF, is planted in spice/relax_loop.spice, which stays simulated (design notes, 1.42)
     - CI run of commit 225526e: ota_mirror_diode_model caught on model_agreement (48.3 to 49.0 %), vtri_wire_pico caught on model_agreement (46.5 to 51.2 %); the OTA entry on trim_code31 stays a 'tool:' row of signoff/pending (finding 35)
   * - 40
     - The health tests can't see the loss of the amplified noise
     - serious
     - A jitter test in edern_health: in RUN each slow period's CLK_REF count is compared with the one before it, and a block of 64 comparisons with fewer than 3 that differ by 2 or more raises HEALTH_FAIL; the floor comes from the model's period chain at sigma(T_S) = 2 T_F (design notes, section 9)
     - logic bench cases silent_loop (HEALTH_FAIL at the end of the first block, 0 hits) and jitter_40ns (3,124 blocks, no alarm, fewest hits 13), signoff sim on commit 5e21853; the model's health_alarms row at every corner (CI)
   * - 41
     - The CI budget still holds the first circuit's figures
     - minor
     - The CI time and busy CPU-minutes of the run that made the README's figures are recorded there, with the drawn loop's configuration and its extracted trim samples included
     - CI run of commit b5acbfc: 108 minutes on 8 cores and 425 CPU-minutes, with sweeps sharing the machine, over the 150 CPU-minute aim (design notes, 1.44; README section 1); the budget is not yet met
   * - 42
     - The supply table disagrees with its text
     - minor
     - The datasheet's supply table gives one figure a block: the analog budgets, the measured analog total and the logic's current from the flow's power report (258.5 uA at the fast corner with the health tests, design notes 1.45)
     - datasheet section 4; flow bench on the sources of commit 5e21853
   * - 43
     - The largest nominal step at ss_cold lies between codes 28 and 29, where codes 29 and 30 give nearly the same period
     - minor
     - Traced to the trim bench's false edge (design notes, 1.37)
     - make datasheet-runs on commit 963dacf: steps of 1.78 and 2.06 % from code 28 to 30 at ss_cold; make crossings on the drawn loop prints worst_step_code of every sample at every crossing, and none lies at codes 28 to 30 (design notes, section 4)
   * - 44
     - Mismatch samples at ff, -40 C count code 0 under 62 cycles and end in CAL_FAIL
     - blocking
     - Longer comparator loads and DAC copy, 45 um capacitor (design notes, 1.47)
     - make calibration on commit 3e59496 (design notes, section 10)
