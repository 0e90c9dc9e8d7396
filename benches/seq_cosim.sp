Rocmac sequencer cosimulation: every port bit of the d_cosim view at tt
* ============================================================================
* seq_cosim.sp   Sequencer ports through ngspice and Icarus
* ============================================================================

* Typed out by scripts/type_seq_cosim_deck.py, which also computes the
* expected words from the exact MAC arithmetic.

* The clock runs at 50 MHz to keep the transient short. The logic has no
* timing in Icarus beyond the view's 300 ps, and the kit inverters
* settle within a few hundred ps.

.include cells/seq_ctrl_cosim.spice

* ngspice reads a node named after a parameter (vdd) as that parameter
* where it stands past about the hundredth node of an instance, so the
* supply node has another name.
vsupply supply 0 {vdd}

* clock, reset and start
* rst_n starts high and falls after time zero, so that the cosimulated
* logic sees the edge, and stays low across the rising edges at 10 and 30 ns.
vclk   clk_s   0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
rclk   clk_s   clk   500
vrst   rst_n   0 pwl(0 {vdd} 2n {vdd} 2.2n 0 45n 0 45.2n {vdd})
vstart start 0 pwl( 0 0 55n 0 55.2n {vdd} 75n {vdd} 75.2n 0
+ 1855n 0 1855.2n {vdd} 1875n {vdd} 1875.2n 0 3655n 0 3655.2n {vdd} 3675n {vdd} 3675.2n 0 )

* inputs of each sequence, applied during the one before
vabits1 abits1 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vabits0 abits0 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vwsum wsum 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vwsigned wsigned 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact63 act63 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact62 act62 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {0*vdd})
vact61 act61 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact60 act60 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact59 act59 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact58 act58 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact57 act57 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact56 act56 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact55 act55 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact54 act54 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact53 act53 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact52 act52 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact51 act51 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact50 act50 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {0*vdd})
vact49 act49 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact48 act48 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact47 act47 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact46 act46 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact45 act45 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact44 act44 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact43 act43 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact42 act42 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact41 act41 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact40 act40 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact39 act39 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact38 act38 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact37 act37 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact36 act36 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact35 act35 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact34 act34 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {0*vdd})
vact33 act33 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact32 act32 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact31 act31 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact30 act30 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {0*vdd})
vact29 act29 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {0*vdd})
vact28 act28 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact27 act27 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact26 act26 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact25 act25 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact24 act24 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact23 act23 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact22 act22 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact21 act21 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact20 act20 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact19 act19 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact18 act18 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact17 act17 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact16 act16 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact15 act15 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact14 act14 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact13 act13 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact12 act12 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {0*vdd})
vact11 act11 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact10 act10 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact9 act9 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact8 act8 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact7 act7 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {0*vdd})
vact6 act6 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact5 act5 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact4 act4 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})
vact3 act3 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact2 act2 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact1 act1 0 pwl(0 {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 1900n {1*vdd} 1900.2n {1*vdd})
vact0 act0 0 pwl(0 {1*vdd} 100n {1*vdd} 100.2n {0*vdd} 1900n {0*vdd} 1900.2n {1*vdd})

* stand-in comparator
* Each column's MAC is counted from the rows on its own weights, the
* selected columns' MAC is compared with the DAC word plus half a unit, and
* cmp follows at once. The word and the rows change only after a rising
* edge, so cmp is steady at the next one.
bcolumn0 column0 0 v = (1 + tanh(40 * (v(rows0) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows1) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows2) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows3) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows4) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows5) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows6) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows7) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows8) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows9) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows10) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows11) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows12) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows13) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows14) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows15) / {vdd} - 0.5))) / 2
bcolumn1 column1 0 v = (1 + tanh(40 * (v(rows0) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows1) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows2) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows3) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows5) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows6) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows7) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows8) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows9) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows10) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows12) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows13) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows14) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows15) / {vdd} - 0.5))) / 2
bcolumn2 column2 0 v = (1 + tanh(40 * (v(rows0) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows1) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows2) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows3) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows4) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows5) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows6) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows7) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows8) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows9) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows10) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows11) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows12) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows13) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows14) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows15) / {vdd} - 0.5))) / 2
bcolumn3 column3 0 v = (1 + tanh(40 * (v(rows0) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows1) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows2) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows3) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows4) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows5) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows6) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows7) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows8) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows9) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows10) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows11) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows12) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows13) / {vdd} - 0.5))) / 2 + (1 + tanh(40 * (v(rows14) / {vdd} - 0.5))) / 2
+ + (1 + tanh(40 * (v(rows15) / {vdd} - 0.5))) / 2
bmac mac 0 v = (1 + tanh(40 * (v(sel0) / {vdd} - 0.5))) / 2 * v(column0)
+ + (1 + tanh(40 * (v(sel1) / {vdd} - 0.5))) / 2 * v(column1)
+ + (1 + tanh(40 * (v(sel2) / {vdd} - 0.5))) / 2 * v(column2)
+ + (1 + tanh(40 * (v(sel3) / {vdd} - 0.5))) / 2 * v(column3)
bword word 0 v = 1 * (1 + tanh(40 * (v(dac0) / {vdd} - 0.5))) / 2
+ + 2 * (1 + tanh(40 * (v(dac1) / {vdd} - 0.5))) / 2
+ + 4 * (1 + tanh(40 * (v(dac2) / {vdd} - 0.5))) / 2
+ + 8 * (1 + tanh(40 * (v(dac3) / {vdd} - 0.5))) / 2
+ + 16 * (1 + tanh(40 * (v(dac4) / {vdd} - 0.5))) / 2
bcmp cmp_s 0 v = {vdd} * (1 + tanh(20 * (v(mac) - v(word) - 0.5))) / 2
rcmp cmp_s cmp 500

* sequencer
xseq clk rst_n start cmp act63 act62 act61 act60 act59 act58 act57 act56 act55 act54 act53 act52
+ act51 act50 act49 act48 act47 act46 act45 act44 act43 act42 act41 act40 act39 act38 act37 act36
+ act35 act34 act33 act32 act31 act30 act29 act28 act27 act26 act25 act24 act23 act22 act21 act20
+ act19 act18 act17 act16 act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3
+ act2 act1 act0 abits1 abits0 wsum wsigned rows15 rows14 rows13 rows12 rows11 rows10 rows9 rows8
+ rows7 rows6 rows5 rows4 rows3 rows2 rows1 rows0 dac4 dac3 dac2 dac1 dac0 sel3 sel2 sel1 sel0
+ result31 result30 result29 result28 result27 result26 result25 result24 result23 result22 result21
+ result20 result19 result18 result17 result16 result15 result14 result13 result12 result11 result10
+ result9 result8 result7 result6 result5 result4 result3 result2 result1 result0 done supply 0
+ seq_ctrl

.control
save v(supply) v(rows15) v(rows14) v(rows13) v(rows12) v(rows11) v(rows10) v(rows9) v(rows8)
+ v(rows7) v(rows6) v(rows5) v(rows4) v(rows3) v(rows2) v(rows1) v(rows0) v(dac4) v(dac3) v(dac2)
+ v(dac1) v(dac0) v(sel3) v(sel2) v(sel1) v(sel0) v(result31) v(result30) v(result29) v(result28)
+ v(result27) v(result26) v(result25) v(result24) v(result23) v(result22) v(result21) v(result20)
+ v(result19) v(result18) v(result17) v(result16) v(result15) v(result14) v(result13) v(result12)
+ v(result11) v(result10) v(result9) v(result8) v(result7) v(result6) v(result5) v(result4)
+ v(result3) v(result2) v(result1) v(result0) v(done)
tran 1n 4130n
meas tran level find v(supply) at=5n
let half = level / 2
let bit_errors = 0

* rows
compose rows_times values 102n 542n 982n 1422n 1842n 1902n 2342n 2782n 3222n 3642n 3702n 4122n
compose rows_words values 0 57318 25552 25773 0 65535 19989 64093 30528 0 39415 0
let check = 0
while check < length(rows_times)
  let tcheck = rows_times[check]
  let expected = rows_words[check]
  let weight = 32768
  foreach name rows15 rows14 rows13 rows12 rows11 rows10 rows9 rows8 rows7 rows6 rows5 rows4 rows3
+ rows2 rows1 rows0
    meas tran level find v($name) at=$&tcheck
    let wanted = floor(expected / weight) - 2 * floor(expected / (2 * weight))
    if (level gt half) ne wanted
      let bit_errors = bit_errors + 1
      echo bit error: $name at $&tcheck
    end
    let weight = weight / 2
  end
  let check = check + 1
end

* sel
compose sel_times values 162n 262n 362n 462n 602n 702n 802n 902n 1042n 1142n 1242n 1342n 1482n 1582n
+ 1682n 1782n 1842n 1962n 2062n 2162n 2262n 2402n 2502n 2602n 2702n 2842n 2942n 3042n 3142n 3282n
+ 3382n 3482n 3582n 3642n 3762n 3862n 3962n 4062n 4122n
compose sel_words values 1 2 4 8 1 2 4 8 1 2 4 8 1 2 4 8 1 1 2 4 8 1 2 4 8 1 2 4 8 1 2 4 8 1 1 2 4 8
+ 1
let check = 0
while check < length(sel_times)
  let tcheck = sel_times[check]
  let expected = sel_words[check]
  let weight = 8
  foreach name sel3 sel2 sel1 sel0
    meas tran level find v($name) at=$&tcheck
    let wanted = floor(expected / weight) - 2 * floor(expected / (2 * weight))
    if (level gt half) ne wanted
      let bit_errors = bit_errors + 1
      echo bit error: $name at $&tcheck
    end
    let weight = weight / 2
  end
  let check = check + 1
end

* dac
compose dac_times values 122n 142n 162n 182n 202n 1842n 1922n 1942n 1962n 1982n 2002n 3642n 3722n
+ 3742n 3762n 3782n 3802n 4122n
compose dac_words values 15 7 3 1 0 0 15 23 19 17 16 0 15 7 11 9 10 0
let check = 0
while check < length(dac_times)
  let tcheck = dac_times[check]
  let expected = dac_words[check]
  let weight = 16
  foreach name dac4 dac3 dac2 dac1 dac0
    meas tran level find v($name) at=$&tcheck
    let wanted = floor(expected / weight) - 2 * floor(expected / (2 * weight))
    if (level gt half) ne wanted
      let bit_errors = bit_errors + 1
      echo bit error: $name at $&tcheck
    end
    let weight = weight / 2
  end
  let check = check + 1
end

* result
compose result_times values 1842n 3642n 4122n
compose result_words values 1179009094 3115949497 65521
let check = 0
while check < length(result_times)
  let tcheck = result_times[check]
  let expected = result_words[check]
  let weight = 2147483648
  foreach name result31 result30 result29 result28 result27 result26 result25 result24 result23
+ result22 result21 result20 result19 result18 result17 result16 result15 result14 result13 result12
+ result11 result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0
    meas tran level find v($name) at=$&tcheck
    let wanted = floor(expected / weight) - 2 * floor(expected / (2 * weight))
    if (level gt half) ne wanted
      let bit_errors = bit_errors + 1
      echo bit error: $name at $&tcheck
    end
    let weight = weight / 2
  end
  let check = check + 1
end

* done
compose done_times values 282n 1842n 2082n 3642n 3882n 4122n
compose done_words values 0 1 0 1 0 1
let check = 0
while check < length(done_times)
  let tcheck = done_times[check]
  let expected = done_words[check]
  let weight = 1
  foreach name done
    meas tran level find v($name) at=$&tcheck
    let wanted = floor(expected / weight) - 2 * floor(expected / (2 * weight))
    if (level gt half) ne wanted
      let bit_errors = bit_errors + 1
      echo bit error: $name at $&tcheck
    end
    let weight = weight / 2
  end
  let check = check + 1
end

print bit_errors
.endc
.end
