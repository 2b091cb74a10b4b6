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
   The whole bench at tt stopped 10 ns into the run with "timestep too small" on the supply branch. The reference clock had started while VDD was still at 36 mV of its ramp. The clock now starts 1 us after the ramp ends, while EN is still low, and the failure is gone. Its exact mechanism was not traced.

1.2 Amplifier gain read as 19.8 dB
   The first amp_loop bench measured 19.8 dB of closed-loop gain with a 10 MHz bandwidth. Its test current went into the non-inverting input and flowed through Rn1 into VCM, whose source resistance is tens of kilohms, so VCM followed the input. The bench now drives the input through a copy of Rn1 in series with a source, and the amplifier measures 41 dB.

1.3 Tian break left a second feedback path closed
   Breaking the loop at the inverting input gave 0.3 dB of DC loop gain. A second path runs from the output through R1 into VCM and back through Rn1 to the non-inverting input. The loop is now broken inside R1, where both paths start.

1.4 Amplifier loads without headroom
   The mirror-load node of the first cut sat at 0.57 V at tt. pfet_01v8 has a threshold near 1.0 V in these models, so a 10 uA diode needs about 1.2 V and the input pair would collapse at ss_cold. The loads and output device are pfet_01v8_lvt and the input pair nfet_01v8_lvt.

1.5 References settled in 3.2 us
   VCM and VREF took 3.2 us to settle after EN. While the amplifier was off its low output pulled VCM down through R1 and R2, and its overshoot at turn-on kicked VREF through the 5 pF coupling capacitor, which CAL ties to VREF. The string now carries 15 uA, with 1 pF on VCM and VREF and lvt pfets in the transmission gates. VREF settles in 1.76 us at tt and 2.07 us at ss_cold (0.5 % band), so the bias block draws about 41 uA against the 32 uA planned.

1.6 Noise vectors read wrongly
   The first .noise figures were wrong or missing. ngspice's onoise_spectrum is already in V/rtHz, a save list drops the noise vectors, and after the analysis the current plot is the integrated one. The benches now take no square root, run .noise before any save, and select the spectrum plot.

1.7 Deck temperature overrode the corner
   A `.temp 27` line in a deck held every corner at 27 C. It was removed, so the corner's temperature applies.

1.8 BSIM4 fatal error in the comparator tail
   The comparator's tail (pfet_01v8, L = 1 um, 1 um fingers) stopped ngspice with negative u0, vsat and pclm. That size lies on a bin corner of the kit's continuous models. Every finger now lies inside a bin, away from W of 0.55, 1, 3, 5 and 7 um and L of 0.5, 1, 2, 4 and 8 um.

1.9 Hysteresis too wide
   A cross-coupled to diode ratio of 2 gave VH = 110 mV, because the pair runs in moderate inversion. A ratio of 1.65 gives a 79 mV swing at tt and 72 to 73 mV at the corners.

1.10 Trim steps of 28 %
   The first trim deck reported steps of 28 % at tt. The comparator flips at the operating point or as PRE lets go, and that edge was taken as the first of a period. Edges earlier than PRE release plus 0.15 of the expected period are now ignored.

1.11 Ring current halved
   The first ring mirrored its IB input one to one, so at the 5 uA that the bias block gives T_F would have doubled. The starving pfets and the bias copy are now twice the IB diode, giving 10 uA a stage.

1.12 Sampled duty 0.2 % high
   The sampled duty error was +0.20 % at tt and +0.26 % at ss_cold. QB came one inverter after the tff's internal node and Q two, so both outputs were low at the rising data edge and the sampler decided late. A pass gate now delays QB by the same two stages, leaving +0.03 to +0.09 %.

1.13 DAC reference took 50 us to start
   In the whole bench the relaxation loop never turned after PRE released. The DAC's reference node NREF drives about 17 pF of unit gates (40 units and I0 at L = 16 um) from a 0.22 uA copy, so from power-down it needed about 50 us to reach 0.45 V, against 2 us allowed. The jitter bench had not shown it, because its operating point starts the reference settled.
   The DAC reference is now fed by a copy of the whole 1 uA of IB (MPR of four fingers like MPD) into a diode of 104 unit fingers, and the units are 1.5/6 um instead of 1.5/16 um. The gate line then settles about 3 us after BIAS_EN at tt, before the first counted period. The units' estimated sigma rises from 1.5 % to about 2.4 %, inside the 3 % that the step limit allows. The trim rows were run again on this DAC (section 2).

1.14 Stacked DAC sinks slowed the start further
   A DAC with every sink as a series pair of 1.5/16 um devices met the trim rows at every corner (code 0 at ff_hot no lower than 2.117 us), but its gate line needed more than 50 us to settle after BIAS_EN. It was set aside for the design of section 1.13, because the whole circuit must deliver bits within 40 us of EN.

1.15 Scratch decks stopped with BSIM4 fatal errors
   Decks run with plain ngspice outside signoff stopped with "Vsat is not positive" on pfets that signoff simulates without complaint. signoff starts ngspice with its own start-up file (ngbehavior=hsa, model checks off). Scratch runs now use a copy of that file.

1.16 Benches held the checkout's own paths
   `signoff run` on a clean clone in another folder ended SIGNOFF FAIL on amp_phase_margin, because amp_loop.sp, duty.sp and ring_tb.sp included the netlists and the kit's library by the absolute path of the checkout where they were written. Those lines are gone, since signoff supplies models and cells, and other project files are reached through $ROOT.

1.17 Loop-gain bench reached inside the amplifier
   amp_loop broke the loop by altering R1 and Rn1 inside noise_amp, which an extracted netlist renumbers, and loaded the amplifier with a hand copy of the comparator's pair at other sizes. R1's top is now the pin FB, joined to OUT in edern_core, so the loop is broken at the cell's pins, and the load is the threshold and comparator cells themselves. The closed-loop gain figure needed a source inside the cell and was dropped from the bench. The phase margin moved from 82.3 to 81.8 deg at tt on the schematic (`signoff sim signoff/edern.toml amp_loop --corner tt`).

1.18 Nodes floated in power-down
   With EN low and VDD settled the whole bench drew 14 to 38 uA over the corners, 10 uA of it the bench's IBIAS, and SLOW toggled. The bias block only pulled the nfet mirror gates low, so every pfet diode of the blocks drifted, N1 of the amplifier could turn its 60 um output device on into R1 and the string, the comparator's X node and the ring's stages floated, and so did the OTA's output. The bias block now pulls each mirror line to VDD while EN is low, noise_amp holds N1 at VDD, and a power-down signal PD (an inverter on BIAS_EN in edern_core) holds the comparator's X node, the OTA's output and every ring stage low. Gate nodes are then at a rail or on a diode at zero current; the diffusion nodes inside stacks of two off devices stay at leakage levels and drive no gate. A scratch transient of edern_core with BIAS_EN low gave 0.19 uA beside IBIAS at tt.

1.19 PRE released before the references and pump current settled
   PRE was released 64 CLK_REF cycles (2.0 us) after EN, while VREF needed 2.07 us at ss_cold and the pump current later still, so the discarded period at ff_hot was 1.994 us against 1.496 us steady. The start-up bench (benches/startup.sp) now measures each reference to 0.5 % and both pump currents to 1 %, the currents through small replicas of the pump's up source and down sink on the same gates. The pump current is the slowest: its L = 18 um mirror gates slew from VDD on a fraction of a microampere. VREF also moves by about 10 mV when the pump current comes on, because PRE holds the capacitor at VREF and the pump's current then flows into VREF. The sequencer's wait is now 320 cycles (10.1 us after EN), against a worst settling of 7.17 us at ss_cold (section 3).

1.20 Layout of the noise amplifier
   The first layouts failed as follows, each fixed in layout/noise_amp.tcl. LVS refused the schematic's estimated wire capacitors, which are ideal elements, so they were removed now that extraction gives the wiring. Guard rings of neighbouring devices overlapped exactly and their tap contacts fell too close (licon.2); the devices now leave 0.6 um between their boxes. The gaps between pfet wells were too narrow (nwell.2a); each gap is filled with nwell, one VDD well. The capacitor's terminal vias sat within 1.2 to 1.34 um of its metal3 plate (capm.2b_a, capm.11); both terminals now leave the plate on metal4 first. Port labels placed on via3 were moved by Magic off metal4; each port now has a short stub.

1.21 Comparator hysteresis collapsed at ff, 1.62 V and 105 C
   At the ff, 1.62 V, 105 C crossing the loop's swing fell to 30 mV and T(16) to 0.65 us, and a DC sweep of the comparator alone gave a hysteresis of 13.8 mV against 56 to 68 mV elsewhere. The nfet diode loads (W = 2 um, L = 1.5 um) sat at 0.66 V there, while the lvt pair's sources stood at 0.77 V with their gates at VREF (0.45 V), so the pair ran in triode with 0.11 V across it and the latch lost its gain. The loads are now three times wider (diodes 6 um, cross-coupled devices 9.3 um) and run deeper in weak inversion, which lowers the load nodes by about 80 mV, and the cross-coupled ratio fell from 1.65 to 1.55 to keep the hysteresis at tt. The DC hysteresis is then 51 mV at the crossing, 65 mV at tt, 58 mV at ss_cold and 65 mV at ff_hot (scratch DC sweeps of the comparator alone). The power-down device on X was not the cause; the crossing gave the same figure without it.

1.22 Trim bench lost a period at the slow corners
   At ss_cold and at the ss, 105 C crossing some mismatch samples gave no period at a few codes. A first SLOW edge just before the release guard (0.15 of the expected period) was ignored, the next came about 1.2 periods later, and the second counted edge then fell after the window closed at 2.6 expected periods. The window now holds 3.2 expected periods. The rows that CI judges at tt were not affected.

1.23 Start-up bench read a settling of 22 to 30 us at 105 C
   The replicas of the pump currents, read through zero-volt sources, alternated by several percent from one time step to the next once their gates were still, and the last point of the run jumped as well, so the 1 % band was left again and again. This is the ringing of the trapezoidal rule on a capacitive branch current. The bench now integrates with Gear and reads its final values at 20 us, inside the run.

1.24 Jitter estimate 58 % high in calibration mode
   The seeded-noise check (section 5) measured a count jitter of 1.39 ns in calibration mode against 3.27 ns from the integral. In that mode the density at VTHC is flat at about 3 nV/rtHz from 30 MHz to beyond 1 GHz, the kT/C noise of the switch on VTHC, and about 80 % of the old estimate came from above 25 MHz, which the comparator can't follow. Flat noise of 30 nV/rtHz over 3 to 250 MHz at the threshold gave 1.92 ns of period jitter against 14.9 ns unfiltered. The period weight in edern/jitter.py is now multiplied by a one-pole comparator response, 1/(1 + (f/f_C)^2), with f_C = 4.4 MHz fitted from that run at tt on the comparator of section 1.9. That constant was replaced by a pole fitted at each corner (section 1.38).

1.25 Seeded-noise deck
   ngspice refuses `PWL file=`, so the noise waveform is read by an XSPICE filesource. wrdata keeps the case of node names as the deck writes them, so every node of the deck is lower case. With the default reltol of 1e-3 and a 2 ns step the silent loop showed 1.45 ns rms of period jitter from the simulator alone, as large as the calibration-mode signal; reltol = 1e-4 and a 1 ns step bring it to 0.008 ns. Comparator kickback through the 36 k source inflated the measured rms at VTH, which is now taken away from the turns.
1.26 Planted sampler fault was not caught
   The first patch of the fault sampler_from_ring fed the sampler's data pair FAST and TFF_QB. In the CI run of commit 735a627 the whole bench with that patch still gave 12 true bits at tt, because the sense latch is decided by TFF_QB whenever the two inputs agree, so BIT still followed the tff. The patch now feeds the pair FAST and an inverted copy of FAST, which is the slip of wiring the sampler to the ring, so BIT follows the ring's output at the SLOW edge. The whole bench at tt on a copy with the new patch gave whole.bits 0 (5 bits true, 5 false, 2 skipped), run by hand with `signoff sim signoff/edern.toml whole --corner tt` on commit 38e6a89 with the patch applied; `signoff run` itself was not run again on it.

1.27 Power-down current at ff_hot above its aim
   With EN low the whole bench draws 0.014 uA beside IBIAS at tt and 0.006 uA at ss_cold, but 2.80 uA at ff_hot (CI run of commit 735a627), against an aim of 1 uA. No SLOW edge comes while EN is low at any corner. The excess at ff_hot was not traced to a device; subthreshold and junction leakage of the off mirror and starving devices at 105 C is the likely part. It is left as it is, because no row limits it.


1.28 Trim bench spent a fifth of its time finding edges
   The trim bench found the two rising SLOW edges of each code with a loop over every time point in ngspice's control language, which took about 17 s of the 90 s that one sample ran at tt. Two meas statements with a delay now find the same edges, and the figures are unchanged (2.8855 us, 1.3485 us and 3.44 % at tt, `signoff sim signoff/edern.toml trim --corner tt --samples 0` before and after). A sample takes 73 s.

1.29 Logic bench expected code 0 where the search rightly kept code 1
   The first logic bench failed its case with T(0) = 2.05 us and T(1) = 1.97 us, because 2 of 40 searches ended at code 1. T(1) is 63.04 CLK_REF cycles, so with the reference phase and 5 ns of count jitter code 1 counts 64 in a few percent of searches and is kept, as the largest code counting at least 64. That is the search as specified, with a residual of -1.5 %, and the case's first expectation had assumed a fixed count of 63. The case now accepts code 0 or code 1 without CAL_FAIL; its inputs are unchanged, and its line still prints how many searches ended at each code.

1.30 The flow's first timing counts port delays from the ideal clock
   The flow script (flow/run.sh) meets setup and hold at the slow and fast corners with the 5 % derate, but its input and output delays count from the ideal clock edge rather than from the clock tree's mean arrival, and its final timing reads the flow's one extracted SPEF at both corners. The conb_1 spacing trap of the sky130hd notes is not handled, and the flow's GDS has not been checked by Magic's or KLayout's DRC. These stand as they are, because the logic is judged by the flow's own slack and routing figures and is not signed off as a drawn block.


1.31 Whole bench took 35 to 40 CPU-minutes a corner
   The whole bench ran 52 us with a step cap of 0.4 ns and took 35 to 40 CPU-minutes a corner in CI, against an aim of 5, so a CI run took 71 minutes. ngspice's own accounting (rusage) on short decks at tt shows that about 80 % of the time is device evaluation, about 2 ms for each Newton iteration of the roughly 330 kit devices. Three things set the number of iterations. The step cap forced 2,500 points per microsecond before the ring starts (an 8 us start-up deck took 55,500 iterations with the cap and 22,000 without it). The running ring needs about 1,000 points per microsecond on its own and 1,600 with the reference clock's edges beside it. The d_cosim logic and its bridges multiply that by about three (a 4 us deck of edern_core with the ring running took 30,800 iterations alone, 39,600 with the clock source and 112,000 with the clock through d_cosim, whose events cut and reject steps). The bench now runs without a step cap and stops at EN + 44 us. A run at tt without the cap, stopping at EN + 42 us, took 22.5 CPU-minutes on a loaded machine and gave the same kind of result (5 true bits, no false one, T_S 2.038 us, code 13). A cap of 2 ns was tried first and was stopped after 32 CPU-minutes without an end. The d_cosim cost was left as it is, because the logic must run as the RTL and the clock must come from the bench.


1.32 Model missed the loop by 7 % at ff_hot
   The first model, with the comparator's window and delay fitted on a straight line through two slopes, missed the transistor loop by 6.1 % at tt. Two terms were missing outside the OTA. The comparator's delay grows as the inverse square root of the ramp's slope, so its window is now fitted at three slopes, and the charge pump injects about 8 fC at the upper turn and 2.5 fC at the lower one (tt), measured in the pump's own run with its output held, which adds about 30 ns a period. With both the model met the row at tt (3.96 %) and ss_cold (3.36 %) but gave 7.08 % at ff_hot. The rest was the OTA, which the model takes as an ideal buffer: its follower gain in the loop was 0.936 at ff_hot, and its lag of about 13 ns adds four lags to every period. The OTA's mirror now has L = 4 um (W = 5.3 um, the same ratio) for gain, and its output capacitor is 8 by 8 um in place of 14 by 14 um for bandwidth. At ff_hot this gives a DC gain of 33.5 dB and a unity-gain frequency of 23.6 MHz against 11.9 MHz, and the model then agrees within 2.20 %, 1.60 % and 4.34 % at tt, ss_cold and ff_hot. The OTA's phase margin fell from 84 to between 63.6 and 66.9 deg at the corners and crossings, above the 55 deg row (signoff sim of ota_loop at each). The trims, which the OTA's lag had lengthened, moved by about 1.7 % (code 0 at 2.837 us and code 31 at 1.313 us at tt, nominal). The crossings' other benches were not run again after this change.


1.33 Largest trim step was a false edge of the trim bench
   In the CI run of commit 28f9439 the largest step between adjacent codes over the 20 mismatch samples at tt was 4.98 % (sample 11). It was not the circuit. At code 16 of that sample `meas tran edge1 when v(SLOW)=0.9 rise=1 td=0.502u` returned 0.466 us, before its own td, while SLOW stayed at 0 V until its first rise at 0.505 us, so the period read 1.952 us against a true 1.911 us. The trim bench now counts rising edges with meas and no td (rise 1 to 6), picks by time the first edge at least one expected period after the PRE release and the edge after it, and checks each edge used: it must follow the release, with SLOW below VDD/2 10 ns before it and above 10 ns after. A code that fails the check prints an error and the bench then prints no figure, so the row fails. The expected period is 0.5 us + 1.7 us/w(code), with w the DAC law of section 1.36, a little short of the typical period, and the window holds it and two periods of up to 1.75 times it. Because the comparator can start in either state after the operating point, the first rising edge comes near a third of a period after the release at some codes and near one period at others, and picking by time takes the period between the second and third rising edges after the release at every code (nominal runs at tt, ss_cold and ff_hot on commit 963dacf).

1.34 Whole bench time in CI
   The CI run of commit 28f9439 spent 1,832 s on its spec check, set by the whole bench at the three corners side by side (about 22 CPU-minutes each with the step cap removed, section 1.31), and the faults check reruns the whole bench at tt for the sampler fault. CI therefore takes about an hour on 8 cores, against the 30-minute aim. The d_cosim logic triples the cost of every microsecond in which the ring runs, and the ring must run for the first bit and four periods after it. In the CI run of commit e57d69c, on a machine where nothing else ran but a few short logic-bench runs, each corner of the whole bench took 11 to 12 minutes of one thread, the spec check 711 s and the faults check 566 s, and the whole run 22 minutes on 8 cores, with 107 CPU-minutes of busy time on the machine. The earlier figures were measured with other sweeps sharing the machine, which is the likely cause of most of the difference; it was not traced further.


1.35 OTA fault no longer caught by trim_code31
   With the OTA of section 1.32 the planted mirror-diode fault stops the relaxation loop in the trim bench (no rising SLOW edge at any code, checked at tt on a patched copy), where the earlier OTA ran it slow with T(31) of 2.3 to 2.6 us. The trim bench now runs code 31 again for 12 us when its window holds no period, and prints half of the span after release (5.80 us) as a lower bound of T(31), which meets no limit of 2.0 us. In the CI run of commit 28f9439 signoff rejected that figure as an error, because it was the same in all 20 mismatch samples, and the fault entry on trim_code31 was not caught. It stands in signoff/pending. The same patch is caught by its second entry on model_agreement, where the model bench prints a lower bound of the error (47.8 to 48.9 % at the three corners) from the loop's missing periods.


1.36 DAC units matched on the optimistic model set
   Each DAC unit (1.5/6 um) carries about 10 nA in weak inversion. The continuous models that signoff loads mismatch vth0 alone and give 2.4 % a unit, while the kit's binned models also mismatch voff, which moves a weak-inversion current as much again (5.8 % a unit in a DC run of 180 units). The trim rows are judged on the first set, so the range was narrowed at its top to win step margin for the second. I0 stays near its built value and the unit is cut from I0/25 to I0/30, so that I(CODE) = I0 (1 + (16 b4 + (1 + 0.5 b4) CODE[3:0])/30). The reference diode has 119 unit fingers in place of 104 and I0 is 30 units in place of 25, which puts I0 near 253 nA and a unit near 8.4 nA at tt. Raising I0 to 30 units of the old size was not taken, because it would have cut code 0 by about 14 % at the crossings where it was already lowest. The trim bench's expected period and the logic bench's behavioural law follow the new weight. `make dac-mismatch` runs the DAC alone in DC, its output held by a pfet diode like the pump's input, over 40 fixed-seed samples on each model set at tt, and estimates each step from the ramp alone as |I(c)/I(c+1) - 1|, which overstates it because the fixed delays dilute every step. On commit 963dacf's DAC it gave a unit sigma of 3.3 % on the continuous models and 6.5 % on the binned ones (at 8.4 nA a unit, against the 2.4 % and 5.8 % measured earlier near 10 nA), a worst step over the 40 samples of 3.45 % (continuous, code 1 to 2) and 4.03 % (binned, code 7 to 8), and a 90th percentile of each sample's worst step of 3.38 % and 3.85 %. Without mismatch the ramp alone steps by 3.21 % at most. The binned models pick their bin from a device's whole width, so that run splits every multi-finger device into single fingers.

1.37 Flat trim step at ss_cold traced to the false edge
   At ss_cold codes 29 and 30 had given nearly the same period and the largest nominal step (4.02 %) lay between codes 28 and 29. With the edges of section 1.33 and the DAC of section 1.36 the nominal steps there are 1.78 % (28 to 29) and 2.06 % (29 to 30), and no two adjacent codes give the same period (make datasheet-runs on commit 963dacf), so the flat step was the trim bench's false edge. Adjacent nominal steps still scatter by about 0.5 % of T_S about their trend (at ff_hot 1.85 % from code 3 to 4 and 3.04 % from 4 to 5 in one scratch run), and taking the third period after the release in place of the second, in a scratch copy of the bench at ff_hot, scattered them as much. The scatter therefore does not come from settling after the release. Its cause was not traced further; the integrator's time-step control on a 4 ns step limit is the likely one.


1.38 Comparator pole typed in at every corner
   The pole f_C of section 1.24 was fitted once at tt on an earlier comparator and weighted the jitter estimate, the count jitter and the model's noise shift and sigma at every corner. The jitter and model benches now fit it at their own corner from a block run of the comparator (edern/comparator_pole.py). The comparator runs alone, biased from the bias cell's mirror and loaded as in the loop, with a triangle at the bench's own ramp slope on its input. A 2 mV step on the threshold input at 28 lead times before each edge gives the edge's shift, and so the step response g of the crossing time to the threshold. The pole is the one-pole response with the same noise bandwidth, the integral of g' squared over pi A^2 with A the settled value of g, averaged over the rising and falling edges. At tt it gave 2.39 MHz (2.80 MHz on rising edges and 1.97 MHz on falling ones), and a 30-cycle seeded white-noise run of the same comparator gave 2.35 MHz. At ss_cold it gave 2.64 MHz, so this comparator is not slower there. With the fitted pole sigma(T_S)/T_F fell from 8.06 to 7.60 at tt and is 6.61 at ss_cold, and the count jitter is 1.25 ns at tt (signoff sim of the jitter bench at each corner while designing). The seeded-noise check of section 5 was later run with the fitted pole on the drawn loop.


1.39 Drawn relaxation loop ran 17 % slow
   With the five loop cells extracted the trim bench at tt gave 3.189 us at code 0 and 1.610 us at code 31, against 2.725 and 1.373 us on the schematics (signoff sim of the trim bench on relax_loop.toml without mismatch). Scratch runs with one cell extracted at a time split the shift. The comparator added about 9 %, 6 points of it from its load transistors M3 to M6, which are drawn as two fingers each for the common centroid: the narrower fingers change the kit model's behaviour (the schematic split the same way gave the same shift, with its junction areas corrected too), and the rest from its wiring. The charge pump and the timing capacitor added about 7 %: the extracted capacitor carries 0.20 pF of plate fringe beside its 4.64 pF, and the model bench's AC run read 4.90 pF on the timing node at tt against 4.65 pF before. The DAC and the OTA moved the periods by under 1 %. Because every sample at the ss, 105 C crossing would then have moved close to the 2.0 us limit at code 31, the capacitor is now 44 um square (3.9 pF drawn, 4.13 pF on the node in the model bench at tt), and the comparator's schematic carries nf = 2 on M3 to M10 as drawn, so that its schematic and its layout agree. Without mismatch the extracted loop then gives 2.776 / 2.808 / 2.689 us at code 0 and 1.420 / 1.424 / 1.394 us at code 31 at tt / ss_cold / ff_hot, with steps of at most 2.83 %. The crossings were not run again on the drawn loop (section 4).

1.40 Comparator pole fit outgrew its triangle
   After the capacitor change the model bench stopped at tt with "a lead of 1300 ns does not fit its ramp". The pole fit of section 1.38 drives the comparator with a triangle of 70 mV either side of the threshold at the loop's ramp slope, and at code 13 the steeper ramp of the smaller capacitor made each ramp about 1.5 us long, too short for the longest lead of 1.3 us, the 0.3 us pulse after the edge and the comparator's delay. The span now grows with the slope until each ramp lasts at least 2.4 us (edern/comparator_pole.py, with tests of a steep slope).

1.41 Layout scripts met limits of the generator and the rules
   The kit's MiM generator stops at 30 um a side, so the timing capacitor's script raises the generator's own limits for its one plate. The DAC's 23 by 11 sites of units and dummies failed Magic's latch-up rule (LU.2, every n diffusion within 15 um of a substrate tap) inside its outer ring, so each row of units runs its VSS strap on a tap strip joined to the ring. The generator writes a subcell whose coordinates are all even without `magscale 1 2`, in 10 nm units, and a device with no guard ring has no fixed box, so the terminal readers of layout/primitives.tcl read such subcells at half size and put their origin at the centre of the bounding box. groups in primitives.tcl now reads such a file in internal units; the OTA, comparator and DAC scripts still find the origin of a device without a guard ring and tell stripes from gate pads with their own procedures. The generator's `w` is a finger's width, so a schematic device of W = 8 um and nf = 4 is placed as `w 2 nf 4`.

1.42 Planted faults moved off the drawn cells
   Once the OTA is drawn, the schematic patch of its mirror diode reaches no simulated netlist, because every bench runs the OTA's extracted layout. The same slip is now planted in layout/ota.tcl, where the mirror gates' strap is tapped from the output drain in place of NM, and the fault's build is `make layout`. A second circuit fault that moves a model figure is planted in spice/relax_loop.spice, which stays simulated: the wiring estimate of the timing node typed as 5 pF in place of 5 fF. The loop transient then slows while the model's block runs keep their own estimate, so model_agreement reads 47.7 % at tt (signoff sim of the model bench on a patched copy of commit 8f828f0, before the loop was drawn). In the CI run of commit 225526e, on the drawn loop, this fault gave 46.5 to 51.2 % and the OTA slip in its layout script 48.3 to 49.0 % at the three corners, both caught. The DAC's layout fault, bit 4's units left off the output strap, gives at most 1.884 us at code 31 over the 20 samples at tt (1.876 us in the CI run of commit 225526e), under the 2.0 us limit, because bit 4 carries 16 of the 38.5 units at code 31 and the half-weight extension still joins bits 0 to 3. trim_code31 therefore can't catch it; its entry stands in signoff/pending as a listed miss, and a second entry of the same patch is caught in LVS.


1.43 Model missed the drawn loop by 5.6 % at ff_hot
   With the loop drawn the model bench gave 5.56 % at ff_hot (1.77 % at ss_cold and 2.33 % at tt), against 4.39 % on the schematics. A run with the OTA from its schematic and the other cells extracted gave 3.95 %, and one with the comparator from its schematic 5.78 %, so the drawn OTA carried the change. In the loop transient at code 10 the buffer's output moved 0.937 V for each volt of the capacitor's ramp across the window, and a DC sweep of the OTA as a follower with the comparator on its output gave the same secant gain of 0.937 at ff_hot (0.979 at tt, 0.986 at ss_cold): the pair's four 3 um fingers and the mirror's 2.65 um fingers, narrower than the schematic's, lowered the open-loop gain at 105 C. The model takes the buffer as a unity gain, so the window that the capacitor must cross was 6.7 % wider than the model's. The same sweep on the drawn sizes gave 0.965 with the pair at L = 4 um, 0.973 at L = 5 um, 0.966 with the mirror twice as wide and 0.980 with both (scratch decks on the extracted netlists of the model bench at ff_hot). The pair is now L = 5 um with its W/L kept (24 um, four fingers of 6 um), so the mirror pole and the phase margin barely move. A buffer term in the model was tried and set aside: with the planted mirror-diode slip the buffer's output never reaches the comparator's window, so the model bench stopped with an error in place of a failed row. With the new pair model_agreement is 1.83 / 1.58 / 3.19 % at tt / ss_cold / ff_hot, the OTA loop's phase margin 61.4 / 63.2 / 60.7 deg with a DC gain of 40.9 / 41.7 / 37.7 dB, and the patched copy with the slip still gives 48.3 % at tt (signoff sim of the model and ota_loop benches at each corner on the circuit of commit 70da608).

1.44 CI run far over its CPU budget
   The CI run of commit 225526e, the first with the drawn loop, took 89 minutes on 8 cores and about 350 CPU-minutes, against 22 minutes and 107 CPU-minutes for commit e57d69c and an aim of 150 CPU-minutes. Every bench now simulates the extracted cells, whose parasitic nodes slow each transient (the time of a clean extracted trim sample was not measured on its own; one on the schematics took 48 s at tt), and the drawn loop adds its own 20-sample trim row and a fault entry that reruns it. The OTA fault's entry on trim_code31, which is not caught (section 1.35), ran its 20 samples one after another, about 2.2 minutes each and 44 minutes in all (its run folders' times), because its loop stops and each sample runs code 31 again for 12 us. On a 2-core machine the run would pass CI's 120 minutes. The budget was not met in this release; the trim bench's time step and window, and the entries that rerun 20-sample rows, are the first places to look. The CI run of commit f926d1a, with the health tests and their fault entry, took 90 minutes on 8 cores and 343 CPU-minutes of its own. A trim bench with its step cap raised from 4 to 10 ns ran 40 % faster at tt but moved the largest step from 2.90 to 3.49 % (scratch run on commit 9a9fdf1's loop), so the cap was kept. The CI run of commit b5acbfc, with the comparator of section 1.47, took 108 minutes on 8 cores and 425 CPU-minutes of its own, while crossing and trim sweeps of four threads shared the machine for most of its first 75 minutes.

1.45 Logic current three times its budget
   With the health tests and the XOR mode, edern_ctrl grew from 319 to 686 cells (124 flip-flops) and 7,627 um2, and the flow's power report gives 349 uW at the slow corner (218 uA from 1.60 V) and 504 uW at the fast corner (258 uA from 1.95 V), against the 80 uA that the plan budgets (one run of the flow bench on the sources of commit 5e21853). About 85 % of it is the clock tree and the flip-flops' clock pins at 32 MHz, so the switching activity of the inputs hardly moves it (470 uW at the fast corner with realistic input activity). The flow of the CI run of commit f926d1a, on the RTL with the longer wait of section 1.46, gave 242.1 uA at the fast corner. The analog circuit's 197 uA at tt and the logic's 242 to 258 uA still add to less than the specification's 0.6 mA, so the logic was left as it is. Gating the clock of the health-test registers, which change once a slow period, with the kit's clock-gate cell is the first place to cut it.

1.46 Start-up margin fell to 17 % on the drawn loop
   The start-up bench on the drawn loop (make crossings and signoff sim of the start-up bench on commit 6d88b67's circuit) gave the pump's down current settled 7.67, 8.66 and 6.80 us after EN at tt, ss_cold and ff_hot and 8.65 us at the ss, -40 C crossing, 0.9 to 1.3 us later than on the schematic loop, so the sequencer's wait of 323 cycles (10.09 us) kept only 17 % of margin where the design asks for 25 %. The drawn DAC and pump add wiring capacitance to the mirrors' gates, which the down current's 51 nA reference charges slowly. The wait was raised from 320 to 352 cycles of SETTLE (355 from EN, 11.09 us), which gives 28 % at ss_cold and the slowest crossing (start-up bench at the three corners on commit 312d513). The first valid bit moves about 1 us later, and the logic bench's worst case, with T(16) = 2.84 us, from 37.43 to 38.43 us, inside the 40 us limit.

1.47 Calibration failed at fast and cold on ordinary mismatch
   At ff, 1.98 V, -40 C, resistors and capacitors low, the loop's code-0 period in calibration mode on edern_core (bias cell, threshold and control buffers as placed) was 2.089 us nominal, 7.8 % above the 1.9375 us of the search's 62-count bound, and over 20 fixed-seed samples it ran from 1.850 to 2.303 us with a sigma of 6.1 %. Four samples fell under the bound there and one at 1.62 V, and the whole circuit on mismatch sample 1 ended its search at code 0 with CAL_FAIL and delivered no bit (make calibration's benches on commit e9cbc49's circuit, section 10). The corners and crossings had never put fast transistors at -40 C, where the comparator's hysteresis is lowest, and the trim rows' mismatch ran at tt on bench mirrors rather than the bias cell.
   Two things set the miss. The hysteresis rises with temperature while the pump current comes from the temperature-flat IBIAS, so T(0) is shortest at fast and cold (2.089 us there against 3.441 us at the ss, 105 C crossing). The spread was larger than the range allowed: splitting each sample's period into the swing of VTRI over the period and the time per millivolt of its ramps gave 5.0 % sigma on the swing (correlation 0.91 with T_S) and 2.5 % on the ramps. The swing is the comparator's hysteresis, set by the ratio of its weak-inversion cross-coupled and diode loads, and the ramps follow the pump current, whose largest mismatch term is the single 2/4 um copy that feeds the DAC from the bias block.
   Scratch runs at ff, 1.98 V, -40 C over 20 samples, with the comparator from its schematic, split the terms. Loads of four times the area (L = 3 um, W/L kept) cut the swing's sigma from 2.9 to 1.2 % but doubled the comparator's share of the period (about 0.25 to 0.54 us), which narrows the range that the DAC spans. Loads of 2.25 times the area (L = 2.25 um) gave 1.7 %. A tail mirror of 2.5 times the area changed nothing. A DAC copy of 3.75/7.5 um cut the ramps' sigma from 2.4 to 1.4 %. The comparator's loads and copies are now L = 2.25 um with W/L kept (W = 9 and 13.95 um in two fingers), the DAC copy is 3.75/7.5 um, which gives 1.28 uA against 1.05 uA from the 2/4 um copy at tt (DC operating point of the bias cell with the copy's drain at VDD), and the timing capacitor is 45 um square (4.1 pF), which centres the range between T(0) at ff, 1.98 V, -40 C and T(31) at ss, 1.62 V, 105 C. The comparator's script redraws its rows at the new sizes (1343 to 1791 um2); the channel's X and OUT tracks were swapped to clear a metal3 riser conflict, and DRC and LVS are clean (signoff run of relax_loop.toml, DRC and LVS only). The trim, loop and seeded-noise benches copy the new DAC mirror.
   On the mended circuit (commit 3e59496) code 0 is at least 2.198 us (ff, 1.98 V, -40 C, sigma 1.6 %) and code 31 at most 1.814 us (ss, 1.62 V, 105 C) over 20 samples at every corner and crossing, 13.4 % and 12.0 % inside the search's bounds, and the whole circuit on samples 1 and 2 at ff, 1.98 V, -40 C calibrates at codes 4 and 5 (section 10). The longer loads slow the comparator: its fitted pole fell from 2.16 / 2.34 / 2.04 MHz to 1.45 / 1.52 / 1.40 MHz at tt / ss_cold / ff_hot, and with it sigma(T_S)/T_F from 6.49 / 5.78 / 6.69 to 4.92 / 4.31 / 5.11, above both the binding 2 and the stretch 4 (CI run of commit b5acbfc). In the same run the stretch row bit_tests missed at ss_cold, where the runs test gave two of its 20 model sequences a P-value under 0.01; it stands in signoff/pending, and its cause was not traced. The temperature behaviour itself was not changed: at a fixed code T_S is about 19 % longer at 105 C than at -40 C (ff, 1.98 V), so the calibrated T_S follows the temperature after the search (datasheet, section 5).

2. Attempts at missed limits
----------------------------

The table below records each attempt at a limit that a run missed, with the run that showed it. Trim figures are over 20 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Row
     - Attempt
     - Result
   * - trim_code0
     - 1: first DAC (units 1.5/16 um, reference copy of one 1.8 um finger)
     - ff_hot: code 0 from 1.962 to 2.505 us, missed (signoff sim trim at ff_hot)
   * - trim_code0
     - 2: reference ratio set by whole fingers (MPD and MPR at L = 18 um), larger charge-pump mirrors
     - ff_hot: 2.024 to 2.477 us, met (signoff sim trim at ff_hot)
   * - trim_code0
     - 3: every DAC sink a series pair
     - tt 2.854, ss_cold 3.108, ff_hot 2.117 us at the lowest, met; set aside for its start-up (section 1.14)
   * - trim_code0
     - 4: the DAC of section 1.13 (units 1.5/6 um, reference of the whole 1 uA into 104 unit fingers, mirrors of attempt 2)
     - lowest code 0 of 2.754 us at tt, 3.055 us at ss_cold and 2.009 us at ff_hot, met (signoff sim trim at each corner)
   * - trim_code0, trim_code31 (design margins of 2.10 and 1.90 us)
     - 5: timing capacitor from 5.01 to 5.08 pF (one 50.2 um plate), on the comparator of section 1.9
     - on the tree of the power-down ties the 5.01 pF capacitor already gave 2.162 us at code 0 at ff_hot in the worst of 20 samples, against 2.009 us before them; with 5.08 pF, worst of 20 samples: code 0 at 2.196 us at ff_hot, code 31 at 1.775 us at the ss, 105 C crossing and 1.754 us at ss_cold (19 of 20 samples measured before the window fix of section 1.22); steps at most 4.10 %
   * - trim_code0, trim_code31 (design margins)
     - 6: the comparator of section 1.21 and a 4.65 pF capacitor (one 48 um plate), which centres the range between the ff, 1.62 V, 105 C crossing and the ss, 105 C one
     - nominal: code 0 at 2.886 / 2.983 / 2.661 us and code 31 at 1.349 / 1.423 / 1.244 us at tt / ss_cold / ff_hot, code 0 at 2.525 us at ff, 1.62 V, 105 C and code 31 at 1.638 us at ss, 105 C, steps at most 3.75 % (signoff sim trim --samples 0 at each corner and crossing); 20 samples at the crossings in section 4
   * - trim_step (design margins of 3 % nominal and 4 % over 20 samples at tt), trim_code0, trim_code31
     - 7: DAC unit cut to I0/30 with I0 kept near 253 nA (section 1.36), trim edges of section 1.33
     - nominal worst step 2.83 / 2.73 / 2.98 % at tt / ss_cold / ff_hot (make datasheet-runs); over 20 samples worst step 3.15 / 3.26 / 3.32 %, code 0 at least 2.586 / 2.661 / 2.369 us, code 31 at most 1.490 / 1.592 / 1.347 us (signoff sim trim --samples 20 at each corner); at the crossings code 0 at least 2.114 us, code 31 at most 1.794 us, steps at most 3.52 % (section 4); every margin met, all on commit 963dacf
   * - trim_code0, trim_code31 (design margins)
     - 8: the five loop cells drawn and extracted (section 1.39), capacitor cut from 48 to 44 um square, comparator schematic in its drawn fingers
     - nominal: code 0 at 2.776 / 2.808 / 2.689 us and code 31 at 1.420 / 1.424 / 1.394 us at tt / ss_cold / ff_hot, steps at most 2.83 % (signoff sim of the trim bench on relax_loop.toml without mismatch, circuit of commit 9afde01); over 20 samples at tt code 31 at most 1.526 us (signoff run of relax_loop.toml, same circuit); the crossings over 20 samples were not run on the drawn loop

   * - model_agreement (5 %)
     - 1: comparator window and delay on a straight line through two slopes, no pump term
     - 6.12 % at tt (signoff sim of the model bench)
   * - model_agreement
     - 2: comparator delay fitted as the inverse square root of the slope at three slopes, and the pump's charge at each SLOW edge from its own run
     - 3.96 % at tt, 3.36 % at ss_cold, 7.08 % at ff_hot, missed at ff_hot (signoff sim of the model bench at each corner)
   * - model_agreement
     - 3: OTA mirror at L = 4 um alone
     - 5.70 % at ff_hot, OTA phase margin 76.1 deg (signoff sim on a patched copy)
   * - model_agreement
     - 4: OTA output capacitor 8 by 8 um alone
     - 5.99 % at ff_hot, phase margin 76.0 deg (signoff sim on a patched copy)
   * - model_agreement
     - 5: both (section 1.32), adopted
     - 2.20 % at tt, 1.60 % at ss_cold, 4.34 % at ff_hot, phase margin 64.1 to 66.2 deg (signoff sim on a patched copy)
   * - model_agreement
     - 6: the drawn loop (section 1.43) with the OTA pair of 12/2.5 um in four fingers
     - 2.33 % at tt, 1.77 % at ss_cold, 5.56 % at ff_hot, missed at ff_hot (signoff sim of the model bench at each corner)
   * - model_agreement
     - 7: OTA pair at L = 5 um, W = 24 um (section 1.43), adopted
     - 1.83 % at tt, 1.58 % at ss_cold, 3.19 % at ff_hot, phase margin 60.7 to 63.2 deg (signoff sim at each corner, commit 70da608)


3. Start-up and power-down
--------------------------

The start-up bench runs edern_core with the control levels of the sequencer's SETTLE state and BIAS_EN rising 1.5 us after VDD. It prints the settling of each reference to 0.5 % and of both pump currents to 1 %, counted from EN, beside the sequencer's wait of 355 CLK_REF cycles from EN (11.09 us, section 1.46), and the margin of that wait over the slowest of them. The table below gives them in microseconds. The corners come from `signoff sim signoff/edern.toml startup` on commit 312d513, the drawn loop with the longer wait. The crossings' settling comes from the start-up bench within `make crossings` on the same circuit (section 4), which then still printed the earlier wait, and their margins are worked out here against the 11.09 us wait. The pump's down current is the slowest at every corner and crossing, and the smallest margin is 28 %, at ss_cold and at the ss, -40 C crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF
     - VREFQ
     - VCM
     - Pump up
     - Pump down
     - Margin of the wait
   * - tt
     - 6.65
     - 1.32
     - 6.35
     - 7.42
     - 7.67
     - 45 %
   * - ss_cold
     - 7.96
     - 1.58
     - 7.67
     - 8.33
     - 8.66
     - 28 %
   * - ff_hot
     - 5.53
     - 1.07
     - 5.19
     - 6.57
     - 6.80
     - 63 %
   * - ss, 1.62 V, 105 C, passives high
     - 6.75
     - 1.70
     - 6.38
     - 7.68
     - 7.92
     - 40 %
   * - ff, 1.62 V, 105 C, passives low
     - 5.98
     - 1.07
     - 5.66
     - 7.03
     - 7.26
     - 53 %
   * - ss, 1.62 V, -40 C, passives low
     - 7.76
     - 0.93
     - 7.47
     - 8.33
     - 8.65
     - 28 %
   * - ff, 1.98 V, 105 C, passives high
     - 5.80
     - 1.81
     - 5.42
     - 6.58
     - 6.81
     - 63 %

VREF settles late only because it moves by about 10 mV when the pump current comes on (section 1.19). Without that step it settles in about 3 us at tt.

The whole bench prints the power-down current (the supply current with EN low and VDD settled, less the bench's 10 uA IBIAS, over the last 0.5 us before EN) and the SLOW edges seen while EN is low. The figures at each corner are in section 1 of README.md, from the run named there.

4. Crossings
------------

`make crossings` runs each block's shortest bench once at the six crossings of crossings/crossings.limits.toml, and the trim bench over 20 fixed-seed mismatch samples at each, through crossings/crossings.toml, a configuration kept outside signoff/ so that CI does not run it. It simulates the six drawn cells from their extracted layouts, as signoff/edern.toml does.

After the mend of section 1.47 the crossings were run again on commit b5acbfc's configuration and commit 3e59496's circuit, with two fast, cold crossings added (ff at 1.98 and 1.62 V, -40 C, passives low). `make crossings SIM_CORES=4` ran every block's bench at the six crossings and the trim over 20 samples at the ss, 105 C crossing, and was then stopped so that the CI run sharing the machine could finish; the trim at ff, 1.98 V, -40 C and at ff, 1.62 V, 105 C over 20 samples each was run afterwards with `signoff sim crossings/crossings.toml trim` (32 minutes on four threads, 123 CPU-minutes). The trim at ss, 1.62 V, -40 C, passives low and at ff, 1.98 V, 105 C, passives high was not run again on the mended circuit. Every row and every aim of the trim range was met where it ran. The table below gives the worst figure of each bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 105 C, passives high
     - ff, 1.62 V, 105 C, passives low
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 105 C, passives high
     - ff, 1.98 V, -40 C, passives low
     - ff, 1.62 V, -40 C, passives low
   * - Amplifier phase margin (deg)
     - 82.06
     - 82.01
     - 80.18
     - 81.73
     - 79.08
     - 79.86
   * - OTA phase margin (deg)
     - 62.72
     - 61.64
     - 61.34
     - 62.41
     - 60.23
     - 60.62
   * - OTA tail VSD (V)
     - 0.533
     - 0.678
     - 0.325
     - 0.939
     - 0.732
     - 0.474
   * - Comparator tail VSD (V)
     - 0.704
     - 0.864
     - 0.458
     - 1.140
     - 0.895
     - 0.623
   * - Loop T_S at code 16 (us) and swing (mV)
     - 2.332, 116.7
     - 1.897, 113.1
     - 1.673, 104.8
     - 2.299, 116.3
     - 1.663, 108.9
     - 1.698, 102.6
   * - T_F (ns)
     - 20.28
     - 19.10
     - 23.38
     - 19.47
     - 20.56
     - 22.02
   * - Sampled duty error (%)
     - 0.107
     - 0.058
     - 0.058
     - 0.047
     - 0.084
     - 0.045
   * - Start-up, slowest settling (us) and margin on the wait (%)
     - 6.86, 61.8
     - 6.51, 70.5
     - 7.01, 58.3
     - 6.17, 79.9
     - 6.22, 78.4
     - 6.62, 67.6
   * - T(0), lowest of 20 samples (us)
     - 3.097
     - 2.417
     - not run
     - not run
     - 2.181
     - not run
   * - T(31), highest of 20 samples (us)
     - 1.799
     - 1.524
     - not run
     - not run
     - 1.306
     - not run
   * - Largest step, worst of 20 samples (%), and its lower code
     - 2.87 (code 0)
     - 2.71 (code 3)
     - not run
     - not run
     - 3.19 (code 3)
     - not run

The loop's code-0 and code-31 periods with the bias cell over 20 samples at every crossing are in section 10.

The figures below come from one run of `make crossings SIM_CORES=3` at the first four crossings, on commit 6d88b67's configuration and circuit, before the mend of section 1.47 (started on 9a9fdf1 with the same circuit and configuration; 65 minutes on three cores, 189 CPU-minutes). The sequencer's longer wait of section 1.46 came later and moves none of these figures. Every row of crossings/crossings.limits.toml was met at every crossing, and so is every aim of the trim range (T(0) at least 2.10 us, T(31) at most 1.90 us). No row was missed. The table below gives the worst figure of each bench at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 105 C, passives high
     - ff, 1.62 V, 105 C, passives low
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 105 C, passives high
   * - Amplifier phase margin (deg)
     - 82.06
     - 82.01
     - 80.18
     - 81.73
   * - OTA phase margin (deg)
     - 62.75
     - 61.61
     - 61.48
     - 62.44
   * - OTA tail VSD (V)
     - 0.533
     - 0.677
     - 0.325
     - 0.939
   * - Comparator tail VSD (V)
     - 0.703
     - 0.870
     - 0.458
     - 1.139
   * - Loop T_S at code 16 (us) and swing (mV)
     - 2.379, 101.5
     - 1.701, 91.0
     - 1.646, 82.8
     - 2.200, 100.5
   * - T_F (ns)
     - 20.28
     - 19.10
     - 23.38
     - 19.47
   * - Sampled duty error (%)
     - 0.107
     - 0.058
     - 0.058
     - 0.047
   * - T(0), lowest of 20 samples (us)
     - 3.220
     - 2.174
     - 2.198
     - 2.934
   * - T(31), highest of 20 samples (us)
     - 1.833
     - 1.372
     - 1.308
     - 1.708
   * - Largest step, worst of 20 samples (%)
     - 3.00
     - 3.02
     - 3.50
     - 3.17
   * - Codes of that step (worst_step_code and the code above)
     - 0 to 1 (sample 12)
     - 17 to 18 (sample 15)
     - 0 to 1 (sample 2)
     - 1 to 2 (sample 6)

The lowest T(0) is sample 6 and the highest T(31) is sample 1 at every crossing. The rows' own figures are trim_code0 2.174 us (ff_lowv, sample 6), trim_code31 1.833 us (ss_hot, sample 1) and trim_step 3.50 % (ss_passive_low, sample 2), each met.

The largest step of each sample lies mostly at the slow end of the range. The table below counts, for each crossing, the samples whose largest step starts at each code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lower code of the largest step (samples)
   * - ss, 1.62 V, 105 C, passives high
     - 0 (10), 16 (4), 1 (3), 3, 18, 22 (1 each)
   * - ff, 1.62 V, 105 C, passives low
     - 0 (7), 1 (3), 2 (3), 3 (3), 16 (3), 17 (1)
   * - ss, 1.62 V, -40 C, passives low
     - 0 (6), 2 (3), 1, 3, 18 (2 each), 4, 5, 16, 17, 25 (1 each)
   * - ff, 1.98 V, 105 C, passives high
     - 0 (6), 16 (5), 1 (3), 3 (2), 2, 5, 17, 19 (1 each)

No sample at any crossing has its largest step between codes 28 and 29 or 29 and 30, the place of review finding 43. Against the table of the schematic loop (commits 23e10f1 and 963dacf), the OTA phase margin fell from 84 to 86 deg to 61 to 63 deg with the OTA of section 1.43, the loop swing rose by 8 to 15 mV, T(0) rose by 0.02 to 0.12 us and T(31) moved by -0.01 to +0.09 us. The amplifier, ring and duty figures repeat the earlier ones, because those cells did not change.

5. Seeded-noise check of the jitter estimate
--------------------------------------------

`make noise-check` drives the relaxation loop alone, biased as in the loop bench, with an XSPICE filesource at VTH through 36 k, at tt, ss_cold and ff_hot. Its waveform is seeded white Gaussian noise, shaped in frequency to the .noise density at VTHC of edern_core (run mode, then CAL mode) from 10 kHz to 250 MHz and sampled every 1 ns. A search on the silent loop picks the code nearest 2.0 us, and each run covers over 300 slow periods. A silent run of the same deck gives the reference mean, and a run with flat noise of 30 nV/rtHz over 3 to 250 MHz fits the comparator pole to compare with the block run's (section 1.24). The seeds are named and hashed with SHA-256: edern-noise-check-run-1, edern-noise-check-cal-1 and edern-noise-check-white-1. On the drawn loop one corner costs about 82 CPU-minutes. The figures below come from one run at tt, `make noise-check NOISE_CORNERS=tt NOISE_CHECK_WORKERS=1` on commit 6d88b67's circuit and configuration (started on 9a9fdf1, the same circuit).

The search on the silent loop picked code 14 (2.0164 us), and the seeds were edern-noise-check-run-1, edern-noise-check-cal-1 and edern-noise-check-white-1. The table below gives the figures of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run mode
     - CAL mode
   * - Periods
     - 336
     - 333
   * - sigma(T_S) in the transient
     - 132.9 ns (+/- 5.3)
     - 1.173 ns (+/- 0.046)
   * - Estimate of edern/jitter.py with the comparator pole
     - 129.9 ns
     - 1.073 ns
   * - Transient against estimate
     - +2.3 %
     - +9.3 %
   * - Estimate without the pole
     - 145.8 ns
     - 2.809 ns
   * - Mean T_S (silent run 2.0164 us)
     - 1.9966 us
     - 2.0164 us
   * - Shift of the mean
     - -0.98 %
     - -0.002 %

Both sigma figures agree with the estimate within 10 %, the CAL-mode figure by a margin of 0.7 points. The noise shifts the mean by -0.98 % in run mode, inside the 3 % of review finding 9, at tt only.

The row comparator_pole is missed at tt with +21.9 % against its limit of +/-20 %. The block run of edern/comparator_pole.py gives 2.160 MHz, and the fit to the white-noise transient (30 nV/rtHz over 3 to 250 MHz, 333 periods, sigma(T_S) 0.790 ns +/- 0.032 against 12.84 ns unfiltered) gives 1.771 MHz.

The check was not run at ss_cold or ff_hot, so the shift of the mean at those corners is not recorded.

The same check ran at ss_cold and ff_hot on commit 312d513, whose loop circuit is that of the tt run, by `signoff sim checks/noise_check.toml noise_check` at each corner with NOISE_CHECK_WORKERS=1 (the recipe of `make noise-check` for one corner), each about 100 minutes on a loaded machine. The table below gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Code of the silent search, silent T_S (us)
     - 15, 2.0018
     - 12, 2.0019
   * - Run-mode sigma(T_S), transient and estimate (ns)
     - 141.2 (+/- 5.7), 133.5
     - 136.8 (+/- 5.5), 127.6
   * - Run mode, transient against estimate
     - +5.7 %
     - +7.2 %
   * - CAL-mode sigma(T_S), transient and estimate (ns)
     - 1.092, 1.106
     - 1.110, 1.113
   * - CAL mode, transient against estimate
     - -1.2 %
     - -0.3 %
   * - Shift of the mean, run mode and CAL mode
     - -1.03 %, +0.005 %
     - -1.16 %, -0.006 %
   * - Comparator pole, block run and white-noise fit (MHz)
     - 2.342, 2.119 (+10.5 %)
     - 2.041, 1.678 (+21.6 %)

At every corner the run-mode shift of the mean (-0.98 %, -1.03 % and -1.16 %) stays inside the 3 % of review finding 9, and both sigma figures agree with the estimate within 10 %. The comparator_pole row is missed at tt and ff_hot and met at ss_cold; the white-noise fit puts the pole lower than the block run, by about a fifth, and the run-mode estimate, which uses the block run's pole, still agrees with the transient within 7.2 %. No attempt was made at the row, which stands in signoff/pending.

6. Mismatch at typical
----------------------

`make mismatch` runs amp_loop and jitter at tt without mismatch and over 20 fixed-seed samples, on the extracted amplifier and the drawn loop. The figures below come from one run of `make mismatch SIM_CORES=3` started on commit 1ee50ce with the configuration of 6d88b67 (49 minutes on three cores, 147 CPU-minutes); the sequencer's wait of section 1.46 came later and does not enter these benches. Both benches finished every sample. The target's table step stopped because edern/sweeps.py read only run.log, and the jitter bench, a command bench, writes command.log. It was run again by hand with the same command line once sweeps read either log, on the same run folders. No netlist that these benches simulate has an instance with m or MF above 1 (the run's own netlists, build/mismatch/jitter/netlists). The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - Amplifier phase margin (deg)
     - 80.51
     - 79.53
     - 81.79
     - 0.50
   * - Amplifier output level (V)
     - 0.894
     - 0.758
     - 1.191
     - 0.129
   * - VTH DC level (V)
     - 0.504
     - 0.491
     - 0.526
     - 0.010
   * - sigma(T_S)/T_F, 20 samples
     - 6.49
     - 5.90
     - 7.45
     - 0.36

The worst phase margin is 79.53 deg and the worst sigma_ratio 5.90, both above their limits of 55 deg and 2 (and the stretch aim of 4). Over the samples the search ended between codes 9 and 18 (code 14 without mismatch), sigma(T_S) ran from 119.9 to 145.7 ns, the count jitter from 0.985 to 1.256 ns and the comparator pole from 2.08 to 2.20 MHz. The amplifier figures equal those of the earlier record, because the amplifier did not change. The drawn loop lowered sigma_ratio from 7.77 (17 samples, commit 23e10f1) to 6.49 at nominal.

The amplifier's output spreads by 0.129 V (sigma) with its offset times 100, while VTH, behind the high-pass network, spreads by 10 mV, so the offset never reaches the loop (review finding 1).

7. Review cases
---------------

`make review-cases` applies each patch of tests/cases/review to a copy of the committed tree and runs one bench at tt. Each patch is a deliberate slip of the kind that review findings 15, 18 and 19 name, and each must leave the rows that it targets failing. The figures below come from one run of `make review-cases` on commit 5e21853, the final design with the drawn loop and the health tests. Every case was judged as expected. In each whole run HEALTH_FAIL stayed low, because the window holds about six bits and no test completes in it.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Figure
     - Expected
   * - RING_EN inverted at the ring
     - whole
     - whole.bits 0 (6 bits delivered, none true)
     - 0 bits
   * - Sampler's data input tied low
     - whole
     - whole.bits 0 (3 of 6 bits true, 3 false)
     - 0 bits
   * - CAL and CAL_DONE swapped at the logic's outputs
     - whole
     - whole.bits 0 (7 bits delivered and true, but CAL high at edern_core's pin through the bit window)
     - 0 bits
   * - CAL inverted by its control buffer
     - jitter
     - sigma_ratio 0.054 (count jitter 129.9 ns)
     - far below 2

8. Calibration logic and flow
-----------------------------

The logic bench (tests/logic, run by `python3 -m edern.logic_bench`) drives edern_ctrl from a behavioural slow loop whose T(code) follows the DAC law I(code) = I0 (1 + (16 b4 + (1 + 0.5 b4) CODE[3:0])/30), with single codes overridden by a case. Each half period gets seeded Gaussian jitter, 5 ns per period while CAL is high and 7.5 % of T_S while it is low. The loop model settles as the circuit does: the half period in which the code changes, and the first whole period after PRE release, last a third of T(code) longer, and every count of the search is checked against the settled T(code) within 1.7 cycles. The table below gives every case of one run on commit e57d69c (logic.failures 0, logic.reset_unknowns 0). A residual is the final T_S over 2.0 us, less one.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - T(16) = 1.34 us, 1,000 seeds
     - no CAL_FAIL, residual -0.58 % to +2.73 % (mean +0.61 %)
   * - T(16) = 2.00 us, 1,000 seeds
     - no CAL_FAIL, residual 0.00 % to +2.22 % (mean +0.16 %)
   * - T(16) = 2.84 us, 1,000 seeds
     - no CAL_FAIL, residual -0.27 % to +2.06 % (mean +0.15 %)
   * - T(0) = 2.05 us, T(1) = 1.97 us, 40 runs
     - no CAL_FAIL, 32 end at code 0 and 8 at code 1 (section 1.29)
   * - T(0) = 1.7 us, 40 runs
     - CAL_FAIL in every run, at code 0
   * - T(31) = 1.99 us and 2.05 us, 40 runs each
     - no CAL_FAIL; 31 and 40 end at code 31, the rest at 30
   * - T(31) = 2.5 us, 40 runs
     - CAL_FAIL in every run, at code 31
   * - T(1) = 1.99 us, T(0) = 2.08 us, 16 CLK_REF phases, 40 runs
     - no CAL_FAIL, 15 end at code 0 and 25 at code 1
   * - count_saturated: T(16) = 4.2 us, 40 runs
     - CAL_FAIL in every run, at code 31
   * - code31_over and code31_under: 67.2 and 65.9 cycles at code 31, 40 runs each
     - CAL_FAIL in every run, and none, at code 31
   * - code0_over and code0_under: 62.7 and 60.8 cycles at code 0, 40 runs each
     - no CAL_FAIL, and CAL_FAIL in every run, at code 0
   * - SLOW stalled high and low, in the search and while bits flow
     - CAL_FAIL 514.6 to 514.9 cycles after the last edge, VALID low after
   * - stall_at_start and stall_in_warmup: no SLOW edge from PRE release, or from CAL_DONE
     - CAL_FAIL 512.0 cycles after PRE falls, and after CAL_DONE rises
   * - EN released at 16 phases; EN dropped in the search and while bits flow
     - code 17 every time; every output at its reset level while EN is low
   * - run-mode levels, 8 runs, 96 bits
     - CAL, PRE, RING_EN and BIAS_EN at run-mode levels on every cycle, one VALID per rising SLOW edge with BIT equal to SAMPLE, first VALID at most 37.43 us after EN with T(16) = 2.84 us
   * - latency, 16 EN phases and 48 bits
     - BIAS_EN on the third CLK_REF edge after EN and VALID on the sixth after a SLOW rise, every time
   * - outputs_on_clock
     - 28,740 output changes, none away from a CLK_REF edge or the fall of EN
   * - reset test, EN low, then every output after every edge until CAL_DONE and two bits (1,111 cycles)
     - no unknown output bit

Two cases moved with the DAC law of section 1.36, on a run of the earlier RTL that had failed them. The residual case at T(16) = 1.25 us now gives T(0) = 1.917 us, outside the range, where CAL_FAIL is the right result and code0_short already covers it, so the fast end of the range is searched at T(16) = 1.34 us, which sits at the same place in the new range. The steady law of the run-mode cases moved from T(16) = 2.165 to 2.080 us, because at 2.165 us code 19 counts 63.1 cycles and the search's end then depended on the reference phase. With the planted fault search_wrong_side (a trial bit kept when its count is under 64) the bench reports 15 failures.

The controls that reach analog pins (BIAS_EN, PRE, CAL, RING_EN and CODE) and CAL_DONE and CAL_FAIL are each a flip-flop loaded from the decode of the next state, so no decode of the state register reaches a pin. The levels in each phase and the cycle timing are those of the earlier RTL. The flow's bench counts, in the routed netlist, the nine controls that are not driven by a flip-flop's output directly or through buffers (flow.unregistered_controls, judged by the project's row flow_controls). The earlier RTL, synthesised by Yosys alone, gives 9 there.

`make logic-mutants` applies each patch of tests/cases/mutants, the single-line changes of the search that the earlier bench missed plus COUNT_LOW at 61 and 63 and COUNT_HIGH at 67, to a copy of the logic and runs the bench on it. code0_on_code1_count, which judges code 0 on code 1's count, takes two lines in this RTL. The table below gives one run on commit e57d69c.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Mutant
     - Caught by
   * - no_saturation (count wraps past 127)
     - count_saturated
   * - count_low_61 (COUNT_LOW 61)
     - code0_under
   * - count_low_63 (COUNT_LOW 63)
     - code0_over
   * - count_high_67 (COUNT_HIGH 67)
     - code31_over
   * - code0_on_code1_count
     - code0_over
   * - watchdog_without_discard
     - stall_at_start
   * - watchdog_without_warmup
     - stall_in_warmup
   * - count_from_ending_edge
     - 15 cases, every count a third long
   * - no_discard
     - 13 cases
   * - no_en_sync
     - latency
   * - one_flop_slow
     - latency and code31_under
   * - trial_out_of_reset
     - 23 cases, and 4 unknowns in the reset test

Every mutant is caught, each by at least one case.

The flow script (flow/run.sh) takes edern_ctrl through the stock OpenROAD flow for sky130_fd_sc_hd at 32 MHz with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 0.95 and 1.05 derate and a fixed seed. One run on the registered RTL (signoff sim of the flow bench on two cores, before a rewrap of one line without a change of logic) gave a worst setup slack of 18.31 ns, a worst hold slack of 0.131 ns (fast corner), 0 routing and antenna violations and 0 unregistered controls, each control leaving a dfrtp or dfstp flip-flop through one output buffer. The flow's power report at its default switching activity gives 166 uW at the slow corner, about 104 uA from 1.60 V. That is an upper bound for a block whose counter and synchronisers are most of its toggling, and whole.idd_ua does not include it.

9. Health tests
---------------

edern_health, a module of its own under edern_ctrl, watches the raw bits and the slow periods in RUN. It raises HEALTH_FAIL, which holds until EN falls, and while it is high VALID stays low and READY falls. READY rises when the first 1,024 raw bits after CAL_DONE have passed every test. Its three tests and their cutoffs are given in the table below, for a claimed min-entropy H = 0.8 bit a raw bit and a false alarm of alpha = 2^-30 a test. The cutoffs are parameters of the RTL, computed by edern/model.py from their definitions, and a pytest case checks the two against each other.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Test
     - Rule
     - Cutoff
   * - Repetition count (NIST SP 800-90B section 4.4.1)
     - a run of C equal raw bits fails
     - C = 1 + ceil(30/H) = 39
   * - Adaptive proportion (section 4.4.2)
     - in each window of 1,024 raw bits, the first bit's value seen C times or more fails
     - C = 1 + CRITBINOM(1024, 2^-H, 1 - alpha) = 683
   * - Jitter (source-specific, section 4.3)
     - the CLK_REF count of every slow period in RUN is compared with the one before it, and a block of 64 comparisons with fewer than F counts that differ by 2 or more fails
     - F = 3

The jitter floor comes from the chain of the reference's phase at each rising SLOW edge. A period of mean T and Gaussian jitter sigma counts floor(phi + T/T_ref) cycles and moves the phase phi on, so the pair (phase, previous count) is a Markov chain, which edern.model.jitter_hits follows over a block on a grid of 60 phases. At sigma(T_S) = 2 T_F with T_F = 19.22 ns (the fastest ring of the three corners, jitter bench of the CI run of commit 225526e) and the worst mean period between 64 and 65 cycles, a block holds fewer than 3 hits with probability 4.4e-10, under 2^-30 (9.3e-10), and fewer than 4 with a probability above it, so F = 3. The median block then holds 27 hits, and 51 at the model's sigma(T_S) of about 130 ns. The chain's mean number of hits agrees within 2 % with a seeded draw of 200,000 periods (pytest), and a seeded scratch draw of 400,000 blocks at 40 ns and a mean of 64.25 cycles gave a median of 28 and 7.5e-6 of blocks under 10 hits, against 9.0e-6 from the chain. A silent loop, with only the quiet reference's 1.3 ns of jitter, never gives two counts 2 apart, so it fails its first block.

The logic bench's health testbench (tests/logic/edern_health_tb.sv) calibrates edern_ctrl on the behavioural slow loop, then drives SAMPLE from a seeded or scripted bit source, and gives each run-mode period seeded Gaussian jitter of 40 ns unless a case sets another. A reference model in the testbench, written from the tests' definitions, predicts the raw bit on which HEALTH_FAIL must rise, and every case also checks each VALID against its raw bits or their XOR. The table below gives every case of one run of the logic bench (signoff sim on commit 5e21853, logic.failures 0, logic.reset_unknowns 0). Bits are numbered from the first raw bit after CAL_DONE.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - rct_38, rct_39: a run of 38, then 39 equal bits
     - no alarm, and HEALTH_FAIL on bit 1,162, the run's 39th bit, with READY falling there
   * - apt_682, apt_683: 682, then 683 ones in the second window
     - no alarm, and HEALTH_FAIL on bit 2,048
   * - stuck_stream
     - HEALTH_FAIL on bit 39, READY never high, 38 bits delivered
   * - biased_p75: p(1) = 0.75
     - HEALTH_FAIL on bit 892 (adaptive proportion), READY never high
   * - silent_loop: 1.3 ns of period jitter
     - HEALTH_FAIL on bit 66, the end of the first jitter block, which held 0 hits
   * - jitter_40ns: 3,124 blocks at 40 ns
     - no alarm, fewest hits in a block 13, median 28
   * - unbiased_stream: 200,000 bits
     - no alarm, READY on bit 1,024 and high to the end, 200,000 VALIDs, longest run 16, largest window count 555
   * - drop_in_startup: EN dropped at bit 600, and after a HEALTH_FAIL
     - every output at its reset level while EN is low, READY on the new bit 1,024 after each release
   * - health_fail_sticky: loop silenced after READY
     - HEALTH_FAIL on bit 1,154, then 2,150 bits with no VALID and READY low, cleared when EN falls
   * - mode_xor, mode_xor_stuck, mode_latched
     - with MODE high, 562 VALIDs for 1,124 raw bits, each the XOR of its pair, and a stuck stream caught on raw bit 39; MODE raised after EN release changes nothing
   * - the 26 earlier cases and the reset test, now with MODE, READY and HEALTH_FAIL
     - all pass; no unknown on any of the 15 outputs after reset

The bench ran 2 minutes 45 seconds of one thread, most of it the 200,000-bit case, so its time-out in signoff/edern.toml is now 10 minutes. With the planted fault rct_cutoff_high (the repetition-count cutoff at 40) the bench reported 4 failures, rct_39, stuck_stream, drop_in_startup and mode_xor_stuck, on a patched copy of the sources of commit 5e21853; CI's faults check runs it as an entry. `make logic-mutants` on the same sources caught every mutant of section 8 again; one_flop_slow is now also caught by silent_loop.

The failing bit is not delivered, because VALID is gated by the alarm in the same cycle. With MODE high BIT carries the XOR of two consecutive raw bits and VALID comes every second slow period, while the tests still see every raw bit. MODE is read on the first CLK_REF edge after the reset synchroniser lets go. The whole bench holds MODE low and prints whole.health_fail, judged by the project's row whole_health. In its 44 us window only about six bits come, so no test completes and READY can't rise there.

The model counts the alarms of the three tests over its 200,000 raw bits at each corner, the jitter test on the CLK_REF counts of the same seeded periods, and gives a min-entropy estimate per raw bit from the bits' p(1) and lag-one correlation rho, as a first-order Markov chain with P11 = p + rho (1 - p) and P00 = 1 - p + rho p, whose likeliest long path has the probability max(P00, P11, sqrt(P01 P10)) a bit. The project's rows health_alarms (0) and min_entropy (at least 0.8 bit) judge them at every corner. In the CI run of commit f926d1a the model raised no alarm at any corner and gave 0.998, 0.999 and 0.989 bit at tt, ss_cold and ff_hot.


10. Calibration range over mismatch
-----------------------------------

`make calibration` runs the loop at codes 0 and 31 in calibration mode on edern_core, with the bias cell, the threshold and the control buffers as placed and the six drawn cells extracted, over 20 fixed-seed samples at the three corners, the four crossings of section 4 and two fast, cold ones (ff at 1.98 and 1.62 V, -40 C, resistors and capacitors low), through checks/calibration.toml. Its rows hold every sample inside the counts at which the search raises CAL_FAIL: code 0 at least 62 CLK_REF cycles (1.9375 us) and code 31 at most 66 (2.0625 us). The same configuration runs the whole bench at ff, 1.98 V, -40 C on mismatch samples 1 and 2, which must calibrate and deliver at least 4 bits, the first within 40 us of EN. The check is kept outside CI, because each sample of the whole bench takes about 25 CPU-minutes and the loop runs about two CPU-hours.

The table below gives the worst sample of each row before and after the mend of section 1.47. The runs before it are on commit e9cbc49's circuit (the code-0 and code-31 runs at the two fast, cold corners only, samples 1 to 3 of the whole bench), and those after it on commit 3e59496's circuit (the loop at every corner and crossing, 112 CPU-minutes on four threads, and the whole bench on samples 1 and 2).

.. list-table::
   :header-rows: 1

   * - Row
     - Before, worst of its samples
     - After, worst of its samples
   * - cal_code0 (at least 1.9375 us)
     - 1.850 us at ff, 1.98 V, -40 C (sample 1, sigma 6.1 %), 4 of 20 samples under the bound; 1.876 us at 1.62 V, 1 of 20 under it
     - 2.198 us at ff, 1.98 V, -40 C (sample 1, sigma 1.6 %)
   * - cal_code31 (at most 2.0625 us)
     - 1.211 us at the fast, cold corners (not run elsewhere)
     - 1.814 us at ss, 1.62 V, 105 C (sample 9)
   * - cold_bits (at least 4)
     - 0 bits on sample 1 (search ended at code 0 with CAL_FAIL); 7 bits on samples 2 and 3 (codes 0 and 2)
     - 6 bits on sample 2 (code 5); 7 on sample 1 (code 4)
   * - cold_first_bit (at most 40 us)
     - none on sample 1; 31.94 and 31.38 us on samples 2 and 3
     - 32.16 us on sample 2; 31.75 us on sample 1

The table below gives the range of each corner after the mend, over its 20 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (us)
     - Code 31 (us)
   * - tt
     - 2.730 to 2.904
     - 1.480 to 1.553
   * - ss_cold (ss, 1.62 V, -40 C, passives high)
     - 2.731 to 2.919
     - 1.469 to 1.552
   * - ff_hot (ff, 1.98 V, 105 C, passives low)
     - 2.630 to 2.766
     - 1.442 to 1.500
   * - ss, 1.62 V, 105 C, passives high
     - 3.225 to 3.403
     - 1.742 to 1.814
   * - ff, 1.62 V, 105 C, passives low
     - 2.500 to 2.675
     - 1.407 to 1.488
   * - ss, 1.62 V, -40 C, passives low
     - 2.303 to 2.457
     - 1.262 to 1.333
   * - ff, 1.98 V, 105 C, passives high
     - 3.105 to 3.266
     - 1.676 to 1.749
   * - ff, 1.98 V, -40 C, passives low
     - 2.198 to 2.338
     - 1.199 to 1.263
   * - ff, 1.62 V, -40 C, passives low
     - 2.255 to 2.414
     - 1.227 to 1.299

Without mismatch the same benches give T(0) of 2.231 us at ff, 1.98 V, -40 C and 2.660 us at ff_hot, and T(31) of 1.490 us at ss_cold and 1.764 us at the ss, 105 C crossing (signoff sim of the loop bench without mismatch on commit 3e59496's circuit), so at a fixed code T_S is 17 to 20 % longer at 105 C than at -40 C at one process corner and supply. At ff, -40 C the same runs give T(0) of 2.292 us and T(31) of 1.248 us at 1.62 V against 2.231 and 1.218 us at 1.98 V, 2.5 to 2.7 % longer at the low supply.
