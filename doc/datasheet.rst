.. ============================================================================
.. datasheet.rst   Datasheet of the Rocmac column
.. ============================================================================

Rocmac column datasheet
=======================

1 Description
-------------

Rocmac is one column of a current-mode compute-in-memory array on SKY130
(sky130A, 1.8 V devices). Sixteen 8T cells hold one-bit weights. An active
row drives its read word line to vbias, and every cell whose weight and
activation are both 1 then sinks one unit current (1 uA at typical) from the
read bitline. A regulated cascode holds the bitline at a fixed level, so a
cell's current does not depend on how many rows conduct. A cascoded PMOS
mirror copies the column current to the conversion node and, in test mode, to
the analog pin test_out. A 5-bit SAR loop compares that copy with a reference
DAC of replica unit cells and returns the multiply-accumulate value (MAC, 0 to
16) as a 5-bit code.

The DAC, the standing unit and the replica sinks are copies of the cell's read
port on the same vbias, so a move of vbias, supply or temperature moves every
threshold with the column current. No offset or gain is trimmed.

The mirror's conversion output is steered by a select input between the
conversion node and a park output, which a diode-connected park sink takes.
The single column ties the select on. An array of columns that share one DAC
and comparator selects one column at a time and parks the others, so their
currents stay settled while they wait. The mirror's cascode gates are driven
by an eight-unit source follower whose reference sits on 5.2 pF, so the gate
charge of a column change settles within the node's reset, and a vbias dip
at a step of every row barely reaches them. This bias costs 16 to 22 uW a
column.

Every block but the row drivers is drawn by a script of its own and
simulated from its extracted layout (section 10 shows the layouts).

The blocks are connected as drawn below.

::

   act[15:0] --> rwl_driver x16 --> rwl[15:0] --+
   wwl[15:0], wbl, wblb -------------------------+--> cim_cell x16, dummy at each end
                                                            |
                                                           rbl
                                                            |
                                          bl_clamp (regulated cascode, standing unit)
                                                            |
                                                           mir
                                                            |
                                 out_mirror (follower-driven cascoded PMOS mirror) --> test_out (tm)
                                                            | conv
                  sar_ctrl --dac[4:0]--> ref_dac (regulated drain) ------------------> node
                     ^                                                                  |
                     +---- cmp <---- sa_latch <---- cur_comp (reset, preamplifier) <----+
                     clkd <-------------------------------------+

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - rwl_driver
     - passes vbias to its row's read word line while act is high
   * - cim_cell
     - 6T storage, a read switch on the weight and a 5/5 read source on rwl
   * - bl_clamp
     - regulated cascode from rbl to mir with the standing unit
   * - out_mirror
     - 36/6 mirror driven by an NMOS follower, conversion and test outputs
   * - ref_dac
     - 31 replica units, a half unit and a standing-current sink on a regulated
       common drain
   * - cur_comp
     - 200 fF integrating node, class-AB reset level, preamplifier and the
       delayed clock clkd
   * - sa_latch
     - StrongARM latch with a set-reset latch
   * - sar_ctrl
     - SAR controller clocked by clkd

2 Conversion
------------

A conversion takes five periods of the 10 MHz clock, one for each bit. For
bit b the controller sets the DAC word to the result so far with bit b clear
and every lower bit set. The DAC then sinks word + 0.5 units, and the latch
tells whether MAC is at least the result plus 2^b. MAC 5, for example, sees
the words 15, 7, 3, 5 and 4 and ends at 00101.

clkd is clk inverted and delayed by t_d, which the comparator's starved delay
stages and their drawn wiring set (Design failures, item 46). t_d is 5.0 to
8.9 ns over the corners and longer at the crossing of ss, 1.62 V and 85 C,
where it is 10.3 ns. These figures come from a design run of the comparator
step bench (``signoff sim signoff/rocmac.toml comp_step`` at the five corners,
and at that crossing with ``--corner ss --at vdd=1.62 --at temp=85``, on
commit d436e47), with the comparator and latch from their extracted layouts
and clkd unloaded, so the controller's load on clkd is not in them. t_d was
not read at the other crossings. The controller's timing constraints take t_d
of up to 11 ns. The controller acts on the rising edge of clkd. The phases of
one period are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 28 18 26

   * - Interval
     - Node
     - Latch
     - Controller
   * - rising edge of clk to falling edge
     - integrates the mirror current less the DAC current for 50 ns
     - precharged
     -
   * - falling edge of clk
     -
     - evaluates, and the set-reset latch keeps the decision
     -
   * - rising edge of clkd (falling edge + t_d)
     - reset starts
     - holds
     - registers the decision and sets the next word
   * - rising edge of clkd to the next rising edge of clk
     - held at the reset level for 50 ns less t_d, under the new word
     - holds
     -

start is sampled at a rising edge of clkd while the controller is idle. That
edge sets the first word (15) and clears done. The following five rising edges
of clkd register bits 4 to 0, and the fifth of them loads the code, returns
the DAC word to 0 and raises done. done therefore rises at the sixth rising
edge of clkd counted from the one that took start. The code is held until the
next conversion ends, while done stays high only until start is taken again.
With start held high the column converts back to back.

3 Pins
------

Every logic input swings from vss to vdd. The benches drive them through
500 ohm with 200 ps edges. The pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 9 22 55

   * - Pin
     - Direction
     - Level
     - Rules
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Power-up is checked by rows startup and startup_mixed, with rst_n low
       until the supply has reached 90 %.
   * - clk
     - input
     - 0 to vdd
     - 10 MHz, 50 % duty.
   * - rst_n
     - input
     - 0 to vdd
     - Asynchronous reset of the controller, active low. It must be held low
       across at least one rising edge of clkd, and at power-up until the
       supply has reached 90 %. The benches release it 45 ns after a rising
       edge of clkd. In reset the DAC word and the code are 0 and done is low.
   * - start
     - input
     - 0 to vdd
     - Sampled at a rising edge of clkd while no conversion runs. The benches
       raise it 50 ns before a falling edge of clk and hold it for one period.
   * - act[15:0]
     - input
     - 0 to vdd
     - Activations. Must be stable from two clock periods before start rises
       until done rises.
   * - wwl[15:0], wbl, wblb
     - input
     - 0 to vdd
     - Write port of the weights. A row is written by a high wwl with wbl and
       wblb complementary, and rows of equal data may be written together.
       The weights must be stable, and no write may run, from two clock
       periods before start rises until done rises.
   * - tm
     - input
     - 0 to vdd
     - Test mode, high enables test_out. Must be stable from two clock
       periods before start rises until done rises.
   * - vbias
     - input
     - 0.57 to 0.66 V (bench bias)
     - Gate voltage of every unit device, from a source of at most 5 kohm.
       Its load is 12.4 to 13.0 pF with the rows idle and 14.6 to 15.9 pF
       with all 16 rows active, and a step of all 16 rows draws 0.83 to
       0.88 pC. The DC load is gate leakage only (below 0.1 nA).
   * - vref_clamp
     - input
     - 0.37 to 0.93 V (bench bias)
     - Gate voltage of the PMOS loads of both auxiliary amplifiers, from a
       pfet diode (W/L 4/2) that carries the auxiliary current of 1.5 uA.
   * - code[4:0]
     - output
     - 0 to vdd
     - Result, valid while done is high and held until the next conversion
       ends. The benches load each bit with 10 fF.
   * - done
     - output
     - 0 to vdd
     - High from the end of a conversion until start is taken again. The
       benches load it with 10 fF.
   * - test_out
     - output
     - 0.3 to 1.0 V
     - Column current less the standing unit (0 to about 16 uA), sourced while
       tm is high into a tester of 1 kohm and 100 pF held at 0.3 to 1.0 V.
       With tm low the pin carries no current. After tm rises the current
       is within 0.5 %FS of its settled value in 0.52 us at MAC 16 and
       0.12 us at MAC 0, set by the tester's own 100 ns (tm_entry bench,
       design run at the five corners).

The vbias figures come from a design run of the vbias_load bench
(``signoff sim signoff/rocmac.toml vbias_load`` at the five corners on commit
8954659, extracted core, other blocks schematic). That bench feeds vbias from
an ideal copy of the bench bias level and reads its current at 100 kHz and
through a step of all rows. The benches make vbias from sixteen
diode-connected read-port replicas fed by 16 uA, which is a source of about
3.6 kohm at tt. Row convert_weak_bias adds 2 kohm to that source, past the
5 kohm of the rule, and every corner still converts MAC 15 and 16 right, with
vbias within 4.1 mV of its idle level at the decisions (Design review, R3-8).
A 5 kohm source and 15.9 pF give a time constant of 80 ns, so the two periods
between act and start are 2.5 time constants. vref_clamp is made by the pfet
diode named above. The vbias and vref_clamp levels in the table are those of
the bench bias at the five corners, and both references belong to the chip's
bias generator, outside the column.

4 Operating conditions
----------------------

Every row holds at the corners in the table below unless its condition names
fewer. Supply spans 1.62 to 1.98 V and temperature -20 to 85 C. The sf and fs
corners are included because the weights are stored in SRAM cells. The kit's
section sf is fast NMOS and slow PMOS (nfet_01v8 moved by -27 mV and
pfet_01v8 by -37 mV), and fs the reverse.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 18 40

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss
     - ss
     - 1.62
     - -20
     - high
   * - ff
     - ff
     - 1.98
     - 85
     - low
   * - sf
     - sf
     - 1.62
     - -20
     - typical
   * - fs
     - fs
     - 1.62
     - 85
     - typical

Mismatch is simulated at tt with fixed seeds, one sample a run. The unit bench
runs 30 samples, the inl and testpin benches 16, and the convert bench 8 at
MAC 15 and 16. The first bench runs 16 samples at every corner. The crossings
of supply, temperature and the passives that the corners leave out are
recorded in Crossings of the specification's ranges.

5 Electrical characteristics
----------------------------

Least and greatest are taken over every corner, MAC value and sample of the
row's condition. Typical is the worst figure at tt without mismatch, and it is
left out where the row has no such figure. The source column gives what was
"Extracted layout" means that every block of the bench comes from its
extracted layout (the core, the mirror, the park sink, the DAC, the
comparator and the latch are drawn), and a list of blocks after it names those
that come from their schematics, the row drivers with estimated wire loads.
The wires between blocks keep their estimated loads. "Schematic" means that
every block of the bench comes from its schematic. "Model" marks a figure of
the real-number model, whose parameters come from block runs at the same
corner on the extracted layout. The controller's rows come from its RTL in Icarus or from its
netlist as routed by the OpenROAD flow. The result is signoff's verdict on the
row in that run, and a miss is printed as a miss.

.. include:: datasheet/characteristics.rst

6 Decision noise
----------------

The noise of one decision is an estimate from a small-signal .noise analysis
about the two states of a decision, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The noise current into the
held node is weighted over the 50 ns integration, the preamplifier is referred
to the node, and the latch's own noise is left out. The bench checks that the
kit's poly resistors make thermal noise and that its weighting integrates white
noise to 1/(2T). Four sigma of the worst estimate must fit in the 0.1 LSB that
the first-transition row leaves to MAC 0 and MAC 1 (Design review, section 5).

.. include:: datasheet/noise.rst

7 Power
-------

Power is measured at tt with a 10 MHz clock, all 16 rows active and every
weight 1, converting MAC 16 back to back with test mode off and the controller
as kit cells. The figure is the mean over two whole conversions. The power
bench feeds the column through a copy of its top level that gives every block
its own supply pin, each fed from vdd through a 0 V source, so the shares add
up to the total. The product netlist is unchanged.

A share is the supply power that a block draws (its current from vdd times
vdd), not the power that it dissipates. The mirror's share therefore includes the column current that the
cells and the clamp sink from mir and the copy that the DAC sinks from the
node, besides the follower and bias branches of the mirror itself. The clamp's
and the DAC's auxiliary amplifiers make up most of the core's and the DAC's
shares. The row drivers draw only leakage in the window, because act is held
and the word lines charge from vbias.

.. include:: datasheet/power.rst

8 Model
-------

The real-number model of the column (SystemVerilog, run in Icarus) follows
the column's equations. Every conducting cell adds its own unit current,
moved by the bitline shift coefficient for each further conducting row, to
the standing current. The mirror multiplies the core current by its gain, the
DAC adds the cells of every set bit to its word-0 current, and the latch
compares the two with the comparator's offset at the falling clock edge. A
model column has its own mismatch, drawn from one seed for every cell, every
DAC cell and the mirror gain.

The model bench takes every parameter from block runs on the netlist of the
corner being signed off, with every drawn block extracted, and compares the model's INL
with the transistors' over the inl bench's sweep. Rows model_agreement and
gain_sigma in section 5 hold its figures. The model is meant for records too
long for the transistors, such as many columns with mismatch. It has no
timing, noise or settling of its own.

.. include:: datasheet/model.rst

9 CI time
---------

The whole of ``.ci/run`` on a clean clone of commit 3c31253, with an empty
HOME, took 1926 s of wall time on an 8-core machine that ran nothing else and
ended with exit 0, about 2 minutes over the 30 minutes that CI aims at. Its
processes used 13218 core-seconds, so a 2-core machine would need some 110
minutes of computation, close to the 120 minutes that CI has. The steer bench,
with four cores and mirrors in three paired transients, takes 2765 of them.
The core time of each bench is listed in the README.

10 Plots
--------

The plots are drawn by ``make datasheet`` from the run that the captions name,
except the pictures of the drawn blocks, which are rendered from their GDS.

.. include:: datasheet/figures.rst

11 Misses and open items
------------------------

The list below is generated from the run and the pending list.

.. include:: datasheet/open.rst

Every part of the specification is built. Row unit_drain_cold stays missed
after three attempts, each kept as a record beside the design failures, and
its effect on INL is 0.002 LSB. Because that row is missed, the column's
sign-off ends in SIGNOFF OPEN, not SIGNOFF PASS, and the column is not signed
off.

Row column_change, a project row of the design review, also stays missed
after three attempts. It concerns the change from one column to another on a
shared node, which the single column never makes, because its sel is tied
high. A column change alone moves the next decisions by a few hundredths of
an LSB, but a step of every row two periods before the first word, as at an
activation-bit change of the array, moves the first decision by 0.1 to 0.18
LSB, because vbias recovers in the DAC at once and in the column later. The
rows of the array (array and array_tt) stand open until the array is built on
transistors.

12 Regeneration
---------------

The tables of sections 5 to 8, the plots and the list of section 11 are
generated by ``scripts/datasheet.py`` from a whole sign-off run. After
``make signoff``, which runs the four drawn blocks' configurations and then
the column's, they are written again by ``make datasheet RUN_NAME="signoff run of commit
abc1234"``, with the commit of that run.
