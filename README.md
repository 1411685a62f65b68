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

The receiver core (rx_core: quad A, lo_driver_a and the four amplifier phases) is drawn, and every figure of a bench that contains it comes from its extracted layout with the rest of the receiver as schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE netlists above them), in ngspice. The benches simulate the project's own flat Magic extraction of the core (capacitance only), in which the fingers of each device are joined into one device of summed width and nf fingers. The LO timing rows come from a bench of the LO path alone, in which the drawn core's gate and RF wiring (54 and 93 fF) stand as loads, and read each quad's windows at V_on and its gaps at V_off, the gate voltages at which one of its switches, with source and drain at the node's DC level of the corner, passes 225 and 900 ohm. The core's own configuration holds the core gain on the extracted core alone with schematic neighbours, and the wiring rows on Magic's resistance extraction of the drawn core. The rows that the specification holds on the model (S11 at the band edges at every corner, out-of-band and in-band IIP3) come from the real-number SystemVerilog model in `model/`, run in Verilator, with its parameters from block simulations at the same corner (the switch resistance from the front end with the extracted core, the port currents and capacitances of one baseband phase from its leaf cells, the extracted wiring of the core from its netlist). The model_check bench compares its conversion gain with one rx transient at every corner. The noise figure is an estimate from `.noise` with the switches held in one phase, mapped through gamma = 2/pi^2 and the harmonic shunt resistance.

The figures come from `signoff run signoff/rx.toml` and `signoff run signoff/core.toml`, run whole by `.ci/run` on a clean clone of this revision (the commits after that run change only the documents and the pending list). The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and the project corner ff_hot (1.98 V, 85 C, resistors and capacitors high), with LO at 2.44 GHz and the RF tone 10 MHz above it unless stated. The chip's ground is fed through the package (0.5 nH and 0.2 ohm) as both supplies are, and the outputs are loaded on it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Conversion gain, weaker of I and Q (dB) | at least 20 | 25.73 | 25.44 | 26.28 | 24.69 | 25.97 |
| S11, balun included (dB) | at most -8 | -13.8 | -31.2 | -35.4 | -10.5 | -12.0 |
| S11 with LO at 2.40 and 2.48 GHz (dB) | at most -8, tt | -13.5, -13.8 | | | | |
| Gain compression at -30 dBm, size (dB) | at most 1 | 0.03 | 0.14 | 0.12 | 0.11 | 0.01 |
| DSB NF estimate at 10 MHz (dB) | at most 10 | 5.81 | 6.13 | 7.13 | 5.10 | 6.29 |
| DSB NF estimate in 40 mismatch samples (dB) | 38 of 40 at most 10.5 | | 5.99 to 6.39, 40 of 40 | | | |
| Power with the LO buffers (mW) | at most 30, tt | 28.88 |  |  |  |  |
| A1 phase margin, phase held off (deg) | at least 45 | 94.0 | 93.0 | 93.4 | 94.8 | 95.6 |
| Bias currents within 5% after a 10 us supply ramp (us) | at most 10 | 0.72 | 1.57 | 1.98 | 0.28 | 0.68 |
| S11 with LO at 2.40 and 2.48 GHz, worse of the two, model (dB) | at most -8 | -12.6 | -18.4 | -20.9 | -9.9 | -12.3 |
| Out-of-band IIP3, model (dBm) | at least -6 | 6.0 | 5.7 | 9.6 | 6.2 | 9.1 |
| Model conversion gain against the transistors, size of the difference (dB) | at most 1 | 0.48 | 0.04 | 0.56 | 0.45 | 0.78 |

The stretch row for the NF estimate at typical (at most 7 dB) reads 5.81 dB, and the stretch row for in-band IIP3 on the model (at least -18 dBm, tones at LO +3 and +5 MHz) reads -7.2 dBm at tt and -13.1 dBm at ss_cold, the worst corner. On transistors at tt the gain rises by +0.62 dB at -21 dBm and +2.14 dB at -18 dBm and is still +0.33 dB above its small-signal value at -10 dBm (`make record-compression`), because M3 cuts off on the low half-cycles of M2's current once M2's swing passes M3's bias (see the datasheet). The model's P1dB at each corner is among the readings below. At tt the out-of-band two-tone test on transistors (`make record-two-tone`, 1 us read window, extracted core of the first drawing) gives +5.2 dBm against the model's +5.9 dBm. The project's own rows follow, each held at every corner unless stated.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DSB NF estimate at 1 MHz, in a BLE channel (dB) | at most 10 | 6.84 | 6.84 | 7.65 | 6.77 | 7.21 |
| M3 above a fifth of its quiescent current at -30 dBm, 40 mismatch samples, one baseband phase with ideal gate pulses | 38 of 40 | | 40 of 40 | | | |
| Overshoot above the supply, LO running and stopped (mV) | at most 150 | 40 | 30 | 31 | 49 | 45 |
| Quad A on-window at V_on, smallest (ps) | at least 85 | 106.4 | 84.0 | 95.3 | 107.9 | 119.8 |
| Quad A on-window at V_on, largest (ps) | at most 100 | 106.5 | 84.2 | 95.5 | 108.0 | 119.8 |
| Quad A gap between adjacent phases at V_off (ps) | at least 2.5 | -12.3 | 7.8 | -7.9 | -10.5 | -25.2 |
| Quad B on-window at V_on, smallest (ps) | at least 85 | 87.9 | 72.9 | 73.5 | 93.7 | 96.4 |
| Quad B on-window at V_on, largest (ps) | at most 100 | 88.0 | 73.1 | 73.6 | 93.9 | 96.4 |
| Quad B gap between adjacent phases at V_off (ps) | at least 2.5 | 9.4 | 22.6 | 20.1 | 5.5 | 1.1 |
| Quad A window, smallest and largest, and gap, ff_hot at 1.62 V (ps) | 85 to 100, at least 2.5 | | | | | 123.5, 123.6, -32.8 |
| Quad B window, smallest and largest, and gap, ff_hot at 1.62 V (ps) | 85 to 100, at least 2.5 | | | | | 91.4, 91.5, 3.5 |
| No overlap of adjacent phases at V_off, 40 mismatch samples, ff_hot at 1.62 V | 38 of 40 | | | | | 0 of 40 |
| LO input capacitance, Miller part included (fF) | at most 20 | 17.3 | 15.9 | 16.9 | 17.7 | 18.4 |
| Core gain, S1 to I and Q, drawn core alone (dB) | at least 21.2 | 25.37 |  | 25.18 | 25.07 |  |
| Wiring, switch fingers to C_bb, largest (ohm) | at most 5 | 2.77 |  |  |  |  |
| Wiring, switch fingers to C_c, largest (ohm) | at most 5 | 3.82 |  |  |  |  |
| Wiring, switch fingers to the A1 gates, largest (ohm) | at most 5 | 51.81 |  |  |  |  |
| Wiring, difference within the I or Q pair, largest (ohm) | at most 1 | 0.19 |  |  |  |  |
| Wiring, rf_a pin to the switches (ohm) | at most 3 | 1.11 |  |  |  |  |
| Wiring, driver to the switch gate fingers, largest (ohm) | at most 10 | 28.05 |  |  |  |  |

The M3 row's figure comes from one baseband phase clocked by ideal gate pulses, which reads M3's current above the receiver's at the slow corners. On the whole receiver at ss_cold M3 falls below a fifth of its current at -30 dBm in some mismatch samples, which fail the row's condition, while the compression row holds at every corner (compression bench with each M3 device probed, extracted core, rest schematic, 16 fixed-seed samples, run once outside CI; an open item in the pending list). The core gain and wiring rows run in the core's own configuration, where DRC (KLayout deck and Magic's full rules) finds no violation and LVS matches 68 devices and 19 ports. The wiring rows read Magic's resistance extraction at tt alone, since the drawing sets them. The A1 and gate paths include the devices' own gate poly and cuts up to the middle of each gate, and three drawings missed them (the design notes give each). The LO rows are read at the switches' own thresholds, and the drivers miss them at most corners: quad A's adjacent switches conduct together at tt, ss_hot, ff_cold and ff_hot, and quad B's windows are short at the slow corners. Three rounds of driver designs did not close them. These rows stand in the pending list with their figures. The signed compression is -0.03, -0.14, -0.12, +0.11 and -0.01 dB at the five corners, a negative value being a small gain expansion. The figures below are printed by the rx bench (the last three lines by the noise and model benches) for reading and are held to no limit.

| Reading | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power with the LO buffers (mW) | 28.9 | 19.9 | 20.8 | 36.4 | 38.1 |
| vdd_lo share of power | 0.948 | 0.967 | 0.956 | 0.931 | 0.936 |
| Quad A V_on and V_off (V) | 0.855, 0.767 | 0.896, 0.822 | 0.828, 0.716 | 0.883, 0.812 | 0.789, 0.684 |
| Quad A window at V_on, smallest and largest (ps) | 108.6, 109.5 | 85.9, 87.7 | 95.0, 96.9 | 109.0, 110.3 | 120.4, 121.2 |
| Quad A gap at V_off (ps) | -14.9 | 4.3 | -9.4 | -12.0 | -26.2 |
| Quad B V_on and V_off (V) | 0.707, 0.612 | 0.759, 0.678 | 0.738, 0.621 | 0.678, 0.599 | 0.649, 0.536 |
| Quad B window at V_on, smallest and largest (ps) | 87.8, 88.8 | 72.7, 74.4 | 70.3, 71.8 | 93.4, 94.3 | 95.4, 96.8 |
| Quad B gap at V_off (ps) | 8.7 | 21.5 | 22.0 | 4.9 | 0.5 |
| Quad A gate edge, 20 to 80% (ps) | 39.2 | 40.1 | 48.5 | 32.9 | 37.5 |
| DC drift across the read window (mV) | 0.20 | 1.00 | 1.08 | 0.02 | 0.35 |
| Effective R_sw of quad A, quad B, noise bench (ohm) | 39.5, 34.6 | 76.7, 56.3 | 77.9, 69.5 | 26.1, 23.5 | 34.4, 29.6 |
| Share of output noise from M1N and M1P, 10 MHz | 1.8% | 3.8% | 1.7% | 2.1% | 2.9% |
| Model P1dB (dBm) | -8.6 | -9.5 | -10.6 | -6.6 | -8.4 |

The rx bench reads quad A's window on the drawn core 0.6 to 2.2 ps longer than the LO timing bench. An integrator may add up to 200 fF at each of rfa and rfb for pads and ESD: S11 stays at most -8 dB at tt and ff_cold up to about 279 fF a pin (`make record-pad-s11`). An rx run at tt on Magic's resistance extraction of the redrawn core (outside CI) reads 0.21 dB less gain, S11 0.5 dB lower and a quad A gate edge 5.7 ps slower than the capacitance-only extraction, an open item with the gate path. The 1.98 V corner is itself above the 1.95 V rating of the 1.8 V devices, and at ff_cold the supplies ring to about 2.03 V after an LO stop, an open item.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints. The whole check took 105.5, 115.8, 124.0 and 111.0 CPU minutes (user plus sys; 19.0, 19.4, 20.6 and 18.6 minutes on 8 cores) in four clean-clone runs of the last code revision, the later three after changes to the documents alone, whose figures match the tables within 0.06 dB, and 93.4 to 116.2 CPU minutes in two runs before it (18.4 minutes and 93.4 in the run that the tables come from), against 188 to 212 CPU minutes before the core was simulated with its fingers joined. The plan's budget is 120 CPU minutes, which the third of them exceeded; it stands in the pending list.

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
