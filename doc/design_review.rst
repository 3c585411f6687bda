Design review
=============

The plan was reviewed twice before design work, by hand calculation and without simulation, and built revisions twice more (third and fourth rounds, at the end). The tables keep each failing case, what was done about it, and the run or test that now covers it. Status is taken from the runs of ``signoff run signoff/burst_driver.toml`` named in ``README.md``, with the output stage extracted from its layout and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - Open loop, output power spreads 6 to 9.5 dB from ss_hot to ff_cold, so either ss_hot misses 10 dBm or ff_cold clips with a 3.6 V drain peak.
     - high
     - Swing loop in ``bias_replica``: drain dividers, a peak detector and an error amplifier hold the drain peak near 1.5 VDDA (1.6 VDDA in the plan, lowered so that the loop also regulates at ss_hot). The loop regulates the drive (it steals current from the pre-driver's bias replica) and VG_C stays below threshold, because moving VG_C alone drove the gate 0.7 V below ground at ff_cold (``doc/notes/swing-loop.md``).
     - drive bench at every corner, ``loopstep`` at every corner
     - met: power 10.97 to 13.53 dBm on the extracted output stage with the lower target of ``doc/notes/loopstep-ss-hot.md``; ringing at most 6.3% (ff_cold) and 0% at ss_hot, where the loop now regulates
   * - 2
     - VB_PRE starting at en_drv settles through a 25 ns input RC, so wake takes 209 to 255 ns.
     - high
     - VB_PRE settles during the wake; en_drv only closes the pre-driver's footer.
     - ``burst.wake_ns`` at every corner, burst_en just after a clock edge
     - met, 137 to 152 ns
   * - 3
     - A sub-threshold diode sources 1 to 10 uA into 1.5 pC of gate charge, so VG_C takes microseconds.
     - high
     - VG_C is driven by a follower of the replica, which sources over 100 uA, and pulled down by 40 uA.
     - burst bench, wake time
     - met with the wake time
   * - 4
     - Sleep current at ff_hot reaches 10 to 16 uA with the drive running and the clock free.
     - high
     - The footer opens the pre-driver's DC path, every mirror gate and VG_C are pulled to their off rail, the sequencer's clock is gated in idle, and current is read 300 ns after burst_en falls.
     - ``burst.sleep_ua`` at ff_hot with the drive on
     - met, 6.03 uA at ff_hot with the logic rail and the boundary, above the 5 uA budget of the second plan; the first circuit read 1.15 uA, and 1.12 uA with the drive off, outside CI (``doc/notes/corner-runs.md``)
   * - 5
     - A choke that resonates only the device capacitance is 21 to 41 nH and drops up to 0.44 V of supply.
     - high
     - The drain tank holds a 1.3 pF shunt MIM. The choke is 10 nH, above the planned 7 nH, to hold the network's loss down (``doc/notes/output-network-loss.md``), and drops the drain DC to 1.45 V at ss_hot.
     - ``drive.drain_dc_v`` and ``drive.drain_min_v``
     - power met at ss_hot with the drop
   * - 6
     - With 1.2 dB of network loss ss_hot gives 9.65 dBm.
     - medium
     - Loss budget of 0.6 dB. The low-pass network with Q = 8 loses 0.85 dB at 75 ohm a side, so the stage was widened to 640 um a side instead.
     - ``drive.pout_dbm`` at ss_hot
     - met, 10.97 dBm on the extracted output stage, 0.47 dB above the 10.5 dBm budget; the network loss itself is over budget
   * - 7
     - Supply ringing puts devices across the rail above 1.98 V at the fast corners.
     - high
     - Supplies are fed at the pins through 0.1 ohm and decoupled by the damped ``decap`` block. The burst bench prints vstress per block.
     - ``burst.vstress_v`` with the per-block figures
     - met: at most 1.916 V at the fast corners, with the logic on VDDL (cases M1, M2)
   * - 8
     - A 25 ns tail passes a 0.05 dB cycle-to-cycle test while still 2 dB from final.
     - medium
     - The measurement also compares the last ten cycles with ten cycles 25 ns earlier.
     - ``tests/test_measure_drive.py`` (1 dB, 25 ns envelope, rising and falling)
     - met
   * - 9
     - A burst_en pulse missed by the synchroniser leaves state on; quick re-enables leave the start-up holding state.
     - medium
     - en_bias is burst_en OR the active state; EN resets the start-up.
     - ``startup`` bench with gaps of 2, 5, 10, 20 and 50 ns; ``logic`` bench (burst_en pulses of 1 to 25 ns at every clock phase, gaps, a reset in the wake and mid-burst)
     - met: start-up at most 62 ns, no logic bench failure
   * - B1
     - The output path has no DC block, so a load returned to ground draws 28 mA a side from VDDA, asleep too.
     - high
     - A MIM blocking capacitor in series with each output, and every bench loads each output with 50 ohm to ground.
     - every RF bench
     - fixed
   * - B2
     - With the source quiet at wake, the loop winds VG_C up and the first drive overstresses the stack.
     - high
     - The loop's start value is its clamp, and its integrator has a floor, so it cannot wind past where it acts.
     - ``burst.vstress_v`` and ``wake_rf.vstress_v``
     - met: the soft start keyed to en_drv (case C1), and the ``wake_rf`` bench starts the RF 20 ns after en_drv, with its own stress row at every corner (at most 1.944 V)
   * - B3
     - Rail-to-rail logic on 1.98 V puts the full rail across off devices, so any overshoot fails the 1.98 V row.
     - high
     - Confirmed and worse than expected: the inner nodes of the kit cells' series stacks are pumped 0.33 V past the rail at tt, and every enable held at 1.98 V reads 1.980 to 1.983 V at the ff corners. The cure is a lower internal rail for the sequencer and the enable logic.
     - ``burst.vstress_v``, per block
     - met with the logic on VDDL (cases M1, M2, M6)
   * - B4
     - The quiet bench neither excites the differential mode nor sees a common-mode oscillation.
     - medium
     - After the wake, unequal pulses kick both inputs through the source, and the larger of differential and common-mode power is read late in the record.
     - ``quiet`` bench
     - fixed, met
   * - B5
     - An aborted request leaves ones in the synchroniser when the clock stops, shortening the next wake.
     - medium
     - The clock gate stays open while either synchroniser stage or the active state is 1.
     - ``logic`` bench, an aborted request of 20 to 44 ns at ten clock phases, each followed by a full burst timed against the en_drv window
     - met; the bench fails when the clock gate is opened by burst_en and the active state alone (``doc/notes/logic-bench-race.md``)
   * - M1
     - The kit's standard cells pump the inner nodes of their series stacks and flip-flops past their rail at every clock edge. On a 1.8 V rail the or3 cell's inner pfet node sat at 2.13 V for 400 ns, and at 1.98 V the worst read 2.34 V.
     - high
     - The sequencer runs from VDDL, about 0.78 VDDD, made by the always-on ``rail_logic``. Synthesis leaves out every cell with a series pmos stack, so the netlist holds only inverters, buffers, nand and and gates besides the flip-flops and the clock gate (``doc/notes/logic-rail.md``).
     - ``burst.vstress_burst_sequencer_v`` at every corner; ``rail`` bench
     - met: the sequencer's worst device reads 1.68 V at tt and at most 1.87 V (ff_cold)
   * - M2
     - Devices spanning a 1.98 V rail read the rail plus coupling: the enable inverter's nmos 1.9803 V, the footer 2.008 V as EN_DRV fell.
     - high
     - Rail-to-rail nodes of VDDD and VDDA touch only thick-oxide devices (receivers, level shifters, headers). Thin nmos switches take VDDL-level enables, and the enable inverters inside ``ref_beta`` and ``bias_replica`` are gone.
     - ``burst.vstress_v`` per block at ff_cold and ff_hot; ``wake_rf`` at every corner
     - met: device_stress at most 1.916 V at the fast corners
   * - M3
     - As the mirror gates fell at wake, VB_PRE and the IREF nodes were kicked 0.13 to 0.24 V below ground while nothing held them, so XMP5 read 2.21 V and XMout1 2.17 V at ff_cold.
     - high
     - The mirrors sit on a local rail behind a thick pmos header. The replica's header opens about 15 ns after en_bias, once the reference carries current, and XMP5's gate is fed through 20 kohm, so its own current outruns the charge coupled into VB_PRE (``doc/notes/enables-and-soft-start.md``).
     - ``wake_rf.vstress_v`` and ``burst.vstress_bias_replica_v`` at every corner
     - met: bias_replica at most 1.916 V (ff_cold), ref_beta at most 1.81 V
   * - M4
     - The loop started at its clamp, so the top device read 2.12 V at ff_cold in the first cycles after en_drv, and the ff_cold wake was the slowest.
     - high
     - Soft start from below the target (see C1).
     - ``wake_rf`` and ``burst`` at ff_cold
     - met: the output stage reads at most 1.76 V at ff_cold in the burst, wake 137 ns
   * - M5
     - Every bench runs with Gear integration, which damps a high-Q tank numerically, and no run showed that it agrees with trapezoidal integration.
     - medium
     - The drive bench was run once at tt with each method (``doc/notes/integration-method.md``).
     - drive bench at tt, outside CI
     - done: Gear reads 0.010 dB and 0.036 points low on the first circuit, 0.006 dB and 0.024 points low on the second
   * - M6
     - Pumping does not shrink with the rail. With the sequencer at 1.59 V at ff_cold a nor2's inner node rose 0.378 V above it, so the first ratio of 0.805 left 12 mV.
     - high
     - VDDL about 0.78 VDDD, at most 1.55 V at the fast corners, and no nor or or cells in the netlist.
     - ``rail.vddl_max_v`` and ``burst.vstress_burst_sequencer_v`` at ff_cold and ff_hot
     - met: VDDL at most 1.549 V (ff_hot); the margin to 1.55 V is 1 mV
   * - C1
     - The soft start had no signal to start from: before en_drv the integrator winds to its floor, so every burst started from the clamp.
     - high
     - ``bias_replica`` takes EN_DRV_LB, which lifts the integrator's floor by a quarter of VDDL during the wake. The lift decays with about 25 ns once en_drv rises, so the drive starts low and rises to the loop's target. A preset switch was tried first and let the integrator wind down before the RF arrived. During the wake a switch shorts the detector's hold node to its reference, so the integrator cannot wind up while the dividers settle from VDDA (``doc/notes/wake-ss-cold.md``).
     - ``wake_rf`` at every corner, with the RF starting 20 ns after en_drv; ``burst`` at ff_cold
     - met for stress and wake (137 to 152 ns); in ``wake_rf`` the RF arrives 20 ns after en_drv, after the lift has partly decayed, so at ff_cold the first cycles pass the settled power by about 1.8 dB and the output stage reads 1.93 V; the dip and reset runs outside CI were made before the loop's target was lowered (``doc/notes/burst-disturbances.md``)
   * - C2
     - A thick pmos pull-up in the receivers has 0.1 V of overdrive at ss_cold, so the CLK receiver would take 2 to 16 ns.
     - high
     - ``level_in`` has a thick input inverter on VDDD, a thick nmos pair and a thin pmos latch on VDDL, with no static current.
     - ``rail.clk_delay_ns`` at every corner; ``burst.wake_ns`` at ss_cold
     - met: CLK receiver at most 1.94 ns (ss_cold), wake 152 ns at ss_cold
   * - C3
     - Thin devices rested across the whole 1.98 V supply in sleep (mirror outputs, followers), and a hold switch of 3 kohm still let VB_PRE dip 2 mV at wake.
     - high
     - Those branches sit on local rails behind thick pmos headers closed in sleep, emptied by a thick nmos. VCAS and the loop reference must float at VDDA in sleep, so their dividers are switched to ground by thick nmos devices, which the plan does not list among the uses of thick devices.
     - ``burst.vstress_v`` per block at ff_cold and ff_hot, sleep and wake included
     - met: device_stress at every corner; the two thick nmos divider switches are a deviation from the plan
   * - C4
     - A diode ladder as the ratio reference lags a 1 us supply ramp by about 0.1 ms at ss_cold.
     - medium
     - Poly dividers, each with a MIM across its top resistor sized against the resistors' own capacitance. ``level_up`` holds its sleep state while VDDL is low.
     - ``rail.ramp_us`` and ``rail.ramp_enable_v`` at every corner
     - met: ramp at most 1.16 us, enables at most 0.14 V through the ramp (READY, not EN_BIAS_H, had reached 0.215 V at ss_cold until it got a 20 fF load, ``doc/notes/logic-rail.md``)
   * - C5
     - The VDDL window did not fit the kit's Liberty files, and the CLK receiver toggles about 1.6 uA in idle.
     - medium
     - Droop budget of 20 mV, hold timed at the two 1.65 V fast libraries in the flow bench, 3 uA for the regulator and the boundary.
     - ``rail`` rows at every corner; ``flow`` bench; ``burst.sleep_ua`` at ff_hot
     - open, pending: VDDL falls to 1.213 V at ss_cold in a burst with 36.9 mV of droop, and the regulator with the boundary draws 4.83 uA at ff_cold; the flow meets setup by 8.2 ns at ss_n40C_1v28 and hold by 0.29 ns at ff_100C_1v65

Third round
-----------

The third round read a whole revision on which every locked row was met: its netlists, waveforms, layout and model. Its cases R1 to R9 concern the package, mismatch, the stack and the drawn core. The status below comes from the CI run named in ``README.md``, in the package (1 nH and 0.1 ohm on VDDA and VDDD, 0.5 nH and 0.05 ohm on VSS) and on the merged core with its gate resistance, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - With 1 nH on VDDA and VSS the chain does not settle at tt: power wanders by 19 dB from cycle to cycle, VDDA swings 1.48 to 2.11 V on chip and a cascode reads 2.39 V.
     - high
     - Every RF bench feeds the supplies through ``bench/package.sp``. ``decap`` holds a damped 54.5 pF bank on VDDA and 20 pF on VDDD, ``match_net`` 14.5 pF at the chokes, and the pre-driver's tanks sit on their own node behind 10 ohm with 10.9 pF, because with the tanks on VDDA the chain oscillated in common mode at ff_cold. The cascode gates sit on a node fed from VDDA through 11 kohm and held to VSS by 3.6 pF. All decoupling is MIM, 0.0592 mm2 (``doc/notes/package-decoupling.md``, ``common-mode-oscillation-ff-cold.md``).
     - every RF bench at every corner; ``make package-sweep`` (0.5 to 2 nH at tt and ff_cold); the planted package fault
     - met: see the README's table; the sweep settled at every wire on an earlier revision (``doc/notes/package-sweep.md``); open, pending: no single slip of the decoupling now fails a row, so the package fault is not built
   * - R2
     - Mismatch was run only at tt. The regulated drain peak spread with 47 mV sigma, ss_hot's power margin lay under 3 sigma, and ff_hot's wake_rf read 1.975 V with the worst draw.
     - high
     - The detector followers, their current sources and the error amplifier's pair and mirror are sized for matching (followers W 16 L 0.5, pair W 24 L 2), with C2 resized for the followers' gates (``doc/notes/class-c-replica-and-stack-sharing.md``). New rows run 8 samples at ss_hot and ff_hot.
     - ``drain_peak_sigma`` at tt, ``output_power_mismatch_ss_hot``, ``wake_rf_stress_mismatch``
     - met: sigma 11.9 mV; ss_hot at least 10.56 dBm; ff_hot at most 1.882 V
   * - R3
     - The drive bench's stress was set by a bias switch in its first 1.3 ns, before en_drv, so it never saw the output stage.
     - medium
     - The drive measure reads stress from the rise of en_drv on and prints the worst device and its time (``vstress_ns``); the transitions are judged in ``wake_rf`` with mismatch at ff_hot.
     - ``drive.vstress_v`` with its device in the post log; ``wake_rf_stress_mismatch``
     - done; the worst device from en_drv on is still a bias switch at tt, whose drain sits high at that instant
   * - R4
     - At ff_hot the bottom device's \|Vgd\| was 1.86 V against the top device's \|Vds\| of 1.53 V.
     - medium
     - VCAS is pulled below VDDA by a device whose gate sits at 0.38 VDDA, so the pull grows with supply and temperature and vanishes at ss_cold. A device on the same gate lowers the loop's target where the pull limits the swing. The loop target was raised 2% for ss_cold (``doc/notes/stack-sharing-ss-cold.md``).
     - ``stack_sharing`` at every corner
     - met: at most 0.145 V (ss_cold), 0.021 V at ff_hot
   * - R5
     - The stage was class AB at four corners (177 to 209 degrees at 1% of peak), from a single-device replica that did not track the stack.
     - medium
     - VG_C comes from a dense diode replica at a drain voltage near the bottom device's mean, less a drop that grows with the supply. A replica under a copy of the top device was not built, because that copy's gate would sit at VDDA in sleep over a drain at VSS.
     - ``conduction`` at every corner (2% of peak, from the bottom devices' saved currents)
     - met: 160 (ss_cold) to 173 degrees (ff_hot)
   * - R6
     - Each finger was contacted at one end and the simulated core had no gate resistance; adding it cost 0.53 dB at ss_hot.
     - high
     - Every finger is contacted at both ends. ``merge_fingers.py`` writes each merged device's finger poly and the gate wiring from a resistance extraction of the gate nets into the simulated netlist. The pre-driver got more bias current and its tanks were retuned for the drawn gates (``doc/notes/ss-hot-power-drawn-gates.md``).
     - ``make gate-cost``: drive at ss_hot with and without the gate resistors
     - open, pending: 0.31 dB against the 0.15 dB budget (10.95 and 10.64 dBm); narrower fingers added more capacitance than they saved (``doc/notes/layout-narrow-fingers.md``)
   * - R7
     - All 29 mA of the core's ground left through a 1.5 um metal-1 pin, 3.4 times its limit.
     - high
     - VSS leaves on metal-3 channel straps and metal-4 edge straps, and the substrate ring reaches the pin through its own via stacks.
     - the layout note's table of wires and vias against the kit's LEF limits; LVS and the core bench
     - met at ff_hot currents (``doc/notes/pa-core-layout.md``)
   * - R8
     - DP and DN were asymmetric (220 against 211 fF).
     - low
     - The drain pins and feeds are mirrored.
     - extracted net capacitances
     - met: 229.7 fF each
   * - R9
     - Two idle sources moved ss_hot by 0.06 dB at reltol 1e-3.
     - low
     - The drive bench at ss_hot was run at reltol 1e-3 and 1e-4 (``make reltol``).
     - ``doc/notes/numerical-tolerance.md``
     - done: 10.6404 and 10.6409 dBm

Fourth round
------------

The fourth round read and simulated the revision of the CI run of d73cacb, on which every locked row was met at the nominal point: nominal drive, a 100 ohm load and a core with typical gate resistance and no source or drain wiring. The rows below are those that this revision answers. The status comes from the CI run named in ``README.md`` unless the row names another run. D6 and D10 to D14 (the outputs' common-mode second harmonic, the segmented layout, load mismatch and the request's synchroniser) and the plan reviewer's Q3 belong to later parts and are on the pending list. S1 to S3 were found later, in runs of the whole IP.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - D1
     - The slow corners simulated the core's gate network at typical resistance; the kit's high values took ss_hot from 10.64 to 10.44 dBm.
     - high
     - Every resistor of the merged core netlist carries its layers' shares as a ``scale`` of the kit's resistor parameters, so each corner's ``parameters_res`` file sets it (``doc/notes/wiring-resistance.md``).
     - every RF bench at every corner; the merge's table at typical, high and low values
     - done: GP wiring 1.60, 2.41 and 0.98 ohm at typical, high and low
   * - D2
     - No source or drain wiring was simulated; an extraction of it cost 0.42 dB at ss_hot.
     - high
     - VSS, DP and DN are extracted like the gates and reduced into the merged devices; ground and drains run on metal 5 stripes over the array with a pin tab at each stripe, and via2 is drawn in blocks.
     - ``make wiring-cost`` (drive at ss_hot with and without the wiring)
     - met: 0.025 dB at ss_hot (10.924 against 10.949 dBm) on d7a3f6c; 0.099 dB before the pre-driver was widened
   * - D3
     - The loop's integrator rested on its floor for the whole ss_hot burst, so ss_hot was open loop and drive-limited.
     - high
     - The pre-driver's pair and cascodes went from 32 to 40 um, the smallest width of three runs at which the loop regulates at ss_hot (``doc/notes/loop-headroom-ss-hot.md``). The drive and wake_rf_hi benches print the integrator's distance above its floor and below its clamp.
     - own rows output_power_ss_hot, loop_floor, loop_clamp, loop_floor_hi, loop_clamp_hi; ``output_power_mismatch_ss_hot``
     - met: ss_hot 10.88 dBm, its 8 mismatch samples at least 10.78 dBm; the integrator at least 432 mV above its floor at every corner; the gate costs 0.088 dB (``make gate-cost``)
   * - D4
     - The floor's lift decayed on a fixed time, so at ff_cold the first cycles reached 1.945 V, and 2.059 V with 3 dB more drive.
     - high
     - The integrator is held at a preset until a latch sees several cycles of differential swing on the drains or on the inputs; the preset is a low-threshold pmos drop under VA, lifted at the cold corners (``doc/notes/soft-start-release.md``).
     - wake_rf and wake_rf_hi at every corner, drive 20 ns after en_drv; own row wake_rf_hi_stress
     - met at nominal: wake_rf at most 1.902 V and wake_rf_hi 1.939 V (ff_cold), the second over the 1.93 V budget; open under mismatch at ff_cold (up to 2.155 V, outside CI on 2797f8c, pending)
   * - D5
     - XMF4 held the whole local rail as the header opened (1.935 V at ff_cold).
     - medium
     - XMF4's drain is fed from VA through 20 kohm and 0.8 pF, which empties with VA in sleep.
     - burst.vstress_bias_replica_v and wake_rf at ff_cold
     - met: bias_replica at most 1.90 V in wake_rf at ff_cold
   * - D7
     - Sleep was read over three clock cycles while the logic rail still recovered.
     - medium
     - The burst bench reads sleep from the last four clock cycles of a longer record and prints it only where the two halves agree within 5%; the regulator's tail mirror was halved.
     - own row sleep_settled; locked sleep_current at ff_hot
     - open: settled at ff_hot only (6.03 uA, 2.3%); the regulator rings after a burst, 7.7 to 10.8% elsewhere (pending)
   * - D8
     - Both-end gate contacts were assumed; with one end removed every check passed.
     - medium
     - The merge counts every finger's contacted ends in the extracted gate network and stops below two.
     - planted fault ``layout_gate_end_missing`` in ``signoff/pa_core.toml``
     - caught: the build of the merged netlist stops with "not at both"
   * - D9
     - One ground edge strap alone carried 9.2 mA/um on met4 against 6.8.
     - medium
     - Edge straps of 6 um and a VSS tab at each stripe; the port table states the joins (all three VSS tabs of at least one edge, both tabs of each drain).
     - the layout note's current table against the LEF limits (``doc/notes/pa-core-layout.md``)
     - met with one edge joined: 3.45 mA/um at worst (the middle ground exit); currents from the earlier ff_hot run, not saved again on this layout
   * - Q1
     - The loop's range from ss_hot at full drive to ff_cold with +3 dBm has no room for a floor and a step-up.
     - high
     - No VB_PRE floor or second actuator was added; the extra drive is current, not a step-up, and both ends of the range are printed.
     - loop_floor, loop_clamp at 0 dBm and loop_floor_hi, loop_clamp_hi at +3 dBm, every corner
     - met at 0 and +3 dBm: at least 432 mV above the floor and 46.6 mV below the clamp (+3 dBm, ff_hot); the code-3 and VSWR cases are not built
   * - Q2
     - The footer's common-mode ring would release a single-ended swing detector with no RF.
     - high
     - The drain and input detectors are cross-coupled pairs (one side's gate tap against the other side's source tap), so common mode cancels.
     - quiet bench, own row soft_start_held (release node at most 0.2 V with no drive)
     - met: the release node stays at most 0.026 V with no drive at every corner
   * - Q4
     - A higher preset lengthens the ss_hot wake by the integrator's slew.
     - high
     - The preset lies close to each corner's settled level instead of high everywhere; no slew boost was built.
     - burst.wake_ns at every corner, budget 180 ns
     - met: 150.3 to 179.4 ns at the five corners
   * - Q5
     - The burst bench cannot fit its 660 ns record into 5 CPU-minutes.
     - medium
     - KLU, the request five clock cycles earlier and the drive stopped once the chain sleeps; the burst was then lengthened by 115 ns for ss_cold.
     - the CPU time of each burst run (``rusage`` in its run log); CI's run-time table in ``README.md``
     - open: 560 to 601 s a corner in CI under load (pending), CI 43.3 minutes and 260.9 CPU-minutes
   * - S1
     - With the drive running before the request, mismatch samples at ff_cold were never released.
     - high
     - Input pair on its own low bias; amplifier tail 10 uA; pre-driver bias 3.6 kohm.
     - request_power_mismatch, request_wake_mismatch
     - met: 12.79 dBm, 185.2 ns
   * - S2
     - On the IP's own logic rail the reference started in 104.5 ns at ss_cold.
     - high
     - A MIM lifts the kick gate with EN_BIAS_L; a pmos holds it there.
     - own row reference_startup_rail
     - met: 97.1 ns (ramp), 29.6 ns (requests)
   * - S3
     - The input detector pulled EN_BIAS_L low after en_drv fell, with drive running; re-requests woke in 218 ns.
     - medium
     - Detector taps return through a switch closed by en_drv; XMXP 4 um long.
     - own row rerequest_wake
     - met: 139.0 to 174.6 ns
