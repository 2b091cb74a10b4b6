..
   =============================================================================
   datasheet.rst    Edern true random bit source datasheet
   =============================================================================

Edern true random bit source
============================

1. Description
--------------

Edern is a true random bit source for the cryptographic processor of a SKY130 smart-card chip. A relaxation oscillator with a period T_S of 2.0 us samples a current-starved ring oscillator of period T_F (about 20 ns) through a T flip-flop, and every rising edge of the slow clock delivers one raw bit. The thermal noise of a matched res_high_po pair, amplified 40 dB by a two-stage Miller amplifier, moves the threshold of the relaxation oscillator's Schmitt comparator, so each slow period carries a timing error several fast periods wide. This is the noise-enhanced jitter of M. Bucci et al., "A high-speed oscillator-based truly random number source for cryptographic applications on a smart card IC", IEEE Transactions on Computers, vol. 52, April 2003.

A 5-bit current DAC trims the charge pump of the relaxation loop. After enable, a successive-approximation search counts 32 MHz reference cycles over single slow periods and sets the code so that T_S is close to 2.0 us at every corner. The code is trimmed at the supply and temperature at EN release and then held, so T_S follows later changes of either, and taking EN low and high again repeats the search. The search, the start-up sequence, the health tests and the bit handshake are synthesisable SystemVerilog (edern_ctrl); every other block is a transistor-level circuit on the SKY130 PDK.

The block diagram below shows the signal path.

::

    VCM --[Rn1]--+ noise_amp (G = 100) --> threshold (HP 100 kHz, LP 4 MHz) --> VTH
    R1-R2 tap --[Rn2]--                    CAL: VTH held at VREF, VTHC = VREFQ
                                           run: VTHC = VTH            |
    IBIAS -> bias --> currents, VREF, VREFQ, VCM                       v VTHC
    CODE[4:0] -> idac -> charge_pump -> timing_cap (4.1 pF)    comparator --> SLOW
                                ^            |                      ^
                                | SLOW       '--> ota (buffer) -----' VTRI
    RING_EN -> ring (T_F) --> tff --> sampler (clocked by SLOW) --> SAMPLE
    edern_ctrl (CLK_REF 32 MHz): reset, search, CAL_FAIL, health tests, BIT and VALID

2. Ports
--------

The ports of the top level, edern_trng, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Port
     - Dir
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - in
     - 10 uA bias current from the chip, sunk by a diode-connected nfet
   * - CLK_REF
     - in
     - 32 MHz reference clock
   * - EN
     - in
     - High runs the IP. Low powers every block down and resets the logic asynchronously. EN must be held low while VDD ramps, because Edern has no power-on reset of its own
   * - MODE
     - in
     - Read once, on the first CLK_REF edge after EN release. Low: BIT carries every raw bit. High: BIT carries the XOR of two consecutive raw bits and VALID comes every second slow period
   * - BIT
     - out
     - Output bit, held until the next VALID
   * - VALID
     - out
     - One CLK_REF cycle for each new output bit; low while HEALTH_FAIL or CAL_FAIL is high
   * - READY
     - out
     - High once the first 1,024 raw bits after CAL_DONE have passed the health tests (section 9); falls with HEALTH_FAIL
   * - HEALTH_FAIL
     - out
     - High when a health test fails (section 9); held until EN falls
   * - CAL_DONE
     - out
     - High once the code is frozen and the ring runs
   * - CAL_FAIL
     - out
     - High when the search fails its range check or SLOW stops for 512 CLK_REF cycles; VALID then stays low until EN falls
   * - CODE[4:0]
     - out
     - DAC code found by the search

3. Operating conditions
-----------------------

Edern is specified over the conditions below. Corners are named as in the electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Process
     - VDD, temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V, 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V, -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V, 105 C
     - low

CLK_REF must be 32 MHz within the accuracy of the chip's reference, because the search counts 64 of its cycles per 2.0 us period. IBIAS must be 10 uA.

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification at each corner, with the source of its figure. The figures come from the CI run of commit b5acbfc with HOME empty on a clean clone. The five cells of the relaxation loop and the noise amplifier are drawn, and their extracted netlists replace their schematics in every bench; "mixed" marks a bench that also holds the schematic cells (bias, threshold, ring, tff, sampler). Trim rows give the worst of 20 fixed-seed mismatch samples at tt. The supply current includes the bench's 10 uA IBIAS source and excludes the logic, whose flow power report gives 242.1 uA at the fast corner (the supply table below); the power-down current of section 11 has IBIAS subtracted. A figure in parentheses is printed where its row is not judged. The loop's own configuration (signoff/relax_loop.toml) judges trim_code31 again on the five extracted cells alone: 1.567 us at most over the 20 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 33

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - function_typical
     - whole.bits >= 4
     - 6
     - -
     - -
     - mixed (drawn loop and amplifier, other cells schematic), logic in d_cosim
   * - function_corners
     - whole.bits >= 4
     - 6
     - 6
     - 6
     - mixed, logic in d_cosim
   * - jitter_ratio
     - sigma(T_S)/T_F >= 2
     - 4.92
     - 4.31
     - 5.11
     - .noise estimate, mixed
   * - calibrated_period
     - 1.84 to 2.16 us
     - 1.973
     - 2.017
     - 1.988
     - mixed, with the search (codes 17, 16, 15)
   * - first_bit
     - <= 40 us
     - 32.53
     - 32.66
     - 33.44
     - mixed
   * - trim_code0
     - >= 2.0 us
     - 2.661
     - -
     - -
     - extracted relaxation loop
   * - trim_code31
     - <= 2.0 us
     - 1.567
     - -
     - -
     - extracted relaxation loop
   * - trim_step
     - <= 5 %
     - 2.89
     - -
     - -
     - extracted relaxation loop
   * - amp_phase_margin (edern)
     - >= 55 deg
     - 80.5
     - 80.7
     - 81.3
     - extracted amplifier with the threshold (schematic) and comparator (extracted) cells
   * - amp_phase_margin (noise_amp)
     - >= 55 deg
     - 81.4
     - 80.9
     - 82.9
     - extracted amplifier with a kit-device load
   * - supply_current
     - <= 600 uA
     - 198.0
     - (181.3)
     - (218.1)
     - mixed, logic excluded, the bench's 10 uA IBIAS included
   * - bit_bias
     - <= 0.005
     - 0.00063
     - 0.00103
     - 0.00074
     - model, 200,000 bits
   * - model_agreement
     - <= 5 %
     - 1.66
     - 1.50
     - 3.16
     - model against the transistor loop (mixed)
   * - ota_phase_margin
     - >= 55 deg
     - 61.4
     - 63.1
     - 60.6
     - extracted OTA, comparator and capacitor
   * - logic_bench
     - 0 failures
     - 0
     - -
     - -
     - Icarus, RTL
   * - logic_reset
     - 0 unknowns
     - 0
     - -
     - -
     - Icarus, RTL
   * - flow_setup
     - >= 0 ns
     - 16.37
     - -
     - -
     - OpenROAD, slow and fast Liberty, 5 % derate
   * - flow_hold
     - >= 0 ns
     - 0.135
     - -
     - -
     - OpenROAD, slow and fast Liberty, 5 % derate
   * - flow_routing
     - 0 violations
     - 0
     - -
     - -
     - OpenROAD, detailed route and antenna
   * - flow_controls (the project's own row)
     - 0 controls
     - 0
     - -
     - -
     - OpenROAD, routed netlist
   * - jitter_ratio_stretch
     - >= 4 (stretch)
     - 4.92
     - 4.31
     - 5.11
     - .noise estimate
   * - bit_tests
     - 0 misses (stretch)
     - 0
     - 1
     - 0
     - model, 20 sequences of 10,000 bits; missed at ss_cold, the runs test (section 8)
   * - health_alarms (the project's own row)
     - 0 alarms
     - 0
     - 0
     - 0
     - model, 200,000 bits, the three health tests
   * - min_entropy (the project's own row)
     - >= 0.8 bit
     - 0.998
     - 0.996
     - 0.995
     - model, 200,000 bits, Markov estimate
   * - whole_health (the project's own row)
     - HEALTH_FAIL low
     - 0
     - 0
     - 0
     - mixed, logic in d_cosim, MODE low

The supply current of each block is given in the table below. The analog figures are the design budgets at typical, because the blocks share VDD in every bench and no bench measures them one by one. The measured total of the analog circuit is whole.idd_ua (198.0 uA at tt, with the bench's 10 uA IBIAS and the standard-cell buffers), and the logic's figure is the flow's power report at 32 MHz at its fast corner, both from the CI run of commit b5acbfc. An earlier flow run, on the sources of commit 5e21853 with the shorter wait, gave 258.5 uA at the fast corner and 218 uA at the slow one. Together they stay under the specification's 0.6 mA at typical.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Current (uA)
     - Source
   * - bias
     - 32
     - budget
   * - noise_amp
     - 100
     - budget
   * - comparator
     - 25
     - budget
   * - ota
     - 10
     - budget
   * - charge_pump
     - 1
     - budget
   * - idac
     - 1.6
     - budget
   * - ring
     - 30
     - budget
   * - tff
     - 10
     - budget
   * - sampler
     - 2
     - budget
   * - analog total, measured
     - 198.0
     - whole.idd_ua at tt, IBIAS included
   * - edern_ctrl
     - 242.1
     - flow power report, fast corner (ff, -40 C, 1.95 V), default switching activity

The plot below shows T_S against the DAC code at each corner, nominal, from the trim bench of `make datasheet-runs` on commit 3e59496, on the drawn and extracted loop. The grey band is the calibrated-period limit of 1.84 to 2.16 us. Code 0 gives 2.790 / 2.738 / 2.712 us and code 31 1.508 / 1.472 / 1.482 us at tt / ss_cold / ff_hot, and the largest nominal step is 3.01 %, 2.62 % and 2.56 %. Over 20 mismatch samples at tt the largest step is 2.89 % (CI run of commit b5acbfc). The crossings over 20 samples each are in design notes section 4. The 20-sample runs at ss_cold and ff_hot and the DC estimate on the kit's binned models (worst step of 40 samples at 4.03 % from the ramp alone, design notes 1.36) were made on the schematic loop and were not run again.

The search raises CAL_FAIL when code 0 counts fewer than 62 CLK_REF cycles or code 31 more than 66. Over 20 mismatch samples at each corner, at each crossing and at ff, -40 C with 1.98 and 1.62 V, the loop in calibration mode, with the bias cell and the threshold as placed in edern_core, gives code 0 at least 2.198 us (ff, 1.98 V, -40 C) and code 31 at most 1.814 us (ss, 1.62 V, 105 C), 13.4 % and 12.0 % inside those bounds, and the whole circuit at ff, 1.98 V, -40 C calibrates on both mismatch samples that were run (`make calibration` on commit 3e59496's circuit, design notes section 10).

.. image:: ts_vs_code.png
   :width: 80 %

5. Start-up sequence
--------------------

EN is Edern's reset. While EN is low every block is powered down, PRE holds the timing capacitor at VREF, CAL holds the threshold at VREF and VREFQ, CODE is 16 and RING_EN is low. The sequence below then runs from the rising edge of EN.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Step
     - Action
     - Duration
   * - 1
     - EN passes two CLK_REF flip-flops; BIAS_EN rises and the references, the amplifier and the pump current settle
     - 3 + 352 CLK_REF cycles (11.1 us)
   * - 2
     - PRE is released; the first ramp from VREF ends on a rising SLOW edge, which is discarded, and the count of code 16 starts on the next one
     - about 1.3 us + T_S
   * - 3
     - Five successive-approximation trials from bit 4 down to bit 0. Code 16 is counted between the second and third rising edges; each later trial bit is set on the edge that ends a count, and the full period from the next opposite edge is counted. A bit is kept when its count is at least 64, and the count saturates at 127
     - 7 T_S
   * - 4
     - Only when the search ends at code 0 or 31: one more full period at that code. CAL_FAIL rises at code 0 under 62 counts and at code 31 over 66
     - 1.5 T_S
   * - 5
     - CODE is frozen and held until EN falls, CAL falls, RING_EN and CAL_DONE rise. From here T_S follows the supply and temperature, and only EN taken low and high again trims it anew
     - one CLK_REF cycle
   * - 6
     - The first valid bit comes from the second rising SLOW edge after RING_EN, read three CLK_REF cycles after the synchronised edge; then one bit per slow period
     - about 2 T_S
   * - 7
     - READY rises on the 1,024th raw bit if no health test has failed
     - 1,023 T_S (2.05 ms)

With CODE held, T_S moves with temperature because the comparator's hysteresis rises with it while the pump current, taken from IBIAS, does not. At a fixed code T_S is 17 to 20 % longer at 105 C than at -40 C, and about 3 % longer at 1.62 V than at 1.98 V at ff, -40 C (the loop in calibration mode without mismatch on commit 3e59496, design notes section 10). A search made cold can therefore leave T_S above the 1.84 to 2.16 us of the calibrated period once the chip is hot, and the bit rate lower by about a sixth, so an application that needs the rate within 8 % should take EN low and high again after a large change of temperature.

In the CI run of commit b5acbfc the first valid bit came 32.53, 32.66 and 33.44 us after EN at tt, ss_cold and ff_hot, against the 40 us limit, and the search ended at codes 17, 16 and 15. A search that ends at code 0 or 31 adds about 1.5 T_S. The logic bench's worst first bit with T(16) = 2.84 us is 38.4 us, with its loop model lengthening the first period after PRE release and each period in which the code changes by a third (design notes, section 8).

The search ends on the largest code whose period counts at least 64, so the residual is one-sided, from -1.6 % to the largest step of the DAC. During calibration the comparator takes its threshold from VREFQ, which no amplifier drives, so the counts see only the loop's own noise. CAL_FAIL also rises when no SLOW edge comes within 512 CLK_REF cycles at any time after PRE is released.

The plot below shows the capacitor voltage VTRI, the DAC code and the control levels of one start-up at tt, from the whole bench of the CI run of commit b5acbfc. The CODE trace is read from the five code lines, so a change of several bits can show a brief intermediate code where the lines' buffers differ by a few nanoseconds.

.. image:: startup.png
   :width: 80 %

6. Jitter
---------

The period jitter sigma(T_S) is the integral of the noise density at the comparator's threshold input VTHC, weighted by the period's response to threshold noise and by the comparator's own pole, which the bench fits at its corner from a threshold-step run of the comparator (edern/jitter.py, edern/comparator_pole.py), and divided by the triangle's slope. The density comes from ngspice's .noise analysis of edern_core with the control pins at their run-mode levels, and the slope from a transient of the loop. This is an estimate, because ngspice devices are silent in transient and ngspice has no periodic noise analysis, so no simulation of the running circuit shows the jitter itself. A seeded-noise transient of the relaxation loop, with a bench source that reproduces the .noise density at VTHC, agreed with the estimate within 2.3 %, 5.7 % and 7.2 % in run mode and within 9.3 %, 1.2 % and 0.3 % in calibration mode at tt, ss_cold and ff_hot, on the drawn loop with the block run's pole (design notes, section 5). The same runs fit the comparator pole from a white-noise transient about a fifth lower than the block run at tt and ff_hot, outside that check's own 20 % bar. That check ran on the comparator of commit 312d513, before the longer loads of design notes 1.47 lowered the fitted pole to 1.40 to 1.52 MHz, and was not run again.

The plot below shows the noise density at VTHC in run mode and in calibration mode, with the envelope of the period weight for T_S = 2.0 us times the comparator's fitted response, from the jitter bench of the CI run of commit b5acbfc at tt. In calibration mode the comparator takes VREFQ, so the amplified noise stays out of the counts.

.. image:: noise_density.png
   :width: 80 %

7. Model
--------

The model (edern/model.py) computes T_S from block figures without simulating the loop. The pump's up and down currents follow the DAC law I(code) = I0 + ILSB (16 b4 + (1 + 0.5 b4) CODE[3:0]), fitted to DC runs at codes 0, 1, 15, 16 and 31 with the pump's output held at VREFQ. With the ramp slopes s = I/C, the comparator's static window VH, its delays t_up and t_down at each slope and the charges q_top and q_bottom that the pump injects at each SLOW edge, one period is::

    T_S = VH (1/s_up + 1/s_down) + t_up (1 + s_up/s_down) + t_down (1 + s_down/s_up) + q_top/I_down + q_bottom/I_up

The comparator is characterised alone on slow triangles at three slopes, and its switching level is fitted as V0 + a s + k sqrt(s). The OTA is taken as an ideal unity buffer, so the model has no OTA term, and an OTA fault shows as a disagreement. The model then runs the search on its T(code) with the count quantisation of 31.25 ns, adds the first-order noise shift of the mean, takes sigma(T_S) from the jitter integral of section 6, and draws raw bits by sampling a tff wave of period 2 T_F and the measured sampled duty at a phase that advances by T_S plus Gaussian jitter every period.

Every parameter comes from short block runs that the model bench (edern/model_bench.py) makes at the corner. The table below gives them from one run of the bench at each corner (the CI run of commit b5acbfc). The parameters down to the sampled duty are figures of transistor block runs, on the extracted netlists of the drawn cells (DAC, pump, capacitor, comparator) and the schematics of the others, the rows from the code onwards are the model's, and the transistor loop T_S is a transient of the relaxation loop, drawn and extracted, inside edern_core at the model's code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - I0 (uA)
     - 0.3138
     - 0.3017
     - 0.3169
   * - ILSB (nA)
     - 10.249
     - 9.824
     - 10.363
   * - C (pF)
     - 4.314
     - 4.803
     - 3.849
   * - VH, static (mV)
     - 60.4
     - 55.8
     - 58.9
   * - delay at the working slope (ns)
     - 203.8
     - 187.7
     - 220.8
   * - comparator pole, fitted (MHz)
     - 1.45
     - 1.52
     - 1.38
   * - q_top (fC)
     - 27.53
     - 21.32
     - 33.99
   * - q_bottom (fC)
     - 10.25
     - 9.15
     - 12.30
   * - T_F (ns)
     - 20.03
     - 23.23
     - 19.29
   * - sampled duty
     - 0.50080
     - 0.50054
     - 0.50058
   * - code picked by the model's search
     - 16
     - 16
     - 13
   * - model T_S (us)
     - 1.9850
     - 1.9864
     - 1.9895
   * - transistor loop T_S (us)
     - 2.0186
     - 2.0167
     - 2.0544
   * - ts_error_pct (%)
     - 1.66
     - 1.50
     - 3.16
   * - noise shift of the mean (%)
     - -0.00005
     - -0.00004
     - -0.00012
   * - sigma(T_S) (ns)
     - 98.5
     - 100.2
     - 102.1
   * - p1_bias
     - 0.00063
     - 0.00103
     - 0.00073
   * - test_misses
     - 0
     - 1
     - 0

The model's T_S at the code that its search picks agrees with a transistor transient of the relaxation loop at that code within the specification's 5 %. 200,000 raw bits with a fixed seed give |p(1) - 0.5| of at most 0.00161 (at ff_hot), against 0.005, where the model's own sampling sigma is 0.0011.

8. Bit tests
------------

The frequency (monobit) test, the frequency test within a block (M = 128) and the runs test of NIST SP 800-22, sections 2.1 to 2.3, are implemented in edern/bit_tests.py and checked against the worked examples of that document. At each corner the model bench runs them on 20 sequences of 10,000 model bits and prints every P-value. A test passes at a corner when at least 19 of the 20 sequences give a P-value of at least 0.01, the proportion rule of NIST SP 800-22 section 4.2.1, because an ideal source misses one of 180 single P-values at 0.01 five times in six. In the CI run of commit b5acbfc every test passed the proportion rule at tt and ff_hot. At ss_cold the runs test gave P-values of 0.0046 and 0.0040 on 2 of the 20 sequences, so model.test_misses is 1 there, a miss of the stretch row that stands in signoff/pending. For independent bits, two or more of 20 P-values under 0.01 come with a probability of 1.7 % (computed from the binomial law with n = 20 and p = 0.01, not simulated); the cause of this miss was not traced.

These tests run on model bits, not on bits from the transistor circuit, whose transient delivers about ten bits a run. They check the model's bit path (duty, phase and jitter) and are not a certification of the source's entropy.

9. Health tests and output mode
-------------------------------

edern_ctrl runs three continuous health tests on the raw bits and the slow periods, from the first raw bit that VALID would mark, whatever the level of MODE. They are set for a claimed min-entropy of H = 0.8 bit a raw bit and a false alarm of alpha = 2^-30 a test, and their cutoffs, computed by the model from the definitions below, are parameters of the RTL. The table below gives each test, its rule, its cutoff, its false-alarm rate on a good source and what it detects.

.. list-table::
   :header-rows: 1
   :widths: 16 32 12 20 20

   * - Test
     - Rule
     - Cutoff
     - False alarm
     - Detects
   * - Repetition count (NIST SP 800-90B section 4.4.1)
     - a run of C equal raw bits fails
     - C = 39
     - 2^-30 a run at H = 0.8; about once in 2^38 bits (six days at 500,000 bits a second) for an unbiased source
     - a stuck BIT, a stopped ring, a sampler that no longer samples
   * - Adaptive proportion (section 4.4.2)
     - in each window of 1,024 raw bits, the first bit's value seen C times or more fails
     - C = 683
     - 7.8e-10 a window at H = 0.8; 2.7e-27 a window for an unbiased source
     - a strong bias (p(1) = 0.75 fails most windows)
   * - Jitter (source-specific, section 4.3)
     - in RUN the CLK_REF count of every slow period is compared with the one before it; a block of 64 comparisons with fewer than F that differ by 2 or more fails
     - F = 3
     - 4.4e-10 a block at sigma(T_S) = 2 T_F, the specification's floor; far less at the model's 130 ns
     - lost amplified noise: a dead amplifier, an open coupling capacitor, CAL stuck high (1.3 ns of jitter gives 0 hits)

The first two tests can't see the loss of the amplified noise. With only the reference's 1.3 ns of jitter T_S is about 51 tff periods, the sampled phase drifts by a twentieth of a period a bit, and the raw bits come in runs of about ten, which pass both. The jitter test covers that case, and the watchdog's CAL_FAIL covers a stopped loop.

READY rises when the first 1,024 raw bits after CAL_DONE have passed the tests, the start-up test of SP 800-90B section 4.3. That is 1,025 slow periods after CAL_DONE, about 2.05 ms, or 2.08 ms after EN with the first valid bit at 32.7 us. HEALTH_FAIL rises on any failure before or after READY, and holds until EN falls. While it is high VALID stays low and READY is low, and the bit that failed is not delivered. BIT and VALID flow from the first valid bit, so a consumer that needs bits that have passed the start-up test waits for READY.

MODE is read once at EN release. With MODE low BIT carries every raw bit, which is how the rows of section 4 are judged. With MODE high BIT carries the XOR of two consecutive raw bits and VALID comes every second slow period, so a raw bias e becomes 2 e^2 at half the rate.

10. Layout
----------

Six cells are drawn by Magic Tcl scripts (layout/CELL.tcl) from the PDK's own device generators, with the drawing primitives of layout/primitives.tcl. Each has zero DRC errors in KLayout's and Magic's decks and matches its schematic in LVS, and its extracted netlist, with capacitance only, replaces the schematic in every bench of every sign-off configuration. The table below gives each cell's size and area (signoff's area figure, CI run of commit b5acbfc).

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 46

   * - Cell
     - Size (um)
     - Area (um2)
     - Matching
   * - noise_amp
     - 73.21 x 74.79
     - 5475
     - Rn1 and Rn2 interleaved ABBA with a dummy at each end, input pair a common-centroid quad with dummies
   * - idac
     - 179.37 x 96.85
     - 17371
     - 189 units (1.5/6 um) in one 21 by 9 array, every bit, the half-weight extension, I0 and the reference diode point-symmetric about the centre, a border of dummy units and one substrate ring
   * - charge_pump
     - 174.09 x 20.45
     - 3559
     - up mirror (three devices) and down mirror (two devices) each as two rows of 1 um fingers mirrored about the centre, with dummies, in one ring each
   * - timing_cap
     - 46.86 x 45.40
     - 2127
     - one 45 um cap_mim_m3_1 plate, bottom plate (metal3) on the BOT pin, joined to VSS
   * - ota
     - 97.77 x 21.99
     - 2149
     - pair ABBAABBA with dummies in its own TAIL well and ring, mirror interdigitated ABBA with dummies in one substrate ring
   * - comparator
     - 61.09 x 29.32
     - 1791
     - pair ABBA with dummies in its own TAIL well, cross-coupled and diode loads common-centroid with dummies in one ring, output mirrors likewise

The five cells of the relaxation loop take 26997 um2 together; they are not yet placed as one block. Their own configuration, signoff/relax_loop.toml, judges trim_code31 on the five extracted cells alone. The plots below are drawn by `make layout-png` from the built layouts.

.. image:: noise_amp_layout.png
   :width: 50 %

.. image:: idac_layout.png
   :width: 80 %

.. image:: charge_pump_layout.png
   :width: 80 %

.. image:: timing_cap_layout.png
   :width: 40 %

.. image:: ota_layout.png
   :width: 80 %

.. image:: comparator_layout.png
   :width: 60 %

11. Not covered
---------------

The items below are not covered by a measured figure.

- The jitter is an estimate from .noise (section 6). The model's first-order noise shift of the mean (-0.00004 % to -0.00012 % with the fitted comparator pole, CI run of commit b5acbfc) is far smaller than the -0.98 % to -1.16 % that the seeded-noise transient gives on the drawn loop at the three corners (design notes, section 5), so the model's mean T_S carries about 1 % of error from the noise that it does not model.
- The logic's supply current is not in the supply-current figure, because the logic runs in d_cosim. It comes from the flow's power report (section 4), in which about 85 % is the clock tree and the flip-flops' clock pins.
- With EN low the whole circuit draws 0.022 uA beside IBIAS at tt and 0.013 uA at ss_cold but 2.8 uA at ff_hot, above the design aim of 1 uA. No row limits it.
- The noise amplifier and the five cells of the relaxation loop are drawn, each on its own. The bias, threshold, ring, tff and sampler cells are simulated from their schematics with estimated wire capacitance, the wiring between cells is an estimate in edern_core and relax_loop, and the flow's layout of edern_ctrl was not checked by a DRC or LVS deck.
- Mismatch is run on the trim rows (20 samples at tt in CI), and outside CI on amp_loop and jitter. The whole circuit is run without mismatch.
- The crossings (ss at 105 C, ff at 1.62 V and 105 C, and each process with the other passive corner), with the trim bench over 20 samples, and the mismatch sweeps of amp_loop and jitter are run outside CI by make targets; their last runs, on the drawn loop, met every row (design notes, sections 4 and 6).
- Edern has no power-on reset. Its only post-processing is the XOR of raw-bit pairs selected by MODE.
