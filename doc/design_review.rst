Design review
=============

The plan of the channel was reviewed before any circuit was drawn, against the
specification alone. Each finding below was a failing case worked by hand on the
plan's own equations. The fix went into the first circuit, and the last column
names the run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rectifier output resistance taken at 2.1 V instead of on the load line. At
       4.5 V peak the 64 uA load holds VRECT near 3.5 V, where R_eff is about
       10 kOhm, and the gain reaches 23.2 to 23.8 dB.
     - serious
     - k/R_tri lowered to 110 uA/V, R_eff taken on the load line, and the load
       budget kept as part of the gain budget.
     - gain and function rows at 3.2 and 4.5 V peak
   * - R2
     - Super source followers of pfet_01v8 put their sources near 1.8 V at 0.9 V
       input, leaving their current sources no headroom.
     - serious
     - pfet_01v8_lvt followers, triode terminals near 1.45 V, replica-driven
       triode gates between 0 and 0.4 V.
     - ssf_loop bench, staircase at the slow corner
   * - R3
     - A chop edge 8 cycles after a staircase step puts a read window on the step,
       and 2.0 to 2.4% of full scale of settling enters the fit.
     - serious
     - Chop edges fall 12 to 16 cycles after each level change, the POR release
       level holds within 0.1 V, the wakeup bench prints the release cycle, and
       the envelope measurement is tested on a lagging step.
     - nonlinearity rows, wakeup bench, tests of the envelope measurement
   * - R4
     - The OTA reset stores the chopped input, so the output swings from 0 to
       2 G vin on one side and the modulator clips.
     - serious
     - Both chopper paths open and a zero switch grounds the electrode side of
       Cin while phi1 or phi2 is high.
     - staircase (first level held from arrival), sequencer bench in Icarus
   * - R5
     - A rail discharge gated from VRECT itself stalls near 0.7 V, and the next
       pulse releases one cycle early.
     - serious
     - The missing-carrier detector and discharge gate run from a hold
       capacitor charged through a diode from pzp.
     - chopper_phase row, wakeup bench (VRECT and VDD at the second arrival)
   * - R6
     - About 45 pulse runs with faults on staircase rows exceed 120 minutes on
       two cores once a pulse takes more than 5.3 minutes.
     - minor
     - Circuit faults aim at single-corner rows; one pulse must simulate in at
       most 4 minutes on one core at the slowest corner.
     - the pulse time recorded in the README
   * - R7
     - The noise budget left out the 2 x 10 kOhm electrode source.
     - minor
     - The budget counts the source and is taken at 70 C (96 nV/rtHz).
     - noise row at the fast corner

Second review
-------------

A second reading of the plan and the specification found five more cases.
They were checked against the circuit as built, and each that held for the plan
is kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A comparator that turns off early lets pz jump above VRECT when the
       current stops, fires again and gives the clock a second edge. The
       subcarrier slips, and gain and nonlinearity still pass because the
       measurement follows the chip's own chop nodes. Mismatch samples of the
       first circuit showed it (a 24-cycle subcarrier period).
     - serious
     - One turn-on per carrier cycle: a blanking node in each comparator,
       charged while the pass device conducts and cleared while pz is low. The
       envelope measurement counts chop edges that are not 16 cycles apart.
     - chop_slips row (staircase, every corner and amplitude)
   * - S2
     - At a fast VRECT edge the LDO's pass gate starts at 0 V, so VDD follows
       VRECT past the 1.8 V device rating before the amplifier regulates.
     - serious
     - A PMOS holds the pass gate at VRECT for about 1 us after a fast VRECT
       edge, through an RC-delayed gate.
     - vdd_overshoot row (highest VDD from arrival, staircase)
   * - S3
     - A gap just long enough to assert the reset leaves VRECT near 1.4 V at
       the next pulse if the discharge waits 5 us, and the release comes one
       cycle early.
     - serious
     - The carrier detector fires about 0.6 us after the carrier stops and
       discharges VRECT and VDD below 0.1 V within 1.2 us (scratch runs of the
       POR block at three corners with a 2.5 us gap).
     - no bench of the whole channel yet; listed as pending
   * - S4
     - The release follows the VRECT level, so a pulse at 4.5 V peak after one
       at 3.2 V releases one or two cycles earlier and shifts the chopper phase.
     - serious
     - Not fixed yet: the release is to be timed by counting carrier cycles from
       pulse arrival, with the VRECT level only as a permit.
     - listed as pending
   * - S5
     - The replica loop that sets the triode gates, and so the gain, had no
       stability check.
     - minor
     - The ssf_loop bench breaks the replica loop too, with the real triode
       gates as its load, and reports the lower margin.
     - ssf_stability row

Review of the first circuit
---------------------------

The first circuit was measured at typical, over the five locked mismatch
samples and in two pulses, and the plan was revised and reviewed once more.
Each line gives the failing case, the fix now in the circuit or the reason for
none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The per-cycle peak is the comparator's turn-on spike, about 0.3 V above
       VRECT. Mismatch samples 4 and 5 of the typical staircase reached 25.05
       and 26.07 dB.
     - serious
     - A steered sink lets the sense device carry about 6 uA as pz reaches
       VRECT, so the decision and driver delay are spent while pz still rises
       and the peak lies on the conduction plateau. The comparator holds no
       latch, so no runt pulse can come from a flip within one time step.
       With the pair at L 2 the drawn comparator still opened 100 to 130 mV
       above VRECT, which the channel's 5 ns step under-resolved: the
       reference staircase showed 52 edge-peak cycles and 30.7% overdrive
       share. With the pair at L 1 the rectifier bench at a 1 ns step shows
       no edge-peak cycle and at most 4.54% at tt, slow and fast (reduced
       netlists).
     - edge_peaks and overdrive_share rows (met in the sign-off run on f0ebc11), test of
       the envelope measurement with a spike-shaped peak
   * - C2
     - The replica carries 6.7 mV against a few millivolts of amplifier
       offset. The VRECT modulation spread from 75 to 117 mV and the triode
       gate sat at ground in two samples.
     - serious
     - 124 to 151 mV across the replica and its reference, an amplifier with
       about 1 mV of offset (three sigma), and an lvt triode pair whose gate
       stays at 0.25 to 0.46 V.
     - triode_gate and triode_gate_mismatch rows, modulator bench
   * - C3
     - LDO and POR nodes keep 0.3 to 0.45 V through the gap, and the second
       pulse releases one cycle early.
     - serious
     - Partly fixed. A POR that clears its nodes was built and still released
       one cycle early. The third attempt, a release passed on the pzn edge
       after a packet-charged enable with clears on every LDO and POR node,
       reset the channel during modulated pulses. With 50 fF on every latch
       and stage node it no longer does, and it is in the channel as the
       fourth attempt. Native discharge devices empty VRECT within 3 us at the
       slow corner. The second pulse still charges faster from the rectifier's
       and the piezo's leftover state (see the design failures).
     - chopper_phase, release_residual_long_gap; listed as pending
   * - C4
     - One staircase pulse costs 26 CPU minutes, and bench runs pass the
       30-minute limit under load.
     - serious
     - xtrtol=7, device bypass, and the drawn blocks simulated from a netlist
       with their fingers merged (make reduce), which cut the rectifier
       bench from 680 to 240 CPU ms a cycle. A pulse still costs about 11.5
       CPU minutes at the slow corner against 8. Against the reference run
       on the drawn core of f9726f0 the settings moved the staircase by
       0.13 dB and 0.31 points, against 0.05 and 0.05; listed as pending.
     - make reference, make pulse-time, the CI time in the README
   * - C5
     - The planted fault mirror_into_vdd is harmless, because the LDO passes
       the signal current on to VRECT.
     - minor
     - The fault stays as a listed miss. The faults short_sense_sink and
       wide_sense_sink are added, and both are caught by the rectifier
       bench's rows.
     - the fault list
   * - C6
     - A release timed by the VRECT level moves by whole cycles between a 3.2
       and a 4.5 V pulse, and no node is powered in the first carrier cycle at
       3.2 V to count from arrival.
     - serious
     - None known. The shift is printed for both orders.
     - make amplitude-phase; listed as pending
   * - C7
     - Without hysteresis, 7 uA after turn-on is below a forward turn-off
       level, and the comparator fires a burst.
     - serious
     - The arm node ramps down for about 30 ns after turn-on, and until it
       has passed the hold inverter the armed threshold holds the decision
       high. The ramp is not a latch.
     - rectifier_pulses row over mismatch, chop_slips
   * - C8
     - A forward turn-off makes pz step up above the plateau, up to 550 mV in
       the worst sample.
     - serious
     - Turn-off on the reverse side of zero current. A matched pair with
       about 2.6 mV of offset one sigma turns all five samples off on reverse
       current. Drawn, its decision node carries 23 fF of wiring, and a
       0.75 uA sense sink keeps the turn-off at -252 uA at tt and -265 uA at
       the slow corner with the pair at L 1 (rectifier bench, sign-off run on
       f0ebc11, reduced netlists).
     - rectifier_turnoff and rectifier_turnoff_mismatch rows, both met; the
       rectifier bench at a 1 ns step (doc/simulation.md)
   * - C9
     - A pulse cannot cost less than about 6.5 CPU minutes at a 5 ns maximum
       step.
     - minor
     - Device bypass and the drawn blocks' merged fingers cut the cost of each
       time point. A pulse takes about 11.5 CPU minutes at the slow corner
       (make pulse-time, 8e1c706), and the 8-minute budget stands in the
       pending list.
     - make pulse-time
   * - C10
     - The release lands within 0.1 cycle of the clock edge that captures it.
     - serious
     - The fourth attempt of C3 releases on the pzn edge, 0.43 cycle from the
       capturing edge at tt (restart bench). After a 3 us gap at the slow
       corner the LDO's hold node is not yet cleared and the margin is 0.17
       cycle.
     - capture_margin row; listed as pending
   * - C11
     - The POR's own hold, window and carrier nodes cannot be cleared.
     - minor
     - They are exempt by name, and the shortest gap is judged on the release
       time against a pulse from 0 V.
     - short_gap_phase row

Review of the drawn core
------------------------

The drawn core was measured with the project's own benches, a two-pulse deck
with the comparators', POR's and LDO's nodes saved, other mismatch draws and a
fresh clone, and the revised restart rules were reviewed once more. Each line
gives the failing case, the fix now in the circuit or the reason for none, and
the run that covers it. D5, D6 and D11 stay open for the revision that adds the
model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - An unbiased comparator has no pull-down on its decision node, so its
       driver holds the pass gate low through whole cycles at start-up and
       VRECT stalls near 1.06 V; the bias node keeps 0.54 V through a gap, so
       a later pulse stalls one cycle less and releases one cycle earlier.
     - serious
     - A hold-off compares a copy of the current at ib with a copy of the
       bias diode's current and holds the decision low until the comparator
       has its bias; a clear input grounds thirteen comparator nodes during
       the rail discharge. On an abrupt arrival no start-up cycle keeps a
       pass gate low at any corner. On a slowly rising pulse the hold-off can
       let go first, and with fast NMOS and slow PMOS at room temperature and
       below the channel does not release (pending list).
     - startup_gate row, comparator_stall fault, chopper_phase and
       short_gap_phase rows
   * - D2
     - At the slow corner the discharge outlasts a 3 us gap, holds VRECT near
       0.4 V into the next pulse and cannot see it; after a 20 us gap its gate
       floats at 0.58 V and drains the store at the next arrival.
     - serious
     - Arrival is sensed from pzp - pzn and ends the discharge and the clears
       within half a cycle; a path that does not decay with the hold keeps
       the gate at 0 V; the discharge ends itself once VRECT is empty. The
       shortest gap, the time by which por_n has asserted at the slow corner,
       is 2.36 us after the last peak.
     - short_gap_phase and release_residual rows at the three corners and
       both amplitudes
   * - D3
     - The discharge gate compares the carrier with half the hold, so a hold
       left high by a short gap or a larger pulse can open it during start-up.
     - serious
     - The carrier is compared with a third of the window, both refreshed by
       the same peaks, and the hold is only the supply; the hold and window
       are emptied at the end of every discharge.
     - discharge_gate row, highest discharge gate and clear printed by the
       restart bench
   * - D4
     - Quantizing the release protects the capture edge, not the cycle: a
       residual on the store of 0.1 V is worth a third of a cycle near the
       trip.
     - minor
     - The enable counts three carrier cycles from a VDD-valid level
       sampled at the end of each pzp half cycle, so no analog plateau
       decides the cycle; its odd stages pass while pzn is high and its even
       stages while pzp is high, so a sample cannot race through two stages
       at one edge; the arrival pulls the end-of-discharge nodes low, so a
       second pulse charges the hold and window from the start. The restart
       bench prints the trip margin and the valid margin (the valid level's
       distance from the nearer sampling edge), and holds the store and VDD
       to the 50 mV of the other cleared nodes. Both pulses release on the
       same cycle at the six locked points (restart bench at each point); the
       valid margin at slow and 3.2 V is about 0.01 cycle.
     - release_residual rows; decision_margin figures of the restart bench;
       short_gap_phase row
   * - D5
     - The comparators' offset moves the turn-off, the reverse charge and the
       rectifier's output resistance, so the gain spreads with a sigma of
       0.58 dB at the slow corner and 4.5 V peak.
     - serious
     - Open. The staircase at slow and 4.5 V gives 17.99 dB with the
       redrawn comparator (sign-off run on a8482f0).
     - gain and gain_mismatch rows; a mismatch run at slow and 4.5 V is not
       built yet
   * - D6
     - The accuracy reference runs at the same 5 ns step as the channel.
     - minor
     - Open: the reference is to run at a 1 ns maximum step.
     - make reference and make step-check, not rerun
   * - D7
     - CI took 78 minutes and about 460 minutes of bench runs.
     - serious
     - Each deck carries only what its figures need (the wakeup deck's
       second pulse ends after its first chop phase), every deck prints its
       analysis time, and the sign-off run's table of CPU time by bench is in
       the simulation notes.
     - CI time and CPU sum in the README
   * - D8
     - A fresh machine stops `make typical` at `import gdstk`.
     - serious
     - The Makefile installs requirements.txt before the first target that
       needs it, and .ci/run relies on it.
     - .ci/run on a clean clone
   * - D9
     - The README does not open with its results.
     - minor
     - The README opens with the channel, its diagram and its results; the
       design prose is in doc/design.md.
     - the README
   * - D10
     - The OTA loop bench sits in a dead operating point at slow.
     - serious
     - Not a second state of the OTA: its input gates were held only by
       leakage and gmin, and Newton accepted a point 0.5 V off. The bench
       holds them at the precharge level through 10 GOhm.
     - ota_stability and cmfb_stability rows at the three corners
   * - D11
     - The gain depends on the 23 fF of wiring on the drawn decision node.
     - serious
     - Open. The redrawn comparator keeps the decision node at 25.9 fF.
     - staircase at slow and 4.5 V with and without the extracted
       comparator, not rerun
