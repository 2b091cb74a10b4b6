# Edern

Edern is a true random bit source for the cryptographic processor of a SKY130 smart-card chip. A relaxation oscillator with a period T_S of 2.0 us samples a current-starved ring oscillator of period T_F through a T flip-flop. The thermal noise of a matched res_high_po pair, amplified 40 dB, moves the threshold of the relaxation oscillator's Schmitt comparator, so every slow period carries a timing error many fast periods wide (noise-enhanced jitter, after M. Bucci et al., "A high-speed oscillator-based truly random number source for cryptographic applications on a smart card IC", IEEE Transactions on Computers, vol. 52, April 2003). A successive-approximation calibrator sets the 5-bit charge-pump DAC once after enable so that T_S is 2.0 us at every corner.

```
 VCM --[Rn1]-- + noise_amp (G = 100) --> threshold (HP 100 kHz, LP 4 MHz) --> VTH
 R1-R2 tap --[Rn2]-- -                   CAL: VTH shorted to VREF,            |
                                         VTHC = VREFQ; run: VTHC = VTH        v VTHC
 IBIAS -> bias --> currents, VREF, VREFQ, VCM, power-down    comparator (Schmitt) --> SLOW
 timing_cap (5 pF) <-- charge_pump <-- idac <-- CODE[4:0]          ^                   |
       |  PRE: held at VREF          ^ steered by SLOW               |                   |
       '--> ota (5T, unity buffer) ---------------------------------> VTRI            |
 ring (4 starved inverters + starved NAND, RING_EN) --> tff --> sampler (SLOW rising) --> SAMPLE
 edern_ctrl (SystemVerilog, CLK_REF 32 MHz): reset, sequence, BIT and VALID
```

## 1. Results

The table below holds every row of the specification (signoff/edern.limits.toml), with its figure at each corner where a bench ran. "Schematic" figures come from transistor-level netlists of the xschem cells with estimated wire capacitance; no block is drawn yet, so no figure comes from an extracted layout. The calibration search is not built: the whole circuit runs with CODE held at 16 for the seven periods that the search will take, so its period is the uncalibrated T_S at code 16. sigma(T_S) is an estimate from .noise, because ngspice devices are silent in transient. Every row that is not met stands in signoff/pending with its reason.

The figures come from `signoff sim signoff/edern.toml BENCH --corner CORNER`, run on 2026-12-22 on the sources committed with this table. Trim rows give the worst of 20 fixed-seed mismatch samples at each corner; `signoff run` judges them at tt, where the specification sets the mismatch runs, and the other two corners were run with `signoff sim` alone. The whole of .ci/run on a clean clone gave the same figures at the corners that it judges, ending SIGNOFF OPEN in 17.5 minutes on 8 cores (67 CPU-minutes).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|-----|-------|----|---------|--------|--------|--------|
| function_typical | whole.bits >= 4 | 14 | - | - | schematic, logic in d_cosim | met |
| function_corners | whole.bits >= 4 | 14 | 12 | 23 | schematic, logic in d_cosim | met |
| jitter_ratio | sigma(T_S)/T_F >= 2 | 9.21 | 7.39 | 12.44 | .noise estimate, schematic amplifier | met on the schematic; the amplifier is not drawn |
| calibrated_period | 1.84 to 2.16 us | 2.004 | 2.330 | 1.502 | schematic, CODE held at 16 | unmet, the search is not built |
| first_bit | <= 40 us | 25.1 | 29.2 | 18.3 | schematic | met |
| trim_code0 | >= 2.0 us | 2.754 | 3.055 | 2.009 | schematic relaxation loop | met |
| trim_code31 | <= 2.0 us | 1.433 | 1.640 | 1.090 | schematic relaxation loop | met |
| trim_step | <= 5 % | 3.96 | 3.94 | 3.90 | schematic relaxation loop | met |
| amp_phase_margin | >= 55 deg | 82.3 | 82.6 | 82.9 | schematic | met on the schematic; the amplifier is not drawn |
| supply_current | <= 600 uA | 197.0 | (180.9) | (216.3) | schematic, logic excluded | met |
| bit_bias | <= 0.005 | not run | not run | not run | model | the model is not built |
| model_agreement | <= 5 % | not run | not run | not run | model | the model is not built |
| ota_phase_margin | >= 55 deg | 84.4 | 85.1 | 84.3 | schematic | met |
| logic_bench | 0 failures | not run | - | - | Icarus | the bench is not written |
| logic_reset | 0 unknowns | not run | - | - | Icarus | the bench is not written |
| flow_setup | >= 0 ns | not run | - | - | OpenROAD | the flow script is not written |
| flow_hold | >= 0 ns | not run | - | - | OpenROAD | the flow script is not written |
| flow_routing | 0 violations | not run | - | - | OpenROAD | the flow script is not written |
| jitter_ratio_stretch | >= 4 (stretch) | 9.21 | 7.39 | 12.44 | .noise estimate | met |
| bit_tests | 0 misses (stretch) | not run | not run | not run | model | the tests are not written |

The supply current row is set at typical alone; the figures in parentheses are printed by the same bench at the other corners. whole.idd_ua excludes the logic, which runs in d_cosim.

The benches also print the figures below, which the design review's cases need.

| Figure | Bench | tt | ss_cold | ff_hot |
|--------|-------|----|---------|--------|
| Amplifier output DC level (V) | amp_loop | 0.893 | 0.798 | 0.989 |
| VTH DC level (V) | amp_loop | 0.504 | 0.453 | 0.555 |
| Count jitter in calibration, .noise estimate (ns) | jitter | 3.23 | 3.48 | 3.97 |
| Ramp slope at the code nearest 2.0 us (V/us) | jitter | 0.0785 | 0.0724 | 0.0678 |
| Code nearest 2.0 us | jitter | 16 | 21 | 4 |
| T_F (ns) | ring | 19.73 | 22.90 | 19.11 |
| Ring start after RING_EN (T_F) | ring | 1.04 | 1.04 | 1.02 |
| Ring output swing while disabled (mV) | ring | 0 | 0 | 0 |
| Sampled duty error (%) | duty | 0.035 | 0.068 | 0.074 |
| Bit window closes after EN (us) | whole | 33.0 | 38.4 | 24.1 |
| Bench stop after EN (us) | whole | 55.0 | 55.0 | 55.0 |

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
