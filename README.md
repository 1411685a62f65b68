# 2.4 GHz mixer-first receive front end with mutual noise cancellation

The datasheet for the chip integrator (pins, operating conditions, principle, results at every corner and curves) is `doc/datasheet.rst`; `make datasheet` regenerates its tables and curves.

This IP is the receive front end of a low-power Bluetooth LE and Wi-Fi radio on SKY130. It is a direct-conversion, mixer-first receiver: two 4-phase, 25% passive NMOS mixers in the symmetrical arrangement sample the two ends of a 1:3 balun, and two amplifier paths behind them are summed so that the noise of each path's input devices cancels at the output. It gives I and Q baseband outputs at the LO offset, with a conversion gain above 20 dB and the blocker tolerance of a passive N-path mixer. The LO is a four-phase 25% clock from outside the IP.

```
 50 ohm port -- balun 1:3 --+-- S1 -- C_in -- quad A -- X1_k -- A1 -- Y1_k -- M3 --+-- Z_k (out)
             (centre tap 0) |                                   |                 |
                            +-- S2 ---------- quad B -- X2_k ---+-- M2 (gate from X1_k)
 lo0..lo270 -- lo_buffer x4 --+-- lo_driver_a (quad A)
                              +-- lo_driver_b (quad B, narrowed pulse)
 bias: constant-gm reference -- M2 gate bias vb2, PMOS sources vbp
```

For each phase k the signal reaches the output by two paths: through A1 and the source follower M3, and through the common-gate device M2, whose drain current flows into the follower's source. The wanted signal arrives in anti-phase at X1 and X2 and the two paths add. The noise of A1's input devices leaves through quad A alone, reaches X2 only as beta X1, and the two paths subtract it. The thesis "A Low Power Mutual Noise-Canceling Receiver Front-End with Blocker Tolerance for IoT Applications" (T. Liu, 2019), chapters 3.3, 4.2 and 4.5, gives the arrangement and the cancellation condition.

## Results

The receiver core (rx_core: quad A, lo_driver_a and the four amplifier phases) is drawn, and every figure of a bench that contains it comes from its extracted layout (Magic, capacitance only) with the rest of the receiver as schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE netlists above them), in ngspice. The LO timing rows come from a bench of the LO path alone, in which the drawn core's gate and RF wiring (50 and 85 fF) stand as loads. The core gain row comes from the extracted core alone with schematic neighbours. The rows that the specification holds on the model (S11 at the band edges at every corner, out-of-band and in-band IIP3) come from the real-number SystemVerilog model in `model/`, run in Verilator, with its parameters from block simulations at the same corner (the switch resistance from the front end with the extracted core, the port currents and capacitances of one baseband phase from its leaf cells, the extracted wiring of the core from its netlist). The model_check bench compares its conversion gain with one rx transient at every corner. The noise figure is an estimate from `.noise` with the switches held in one phase, mapped through gamma = 2/pi^2 and the harmonic shunt resistance.

The figures come from `signoff run signoff/rx.toml` and `signoff run signoff/core.toml`, run whole by `.ci/run` on a clean clone of this revision. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and the project corner ff_hot (1.98 V, 85 C, resistors and capacitors high), with LO at 2.44 GHz and the RF tone 10 MHz above it unless stated. The chip's ground is fed through the package (0.5 nH and 0.2 ohm) as both supplies are, and the outputs are loaded on it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Conversion gain, weaker of I and Q (dB) | at least 20 | 25.79 | 25.57 | 26.53 | 24.67 | 26.01 |
| S11, balun included (dB) | at most -8 | -13.8 | -36.4 | -48.0 | -10.4 | -12.0 |
| S11 with LO at 2.40 and 2.48 GHz (dB) | at most -8, tt | -13.9, -13.9 | | | | |
| Gain compression at -30 dBm, size (dB) | at most 1 | 0.04 | 0.21 | 0.01 | 0.02 | 0.00 |
| DSB NF estimate at 10 MHz (dB) | at most 10 | 5.80 | 6.10 | 7.10 | 5.06 | 6.25 |
| DSB NF estimate in 40 mismatch samples (dB) | 38 of 40 at most 10.5 | | 5.85 to 6.44, 40 of 40 | | | |
| Power with the LO buffers (mW) | at most 30, tt | 28.57 | | | | |
| A1 phase margin, phase held off (deg) | at least 45 | 94.0 | 93.0 | 93.4 | 94.8 | 95.6 |
| Bias settling after a 10 us supply ramp (us) | at most 10 | 0.72 | 1.57 | 1.98 | 0.28 | 0.68 |
| S11 with LO at 2.40 and 2.48 GHz, worse of the two, model (dB) | at most -8 | -12.5 | -17.8 | -20.2 | -9.8 | -12.2 |
| Out-of-band IIP3, model (dBm) | at least -6 | 5.9 | 5.6 | 9.5 | 6.2 | 9.1 |
| Model conversion gain against the transistors, size of the difference (dB) | at most 1 | 0.43 | 0.07 | 0.32 | 0.48 | 0.75 |

The stretch row for the NF estimate at typical (at most 7 dB) reads 5.80 dB, and the stretch row for in-band IIP3 on the model (at least -18 dBm, tones at LO +3 and +5 MHz) reads -7.2 dBm at tt and -13.1 dBm at ss_cold, the worst corner. The model's P1dB is -8.7 dBm at tt, beyond a gain rise of 3 dB near -16 dBm (see the datasheet). At tt the out-of-band two-tone test on transistors (`make record-two-tone`, 1 us read window, extracted core) gives +5.2 dBm against the model's +5.9 dBm. The project's own rows follow, each held at every corner unless stated.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DSB NF estimate at 1 MHz, in a BLE channel (dB) | at most 10 | 6.81 | 6.77 | 7.60 | 6.78 | 7.19 |
| M3 above a fifth of its quiescent current at -30 dBm, 40 mismatch samples | 38 of 40 | | 40 of 40 | | | |
| Overshoot above the supply, LO running and stopped (mV) | at most 150 | 40 | 29 | 30 | 48 | 45 |
| Quad A on-window at 55% of VDD (ps) | 85 to 100 | 94.3 | 86.9 | 88.8 | 93.5 | 97.3 |
| Quad A gap between adjacent phases (ps) | at least 2.5 | 8.1 | 15.6 | 13.7 | 8.9 | 5.2 |
| Quad B on-window at 30% of VDD (ps) | 85 to 100 | 96.5 | 94.2 | 91.3 | 96.9 | 98.6 |
| Quad B gap between adjacent phases (ps) | at least 2.5 | 6.0 | 8.3 | 11.2 | 5.5 | 3.9 |
| No overlap of adjacent phases, 40 mismatch samples | 38 of 40 | | | | | 40 of 40 |
| LO input capacitance, Miller part included (fF) | at most 20 | 17.4 | 16.0 | 17.0 | 17.8 | 18.5 |
| Core gain, S1 to I and Q, drawn core alone (dB) | at least 21.2 | 25.29 | | 25.22 | 24.96 | |

The core gain row runs at the three corners of the core's own configuration, where DRC (KLayout deck and Magic's full rules) finds no violation and LVS matches 68 devices and 19 ports. The signed compression is -0.04, -0.21, +0.01, -0.02 and -0.00 dB at the five corners, a negative value being a small gain expansion. The figures below are printed by the rx bench on the extracted core for reading and are held to no limit.

| Reading | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power with the LO buffers (mW) | 28.6 | 19.7 | 20.7 | 36.0 | 37.7 |
| vdd_lo share of power | 0.947 | 0.968 | 0.957 | 0.929 | 0.934 |
| Quad A on-window at 55% of VDD, smallest and largest (ps) | 96.6, 97.9 | 88.9, 91.4 | 88.9, 91.3 | 95.1, 96.0 | 98.5, 99.5 |
| Quad A gap (ps) | 4.9 | 11.8 | 11.7 | 6.7 | 3.2 |
| Quad B on-window at 30% of VDD, smallest and largest (ps) | 97.0, 98.1 | 95.0, 96.9 | 89.6, 91.3 | 97.0, 97.8 | 98.0, 99.3 |
| Quad B gap (ps) | 4.7 | 6.2 | 11.9 | 4.8 | 3.4 |
| DC drift across the read window (mV) | 0.19 | 0.97 | 1.06 | 0.02 | 0.33 |
| Effective R_sw of quad A, quad B, noise bench (ohm) | 38.0, 34.5 | 65.5, 55.3 | 71.4, 68.2 | 25.1, 23.5 | 33.6, 29.6 |
| Share of output noise from M1N and M1P, 10 MHz | 1.6% | 3.7% | 1.3% | 2.2% | 2.7% |

The rx bench reads quad A's window on the drawn core 1 to 3 ps longer than the LO timing bench, whose loads are estimates. The 1.98 V corner is itself above the 1.95 V rating of the 1.8 V devices, and at ff_cold the supplies ring to 2.03 V after an LO stop. At the crossing ff, 85 C, 1.62 V, run once outside CI, quad B's window is 101.9 ps with a 0.55 ps gap. Both are open items.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints. The whole check took 30.5 to 33.3 minutes on 8 cores and 188 to 212 CPU minutes on this machine in three clean-clone runs of the same circuits and benches (the last, 32.0 and 193), of which the model and model_check benches (one rx transient at each corner) take about 45, an estimate from the time of single runs.

## Use

The sign-off tool `signoff` is needed, with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the receiver at the typical corner (conversion gain, S11, power, LO timing):

    make rx

Run the tests (pytest on the measurement code, then the drawn core's build and `signoff run` on every configuration in `signoff/`):

    make test

Python 3.11 with numpy, scipy, scikit-rf, pytest and matplotlib is needed, Magic for the drawn core and Verilator for the model (`make model` builds it into `build/model/`); `.ci/run` installs the Python packages.

Records too long for CI are make targets whose results land in `doc/records/`, failures too: `make record-model` (the model at tt: gain against IF, S11 across the band, the P1dB sweep, the two-tone spectrum), `make record-two-tone` (the out-of-band two-tone test on transistors at tt, about 1 us after settling), `make record-nf-if` (the NF estimate from 100 kHz to 20 MHz on transistors at tt), `make record-compression` (the gain change from -40 to -10 dBm on transistors at tt) and `make record-pad-s11` (S11 at tt and ff_cold with 0 to 300 fF added at each RF pin). `make datasheet` redraws the datasheet's tables and curves from the last sign-off run and the records.

The IP holds no logic, because the four-phase LO is a bench clock, so it has no logic testbench, reset test or OpenROAD flow.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfa, rfb | in | balun ends S1 and S2 (225 ohm each, antiphase); rfa is AC-coupled through C_in, rfb carries M2's DC return to the centre tap |
| lo0, lo90, lo180, lo270 | in | four-phase 25% LO, 0 V to VDD, at most 20 fF each; stopped low, because two adjacent inputs held high make the drivers' diodes conduct statically |
| out_ip, out_in, out_qp, out_qn | out | baseband outputs, I and Q differential, each loaded by 0.5 pF |
| vdd | supply | amplifiers and bias, 1.62 to 1.98 V |
| vdd_lo | supply | LO buffers and drivers |
| vss | ground | |

## Cells

| Cell | View | Contents |
|---|---|---|
| lo_buffer | xschem | five shared inverting stages of one phase, lvt pull-downs in stages 1, 3 and 5 |
| lo_driver_a | xschem | final stage of each phase for quad A, with a diode to the next phase's input that ends the pulse |
| lo_driver_b | xschem | narrowing final stage of each phase for quad B, with an lvt diode to the next phase's input |
| switch_quad_a | xschem | four native nfet_03v3_nvt switches and four MIM C_bb |
| switch_quad_b | xschem | four nfet_01v8_lvt switches and four MIM C_bb |
| a1_amp | xschem | resistive-feedback inverter M1N, M1P, Rf |
| a2_stage | xschem | common-gate M2, its 8 pF coupling capacitor and 2 Mohm gate resistor, and the switch that shorts that resistor after power-up |
| m3_combiner | xschem | native source follower M3 (four devices in series) and its PMOS source |
| bias | xschem | constant-gm reference with start-up, replica for vb2, mirror for vbp, filtered outputs, and the timer that drives the fast-settling switches (fs) |
| rx_core | SPICE, Magic | quad A with its drivers and the four amplifier phases; drawn by `layout/rx_core.tcl`, simulated as its flat extraction with the fingers of each device joined |
| rx_frontend | SPICE | rx_core, the LO buffers, quad B with its drivers, the bias |
| rx_top | SPICE | rx_frontend, C_in and the supply decoupling |

The leaf netlists are built from the schematics by `make netlists` into `build/netlist/`, and the drawn core by `make layout` into `build/layout/`, together with its capacitance-only extraction with the fingers of each device joined (`layout/extract.tcl` and `rxmeas.merge`), which the benches simulate (`make layout-png` redraws `doc/rx_core_layout.png`). The benches are plain ngspice decks in `benches/`, run by signoff at its corners, except the two block design benches `benches/lo_path.sp` (LO path and switches) and `benches/baseband.sp` (one amplifier phase), which are run by plain ngspice from the project root with their corner set in their first lines. The measurement code that turns the waveforms into figures is the Python package `rxmeas/`. The design notes record each failure met and its fix, and the design review keeps the tables of the review findings with the run that covers each.

![Drawn core](doc/rx_core_layout.png)
