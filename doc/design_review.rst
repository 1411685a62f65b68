Design review
=============

The plan was reviewed before any circuit existed, by reviewers who were given
only the specification and the plan. Each finding below was fixed in the plan.
The last column names the bench or test that covers it, and whether that bench
exists in the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cancellation condition used the wrong source impedance. M1's noise
       leaves through quad A alone and sees 75 ohm at S1, with X2 = beta X1
       and beta near -0.66, so a ratio 2 gm2/gm3 of 6.5 left about 61% of
       M1's noise at the output.
     - serious
     - Condition (gm2/gm3)(1 - beta) = 1 + Rf/Z_s, with Z_s and beta read from
       the noise bench. Rf between 2.2 and 4 kohm, native M3.
     - nf bench (exists): prints z_s, beta and the M1 and M2 shares of output
       noise at every corner. compression and rx benches (exist).
   * - 2
     - An lvt quad A switch at the A1 input level conducts only above 83% of
       the LO swing, 58 ps of a 102 ps pulse at tt and 43 ps at ss_cold.
     - serious
     - Quad A uses the native nfet_03v3_nvt.
     - rx bench (exists): quad A on-window at its own threshold, every corner.
   * - 3
     - Quad B's adjacent phases overlap by 15 to 37 ps per edge, because its
       switch conducts from 22 to 39% of VDD.
     - serious
     - lo_driver_b narrows its pulse. Each quad's window is held to 85 to
       100 ps with no overlap.
     - rx bench (exists): window, gap and edges of both quads, every corner.
   * - 4
     - A bench pulse with PW = T/4 and 20 ps edges is 122.5 ps wide at VDD/2.
     - serious
     - PW = T/4 - (t_r + t_f)/2.
     - rx bench (exists): prints the clock width at VDD/2.
   * - 5
     - LO power was budgeted about two times too low, with estimates from 22
       to 74 mW against the 30 mW limit.
     - blocking
     - Switches sized at their own worst corner, LO inputs at most 20 fF,
       fanout near 2, at most 0.7 pF switched per phase, power printed at
       every corner.
     - rx bench (exists): power_mw and the vdd_lo share at every corner.
   * - 6
     - NF was referred to the corner temperature, so a true 10.8 dB read
       10.0 dB at ss_hot.
     - serious
     - Noise referred to 290 K. The added-noise terms scale by T/T0, the
       harmonic term does not, the balun is 1 + (L - 1) T/T0.
     - Test of the noise-figure code on a resistive pad at 85 C and -20 C
       (exists). nf bench at ss_hot and ss_cold (exists).
   * - 7
     - The NF mapping used the held switch resistance and quad B's value for
       quad A, about 0.75 dB low at ss_cold.
     - serious
     - Effective R_sw of each quad over the simulated gate waveform.
     - Test of the averaging against a known trapezoid (exists). nf bench
       prints held and effective R_sw of both quads (exists).
   * - 8
     - In the held-phase bench the open phases have no DC return for M2, so
       out_in adds about 1 dB of unrelated noise.
     - minor
     - F_held is read at out_ip alone.
     - nf bench (exists): prints the held DC of X2_0 and Z_0.
   * - 9
     - The A1 loop had no crossover in the held-on phase, so its phase margin
       was undefined.
     - serious
     - Stability is read on a phase held off. The held-on phase is printed.
     - stability bench (exists), every corner.
   * - 10
     - S11 ignored reactance. With 10 pF of C_bb and about 0.2 pF at the RF
       node S11 read -7.4 dB at tt.
     - serious
     - Z_in budgeted as complex. C_bb between 4 and 10 pF. The balun model
       resonates the RF node.
     - rx bench (exists): each half's admittance beside s11_db, every corner
       and both band edges.
   * - 11
     - When the LO stops, vdd_lo rings to about 2.05 V. The 1.98 V corner is
       30 mV above the rated 1.95 V.
     - minor
     - At least 70 pF with a damping resistor on vdd_lo. The highest terminal
       voltage is printed.
     - rx bench (exists): highest supply and gate voltages. lo_stop bench
       (exists): the run that ends with the LO stopped, with the project row
       lo_stop_overshoot at every corner.
   * - 12
     - The CPU table left out the planted faults and the builds.
     - serious
     - CI budget of 120 CPU minutes including faults and builds.
     - The CI run and the timing of one rx transient at ss_cold (see the
       design notes).

Second review of the plan
-------------------------

A second review read the plan and the specification and simulated nothing.
Its cases were then run on the schematic, one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R_b's noise at the M2 gate is 4kT R_b/(1 + (omega R_b C_c)^2), which
       with 500 kohm and 2 pF is a 12 kohm resistor at 1 MHz, inside a BLE
       channel, and no row read the NF estimate below 10 MHz. Confirmed: 15.6
       dB at tt and 1 MHz, with flicker noise of M3 and of the reference on
       top.
     - serious
     - C_c 8 pF and R_b 2 Mohm, shorted after power-up by a fast-settling
       switch; vbp filter at 30 kHz; M3 as four 4/0.5 native devices in
       series.
     - Project row nf_in_channel: nf bench at f_IF = 1 MHz, every corner.
   * - 2
     - With the bench source at 290 K, F_held - 1 is already referred to
       T0, and the plan's formula scaled it by T/T0 a second time.
     - serious
     - Already handled in the bench: every device, the source included, is at
       the corner temperature, so T/T0 refers the ratio to 290 K once. The
       plan says so.
     - Test of the noise-figure code on a resistive pad at 85 C and -20 C;
       nf bench at every corner.
   * - 3
     - No row held the LO on-window. Windows of 70 ps would cut the useful
       share of the sampled source noise from 0.81 to 0.62, about 1.2 dB of
       real NF that the held-phase estimate cannot see.
     - serious
     - Lvt pull-downs in the odd shared stages widen the chain's pulse. A
       diode from each quad A gate to the next phase's driver input ends the
       window a fixed gap before the next phase starts. Quad B is retuned
       with an lvt diode.
     - Project rows on the lo_timing bench: smallest and largest window and
       smallest gap of each quad at every corner and at the crossing, and a
       40-sample mismatch row on the gap.

Review of the first circuit
---------------------------

The first circuit was run on the schematic with `signoff sim`, one bench at
one corner or a sweep, and read from its netlists and logs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In-channel noise: 15.6 dB at tt and 1 MHz, 25.0 dB at 300 kHz.
     - serious
     - As case 1 of the second review.
     - nf_in_channel row; the estimate at 0.3, 1, 2 and 10 MHz at tt is in
       the design notes.
   * - 2
     - M3 starved under mismatch. I_M3 = I_M2 - I_MPZ, with a 10 mV (1 sigma)
       replica offset at gm/Id near 22 /V, so -21.8 mV took I_M3 from 36 to
       15 uA at ss_cold and the gain at -30 dBm rose by 1.26 dB. The
       compression row read that as a pass because it was signed.
     - serious
     - M2 and its replica in one 2/0.3 unit (about 3 mV), four Z-source
       units. The compression row judges the size of the gain change.
     - Project row m3_headroom_mismatch (40 seeded samples at ss_cold);
       compression row at every corner.
   * - 3
     - Start-up was read on vb2 and vbp at 5% of their voltage, not on the
       M2 gates, which came within 5% of I_M2 only 8.7 us after the ramp.
     - serious
     - The startup bench reads I_M2 of every phase, the reference current
       and a Z-source copy, each to 5% of its current.
     - bias_startup row at every corner.
   * - 4
     - Quad A's adjacent phases overlapped by 0.77 ps at ff, 85 C, 1.98 V
       with res and cap high. Windows of 78 and 75 ps at ss_hot.
     - serious
     - As case 3 of the second review.
     - lo_timing rows; the crossing (ff_hot) is a project corner.
   * - 5
     - Other crossings held in the rx and nf benches.
     - none
     - None needed.
     - Crossing runs recorded in the design notes.
   * - 6
     - A second tone at f_LO + 80 MHz and -10 dBm moved the gain at 10 MHz by
       -0.56 dB and Z's DC level from 0.658 to 0.572 V.
     - minor
     - None. The out-of-band IIP3 row on the model covers blockers.
     - Not run again here.
   * - 7
     - The rx transient started from every Z near VDD and vbp drifted by
       8 mV across the read window.
     - minor
     - The bench clocks are held high for the operating point and the first
       half period, so that X2 has its DC path and the run starts near its
       running state.
     - rx and compression benches print dc_drift_mv.
   * - 8
     - C_in's bottom plate, the ground's package and the LO input
       capacitance were seen by no run.
     - minor
     - vss has its package in the rx fixture. rx_top carries C_in's bottom
       plate (68 fF, an estimate) on the balun side. The drawn core brings
       its own parasitics.
     - rx bench; lo_timing prints lo_cin_max_ff with a row at 20 fF.
   * - 9
     - The NF formula's temperature (case 2 of the second review).
     - none
     - Already handled.
     - As case 2.

Review of the changed plan
--------------------------

The plan with the changes above (in-channel noise, fast settling, M3 headroom,
the diode cut in the LO drivers, the bench changes and the drawn core) was
given with the specification alone to a reviewer who had no part in it. The
reviewer worked the cases by hand and simulated nothing. Each finding was then
checked against the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - No.
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - With gm2 of 0.45 mS at about 20 uA, the signal current at -30 dBm
       would be as large as M3's quiescent current, so M3 would cut off at
       every corner. X2 sitting 20 mV above the grounded replica would take
       most of I_M3.
     - blocking
     - Confirmed at ss_cold under mismatch on the whole receiver: the
       weakest M3 falls below a fifth of its current at -30 dBm in some
       samples. The compression row holds at every corner.
     - compression row at every corner; open item m3_headroom_receiver.
   * - 2
     - The diode cannot end quad A's window against the driver's pull-up,
       which is still on while the next phase starts, so adjacent phases
       would overlap, and with every LO input held high the pull-ups and
       diodes fight statically.
     - blocking
     - Not confirmed in operation: the LO timing rows and the rx bench on
       the drawn core show gaps of 3.2 ps or more and no overlap in 40
       mismatch samples. The static fight is real: with more than one LO
       input held high, current flows from the pull-ups through the diodes.
       The LO must be stopped low, as the lo_stop bench does.
     - LO timing rows and lo_overlap_mismatch; rx bench readings.
   * - 3
     - The LO path switches more than 0.7 pF a phase, 27 to 38 mW.
     - serious
     - Partly confirmed: the LO path draws 27.1 mW at tt, over the plan's
       26 mW LO budget, and the receiver 28.6 mW against the 30 mW row.
     - power row at tt (rx bench, drawn core).
   * - 4
     - The CPU table already sums to more than 120 CPU minutes, and the new
       benches add to it.
     - serious
     - Confirmed: the whole check takes 158 CPU minutes. Listed as open.
     - The clean-clone run of the whole check.
   * - 5
     - The NMOS across the vbp filter resistor would pass only up to about
       1.39 V, under vbp near 1.40 V at ff and 1.98 V.
     - minor
     - Not confirmed: vbp is 0.79 V at ff_cold and 0.89 V at ff_hot, and
       the bias settles within 0.7 us after the ramp there.
     - bias_startup row at every corner; rx bench readings of vbp.

Review of the landed receiver
-----------------------------

The receiver as first signed off was reviewed by running its benches and
reading its layout script. Each case below was run again here, one bench at
one corner, before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - 1
     - The LO rows read quad A's gates at 0.55 VDD, 1.09 V at ff_hot, where
       one switch already passes 192 ohm at 0.80 V. Read at 1.0 and 0.8 V,
       the ff_hot waveforms gave gaps of -1.4 and -16 ps (confirmed with
       lo_timing at ff_hot). Quad B's window at 0.30 VDD was optimistic.
     - serious
     - Thresholds from a DC sweep of one switch of each quad at its node's
       level: windows at 225 ohm, gaps at 900 ohm. At these thresholds the
       drivers miss at most corners. Three rounds of driver designs were
       tried and none passed, so the LO rows stand in the pending list with
       their best figures (see the design notes).
     - lo_timing rows at every corner and at ff_hot with 1.62 V, printing
       v_on and v_off of both quads; the mismatch row; the rx bench reads
       its windows at the same thresholds.
   * - 2
     - Wiring resistance of 31 to 59 ohm from quad A's switches to their
       C_bb and C_c, 112 to 115 ohm to the A1 gates and 55 to 58 ohm from the
       drivers to the switch gates, with I+ and I- 21 ohm apart (confirmed
       by a resistance extraction and a DC solve of each net).
     - serious
     - Core redrawn with each C_bb beside the quad on strapped trunks:
       2.5 to 2.8 ohm to C_bb, 3.7 to 3.8 ohm to C_c, pairs within 0.19 ohm,
       1.1 ohm from rf_a. The A1 path (51.8 ohm) and the gate path
       (28.0 ohm) include the devices' own gate poly and cuts and miss
       their limits after three drawings; both stand in the pending list.
     - core_wiring bench and its rows in the core configuration; the
       cbb_far fault, which moves one C_bb back to a far place.
   * - 3
     - Guard rings of the switches, the diodes, the fast-settling switches,
       M2 and M3 on local interconnect only, tied to ground through the
       substrate near the drivers' ring.
     - minor
     - Every ring tied to vss in metal, the drivers' to their own return,
       with a grounded tap strip between the drivers and the quad.
     - Read in the layout script; LVS cannot see it, because Magic joins
       every substrate tap into one node.
   * - 4
     - The gain rises by +0.40 and +2.18 dB at -22 and -18 dBm before it
       compresses, with no run naming the cause; the model printed no P1dB
       at two corners.
     - minor
     - Cause found: M3 cuts off on the low half-cycles of M2's current once
       M2's swing passes M3's bias, near -24 dBm at tt, and Z swings up
       freely. X1, Y1, X2 and the bias move by less than 3 mV. No mend,
       because more M3 bias changes the ratio that the noise cancellation
       sets. The model's tables now reach P1dB at every corner.
     - compression bench, which prints the levels and the currents of M2,
       M3 and MPZ; ``make record-compression``; model bench.
   * - 5
     - The whole check took 188 to 212 CPU minutes, most of it in the
       extracted core simulated finger by finger (396 devices).
     - serious
     - The benches simulate the project's own extraction with the fingers
       of each device joined (92 devices); the LO timing and M3 transients
       were shortened. The whole check took 93.4 to 116.2 CPU minutes
       (18.4 to 20.6 minutes on 8 cores) in three clean-clone runs.
     - The clean-clone run of the whole check (README).
   * - 6
     - Smaller items: the NF mapping averaged both quads' R_sw; the bench
       source took the held R_sw; m3_headroom drove X1 from budget numbers;
       no run put pad or ESD capacitance on rfa or rfb.
     - minor
     - Each quad's effective R_sw, weighted by its node's share of the
       source noise, with the bench source set from it; m3_headroom takes
       X1's drive from a simulation of the front end at its corner; S11 was
       recorded with 0 to 300 fF on each RF pin.
     - nf bench; m3_headroom_mismatch row; ``make record-pad-s11`` (200 fF a
       pin allowed, with margin).

The findings of the review of the changed plan that concern these repairs
were checked as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - No.
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 13
     - With the LO chain unchanged, the receiver with an LO generator would
       draw more than 30 mW; the drivers' redesign was to bring rx_top to
       about 27 mW at tt.
     - blocking
     - Not reached. The drivers are unchanged and the redrawn core's gate
       wiring (53 to 54 fF a phase) takes rx_top to about 28.9 mW at tt.
       Every driver variant that narrowed the windows cost 1.4 to 5 mW.
     - power row at tt (rx bench).
   * - 14
     - At the 900 ohm threshold quad A's window grows past 100 ps and its
       gap falls below zero at ff, 85 C, while ss_cold's window must not
       shrink.
     - blocking
     - Confirmed: at V_off quad A's gap is -25.1 ps at ff_hot and -32.8 ps
       at ff_hot with 1.62 V, and the window at ss_cold is 85.0 ps. No
       driver tried closes both ends; listed as pending.
     - lo_timing rows with the thresholds printed.
   * - 16
     - The plan's CPU table sums to about 175 CPU minutes before the LO
       generator.
     - serious
     - The core is simulated with its fingers joined and the short
       transients cut. Clean-clone runs of the whole check took 93.4 to
       124.0 CPU minutes against 120, one of them above it; listed as open.
     - The clean-clone run of the whole check.
