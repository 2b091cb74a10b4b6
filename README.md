# Edern

Edern is a true random bit source for the cryptographic processor of a SKY130 smart-card chip. A relaxation oscillator with a period T_S of 2.0 us samples a current-starved ring oscillator of period T_F through a T flip-flop. The thermal noise of a matched res_high_po pair, amplified 40 dB, moves the threshold of the relaxation oscillator's Schmitt comparator, so every slow period carries a timing error many fast periods wide (noise-enhanced jitter, after M. Bucci et al., "A high-speed oscillator-based truly random number source for cryptographic applications on a smart card IC", IEEE Transactions on Computers, vol. 52, April 2003). A successive-approximation calibrator sets the 5-bit charge-pump DAC once after enable so that T_S is 2.0 us at every corner.

```
 VCM --[Rn1]-- + noise_amp (G = 100) --> threshold (HP 100 kHz, LP 4 MHz) --> VTH
 R1-R2 tap --[Rn2]-- -                   CAL: VTH shorted to VREF,            |
                                         VTHC = VREFQ; run: VTHC = VTH        v VTHC
 IBIAS -> bias --> currents, VREF, VREFQ, VCM, power-down    comparator (Schmitt) --> SLOW
 timing_cap (4.1 pF)  <-- charge_pump <-- idac <-- CODE[4:0]          ^                   |
       |  PRE: held at VREF          ^ steered by SLOW               |                   |
       '--> ota (5T, unity buffer) ---------------------------------> VTRI            |
 ring (4 starved inverters + starved NAND, RING_EN) --> tff --> sampler (SLOW rising) --> SAMPLE
 edern_ctrl (SystemVerilog, CLK_REF 32 MHz): reset, SAR search of CODE, CAL_FAIL, health tests, BIT and VALID
```

## 1. Results

The table below holds every row of the specification (signoff/edern.limits.toml, and for the drawn cells signoff/noise_amp.limits.toml and signoff/relax_loop.limits.toml), with its figure at each corner where a bench ran. Six cells are drawn by Magic Tcl scripts (layout/): the noise amplifier and the five cells of the relaxation loop (idac, charge_pump, timing_cap, ota, comparator). Their extracted netlists, with capacitance only, replace their schematics in every bench of every configuration. The bias, threshold, ring, tff and sampler cells are transistor-level netlists of their xschem schematics with estimated wire capacitance. In the Source column, "extracted" marks a figure whose bench runs on extracted cells alone (besides kit devices and the bench's own sources), and "mixed" one whose bench also holds schematic cells. The calibration logic runs as RTL in ngspice through d_cosim. sigma(T_S) is an estimate from .noise, because ngspice devices are silent in transient, and the model's rows are figures of the Python model with parameters from transistor block runs at the same corner.

The figures come from one .ci/run on a clean clone of commit b5acbfc, with HOME empty and the shared folder beside it, on 2026-12-24. It took 108 minutes on 8 cores and 425 CPU-minutes of its own (user and system time of the run and its simulators), with crossing and trim sweeps of four threads sharing the machine for most of its first 75 minutes. That is nearly three times the 150 CPU-minute aim, and 425 CPU-minutes on a 2-core machine would take longer than CI's 120 minutes (design notes 1.44). edern.toml ended SIGNOFF OPEN (every row met; the open item is the OTA fault's entry on trim_code31, design notes 1.35), noise_amp.toml SIGNOFF PASS and relax_loop.toml SIGNOFF OPEN (its row met; the open item is the DAC fault's entry on trim_code31, design notes 1.42). Trim rows give the worst of 20 fixed-seed mismatch samples at tt, where the specification sets the mismatch runs. Later commits change only documents and comments.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|-----|-------|----|---------|--------|--------|--------|
| function_typical | whole.bits >= 4 | 6 | - | - | mixed, logic in d_cosim | met |
| function_corners | whole.bits >= 4 | 6 | 6 | 6 | mixed, logic in d_cosim | met |
| jitter_ratio | sigma(T_S)/T_F >= 2 | 4.92 | 4.31 | 5.11 | .noise estimate, mixed | met |
| calibrated_period | 1.84 to 2.16 us | 1.973 | 2.017 | 1.988 | mixed, with the search (codes 17, 16, 15) | met |
| first_bit | <= 40 us | 32.53 | 32.66 | 33.44 | mixed | met |
| trim_code0 | >= 2.0 us | 2.661 | - | - | extracted relaxation loop | met |
| trim_code31 | <= 2.0 us | 1.567 | - | - | extracted relaxation loop | met |
| trim_step | <= 5 % | 2.89 | - | - | extracted relaxation loop | met |
| trim_code31 (relax_loop) | <= 2.0 us | 1.567 | - | - | extracted relaxation loop | met, with DRC and LVS clean on the five cells |
| amp_phase_margin (edern) | >= 55 deg | 80.5 | 80.7 | 81.3 | extracted amplifier with the threshold (schematic) and comparator (extracted) cells | met |
| amp_phase_margin (noise_amp) | >= 55 deg | 81.4 | 80.9 | 82.9 | extracted amplifier with a kit-device load | met, with DRC and LVS clean |
| supply_current | <= 600 uA | 198.0 | (181.3) | (218.1) | mixed, logic excluded, the bench's 10 uA IBIAS included | met |
| bit_bias | <= 0.005 | 0.00063 | 0.00103 | 0.00074 | model, 200,000 bits | met |
| model_agreement | <= 5 % | 1.66 | 1.50 | 3.16 | model against the transistor loop (mixed) | met |
| ota_phase_margin | >= 55 deg | 61.4 | 63.1 | 60.6 | extracted OTA, comparator and capacitor | met |
| logic_bench | 0 failures | 0 | - | - | Icarus, RTL | met |
| logic_reset | 0 unknowns | 0 | - | - | Icarus, RTL | met |
| flow_setup | >= 0 ns | 16.37 | - | - | OpenROAD, slow and fast Liberty, 5 % derate | met |
| flow_hold | >= 0 ns | 0.135 | - | - | OpenROAD, slow and fast Liberty, 5 % derate | met |
| flow_routing | 0 violations | 0 | - | - | OpenROAD, detailed route and antenna | met |
| flow_controls (the project's own row) | 0 controls | 0 | - | - | OpenROAD, routed netlist | met |
| jitter_ratio_stretch | >= 4 (stretch) | 4.92 | 4.31 | 5.11 | .noise estimate | met |
| bit_tests | 0 misses (stretch) | 0 | 1 | 0 | model, 20 sequences of 10,000 bits | missed at ss_cold (stretch, listed in signoff/pending) |
| health_alarms (the project's own row) | 0 alarms | 0 | 0 | 0 | model, 200,000 bits, the three health tests | met |
| min_entropy (the project's own row) | >= 0.8 bit | 0.998 | 0.996 | 0.995 | model, Markov estimate from p(1) and the lag-one correlation | met |
| whole_health (the project's own row) | HEALTH_FAIL low | 0 | 0 | 0 | mixed, logic in d_cosim, MODE low | met |

Figures in parentheses are printed at corners where the row is not judged. whole.idd_ua is the mean supply current of the running circuit and includes the bench's 10 uA IBIAS source, while the power-down current below has IBIAS subtracted. Both exclude the logic, which runs in d_cosim; the flow's power report for edern_ctrl with the health tests gives 242.1 uA at its fast corner (ff, -40 C, 1.95 V) in the same run, mostly clock power (design notes 1.45), so the IP draws about 440 uA at tt with it. The amplifier's phase margin is judged twice, in the whole circuit's configuration with its real load and in its own analog configuration, both on the extracted layout. flow_controls counts the controls that reach analog pins and are not driven by a flip-flop in the routed netlist.

The benches also print the figures below, which the design review's cases need (same run).

| Figure | Bench | tt | ss_cold | ff_hot |
|--------|-------|----|---------|--------|
| DAC code found by the search | whole | 17 | 16 | 15 |
| Bits delivered, true, skipped at a tff edge | whole | 6, 6, 0 | 6, 6, 0 | 6, 6, 0 |
| Power-down current, IBIAS subtracted (uA) | whole | 0.022 | 0.013 | 2.81 |
| SLOW edges while EN is low | whole | 0 | 0 | 0 |
| PRE released after EN (us) | whole | 11.10 | 11.10 | 11.10 |
| HEALTH_FAIL, READY seen in the window | whole | 0, 0 | 0, 0 | 0, 0 |
| Comparator pole fitted at the corner (MHz) | jitter | 1.45 | 1.52 | 1.40 |
| Count jitter in calibration mode (ns) | jitter | 0.82 | 0.81 | 0.86 |
| T_F (ns) | jitter | 20.01 | 23.23 | 19.22 |
| OTA DC gain (dB), unity-gain frequency (MHz) | ota_loop | 40.9, 13.2 | 41.7, 15.8 | 37.7, 11.4 |

The drawn cells have the areas below (signoff's area figure of each cell, from the same run). The loop's cells are not yet placed together, so the loop's total is the sum of its cells' areas.

| Cell | Size (um) | Area (um2) |
|------|-----------|------------|
| noise_amp | 73.21 x 74.79 | 5475 |
| idac | 179.37 x 96.85 | 17371 |
| charge_pump | 174.09 x 20.45 | 3559 |
| timing_cap | 46.86 x 45.40 | 2127 |
| ota | 97.77 x 21.99 | 2149 |
| comparator | 61.09 x 29.32 | 1791 |
| relaxation loop, five cells | - | 26997 |

In the same run the planted faults rct_cutoff_high (the repetition-count cutoff at 40 in rtl/edern_health.sv: logic_bench, 4 failures), search_wrong_side (logic_bench, 23 failures), ota_mirror_diode_model (the OTA's mirror diode on its output side, in layout/ota.tcl: model_agreement, 49.0 to 49.1 %, a lower bound from the stopped loop), vtri_wire_pico (the timing node's wiring estimate typed as 5 pF in spice/relax_loop.spice: model_agreement, 43.2 to 47.6 %), sampler_from_ring (function_typical, 0 bits), rn2_strap (LVS), miller_open (amp_phase_margin on the extracted layout) and idac_bit4_strap_lvs (LVS) were caught. Two were not: ota_mirror_diode on trim_code31 (design notes, 1.35) and idac_bit4_strap on trim_code31 of relax_loop.toml, where code 31 without bit 4 still gives at most 1.892 us over the 20 samples (design notes, 1.42). Both stand in signoff/pending. `signoff run --release` ran once on noise_amp.toml (SIGNOFF PASS, commit 1ee50ce) and on relax_loop.toml (SIGNOFF FAIL on the DAC fault's listed miss, commit f926d1a); it was not run on edern.toml, where it would repeat the whole run and end SIGNOFF FAIL on the OTA fault's open entry.

The outside-CI records are in doc/design_notes.rst with their commits. On the circuit of commit 3e59496, with the comparator, DAC copy and capacitor of design notes 1.47, make calibration ran the loop at codes 0 and 31 over 20 samples at every corner and crossing and the whole circuit on two samples at ff, 1.98 V, -40 C (section 10), and the crossings ran every block's bench at six crossings with trim over 20 samples at three of them (section 4). The start-up settling at the other corners (section 3), the mismatch sweeps at tt (section 6), the seeded-noise check at tt, ss_cold and ff_hot (section 5, its comparator_pole row missed at tt and ff_hot and listed in signoff/pending), and the review cases (section 7) predate that change and were not run again, and the health-test cases (section 9) and the logic mutants (sections 8 and 9) run the logic alone, which did not change; the trim rows over 20 samples at ss_cold and ff_hot and the DAC's DC mismatch on both model sets (make dac-mismatch) were run on the schematic loop. The datasheet is doc/datasheet.rst, and doc/design_review.rst maps every finding of the design review to the bench or run that covers it.

## 2. Ports

The IP's top level, edern_trng (spice/edern_trng.spice), has the ports below. edern_core (spice/edern_core.spice) holds every analog cell and the kit buffers that carry the control signals; edern_ctrl (rtl/edern_ctrl.sv) runs in ngspice through d_cosim.

| Port      | Dir | Description |
|-----------|-----|-------------|
| VDD, VSS  | -   | 1.62 to 1.98 V supply |
| IBIAS     | in  | 10 uA from the chip, sunk by a diode-connected nfet |
| CLK_REF   | in  | 32 MHz reference clock |
| EN        | in  | high runs the IP; low powers every block down and resets the logic. It must be held low while VDD ramps, because Edern has no power-on reset of its own |
| MODE      | in  | read at EN release: low gives every raw bit on BIT, high the XOR of two consecutive raw bits with VALID every second slow period |
| BIT       | out | output bit, held until the next VALID |
| VALID     | out | one CLK_REF cycle per new output bit; low while HEALTH_FAIL or CAL_FAIL is high |
| READY     | out | high once the first 1,024 raw bits after CAL_DONE have passed the health tests; falls with HEALTH_FAIL |
| HEALTH_FAIL | out | high when the repetition-count, adaptive-proportion or jitter test fails; held until EN falls |
| CAL_DONE  | out | high once the code is frozen and the ring runs |
| CAL_FAIL  | out | high when the search fails its range check at code 0 or 31, or SLOW stops for 512 CLK_REF cycles; VALID then stays low until EN falls |
| CODE[4:0] | out | DAC code found by the search |

After EN rises the sequencer waits 352 CLK_REF cycles (11.1 us) for the references and the pump current, releases PRE and discards the first rising SLOW edge. A successive-approximation search then counts CLK_REF cycles over one full slow period for each of five trial codes, from bit 4 down to bit 0, and keeps a bit when its count is at least 64. A search that ends at code 0 or 31 counts one more period there and raises CAL_FAIL at code 0 under 62 counts or at code 31 over 66. The sequencer then freezes CODE, releases CAL, raises RING_EN and CAL_DONE, and from the second rising SLOW edge after that delivers one bit per slow period, read three cycles after the synchronised edge. The datasheet (doc/datasheet.rst) gives the sequence with its timing.

## 3. Set-up and use

The project needs the `signoff` command, ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD from the machine image, OpenROAD-flow-scripts under FLOW_HOME, and the SKY130 PDK under PDK_ROOT (default /opt/pdk). The Python packages (numpy, scipy, pytest and matplotlib) come from requirements.txt. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, this installs the Python packages into .venv and builds the netlists, the logic and the six drawn cells (build/layout, never committed):

    make all venv

This runs the tests:

    make test

This runs the sign-off of the three configurations, signoff/edern.toml (the whole circuit, kind models), signoff/noise_amp.toml (the drawn amplifier, kind analog) and signoff/relax_loop.toml (the drawn relaxation loop, kind analog):

    make signoff

These run longer checks outside CI, each writing its figures under build/:

| Target | What it runs |
|--------|--------------|
| make crossings | each block's shortest bench at the six crossings, trim over 20 samples at each |
| make calibration | the loop at codes 0 and 31 in calibration mode over 20 samples at every corner and crossing, and the whole circuit on two samples at ff, 1.98 V, -40 C |
| make mismatch | amp_loop and jitter over 20 fixed-seed samples at tt |
| make noise-check | the seeded-noise transient of the relaxation loop against the jitter estimate, at tt, ss_cold and ff_hot (about 82 CPU-minutes a corner) |
| make review-cases | the whole bench at tt on copies patched with the review cases of tests/cases/review |
| make layout-png | doc/CELL_layout.png of each drawn cell from the built layout |
| make datasheet-runs | the trim bench once at each corner without mismatch, for the datasheet's plot |
| make dac-mismatch | the DAC alone in DC over 40 fixed-seed samples on the kit's binned and continuous models, with the worst period step estimated from the currents |
| make logic-mutants | the logic bench on copies of the RTL patched with the single-line changes of tests/cases/mutants, with a table of those caught |
| make plots RUN=... LABEL=... TRIM_LABEL=... | the datasheet's plots from a sign-off run folder and the trim runs, each labelled with its run |

.ci/run does all three from a clean tree and prints signoff/pending.
