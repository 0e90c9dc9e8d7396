# Rocmac

Rocmac is one column of a current-mode compute-in-memory array for edge inference on SKY130 (sky130A, 1.8 V devices). Sixteen 8T cells hold one-bit weights. An active row drives its read word line to the unit-bias voltage vbias, and each cell whose weight and activation are both 1 sinks one unit current (1 uA at typical) from the read bitline. A Sackinger-Guggenbuhl regulated cascode holds the bitline at a fixed level, so a cell's current does not depend on how many rows conduct. A cascoded PMOS mirror with a level-shifted input copies the column current to the conversion node and, in test mode, to an analog test pin. A 5-bit SAR loop compares the copy with a reference DAC of replica unit cells and returns the multiply-accumulate value 0 to 16 as a 5-bit code.

Every leaf block is a hand-written SPICE subcircuit on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, MIM capacitors and poly resistors, one block a file in `cells/`. The core and column netlists, whose rows are regular, are typed out by `scripts/type_levels.py`. The SAR controller is synthesisable SystemVerilog in `rtl/`.

## 1 Block diagram

```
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
```

| Block | File | Function |
|---|---|---|
| cim_cell | cells/cim_cell.spice | 6T storage, read switch on the weight, 5/5 read source on rwl |
| rwl_driver | cells/rwl_driver.spice | passes vbias to rwl while act is high |
| bl_clamp | cells/bl_clamp.spice | regulated cascode from rbl to mir, current-limited auxiliary amplifier, standing unit |
| out_mirror | cells/out_mirror.spice | 36/6 mirror devices driven by an NMOS follower, conversion output steered to conv or park by sel, test output and its sink, cascode bias from an eight-unit follower on a filtered reference; drawn by layout/out_mirror.py |
| park_sink | cells/park_sink.spice | diode-connected sink of the parked columns' currents; drawn by layout/park_sink.py |
| ref_dac | cells/ref_dac.spice | 31 replica units, half unit, standing-current sink, regulated common drain; drawn by layout/ref_dac.py |
| cur_comp | cells/cur_comp.spice | 200 fF node, class-AB reset level (hold), preamplifier, t_d delay and clkd; drawn by layout/cur_comp.py |
| sa_latch | cells/sa_latch.spice | StrongARM latch and set-reset latch; drawn by layout/sa_latch.py |
| sar_ctrl | rtl/sar_ctrl.sv | SAR controller clocked by clkd |
| rocmac_core | cells/rocmac_core.spice | 16 cells, 2 dummies, clamp; drawn by layout/rocmac_core.py |
| rocmac_column | cells/rocmac_column.spice | the top level |

A conversion takes five periods of the 10 MHz clock. For bit b the controller sets the DAC word to the result so far with bit b clear and every lower bit set, so the DAC sinks word + 0.5 units and the latch tells whether MAC is at least the result plus 2^b. The node integrates for the high half of each period, the latch decides at the falling edge, and the controller registers the decision on clkd, t_d after it.

The controller takes start only while it is idle, so a start during a conversion is ignored, and done falls when the next start is taken. The result so far is read back from the DAC word by clearing the bits below the trial bit, and no separate result register is kept. Its Icarus testbenches in `benches/sar/` (`make sar`) check every MAC value against a successive-approximation search on the real-number model's currents, on the nominal column and eight mismatched ones, with back-to-back conversions, a start while busy, a reset and a held clock in between, and count the output bits left unknown after reset.

The controller is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd), whose settings, constraints and run script are in `flow/`. The flow times and repairs the slow and fast corners together with a 5 % derate on early and late delays. The slow corner is the ss Liberty at 1.60 V and -40 C and the fast corner the ff Liberty at 1.95 V and -40 C, the kit's nearest to the column's 1.62 to 1.98 V and -20 to 85 C. LVS of the logic is not taken from the flow, because the flow's LVS step fails as installed.

The real-number model (`model/rocmac_model.sv`) follows the column's equations. Each conducting cell adds its own unit current, moved by the bitline shift coefficient for every further conducting row, on top of the standing current. The mirror multiplies the core current by its gain, the DAC adds the cells of each set bit to its word-0 current, and the latch compares the two with the comparator's offset at the falling clock edge. A column gets its own mismatch from one seed, with a draw for every cell, every DAC cell and the mirror gain.

The model bench (`scripts/model_bench.py`, `make model`) takes every parameter from block runs that it makes on the netlist of the corner being signed off, with every drawn block extracted. The mismatch runs switch the kit's mismatch on with the corner's fixed seed and draw several copies of a block in one deck. It then runs the inl deck's sweep on the transistors and prints the largest INL difference between the model and the transistors, and the gain-error sigma of 200 model columns with fixed seeds.

The block runs and the parameters that each gives are listed below.

| Block run | Parameters |
|---|---|
| extracted core swept over MAC 0 to 16, mir held | istand_ua, iunit_ua and bl_shift_coef, from a fit of iunit * n * (1 + bl_shift_coef * n) |
| four extracted cores, one row at a time, mismatch on | unit_sigma, the relative sigma of the 64 cell currents |
| extracted mirror input swept from 1 to 17 uA | mirror_gain and mirror_offset_ua, from a line fit |
| sixteen extracted mirrors at 1 and 17 uA, mismatch on | mirror_sigma, the relative sigma of the conversion gain |
| extracted DAC at words 0 to 23 | dac_base_ua (half unit and the output's replica sink) and dac_unit0_ua to dac_unit4_ua |
| eight extracted DACs at words 0 to 16, mismatch on | dac_sigma, pooled from the groups' deviations weighted by their size |
| extracted comparator and latch, bisection over strobes in the column's inl sweep | offset_ua, shared by the model and the transistors' INL |

### 1.1 Array sequencer

The sequencer (`rtl/seq_ctrl.sv`) runs the four-column array of section 9 of the architecture, in which four columns share one DAC, comparator and controller. It is synthesisable SystemVerilog clocked by clkd. For each activation bit, most significant first, it drives every row with that bit, waits two periods for the rows and vbias to settle, and then converts the four columns one after another with the SAR sequence of sar_ctrl. Exactly one column select is high at any time, so one mirror is on the shared node and three are parked. After each conversion the column's accumulator is doubled and the code is added, so a column's result for A-bit activations is the sum over b of 2^b times the MAC of bit b (0 to 240 for A = 4). In weighted-sum mode the four columns hold the bit slices of a 4-bit weight, and the result is the sum over c of 2^c times column c's result, with column 3 counted as -8 when wsigned is high.

The ports are listed below. act, abits, wsum and wsigned are registered when start is taken, so a change during a sequence does not reach it.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clkd, the conversion clock inverted and delayed by t_d |
| rst_n | input | 1 | asynchronous reset, active low, to idle with sel[0] high and every other output low |
| start | input | 1 | starts a sequence at a rising clkd while idle, and is ignored while a sequence runs |
| cmp | input | 1 | latch decision, registered at each rising clkd |
| act[15:0][3:0] | input | 64 | act[r][k] is bit k of row r's activation. A-bit activations use bits A-1 to 0 |
| abits[1:0] | input | 2 | activation width less one |
| wsum | input | 1 | weighted-sum mode |
| wsigned | input | 1 | column 3 counted as -8 in the weighted sum |
| rows[15:0] | output | 16 | the activation bit under conversion, to the row drivers, low while idle |
| dac[4:0] | output | 5 | DAC word, 0 while idle and while the rows settle |
| sel[3:0] | output | 4 | column selects, exactly one high, sel[0] while idle |
| result[3:0][7:0] | output | 32 | result[c] is column c's result. In weighted-sum mode result[1:0] holds the sum as one 16-bit word: the 12-bit sum (0 to 3600) zero-extended when wsigned is low, the 12-bit two's complement sum (-1920 to 1680) sign-extended when wsigned is high, and result[3:2] is 0. Held until the next sequence ends |
| done | output | 1 | high while the results are valid, from the end of a sequence until the next start is taken |

The sequence is counted in rising clkd edges from the one that takes start (edge 0). Each activation bit takes a slot of 22 edges, given below for the first slot. The select changes only at the edge that registers a column's last decision, which also starts the node's reset, and the next column's first word is set on that same edge, so no idle edge falls between columns.

| Edge | Action |
|---|---|
| 0 | inputs registered, rows set to the most significant activation bit, done falls |
| 1 | rows and vbias settle |
| 2 | first word of column 0 (01111) |
| 3 to 6 | decisions of bits 4 to 1 of column 0, each with the next word |
| 7, 12, 17 | last decision of columns 0, 1 and 2, the next column selected and its first word set |
| 22 | last decision of column 3, and either the next activation bit on the rows with column 0 selected and word 0, or the results with done high |

A sequence therefore takes 22 periods for each activation bit: 22, 44, 66 and 88 periods (2.2 to 8.8 us at 10 MHz) for 1- to 4-bit activations. cmp settles only 2 ns before the rising clkd, so it enters the accumulators as bit 0 only and picks one of two weighted sums prepared from registers.

The real-number model of the array (`model/rocmac_array_model.sv`) is built from four instances of the column's model, which read the same plusargs. Each column has its own weights and its own draws of cells and mirror, column 0's DAC and comparator serve the whole array, and the node takes the current of every selected column. The sequencer's Icarus testbench (`benches/seq/`, `make seq`) runs every mode (abits 0 to 3, wsum and wsigned 0 and 1) on weights and activations from fixed seeds, on the nominal array against the exact MAC arithmetic and on four mismatched arrays against a successive-approximation search on the model's own currents. It also runs back-to-back sequences, a start while busy, a change of every registered input during a sequence, a reset in a sequence and a clock held high and low, each at chosen edges of 1- and 4-bit sequences. A monitor checks every output after every rising clkd, exactly one select, select changes only at a column's last decision and no idle edge between columns, and the bench counts the periods from start to done. It prints `failures`, and a reset test prints `unknown_outputs`. The bench runs the model at its default parameters (unit currents of 1 uA, and sigmas of 3 % a cell, 0.6 % a mirror and 3 % a DAC cell), not at values from block runs.

ngspice's Icarus interface passes one 32-bit word for each port, so the cosimulation view goes through a wrapper (`rtl/seq_ctrl_cosim.sv`) that takes the activations as four 16-bit ports, one for each activation bit. `cells/seq_ctrl_cosim.spice` is typed out by `scripts/type_seq_cosim.py` with kit inverters as receivers and drivers and the Liberty pin loads of the synthesised netlist, and its pins follow that netlist (act63 to act0, where act(4r+k) is act[r][k], and result31 to result0). The deck `benches/seq_cosim.sp`, typed out by `scripts/type_seq_cosim_deck.py`, runs three sequences through it at tt with a behavioural stand-in for the comparator and a 50 MHz clock, and prints `bit_errors`, the output bits that differ from the exact MAC arithmetic. Between them the sequences set every activation, result and DAC bit high and low.

The sequencer goes through the same OpenROAD flow as the SAR controller (`flow/run.sh seq_ctrl`, `make seq_flow`), on a 160 x 160 um die with the settings in `flow/seq_ctrl.mk` and the constraints in `flow/seq_ctrl.sdc`. The figures below come from the signoff run of `signoff/rocmac_array.toml` on commit cab2898.

| Figure | Value | Limit |
|---|---|---|
| failures of the Icarus bench (seq_sim) | 0 | at most 0 |
| unknown outputs after reset (seq_sim) | 0 | at most 0 |
| bit errors of the cosimulation at tt (seq_cosim) | 0 | at most 0 |
| worst setup slack, slow and fast Liberty, 5 % derate (seq_flow) | 0.304 ns | at least 0 |
| worst hold slack, slow and fast Liberty, 5 % derate (seq_flow) | 0.205 ns | at least 0 |
| detailed-route violations (seq_flow) | 0 | at most 0 |

The worst setup path ends at a result flip-flop at the slow corner and starts at cmp, whose 2 ns before the edge leave little for the select. The planted fault of the array's configuration, an accumulator doubled after the add instead of before, fails the sequencer's bench. The array's rows on transistors (array and array_tt) stand in the pending list, because the array is not built on transistors yet, so that configuration ends in SIGNOFF OPEN.

That run took 360 core-seconds (seq_sim 23, seq_cosim 149, seq_flow 188). The SAR controller's flow was run again after its script learned to take the design, and gave the same figures as before (0.669 ns, 0.280 ns and no violation). Neither the whole CI nor the column's configuration was run again for the sequencer. The column's model is unchanged, and sar_bench still prints failures = 0 and unknown_outputs = 0.

## 2 Results

The tables below are signoff's `spec/table.md` from the `signoff run` of every configuration inside `.ci/run` on a clean clone of commit 3c31253 (2026-12-26, 8 cores, empty HOME). Every block but the row drivers is drawn by its script in `layout/`, passes DRC and LVS in its own configuration, and is simulated from its extracted layout in every bench that includes it: the core, the mirror, the park sink, the DAC, the comparator and the latch. The row drivers stay schematic with estimated wire loads, and so do the wires between blocks, which is why signoff marks most of the column's rows "on the schematic". The rows model_agreement and gain_sigma come from the real-number model, whose parameters are taken from block runs on the extracted layout. The SAR rows come from the controller's RTL in Icarus and from its netlist as routed by the OpenROAD flow. The datasheet (`doc/datasheet.rst`) gives the same rows with their least, typical and greatest values and their sources.

Each drawn block's own configuration ended in SIGNOFF PASS (drc, lvs, pex, its row, and the planted layout faults of the core and the mirror). Their rows are listed below, one table a configuration.

The core (16 cells, the dummies and the clamp) (rocmac_core):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline shift between MAC 0 and MAC 16 on the extracted core, held by its own clamp | at most 10 | 1.9061 | mV | fs | 1.4591 | 1.9061 | met |

The mirror and park sink (rocmac_mirror):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-pin current against the input current, relative to its MAC-0 reading, pin at 0.3 to 1.0 V through 1 kohm and 100 pF, extracted mirror alone | at most 2 | 0.081903 | %FS | fs | 0.026904 | 0.081903 | met |

The DAC (rocmac_dac):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the regulated common drain, worse of words 0 and 23, extracted DAC alone | at least 55 | 69.661 | deg | ff | 69.661 | 73.628 | met |

The comparator and latch (rocmac_compare):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong decisions after steps from -15.5 and +7.5 units to within half a unit, extracted comparator and latch | at most 0 | 0 |  | tt | 0 | 0 | met |

The column's configuration ended in SIGNOFF OPEN, with 46 of 48 spec items met and all four planted faults caught. The two missed rows, unit_drain_cold and column_change, are on the pending list as out of reach after three attempts each. Rows after the SAR rows are the project's own, from the design review (doc/design_review.rst). Mismatch rows run 16 fixed-seed samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error of the whole column, every MAC value, weights written and read through the column | at most 0 | 0 | LSB | tt mac=0 | 0 | 0 | met on the schematic |
| Code error of the whole column at MAC 0, 1, 5, 10, 15 and 16, every corner | at most 0 | 0 | LSB | tt mac=0 | 0 | 0 | met on the schematic |
| INL over MAC 0 to 16, untrimmed, column with the extracted core | at most 0.5 | 0.048418 | LSB | ff | 0.021066 | 0.048418 | met on the schematic |
| INL at typical, column with the extracted core (stretch) | at most 0.25 | 0.030551 | LSB | tt | 0.030551 | 0.030551 | met on the schematic (stretch) |
| Bitline shift between MAC 0 and MAC 16, extracted core | at most 10 | 1.9684 | mV | fs | 1.514 | 1.9684 | met on the schematic |
| Clamp loop phase margin at MAC 0, loaded with the extracted bitline | at least 55 | 82.058 | deg | ff | 82.058 | 83.4 | met on the schematic |
| Clamp loop phase margin at MAC 16, loaded with the extracted bitline | at least 55 | 92.438 | deg | ss | 92.438 | 93.145 | met on the schematic |
| Phase margin of the mirror's level-shifted input loop, worse of MAC 0 and MAC 16 | at least 55 | 63.634 | deg | ff | 63.634 | 67.755 | met on the schematic |
| Phase margin of the DAC drain's regulated cascode, worse of words 0 and 23 | at least 55 | 69.666 | deg | ff | 69.666 | 73.644 | met on the schematic |
| Power-up with all rows active: supply at 90 % to a settled bitline and a right code | at most 2 | 1.1077 | us | fs | 1.0812 | 1.1077 | met on the schematic |
| Unit-current mismatch sigma over mean, mismatch run at typical | at most 0.03 | 0.010798 |  | tt, sigma/mean of 30 samples | 0.010798 | 0.010798 | met on the schematic |
| First-transition error, largest over corners and mismatch samples | at most 0.4 | 0.16317 | LSB | fs sample 4 | 0.012797 | 0.16317 | met on the schematic |
| Test-pin current against column current, relative to its MAC-0 reading, pin at 0.3 to 1.0 V through 1 kohm and 100 pF | at most 2 | 0.080866 | %FS | fs | 0.026187 | 0.080866 | met on the schematic |
| Power at a 10 MHz clock with all 16 rows active, logic included | at most 230 | 163.64 | uW | tt | 163.64 | 163.64 | met on the schematic |
| Largest INL difference between the model and the transistors over MAC 0 to 16 | at most 0.2 | 0.0025698 | LSB | tt | 0.0025698 | 0.0025698 | met on the schematic |
| Column-to-column gain-error sigma over 200 model columns (stretch) | at most 1 | 0.62172 | % | tt | 0.62172 | 0.62172 | met on the schematic (stretch) |
| Self-checking bench of the SAR controller around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed SAR controller, slow and fast Liberty, 5 % derate | at least 0 | 0.669 | ns | tt | 0.669 | 0.669 | met |
| Worst hold slack of the routed SAR controller, slow and fast Liberty, 5 % derate | at least 0 | 0.28 | ns | tt | 0.28 | 0.28 | met |
| Detailed-route violations of the SAR controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| Code error at MAC 7, 8, 9, 11 and 12, close decisions after a railed trial, every corner | at most 0 | 0 | LSB | tt mac=7 | 0 | 0 | met on the schematic |
| Code error with the weight write ending and tm falling or rising exactly two periods before start | at most 0 | 0 | LSB | tt mac=15 tm0=0 | 0 | 0 | met on the schematic |
| Code error with 2 kohm added to the bench's 3.6 kohm vbias source, past the pin rule's 5 kohm | at most 0 | 0 | LSB | tt mac=15 rsource=2k | 0 | 0 | met on the schematic |
| DAC word between the end of reset and start, controller reset as on the chip | at most 0 | 0 |  | tt mac=0 | 0 | 0 | met on the schematic |
| DAC word between the end of the power-up reset and start | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Node minus reset level at each release of a trial within half a unit, after railed trials | at most 10 | 2.743 | mV | ss mac=8 | 0.4445 | 2.743 | met on the schematic |
| DAC common drain minus rbl over words 0 to 23 | at most 5 | 1.8959 | mV | ss | 0.77013 | 1.8959 | met on the schematic |
| mir - rbl less the clamp cascode's VDSsat at MAC 16 | at least 150 | 253.36 | mV | sf | 253.36 | 293.67 | met on the schematic |
| Unit current at rbl + 50 mV against rbl | at most 0.3 | 0.28119 | % | ff | 0.25869 | 0.28119 | met on the schematic |
| Unit current at rbl + 50 mV against rbl, cold corners | at most 0.3 | 0.33344 | % | sf | 0.31331 | 0.33344 | missed on the schematic |
| Wrong decisions of the comparator and latch after steps from -7.5, -15.5 and +3.5 units to within half a unit | at most 0 | 0 |  | tt | 0 | 0 | met |
| Node minus reset level at the release into a trial within half a unit, comparator and latch alone | at most 10 | 2.1915 | mV | ss | 0.453 | 2.1915 | met |
| Input-referred rms noise of one decision over the 50 ns integration, estimated from .noise, worse of MAC 0 and MAC 16 | at most 0.025 | 0.015662 | LSB | ff | 0.014211 | 0.015662 | met on the schematic |
| Test-pin current 5 us after tm rises against its settled value, tester on a 1.0 V pin | at most 0.5 | 0.00025237 | %FS | sf mac=16 | 5.6718e-08 | 0.00025237 | met on the schematic |
| Node at each of the five decisions against the run with the select held, after a column change and after a step of all rows | at most 0.02 | 0.18535 | LSB | ss mac=16 | 0.0098652 | 0.18535 | missed on the schematic |
| Node minus reset level at each release into a trial within half a unit, after a column change and after a step of all rows | at most 10 | 3.4509 | mV | ss mac=16 | 0.46152 | 3.4509 | met on the schematic |
| Wrong decisions in the held, swapped and row-step runs, five trials each | at most 0 | 0 |  | tt mac=1 | 0 | 0 | met on the schematic |
| Park cascode's VDS less its VDSsat with the park sink carrying three parked columns, 6 to 51 units | at least 0 | 404.38 | mV | fs mac=16 | 404.38 | 877.05 | met on the schematic |
| Least VSD less VSDsat of the mirror's input, conversion and cascode devices at MAC 0 and 16, input cascode at MAC 16 only | at least 55 | 58.43 | mV | sf | 58.43 | 106.82 | met on the schematic |
| Comparator bias current within 10 % of its level, from 90 % supply, supply ramp of 10 us | at most 0.9 | 0.0082383 | us | sf ramp=10u | 0.00072163 | 0.0082383 | met on the schematic |
| Code error at MAC 16 after supply ramps of 10 us and 1 ms with the clock held | at most 0 | 0 | LSB | tt ramp=10u | 0 | 0 | met on the schematic |
| Comparator bias current within 10 % of its level, from 90 % supply, after a dip to 1.0 V for 1 us | at most 0.9 | 0.72313 | us | sf dip=1 | 0.00029439 | 0.72313 | met on the schematic |
| Code error at MAC 16 after a supply dip to 1.0 V for 1 us with the clock held | at most 0 | 0 | LSB | tt dip=1 | 0 | 0 | met on the schematic |
| Comparator bias current at 1.55 V against its value at 1.62 V, clock held, no current into the node | at most 2 | 1.7468 | % | ss | 1.2499 | 1.7468 | met |
| Power-up with mixed weights and activations (MAC 8) to a settled bitline and a right code | at most 2 | 1.0681 | us | fs | 1.0493 | 1.0681 | met on the schematic |
| INL over MAC 0 to 16 in every one of 16 fixed-seed mismatch samples | at most 0.5 | 0.18948 | LSB | tt sample 4 | 0.043784 | 0.18948 | met on the schematic |
| Sigma of the column-to-DAC gain error at full scale over 16 fixed-seed samples | at most 0.7 | 0.5994 | % | tt, sigma of 16 samples | 0.5994 | 0.5994 | met on the schematic |
| Test-pin error in every one of 16 fixed-seed mismatch samples | at most 2 | 0.615 | %FS | tt sample 12 | 0.074759 | 0.615 | met on the schematic |
| Code error at MAC 15 and 16 in every one of 16 fixed-seed mismatch samples | at most 0 | 0 | LSB | tt mac=15 sample 1 | 0 | 0 | met on the schematic |

The array's configuration (rocmac_array) ended in SIGNOFF OPEN, with its planted sequencer fault caught. Its rows on transistors, array and array_tt, stand on the pending list because the array is not built on transistors yet; every sequencer row is met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest result error of the four columns, 1- and 4-bit activations, weights written and read through the array | at most 0 |  |  |  |  |  | not measured |
| Largest result error of the four columns, 1-bit activations, four different MAC values, every corner | at most 0 |  |  |  |  |  | not measured |
| Self-checking bench of the sequencer around the model, every mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast Liberty, 5 % derate | at least 0 | 0.304 | ns | tt | 0.304 | 0.304 | met |
| Worst hold slack of the routed sequencer, slow and fast Liberty, 5 % derate | at least 0 | 0.205 | ns | tt | 0.205 | 0.205 | met |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Result and output bits of the sequencer's d_cosim view that differ from the deck's, three sequences | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

Rows that are not met stand in `signoff/pending`, which CI prints, and every part of the specification is built. The one row of the specification that is measured and missed is unit_drain_cold, the unit current's sensitivity to its drain at the cold corners (0.333 % against 0.3 %, worth 0.002 LSB of INL). Three attempts at it are kept in `doc/attempts/` and described in the design failures (entry 39), and the row carries them as out of reach. The project row column_change of the design review is missed too and carries three attempts (design failures, entry 72). It concerns the change from one column to another on the shared node of the array, which the single column never makes because its sel is tied high: a column change alone moves the next decisions by a few hundredths of an LSB, but a step of every row two periods before the first word moves the first decision by about 0.1 to 0.18 LSB, because vbias recovers in the DAC at once and in the column later.

The drawn blocks are shown below, each rendered from its GDS by `make picture`.

| Core | Mirror | DAC | Comparator | Latch | Park sink |
|---|---|---|---|---|---|
| ![Drawn core](doc/rocmac_core.png) | ![Drawn mirror](doc/out_mirror.png) | ![Drawn DAC](doc/ref_dac.png) | ![Drawn comparator](doc/cur_comp.png) | ![Drawn latch](doc/sa_latch.png) | ![Drawn park sink](doc/park_sink.png) |

## 3 Use

Two commands build and check everything from source:

| Command | What it does |
|---|---|
| `make` | builds the Icarus models and kit-cell netlists of the controller and the sequencer, then converts every MAC value at tt on the whole column and prints MAC against code |
| `make check` | installs pytest and matplotlib at the versions pinned in `requirements.txt`, runs the tests in `tests/`, draws every block, then `signoff run` on the drawn blocks' configurations (`rocmac_core`, `rocmac_mirror`, `rocmac_dac`, `rocmac_compare`), on the column's (`rocmac`) and on the array's (`rocmac_array`) |
| `make layout` | draws every block that has a script in `layout/` into `build/layout/BLOCK.gds`; `make picture` also renders `doc/BLOCK.png` |
| `make model` | runs the model bench at tt: the block runs, the column's INL sweep and the model in Icarus; about 80 s on one core |
| `make sar` | runs the controller's self-checking bench and its reset test in Icarus and prints `failures` and `unknown_outputs`; a few seconds |
| `make seq` | runs the sequencer's self-checking bench and its reset test in Icarus and prints `failures` and `unknown_outputs`; about 23 s on one core |
| `make mismatch SEED=7` | runs inl and testpin at tt, ss and ff and first and convert (MAC 15 and 16) at tt on 16 samples of another draw, and writes `doc/mismatch.rst` with the verdicts that `signoff sim` prints; outside CI, 712 s on 8 cores (commit 1364731) |
| `make crossings` | runs the loop, inl, unit, comp_step and first benches at the crossings of supply, temperature and passives that the locked corners leave out, and writes `doc/crossings.rst` with the verdicts that `signoff sim` prints; outside CI, 222 s on 8 cores (commit c635347), two cores a crossing |
| `make flow` | places and routes the SAR controller with the kit's stock OpenROAD flow in `build/flow/sar_ctrl/` and prints its worst setup and hold slack and its route violations; about 80 s on two cores |
| `make seq_flow` | does the same for the sequencer in `build/flow/seq_ctrl/`; about 3 minutes on two cores |
| `make datasheet RUN_NAME="signoff run of commit abc1234"` | installs matplotlib at its pinned version, then draws the plots and writes the tables of `doc/datasheet.rst` into `doc/datasheet/` from the run in `build/signoff/rocmac` and `build/signoff/rocmac_core` (another with `RUN=`), named as given |

`.ci/run` prints the open items, calls `make check` and prints the core time of each bench. The tools come with the machine image: ngspice 45, Icarus Verilog 13, Yosys with read_slang, Magic and netgen, KLayout, OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`. `make deps` installs pytest and matplotlib at the versions pinned in `requirements.txt`.

`signoff` is the project's sign-off tool and is needed to run the benches; it is installed on the machine, not in this repository. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the column is not signed off yet.

## 4 CI time

The tables below give the time of each bench in `.ci/run` on a clean clone of commit 3c31253 with an empty HOME and CI=true, on an 8-core machine that ran nothing else (`scripts/bench_times.py`). It ended with exit 0, SIGNOFF PASS for the four drawn blocks and SIGNOFF OPEN for the column and the array, in 1926 s of wall time, about 2 minutes over the 30 minutes that CI aims at. Its processes used 13218 core-seconds of user and system time, 12406 of them in the column's benches, so a 2-core machine would need some 110 minutes of computation alone, too close to CI's 120 to be safe there. Every deck and the model bench run on one thread, and the flows (sar_flow, seq_flow) on two. Against the CI run of commit 2cf0605 (8856 core-seconds, 1233 s), the steer bench adds most: it now runs four cores and four mirrors through three paired transients of 1.05 us (184 s a run against 10 s), and the power, startup and first benches grew with the mirror's cascode bias and the comparator's larger bias devices. The figures of section 2 come from this run.

rocmac_core:

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| core_shift | 5 | 4 | 0.9 |
| all | 5 | 4 | |

rocmac_mirror:

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| mirror_testpin | 5 | 61 | 12.2 |
| all | 5 | 61 | |

rocmac_dac:

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| dac_loop | 5 | 9 | 1.9 |
| all | 5 | 9 | |

rocmac_compare:

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| compare_step | 5 | 40 | 8.1 |
| all | 5 | 40 | |

rocmac:

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| comp_step | 5 | 30 | 6.1 |
| comp_supply | 5 | 7 | 1.4 |
| convert | 103 | 2917 | 28.3 |
| convert_late | 20 | 661 | 33.1 |
| first | 80 | 2380 | 29.8 |
| headroom | 2 | 2 | 0.9 |
| inl | 21 | 920 | 43.8 |
| loop | 5 | 56 | 11.2 |
| mirror_margin | 5 | 8 | 1.6 |
| model | 1 | 95 | 94.6 |
| noise | 5 | 91 | 18.2 |
| power | 1 | 143 | 143.0 |
| powerup | 15 | 699 | 46.6 |
| sar_flow | 1 | 67 | 67.3 |
| sar_sim | 1 | 3 | 2.6 |
| startup | 5 | 329 | 65.8 |
| startup_mixed | 5 | 274 | 54.8 |
| steer | 15 | 2765 | 184.3 |
| testpin | 21 | 915 | 43.5 |
| tm_entry | 10 | 35 | 3.5 |
| unit | 34 | 10 | 0.3 |
| all | 360 | 12406 | |

rocmac_array:

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| seq_cosim | 1 | 91 | 90.5 |
| seq_flow | 1 | 147 | 147.5 |
| seq_sim | 1 | 21 | 21.1 |
| all | 3 | 259 | |

## 5 Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the two levels above |
| layout/ | one klayout.db script a drawn block, the primitives they share (`canvas.py`), and the script that renders a block's picture |
| rtl/ | the SAR controller, the array sequencer and its cosimulation wrapper, their synthesis script and make rules |
| flow/ | settings, constraints and run script of the controller's and the sequencer's OpenROAD flows |
| benches/ | ngspice decks, one a bench; `benches/lib/` holds the bench bias generator, shared stimulus and the power bench's copy of the column with a supply pin per block, `benches/model/` the model bench's block decks, `benches/sar/` the controller's Icarus testbenches, `benches/seq/` the sequencer's |
| model/ | the real-number models of the column and of the four-column array, and the column's Icarus bench |
| meas/ | Python measurement of the inl bench, the model's parameters and figures, the controller's flow reports, and the readers of run logs and run folders behind the datasheet |
| tests/ | pytest tests of `meas/` and `scripts/crossings.py`, with their inputs in `tests/cases/`; `tests/faults/` holds the planted faults |
| scripts/ | generators of the row stimulus, the sweeps, the levels, the controller's SPICE, the sequencer's cosimulation view and deck, the model bench, the crossing runs, the datasheet's plots and tables, and report helpers |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| doc/ | the datasheet (`doc/datasheet.rst`), design review, design failures, the crossing record, the mismatch record of another draw (`doc/mismatch.rst`) and the drawn blocks' pictures; `doc/attempts/` keeps the three attempts at row unit_drain_cold as patches |
| doc/datasheet/ | the datasheet's plots and tables, generated by `make datasheet` |
