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
 edern_ctrl (SystemVerilog, CLK_REF 32 MHz): reset, sequence, BIT and VALID
```

## 1. Results

The table below holds every row of the specification (signoff/edern.limits.toml and, for the drawn amplifier, signoff/noise_amp.limits.toml), with its figure at each corner where a bench ran. The noise amplifier is drawn (layout/noise_amp.tcl), and its extracted netlist, with capacitance only, replaces its schematic in every bench of both configurations. Every other block is a transistor-level netlist of its xschem cell with estimated wire capacitance, listed as "schematic". The calibration search is not built: the whole circuit runs with CODE held at 16 for the seven periods that the search will take, so its period is the uncalibrated T_S at code 16. sigma(T_S) is an estimate from .noise, because ngspice devices are silent in transient. Every row that is not met stands in signoff/pending with its reason.

The figures at tt, ss_cold and ff_hot come from one run of .ci/run on a clean clone of commit 735a627, with HOME empty and the shared folder beside it, on 2026-12-23. That run took 71 minutes on 8 cores while other sweeps shared the machine. noise_amp.toml ended SIGNOFF PASS. edern.toml ended SIGNOFF FAIL for two reasons that are not the design's: its jitter bench was stopped by hand during the run (exit -15), so jitter_ratio has no figure from it, and the planted fault sampler_from_ring was not caught, because its first patch fed the sampler FAST and TFF_QB, and the sampler then still followed the tff. The patch now feeds it FAST and an inverted copy (design notes, 1.26); `.ci/run` was not run again on that change. The jitter figures come from `signoff sim signoff/edern.toml jitter` on the same design: at tt the nominal run of `make mismatch` (commit 23e10f1), at ss_cold and ff_hot a run on commit 735a627 (count jitter in calibration 1.26 and 1.38 ns, T_F 23.2 and 19.2 ns). Trim rows give the worst of 20 fixed-seed mismatch samples; `signoff run` judges them at tt, where the specification sets the mismatch runs, and the figures at ss_cold and ff_hot come from `signoff sim signoff/edern.toml trim --corner CORNER --samples 20` on commit 735a627.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|-----|-------|----|---------|--------|--------|--------|
| function_typical | whole.bits >= 4 | 12 | - | - | schematic, extracted amplifier, logic in d_cosim | met |
| function_corners | whole.bits >= 4 | 12 | 10 | 14 | schematic, extracted amplifier, logic in d_cosim | met |
| jitter_ratio | sigma(T_S)/T_F >= 2 | 7.77 | 6.76 | 8.25 | .noise estimate, extracted amplifier | met |
| calibrated_period | 1.84 to 2.16 us | 1.915 | 2.061 | 1.745 | schematic, CODE held at 16 | unmet at ff_hot, the search is not built |
| first_bit | <= 40 us | 28.8 | 30.3 | 27.2 | schematic | met |
| trim_code0 | >= 2.0 us | 2.741 | 2.811 | 2.542 | schematic relaxation loop | met |
| trim_code31 | <= 2.0 us | 1.452 | 1.556 | 1.336 | schematic relaxation loop | met |
| trim_step | <= 5 % | 4.46 | 4.43 | 3.81 | schematic relaxation loop | met |
| amp_phase_margin (edern) | >= 55 deg | 80.5 | 80.7 | 81.3 | extracted amplifier with the threshold and comparator cells | met |
| amp_phase_margin (noise_amp) | >= 55 deg | 81.4 | 80.9 | 82.9 | extracted amplifier with a kit-device load | met, with DRC and LVS clean |
| supply_current | <= 600 uA | 197.1 | (180.2) | (216.9) | schematic, logic excluded | met |
| bit_bias | <= 0.005 | not run | not run | not run | model | the model is not built |
| model_agreement | <= 5 % | not run | not run | not run | model | the model is not built |
| ota_phase_margin | >= 55 deg | 84.5 | 85.1 | 84.2 | schematic | met |
| logic_bench | 0 failures | not run | - | - | Icarus | the bench is not written |
| logic_reset | 0 unknowns | not run | - | - | Icarus | the bench is not written |
| flow_setup | >= 0 ns | not run | - | - | OpenROAD | the flow script is not written |
| flow_hold | >= 0 ns | not run | - | - | OpenROAD | the flow script is not written |
| flow_routing | 0 violations | not run | - | - | OpenROAD | the flow script is not written |
| jitter_ratio_stretch | >= 4 (stretch) | 7.77 | 6.76 | 8.25 | .noise estimate | met |
| bit_tests | 0 misses (stretch) | not run | not run | not run | model | the tests are not written |

The supply current row is set at typical alone; the figures in parentheses are printed by the same bench at the other corners. whole.idd_ua excludes the logic, which runs in d_cosim. The amplifier's phase margin is judged twice, in the whole circuit's configuration with its real load and in its own analog configuration, both on the extracted layout. Worst settling comes from `signoff sim signoff/edern.toml startup` (design notes, section 3); every other figure below comes from the CI run named above.

The benches also print the figures below, which the design review's cases need.

| Figure | Bench | tt | ss_cold | ff_hot |
|--------|-------|----|---------|--------|
| Power-down current beside IBIAS (uA) | whole | 0.014 | 0.006 | 2.80 |
| SLOW edges while EN is low | whole | 0 | 0 | 0 |
| PRE released after EN (us) | whole | 10.10 | 10.10 | 10.10 |
| First SLOW edge after PRE release (us) | whole | 1.35 | 1.46 | 1.24 |
| Discarded period (us), against ts_mean_us | whole | 1.915 | 2.061 | 1.744 |
| Worst settling of references and pump current (us) | startup | 6.31 | 7.12 | 5.71 |
| Amplifier output DC level (V) | amp_loop | 0.894 | 0.799 | 0.985 |
| VTH DC level (V) | amp_loop | 0.504 | 0.453 | 0.555 |
| Bit window closes after EN (us) | whole | 36.3 | 38.3 | 34.0 |
| Bench stop after EN (us) | whole | 50.0 | 50.0 | 50.0 |

The crossings (make crossings), the mismatch sweeps at tt (make mismatch), the seeded-noise check of the jitter estimate (make noise-check) and the review cases (make review-cases) are recorded with their runs in sections 4 to 7 of doc/design_notes.rst. At the four crossings every block works and every row is met; the lowest T(0) of 20 samples is 2.301 us and the highest T(31) 1.778 us. Over 20 mismatch samples at tt the amplifier's phase margin is at least 79.5 deg and VTH's DC level spreads by 10 mV (sigma), while the amplifier's own output spreads by 125 mV. The seeded-noise transient agrees with the jitter estimate within 3.7 %, and the noise moves mean T_S by 1.5 %.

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
| CAL_FAIL  | out | held low; the search that drives it is not built |
| CODE[4:0] | out | DAC code, held at 16 |

After EN rises the sequencer waits 320 CLK_REF cycles (10.1 us) for the references and the pump current, releases PRE, discards the first rising SLOW edge and lets seven slow periods pass in calibration mode. It then releases CAL, raises RING_EN and CAL_DONE, and from the second rising SLOW edge after that delivers one bit per slow period, read three cycles after the synchronised edge.

## 3. Set-up and use

The project needs the `signoff` command, ngspice 45, xschem, Icarus Verilog, Magic, Netgen and KLayout from the machine image, and the SKY130 PDK under PDK_ROOT (default /opt/pdk). Only `SIGNOFF PASS` on the last line of `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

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

.ci/run does all three from a clean tree and prints signoff/pending.
