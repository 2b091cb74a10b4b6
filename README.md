# Edern

Edern is a true random bit source for the cryptographic processor of a SKY130 smart-card chip. A relaxation oscillator with a period T_S of 2.0 us samples a current-starved ring oscillator of period T_F through a T flip-flop. The thermal noise of a matched res_high_po pair, amplified 40 dB, moves the threshold of the relaxation oscillator's Schmitt comparator, so every slow period carries a timing error many fast periods wide (noise-enhanced jitter, after M. Bucci et al., "A high-speed oscillator-based truly random number source for cryptographic applications on a smart card IC", IEEE Transactions on Computers, vol. 52, April 2003). A successive-approximation calibrator sets the 5-bit charge-pump DAC once after enable so that T_S is 2.0 us at every corner.

```
 VCM --[Rn1]-- + noise_amp (G = 100) --> threshold (HP 100 kHz, LP 4 MHz) --> VTH
 R1-R2 tap --[Rn2]-- -                   CAL: VTH shorted to VREF,            |
                                         VTHC = VREFQ; run: VTHC = VTH        v VTHC
 IBIAS -> bias --> currents, VREF, VREFQ, VCM, power-down    comparator (Schmitt) --> SLOW
 timing_cap (4.65 pF) <-- charge_pump <-- idac <-- CODE[4:0]          ^                   |
       |  PRE: held at VREF          ^ steered by SLOW               |                   |
       '--> ota (5T, unity buffer) ---------------------------------> VTRI            |
 ring (4 starved inverters + starved NAND, RING_EN) --> tff --> sampler (SLOW rising) --> SAMPLE
 edern_ctrl (SystemVerilog, CLK_REF 32 MHz): reset, SAR search of CODE, CAL_FAIL, BIT and VALID
```

## 1. Results

The table below holds every row of the specification (signoff/edern.limits.toml and, for the drawn amplifier, signoff/noise_amp.limits.toml), with its figure at each corner where a bench ran. The noise amplifier is drawn (layout/noise_amp.tcl), and its extracted netlist, with capacitance only, replaces its schematic in every bench of both configurations. Every other block is a transistor-level netlist of its xschem cell with estimated wire capacitance, listed as "schematic". The calibration logic runs as RTL in ngspice through d_cosim. sigma(T_S) is an estimate from .noise, because ngspice devices are silent in transient, and the model's rows are figures of the Python model with parameters from transistor block runs at the same corner.

The figures come from one .ci/run on a clean clone of commit e57d69c, with HOME empty and the shared folder beside it, on 2026-12-23. It took 22 minutes on 8 cores, and the machine's busy time over the run, which includes a few short runs of the logic bench beside it, was 107 CPU-minutes. edern.toml ended SIGNOFF OPEN (every row met; the one open item is the OTA fault's entry on trim_code31, design notes 1.35) and noise_amp.toml SIGNOFF PASS. Trim rows give the worst of 20 fixed-seed mismatch samples at tt, where the specification sets the mismatch runs; the trim figures at ss_cold and ff_hot, in parentheses, are the worst of 20 samples from `signoff sim signoff/edern.toml trim --samples 20` on commit 963dacf, which has the same circuit.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|-----|-------|----|---------|--------|--------|--------|
| function_typical | whole.bits >= 4 | 7 | - | - | schematic, extracted amplifier, logic in d_cosim | met |
| function_corners | whole.bits >= 4 | 7 | 7 | 6 | schematic, extracted amplifier, logic in d_cosim | met |
| jitter_ratio | sigma(T_S)/T_F >= 2 | 7.60 | 6.61 | 8.07 | .noise estimate, extracted amplifier | met |
| calibrated_period | 1.84 to 2.16 us | 1.978 | 2.002 | 2.015 | schematic, with the search (codes 14, 17, 8) | met |
| first_bit | <= 40 us | 31.69 | 31.25 | 30.47 | schematic | met |
| trim_code0 | >= 2.0 us | 2.586 | (2.661) | (2.369) | schematic relaxation loop | met |
| trim_code31 | <= 2.0 us | 1.490 | (1.592) | (1.347) | schematic relaxation loop | met |
| trim_step | <= 5 % | 3.15 | (3.26) | (3.32) | schematic relaxation loop | met |
| amp_phase_margin (edern) | >= 55 deg | 80.5 | 80.7 | 81.3 | extracted amplifier with the threshold and comparator cells | met |
| amp_phase_margin (noise_amp) | >= 55 deg | 81.4 | 80.9 | 82.9 | extracted amplifier with a kit-device load | met, with DRC and LVS clean |
| supply_current | <= 600 uA | 197.0 | (180.2) | (216.4) | schematic, logic excluded, the bench's 10 uA IBIAS included | met |
| bit_bias | <= 0.005 | 0.00120 | 0.00033 | 0.00064 | model, 200,000 bits | met |
| model_agreement | <= 5 % | 2.29 | 1.64 | 4.39 | model against the schematic relaxation loop | met |
| ota_phase_margin | >= 55 deg | 64.7 | 66.2 | 64.2 | schematic | met |
| logic_bench | 0 failures | 0 | - | - | Icarus, RTL | met |
| logic_reset | 0 unknowns | 0 | - | - | Icarus, RTL | met |
| flow_setup | >= 0 ns | 18.31 | - | - | OpenROAD, slow and fast Liberty, 5 % derate | met |
| flow_hold | >= 0 ns | 0.131 | - | - | OpenROAD, slow and fast Liberty, 5 % derate | met |
| flow_routing | 0 violations | 0 | - | - | OpenROAD, detailed route and antenna | met |
| flow_controls (the project's own row) | 0 controls | 0 | - | - | OpenROAD, routed netlist | met |
| jitter_ratio_stretch | >= 4 (stretch) | 7.60 | 6.61 | 8.07 | .noise estimate | met |
| bit_tests | 0 misses (stretch) | 0 | 0 | 0 | model, 20 sequences of 10,000 bits | met |

Figures in parentheses are printed at corners where the row is not judged. whole.idd_ua is the mean supply current of the running circuit and includes the bench's 10 uA IBIAS source, while the power-down current below has IBIAS subtracted. Both exclude the logic, which runs in d_cosim; the flow's power report for edern_ctrl at its default switching activity gives 166 uW at the slow corner, about 104 uA from 1.60 V, an upper bound (design notes, section 8). The amplifier's phase margin is judged twice, in the whole circuit's configuration with its real load and in its own analog configuration, both on the extracted layout. flow_controls counts the controls that reach analog pins and are not driven by a flip-flop in the routed netlist.

The benches also print the figures below, which the design review's cases need (same run).

| Figure | Bench | tt | ss_cold | ff_hot |
|--------|-------|----|---------|--------|
| DAC code found by the search | whole | 14 | 17 | 8 |
| Bits delivered, true, skipped at a tff edge | whole | 7, 7, 0 | 7, 7, 0 | 7, 6, 1 |
| Power-down current, IBIAS subtracted (uA) | whole | 0.014 | 0.006 | 2.80 |
| SLOW edges while EN is low | whole | 0 | 0 | 0 |
| PRE released after EN (us) | whole | 10.10 | 10.10 | 10.10 |
| Comparator pole fitted at the corner (MHz) | jitter | 2.39 | 2.64 | 2.16 |
| Count jitter in calibration mode (ns) | jitter | 1.25 | 1.24 | 1.35 |
| T_F (ns) | jitter | 20.01 | 23.23 | 19.22 |
| OTA DC gain (dB), unity-gain frequency (MHz) | ota_loop | 38.4, 26.0 | 39.5, 29.6 | 33.5, 23.4 |

In the same run the planted faults search_wrong_side (logic_bench, 15 failures), ota_mirror_diode_model (model_agreement, 48.2 to 48.5 %, a lower bound from the stopped loop), sampler_from_ring (function_typical, 0 bits), rn2_strap (LVS) and miller_open (amp_phase_margin on the extracted layout) were caught; ota_mirror_diode on trim_code31 was not (design notes, 1.35). `signoff run --release` was not run on this commit; it would end SIGNOFF FAIL for edern.toml while signoff/pending holds an item.

The trim rows at ss_cold, ff_hot and the four crossings over 20 samples, the start-up settling at every corner and crossing, the DAC's DC mismatch on both model sets (make dac-mismatch) and the logic mutants (make logic-mutants) were run on the final DAC and logic and are recorded with their commits in doc/design_notes.rst (sections 1.36, 2, 3, 4 and 8). The other benches of the crossings, the mismatch sweeps at tt (make mismatch), the seeded-noise check of the jitter estimate (make noise-check) and the review cases (make review-cases) were run on the second release, before the search, the model, the last OTA change, the DAC change and the fitted comparator pole, and were not run again (design notes, sections 4 to 7). The datasheet is doc/datasheet.rst, and doc/design_review.rst maps every finding of the design review to the bench or run that covers it.

## 2. Ports

The IP's top level, edern_trng (spice/edern_trng.spice), has the ports below. edern_core (spice/edern_core.spice) holds every analog cell and the kit buffers that carry the control signals; edern_ctrl (rtl/edern_ctrl.sv) runs in ngspice through d_cosim.

| Port      | Dir | Description |
|-----------|-----|-------------|
| VDD, VSS  | -   | 1.62 to 1.98 V supply |
| IBIAS     | in  | 10 uA from the chip, sunk by a diode-connected nfet |
| CLK_REF   | in  | 32 MHz reference clock |
| EN        | in  | high runs the IP; low powers every block down and resets the logic. It must be held low while VDD ramps, because Edern has no power-on reset of its own |
| BIT       | out | raw bit, held until the next VALID |
| VALID     | out | one CLK_REF cycle per new raw bit |
| CAL_DONE  | out | high once the code is frozen and the ring runs |
| CAL_FAIL  | out | high when the search fails its range check at code 0 or 31, or SLOW stops for 512 CLK_REF cycles; VALID then stays low until EN falls |
| CODE[4:0] | out | DAC code found by the search |

After EN rises the sequencer waits 320 CLK_REF cycles (10.1 us) for the references and the pump current, releases PRE and discards the first rising SLOW edge. A successive-approximation search then counts CLK_REF cycles over one full slow period for each of five trial codes, from bit 4 down to bit 0, and keeps a bit when its count is at least 64. A search that ends at code 0 or 31 counts one more period there and raises CAL_FAIL at code 0 under 62 counts or at code 31 over 66. The sequencer then freezes CODE, releases CAL, raises RING_EN and CAL_DONE, and from the second rising SLOW edge after that delivers one bit per slow period, read three cycles after the synchronised edge. The datasheet (doc/datasheet.rst) gives the sequence with its timing.

## 3. Set-up and use

The project needs the `signoff` command, ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD from the machine image, OpenROAD-flow-scripts under FLOW_HOME, and the SKY130 PDK under PDK_ROOT (default /opt/pdk). The Python packages (numpy, scipy, pytest and matplotlib) come from requirements.txt. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, this installs the Python packages into .venv and builds the netlists, the logic and the layout of noise_amp (build/layout, never committed):

    make all venv

This runs the tests:

    make test

This runs the sign-off of both configurations, signoff/edern.toml (the whole circuit, kind models) and signoff/noise_amp.toml (the drawn amplifier, kind analog):

    make signoff

These run longer checks outside CI, each writing its figures under build/:

| Target | What it runs |
|--------|--------------|
| make crossings | each block's shortest bench at the four crossings, trim over 20 samples at each |
| make mismatch | amp_loop and jitter over 20 fixed-seed samples at tt |
| make noise-check | the seeded-noise transient of the relaxation loop against the jitter estimate |
| make review-cases | the whole bench at tt on copies patched with the review cases of tests/cases/review |
| make layout-png | doc/noise_amp_layout.png from the built layout |
| make datasheet-runs | the trim bench once at each corner without mismatch, for the datasheet's plot |
| make dac-mismatch | the DAC alone in DC over 40 fixed-seed samples on the kit's binned and continuous models, with the worst period step estimated from the currents |
| make logic-mutants | the logic bench on copies of the RTL patched with the single-line changes of tests/cases/mutants, with a table of those caught |
| make plots RUN=... LABEL=... TRIM_LABEL=... | the datasheet's plots from a sign-off run folder and the trim runs, each labelled with its run |

.ci/run does all three from a clean tree and prints signoff/pending.
