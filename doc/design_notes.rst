Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
was kept. Figures name the run that gave them. All are from the schematic.

LO path
-------

Four-stage buffer too slow at ss_hot
   With four inverting stages at a fanout near 2 plus drain loading, every
   node's 20 to 80% edge was 40 to 47 ps at ss_hot. The pulse lost amplitude
   from stage to stage (one node reached 1.45 V of 1.62 V) and quad A's window
   fell to 61 ps. The chain now has six inverting stages at a fanout near 1.6,
   five in lo_buffer and one in each driver. This cost about 6 mW at tt.

Skew in the shared stages collapsed the pulse
   Skewing several shared stages to narrow the pulse adds up and grows at the
   slow corners, giving a 52 ps window at tt in one run and 40 ps at ss_hot in
   another. The shared stages are kept near balanced and only lo_driver_b is
   skewed.

Driver B pull-up too weak
   A 6 um PMOS pull-up into the 50 fF gate of quad B never lifted the gate
   above 0.35 V within a 100 ps pulse. The pull-up is now 22 um, and most of
   the narrowing comes from a low trip point (NMOS wider than PMOS).

Model bins that fail at L = 0.15 um
   pfet_01v8 at W = 6 um with nf = 3 or 4 gave only "A2 negative" warnings, yet
   the stage stayed below 0.4 V in the transient. nfet_01v8 at W = 6 um stops
   the simulator (u0 < 0) with nf = 3 at tt and with nf = 2 at ff and -20 C.
   That stage is drawn with one finger, and logs are searched for "Fatal" and
   "A2 = -".

False held resistance of quad A
   The unused baseband nodes of the replica quad used to read the held switch
   resistance were tied to 0 V, so the native switches conducted at
   V_GS = 0 and the replica read 3.3 ohm. They are now tied to the A1 input
   level. Quad A stays off only because its nodes sit near 0.8 V.

The shared chain narrows the pulse at ss_hot
   The NF estimate first missed its limit at ss_hot (10.55 dB, signoff sim,
   nf bench), partly because the switches' effective resistance over the
   real gate waveform was 84 ohm (quad A) and 72 ohm (quad B) against 58 and
   33 ohm held. Each shared buffer stage loses 3 to 6 ps of pulse width at
   ss_hot and 0 to 2 ps at tt, so the driver A output pulse is 90 ps wide at
   ss_hot against 106 ps at tt, a spread wider than the 85 to 100 ps window
   range. Gating lo_driver_b with the neighbouring phase (a series PMOS, a
   hold NMOS, and a three-stage NAND version) was tried and dropped: the
   gating nodes are too slow at ss_hot (gate peaks of 1.0 to 1.2 V, windows
   down to 55 ps), and the hold version overlapped by 6.5 ps at tt and cost
   2.2 mW. A three-stage buffer at fanout 2.1 saved 6.6 mW at tt but
   collapsed the pulse at ss_hot (12.0 dB). The kept fix widens the switches
   (quad A 60 to 84 um, quad B 36 to 48 um) and retunes the final pull-ups,
   which gave 10.36 dB at ss_hot on its own. Quad A is sensitive to the load
   on the shared buffer output, so 10 um more of driver B input cost it
   about 4.5 ohm at ss_hot.

Noise bench without the supply decoupling
   The held front end first ran without rx_top's decoupling, so its gate
   waveforms came from a different supply than in the rx bench (about 7 ohm
   of effective switch resistance at ss_hot). The decoupling is now its own
   subcircuit, rx_decap, used by rx_top and by the noise bench.

No timing margin in the LO windows
   The LO timing bench (benches/lo_timing.sp: the LO path alone with both
   quads and their loads) read quad A's window at 55% of VDD as 75.7 ps at
   ss_hot, 100.7 ps at tt and 102.8 ps with a -0.39 ps gap at the fast hot
   crossing (ff, 85 C, 1.98 V, res and cap high), and quad B's at 30% as 73.7
   ps at ss_hot (signoff sim, lo_timing bench, schematic). The pulse at the
   shared buffer's output was 100 ps wide at tt and 82 ps at ss_hot. Stage by
   stage, stages 2 to 5 each lost about 5 ps at ss_hot against 1 ps at tt, and
   in both polarities, while a 150 ps pulse lost only about 1 ps a stage at
   ss_hot and an ideal supply changed nothing: the stages do not settle within
   a 100 ps pulse at ss_hot. Fixes below; the figures are from signoff's
   lo_timing decks run by ngspice with trial cells in place of the leaf
   netlists, and the kept design from signoff sim.

Next-phase cut through an inverter (attempt 1)
   Ending each quad A window on the next phase's start, through a small
   inverter of that phase's input and an NMOS on this gate, made the windows
   nearly corner-independent (a spread of about 7 ps), but 113 to 125 ps wide:
   the cut takes one stage more than the rise (27 ps for the inverter and 26
   ps for the cut NMOS at tt, against 30 ps for the rise), and the parity of
   the stages forbids matching them. Closing 20 ps needed an inverter and a
   cut device about twice as fast, at 1.7 mW more at tt already at the sizes
   tried. Dropped.

Diode cut with the old chain (attempt 2)
   A diode-connected NMOS from each quad A gate to the next phase's driver
   input ends the window as soon as that input falls, because the gate follows
   the input down to a threshold above it, and its charge goes into the input
   instead of to ground. Quad A's windows spread by about 5 ps over the
   corners at no cost in power. With the old chain the 82 ps input pulse at
   ss_hot left the gate's high level at 0.88 V with a 60 um diode, under the
   0.89 V threshold, so the window at 55% vanished. Fix: lvt pull-downs in the
   odd stages of lo_buffer (1, 3 and 5), which widen the chain's low pulse to
   108 to 122 ps at every corner, so that it no longer depends on the
   unsettled edges; the diode then cuts at every corner. Quad A's windows are
   now 89.3 to 96.1 ps with gaps of 6.4 ps or more.

Quad B follows the chain's pulse (attempt 3)
   Quad B's 30% threshold lies near the diode's own threshold, and its pull-up
   is still on when the next phase starts, so a cut cannot end its window:
   quad B's window is the input pulse plus its skew, and every size moved it
   about twice as far at ss_hot as at tt. Tried and dropped: the pull-up fed
   from the previous phase's input (gate swing 0.56 to 1.5 V, windows 37 to 83
   ps); two inverters ahead of the pull-up (contention, 5 mW more); a
   pfet_01v8_lvt pull-up (3 to 5 mW more and too wide); a pull-up under 20 um
   (the gate reached 0.96 V at ss_hot, 82 ps); lvt diodes of 64 to 80 um (they
   load the gate: 85 ps at ss_hot, 93 to 115 ohm). Kept: pull-up 22 um,
   pull-down 28 um and a 40 um lvt diode on the wide chain, 89.0 to 97.6 ps
   with gaps of 4.9 ps or more, and 4.2 ps in the worst of 40 mismatch samples
   at the fast hot crossing (signoff sim, lo_timing bench, schematic). The
   receiver draws 28.9 mW at tt (signoff sim, rx bench, with the schematic
   core), the NF estimate is 6.97 dB at ss_hot, and the gates peak at 1.93 V
   at ff_cold.

Replica switches broke the phase symmetry
   Replica switches for the effective resistance, hung on quad A's X1_0 in a
   trial bench, made adjacent phases alternate by up to 4 ps at the slow
   corners after 30 periods. The LO bench loads every phase alike and reads 30
   periods after the start, when the package has rung down: after 12 periods
   the phases still differed by 0.5 ps.

Power over the limit with the drawn core
   The drawn core's gate lines are 49 to 51 fF each against the 8 fF that
   the schematic carried, and its finger-level extraction adds the drivers'
   own wiring. With the drawn core the receiver drew 31.2 mW at tt (signoff
   sim, rx bench, extracted core), and the LO timing bench with 50 fF on
   each quad A gate read quad A's window as 83.0 ps at ss_cold. Four
   variants were compared in the LO timing bench. The kept one trims the
   last two shared stages (40/16 to 34/14 and 60/24 to 50/20 um), narrows
   quad B to 40 um and its diodes to 32 um, and cuts quad A's diodes to
   24 um, which lengthens quad A's window because the cut is weaker. Quad
   A's window is now 86.9 to 97.3 ps and quad B's 91.3 to 98.6 ps over the
   corners and the crossing (signoff sim, lo_timing bench, estimated loads
   from the drawn core), and the receiver draws 28.5 mW at tt (signoff sim,
   rx bench, extracted core). The rx bench reads quad A's window on the
   extracted core 2 to 3 ps longer than the LO timing bench at tt.

Windows read at a fraction of VDD hid conduction overlap
   The LO rows read quad A's gates at 0.55 VDD and quad B's at 0.30 VDD. A DC
   sweep of one quad A switch with drain and source at X1's level (0.866 V
   at ff_hot) gives 192 ohm at a gate of 0.80 V and 885 ohm at 0.68 V, far
   below 0.55 VDD (1.09 V there). Read again at 1.0 V and 0.8 V, the
   lo_timing waveforms of ff_hot give gaps of -1.4 and -16 ps, so adjacent
   switches conducted together where the rows read +5.2 ps. Each quad's
   thresholds now come from a DC sweep of one of its switches at the node's
   level of the corner (benches/lib/switch_sweep.sp): V_on where it passes
   225 ohm, for the windows, and V_off where it passes 900 ohm, for the gaps
   and the overlap row. The rx bench reads its windows the same way. The
   crossing at ff, 85 C, 1.62 V is now a set of LO rows at ff_hot with the
   supply at 1.62 V, rather than a note.

Drivers cannot meet the switch thresholds at every corner
   At the switch's own thresholds the present drivers miss (lo_timing, signoff
   sim at the five corners and at ff_hot with 1.62 V, schematic LO path with
   the first drawing's gate and rf wiring, 50 and 85 fF, as loads):

   ==========  =============  ===========  ==========  =============  ===========  ==========
   Condition   V_on, V_off A  Window A     Gap A       V_on, V_off B  Window B     Gap B
               (V)            (ps)         (ps)        (V)            (ps)         (ps)
   ==========  =============  ===========  ==========  =============  ===========  ==========
   tt          0.858, 0.770   106.8        -12.4       0.700, 0.605   87.9         9.5
   ss_cold     0.904, 0.830   85.0         7.1         0.753, 0.672   72.9         22.7
   ss_hot      0.835, 0.723   96.2         -8.3        0.729, 0.612   73.4         20.3
   ff_cold     0.882, 0.812   108.1        -10.6       0.672, 0.593   93.8         5.5
   ff_hot      0.785, 0.680   119.8        -25.1       0.644, 0.531   96.4         1.1
   ff_hot,     0.671, 0.566   123.7        -32.8       0.644, 0.531   91.5         3.6
   1.62 V
   ==========  =============  ===========  ==========  =============  ===========  ==========

   Quad A's V_off lies at 0.51 of VDD at ss_cold and at 0.35 at ff_hot with
   1.62 V, while every window ends on the next phase's rising edge, so
   adjacent gates cross near mid-swing at every corner. The narrowing that
   would pass each condition was worked out from the waveforms: 0 ps at
   ss_cold (up to 4.6 ps of widening), 11 ps at ss_hot, 15 to 22 ps at tt and
   28 to 35 ps at ff_hot, and for quad B a widening of 12 to 20 ps at ss_cold
   against up to 11 ps of narrowing at ff_hot. The ranges do not overlap, and
   every narrowing tied to a gate delay grows at the slow corners, the wrong
   way. Three rounds were tried and none passed every condition:

   * Sizes (lo_path and lo_timing, about twenty variants): a larger last
     buffer stage, larger cut devices, a cut from the next gate to vss, three
     and five shared stages, larger quad A drivers up to five times today's
     with a behavioural buffer as a bound. The best left quad A 8.8 ps short
     of a passing range with the five-fold driver, and every larger driver
     loaded the shared stages and cost 2 to 5 mW.
   * Break-before-make holds on lo_driver_a: a phase's gate held low by an
     lvt device gated by the previous phase's gate. Window and gap A read
     95.4 and -0.5 ps at tt, 76.5 and 16.4 ps at ss_cold and 105.8 and
     -14.8 ps at ff_hot with 1.62 V, at 27.5 mW of LO power at tt against
     25.9 mW. A strict interlock leaves the held gate's own rise to V_on
     inside the gap, about 30 ps at ss_cold, so the window cannot reach 85 ps
     there. A pull-up fed from the next phase's input and a decoded NAND
     pre-driver were worse or cost about 4.7 mW.
   * Quad B with an lvt hold gated by the previous phase's gate, which does
     track its lvt switch: 83.0 ps at ss_cold and -1.0 ps of gap at ff_hot.

   The drivers are left as they were and the LO rows that miss stand in the
   pending list with these figures. A fix must place V_off at a steadier
   fraction of the gate swing (quad A's baseband level or its switch device)
   or make the edges much faster than the power allows.

Baseband amplifiers and bias
----------------------------

Regular PMOS had no headroom
   With pfet_01v8 in the mirrors, vbp sat at 0.37 V at tt, a source-gate
   voltage of 1.43 V, which at 1.62 V would push MN2 into triode and starve
   the sources at Z. Every bias and Z-source PMOS is now pfet_01v8_lvt, and
   vbp is 0.98 V at tt.

Multi-finger PMOS gave less current than its copies
   pfet_01v8_lvt at W = 6 um with nf = 2 gave 16.4 uA against 19.05 uA for
   two nf = 1 copies of 3 um, and W = 4 um with nf = 4 gave 46 uA against
   about 77 uA expected, so M3's current missed the mirror ratios. The
   amplifier and bias devices now use nf = 1 at a width that the model
   defines, with mult for wider devices.

Held-off native switch conducted in the stability bench
   In the first stability run the held-off phase's loop gain was only 0.53,
   because the RF node sat at 0 V and a native switch with its gate at 0 V
   conducts. In the receiver C_in leaves quad A's RF node at the X1 level, so
   the off switches see about -0.84 V. The bench now feeds the RF node through
   a DC block, and the loop gain is 22.9 dB at tt.

Held-on phase needed its real source
   With C_in left in the held-on path, the held-on phase showed the held-off
   loop gain, because C_in is open at baseband. A large DC block into about
   1 kohm gives a held-on loop gain of 0.78 at tt, near the plan's estimate
   of 0.8.

Reference noise reached the outputs
   The first noise run at tt gave an NF estimate of 12.4 dB with F_held of
   9.0, and the bias cell made about 60% of the output noise at out_ip. The
   reference's noise reached every PMOS source at Z through vbp, decoupled
   only by 1.8 pF. Both bias outputs now pass through a 100 um long
   res_high_po (about 90 kohm) into 5.4 pF, a pole near 0.3 MHz. F_held fell
   to 4.0 and the estimate to 8.9 dB at tt (signoff sim, nf bench, tt).

M3 and M2 noise dominated once the bias was filtered
   At ss_hot the output noise was M2 32%, M3 25%, source 19%, MPZ 7% and
   Rf 7.5%, with an estimate of 10.5 dB. Raising Rf moved it little (10.3 dB
   at 17 um of length). Raising gm2 lowered both M2's own noise and the M3 and
   MPZ noise referred to the input: M2 at 12, 16, 20 and 24 units gave 9.8,
   9.3, 9.0 and 8.8 dB. Raising gm3 instead pulled gm2/gm3 below the
   cancellation condition and M1's noise came back (14% of the output with M3
   at four units). The kept design has M2 at 24 units (about 117 uA at tt,
   1/(gm2 + gmb2) near 500 ohm), one M3 unit and a long, narrow MPZ of five
   bias units, which gives 8.1 dB at ss_hot and 6.9 dB at tt with the
   earlier LO path.

M3 cut off at -30 dBm
   With M2 at 24 units and MPZ at nine units, M3 carried only about 30 uA
   while M2's signal current at -30 dBm was about as large, so M3 cut off on
   one half-cycle. The gain was 34 dB and compression 1.9 dB at ss_hot. MPZ
   was cut to five units, so that about half of M2's current passes through
   M3, and M3 was kept at one unit for a low gm3. Compression is now -0.1 dB
   at ss_hot.

No model bin for M3 at L = 1 um
   nfet_03v3_nvt at L = 1 um and narrow widths has no model bin in the kit,
   and ngspice stops with "could not find a valid modelname". M3 stays at
   L = 0.5 um.

Start-up faults that the bias survives
   With the start-up gate tied to vn the reference still starts during the
   supply ramp (5.2 us at tt), and with the reference resistor swapped to the
   unit device it lands on a stable 45 uA point. These are not design
   failures, but they show that the start-up leg is not the only path out of
   the zero state during a slow ramp.

In-channel noise from the M2 gate bias
   Read at f_IF = 1 MHz, where a BLE channel lies, the NF estimate was
   15.6 dB at tt and 15.1 dB at ss_hot (signoff sim, nf bench, f_if = 1 MHz,
   schematic), 25.0 dB at 300 kHz and 11.2 dB at 2 MHz. At 1 MHz the output
   noise was R_b at the M2 gate 43%, the flicker noise of M3 19%, and the
   reference (mostly MN1) 27%, reaching vb2 and vbp through a 0.3 MHz
   filter. R_b's noise at the gate falls as 1/(omega^2 R_b C_c^2), so C_c
   went from 2 to 8 pF and R_b from 450 kohm to 2 Mohm, and the vbp filter
   resistor from 100 kohm to 1 Mohm (a 30 kHz pole). M3 became four
   4/0.5 native devices in series: the W/L of the old single 1/0.5 device
   with 16 times its area, because the kit has no native bin beyond
   L = 0.8 um at W = 0.42 um. The estimate at tt is now 10.4, 6.6, 5.9 and
   5.6 dB at 0.3, 1, 2 and 10 MHz, and 7.6 dB at ss_hot and 1 MHz (signoff
   sim, nf bench, f_if = 0.3, 1, 2 and 10 MHz, schematic). The M1 share of
   the output noise stays between 0.4% and 3% at every corner.

Slow bias nodes after power-up
   With C_c and R_b at 16 us and the vbp filter at 5 us, the bias would
   settle some 30 us after a 10 us supply ramp. The bias cell now holds a
   fast-settling signal fs high until 4.6 to 20 us after a 10 us supply
   ramp (an RC timer of 2 Mohm and 8 pF into three inverters), and fs shorts
   R_b at each M2 gate and the two filter resistors. Three faults were met
   on the way, each in the startup bench. The timer's first inverter had a
   standard PMOS, whose threshold near 1 V let the NMOS win at low supply,
   so fs fell before the ramp ended; a strong lvt pull-up and a 4 um long
   pull-down put its trip point near two thirds of the supply. The filter
   resistor of vb2 was not shorted, so vb2 carried the four coupling
   capacitors through 100 kohm (3.7 us) and was still 30 mV high when fs
   fell. The switch across the vbp filter was first a PMOS with its gate at
   0 V, which hardly conducts with vbp near 0.45 V at ss_cold; it is an
   NMOS driven by fs. With a 1 Mohm timer resistor, fs fell only 0.35 us
   after the ramp at ss, -20 C, 1.62 V with res and cap low, and the bias
   took 14.1 us to settle, hence the 2 Mohm resistor. Settling is now at
   most 2.0 us after the ramp, read in current, and fs falls at the times
   above (signoff sim, startup bench, the four corners and four crossings,
   schematic).

Start-up read on the wrong nodes
   The startup bench watched vb2 and vbp at 5% of their voltage (36 mV at
   ss_cold), not the M2 gates behind R_b and C_c, which set I_M2. It now
   gives each M2 the DC return that the running quad B gives it (a 100 ohm
   bench resistor per baseband node) and reads I_M2 of every phase, the
   reference current and the current of a copy of one Z source at vbp, each
   to 5% of its final value.

M3 starved under mismatch
   M3's current is the difference of M2's current and the Z source's,
   I_M3 = I_M2 - I_MPZ. I_M2 followed a two-unit replica of 1/0.15 devices
   with about 10 mV of threshold mismatch (1 sigma) while M2 works near
   gm/Id = 22 /V, so an offset of -21.8 mV took I_M3 from 36 to 15 uA at
   ss_cold and the gain at -30 dBm rose 1.26 dB. In the m3_headroom bench
   (one baseband phase with the bias, the compression row's input level,
   40 seeded samples at ss_cold) that design let M3's current fall below a
   fifth of its quiescent value in 6 of 40 samples (lowest 16%). M2 and its
   replica are now the same 2/0.3 unit (24 and 8 of them), about 3 mV of
   offset, and the Z source is four units instead of five, so that M3
   carries about 40% of I_M2. The lowest of 40 samples is now 35%
   (signoff sim, m3_headroom bench, ss_cold, 40 samples, schematic). The
   bench's own gain-change figure moved by at most 0.3 dB in both designs,
   because it leaves out the LO ripple at the baseband nodes, so the row
   judges the current.

Benches
-------

Noise devices of the drawn core
   The extracted core is one flat netlist whose devices are numbered, and
   every switch, M1 and M2 is split into its fingers, so the noise bench
   could no longer find quad A's held switch or the M1 and M2 shares by
   name. The measurement now reads the core's netlist from the run and
   finds the devices by their nets (the held switch between rf_a and x1_0
   with its gate on ga0, M1 with its gate on x1_0 and drain on y1_0, M2
   between out0 and x2_0), and replaces the held switch's fingers together
   by their series reference resistor.


Analyses after a transient lost the signal path
   In the first noise bench the gate-waveform transient ran before .ac and
   .noise, and every later analysis read almost no gain from the bench source
   to out_ip (an NF estimate of 82 dB at tt). Run without the transient, the
   same deck gave a gain of 9.2. The transient is now the last analysis of
   the deck.

Large DC block stalled the noise bench's transient
   A 1 uF DC block in the held-phase bench made the 4 ns transient of the LO
   copy run for over 5 minutes, because the capacitor's charge tolerance
   forces tiny steps on a large capacitor. A 10 nF block (1.6 ohm at 10 MHz
   against 900 ohm) runs in seconds.

Coupled inductors stalled the noise bench's transient
   The bench source was first a centre-tapped transformer of coupled
   inductors with k = 0.99999. With it in the circuit the transient ran for
   over 9 minutes at ss_hot. The bench source is now an ideal centre-tapped
   1:3:3 transformer of controlled sources, with both ends DC-blocked and a
   1 mH return for quad B's DC, and the whole noise bench runs in about 15 s.
   Its z_s, beta and NF estimate at tt agree with the coupled-inductor
   version within 0.01 dB.

Gate waveforms from the held front end itself
   A running copy of the whole front end gave the gate waveforms at first,
   which doubled the transient. The held front end's own clock sources are
   now pulses that hold phase 0 on until the last analysis, where alter
   starts the four-phase clock.

Native switch noise read nan at ff_cold
   At ff_cold the held-on nfet_03v3_nvt of quad A gave a negative channel
   noise power, which ngspice prints as nan, the same fault that the kit has
   for a fully-on nfet_g5v0d10v5. The held switch of each quad is in series
   with the bench resistor rext and shares its current. The estimate
   therefore takes each held switch's noise as rext's noise power divided by
   the ratio of their resistances (three at first, see below) at every
   corner, and fails on a nan anywhere else.
   With this the estimate at ff_cold is 8.27 dB, and at tt it moved from
   8.88 to 8.82 dB.

Bench source from the held switch resistance
   The held-phase bench set each node's source with rext at three held
   switch resistances, so each node saw 4 (R_a + R_held), while the mapping
   took the mean of both quads' effective resistances. The LO transient now
   runs first. Two replica switches of each quad, their drain and source held
   at the node's DC level from the operating point and 1 mV apart in opposite
   directions, take their gate from the running phase 0, and the difference
   of their mean currents over three whole periods gives R_eff =
   1/(4 mean g) in the simulator. reset then restores the held circuit,
   which keeps the signal path that a plain analysis after the transient
   lost. rext is set to 4 R_eff - R_held, so that each node sees
   4 (R_a + R_eff) of its own quad, and the held switch's noise is rext's
   divided by their ratio. The mapping takes each quad's R_eff weighted by
   the share of the source's noise that enters through its node, read from
   the two rext noise contributions (0.29 to 0.37 for quad A's node).

   A single replica at +1 mV first read quad A's R_eff as 88.0 ohm at
   ss_cold against 76.7 ohm from the gate waveform and the conductance table.
   There the gate's low level still drifts by 46 mV across the three periods,
   and the gate's charge current through the replica's drain did not average
   out against a channel current of a few microamps. The current of the
   second replica, at -1 mV, holds the same charge current, so their
   difference leaves the channel's alone: 76.65 ohm at ss_cold and 39.51 ohm
   at tt, against 76.7 and 39.5 ohm from the table (signoff sim, nf bench,
   redrawn core). The estimate then reads 6.13 dB at ss_cold and 5.81 dB at
   tt at 10 MHz.

Resistor temperature in ngspice
   ngspice 45 reads a resistor's instance temp as an offset from the circuit
   temperature. The noise bench therefore keeps every device at the corner
   temperature, and the measurement refers the result to 290 K by T/T0.

Balun loss included mismatch
   The first balun-loss figure was taken against the available power and
   read 1.9 dB with resistive loads, because the unresonated magnetizing
   inductance mismatches the port. The noise estimate needs the dissipative
   loss, so it is now taken against the power delivered into the balun.

Stability read by two injections
   The A1 loop closes inside a1_amp (Rf from y to x), so no series probe of
   Tian's method can be placed in it from the bench. The stability bench
   puts 0 V probes on the cell's x and y ports and injects an AC current at
   each in turn. The two runs give the cell's own y-parameters and those of
   everything around it, and the return ratio of the inverter's
   transconductance is formed from them. On a test circuit of 1 mS, 3 kohm and
   10 kohm it gave exactly 10.

CPU time
   One rx transient at ss_cold (200 ns, of which the last 100 ns are read,
   reltol 1e-3, 5 ps largest step) took 102 s of CPU on one core. It was
   timed by running the deck that signoff sim wrote, under ngspice alone on
   one pinned core. The first setting (300 ns, reltol 1e-4, 2 ps) took about
   four times as long and moved the gain by 0.02 dB and S11 by 0.1 dB at tt.

CPU time with the drawn core
   The extracted core is simulated finger by finger, about 450 transistors
   against some 60 in the schematic, and one rx transient at tt took 6.6
   minutes of CPU against about 1.6 before. The first clean-clone run of the
   whole check with the drawn core took 29 minutes on 8 cores and 189 CPU
   minutes, 74 of them in the rx bench and 65 in compression. The transients
   now settle for 60 ns instead of 100 ns, because the benches start from
   the running state, and take at most 8 ps steps instead of 5 ps. At
   ss_cold and ff_cold that moved the gain by 0.04 and 0.02 dB and S11 by
   0.08 dB at ff_cold, and the DC drift across the read window reads 0.97 mV
   at ss_cold (signoff sim, rx bench, extracted core, both settings). The
   whole check then took 23.5 minutes on 8 cores and 158 CPU minutes, still
   above the plan's 120, so the CPU budget stands in the pending list. With
   the model and model_check benches, whose rx transient runs at every
   corner, it took 30.5 minutes on 8 cores and 188 CPU minutes (clean
   clone).

Fingers joined in the simulated core
   The benches now simulate the project's own flat Magic extraction of the
   core (``make layout``, layout/extract.tcl), in which rxmeas.merge joins
   the parallel fingers of each device into one device of summed width and
   nf fingers, with the diffusion area and perimeter of each net summed over
   the fingers (92 devices against 396). The rx bench at tt on the redrawn
   core, run both ways with signoff sim, gives:

   ================================  ===============  ===============
   Figure at tt                      Finger by finger Fingers joined
   ================================  ===============  ===============
   Conversion gain (dB)              25.78            25.73
   S11 (dB)                          -13.91           -13.75
   Power (mW)                        28.91            28.88
   Quad A window at V_on (ps)        108.5            108.6
   Quad A gap at V_off (ps)          -14.8            -14.9
   Quad A gate edge (ps)             39.2             39.2
   CPU of the run (min)              9.6              1.9
   ================================  ===============  ===============

   A merged device carries its total width with nf, as the schematic does,
   so that a mismatch row draws the variation of the whole device rather
   than that of one finger. The internal nets that the benches probe are
   labelled in the layout, because Magic names every other net after its
   position. With this, a sixteen-period settling and a T/400 grid in the LO
   timing bench and a 25 ns settling of the M3 bench's front end, the whole
   check took 93.4 to 116.2 CPU minutes (18.4 and 20.6 minutes on 8 cores)
   in two clean-clone runs of the same benches. A largest step of 12 ps instead of 8 ps in the rx transient was
   tried and dropped, since it moved S11 at tt by 1 dB and the Q gain by
   0.17 dB.

Transient started with quad B open
   The rx and compression transients started from an operating point with
   every clock low. Quad B was open, X2 floated to 0.56 V, M2 carried no
   current and every output sat at VDD. When the clocks started, the fall of
   Z kicked vbp through the gate capacitance of MPZ by 8 mV, and the bias
   filter was still pulling it back in the read window, where Z drifted by
   1.55 mV between the halves (signoff sim, rx bench, tt, schematic). With
   the slower vbp filter that followed, vbp stayed 7.9 mV under its
   operating point through the window but drifted only 0.07 mV across it, so
   the drift alone no longer showed the fault. Every clock is now held high
   for the operating point and the first half period, so that quad B gives
   X2 its DC return and the levels start at their running values. The
   pulses start one period late, which keeps their phase to the RF tone. In
   a 400 ns run at tt, vbp stays within 0.1 mV of its operating point from
   2 ns on, and the largest drift in the rx bench is 0.02 mV. With this and
   the ground package below, the ss_cold transient took 64 s of CPU on one
   pinned core, against 59 s before.

Drift read under the IF tone
   Each half of the 100 ns window holds half a period of f_if, so the plain
   difference of the half means reads the IF tone at Z as a drift of several
   millivolts. The IF harmonics are therefore fitted over the whole window
   together with a ramp and taken out before the half means. The first four
   LO harmonics are taken out too, because their leakage into the ramp fit
   read 0.14 mV on Y1 at tt where the level drifts by less than 0.01 mV.

Chip ground without its package
   The bench tied the chip's vss to the board ground while vdd and vdd_lo
   came through the package. vss now has its own 0.5 nH and 0.2 ohm, the
   output loads sit on it, and the port, balun and bench clocks, which come
   from off the chip, stay on the board ground. The gate, rail and baseband
   levels are read against vss, since against the board vdd_lo read 1.817 V
   at tt on a rail that never exceeded 1.80 V across the chip. At tt the
   package moved the gain by 0.02 dB and S11 by 0.04 dB (signoff sim, rx
   bench, schematic).

Signed compression figure
   The compression figure was the gain drop, so an expansion read as a
   negative figure that met the row's maximum by its sign alone. The figure
   is now the size of the gain change of the worse branch in either
   direction, and the signed change is printed beside it (positive for
   compression).

Supply ring at an LO stop
   benches/lo_stop.sp runs the receiver for 100 LO periods and stops the
   clocks low. At ff_cold the 15.8 mA of vdd_lo stops within a period, and
   vdd_lo rises 46 mV above VDD (signoff sim, lo_stop bench, schematic) and
   rings at 0.6 GHz with a Q near 4. vdd shares the vss package and rises
   42 mV. A lumped model of the two package legs and the present decoupling
   gives 43 mV, and with the same split of the decoupling no damping resistor
   takes the first peak below 43 mV, because it is set by the current and by
   sqrt(L/C) of the 1 nH loop. The decoupling is therefore kept. The switch
   gates reach 2.068 V, but 80 mV of their excess over VDD is there while the
   LO runs, from the final driver stages rather than the supply.

Model
-----

The figures below come from ``signoff sim signoff/rx.toml model`` (and
``model_check``) with the drawn core extracted, unless another run is named.

Cubic fits over the full swing missed the small-signal gains
   The first deck swept M3 over 0.9 V by 0.6 V and M2 over 0.3 V by 0.2 V,
   and the cubics missed those tables by 5.3% and 4.3% at ss_cold. The
   least-squares slopes at the quiescent point came out 13% to 29% off the
   AC gain from X2 to Z. The linear terms are now the slopes at the origin,
   from a quartic through the five points nearest it on each axis, the
   other terms are fitted to the rest, and the grids span the swings of the
   two-tone runs (M3 0.2 V by 0.3 V, M2 0.12 V by 0.08 V). A run whose nodes
   leave a grid fails instead of extrapolating.

X2 held at ground in the block deck
   The deck held X2 at 0 V, so M2 carried more current than in the receiver,
   where X2 sits 16 to 19 mV up (rx bench). Z sat 150 mV low (0.414 V
   against 0.564 V at tt), with every transconductance of the phase at the
   wrong current. X2 now returns M2's current through four times quad B's
   effective switch resistance plus its share of the balun's half winding,
   which puts it at 17.6 mV and Z at 0.558 V at tt. The model's gain then
   rose from 26.5 to 27.0 dB at tt against 25.8 dB on transistors, which
   the next entry explains.

Harmonic shunt of a resistive source
   With the harmonic shunt 4.3 (R_a + R_sw) of the noise estimate, the model
   put X1 and X2 1.1 and 0.8 dB above an ngspice run of the same network
   with ideal switches (balun, C_in, the RF node capacitances, resistive
   baseband loads). At the LO harmonics the RF node capacitances and the
   balun's leakage, not 225 ohm, terminate the quads, and the balun couples
   the two quads there too. The shunt is now summed through the network at
   each harmonic n = -3, 5, -7 ... up to 101, weighted by 1/n^2, as a matrix
   over both quads. It reads 345 and 378 ohm at tt, against 1125 ohm
   before, and the model then lies within 0.05 dB of the ideal switches on
   both quads, and 0.8 dB in S11 (-18.2 against -19.0 dB).

Gain compression beyond the cubics
   The cubics hold only over the two-tone swings, so the first P1dB sweep
   ended at -28 dBm with the gain still flat. The large-signal runs now read
   the port currents from the DC tables themselves (bilinear), over grids to
   both rails at Z, with M2 on its gate and drain against its source. The
   gain then rises by 3 dB near -16 dBm before it falls, and P1dB reads
   -8.7 dBm at tt. The compression bench at tt with -22 and -18 dBm shows the
   same rise on transistors, +0.40 and +2.18 dB against the model's +0.58
   and +3.06 dB (``signoff sim signoff/rx.toml compression --corner tt --at
   p_comp_dbm=-22,-18``).

Planted fault for a model row
   The out-of-band IIP3 row has about 12 dB of margin, and no single slip
   tried in the model's parameters took it below -6 dBm: half or twice any
   stage's transconductance, C_bb or R_sw moved it by 6 dB at most, and
   C_bb of a ninth in both quads by 11 dB. A bias slip that starves M3 (MP3
   with mult=2) collapses Z, and then the cubics cannot be fitted at all.
   The planted fault therefore aims at S11 at the band edges. Quad B's
   switches with mult=10 beside nf=10 take R_sw of quad B from 35 to 369 ohm
   as lo_driver_b stalls, and put 1.1 pF on rfb, so the model's S11 at the
   band edges rises from -12.5 to -7.1 dB at tt.

Faulted phase could not be fitted at the slow corners
   In the first clean-clone run with the fault, signoff did not count it as
   caught: at ss_hot and ss_cold quad B never turned on (R_sw of 32 kohm
   and 4 Mohm), X2 rose to 0.26 V, M2 carried 16 nA in weak inversion, and
   no cubic fitted M2's 10 mV grid, so the bench gave no figure there. Each
   cubic is now fitted over the largest share of its grid (all of it, then
   0.75, 0.5, 0.35 and 0.25) that it holds within 2%, that span becomes the
   range its runs are checked against, and M2's grid has 5 mV steps. A
   figure whose run leaves its range is left out and reported. With the
   fault, S11 at the band edges then reads -7.1, -5.4, -5.8, -7.7 and
   -7.4 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot (``signoff sim
   signoff/rx.toml model`` on a copy with the patch applied), and without
   it the figures are those of the full grids.

P1dB beyond the tables at two corners
   The large-signal sweep reads the port currents from DC tables of one
   phase, and at ss_cold it left the tables at -11 dBm before the gain had
   fallen 1 dB (ff_cold too, before the core was redrawn). The wide grids now
   reach A1's x by 0.6 V and y by 0.95 V, M3's y by 0.96 V, M2's gate by
   1.0 V and its drain from -1.2 to 1.9 V, and the sweep steps 4 dB up to
   -24 dBm and 1 dB from there, which also cut the model bench from 15.7 to
   11.3 CPU minutes for the five corners. P1dB now reads -8.6, -9.5, -10.6,
   -6.6 and -8.4 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the
   other model figures moved by at most 0.16 dB (signoff sim, model bench,
   before and after).

Gain rise before compression
   The compression bench now prints the mean levels of phase 0 and the mean
   and least currents of M2, M3 and MPZ, read on copies of those cells driven
   from the real nodes, because the extracted core renumbers its devices. At
   tt (``make record-compression``, extracted core) the gain rises +0.19 dB
   at -24 dBm, +0.62 at -21 and +2.14 at -18 and falls back to +0.33 at
   -10 dBm. M3's least current is 9.9 uA at -24 dBm and zero from -21 dBm
   on, while X1, Y1, X2, vb2 and M2's gate move by less than 3 mV. M3
   carries M2's current less MPZ's, so once M2's swing passes M3's 46 uA of
   bias it cuts off on those half-cycles, Z swings up freely (its mean rises
   by 64 mV at -18 dBm) and the fundamental grows, until MPZ leaves
   saturation at the top of the swing (least current 25 uA at -15 dBm). It
   is the current limit of the class-A follower, 6 dB above the compression
   row at tt; at ss_cold M3 carries less current and the margin is smaller,
   and under mismatch the weakest M3 of a receiver can reach it at the
   compression row's input. It is not mended, because more M3 bias changes
   the ratio gm2/gm3 that the noise cancellation sets.

M3 headroom from budget numbers
   The m3_headroom bench drove X1 through a 300 ohm source with a port to X1
   gain of +1 dB and a 1 kohm A1 input assumed, and returned X2 through
   100 ohm, which put M3 at 62 uA at tt. It now runs the port, balun, C_in
   and both quads alone at its corner with a tone at the LO, reads X1's
   Thevenin source from two loads and X2's DC return from a probe, and
   drives the phase through them. At ss_cold X1's source reads 383 to
   404 ohm, the port to X1 -1.2 to -1.0 dB and X2's return 162 ohm, and the
   lowest share of M3's quiescent current in 40 samples is 0.51 against
   0.35 before. The first version left X2 open in one of the two copies and
   read X1's source as 1.8 kohm. The bench's gates are bench pulses of
   92.5 ps at each quad's threshold rather than the LO path, so at tt quad
   B's return reads 134 ohm against about 203 ohm in the receiver and M3
   sits at 56 uA against 47 uA, an optimistic share of about 0.1.

Crossings
---------

Each block's shortest bench was run once, outside CI, at four crossings of
the specification's ranges, through a configuration that adds them as
corners to signoff/rx.toml (not committed): ss, -20 C, 1.62 V with res and
cap low; ss, -20 C, 1.98 V; ff, 85 C, 1.62 V; and ff, 85 C, 1.98 V with res
and cap high, which is also the project corner ff_hot. The receiver core is
the extracted layout where a bench uses it.

=====================  ===============  ===============  ===============  ===============
Bench and figure       ss -20 C 1.62 V  ss -20 C 1.98 V  ff 85 C 1.62 V   ff 85 C 1.98 V
                       res, cap low                                        res, cap high
=====================  ===============  ===============  ===============  ===============
startup, settle_us     1.03             0.68             0.78             0.68
stability, pm_deg      93.1             93.3             95.3             95.6
m3_headroom, lowest    0.386            0.394            0.540            0.535
share of 40 samples
nf, nf_db at 1 and     7.03, 5.70       6.47, 5.32       7.23, 6.34       7.19, 6.25
10 MHz
lo_timing, quad A      86.9, 15.6       91.6, 10.9       99.0, 3.5        97.3, 5.2
window and gap (ps)
lo_timing, quad B      94.2, 8.3        93.8, 8.7        101.9, 0.55      98.6, 3.9
window and gap (ps)
core, gain_db (drawn   24.60            25.14            25.69            26.28
core, signoff/core.toml)
=====================  ===============  ===============  ===============  ===============

Two things moved. The start-up timer released its fast-settling switches
only 0.35 us after the ramp at ss, -20 C, 1.62 V with res and cap low, and
the bias then took 14.1 us to settle; the timer resistor was doubled (see
"Slow bias nodes after power-up"). At ff, 85 C, 1.62 V quad B's window is
101.9 ps with a gap of 0.55 ps, outside the 85 to 100 ps window and the
2.5 ps gap that the LO timing rows hold at the corners. Adjacent phases do
not overlap there. It is not mended and stands in the pending list.

Layout
------

The core (rx_core) is drawn by a Magic script from the kit's device
generators and built by ``make layout``. Its sizes are variables at the top of
the script, and the rows, pitches and bus heights follow the generated cells,
so a change of W, nf or mult is one edit. The script stops with a message
where a change no longer fits a slice.

Four amplifier slices sit side by side, phases 0 and 180 on the left and 90
and 270 on the right, so that each A1 pair sits between its own two slices.
Each slice holds its C_c block (2 by 2 units), R_b, M2, M3 and its PMOS
source. Quad A sits above the A1 row, with lo_driver_a over it, and the C_bb
units sit in two arrays on either side of the quad, two units of each phase
in each, in the column orders 0 1 2 3 and 2 3 0 1, so that the two phases of a
pair see the same wiring. Each switch is drawn as two halves in two rows,
0 1 2 3 over 3 2 1 0, with the rf line between the rows, so that all four
phases share one centroid. Each half-switch has its own metal4 strap with via
arrays down to a 4.5 um metal3 trunk per phase, which drops on metal4 to the
phase's C_c block and to its A1 input. The switch gates are contacted at both
ends, each row of contacts under a metal1 strap joined by via arrays to a
metal3 line over the device, and the ga buses run on metal4, 1.4 um wide.

lo_driver_a is drawn as four columns, one per phase, above quad A. Each column
holds the pull-up over the pull-down over the diode device (MD) that ties the
phase's switch gate to the next phase's input, with the input tracks between
the pull-down and the diode row. Every input track spans all four columns, so
the four inputs carry the same wire. The drivers' rings and the diodes' rings
are tied to the drivers' own ground, which reaches the vss pin on its own
metal4 route over the C_bb array, and a grounded substrate tap strip lies
between the drivers and the quad. Every other ring is tied to vss in metal:
the switch rings through their side contacts to the C_bb bottom plates, and
the rings of M2, M3 and the fast-settling switches to a vss line under the
device row. The internal nets that the benches probe or that the merged
extraction must keep by name (ga0 to ga3, x1_0 to x1_3, y1_0 to y1_3 and the
M2 gates xa2_0_g to xa2_3_g) are labelled in the top cell.

The figures below come from ``signoff run signoff/core.toml --only drawn``
(DRC and LVS), the core bench at tt (``signoff sim signoff/core.toml core
--corner tt``) and the core_wiring bench on the drawing as it now stands. The
capacitances come from the netlist of ``signoff extract signoff/core.toml
rx_core`` on the same drawing.

=================================  ==========================
Item                               Result
=================================  ==========================
Size                               345.4 x 249.3 um (86,118 um2)
DRC, KLayout deck and Magic        no violation
LVS                                68 devices, 19 ports match
Wiring capacitance                 3.99 pF
Core gain, S1 to I and Q (dB)      25.37 at tt
=================================  ==========================

================  ===========================  =====================
Net               Extracted total (fF)         First drawing (fF)
================  ===========================  =====================
rf_a              93                           85
ga0 to ga3        53 to 54                     49 to 51
x1_0 to x1_3      842 to 866                   765 to 768
y1_0 to y1_3      23 to 25                     20 to 22
lo_in0 to lo_in3  29 to 31                     31 to 33
================  ===========================  =====================

Most of the x1 capacitance is the bottom plate of C_c, which is put on x1
rather than on the M2 gate, where it would divide the coupled signal. The
lo_timing bench's estimates of the gate and rf wiring (50 and 85 fF) come
from the first drawing.

Wiring resistance of the first drawing
   The C_bb units of the first drawing sat in their own slices below the
   amplifiers and were reached from the switches by 0.4 um metal2 buses with
   single vias and a 90 um metal3 drop. Magic's resistance extraction of the
   core (signoff extract with parasitics "rc") and a DC solve of each net gave
   51.3, 37.3, 30.7 and 58.7 ohm from the switch fingers of phases 0 to 3 to
   their C_bb, the same to C_c, 112 to 115 ohm to the A1 gates and 55 to
   58 ohm from the drivers to the switch gates. The resistance is in series
   with the switch (R_sw of quad A is 38 ohm at tt) and left I+ and I- 21 ohm
   apart. The rx bench at tt with that extraction as the core's netlist
   (signoff sim) read 25.32 dB of gain against 25.79 dB and a quad A gate
   edge of 49.4 ps against 38.0 ps on the capacitance-only extraction. The C_bb units
   now sit beside the quad on strapped trunks as described above, and the
   core_wiring bench reads 2.5 to 2.8 ohm to C_bb, 3.7 to 3.8 ohm to C_c,
   pairs within 0.19 ohm and 1.1 ohm from the rf_a pin.

Receiver on the resistance extraction
   The rx bench was run once at tt with Magic's resistance extraction of the
   redrawn core as the core's netlist (signoff sim, 111 CPU minutes, outside
   CI) and compared with the capacitance-only extraction of the same drawing,
   finger by finger:

   ==========================  ===================  ====================
   Figure at tt                Capacitance only     With wire resistance
   ==========================  ===================  ====================
   Conversion gain (dB)        25.78                25.57
   S11 (dB)                    -13.91               -14.43
   Quad A gate edge (ps)       39.2                 44.9
   Power (mW)                  28.91                28.26
   ==========================  ===================  ====================

   The first drawing read 0.47 dB less gain and an 11.4 ps slower edge. The
   redrawn core halves both, but the gain is still 0.21 dB low and the edge
   5.7 ps slow, because the gate path's 28 ohm (the wiring_gate row) drives
   about 0.27 pF of gate. It stands in the pending list with the gate path.

Substrate ties on local interconnect only
   The rings of quad A's switches, the diode devices, the fast-settling
   switches, M2 and M3 were drawn on local interconnect with no contacts to
   metal, so those bodies reached ground only through the substrate, a few
   um from the drivers' ring that carries the LO switching current. LVS could
   not see it, because Magic joins every substrate tap into one node. Every
   ring now has a metal contact row (viagb or viagt) tied to vss as described
   above.

A1 and gate paths against their 5 and 10 ohm limits
   Three drawings were tried for the path from the switch fingers to the A1
   gates (limit 5 ohm) and from each driver's output devices to its switch's
   gate fingers (limit 10 ohm), all read by the core_wiring bench:

   ===========================================  =========  =========  ============
   Drawing                                      A1 (ohm)   Gate (ohm) Gate wiring
                                                                      (fF, phase)
   ===========================================  =========  =========  ============
   C_bb beside the quad, gates contacted at     56.5       34.9       51
   both ends
   gate buses on metal4, strapped gate rows,    51.8       28.0       53 to 54
   via arrays, wider A1 gate lines (kept)
   as the second with the switch in 28         52.5       19.0       59 to 61
   fingers of 3 um
   ===========================================  =========  =========  ============

   Magic places each gate terminal in the middle of its finger, so both
   paths include the devices' own poly and poly contacts. About 45 ohm of
   the A1 path is the four single-finger gates of M1N and M1P, each with one
   poly cut of about 152 ohm, and the generator's guard ring leaves no room
   for a second cut. Even fingers of 0.5 um would leave about 16 ohm of gate
   poly. Of the gate path, about 17 ohm is the switch's own cuts and poly at
   14 fingers (5.3 ohm at 28) and about 5.6 ohm the drivers' diffusion
   contacts. The 28-finger switch was not kept, because it adds about 6 fF of
   gate wiring a phase to the LO power, the tightest budget, and still
   misses 10 ohm. Both rows stand in the pending list with their best
   figures. Poly bars across the finger contacts failed DRC (the 0.79 um
   finger pitch leaves no room), and a metal2 strap along the inner gate row
   shorted the gates to the rf riser before it was cut back.

Terminals placed from the wrong generated cell
   ``instance list celldef`` returns the cell of the selected instance, not
   of the one named, so the terminals of the feedback resistors were read
   from another cell and LVS found them unconnected. The cell name is now
   taken while the instance is selected.

Origin of generated cells offset
   The generated cells hold a checkpaint rectangle far outside their
   drawing, which shifted the origin computed from the cell's extent. That
   layer is now skipped. Cells with a tap row on one side or a single row of
   gate contacts are not centred on their diffusion, so the band heights are
   taken from the contact columns, not from the cell's centre.

Instances lost when generated on one spot
   Devices generated at one point before their row was known were merged,
   and ``move to`` moves the selection by the offset of the box, not of the
   selection. Each device is now generated at its own spot off the layout,
   and the box is set on the cell before it is moved.

Phases shorted through the A1 rows
   A misread phase-to-slice table put both A1 pairs over lines of the slices,
   and the y1 tracks of a pair shared one height. LVS found x1, y1 and vdd as
   one net. The tracks now have their own heights, and the channel above the
   slices is split so that lines from the slices end on its lower buses and
   lines from the A1 pairs on its upper ones (vdd has a bus in each part).

R_b extracted 1% long
   The kit's snake extracts 0.147 um longer at each bend than the sum of its
   segments, and the first cut of 59 segments read 2020.1 um. The segment
   length now subtracts that, and R_b extracts as 2000.01 um.

Spacing errors in the first DRC run
   Via boxes centred on half-grid points came out 0.255 um wide, the two
   stubs of a single-finger device overshot each other (0.13 um of metal2),
   the two bands of the wide switches and drivers were 0.22 um apart where
   wide metal2 needs 0.28 um, and the fs line ran 0.2 um from an M1P tap
   line. Centres are now snapped, stubs end at their own terminal, wide bands
   keep 0.3 um, and fs moved to the lower buses.

Driver gate line against a quad A gate riser
   The narrower lo_driver_a columns put the phase 1 gate line 0.125 um from
   a quad A gate riser of the same net, which KLayout and Magic flag as a
   metal3 spacing error. The gate line now runs 2.0 um right of the column
   centre instead of 2.5 um.
