2.4 GHz mixer-first receive front end
=====================================

rx_top is the receive front end of a low-power Bluetooth LE and Wi-Fi radio on
SKY130. It is a direct-conversion receiver without a low-noise amplifier. Two
four-phase, 25% passive NMOS mixers sample the two ends of an off-chip 1:3
balun, and two amplifier paths behind them are summed so that the noise of
each path's input devices cancels at the output. The IP delivers differential
I and Q baseband outputs at the offset of the RF signal from the LO, and keeps
the blocker tolerance of a passive N-path mixer. The four LO phases come from
outside the IP. The arrangement and its cancellation condition follow the
thesis "A Low Power Mutual Noise-Canceling Receiver Front-End with Blocker
Tolerance for IoT Applications" (T. Liu, 2019), chapters 3.3, 4.2 and 4.5.

Block diagram
-------------

::

    off chip                 |  rx_top
                             |
    50 ohm port, balun 1:3   |
      end S1 ----------------+ rfa -- C_in -- quad A -- X1_k -- A1 -- Y1_k -- M3 --+-- Z_k
      centre tap to ground   |                                                     |
      end S2 ----------------+ rfb ---------- quad B -- X2_k --------- M2 ---------+
                             |                    (M2 gate from X1_k through C_c)
                             |
    lo0, lo90, lo180, lo270 -+ lo_buffer x4 --+-- lo_driver_a -- quad A gates
                             |                +-- lo_driver_b -- quad B gates
                             |
                             |  bias: constant-gm reference, vb2 to the M2 gates,
                             |  vbp to the PMOS sources at Z_k
                             |  decoupling: 74 pF on vdd_lo, 22 pF on vdd

Phase k (0, 90, 180 and 270 degrees) gives X1_k, X2_k and Z_k, and Z_0 to Z_3
are out_ip, out_qp, out_in and out_qn. The receiver core (rx_core) contains
quad A, lo_driver_a and the four amplifier phases, and is the drawn part of the
IP.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 22 50

   * - Pin
     - Direction
     - Level
     - Needs
   * - rfa
     - input
     - RF, DC at ground through the balun
     - Balun end S1, 225 ohm to the centre tap. It is AC-coupled inside the
       IP to quad A by C_in (7.4 pF, MIM).
   * - rfb
     - input
     - RF, DC near ground
     - Balun end S2, in antiphase to rfa. The DC current of the four M2
       devices leaves through this pin, so the balun's secondary must return
       it to ground through its centre tap.
   * - lo0, lo90, lo180, lo270
     - input
     - 0 V to VDD
     - Four-phase clock of 25% duty at f_LO, phase k driving output k. Each
       input presents at most 20 fF, and the testbenches drive it from
       50 ohm. A stopped LO must hold every input low, because two adjacent inputs
       held high together make the diodes of lo_driver_a conduct statically.
   * - out_ip, out_in
     - output
     - baseband, DC-coupled
     - I output, differential. Each pin drives 0.5 pF. The outputs are
       source-follower nodes, and a DC load would take current from M3.
   * - out_qp, out_qn
     - output
     - baseband, DC-coupled
     - Q output, as the I output.
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Amplifiers and bias. 22 pF of decoupling is placed inside the IP.
   * - vdd_lo
     - supply
     - same as vdd
     - LO buffers and drivers, which draw most of the power. 74 pF of
       decoupling is placed inside the IP, half of it through a damping
       resistor of about 2.6 ohm.
   * - vss
     - ground
     - 0 V
     - Common ground of both supplies and of the output loads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Condition
     - Range
     - Note
   * - Supply, vdd and vdd_lo
     - 1.62 to 1.98 V, both pins at the same voltage
     - Each pin and vss are fed through 0.5 nH and 0.2 ohm of package in
       every testbench. The 1.98 V end is above the 1.95 V rating of the
       kit's 1.8 V devices.
   * - Temperature
     - -20 to 85 C
     -
   * - LO frequency
     - 2.40 to 2.48 GHz
     - The main rows run at 2.44 GHz, S11 also at both band edges.
   * - LO drive
     - four phases, 25% duty, 0 V to VDD
     - The testbenches use 20 ps edges and a pulse width of exactly T/4 at
       VDD/2.
   * - RF port
     - 50 ohm, through a 1:3 balun with its centre tap grounded
     - The balun is outside the IP and is modelled as a lumped transformer
       with a Q of 10.
   * - RF input
     - in-band up to -30 dBm available power
     - The level of the compression row. The wanted tone sits 10 MHz above the
       LO in the main rows and 1 MHz above it in the in-channel noise row.
   * - Output load
     - 0.5 pF on each output to vss
     - No DC load.
   * - Added capacitance at rfa and rfb
     - at most 200 fF on each pin to vss
     - Pad and ESD capacitance. S11 stays at most -8 dB at tt and ff_cold
       up to 279 fF a pin, read between the 200 and 300 fF points of the
       record below, so 200 fF is quoted with margin.

There is no trim, so every figure is untrimmed. After a 10 us supply ramp the
bias holds its fast-settling signal fs high until 4.6 to 20 us after the ramp
across the corners and crossings (startup bench), which shorts the large
resistors at the M2 gates and in the bias filters. The start-up row reads the
reference current, each M2 current and a copy of one Z source to 5% of their
final values, which they reach before fs falls. After a slower ramp (1 ms) fs
does not rise, the M2 gates settle through R_b and C_c (16 us), and the bias
misses the start-up row's time. A supply dip does not raise fs again (startup
bench with a 1 ms ramp, and with a 2 us dip to 0 V, run once outside CI).

Operating principle
-------------------

The RF signal meets no amplifier before the mixers. Each switch of a quad
conducts for one quarter of the LO period and each baseband node holds a MIM
capacitor, so a quad samples the RF voltage onto four baseband nodes at 0, 90,
180 and 270 degrees. The quad translates the baseband impedance to a band
around f_LO, which sets the input match at the 50 ohm port and filters
blockers away from the LO before any stage with gain.

The balun's secondary is centre-tapped to ground, so its ends S1 and S2 carry
equal and opposite RF voltages at 225 ohm each. Quad A samples S1 through C_in
and quad B samples S2 directly, both driven by the same four phases. For the
wanted signal the baseband nodes are therefore in antiphase (X2_k = -X1_k).
Quad A feeds A1, a resistive-feedback CMOS inverter (M1N, M1P and Rf), whose
output Y1_k drives the native source follower M3. Quad B feeds the source of
the common-gate device M2, whose gate is AC-coupled to X1_k and whose drain
current flows into the follower's source at Z_k. At the output the two paths
sum as

::

    Z = Y1 - (gm2/gm3) (X1 - X2)

With X2 = -X1 the gain from X1 is ``-(|A_v1| + 2 gm2/gm3)``, where
A_v1 = 1 - G_m1 Rf, so the signal of both paths adds.

The noise current of A1's input devices flows out of X1 through quad A alone.
It reaches S1, which is loaded by the reflected port in parallel with quad B,
and appears at X2 only as beta X1, with beta near -0.66. At Z it arrives
through A1 and through M2 with opposite signs, and it cancels when

::

    (gm2/gm3) (1 - beta) = 1 + Rf/Z_s

where Z_s is the source impedance that a baseband node sees. The noise of M2,
which leaves through quad B, is partly cancelled by A1 in the same way. The
noise of the source, of the switches, of M3 and its PMOS source, of the M2
gate resistor and of the bias reference is not cancelled. The last three
dominate at low IF, which is why the M2 gate is coupled through 8 pF from
2 Mohm, M3 is four native devices in series, and vbp is filtered at about
30 kHz. The nf bench prints the share of the output noise that comes from M1N
and M1P, so that the cancellation can be checked at every corner.

Quad A sits at the A1 input level and uses native nfet_03v3_nvt switches.
Quad B sits near ground and uses nfet_01v8_lvt switches. A switch passes
225 ohm at its V_on and 900 ohm at its V_off, from 0.67 to 0.90 V and from
0.57 to 0.83 V for quad A across the corners, and from 0.64 to 0.75 V and from
0.53 to 0.67 V for quad B. The LO rows hold each on-window between 85 and
100 ps at V_on and the gap between adjacent phases to at least 2.5 ps at
V_off. Five inverting stages per phase are shared in lo_buffer. lo_driver_a
ends each quad A window through a diode to the next phase's input, and
lo_driver_b narrows the pulse for quad B. These drivers meet the LO rows at
few corners: quad A's adjacent switches conduct together at tt, ss_hot,
ff_cold and ff_hot, and quad B's windows are short at the slow corners (see
the results and the pending list).

How the figures are made
------------------------

Every figure is made by the project's sign-off tool, ``signoff``, which runs
the testbenches in ngspice at the corners below and holds each figure to its
row. The specification's rows are locked, and the project adds its own. Each
corner sets the process, the supply, the temperature and the kit's resistor
and capacitor corner.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - high

Transistor figures
   Wherever a testbench contains the receiver core, the core is its layout
   extracted by Magic (capacitance only, flat, with the fingers of each device
   joined into one device of summed width and nf fingers, junction areas
   summed per net), and the other cells are xschem schematics with junction
   areas and estimated wire loads, joined by SPICE netlists. Testbenches of a single block (stability,
   start-up, M3 headroom, LO timing) use the schematics alone. The results
   tables name the source of each row. The receiver testbench contains the
   package legs, the 50 ohm four-phase clock, the RF source with a resistive
   reference bridge at the 50 ohm port, the lumped balun and the output
   loads. The conversion gain is the differential I or Q output at f_IF
   against half the source EMF, the weaker of I and Q, read over a window of
   whole periods after the circuit has settled. S11 is read in the same
   transient from the bridge. Compression is the size of the gain change
   between -60 dBm and -30 dBm. The LO timing rows come from a testbench of
   the LO path alone, in which the drawn core's gate and RF wiring stand as
   loads. Each quad's windows are read at V_on and its gaps at V_off, the
   gate voltages at which one of its switches, with source and drain at the
   node's DC level of the corner, passes 225 and 900 ohm (a DC sweep in the
   same testbench). The wiring rows of the core come from Magic's resistance
   extraction of the drawn core, solved as a DC network between the
   terminals of each path, and hold the path from quad A's switch fingers to
   each C_bb, C_c and A1 input to 5 ohm, the two phases of a pair within
   1 ohm, the rf_a pin to the switches to 3 ohm and each driver to its
   switch's gate fingers to 10 ohm. Mismatch rows run 40 fixed seeds. The core gain row comes from
   the core's own configuration, which also requires a clean DRC (KLayout
   and Magic) and an LVS match of the drawn core.

Noise figure estimate
   ngspice has no periodic noise analysis, so the noise figure is an
   estimate. A ``.noise`` analysis runs on the front end with phase 0 held
   on through the real LO buffers and the other phases held off. A bench
   source (an ideal centre-tapped 1:3:3 transformer of controlled sources
   with a noisy resistor on its primary) presents each baseband node with the
   source impedance of its own quad and couples the quads as the balun does.
   The held noise factor F_held is read at out_ip and mapped to the switched
   receiver as

   ::

       F = 1 + (T/T0) (R_sw/R_a + (F_held - 1) (R_a + R_sw) / (4 gamma R_a))
             + (R_a + R_sw) / (4.3 R_a)

   with gamma = 2/pi^2, R_a = 225 ohm, T0 = 290 K and T the corner
   temperature. Each quad's effective switch resistance is 1/(4 mean g)
   of a replica switch whose gate follows the quad's phase 0 with the LO
   running, in the same testbench. The bench source gives each baseband node
   4 (R_a + R_sw) of its own quad, and R_sw in the mapping is the two quads'
   resistances weighted by the share of the source's noise that enters
   through each node. The last term is the harmonic shunt resistance of
   4.3 (R_a + R_sw). The balun's dissipative
   loss L then gives F_balun + L (F - 1), with F_balun = 1 + (L - 1) T/T0.
   Every figure from this mapping is a double-sideband estimate and is
   labelled as one.

Model figures
   The model (``model/``, built by ``make model``) is a real-number
   SystemVerilog baseband-equivalent model of the receiver, run in Verilator.
   The RF side is the 50 ohm port, the balun, C_in and the RF node
   capacitances as phasors around the LO. Each quad is the ideal four-phase
   25% transformer between the complex envelope at its mixer node and its
   four baseband nodes, so that a baseband impedance Z_bb appears at the RF
   as (2/pi^2) Z_bb, behind its switch resistance. The LO harmonics that the
   quads re-radiate are summed through the network's own impedance at each
   harmonic, as one harmonic shunt for both quads, because the RF node
   capacitances and the balun's coupling make that shunt far from the
   4.3 (R_a + R_sw) of a resistive source. Each baseband phase is four
   nodes (X1, Y1, Z, X2) with the port currents of A1, M2 and M3 and the
   0.5 pF output load.

   The model bench takes its parameters from block simulations at the same
   corner. Each quad's switch resistance comes from its gate waveform in the
   held-phase deck of the front end, with the drawn core extracted. The
   port currents of one phase come from DC grids of the leaf cells around
   their quiescent point, as two-variable cubics for the small-signal and
   two-tone runs and as tables for the gain-compression sweep, and the
   capacitances from AC runs of the cells. The extracted wiring of the
   drawn core and the estimated wire loads of the netlists add to the nodes.

   The model gives S11 at both band edges at every corner, out-of-band IIP3
   (tones at LO +80 and +159 MHz, IM3 at +1 MHz, -26 dBm a tone), in-band
   IIP3 (tones at LO +3 and +5 MHz, IM3 at +1 MHz, -40 dBm a tone, placed as
   in the thesis named above, section 5.2), the P1dB sweep and the gain
   against IF. The model_check bench runs one rx transient at each corner
   and holds the difference of the two conversion gains to 1 dB.

Model against transistors
   At tt the transistor figures below come from records made outside CI on
   the extracted core, and the model's from its records (``make
   record-model``).

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Figure at tt
        - Transistors
        - Model
      * - Out-of-band IIP3 (dBm)
        - +5.18 at -20 dBm a tone, +4.89 at -26 dBm (``make record-two-tone``)
        - +5.92 at -26 dBm a tone
      * - Gain change at -21 and -18 dBm against -60 dBm (dB)
        - +0.62 and +2.14 (``make record-compression``)
        - +0.58 and +3.06 at -22 and -18 dBm
      * - Input level where the gain has fallen 1 dB (dBm)
        - above -10, where the gain is still +0.33 dB
        - -8.6 (P1dB)
      * - Conversion gain at 10 MHz (dB)
        - 25.79 (rx bench)
        - 26.22

   The model reads about 0.4 dB more gain than the transistors at tt. Its
   stages are quasi-static, so the nonlinear capacitances, the switches' own
   nonlinearity and the exact shape of the LO windows are missing, and the
   out-of-band IIP3 reads 0.7 dB higher. Both views show the gain rising
   before it compresses. M3 carries M2's current less that of its PMOS
   source MPZ. In the transistor record at tt, M2's swing passes M3's 46 uA
   of bias near -24 dBm, M3 cuts off at the low points of M2's current and Z
   loses the follower's low impedance on that half-cycle, so its swing and
   the fundamental grow: Z's mean rises by 64 mV at -18 dBm and 207 mV at
   -10 dBm, while X1, Y1, X2 and the bias move by less than 3 mV. The gain
   falls only once MPZ leaves saturation at the top of the swing (its least
   current is 25 uA at -15 dBm and 1 uA at -10 dBm). This is the current
   limit of a class-A follower, 6 dB above the compression row's input at
   tt. At ss_cold M3 carries less current, so the margin is smaller, and
   under mismatch the weakest of the four M3 devices can reach its limit at
   the compression row's input, while the compression row still holds. The
   model's P1dB is -8.6 dBm at tt, -9.5 at ss_cold, -10.6 at ss_hot, -6.6 at
   ff_cold and -8.4 at ff_hot (model bench, signoff sim).

Results
-------

The tables below are generated from the values of the named sign-off run, a
table per configuration and a column per corner. A row without a value was
not measured in that run, and the open items that CI prints give the reason.
The ``mean of 40 samples`` rows give the share of 40 mismatch samples that met
the row's own condition.

.. include:: results.rst

Curves
------

The curves are drawn from records of runs too long for CI, each named in its
caption with the run that made it.

.. include:: plots.rst

.. figure:: rx_core_layout.png

   The drawn receiver core (rx_core), pictured by ``make layout-png`` from
   the layout that ``make layout`` builds with the Magic script of the core.
