.. ============================================================================
.. design_review.rst   Findings of the plan's reviews and the runs that cover them
.. ============================================================================

Design review
=============

1 Scope
-------

The plan of the column was reviewed twice before design work, by reading it
against the specification and working cases by hand. The tables below keep
each finding with its failing case, its severity, the fix taken into the
design, and the run that covers it with that run's result.

Unless a row says otherwise, results are from the schematic netlists in
``signoff run signoff/rocmac.toml`` of 2026-12-25 (8 cores, 8.9 min wall,
68 core-minutes), which ended in SIGNOFF OPEN. The core is not drawn yet, so
no figure below comes from an extracted layout.

2 First review
--------------

The table lists findings DR-1 to DR-11.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR-1
     - sf and ss, 1.62 V, -20 C, MAC 16: a plain pfet diode input puts mir
       below rbl plus the clamp cascode's VDSsat.
     - serious
     - The mirror's gate line is driven from mir by an lvt source follower
       on eight replica units.
     - inl bench, row cascode_margin: mir - rbl 372 mV (sf) and 418 mV
       (ss), less VDSsat 297 and 343 mV, at least 150 mV. Met. convert at
       MAC 16 at ss and sf: met. pm_mirror 66.0 to 68.8 deg: met.
   * - DR-2
     - Switching 16 rows on dips vbias and removes the bit-4 margin at
       MAC 16.
     - serious
     - Bench vbias from 16 replicas on 16 uA, act two periods ahead of
       start. The dip still kicked rbl up and drove the clamp amplifier to
       vss (Design failures, item 4), so the amplifier's sink is now
       limited to four read sources on vbias.
     - convert at MAC 16 with all rows stepping two periods before start,
       every corner: code right, vbias at the decisions within 4.4 to
       6.0 mV of its level before act. startup at every corner: met.
   * - DR-3
     - MAC 8 after a -7.5 unit trial: the node left reset too low and bit 3
       read 0.
     - serious
     - Controller on clkd, 45 ns of reset under the new word, class-AB
       reset level.
     - Row release at MAC 8, 9, 11 and 15, every corner: node minus reset
       level at each release of a trial within half a unit, 0.47 to
       4.25 mV, at most 10 mV. Met. Block bench of cur_comp stepping -7.5
       to +0.5, -15.5 to +0.5 and +3.5 to -0.5 units at every corner (run
       outside CI): every decision right, 5.5 to 8.2 mV.
   * - DR-4
     - ff, 85 C, words 15 to 23: a fixed-gate DAC cascode lets the common
       drain fall 120 to 170 mV.
     - serious
     - Regulated DAC drain with the clamp's devices; its amplifier and sink
       limit are sized so the drain sits at rbl.
     - Row dac_drain: 0.76 to 1.89 mV over words 0 to 23, at most 5 mV.
       Met. convert at MAC 15 and 16 at ff and ss: met. pm_dac 78.5 to
       81.5 deg: met.
   * - DR-5
     - MAC 0: the loop rule gave 21 to 45 deg with the auxiliary gate and
       the compensation counted.
     - major
     - Each loop designed to f_u at most 0.45 of its second pole at its
       lightest state.
     - loop bench, every corner: pm_mac0 83.5 to 84.9 deg, pm_mac16 92.7
       to 93.5 deg. Met on the schematic core with an estimated bitline;
       the extracted bitline is open until the core is drawn.
   * - DR-6
     - ff, 85 C: rbl falls while the read source's VDSsat grows.
     - major
     - Headroom checked at both ends; rbl is 0.42 V at ff, 85 C. The 4/4
       read source moved 0.30 to 0.37 % for 50 mV over the corners (0.32 %
       at ff), so every unit source and replica is now 5/5 (Design
       failures, item 3).
     - Row unit_drain, unit current at rbl + 50 mV against rbl: 0.26 % at
       fs and 0.28 % at ff, at most 0.3 %. Met.
   * - DR-7
     - Worst of 16 samples at 5 corners reached 0.46 LSB against 0.4.
     - major
     - Standing cell and sinks at four unit areas, half unit as two unit
       devices in series, mirror devices of 60 um2.
     - first bench, 16 samples at 5 corners: worst 0.111 LSB (fs, sample
       15), at most 0.4. Met. The comparator's offset is the flip current
       of its own decisions at word 0.
   * - DR-8
     - A deck cannot insert Tian's probe into a flat extracted core.
     - major
     - Break ports amp/gate and fol/line on the blocks, joined one level
       up; rbl a port of the core.
     - loop bench probes only block ports. With the clamp's compensation
       cut from 16 x 16 to 2 x 2 um (design run, tt), pm_mac0 fell from
       83.6 to 36.0 deg (design run with the earlier 4/4 sources). The extracted
       core is open.
   * - DR-9
     - At 12 ms a timepoint the plan took 62 to 80 minutes on 2 cores.
     - major
     - Rows of equal weight written together, transients end after done,
       DC sweeps for static figures.
     - 209 runs, 68 core-minutes before planted faults; see the README for
       each bench.
   * - DR-10
     - Power-up leaves the weights in any state and the latch unsettled.
     - major
     - rst_n held to 90 % supply, one write, all rows active, start two
       periods later; judged at a right code and a settled rbl.
     - startup, every corner: 1.08 to 1.10 us, at most 2 us. Met.
       startup_mixed (MAC 8, mixed weights), every corner: 1.05 to
       1.07 us. Met.
   * - DR-11
     - The kit's sf section is fast N, slow P, against its header.
     - minor
     - Corners kept as locked and described by their shifts.
     - convert at sf and fs, weights written and read: met.

3 Second review
---------------

The second review read the plan and the specification and simulated
nothing. Each case was run with the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Run and result
   * - R2-1
     - MAC 7 at ss: a close decision right after a railed trial, which no
       corner run made.
     - convert rows for the close decisions after railed trials.
     - Row convert_review, MAC 7, 8, 9, 11 and 12, every corner: met. The
       DAC drain was back within 1.1 to 2.4 mV by the end of reset after a
       low-railed trial (design run, ideal reset switch).
   * - R2-2
     - Weights and tm changed right before start, with no settling time.
     - The pin rule for act is extended to the weights and tm (datasheet,
       open).
     - Row convert_late, MAC 15 and 16, every corner, with the write and a
       tm change ending exactly two periods before start: met.
   * - R2-3
     - A falling MAC step, the mirror's slow direction, was never run.
     - Mirror loop designed at MAC 16, eight follower units.
     - first bench: after MAC 16 to MAC 0 the residue at the word-0 trial
       is 0.005 to 0.022 LSB and is counted in the first-transition error.
   * - R2-4
     - The first-transition bench could not measure the latch's random
       offset.
     - Offset defined as the flip current of the latch's decisions at
       word 0, by bisection over strobes, mismatch on.
     - first bench, 16 samples at 5 corners: offset within 0.042 LSB.
   * - R2-5
     - The model's gain sigma leaves out the mirror's mismatch.
     - The model, not built yet, gives each column a random mirror gain and
       random DAC cells.
     - Mirror gain sigma from a mismatch run at tt (100 samples, design
       run, before the change to 5/5 sources, which leaves the mirror devices
       as they were): 2.0 % at one unit, 1.23 % at 17 units. Model open.
