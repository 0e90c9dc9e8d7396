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

Unless a row says otherwise, the results of sections 2 to 4 are from
``signoff run signoff/rocmac_core.toml`` (SIGNOFF PASS) and ``signoff run
signoff/rocmac.toml`` (SIGNOFF OPEN) of 2026-12-25 on commit b780035, with
6 parallel runs on 8 cores, when the core alone was drawn. Those of
sections 5 and 6 are from ``.ci/run`` on a clean clone of commit ac01d23
(8 cores, empty HOME), in which every block but the row drivers comes from
its extracted layout: the core, the mirror, the park sink, the DAC, the
comparator and the latch. Figures marked as design runs are from single
benches run outside those whole runs. Section 7 names the run of each
result.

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
       on 24 replica units (eight in the first cut).
     - headroom bench (schematic cells and clamp, with the 36/6 mirror),
       row cascode_margin: mir - rbl less the cascode's VDSsat 249 mV (sf)
       and 289 mV (ss), at least 150 mV. Met. convert at MAC 16 at ss and
       sf: met. pm_mirror 62.5 to 66.7 deg: met.
   * - DR-2
     - Switching 16 rows on dips vbias and removes the bit-4 margin at
       MAC 16.
     - serious
     - Bench vbias from 16 replicas on 16 uA, act two periods ahead of
       start. The dip still kicked rbl up and drove the clamp amplifier to
       vss (Design failures, item 4), so the amplifier's sink is now
       limited to four read sources on vbias.
     - convert at MAC 16 with all rows stepping two periods before start,
       every corner: code right. startup at every corner: met. Row
       convert_weak_bias (R3-8) repeats MAC 15 and 16 with a 5.6 kohm
       source: met.
   * - DR-3
     - MAC 8 after a -7.5 unit trial: the node left reset too low and bit 3
       read 0.
     - serious
     - Controller on clkd, 45 ns of reset under the new word, class-AB
       reset level.
     - Row release at MAC 8, 9, 11 and 15, every corner: node minus reset
       level at each release of a trial within half a unit, 0.47 to
       5.52 mV, at most 10 mV. Met. The comp_step bench steps cur_comp and
       the latch from -7.5, -15.5 and +3.5 units to within half a unit at
       every corner: rows comp_step_decisions (no wrong decision) and
       comp_step_release (0.47 to 3.90 mV). Met.
   * - DR-4
     - ff, 85 C, words 15 to 23: a fixed-gate DAC cascode lets the common
       drain fall 120 to 170 mV.
     - serious
     - Regulated DAC drain with the clamp's devices; its amplifier and sink
       limit are sized so the drain sits at rbl.
     - Row dac_drain: 0.77 to 1.90 mV over words 0 to 23, at most 5 mV.
       Met. convert at MAC 15 and 16 at ff and ss: met. pm_dac 78.5 to
       81.5 deg: met.
   * - DR-5
     - MAC 0: the loop rule gave 21 to 45 deg with the auxiliary gate and
       the compensation counted.
     - major
     - Each loop designed to f_u at most 0.45 of its second pole at its
       lightest state.
     - loop bench on the extracted core, every corner: pm_mac0 82.1 to
       83.4 deg, pm_mac16 92.4 to 93.1 deg. Met. The compensation was left
       at 16 x 16 um, because the extracted bitline moved pm_mac0 by about
       2 deg only.
   * - DR-6
     - ff, 85 C: rbl falls while the read source's VDSsat grows.
     - major
     - Headroom checked at both ends; rbl is 0.42 V at ff, 85 C. The 4/4
       read source moved 0.30 to 0.37 % for 50 mV over the corners (0.32 %
       at ff), so every unit source and replica is now 5/5 (Design
       failures, item 3).
     - Row unit_drain, unit current at rbl + 50 mV against rbl: 0.26 % at
       fs and 0.28 % at ff, at most 0.3 %. Met. At the cold corners the
       source's own output conductance gives 0.313 % (ss) and 0.333 % (sf),
       held in row unit_drain_cold, which is not met after three attempts
       and stands in the pending list (Design failures, items 36 and 39).
   * - DR-7
     - Worst of 16 samples at 5 corners reached 0.46 LSB against 0.4.
     - major
     - Standing cell and sinks at four unit areas, half unit as two unit
       devices in series, mirror devices of 60 um2.
     - first bench, 16 samples at 5 corners: worst 0.137 LSB (fs, sample
       14), at most 0.4. Met. The comparator's offset is the flip current
       of its own decisions at word 0.
   * - DR-8
     - A deck cannot insert Tian's probe into a flat extracted core.
     - major
     - Break ports amp/gate and fol/line on the blocks, joined one level
       up; rbl a port of the core.
     - loop bench probes only block ports, and runs on the extracted core.
       With the clamp's compensation cut from 16 x 16 to 2 x 2 um (design
       run, tt, earlier 4/4 sources), pm_mac0 fell from 83.6 to 36.0 deg.
       The planted fault that enters the DAC loop's capacitor at a quarter
       of its size is caught by row pm_dac.
   * - DR-9
     - At 12 ms a timepoint the plan took 62 to 80 minutes on 2 cores.
     - major
     - Rows of equal weight written together, transients end after done,
       DC sweeps for static figures.
     - 296 runs, 160 core-minutes before planted faults, about 27 minutes
       of wall time on 6 cores; see the README for each bench. This is over
       the plan's 60 core-minutes, because the mismatch rows of R3-1 and
       R3-2 and the rows of R3-4, R3-7 and R3-8 add 95 runs.
   * - DR-10
     - Power-up leaves the weights in any state and the latch unsettled.
     - major
     - rst_n held to 90 % supply, one write, all rows active, start two
       periods later; judged at a right code and a settled rbl.
     - startup, every corner: 1.08 to 1.10 us, at most 2 us. Met.
       startup_mixed (MAC 8, mixed weights), every corner: 1.05 to
       1.07 us. Met. Row idle_word_startup: the DAC word is 0 between the
       end of the power-up reset and start at every corner.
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
     - Mirror loop designed at MAC 16, eight follower units at first and
       24 since the mirror was matched for full scale (R3-1).
     - first bench: after MAC 16 to MAC 0 the residue at the word-0 trial
       is 0.010 to 0.048 LSB with the 36/6 mirror and is counted in the
       first-transition error.
   * - R2-4
     - The first-transition bench could not measure the latch's random
       offset.
     - Offset defined as the flip current of the latch's decisions at
       word 0, by bisection over strobes, mismatch on.
     - first bench, 16 samples at 5 corners: offset within 0.042 LSB.
   * - R2-5
     - The model's gain sigma leaves out the mirror's mismatch.
     - Each model column draws its own mirror gain and its own DAC cells,
       with sigmas from mismatch runs of sixteen mirrors and eight DACs in
       the model bench.
     - model bench at tt (signoff sim, commit c7cdf0a): mirror_sigma
       0.33 %, dac_sigma 1.23 %, unit_sigma 1.45 %, gain_sigma 0.63 % over
       200 model columns, at most 1 %. Met.

4 Review of the first cut
-------------------------

The third review read the first cut of the whole column on the schematic and
ran single benches in a copy. The table below keeps its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R3-1
     - tt, 16 mismatch samples: INL up to 0.534 LSB and MAC 15 converted to
       16, from a column-to-DAC gain sigma of 1.33 %.
     - serious
     - Mirror, conversion and test devices 36/6 (216 um2, gm/Id 6.5 at 17
       units) in place of 34/1.75. Follower on 24 replica units at 10/0.5,
       36 x 36 um on mir, cascode bias diodes 1/8 (Design failures, items
       29 to 35).
     - Row inl_mismatch, 16 samples at tt: worst 0.280 LSB, at most 0.5.
       Met. Row gain_error_sigma: 0.421 %, at most 0.7 % (a second draw of
       16 samples gave 0.63 % in a design run). Met. Row convert_mismatch,
       MAC 15 and 16 in 8 samples: no code error. Met.
   * - R3-2
     - tt, 16 samples: the test output reached 3.59 %FS against 2 %FS.
     - serious
     - The test branch uses the same 36/6 devices.
     - Row test_pin_mismatch, 16 samples at tt: worst 0.887 %FS, at most
       2 %FS. Met. test_pin at every corner: 0.029 to 0.078 %FS.
   * - R3-3
     - The inl bench read the clamp cascode's VDSsat by instance name, which
       the extracted core does not have.
     - serious
     - The headroom bench takes the margin from the leaf cells and the
       clamp's schematic. Benches of locked rows probe only ports of the
       core and nets outside it.
     - inl, bl_shift and dac_drain on the extracted core at every corner:
       met. Row cascode_margin from headroom at ss and sf: met.
   * - R3-4
     - rst_n low from time zero gave the cosimulated controller no edge, and
       the DAC held word 31 before start.
     - serious
     - rst_n starts high, falls at 5 ns and rises at 150 ns, across the
       rising clkd near 105 ns. The power bench resets the kit-cell
       controller the same way.
     - Rows idle_word (convert, MAC 0 and 16) and idle_word_startup: word 0
       at every corner. Met. With the old reset the same measure reads 31
       (design run, tt, MAC 8). Row sar_reset (Icarus, rst_n from unknown
       to 0 across a clock edge): no output bit unknown. Met.
   * - R3-5
     - No noise figure anywhere.
     - major
     - noise bench: .noise at the held node, weighted over the 50 ns
       integration, with the preamplifier referred to the node. It checks
       that the kit's poly resistors make thermal noise and that the
       weighting integrates white noise to 1/(2T). The figure is an
       estimate, because ngspice's devices are silent in transient.
     - Row decision_noise: 0.0143 to 0.0158 LSB rms over the corners, at
       most 0.025 LSB. Met. Budget use is given in section 5.
   * - R3-6
     - tt, mismatch on: the DAC drain sat up to 10.7 mV from rbl.
     - minor
     - Effect stated. The DAC unit moves about 0.3 % for 50 mV on its
       drain, so 5.5 mV moves word 15 by 0.005 LSB.
     - inl, 16 samples at tt: dac_drain_mv 0.16 to 5.49 mV. Row dac_drain
       is held without mismatch (at most 5 mV, met).
   * - R3-7
     - Only a falling tm was simulated two periods before start.
     - minor
     - tm toggles at the limit in both directions.
     - Row convert_late, MAC 15 and 16, tm falling and rising exactly two
       periods before start, every corner: met.
   * - R3-8
     - The bench's vbias source (3.6 kohm at tt) was below the pin rule's
       5 kohm.
     - minor
     - The bench bias takes a series resistor.
     - Row convert_weak_bias, MAC 15 and 16 with 2 kohm added, every corner:
       met, vbias within 4.1 mV of its idle level at the decisions.
   * - R3-9
     - The mirror loop's lowest margin lay at a crossing outside the locked
       corners.
     - minor
     - ``make crossings`` runs loop, inl, unit, comp_step and first at 18
       crossings and writes Crossings of the specification's ranges.
     - Run of 2026-12-25 on commit c635347, every drawn block extracted,
       with the verdicts of ``signoff sim``: every locked row met at every
       crossing, pm_mirror at least 62.4 deg (ff, 1.98 V, -20 C).
       unit_drain and unit_drain_cold miss 0.3 % at every crossing at -20 C
       (0.309 to 0.337 %), as at the cold corners. The first bench's
       systematic first-transition error reaches 0.148 LSB (ss, 1.98 V,
       85 C), against 0.098 LSB there when the core alone was drawn. That is
       above the 0.09 LSB that section 5.3 of the architecture gives the
       systematic terms, and far inside the row's 0.4 LSB.

5 Review of the finished column
-------------------------------

The fourth review read the finished column with its core drawn, the model,
the logic and the datasheet. Its findings were closed while the mirror, the
DAC, the comparator and the latch were drawn, so the runs below simulate
every block but the row drivers from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R4-1
     - The 16 fixed-seed samples are 16 dies, and convert_mismatch ran only
       samples 1 to 8, never the worst INL die (sample 14).
     - serious
     - Row convert_mismatch runs all 16 samples. ``make mismatch SEED=n``
       runs inl and testpin at tt, ss and ff and first and convert (MAC 15
       and 16) at tt on 16 samples of another draw and writes the mismatch
       record.
     - Row convert_mismatch, MAC 15 and 16 in 16 samples: no code error, met.
       Mismatch record (``make mismatch SEED=7`` on commit 1364731, 16 samples
       of another draw, the same figures as on commit f610538): every row
       that ``signoff sim`` judged is met. Worst INL 0.206 LSB (ss), test pin
       1.05 %FS (ss), first transition 0.120 LSB, no code error at MAC 15 and
       16, gain-error sigma 0.46 to 0.56 %. At the 0.79 % that an earlier
       draw of 8 samples at ss gave, with the nominal INL at ss, about 1.7 in
       10,000 dies would put t(15) more than 0.5 LSB out, against about 1 in
       10 million at this draw's 0.56 %. The rows hold the gain sigma to
       0.7 %, where about 2 in 100,000 dies would.
   * - R4-2
     - The start-up row ramps the supply in 200 ns, and the comparator's
       beta multiplier has a stable zero-current state.
     - serious
     - powerup bench: supply ramps of 10 us and 1 ms and a dip to 1.0 V for
       1 us, the clock held, then one all-ones write and a conversion of
       MAC 16. It prints the time from 90 % supply until the comparator's
       supply current, that of its bias core and the branches that copy
       it, is within 10 % of its settled level.
     - Rows powerup_code and brownout_code, every corner: MAC 16 right
       after each. Rows powerup_bias (10 us ramp) and brownout_bias:
       0.006 to 0.667 us (ss) after the 10 us ramp and 0.002 to 0.273 us (sf) after the dip, at most 0.9 us. On the 1 ms ramp the bias follows the
       supply, which spends 100 us between 90 and 100 %, so that figure
       (up to 62.4 us at ss and 53.8 us at fs, 0.30 to 0.78 us at the other corners at the 1.62 V corners) is printed and gates nothing.
   * - R4-3
     - first.sp kept the trial history (words 3, 1, 0) only for its first
       probe.
     - major
     - Every bisection step runs a word-1 trial, then the word-0 trial.
     - t(0) before and after (design runs of first, drawn core, schematic
       mirror, DAC and comparator): tt 0.4854 and 0.4854, ss 0.4892 and
       0.4845, ff 0.4746 and 0.4746, sf 0.4897 and 0.4850, fs 0.4642 and
       0.4595 LSB. Row first_transition, 16 samples at 5 corners:
       worst 0.152 LSB (fs, sample 14), met, at most 0.4 LSB.
   * - R4-4
     - Test-mode entry passes vcasn to the sink cascode through a pfet with
       a VSG of about vcasn, and the DC test-pin sweep cannot see its
       settling.
     - serious
     - tm_entry bench: a transient of the test pin after tm rises, at MAC 0
       and 16, tester on a 1.0 V pin. An lvt nfet now passes vcasn beside
       the pfet.
     - Without the lvt pass the test current settled within 0.5 %FS in
       0.38 us at sf, MAC 0 (design run), so the failing case did not
       appear at the locked corners. With it, row tm_entry (error 5 us
       after tm rises, every corner): at most 0.0003 %FS, met, at most 0.5 %FS.
       Settling to 0.5 %FS takes 0.52 us at MAC 16, set by the tester's own
       100 ns.
   * - R4-5
     - pm_mirror was taken with tm low only.
     - minor
     - The loop bench takes the mirror loop in test mode with the tester
       too, and pm_mirror is the worst of the four states.
     - Row pm_mirror: 63.8 to 68.0 deg (ff worst), at least 55 deg, met. In test mode the margin is 0.4 to
       0.6 deg above that with tm low at every corner.
   * - R4-6
     - The review table gave the follower eight units, and the plan's vbias
       load was five to six times low.
     - minor
     - DR-1 corrected to 24 units. The datasheet's pin table carries the
       measured vbias load.
     - vbias_load run, as in the datasheet.

6 Review of the array plan
--------------------------

The fifth review read section 9 of the architecture, the array of four
columns. Its findings on the mirror are built into the single column now, so
that the mirror is drawn once. R5-1, R5-4, R5-5 and R5-6 concern the array
and its sequencer, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R5-2
     - A series transmission gate a column would load the node with about
       0.5 pF at ss.
     - serious
     - The mirror steers its conversion current between a conversion and a
       park cascode on one source node, their gates switched between vcasp
       and vdd by sel. The swap dumps a cascode gate's charge on vcasp, so
       vcasp has a 32 x 32 um capacitor (Design failures, items 41 to 44).
       In the single column sel is tied on, and the park cascode's drain
       sits on park, so the node's capacitance is unchanged.
     - steer bench, every corner, MAC 1 and 16: a parked mirror selected
       6 ns after a falling edge, the column converted before holding the
       node until then. Row steer_release: 0.37 to 2.97 mV (ss, MAC 1), met, at most 10
       mV. Row steer_decisions: no wrong decision, met. The conversion current
       in the first trial is within 0.143 LSB of its settled value.
   * - R5-3
     - A park node held near the reset level would need a standing current
       or a loop.
     - serious
     - park_sink is one diode-connected 20/1 nfet.
     - Row park_margin, the park cascode's VDS less its VDSsat from a
       replica in the steer bench with 3 (MAC + 1) units in the sink:
       402 to 873 mV (fs, MAC 16 worst), at least 0 mV, met.

7 Review of the drawn blocks and the steering branch
----------------------------------------------------

The sixth review read the drawn mirror, park sink, DAC, comparator and latch
and the mirror's steering branch, with the run folders of a clean-clone CI
run of commit 4209cf3. It found the layout matching as section 8 of the
architecture asks. R6-1 to R6-4 concern the column change, which only the
array exercises, and were repaired together with the sequencer of section 9
of the architecture. R6-5 is repaired with R7-5 of section 9. The steer
bench now runs four extracted cores and mirrors on shared row drivers, the
park sink, the DAC, the comparator and the latch, and compares a run with
the select swapped on clkd against the same run with the select held, and
a run in which every row steps two periods before the first word (R7-2,
R7-6). Its figures below come from the steer bench in the clean-clone CI
run of commit 3c31253, every drawn block extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R6-1
     - The conversion current in the first trial after a parked mirror is
       selected is 0.035 to 0.14 LSB from its settled value, against the
       0.02 LSB that a column change may add, and no row holds it.
     - serious
     - A project row on the difference made by the swap at MAC 1, 15 and
       16, every corner (with R6-2 and R6-3).
     - Row column_change, missed and kept open after three attempts
       (design failures, entry 72). The swap alone moves the decisions by
       at most 0.034 LSB (ss, MAC 16). The step of every row moves the
       first decision by 0.096 to 0.185 LSB at MAC 15 and 16 (ss, MAC 16
       worst) and 0.010 to 0.060 LSB at MAC 1, because vbias recovers in
       the DAC at once and in the column later. Holding vcasp ideal left 0.103 LSB and
       holding vbias ideal 0.0024 LSB (schematic, tt, MAC 15).
   * - R6-2
     - A swap or a tm entry dumps a cascode gate's charge on vcasp, which a
       one-unit diode restores with a time constant near 0.5 us. No row
       prints the mirror devices' margin (VSD 0.29 V at sf, MAC 16).
     - serious
     - A stiffer vcasp or a charge-neutral swap, and a row on the mirror
       devices' VSD less VSDsat at every corner.
     - vcasp is driven by an eight-unit source follower, whose reference
       diode is held on 5.2 pF (design failures, entries 62 to 64). The
       swap's kick is 25.8 to 37.9 mV and the step's disturbance 41.6 to
       49.9 mV (vcasp_swap_mv, vcasp_out_mv, vcasp_step_mv), against 54 to 98 mV and a
       0.5 us recovery before. The bias costs 16.4 to 21.9 uW a column
       (mirror_margin, vcasp_bias_uw). Row mirror_margin holds the devices'
       VSD less VSDsat at 55 mV: 58.4 mV (sf) to 106.8 mV (ff), with the
       input cascode at MAC 0 in triode by design (entry 34) and printed
       only.
   * - R6-3
     - The steer bench's conversion error averages the current while the
       node slews, against an operating point, and measures the first
       trial only.
     - major
     - Two runs of one deck, with the swap and with sel held, compared at
       each of the five decisions on the SAR's own words.
     - The steer bench compares the node at each of the five decisions
       between the paired runs, on the SAR words of MAC 1, 15 and 16 (row
       column_change, above).
   * - R6-4
     - The steer bench stands in the outgoing column and the other parked
       columns with ideal current sources.
     - serious
     - The array bench with four real cores and mirrors, and a second
       extracted mirror on a transistor source in the steer bench.
     - The outgoing column is a second extracted core and mirror, switched
       off by its own select, and the two other parked columns are cores
       and mirrors too, so no ideal source stands between blocks. Rows
       steer_release (0.46 to 3.45 mV, ss, MAC 16), steer_decisions (0)
       and park_margin (404 mV at fs, MAC 16) are met.
   * - R6-5
     - On the 1 ms ramp the comparator's current settles only near 1.55 V
       at ss and fs, so one of its devices is within 60 to 80 mV of
       compliance at 1.62 V.
     - major
     - The device is found and given margin, and a row holds the bias
       core's current at 1.55 V within 10 % of its value at 1.62 V.
     - Repaired with R7-5, which tightens the row to 2 %. The device was
       the vref branch's pfet source (design failures, entry 65). powerup
       bench, ramp of 1 ms, every corner, extracted comparator of commit
       9455ad0: bias_us 0.24 to 0.79 us (sf), against 53.8 to 62.4 us at
       ss and fs before.
   * - R6-6
     - A backup of the core script left by patch was committed.
     - minor
     - Removed, and patch backups are ignored.
     - The tree.
   * - R6-7
     - The README's CI time was taken on a loaded machine, and the crossing
       and mismatch records judged figures against copies of the limits.
     - minor
     - CI is timed with nothing else running. Both records now print the
       verdicts that ``signoff sim`` writes in its table, and hold no limit
       of their own.
     - CI on a clean clone of commit 2cf0605 with nothing else running:
       1233 s of wall time on 8 cores, 8856 core-seconds, exit 0, within
       the 30 minutes. The crossing record (commit c635347) and the
       mismatch record (commit 1364731) print the verdicts of ``signoff
       sim``.

8 Noise in the budgets
----------------------

The decision noise enters the first-transition and INL budgets of the
architecture as follows. The first-transition row allows t(0) to lie 0.4 LSB
from 0.5, which leaves 0.1 LSB to MAC 0 and MAC 1. Four sigma of the worst
estimate (0.0158 LSB at ff) is 0.063 LSB and fits inside that margin. Added
in root sum of squares to the 0.11 LSB mismatch sigma of INL(15), it raises
that sigma by about 1 %.

9 Review of the records and of the sequencer's work
---------------------------------------------------

The seventh review read the records' repair, a clean-clone CI run of the
landed column, and the work for the sequencer and the steering repairs.
Unless a row says otherwise, the steer figures come from the design run of
section 7 (commit 458f869) and the sequencer's from ``signoff run
signoff/rocmac_array.toml`` on commit cab2898.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R7-1
     - With every block extracted the first bench's error is 0.148 LSB at
       the crossing ss, 1.98 V, 85 C, against 0.099 LSB with every block
       from its schematic. Putting the schematics back one at a time gives
       the drawn comparator -0.028 LSB of offset and the drawn latch
       -0.009 LSB, where section 5.2 of the architecture gives the
       comparator's systematic offset 0.02 LSB.
     - minor
     - The comparator's follower gate line (vfollow) is drawn clear of the
       clock edges, and the node's couplings to reset and reset_b are
       matched (design failures, entries 66 and 67). The latch is
       unchanged.
     - first at ss, 1.98 V, 85 C, nominal, every drawn block extracted:
       offset_lsb -0.0297 and error_lsb 0.148 on commit 5f07380, -0.0108
       and 0.128 on commit 9455ad0. Row first_transition on commit
       9455ad0, 16 samples at every corner: 0.012 to 0.163 LSB (fs,
       sample 6), at most 0.4, met. Recorded run of 16 dies at the
       crossing, ``signoff sim signoff/rocmac.toml first --corner ss --at
       vdd=1.98 --at temp=85 --samples 16`` on commit 458f869 (every drawn
       block extracted): error_lsb 0.077 to 0.172 LSB (sample 3), offset
       -0.042 to +0.031 LSB, residue 0.081 to 0.086 LSB. The residue of
       the falling step (mirror, 0.084 LSB) is the largest systematic
       part left and is the same with the former cascode bias, so the
       systematic part stays near 0.13 LSB (0.128 nominal on commit
       9455ad0) against the 0.09 LSB of
       section 5.3, and the worst die keeps 0.23 LSB to the row.
   * - R7-2
     - A cosimulated controller runs one analysis in a deck, so the paired
       runs with and without the swap could not share one deck.
     - serious
     - The steer bench drives the DAC with the SAR words of section 4 for
       the MAC under test as timed sources and runs its three transients
       in the control block. The select and the rows are registered on
       clkd by kit flip-flops, as the sequencer drives them.
     - steer at every corner, MAC 1, 15 and 16: 15 runs of three
       transients each, every figure measured, wrong_decisions 0.
   * - R7-3
     - A device probe voids a run on the extracted mirror, and only the
       mirror's ports were labelled.
     - serious
     - The redrawn mirror labels din, dcv, dts and vcasp in its top cell.
       The mirror_margin bench holds schematic replicas of the input and
       conversion devices and their cascodes at those nodes' levels and
       reads their VSDsat. Row mirror_margin holds the least at 55 mV,
       above the largest vcasp disturbance of the paired runs (51.2 mV,
       tt, MAC 1, row step, in a design run of commit 458f869, and 49.9 mV,
       ff, MAC 15, in the CI run).
     - mirror_margin at every corner in the CI run: 58.4 mV (sf) to
       106.8 mV (ff), met. The input cascode at MAC 0 reads -233 to
       +100 mV and is printed only (design failures, entry 34).
   * - R7-4
     - ngspice's Icarus interface passes one 32-bit word a port, so a
       cosimulated sequencer with 64 activation bits and 32 result bits in
       single ports would lose every bit above 31.
     - serious
     - The cosimulation wrapper takes the activations as four 16-bit
       ports, one for each activation bit, and gives the results as
       32 single bits. A short d_cosim deck at tt runs three sequences
       that set every activation, result and DAC bit high and low.
     - Row seq_cosim (bit_errors) on commit cab2898: 0, met.
   * - R7-5
     - Row R6-5 at "within 10 % at 1.55 V" holds exactly the margin that
       R6-5 found too small: on the 1 ms ramp the unrepaired comparator is
       within 10 % at 1.545 V at fs and at 1.559 V at ss.
     - serious
     - The vref branch's pfet source gets margin (design failures, entry
       65). Row comp_supply_bias holds the comparator's bias current, with
       the clock held and no current into the node, at 1.55 V within 2 %
       of its value at 1.62 V at every corner. The comp_supply bench also
       prints the supply at which the current falls 10 % below its 1.62 V
       value, which gates nothing.
     - comp_supply, every corner, extracted comparator of commit 9455ad0:
       1.09 % (ff) to 1.57 % (ss), met, with the 10 % fall at 1.27 V (ff)
       to 1.43 V (ss). The same bench on the extracted comparator of
       commit 5f07380 gives 1.83 % (ff) to 12.1 % (ss), with the 10 %
       fall at 1.43 V (ff) to 1.56 V (ss).
   * - R7-6
     - At each activation-bit change every row of four cores steps, vbias
       dips some 85 mV and each mirror's vcasp sink dips with it. vcasp
       was still 12 to 14 mV off at the first trial. The steer bench also
       raised the select at a fixed time.
     - serious
     - vcasp is driven by a source follower on a filtered reference (R6-2),
       the steer bench runs the row step as a third paired run from the
       1.2 kohm vbias source with four cores' read gates, and the select
       follows clkd.
     - vcasp now moves 41.6 to 49.9 mV at the step, below the mirror
       devices' least margin of 58.4 mV, and sits at most 21.2 mV from the
       held run at the first decision, which moves the conversion current
       about 0.002 LSB at MAC 16. The first decision still moves 0.096 to
       0.185 LSB at MAC 15 and 16, from vbias itself (R6-1), so row
       column_change stays open after three attempts.
