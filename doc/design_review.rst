Design review
=============

The plan was reviewed twice before design work, by hand calculation and without simulation. This table keeps each failing case, what was done about it, and the run or test that now covers it. Status is taken from the schematic runs of ``signoff run signoff/burst_driver.toml`` named in ``README.md``.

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
     - Swing loop in ``bias_replica``: drain dividers, a peak detector and an error amplifier hold the drain peak near 1.6 VDDA. The loop regulates the drive (it steals current from the pre-driver's bias replica) and VG_C stays below threshold, because moving VG_C alone drove the gate 0.7 V below ground at ff_cold (``doc/notes/swing-loop.md``).
     - drive bench at every corner, ``loopstep`` at every corner
     - met: power 11.2 to 13.6 dBm, ringing at most 10% (ss_hot)
   * - 2
     - VB_PRE starting at en_drv settles through a 25 ns input RC, so wake takes 209 to 255 ns.
     - high
     - VB_PRE settles during the wake; en_drv only closes the pre-driver's footer.
     - ``burst.wake_ns`` at every corner, burst_en just after a clock edge
     - met, 136 to 178 ns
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
     - met, 1.15 uA; 1.12 uA with the drive off, outside CI (``doc/notes/corner-runs.md``)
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
     - met, 11.2 dBm; the network loss itself is over budget
   * - 7
     - Supply ringing puts devices across the rail above 1.98 V at the fast corners.
     - high
     - Supplies are fed at the pins through 0.1 ohm and decoupled by the damped ``decap`` block. The burst bench prints vstress per block.
     - ``burst.vstress_v`` with the per-block figures
     - unmet, pending (see case B3)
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
     - ``startup`` bench with gaps of 2, 5, 10, 20 and 50 ns; logic bench
     - start-up met; the logic bench is not built yet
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
     - ``burst.vstress_v``, a run with RF starting after en_drv is not built
     - open, pending: in this design the loop sees no drive until en_drv, so every burst is this case, and at ff_cold the output stage reaches 2.12 V in its first cycles
   * - B3
     - Rail-to-rail logic on 1.98 V puts the full rail across off devices, so any overshoot fails the 1.98 V row.
     - high
     - Confirmed and worse than expected: the inner nodes of the kit cells' series stacks are pumped 0.33 V past the rail at tt, and every enable held at 1.98 V reads 1.980 to 1.983 V at the ff corners. The cure is a lower internal rail for the sequencer and the enable logic.
     - ``burst.vstress_v``, per block
     - open, pending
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
     - logic bench, a short pulse followed by a full burst
     - RTL fixed; the logic bench is not built yet
