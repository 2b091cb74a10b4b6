..
   =============================================================================
   design_review.rst    faults found in the plan, their fixes and tests
   =============================================================================

Edern design review
===================

1. Findings
-----------

The plan of Edern was read against the specification before design work, by readers with no part in it, and again after its first fixes. Each finding below was a case worked through the plan that failed. The table gives the case, its severity, the fix now in the design and the bench or run that covers it. A "not built" entry names a part that stands in signoff/pending. The cases of the second reading of the plan (CAL_FAIL at codes 0 and 31, the whole-circuit rows passing with the ring stopped or the noise shorted, and noise in the calibration counts) are findings 14 to 16. Finding 20 came later, from the first run of the whole bench, and changed the DAC that the plan sized. Findings 21 to 25 came from the review of the first circuit, read as netlists and waveforms and run on a clean clone, and findings 26 to 28 from a reading of the plan for the second and third releases.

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
     - amp_loop prints out_dc_v and vth_dc_v at every corner; make mismatch runs amp_loop and jitter over 20 samples at tt (design notes, section 6); whole bench
   * - 2
     - One-period SAR counts carry the jitter
     - serious
     - CAL shorts VTH to VREF during the search
     - logic bench (tests/logic), searches over 1,000 seeds of 5 ns count jitter at T(16) of 1.25, 2.0 and 2.84 us, with the residual printed (design notes, section 8); whole bench with the search at every corner
   * - 3
     - PMOS input pairs lack headroom at ss_cold
     - serious
     - Loop input pairs are pfet_01v8_lvt, VREF = 0.28 VDD
     - ota_loop and loop at ss_cold; make crossings at the four crossings (design notes, section 4), where the comparator's pair was found in triode at ff, 1.62 V, 105 C and mended (design notes, 1.21)
   * - 4
     - Jitter formula and T_S miss the fast-noise and delay terms
     - serious
     - Two poles in the noise path, T_S = 2 (VH/s + 2 t_d); the estimate weights the noise by the comparator's own input pole (4.4 MHz), which the seeded-noise transient showed
     - jitter bench; make noise-check, the seeded-noise transient of the loop over 300 periods at tt against the estimate (design notes, section 5), which added the comparator pole to the estimate
   * - 5
     - Whole bench stops before the first bit can come
     - serious
     - Stop at EN + 50 us, window end printed
     - whole bench prints stop_us and window_end_us
   * - 6
     - Start-up budget omits the first ramp and the reset code
     - serious
     - PRE holds the capacitor at VREF while EN is low, CODE resets to 16
     - whole bench first_bit_us
   * - 7
     - DAC unit mismatch breaks the step limit at the carry
     - serious
     - Steered unit cells, sigma(unit) under 3 %
     - trim bench over 20 samples, worst_step_code printed
   * - 8
     - Trim range used up by the corners
     - serious
     - Low bits weigh 1.5 with bit 4 set
     - trim bench; ss and 105 C crossing not built
   * - 9
     - Calibration residual one-sided, noise shifts the mean
     - serious
     - Bit kept at a count of 64 or more; two-pole noise path
     - make noise-check prints the shift of mean T_S when the noise reaches the threshold (design notes, section 5); the SAR and the model are not built
   * - 10
     - T flip-flop duty budget twice the bit-bias limit
     - serious
     - Complementary tff outputs and a symmetric sampler, 80 ps in all
     - duty bench at every corner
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
     - whole bench bits; jitter bench on edern_core; make review-cases runs copies with RING_EN inverted and with the sampler's data tied low (design notes, section 7); logic bench checks CAL, PRE, RING_EN and BIAS_EN at their run-mode levels on every cycle while bits flow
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
     - whole bench; tests/test_whole.py (stuck BIT high and low); make review-cases, sampler's data tied low (design notes, section 7)
   * - 19
     - CAL swapped between the logic and the analog top passes every row
     - serious
     - whole.bits is zero unless CAL, PRE, RING_EN and BIAS_EN stand at run-mode levels at edern_core's pins through the bit window
     - whole bench; tests/test_whole.py (CAL left high); make review-cases, CAL and CAL_DONE swapped, and CAL inverted in the jitter bench (design notes, section 7)
   * - 20
     - The DAC's 10 nA units, sized for sigma under 3 %, load the reference with about 17 pF of gate, so from power-down the reference needs about 50 us against the 64-cycle settling of the sequence (found in the whole bench at tt)
     - blocking
     - The reference takes the whole 1 uA of IB into a diode of 104 unit fingers, and the units are 1.5/6 um (estimated sigma 2.4 %); the gate line settles about 3 us after BIAS_EN
     - whole bench at every corner; trim bench over 20 samples at every corner
   * - 21
     - CI passes only in the checkout where it was written, because three benches include netlists by an absolute path
     - blocking
     - No deck includes what signoff supplies; other project files are reached through $ROOT
     - .ci/run on a clean clone in a fresh folder with an empty HOME
   * - 22
     - PRE is released 2.0 us after EN, before VREF (2.07 us at ss_cold) and the pump current settle, so the discarded period at ff_hot is 1.994 us against 1.496 us steady
     - serious
     - The sequencer waits 320 CLK_REF cycles (10.1 us after EN); the worst settling, the down current of the pump at ss_cold and at ss with the passives low, is 7.12 us
     - startup bench at every corner (and at the crossings by make crossings) prints each settling time beside the wait; whole bench prints pre_release_us, first_slow_us and discard_period_us
   * - 23
     - Nodes float in power-down: 14 to 38 uA with EN low and SLOW toggling
     - serious
     - Mirror lines pulled to VDD by the bias block, N1 of the amplifier held at VDD, and the comparator's X node, the OTA's output and every ring stage held low by PD
     - whole bench prints idd_pd_ua (beside IBIAS) and slow_edges_pd at every corner
   * - 24
     - The trim range has 0.4 % of margin at ff_hot (code 0 at 2.009 us)
     - serious
     - Design aim of T(0) at least 2.10 us and T(31) at most 1.90 us in every sample at every corner and crossing, steps within 5 %
     - trim bench over 20 samples at each corner, and at the crossings by make crossings
   * - 25
     - The loop-gain bench breaks the loop inside noise_amp, which an extracted netlist renumbers, and loads it with a hand copy of the comparator's pair
     - serious
     - R1's top is the pin FB, joined to OUT in edern_core; the loop is broken there and loaded by the threshold and comparator cells
     - amp_loop on the extracted amplifier in signoff/edern.toml and noise_amp_loop in signoff/noise_amp.toml; the open Miller capacitor fault fails the latter
   * - 26
     - The OTA mirror-diode fault can't fail ota_phase_margin, because a diode-loaded buffer has a loop gain near 1
     - serious
     - The fault is aimed at trim_code31 (VTRI then follows the capacitor with a gain near 0.55 and T_S grows) and at model_agreement, since the model has no OTA term
     - [[fault]] ota_mirror_diode_model (model_agreement) in signoff/edern.toml, caught by signoff run; the entry on trim_code31 is not caught with the final OTA and stands in signoff/pending (design notes, 1.35)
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
