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
| out_mirror | cells/out_mirror.spice | mirror input driven by an NMOS follower, conversion and test outputs, test-pin sink |
| ref_dac | cells/ref_dac.spice | 31 replica units, half unit, standing-current sink, regulated common drain |
| cur_comp | cells/cur_comp.spice | 200 fF node, class-AB reset level, preamplifier, t_d delay and clkd |
| sa_latch | cells/sa_latch.spice | StrongARM latch and set-reset latch |
| sar_ctrl | rtl/sar_ctrl.sv | SAR controller clocked by clkd |
| rocmac_core | cells/rocmac_core.spice | 16 cells, 2 dummies, clamp; drawn by layout/rocmac_core.py |
| rocmac_column | cells/rocmac_column.spice | the top level |

A conversion takes five periods of the 10 MHz clock. For bit b the controller sets the DAC word to the result so far with bit b clear and every lower bit set, so the DAC sinks word + 0.5 units and the latch tells whether MAC is at least the result plus 2^b. The node integrates for the high half of each period, the latch decides at the falling edge, and the controller registers the decision on clkd, t_d after it.

## 2 Results

The table below is signoff's `spec/table.md` from `signoff run signoff/rocmac.toml` of 2026-12-25 on 8 cores, which ended in SIGNOFF OPEN. Every figure in it comes from the schematic netlists, with estimated wire loads; the core is not drawn yet, so no figure comes from an extracted layout, and no figure comes from a model. The last seven rows are the project's own, added from the Design review, sections 2 and 3. The names of the locked rows speak of the extracted core, which their figures do not come from yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error of the whole column, every MAC value, weights written and read through the column | at most 0 | 0 | LSB | tt mac=0 | 0 | 0 | met on the schematic |
| Code error of the whole column at MAC 0, 1, 5, 10, 15 and 16, every corner | at most 0 | 0 | LSB | tt mac=0 | 0 | 0 | met on the schematic |
| INL over MAC 0 to 16, untrimmed, column with the extracted core | at most 0.5 | 0.038949 | LSB | fs | 0.0096895 | 0.038949 | met on the schematic |
| INL at typical, column with the extracted core (stretch) | at most 0.25 | 0.03224 | LSB | tt | 0.03224 | 0.03224 | met on the schematic (stretch) |
| Bitline shift between MAC 0 and MAC 16, extracted core | at most 10 | 1.9534 | mV | fs | 1.4982 | 1.9534 | met on the schematic |
| Clamp loop phase margin at MAC 0, loaded with the extracted bitline | at least 55 | 83.477 | deg | fs | 83.477 | 84.865 | met on the schematic |
| Clamp loop phase margin at MAC 16, loaded with the extracted bitline | at least 55 | 92.661 | deg | ss | 92.661 | 93.466 | met on the schematic |
| Phase margin of the mirror's level-shifted input loop, worse of MAC 0 and MAC 16 | at least 55 | 65.957 | deg | ff | 65.957 | 68.779 | met on the schematic |
| Phase margin of the DAC drain's regulated cascode, worse of words 0 and 23 | at least 55 | 78.466 | deg | ff | 78.466 | 81.46 | met on the schematic |
| Power-up with all rows active: supply at 90 % to a settled bitline and a right code | at most 2 | 1.0975 | us | fs | 1.076 | 1.0975 | met on the schematic |
| Unit-current mismatch sigma over mean, mismatch run at typical | at most 0.03 | 0.010798 |  | tt, sigma/mean of 30 samples | 0.010798 | 0.010798 | met on the schematic |
| First-transition error, largest over corners and mismatch samples | at most 0.4 | 0.11108 | LSB | fs sample 15 | 0.005925 | 0.11108 | met on the schematic |
| Test-pin current against column current, relative to its MAC-0 reading, pin at 0.3 to 1.0 V through 1 kohm and 100 pF | at most 2 | 0.1701 | %FS | ss | 0.085558 | 0.1701 | met on the schematic |
| Power at a 10 MHz clock with all 16 rows active, logic included | at most 230 | 111.46 | uW | tt | 111.46 | 111.46 | met on the schematic |
| Largest INL difference between the model and the transistors over MAC 0 to 16 | at most 0.2 |  | LSB |  |  |  | not measured |
| Column-to-column gain-error sigma over 200 model columns (stretch) | at most 1 |  | % |  |  |  | not measured (stretch) |
| Self-checking bench of the SAR controller around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs left unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed SAR controller, slow and fast Liberty, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed SAR controller, slow and fast Liberty, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the SAR controller | at most 0 |  |  |  |  |  | not measured |
| Code error at MAC 7, 8, 9, 11 and 12, close decisions after a railed trial, every corner | at most 0 | 0 | LSB | tt mac=7 | 0 | 0 | met on the schematic |
| Code error with the weight write and a tm change ending exactly two periods before start | at most 0 | 0 | LSB | tt mac=15 | 0 | 0 | met on the schematic |
| Node minus reset level at each release of a trial within half a unit, after railed trials | at most 10 | 4.245 | mV | ss mac=8 | 0.4688 | 4.245 | met on the schematic |
| DAC common drain minus rbl over words 0 to 23 | at most 5 | 1.8854 | mV | ss | 0.76328 | 1.8854 | met on the schematic |
| mir - rbl less the clamp cascode's VDSsat at MAC 16 | at least 150 | 296.96 | mV | sf | 296.96 | 342.83 | met on the schematic |
| Unit current at rbl + 50 mV against rbl | at most 0.3 | 0.28119 | % | ff | 0.25869 | 0.28119 | met on the schematic |
| Power-up with mixed weights and activations (MAC 8) to a settled bitline and a right code | at most 2 | 1.0669 | us | fs | 1.0493 | 1.0669 | met on the schematic |

Rows that are not met or not built yet stand in `signoff/pending`, which CI prints. The real-number model, the controller's Icarus bench and OpenROAD flow, the drawn core, the planted faults and the datasheet are not built yet.

## 3 Use

Two commands build and check everything from source:

| Command | What it does |
|---|---|
| `make` | builds the controller's Icarus model and its kit-cell netlist, then converts every MAC value at tt on the whole column and prints MAC against code |
| `make check` | installs pytest at the version pinned in `requirements.txt`, runs the tests of `meas/`, then `signoff run signoff/rocmac.toml` |
| `make crossings` | runs the loop, inl, unit, comp_step and first benches at the crossings of supply, temperature and passives that the locked corners leave out, and writes `doc/crossings.rst`; outside CI, about ten minutes on two cores |

`.ci/run` prints the open items, calls `make check` and prints the core time of each bench. The tools come with the machine image: ngspice 45, Icarus Verilog, Yosys with read_slang, and `signoff`.

`signoff` is the project's sign-off tool and is needed to run the benches; it is installed on the machine, not in this repository. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the column is not signed off yet.

## 4 CI time

The table below gives the core time of each bench in the run above (`scripts/bench_times.py`, single-thread runs, 8 cores shared). The whole run took 8.9 minutes of wall time and about 68 core-minutes, which is about 35 minutes on a 2-core machine.

| Bench | Runs | Core-seconds | Seconds a run |
|---|---:|---:|---:|
| convert | 61 | 1371 | 22.5 |
| convert_late | 10 | 273 | 27.3 |
| first | 80 | 1462 | 18.3 |
| inl | 5 | 137 | 27.4 |
| loop | 5 | 28 | 5.5 |
| power | 1 | 100 | 99.7 |
| startup | 5 | 224 | 44.7 |
| startup_mixed | 5 | 299 | 59.8 |
| testpin | 5 | 165 | 33.0 |
| unit | 32 | 10 | 0.3 |
| all | 209 | 4068 | |

## 5 Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the two levels above |
| rtl/ | the SAR controller, its synthesis script and make rules |
| benches/ | ngspice decks, one a bench; `benches/lib/` holds the bench bias generator and shared stimulus |
| meas/ | Python measurement of the inl bench, with tests in tests/ |
| scripts/ | generators of the row stimulus and the controller's SPICE, and report helpers |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| doc/ | design review, design failures and the crossing record |
