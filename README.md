# 2.4 GHz mixer-first receive front end with mutual noise cancellation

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

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE netlists above them) in ngspice, through `signoff sim`. None comes from an extracted layout or from the model, which do not exist yet. The noise figure is an estimate from `.noise` with the switches held in one phase, mapped through gamma = 2/pi^2 and the harmonic shunt resistance.

The figures come from `signoff run signoff/rx.toml`, run whole by `.ci/run` on a clean clone of this revision. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C), with LO at 2.44 GHz and the RF tone 10 MHz above it unless stated.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Conversion gain, weaker of I and Q (dB) | at least 20 | 27.44 | 27.33 | 27.66 | 26.54 |
| S11, balun included (dB) | at most -8 | -15.4 | -26.8 | -18.7 | -12.0 |
| S11 with LO at 2.40 and 2.48 GHz (dB) | at most -8, tt | -15.3, -15.6 | | | |
| Gain compression at -30 dBm (dB) | at most 1 | -0.04 | -0.12 | -0.04 | 0.01 |
| DSB NF estimate (dB) | at most 10 | 6.65 | 6.56 | 7.95 | 6.14 |
| DSB NF estimate in 40 mismatch samples (dB) | 38 of 40 at most 10.5 | | 6.20 to 7.17, 40 of 40 | | |
| Power with the LO buffers (mW) | at most 30, tt | 26.84 | 18.75 | 18.94 | 33.91 |
| A1 phase margin, phase held off (deg) | at least 45 | 94.2 | 93.3 | 93.7 | 95.1 |
| Bias settling after a 10 us supply ramp (us) | at most 10 | 0 | 1.48 | 0.98 | 0 |

A negative compression is a small gain expansion at the large input. The power row holds at tt alone, and at ff_cold the receiver draws 33.9 mW. The figures below are printed by the same run for reading and are held to no limit of the specification.

| Reading | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| I/Q phase (deg) | -90.0 | -90.0 | -90.0 | -90.0 |
| vdd_lo share of power | 0.945 | 0.965 | 0.952 | 0.927 |
| Quad A on-window at 55% of VDD, min gap (ps) | 101.4, 0.99 | 93.5, 8.9 | 78.2, 24.1 | 101.6, 0.78 |
| Quad B on-window at 30% of VDD, min gap (ps) | 98.1, 4.3 | 89.4, 13.1 | 75.4, 27.0 | 99.5, 2.9 |
| Largest gate edge, 20 to 80% (ps) | 28.3 | 29.3 | 25.7 | 26.4 |
| Highest switch gate voltage (V) | 1.86 | 1.56 | 1.45 | 2.06 |
| Effective R_sw of quad A, quad B (ohm) | 33.5, 24.9 | 45.5, 36.2 | 76.1, 62.6 | 22.5, 17.7 |
| F_held, held-phase noise factor | 2.53 | 2.67 | 2.57 | 2.63 |
| Share of output noise from M1N and M1P, from M2 | 1.2%, 21% | 0.4%, 24% | 1.2%, 28% | 1.7%, 15% |
| Z_s (ohm) and beta seen by phase 0 | 302, -0.49 | 311, -0.52 | 365, -0.41 | 261, -0.57 |

At ff_cold the switch gates overshoot to 2.06 V, above the 1.95 V rating of the 1.8 V devices, and the 1.98 V corner itself is 30 mV above it. The LO windows miss the plan's 85 to 100 ps at ss_hot and exceed 100 ps at tt and ff_cold for quad A, with no overlap of adjacent phases at any corner; both are open items.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Use

The sign-off tool `signoff` is needed, with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the receiver at the typical corner (conversion gain, S11, power, LO timing):

    make rx

Run the tests (pytest on the measurement code, then the drawn core's build and `signoff run` on every configuration in `signoff/`):

    make test

Python 3.11 with numpy, scipy, scikit-rf, pytest and matplotlib is needed, and Magic for the drawn core; `.ci/run` installs the Python packages.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfa, rfb | in | balun ends S1 and S2 (225 ohm each, antiphase); rfa is AC-coupled through C_in, rfb carries M2's DC return to the centre tap |
| lo0, lo90, lo180, lo270 | in | four-phase 25% LO, 0 V to VDD, at most 20 fF each |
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
| rx_core | SPICE, Magic | quad A with its drivers and the four amplifier phases; drawn by `layout/rx_core.tcl` |
| rx_frontend | SPICE | rx_core, the LO buffers, quad B with its drivers, the bias |
| rx_top | SPICE | rx_frontend, C_in and the supply decoupling |

The leaf netlists are built from the schematics by `make netlists` into `build/netlist/`, and the drawn core by `make layout` into `build/layout/` (`make layout-png` redraws `doc/rx_core_layout.png`). The benches are plain ngspice decks in `benches/`, run by signoff at its corners, except the two block design benches `benches/lo_path.sp` (LO path and switches) and `benches/baseband.sp` (one amplifier phase), which are run by plain ngspice from the project root with their corner set in their first lines. The measurement code that turns the waveforms into figures is the Python package `rxmeas/`. The design notes record each failure met and its fix, and the design review keeps the tables of the review findings with the run that covers each.

![Drawn core](doc/rx_core_layout.png)
