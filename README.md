# Fresma

Fresma is a switched-capacitor sampling stage with a gain of minus two, built from SKY130 1.8 V devices for 1.7 to 1.9 V and 0 to 70 C. It follows the electrode multiplexer of a wearable biopotential chip and hands each channel to the ADC within one multiplexer slot. The SPEED input selects fast mode (5 MHz clock, 64 electrodes) or slow mode (1.25 MHz clock at a quarter of the bias, 16 electrodes).

At the end of each amplify phase the output is

    VOUT = VREF09 - 2 (VIN - VREF09)

so an input from 0.7 to 1.1 V gives an output from 1.3 to 0.5 V.

## Block diagram

    CLK ───> fresma_clkgen ───> P1E, P1, P2, PS and complements ───> every switch, PS/PSB to the next stage
    SPEED, RST_N ──> fresma_ctrl (gates) ──> FAST, READY
    FAST ──> fresma_bias (x4 in fast mode) ──> IBN, IBO ──> fresma_opamp
    IBIAS ─┘

    VIN ───── S_in (P2) ───┐
                           L ──||── X ─────────────── INN ─┐
    VREF09 ── S_ref (P1) ──┘ Cs = 2 Cu │                 fresma_opamp ── OUT ──┬── VOUT ──> next stage (on PS)
                                       │       VREF06 ── INP ─┘                │
                                       ├──||── F ──┬── S_fr (P1) ── VREF09      │
                                       │  Cf = Cu  └── S_fo (P2) ───────────────┤
                                       ├── S_az (P1E) ── AZ ── R_az (3.4 kOhm) ─┘
                                       └── S_az dummy (P1EB), shorted on X

The op-amp is a two-stage Miller amplifier with an lvt PMOS input pair, whose n-well sits on VDD so that the pair keeps its headroom at fs, 70 C. The bias bank feeds two lines from one input diode: IBN for the tail and the replica, and IBO for the second stage's load M6, so the output step does not kick the tail's bias. The nulling resistor is an lvt NMOS in triode whose gate comes from a replica biased from IBN, so the left-half-plane zero follows gm7 when FAST changes both lines by four. The Miller capacitor is split by phase: Cc_a (1.5 pF) is always in place, and Cc_b (7.8 pF) is switched in by P1, so the unity-gain reset loop is compensated without slowing the amplify loop. R_az band-limits the op-amp's noise on X before S_az opens, and the dummy takes back the charge that S_az leaves on X. The unit capacitor Cu is 1 pF, and the bias bank filters its mirror gates, both for the noise row.

## Ports of fresma_core

The top level, fresma in spice/levels/fresma.spice, adds the controller: SPEED in place of FAST, RST_N, and the READY output. Its pins are in the datasheet.

| Pin | Direction | Level or current |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | input | stage clock, low in reset and high in amplify, 5 MHz (fast) or 1.25 MHz (slow) |
| FAST | input | high for fast mode, four times the bias |
| IBIAS | input | 10 uA into the pin |
| VIN | input | 0.7 to 1.1 V, moved only while CLK is low |
| VOUT | output | 0.5 to 1.3 V at the sampling instant, about 0.6 V while CLK is low |
| VREF06, VREF09 | input | 0.6 V and 0.9 V references |
| PS, PSB | output | the next stage's sampling phase and its complement |

The next stage must sample VOUT on PS and PSB. The sampling instant is PS's fall, 0.37 to 0.54 ns after the 50% point of CLK's fall (bench clocks, sample_delay_ns, at ff_cold and ss_hot). The stage's own amplify switches open only after the next stage's switch is fully off (row clock_sample_margin, at least 0.3 ns).

## Results

The figures come from `make check` on the tree of commit a38f9a5 (10 min 10 s on eight cores), whose `signoff run signoff/fresma.toml` simulates the drawn op-amp from its extracted layout (capacitance only), the other blocks from their schematics with junction areas and estimated wire loads, and the controller from its routed gate netlist. The worst column is the worst of the five corners: tt (1.8 V, 27 C), ss_hot (1.7 V, 70 C), ss_cold (1.7 V, 0 C), ff_hot (1.9 V, 70 C) and ff_cold (1.9 V, 0 C). Both configurations ended SIGNOFF PASS: the op-amp's own (signoff/fresma_opamp.toml) passed DRC in KLayout and Magic, LVS, extraction and its gain row, and all four planted faults were caught. The datasheet (doc/datasheet.rst) gives every row at every corner in both modes, and doc/crossings.rst the crossing corners, where every row that it runs is met as well.

| Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Settling, fast mode (settle_fast) | 80 ns | 52.7 ns | 65.9 ns at ss_hot | met |
| Settling, fast mode, 30 mismatch samples at ss_hot (settle_fast_mismatch) | 80 ns | | 67.0 ns | met |
| Settling, slow mode (settle_slow) | 320 ns | 80.0 ns | 104.9 ns at ss_hot | met |
| End-of-phase error, fast mode (function_fast) | 20 mV | 1.6 mV | 5.8 mV at ff_hot | met |
| End-of-phase error, slow mode (function_slow) | 20 mV | 1.6 mV | 5.8 mV at ff_hot | met |
| Op-amp DC gain, both modes (gain) | 66 dB min | 72.9 dB (slow) | 71.3 dB at ss_hot, fast | met, and 67.8 dB at the worst crossing |
| Amplify-loop phase margin (pm) | 55 deg min | 95.0 deg (fast) | 89.3 deg at ff_hot, slow | met |
| Reset-loop phase margin (pm_reset) | 55 deg min | 79.7 deg (fast) | 75.9 deg at ff_cold, fast | met |
| Reset-loop margin, 30 mismatch samples at ff_cold (pm_reset_mismatch) | 55 deg min | | 73.8 deg | met |
| Input-referred noise, estimate (noise) | 200 uVrms | 143.6 uVrms | 172.1 uVrms at ff_hot | met |
| Supply current, fast mode (current_fast) | 1.2 mA | 0.909 mA | tt only | met |
| Supply current, slow mode (current_slow) | 0.4 mA | 0.237 mA | tt only | met |
| Model against transistors (model_agreement) | 1 mV | 0.05 mV | 0.19 mV at ff_hot | met |
| Model's settling time against the transistors', fast mode (model_settle) | 10% | 2.3% | 4.1% at ss_cold | met |
| Model against transistors at 8 MHz, samples still settling (model_agreement_8mhz) | 1 mV | 0.18 mV | 0.34 mV at ss_cold | met |
| Samples with READY high across mode changes, at the sampling instant (mode_change_error) | 20 mV | 1.3 mV | 5.4 mV at ff_hot | met |
| The same samples as the testbench's next stage holds them (mode_change_held) | reported | 15.1 mV | 18.4 mV at ff_cold | reported |
| Invalid samples with READY high after power-up, both modes (power_up_invalid) | 0 | 0 | 0 | met |
| Settling after an overload, fast mode (overload_fast_settle) | 80 ns | 52.5 ns | 65.6 ns at ss_hot | met |
| Controller testbench and reset test (ctrl_bench, ctrl_reset) | 0 | 0 and 0 | | met |
| Routed controller: violations, setup and hold slack (ctrl_violations, ctrl_setup, ctrl_hold) | 0, 0 ns, 0 ns | 0, 8.46 ns, 0.16 ns | worst of slow and fast | met |
| Slow-mode overshoot (overshoot_slow) | 50 mV | 0.29 mV | 0.32 mV at ff_cold | met |
| Input pair's saturation margin (opamp_pair_margin) | 100 mV min | 386 mV | 257 mV at ff_hot | met, and 119 mV at the worst crossing |
| Static gain error, fast mode | reported | -0.075 % | -0.085 % at ss_hot | reported |
| Op-amp offset sigma, 30 samples (stretch) | 3 mV | 0.96 mV | tt only | met |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis (the datasheet's section Noise estimate). The project's own rows on the block budgets, the clock generator, the switches and the overload recovery are all met at the five corners, with their figures in the datasheet. Anything not met or not built would stand in signoff/pending, which `make check` prints; it is empty at this commit.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the sign-off command `signoff`, which this project needs as its sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, so the design is not signed off yet.

    make
    make check

`make` draws the op-amp, installs the Python packages into build/venv and simulates the whole stage at tt in both modes without mismatch samples, printing every figure and then signoff/pending. It fails only on a row that misses and is not pending. On a clean clone of commit a38f9a5 it took 44 s on eight cores, with an empty HOME. `make check` installs the same, runs the tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. It took 10 min 10 s on eight cores on the tree of commit a38f9a5. JOBS limits the parallel runs (`make check JOBS=4`); it defaults to every core.

Other targets run what CI does not: `make corners` runs every testbench at every corner, `make crossings` runs the block testbenches at the crossing corners, repeats fast settling with mismatch at its slowest crossing and with the drawn wiring scaled by 0.8 and 1.2, and writes doc/crossings.rst, `make sweeps` sweeps the model over the input range and clock rate and draws its plots, `make plots` draws the datasheet's curves, `make mode_change_detail` prints how the output, the bias lines and the replica gate settle after each mode change, `make ctrl` runs the controller through OpenROAD and types its gate netlist into SPICE, and `make layout_png` draws the layout picture.

## Files

| Block or part | Files | Testbenches | Rows |
|---|---|---|---|
| op-amp | spice/fresma_opamp.spice, layout/fresma_opamp.tcl | opamp_gain, opamp_op, offset, loop_pm, reset_pm | gain, pm, pm_reset, pm_reset_mismatch, offset_sigma, opamp_m5_margin, opamp_pair_margin, opamp_mz_overdrive, opamp_replica_margin, opamp_m6_margin, and the op-amp's own configuration signoff/fresma_opamp.toml |
| bias bank | spice/fresma_bias.spice | settle_fast, settle_slow | current_fast, current_slow |
| clock generator | spice/fresma_clkgen.spice | clocks | clock_gap_rise, clock_gap_fall, clock_p1e_lead, clock_sample_margin, clock_to_p2 |
| switch | spice/fresma_tg.spice | switch_ron | switch_ron_az, switch_ron_fo, switch_ron_in |
| capacitor network | spice/fresma_capnet.spice, spice/levels/fresma_network.spice | noise, loop_pm, reset_pm | noise |
| stage and core | spice/levels/fresma_stage.spice, spice/levels/fresma_core.spice | settle_fast, settle_slow, overload_fast, overload_slow | settle_fast, settle_fast_tt, settle_fast_mismatch, settle_slow, function_fast, function_fast_tt, function_slow, gain_error_fast, gain_error_slow, overshoot_slow, the overload rows |
| controller | rtl/fresma_ctrl.sv, flow/, spice/levels/fresma_ctrl.spice (generated) | ctrl_sim, ctrl_flow | ctrl_bench, ctrl_reset, ctrl_violations, ctrl_setup, ctrl_hold |
| top level | spice/levels/fresma.spice | mode_change, power_up | the mode-change and power-up rows |
| model | model/fresma_model.py, model/noise.py | model, noise | model_agreement, model_settle, model_agreement_8mhz, noise |

The testbenches are in benches/, with their fixtures (core_fixture.inc, opamp_fixture.inc, stage_loop.inc, top_fixture.inc) and the scripts of the crossing table and the datasheet. Every testbench includes benches/stage_levels.inc, which holds the references, the clock periods, the settling band and the ideal output 0.9 - 2 (VIN - 0.9), and the model reads the same file. tests/ holds the pytest suites, their cases and the planted faults, signoff/ the configurations, the locked limits and the pending list, and doc/ the datasheet, the controller's description, the design review, the design failures, the crossing table and the plots.
