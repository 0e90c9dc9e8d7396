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

Unless a row says otherwise, results are from ``signoff run
signoff/rocmac_core.toml`` (SIGNOFF PASS) and ``signoff run
signoff/rocmac.toml`` (SIGNOFF OPEN) of 2026-12-25 on commit b780035, with
6 parallel runs on 8 cores. The column benches simulate the core (the 16
cells, the dummies and the clamp) from its extracted layout and every other
block from its schematic, with estimated wire loads. Figures marked as
design runs are from single benches run outside that whole run.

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
     - Run of 2026-12-25: every locked row met at every crossing, pm_mirror
       at least 60.6 deg (ff, 1.98 V, -20 C). unit_drain misses 0.3 % at
       every crossing at -20 C (0.309 to 0.337 %), as at the cold corners.

5 Noise in the budgets
----------------------

The decision noise enters the first-transition and INL budgets of the
architecture as follows. The first-transition row allows t(0) to lie 0.4 LSB
from 0.5, which leaves 0.1 LSB to MAC 0 and MAC 1. Four sigma of the worst
estimate (0.0158 LSB at ff) is 0.063 LSB and fits inside that margin. Added
in root sum of squares to the 0.11 LSB mismatch sigma of INL(15), it raises
that sigma by about 1 %.
