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

The table below holds every row of the specification (signoff/edern.limits.toml). No row has been run by `signoff run` yet: the blocks are first cuts and the whole circuit is not built. Every row stands in signoff/pending until it is met.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|-----|-------|----|---------|--------|--------|-----|
| function_typical | whole.bits >= 4 | not run | - | - | schematic | - |
| function_corners | whole.bits >= 4 | not run | not run | not run | schematic | - |
| jitter_ratio | sigma(T_S)/T_F >= 2 | not run | not run | not run | .noise estimate | - |
| calibrated_period | 1.84 to 2.16 us | not run | not run | not run | schematic | - |
| first_bit | <= 40 us | not run | not run | not run | schematic | - |
| trim_code0 | >= 2.0 us, 20 samples | not run | - | - | schematic | - |
| trim_code31 | <= 2.0 us, 20 samples | not run | - | - | schematic | - |
| trim_step | <= 5 %, 20 samples | not run | - | - | schematic | - |
| amp_phase_margin | >= 55 deg | not run | not run | not run | schematic until drawn | - |
| supply_current | <= 600 uA | not run | - | - | schematic | - |
| bit_bias | <= 0.005 | not run | not run | not run | model | - |
| model_agreement | <= 5 % | not run | not run | not run | model | - |
| ota_phase_margin | >= 55 deg | not run | not run | not run | schematic | - |
| logic_bench | 0 failures | not run | - | - | Icarus | - |
| logic_reset | 0 unknowns | not run | - | - | Icarus | - |
| flow_setup | >= 0 ns | not run | - | - | OpenROAD | - |
| flow_hold | >= 0 ns | not run | - | - | OpenROAD | - |
| flow_routing | 0 violations | not run | - | - | OpenROAD | - |
| jitter_ratio_stretch | >= 4 (stretch) | not run | not run | not run | .noise estimate | - |
| bit_tests | 0 misses (stretch) | not run | not run | not run | model | - |

## 2. Set-up and use

The project needs the `signoff` command, ngspice 45, xschem, Icarus Verilog, Magic and Netgen from the machine image, and the SKY130 PDK under PDK_ROOT (default /opt/pdk). Only `SIGNOFF PASS` on the last line of `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, this installs the Python packages into .venv and builds the netlists and the logic:

    make all venv

This runs the tests:

    make test

This runs the sign-off:

    make signoff

.ci/run does all three from a clean tree and prints signoff/pending.
