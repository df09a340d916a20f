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

RESULTS_TABLE

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, and the sign-off command `signoff`, which this project uses as its sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

    rsync -rl --exclude pending ../shared/lock/ .
    make check

The first command copies the locked limits beside the configuration. The second runs the netlist tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. `make stage` simulates the whole stage at tt in both modes.
