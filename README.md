# Fresma

Fresma is a switched-capacitor sampling stage with a gain of minus two, built from SKY130 1.8 V devices for 1.7 to 1.9 V and 0 to 70 C. It follows the electrode multiplexer of a wearable biopotential chip and hands each channel to the ADC within one multiplexer slot. The SPEED input selects fast mode (5 MHz clock, 64 electrodes) or slow mode (1.25 MHz clock at a quarter of the bias, 16 electrodes).

At the end of each amplify phase the output is

    VOUT = VREF09 - 2 (VIN - VREF09)

so an input from 0.7 to 1.1 V gives an output from 1.3 to 0.5 V.

## Block diagram

    CLK ───> fresma_clkgen ───> P1E, P1, P2 and complements ───> every switch
    FAST ──> fresma_bias (x4 in fast mode) ──> IBN ──> fresma_opamp
    IBIAS ─┘

    VIN ───── S_in (P2) ───┐
                           L ──||── X ─────────────── INN ─┐
    VREF09 ── S_ref (P1) ──┘ Cs = 2 Cu │                 fresma_opamp ── OUT ──┬── VOUT ──> ADC load
                                       │       VREF06 ── INP ─┘                │
                                       ├──||── F ──┬── S_fr (P1) ── VREF09      │
                                       │  Cf = Cu  └── S_fo (P2) ───────────────┤
                                       └──────────────── S_az (P1E) ────────────┘

The op-amp is a two-stage Miller amplifier with an lvt PMOS input pair. Its nulling resistor is an lvt NMOS in triode whose gate comes from a replica biased from the second-stage PMOS line, so the left-half-plane zero follows gm7 when FAST changes the bias by four.

## Results

Every figure below comes from one `signoff run signoff/fresma.toml` at commit c084377, on the schematic netlists of every block (transistors, with junction areas and estimated wire loads). No block is drawn yet, so no figure comes from an extracted layout, and the model rows are not built yet. The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 70 C), ss_cold (1.7 V, 0 C), ff_hot (1.9 V, 70 C) and ff_cold (1.9 V, 0 C).

| Figure | Limit | tt | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| Settling, fast mode (settle_fast) | 80 ns | 61.3 ns | 84.4 ns at ss_hot | schematic | open, see signoff/pending |
| Settling, slow mode (settle_slow) | 320 ns | 240.5 ns | 276.7 ns at ss_cold | schematic | met |
| End-of-phase error, fast mode (function_fast) | 20 mV | 5.9 mV | 6.5 mV at ff_cold | schematic | met |
| End-of-phase error, slow mode (function_slow) | 20 mV | 6.0 mV | 6.6 mV at ff_cold | schematic | met |
| Op-amp DC gain, both modes (gain) | 66 dB min | 69.7 dB (slow) | 67.8 dB at ff_hot, fast | schematic | met |
| Amplify-loop phase margin (pm) | 55 deg min | 89.8 deg (slow) | 86.9 deg at ff_cold, slow | schematic | met |
| Reset-loop phase margin (pm_reset) | 55 deg min | 76.4 deg (fast) | 68.9 deg at ff_cold, slow | schematic | met |
| Supply current, fast mode (current_fast) | 1.2 mA | 0.510 mA | tt only | schematic | met |
| Supply current, slow mode (current_slow) | 0.4 mA | 0.132 mA | tt only | schematic | met |
| Static gain error, fast mode (reported) | none | -0.090 % | -0.118 % at ff_hot | schematic | reported |
| Static gain error, slow mode (reported) | none | -0.101 % | -0.113 % at ff_hot | schematic | reported |
| Op-amp offset sigma, 30 samples (stretch) | 3 mV | 1.11 mV | tt only | schematic | met |
| Input-referred noise (noise) | 200 uVrms | | | model | not built |
| Model against transistors (model_agreement) | 1 mV | | | model | not built |
| Controller rows (ctrl_bench, ctrl_reset, ctrl_violations, ctrl_setup, ctrl_hold) | | | | RTL, routed | not built |

The project's own rows hold the budgets of the blocks. The same run gave these worst values.

| Figure | Limit | tt | Worst corner |
|---|---|---|---|
| M5 Vsd minus abs(Vdsat), fast mode | above 0 | 486 mV | 283 mV at ss_cold |
| MZ overdrive, fast mode | 100 mV min | 187 mV | 150 mV at ss_cold |
| Replica PMOS Vsd minus abs(Vdsat), fast mode | above 0 | 174 mV | 53 mV at ss_cold |
| M6 Vsd minus abs(Vdsat) at 1.3 V, fast mode | above 0 | 375 mV | 265 mV at ss_hot |
| Non-overlap gap, P1 to P2 | 1.5 to 3 ns at tt, 1 to 4 ns | 2.29 ns | 1.82 ns at ff_cold |
| Non-overlap gap, P2 to P1 | 1.5 to 3 ns at tt, 1 to 4 ns | 2.26 ns | 1.80 ns at ff_cold |
| P1E lead on P1 | 0.5 ns min | 1.08 ns | 0.86 ns at ff_cold |
| CLK to P2 | 5 ns at tt, 8 ns | 3.94 ns | 5.06 ns at ss_hot |
| S_az on-resistance, 0.55 to 0.65 V | 300 Ohm | 156 Ohm | 254 Ohm at ss_hot |
| S_fo on-resistance, 0.5 to 1.3 V | 500 Ohm | 211 Ohm | 417 Ohm at ss_cold |
| S_in, S_ref, S_fr on-resistance, 0.5 to 1.3 V | 1 kOhm | 422 Ohm | 834 Ohm at ss_cold |

The corners are run but not closed yet. Everything that is not met or not built stands in signoff/pending, which `make check` prints.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, and the sign-off command `signoff`, which this project needs as its sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, so the design is not signed off yet.

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    make check PYTHON=build/venv/bin/python

The first command installs the test packages. The second runs the netlist tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. `make stage` simulates the whole stage at tt in both modes, and `make corners` runs every bench at every corner outside sign-off.

## Files

| Folder | Contents |
|---|---|
| spice/ | the five blocks, one subcircuit a file |
| spice/levels/ | the stage and the core, included by the benches |
| benches/ | ngspice testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | netlist tests, their cases, and the planted fault |
| doc/ | the design review, the design failures and the controller's description |
