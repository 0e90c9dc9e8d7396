.. ============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each entry names the block, what went wrong, why, and what changed. Figures
are from schematic simulations of the named bench at the named corner.

Weight cell and bitline clamp
-----------------------------

1. **Metastable weight in the unit bench.** At fs an operating point found
   the cell's latch at q = qb = 0.81 V, so the read switch was half on and
   the unit current read 16 % low. The weight is now held by an open write
   port, so the operating point is unique.

2. **Drain sensitivity lost in a transient.** Measured in a transient, the
   unit current's change for 50 mV on the drain scattered from -0.06 % to
   0.36 % with the solver's tolerance and the corner, where operating points
   give 0.30 to 0.37 % at every corner. The unit bench uses two operating
   points.

3. **Read source too short for the drain rule.** The 4/4 read source moved
   0.30 to 0.37 % for 50 mV on its drain over the corners, and 0.32 % at ff,
   over the 0.3 % of the design review's headroom row. Every unit source and
   replica is now 5/5 (the same current density, so vbias barely moves),
   which gives 0.26 to 0.30 % and a unit sigma of 1.1 %. A 6/6 source gave
   0.24 to 0.27 %.

4. **Clamp amplifier driven to ground by a row step.** Fifteen rows switching
   on together dipped vbias from 0.62 to 0.39 V and kicked rbl up to 0.7 V.
   The auxiliary amplifier then pulled amp to vss, and its 1.5 uA load needed
   some 400 ns to bring it back, so MAC 15 converted to 16 at tt. The
   amplifier's source now sits on a sink of four read sources on vbias,
   which bounds its pull-down current to about 2.7 times its bias. amp stays
   within 0.1 V through the step and rbl settles within 2 mV in 250 ns.

Benches
-------

5. **Bias generator past the rail at power-up.** The bench's ideal 16 uA
   reference drove vbias above the rising supply, and the start-up transient
   stopped at 17 ns with a time step too small. Both bench references now
   have a compliance of about 0.2 V below their rail.

6. **Running maximum in the control language.** ``max(a, b)`` in an ngspice
   ``let`` is not a pairwise maximum, so the release figure read 9.6 mV
   instead of 10.0 mV. The convert bench compares with ``if``.

7. **Ringing branch current.** The current through a 0 V source between
   the mirror's conversion output and the node alternated between 0.36 and
   1.54 uA from one time point to the next under the trapezoidal rule,
   while the output device carried 0.955 uA. Read at one instant it showed a
   falling-step residue of -0.5 LSB at sf that was not there. The first
   bench now averages that current over the reset phase, and reads 0.005
   to 0.022 LSB.

8. **Weights flipped by a second operating point.** Weights set by
   ``.nodeset`` flipped to 0 in the loop bench's second operating point, so
   MAC 16 drew 4.7 uA at sf. The DC benches hold the write port open.

Mirror and DAC
--------------

9. **Input cascode in triode.** A plain nfet_01v8 follower needs a VGS near
   0.72 V, which pushed the mirror's input cascode into triode at MAC 0 and
   raised the gain by 5 % at fs. The follower is an lvt 40/0.35 in weak
   inversion.

10. **Mirror loop margin at MAC 16.** With four follower units and 0.8 pF on
   mir the loop had 41 deg at MAC 16, because the follower's pole on the
   gate line sat near 18 MHz. Eight units and 2.2 pF give 66 deg or more.

11. **Mirror gain sigma.** Mirror devices of 45 um2 gave 2.3 % gain sigma at
    one unit. They are 60 um2 (34/1.75), for 2.0 %.

12. **DAC drain after a railed trial.** With the clamp's compensation copied,
    the DAC drain was 4 mV high at the end of a reset after a railed trial.
    The DAC's capacitor is smaller than the clamp's.

13. **DAC drain off rbl.** Once the clamp's amplifier had its sink limit, an
    unlimited DAC amplifier sat 28 mV off rbl, and a copied four-unit limit
    left the drain 18 to 23 mV high after reset. An eight-unit limit with a
    7/1 amplifier fixes both.

14. **Test sink with test mode off.** With tm low the sink on test_out still
    drew 0.95 uA from the tester. tm now switches it off.

SAR controller views
--------------------

15. **Undriven outputs after mapping.** Yosys had no pin directions for the
   kit's flip-flops and reported 11 undriven outputs. The Liberty file is now
   read with ``read_liberty -lib`` before elaboration.

16. **Ringing on unloaded kit inverters.** The kit's cell netlists carry no
   junction areas, so an unloaded ``inv_2`` output rang 0.28 V past the rail
   at ss. The benches load code and done with 10 fF.

Comparator and latch
--------------------

17. **Sink with a stored gate.** The first push-pull sink had its gate on a
   capacitor refreshed to nbias. A refresh while the node was high stored
   that level, and the node stayed at vdd. The sink is now diode-connected
   devices copied from the reference branch, with no state.

18. **Follower gate collapse.** The follower gate node fell about 0.4 V when
   the reset switch met a node railed at 0 V. Smaller followers and a 100 fF
   capacitor on the gate node fixed it.

19. **Reset switch starved.** A plain nfet_01v8 switch was starved by body
    effect near 0.85 V at 1.62 V, and an lvt nfet alone could not carry
    +7.5 uA near 1 V at sf. The switch is a transmission gate with four sink
    diodes behind it.

20. **Slow hold node at sf.** Sink diodes of L = 6 um put about 100 fF on the
    hold node and left -24 mV of settling error at +7.5 uA. They are now
    L = 3 um at twice the current density.

21. **Charge injection at release.** Releasing the reset moved the node by
    -12.5 mV, a systematic offset of +91 nA. A dummy switch balanced against
    the transmission gate brought it within +-11 nA.

22. **Kickback on the preamplifier.** Closing the latch tail pulled the
    preamplifier outputs down about 0.7 V, and the latch decided wrongly near
    threshold. A 50 fF capacitor on each preamplifier output absorbs it.

23. **Latch hysteresis.** Set-reset NAND gates on the latch nodes loaded them
    unequally, giving up to +-19 mV of hysteresis. Equal inverters and a NOR
    set-reset latch reduced it to +-1 to 3 mV.

24. **Late bias start-up.** The start-up pull-up, gated by nbias, coupled up
    with vdd and switched itself off before the core conducted. Its gate now
    sits on vss, and the kick pulls pbias down.

25. **No model above L = 20 um.** A single 0.42/40 pfet had no model bin.
    Two 0.42/20 devices in series replace it.

26. **t_d too long.** With L = 8 um in the delay stages t_d reached 10.4 ns
    at ss and 85 C. L = 7.5 um gives 3.6 to 9.3 ns over corners and
    crossings.

Core layout
-----------

Rule names are those of the kit's KLayout deck and of Magic's full rules.
Figures in this section come from the extracted core.

27. **Via enclosure at the ends of metal 1 straps.** The first draw put the
    first via of each strap 0.075 um from the strap's end, so metal 1
    enclosed it by 0.06 um at the end and 0.055 um at the sides. KLayout's
    deck flagged 68 vias against via.5a (0.085 um on two adjacent edges).
    The vias now start 0.105 um in from the strap's end.

28. **Cascode probe lost on the extracted core.** With the column simulating
    the drawn core, every inl run failed in ngspice with "no such device or
    model name m.xcore.xclamp.xcas...", because the bench reads the clamp
    cascode's VDSsat by instance name and the extracted netlist is flat and
    renumbered. The loop bench, which probes only ports, was unaffected.
    The margin now comes from the headroom bench, which builds the bitline
    from the leaf cells and the clamp's schematic, and inl reads only ports
    of the core.

Mirror matching
---------------

29. **Gain at full scale.** The 34/1.75 mirror devices had been sized for t(0)
    at one unit. At 17 units they ran at gm/Id 11, and the column-to-DAC gain
    error had a sigma of 1.42 % in inl at tt over 16 samples, with INL up to
    0.53 LSB. The test output, built from the same devices, reached 3.59 %FS
    in testpin. The mirror, conversion and test devices are now 36/6 (gm/Id
    6.5 at 17 units), which gives 0.47 % and 0.22 LSB in inl and 0.89 %FS in
    testpin over the same samples. A second draw of 16 samples gives 0.63 %,
    0.25 LSB and 0.81 %FS. The 16 cells against the DAC's 16 units now take as
    large a share of the gain sigma as the mirror (about 0.4 % each), so the
    margin to 0.7 % is thin.

30. **Input device out of saturation.** With the 1/4 bias diode the 36/6 input
    device, whose VSDsat is 0.23 V at sf and 17 units, sat 36 to 58 mV below
    saturation at MAC 16 at every corner. The diode is now 1/8, which lowers
    vcasp by 0.13 to 0.17 V and leaves 58 mV (sf) to 105 mV (fs) above VSDsat.

31. **Clamp cascode headroom.** The longer devices need 0.14 V more VSG at 17
    units (1.42 V at sf, 1.62 V, -20 C), so mir fell and cascode_margin
    dropped from 297 to 174 mV at sf in a trial with a 20/0.35 follower on 16
    units. The follower is now a narrower 10/0.5 lvt device on 24 units, whose
    VGS of 0.59 V at sf restores 249 mV.

32. **Mirror loop margin.** The three 36/6 gates put 3.9 pF on the line in
    place of 1.0 pF, and the follower's pole moved down toward the loop's
    crossover. With 16 follower units and the 33 um capacitor, pm_mirror fell
    to 55.7 deg at tt and 53.4 deg at ff. With 24 units and a 36 um capacitor
    on mir it is 62.5 to 66.7 deg over the corners, and 60.6 deg at the
    crossing ff, 1.98 V, -20 C.

33. **Falling-step residue.** A 40 um capacitor gave 67 deg, but it slowed the
    settling at MAC 0, whose time constant is the capacitor over the input
    device's gm at one unit. The residue at the word-0 trial in first rose
    from 0.010 to 0.057 LSB at tt. The 36 um capacitor gives 0.024 LSB at tt
    and 0.047 LSB at fs.

34. **Input cascode in triode at MAC 0.** At one unit the input device's VSG
    is small, so mir (vdd less that VSG plus the follower's VGS) rises close
    to din, and with the lower vcasp the input cascode goes into triode at tt,
    fs and ff (0.22 V short at fs). The input device stays saturated, but its
    VSD then differs from the conversion device's by up to 0.29 V at one unit.
    INL reads 0.046 LSB at fs, and t(0) at fs in first moves from 0.465 to
    0.455 LSB, so the cascode bias is left as it is.

35. **Longer mirror devices.** 40/8 devices would bring the mirror's part of
    the gain sigma to about 0.28 %, but the heavier line pulled pm_mirror down
    to 53.7 deg at ff and 51.1 deg at ff, 1.98 V, -20 C in loop, and the input
    device's margin to 38 mV at sf. The devices stay at 36/6.

Noise and crossings
-------------------

Figures below are from the schematic. The crossing figures come from
``make crossings`` (doc/crossings.rst), the corner figures from the unit and
comp_step benches at the locked corners.

36. **Drain sensitivity of the unit when cold.** The unit current moves 0.31
    to 0.34 % for 50 mV on the cell's drain at every crossing at -20 C and at
    the locked ss and sf corners (0.313 and 0.333 %), against the 0.3 % of
    row unit_drain, which is held at ff and fs only. Headroom is not the
    cause, because rbl sits 60 to 65 mV higher at -20 C than at 85 C in every
    process, so the rise comes from the read source itself. The bitline moves
    at most 1.9 mV between MAC 0 and MAC 16, which changes the unit by about
    0.013 %, or 0.002 LSB at MAC 16, so INL does not move. The cell is
    unchanged. Either the read source is lengthened (a 6/6 source gave 0.24
    to 0.27 % at the locked corners, entry 3) and the row is held at every
    corner, or the row keeps its two corners with this reason written down.

37. **Reset level under a far trial.** At the release into a trial far from
    zero the node sits off hold by the drop across the reset switch, which
    carries that trial's current during the reset: 19 mV at tt and 88 mV at
    ss for +3.5 units, and 104 mV at ss, 1.62 V, -20 C with low resistors
    and capacitors. The architecture states 10 mV for net currents from
    -15.5 to +7.5 units. Into a trial within half a unit the node is 0.3 to
    5.1 mV off over corners and crossings (row comp_step_release). The drop
    has the sign of the trial's current, so it only adds to that trial's
    margin and cannot turn a decision. It stays.

38. **Vector names built from a variable.** In the control language
    ``let release_{$period}_mv = ...`` names the vector as intended, but the
    same form inside an expression keeps its braces and finds no vector. The
    comp_step bench compares a plain vector and copies it to the named one.

39. **Drain sensitivity of the unit when cold, three attempts.** Row
    unit_drain_cold (0.3 % for 50 mV at ss and sf) stays missed at 0.313 %
    (ss) and 0.333 % (sf). Three changes were simulated in the unit bench at
    the locked corners, and none was kept.

    - The bitline raised 50 and 100 mV, by starting the 50 mV step from
      rbl + 50 mV and rbl + 100 mV: 0.298 and 0.276 % at ss, 0.323 and
      0.315 % at sf. Raising it further spends the clamp cascode's margin at
      sf (249 mV against row cascode_margin's 150 mV).
    - Every unit device 6/6 (cell, clamp units and bench bias, so the unit
      stays at 0.99 uA): 0.295 % at ss and 0.313 % at sf. The 0.24 to
      0.27 % of entry 3 was measured with the first clamp and does not hold
      at sf now.
    - A 5/7 read source: 0.287 % at ss and 0.302 % at sf, with the unit
      current 23 % low at the same vbias.

    The sensitivity falls slowly with length, so meeting 0.3 % at sf needs
    a source near 8/8, 2.5 times the area, which does not fit the cell's
    7 um pitch. The effect on INL is 0.002 LSB (entry 36). The row stays
    printed as missed.

Model and planted faults
------------------------

40. **Fault aimed at a stretch row.** The planted mirror fault (conversion
    output device 38 um wide against 36 um) was first aimed at row inl_tt.
    That row is a stretch row and gates nothing, so the fault's run judged
    nothing and the fault counted as not caught, although INL rose to 0.88
    LSB. It is now aimed at row inl, which it fails at every corner (0.86 to
    0.89 LSB against 0.5 LSB).

Column select and test mode
---------------------------

41. **Select swap kicks vcasp.** Switching a cascode gate from vdd to vcasp
    dumps its gate charge onto the cascode bias. With vcasp held only by its
    1/8 diode the swap lifted it by 350 mV, the input device left
    saturation and the output current swung from -50 % to +20 % for 100 ns
    (design run, mirror alone, 17 units, sf, tt and ff). A 32 x 32 um MIM
    capacitor on vcasp holds the kick near 27 mV.

42. **Ringing read as error.** Point readings of the current through a 0 V
    source at the conversion output rang from step to step under the
    trapezoidal rule and suggested a 2 % error 50 ns after a swap, while
    the output device's own current was within 0.3 % by 30 ns. The
    steering bench integrates with gear and averages over the trial.

43. **Railed node before a swap.** A first steering bench left the node to
    the DAC alone while the mirror was parked, so it railed low for the
    whole trial. The DAC's unit drains collapsed, vbias dipped 7 mV and
    overshot 10 mV at the reset, and the column current itself was 2 to 4
    units off in the first trial after the swap, which turned one decision
    at MAC 16 at tt, ff and sf. A separate bias for the input cascode and a
    45 x 45 um vcasp capacitor did not help (about 1.0 LSB either way),
    which located the cause outside the mirror. In the array the column
    converted before holds the node within about a unit until the swap,
    and the bench now models it with a current that hands over at the
    swap. The railed case remains harder than any conversion sequence.

44. **Two nets named sel.** The steering bench first named the mirror's
    select sel, the node that the rows' sweep source drives, so the select
    sat at the MAC value in volts. It is now named select.

45. **Test-mode pass device (R4-4).** xsen, a pfet, passes vcasn to the sink
    cascode's gate with a VSG of only about vcasn. Without the added lvt
    nfet the test current still settled within 0.5 %FS in 0.38 us at sf,
    MAC 0 (design run of tm_entry with xsenn removed), against 0.12 us with
    it, so the slow charge feared in the review did not appear at the
    locked corners. The lvt pass stays, so that the gate is driven at every
    corner.

Drawn blocks
------------

46. **Delay chain stretched by wiring.** The comparator's delay nodes first
    ran to spines at the cell's edge beside each other, which added 10 to
    16 fF a node and stretched t_d from 5.6 to 11.2 ns at tt and 12.9 ns at
    ss, past its 3 to 10 ns. The nodes now cross between the channels over
    the long gates, and the starved pull-downs are 5.5 um long instead of
    7.5 um. Extracted t_d is 4.8 to 8.6 ns over the corners.

47. **Clock tracks beside the node.** In the first drawn comparator the node
    (in) ran beside reset_b and clkd, with 2.05 and 1.12 fF of coupling.
    reset_b's edge at the release lifted the node by about 25 mV, and the
    comparator's systematic offset went from +0.007 to -0.134 LSB in the
    first bench at tt. The node's tracks now lie between vss, vdd and the
    held level, and the offset is -0.014 to -0.032 LSB over tt, ss and ff.

48. **Tap implants and latch-up distance.** The comparator's taps first took
    their row's implant, which left substrate and well untied, and the
    mirror's wells were tapped only at the ends of 98 um rows, which Magic
    reports as more than 15 um from a tap. Taps take the opposite implant,
    and tap rows run through the mirror.

49. **Drops in a shared channel.** The comparator's metal 2 drops from two
    rows landed on each other's vias in one channel. Each row has its own
    channel, and the bias row lands through metal 3.

50. **Capacitor islands.** Metal 3 jogs to the comparator's capacitor
    islands made same-net notches under 0.3 um, and one island that had
    drifted shorted vfollow to outn through its metal 4 strap. Jogs match
    the pad height, and each island stays over its own capacitor.

51. **Dense contacts.** An mcon on every licon of the DAC's inverter tap rows
    broke the 0.19 um mcon spacing. Every other licon has one.

52. **DAC drain loop after extraction.** The extracted DAC's regulated drain
    has 9 deg less margin than its schematic (69.7 against 78.5 deg at ff,
    word 0), because the sum node reaches 34 switch drains across the
    common-centroid array with about 58 fF of wiring. Carrying sum on metal
    3 did not lower it, but it cut sum's coupling to the switch gates from
    18 to 7 fF, so it stays. The margin is 14.7 deg inside the limit.

53. **Schematic faults on drawn blocks.** The planted circuit faults edited
    cells/out_mirror.spice and cells/ref_dac.spice. Once those blocks were
    drawn, the column simulated their extracted layouts, so the patched
    schematics reached no simulation and neither fault would have been
    caught. Both are now patches to the layout scripts (the conversion
    fingers drawn 5.7 um long, the DAC capacitor drawn 4 x 4 um), rebuilt by
    make layout, and they fail rows inl (0.92 LSB at tt) and pm_dac (45.8
    deg at ff) in design runs.

54. **Fault patch left behind.** The conversion cascode's line changed with
    the column select, and the mirror fault's patch no longer applied.
    Every patch is now checked with patch --dry-run after a change to the
    file it patches.

55. **CI time read on a loaded machine.** The CI run of commit ac01d23 took
    3404 s, and its decks' 2.8 to 3.2 times longer runs were put down to the
    extracted blocks. The machine was running other work. On an idle 8-core
    machine the CI of commit 2cf0605 took 1233 s, and a convert run takes
    27 s, as it did with the core alone drawn. CI is now timed with nothing
    else running, and benches are compared by core-seconds.

56. **Records that judged their own figures.** The crossing and mismatch
    records held copies of the limits and judged the figures again, beside
    the verdicts that signoff sim already prints, and make mismatch stopped
    before its record when a row was missed. Both records now take the
    verdicts from the table that signoff sim writes, and make mismatch
    writes its record whatever the verdicts.

Array sequencer
---------------

57. **Decision too late for the weighted sum.** The first sequencer added
    column 3's last code and formed the weighted sum after cmp, in the same
    period. cmp settles only 2 ns before the rising clkd, and the flow's
    repair left result[11] 7.0 ns short of setup at the slow corner. At a
    column's last trial the word's bit 0 is clear, so cmp now fills bit 0
    of the accumulator with no carry, and it picks one of two weighted sums
    prepared from registers. The worst setup slack is then positive.

58. **Congested global routing.** On a 130 um die with a 120 um core at
    0.6 placement density the flow stopped in global routing (GRT-0116).
    The die is now 160 um with a 140 um core, and the flow routes with no
    violation. Both changes, this one and entry 57, went into the same
    flow run, so the smaller die was not tried with the new logic.

59. **Supply read as a parameter.** In the cosimulation deck every output
    of the sequencer stayed at 0 V and 202 bits differed. ngspice took the
    node vdd of the 132-node instance for the parameter vdd and made a new
    node named {vdd}, so the kit inverters had no supply. A subcircuit of
    resistors shows it from the hundredth node of an instance on (99 ports
    before vdd). The deck names its supply node supply.

60. **Idle-edge check at the activation-bit change.** The first bench
    looked for the next column's first word at every column's last
    decision, and counted 1370 failures at the edge that ends an activation
    bit, where the rows settle and the word is 0 by design. The check now
    covers the changes from column 0 to 1, 1 to 2 and 2 to 3.

61. **Arrays that Icarus does not take.** Icarus 13 refused a variable
    index into a packed two-dimensional array on the left of an assignment,
    and tasks with unpacked array ports. The sequencer keeps its held
    activations and accumulators in unpacked arrays, and the bench passes
    weights and results as flat vectors.

Cascode bias of the mirror
--------------------------

Figures in this section come from design runs with the named bench or a
stripped copy of it. The steering figures come from the extracted mirror,
the others from the schematic.

62. **Flipped follower out of headroom.** An NMOS flipped voltage follower
    was the first choice for vcasp. Its shunt nfet needs a VGS above vcasp
    plus the follower's VDSsat, but vcasp reaches 0.59 V at ff, 1.98 V,
    85 C, where an nfet at one or two units has a VGS near 0.4 V. A pfet
    shunt keeps the headroom at every corner, but with 2 pF on vcasp its
    output pole sits at the loop's crossover. Compensated with a
    capacitor and series resistor on its inner node, it left a tail of 3
    to 6 mV 45 ns after a 25 mV swap kick (the bias alone with its cascode
    loads, sf, 1.62 V, -20 C), from the slow doublet of that node. With
    the 2 pF removed the kick reached 420 mV and one decision of the steer
    bench turned at sf, MAC 16. vcasp is now driven by a plain source
    follower of eight units, whose gate is the 1/8 diode's level plus a
    replica nfet's VGS.

63. **Replicas joined to the live nodes.** The first mirror margin bench
    put the drains of its replica cascodes on mir and conv, so the
    replicas took half of the column current (8.4 of 16.8 uA at sf, MAC
    16) and every margin read wrong. Each replica terminal is now held by
    a copy of its node's voltage, and the replicas copy the drawn 9/6 and
    7.5/0.5 fingers.

64. **vcasp after a row step.** The reference now has no capacitor, so it
    follows vbias, but the 1/8 diode's overdrive of about 0.4 V against the
    unit's subthreshold slope makes vcasp move about six times as far as
    vbias. In the convert bench (MAC 16, rows stepping 0 to 16 two periods
    before start) vbias dips 58 mV at tt and vcasp rises 113 mV, against
    35 mV with the former diode and its 2 pF. Two periods later vcasp is
    19 mV off at tt and 13 mV at sf, as before, and 700 ns later 2.2 and
    1.1 mV against 5.7 and 3.6 mV. During the first trial vbias sits 2.5
    mV above its level before the step, and vcasp follows it to 15 mV
    below. A static shift of vcasp moves the conversion current at MAC 16
    by about 0.0001 LSB a millivolt (tt and ff, less at sf), because the
    input and output devices share it. The gain to vbias stays, and its
    effect on the first trial is left to the paired steering runs.

Comparator at the minimum supply and its offset
-----------------------------------------------

65. **Reset level out of headroom at the minimum supply (R6-5, R7-5).** The
    vref branch stacks the pfet source xref_src, the lvt shift and the diode
    pair. At ss and 1.62 V the source had 75 mV of VSD against a VDSsat of
    83 mV (95 against 114 mV at fs), so its current, and the push-pull
    output that copies it eight times, followed the supply (design run of
    the comparator alone in a DC supply sweep, schematic of commit 5f07380).
    On the extracted comparator of that commit the comp_supply bench gives a
    fall of 12.1 % (ss) and 9.5 % (fs) from 1.62 to 1.55 V, and a 10 % fall
    at 1.561 and 1.546 V. The shift and the sixteen followers now run at an
    eighth of the former current density with L = 1 um, whose lvt threshold
    is lower than at 0.35 um, and the diode pair and the sinks are 0.42/1.5,
    which lowers hold by 60 to 80 mV. The preamplifier pair is lvt, so its
    tail keeps its margin at the lower hold. The source now has 83 mV beyond
    VDSsat at 1.55 V at ss and 104 mV at fs (the same sweep on the new
    schematic). What then remained of the change with the supply came from
    the output conductance of the pfet mirror and from the start-up pull-up,
    so the mirror is 8/4 and the pull-up has four 0.42/20 devices in series.
    The bench now gives 1.09 to 1.57 % between 1.62 and 1.55 V (ss worst),
    and the current falls 10 % below its 1.62 V value at 1.27 to 1.43 V
    (extracted, commit 9455ad0).

66. **Follower gate line beside the clocks (R7-1).** vfollow sets hold
    through the followers and is a slow node, held only by the shift diode
    and the diode pair at 0.5 uA. In the drawn comparator of commit 5f07380
    it ran beside slow_b, clk_b and reset_b in the channels and the spines
    (1.8, 1.1 and 1.2 fF). Their edges at the release and t_d later moved
    vfollow by 9 mV after the node was released, hold followed within a few
    ns, and the preamplifier read the move as an offset: -0.030 LSB in the
    first bench at ss, 1.98 V, 85 C, against -0.001 LSB with the
    comparator's schematic. The earlier reading of entry 47, coupling of
    the node to the clocks, covered only part of it. With the extracted
    netlist's capacitances between the clock nets and the bias nets taken
    out, the offset was the schematic's again, while taking out those of
    hold changed nothing. Redrawn with the larger followers of entry 65 and
    the old tracks, the offset grew to -0.039 LSB (commit f842f6e).
    vfollow now runs between hold, pbias and the supply tracks, and the
    clock spines lie at the far edge, so its coupling to each clock net is
    under 0.35 fF.

67. **Node coupled to reset_b (R7-1).** With vfollow moved the offset was
    -0.016 LSB. The node had 0.485 fF to reset_b and 0.337 fF to reset,
    whose edges are opposite, and taking the reset_b part alone out of the
    extracted netlist moved the offset to +0.013 LSB. The dummy and the
    pfet switch each put a reset_b gate stack beside an in stack, the nfet
    switch only one reset stack. The nfet switch is now drawn as two
    fingers that share the hold stack, so each finger's gate has an in
    stack beside it, which gives 0.509 fF to reset against 0.485 fF to
    reset_b. The first bench at the same crossing gives an offset of
    -0.011 LSB and an error of 0.128 LSB, against -0.030 and 0.148 LSB
    before (extracted, commit 9455ad0). The bench's bisection resolves
    0.0047 LSB, so the rest is within two of its steps of the schematic.

68. **Capacitor island and latch-up distance after the redraw.** The wider
    rows of entry 65 put the vfollow capacitor under the sinks' metal 3
    drops, and its island found no room over its own plate. A capacitor
    now moves right until its island fits. The four 20 um pull-ups and the
    sixteen followers left diffusion 21 um from a tap (Magic's LU.2 and
    LU.3), so taps stand between the pull-ups and in the middle of the
    followers. The comparator's area grew from 3702 to 7490 um2.

69. **Controller upset in the power bench.** With the redrawn comparator the
    power bench ended with code 1 instead of 16 at tt (total_uw voided),
    while the same deck with the comparator's schematic gave 143.1 uW and
    code 16. The controller's sixteen kit-cell flip-flops all changed state
    on a falling clkd edge at 557 ns, with reset and start steady, which a
    positive-edge flip-flop cannot do. The same deck with the step capped
    at 0.5 ns converts to code 16 and gives 147.2 uW, so it was the solver
    at the 1 ns step. The power bench now caps its step at 0.5 ns.

Column change and row step
--------------------------

Figures in this section come from design runs of the steer bench, which
runs four cores, four mirrors, the park sink, the DAC, the comparator and
the latch, with every drawn block extracted unless a figure says schematic.

70. **Weights never written.** The first steer bench picked each row's
    write word line with a behavioural source whose weight parameter was
    not taken as a number, so every word line sat at 1.0 V at the operating
    point and 2.8 V during the write, and all sixteen cells held 1 whatever
    the MAC. MAC 1 and 15 converted the column current of MAC 16, and three
    decisions were counted wrong in each run. Each row's word line is now a
    piecewise-linear source of its own.

71. **Four cores on one pair of bit lines.** At ff the bench's 500 ohm
    source held wbl at 0.25 V and wblb at 0.96 V against the 64 cells that
    it wrote at once, no weight was written, and the node stayed railed
    low in every trial. Each core now has its own bit lines, as in the
    array, and the write lasts 70 ns.

72. **Row step error from vbias, not vcasp.** After a step of every row two
    periods before the first word, the first decision sat 0.06 to 0.16 LSB
    from the held run's (tt and sf, MAC 15 and 16). Holding vcasp by an
    ideal source left 0.103 LSB, and holding vbias left 0.0024 LSB
    (schematic, tt, MAC 15). vbias is only 0.57 mV from its level at the
    first decision, but the DAC follows it at once and the column later,
    through the rows, the clamp and the mirror's loop, so the two currents
    no longer cancel. A poly resistor on the DAC's unit gates that gives
    the DAC the same lag brought the error to -0.042 to +0.007 LSB at 2.95
    kohm, but MAC 16 sits 0.02 LSB below MAC 15 at every value, and the
    resistor held the DAC current off after each word change, so the node
    sat 10.8 mV from the reset level at the first release at ss, MAC 16,
    against 3.4 mV without it. The resistor was removed. The three attempts
    are kept as records, and row column_change stays open.

73. **Select lost at a 2 ns step.** In the first run of the steer bench on
    all corners one swap moved the first decision by 0.405 LSB (tt, MAC
    15). The select flip-flop had taken the swap at the rising clkd near
    506 ns, but the select was low again 70 ns later with no rising edge
    between, so B stayed on the node and A's first trial ran parked. The
    kit flip-flops change state at a falling clkd edge when the solver
    steps 1 to 2 ns, as the power bench's did (entry 69). A 0.5 ns step
    cured it but made a run some 330 s long, so the bench's two registers,
    which stand for the sequencer's, are now digital, as the cosimulated
    controller is, and drive kit gates. The same run then gives 0.0006
    LSB.

74. **vcasp after a row step with a held reference.** A capacitor on
    vcasp_ref stops the reference from following vbias, but the follower's
    eight sinks still do, so the follower's VGS falls with the dip, and the
    swap's kick comes at the same edge. In a copy of the steer bench (tt,
    MAC 16, schematic) vcasp rose 155 mV with no capacitor, 43.9 mV with
    4.0 pF and 42.6 mV with 5.2 pF, while the reference itself moved 166,
    27 and 22 mV. The rest does not scale with the capacitor, so 40 mV was
    not reached. With the extracted mirror and the 5.2 pF capacitor,
    vcasp_step_mv reads 40.0 to 57.7 mV over the five corners at MAC 1, 15
    and 16 (tt, MAC 15 highest, with the DAC gate resistor of entry 72
    still in place), against 115 to 189 mV in the six runs repeated
    without it. The worst disturbance at each corner stays below
    that corner's least mirror margin (mirror_margin, schematic):

    ====== ================= ==================
    Corner vcasp_disturb_mv  margin_mv
    ====== ================= ==================
    tt     57.7              90.1
    ss     44.1              71.2
    ff     46.6              106.8
    sf     44.8              58.4
    fs     55.4              78.9
    ====== ================= ==================

    The largest disturbance at any corner (57.7 mV at tt) is only 0.7 mV
    under the least margin at any corner (58.4 mV at sf). The capacitor is
    72 x 36 um, which fills the space right of the mir capacitor.

75. **Slow reference recovery at MAC 1.** With the capacitor the reference
    returns at about 0.7 us, and vcasp is still 18 mV off at the first
    decision after a row step (tt, schematic). At MAC 16 this moves the
    conversion by about 0.0001 LSB a millivolt, but at one unit the input
    cascode is in triode (entry 34), so its VSD follows vcasp. In the steer
    bench at MAC 1 (extracted mirror) the worst trial of the step run moved
    from 0.034 to 0.039 LSB at tt and from 0.056 to 0.069 LSB at fs. Both
    were already over the column change's 0.02 LSB, which is on the
    pending list, and the capacitor was kept.

76. **Comparator too slow to start.** With the comparator of entry 65 the
    first conversion after the start-up bench's 200 ns supply ramp gave
    code 30 at ss and two more corners, and the power bench, which starts
    from an operating point, gave code 30 at tt (CI run of commit f49efdc,
    extracted). The four 0.42/20 pull-ups in series gave the start-up
    kicker under 0.1 uA, which the larger 8/4 bias devices took too long to
    answer. Two in series (about 0.25 uA, as before entry 65) start the
    core in time: startup 1.081 to 1.108 us, startup_mixed 1.049 to 1.068
    us, power 163.6 uW with code 16, and comp_supply_bias 1.25 to 1.75 %
    (ss), still within 2 % (extracted, every corner).
