# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.

## Bias stuck near zero at ss_cold
The beta multiplier sat at 0.3 uA at ss_cold. Its pfet_01v8 mirrors needed about 1.3 V, and the start-up
device between the PMOS and NMOS gates held both gates together. The mirrors are now pfet_01v8_lvt and the
start-up device pulls the PMOS gates to vss.

## Loop gain and bandwidth low at ss_hot
A 12/0.18 stage 1 pair ran at gm/Id 8.3, which gave a loop gain of 15 and 233 MHz at ss_hot. The pair is now
24/0.18, with a loop gain of about 18 and 294 MHz there.

## Stage 1 tail near triode at ss_hot
The DAC current through Rf pulls the input common mode about 20 mV below the output common mode, and the
stage 1 tail sat only 47 mV above its saturation voltage at ss_hot. The stage 2 load drop was lowered to 0.46 V,
which gives 86 mV.

## Figure printed from an aborted run
The start-up bench printed started = 0 after its transient had aborted, which reads as a design result. The
figure is now computed from the measurement, so an aborted run prints nothing and fails.

## DAC bias not settled when calibration starts
In the first chain run the calibration ended at code 0 with 0.9 mV left at tt. The DAC reference diode was a
single unit at 0.32 uA, and it took over 4 us to charge the 63 sink gates (about 2 pF) after power-up, so the
search ran with no trim current. The reference now runs 32 units in parallel at 10 uA, and settles about
100 ns after the supply ramp at tt.

## Comparator offset of 11 mV and hysteresis
The first StrongARM showed an 11 mV systematic offset and a hysteresis after each decision. The SR latch
loaded the two internal nodes differently depending on its stored state. Two buffer inverters a side now sit
between the StrongARM and the latch.

## Comparator offset sigma of 3.4 mV
The NMOS latch's mismatch reached the input at 0.41 V per V, because the input pair ran at a high overdrive.
A weak tail, a wider pair and a larger latch bring that share to 0.16 V per V, and the sigma to about 1.5 mV.

## Current through a metastable latch while disabled
At the operating point the SR latch sat half-way and drew 28 uA. A low cmp_en now also clears the latch, so
cmp reads 0 while the comparator is disabled. sar_cal samples cmp only while cmp_en is high.

## No decision at ss_cold
With a standard PMOS latch, Vtn plus |Vtp| comes close to the 1.62 V supply at ss_cold and the latch had
almost no gain, so a 1 uV input gave no decision within 10 ns. The PMOS latch is now pfet_01v8_lvt.

## Glitch on cmp
Both StrongARM outputs dipped below the buffer threshold for a moment and cmp glitched. The lvt latch and
first buffers with a low threshold removed it.

## Bit errors at ss_hot from the sampling instant
The first whole sign-off run counted 10 wrong bits at ss_hot. The bit-error check sampled at the input's bit
centres, and at ss_hot the amplifier's output lags its input by about 0.9 ns, so the samples fell on the
output's edges. The check now samples at the output's own bit centres, found from the median lag of its zero
crossings, as a receiver's clock recovery would. The eye there is open by about 145 mV at ss_hot.

## Tails in triode at the hot, low-resistance crossings
At ss and fs, 1.62 V, 85 C with the resistors and capacitors low, the stage 1 tail sat at 0.15 to 0.18 V
against a saturation voltage of 0.25 V, and both CMFB loops fell to 15 to 18 degrees of margin. The beta
multiplier's current goes as 1/(mu R^2), so every load drop went as 1/(mu R) and grew by 45% from ss_cold
to that crossing, pulling both common modes down. The beta multiplier now biases a Vgs reference, and a
follower holds that Vgs across a resistor of the load's unit width, so the core current goes as Vgs/R and
each drop as a near-threshold Vgs. The tails are 20% wider and the stage 2 drop is 0.42 V. The least
saturation margin over 60 crossings is now 60 mV (levels bench, `make crossings`).

## Bias shunt resistor with several operating points
A first try put a resistor across the beta multiplier's diode, so that most of its current went as Vgs/R.
With 75% of the current in the shunt the multiplier found operating points from 1 to 280 uA across the
corners. The shunt was dropped for the follower above, which leaves the beta multiplier as it was.

## Vgs/R follower out of saturation at 1.62 V, -40 C
With a standard nfet_01v8 as the Vgs reference, the follower's gate sat one lvt Vgs above 0.8 V and its
drain one PMOS Vsg below the supply, and at ss, 1.62 V, -40 C both the follower and its current source left
saturation. The reference device is now lvt, which brings the follower's source to about 0.55 V, and the
follower and its PMOS diode are wider.

## Bandwidth at ss_hot down to 274 MHz
Under the Vgs/R law the core current at ss_hot is 18% below its typical value, against 9% under the beta
multiplier, so stage 1's gm fell while Rf is at its highest there. Stage 1 now runs 13% more current at the
same 0.5 V drop and Cc is 1.5 pF, which brought ss_hot to 301 MHz and the main loop at ff_cold to 59
degrees. Taking half of the bias unit from the beta multiplier gained only 6 MHz and cost 75 mV of tail
headroom, so it was not kept. Rf went from 1.72 to 1.75 kOhm to hold the transimpedance above 68.5 dBohm at
the cold, low-resistance crossings.

## Stage 2 loads unequal
Three of the four stage 2 load units kept their old length (9.34 um) when RL2 was cut to 553 Ohm, so outp
and outn saw different loads. LVS passed, because it compares the two units in parallel as one device. The
mismatch was found while drawing the core. All four are 8.44 um, and a unit test now holds every device whose
comment says it matches another to the same model and sizes.

## Extracted lane four to five times slower
The first sign-off run on the extracted core took 10 minutes for one chain run and 3 minutes for each of
the 40 calibration runs, against 2 minutes and 40 s on the schematic. Magic lists each finger as its own
device, so the core grew from about 30 devices to about 200. tools/merge_fingers.py joins the parallel fingers
of each device back into one instance with its finger count and summed junctions, and the lane simulates
that netlist. Bandwidth at ss_hot is 288 MHz on either netlist.

## Magic commands hidden by script procedures
The first layout script defined procedures named snap and port. The device generators call Magic's own snap,
so they wrote empty cells, and `port make` stopped working. The procedures are now on_grid and port_label.
The script also empties build/layout first, because a rebuild had read stale device cells from the last run.

## DRC and LVS faults in the first drawn core
Two via2 pads of one net were 0.115 um apart (met2.2), metal3 on a CMFB output came within 1.34 um of its MIM
(capm.11, capm.2b), two sense resistor rings were 0.21 um apart (difftap.3) and a via2 landed too close to a Cc
plate (capm.8). LVS found a stage 2 tail finger off the nbias trunk and the cm1 route ending at the stage 2
sense column. Each was mended in the script, and the six estimated wire capacitors left the schematic because
the extraction replaces them.

## Planted start-up fault no longer applied
After the finger counts went into beta_bias.sp, the start-up fault's patch no longer applied, which sign-off
would have counted as a fault not caught. The patch was made again against the new file.

## Vgs/R loop with 18 to 27 degrees of margin
The follower loop that holds the Vgs reference across its resistor was first built without compensation.
Broken at the reference device's gate, it crossed unity near the pole that 1/gm of the follower makes with that
gate, and had 18 to 27 degrees of margin over 12 corners and crossings. A 0.8 pF MIM at the high-impedance node
between the reference device and the follower makes the dominant pole, which gives 73 to 79 degrees. The loop
now comes out to the ports vx and vxg, so that the loop bench measures it as the own row pm_bias.

## Model node responses 0.31 dB off with node capacitances alone
The first model bench gave each node one capacitance to ground, fitted from the current that the model's
conductances leave over at that node in the extracted lane's AC run. At ss_hot the model's vi/vo came out
0.31 dB below the lane's at 100 MHz, over the 0.3 dB that the model must meet before its HD3 is compared.
The leftover at the stage 1 output looked like 494 fF below 20 MHz and 188 fF from 0.3 to 1 GHz, which is
what a capacitor to the opposite output does: its current grows with the stage 2 gain and falls with it.
The model now carries the two pair gate-drain bridges (c_in_mid, c_mid_out) beside the node capacitances,
and all five are fitted together to the lane's vi, vm and vo from 20 MHz to 1 GHz. The worst ratio error at
the four corners is now 0.23 dB (vm/vo at 300 MHz, ss_cold).

## Model too slow in Icarus
The first model solved its 4 x 4 Newton step with arrays and general elimination and took 10 s for 200 ns at
a 10 ps step. Icarus spends its time on array indexing, so the step now eliminates the input node and the
Cc state by hand, leaving a 2 x 2 system in scalar variables, and predicts each step linearly from the last
two. The same run takes 2.3 s with the same figures.

## Routed sar_cal failing the SAR bench's edge checks
The first gate-level run of the SAR bench's cases on the routed netlist counted 146 failures: every reset
state and every rise of cmp_en and done seemed one falling edge late. The testbench read the outputs 1 ps
after each edge, before the cell delays of the netlist (0.1 ns a cell) had passed, while the RTL moves them at
the edge itself. It now reads them 2 ns after the edge or reset that moves them, and the routed netlist passes
all 48 cases, as the RTL does.

## Stock flow hung in synthesis
The first whole CI run with the flow bench stopped in synthesis: Yosys waited on the pipe from its ABC
process, and ABC waited on the pipe from Yosys, both idle, until the run was stopped. It hung again under
`signoff sim` in the clean clone, but not when the script ran from build/flow. Yosys's ABC hangs when the
TMPDIR name is long, and under a sign-off run folder ours was about 60 characters. flow/sar_cal.sh now points
TMPDIR at a short link in /tmp to the run's own tmp folder, so the files still stay in the run, and the same
`signoff sim` finished in about two minutes.

## Planted five-decision fault no longer applied
After sar_cal gained the swap search, tests/test_sar_bench.py failed because the five-decision fault's patch
no longer applied to the new sar_cal.sv, which sign-off would have counted as a fault not caught. The patch
was made again against the new file with the same slip (each search ends when the trial reaches bit 1), and
its note now says what that does in each mode.

## Model extraction deck without the swap port
When the comparator gained its swap port, the lane deck of the model extraction (LANE_PINS in
tools/tia_fit.py) still placed grunion_rx with the old port list, so the model bench could not have run.
This was found by reading the deck, not by a failed run. The deck now ties swap low, and a run of the model
bench at tt passed afterwards.

## SAR bench past its time limit
With 100 calibrations, half of them with two searches, the SAR bench's Icarus run took 198 s at the model's
100 ps step, and the whole bench at tt took 5 min 21 s, longer than the 5 minutes it was given in
grunion.toml. At 250 ps the same run takes 75 s and prints the same codes and residuals to the microvolt, as
it does at 1 ns, because each decision comes 10 ns after its code and the loop settles in a few ns. The bench
now runs at 250 ps, and its limit is 10 minutes.

## Chip testbench stopped at time 0
Once the model stops on an unknown input, a testbench that wired sar_cal straight to the model stopped at
time 0 with cmp_en unknown. With rst_n driven low at time 0, sar_cal's flops take their reset values later
in time 0 than the model's first check, and with rst_n low from its declaration they take them only at the
first falling clock edge. The model now starts at the first time step at which every logic input is known
and stops if one is still unknown at KNOWN_BY_PS (1 us), so the eye testbench no longer holds sar_cal's
outputs while rst_n is low.

## Model start never found with every input known
The first version of that start waited while $isunknown of the concatenation of clk, cmp_en, swap and trim
was true, and it waited until the bound with every input known. Icarus 13 returns 1 for a concatenation of 1-bit and 6-bit
operands whatever their values, while it gives the right answer for each operand alone. The model tests each
input on its own, and the power-up tests check the step at which it starts.

## DAC reference probe on a new node
The first chain run with the DAC replica failed its operating point with a singular matrix at
xdut.xlane.xbias.ndac. ndac is a port of beta_bias, so the flattened net is xdut.xlane.ndac, and an element
that names the inner path of a port creates a new node that nothing drives. The replica's gate copy now
reads xdut.xlane.ndac.

## Output reversed by an input overload
A DC sweep of the differential input at ss_hot peaked at 537 mV at 160 uA, crossed zero at 595 uA and
reached -410 mV at 2 mA, with inp at 5.2 V and inn at -0.83 V. The input current could only leave the core
through the outputs while CMFB2 holds the stage 2 tail, so outp - outn = RL2 (I_T2 - 2I) reverses at half
the tail current whatever sits across Rf. Anti-parallel lvt diodes from inp to inn now return the current
between the inputs, and the overload bench holds the output, the pins and the recovery in own rows.

## Input clamp too small for the fold-back
With 10 um diodes the ss_hot output fell to 289 mV at 2 mA, 54% of its peak (schematic). Once stage 2 is
fully switched the output is its peak times 1 - Vc/(Rf I_T2), where Vc is the clamp drop, so only a lower
drop at 2 mA helps. The diodes are 24 um wide, about 0.96 V at ss_hot, which gives 64%.

## Clamp bandwidth cost higher once drawn
On the schematic the 24 um clamp cost 9.6 MHz at ss_hot; on the extracted core it cost 14.4 MHz (288.3 to
273.9 MHz). Extraction puts 9.6 fF between inp and inn, because in a diode-connected device every source
strip faces a drain strip of the other input, about 0.15 fF per um of finger whatever the finger count. Metal1
on only part of each strip takes a third of that away but leaves local interconnect carrying the clamp
current, which a capacitance-only extraction does not see, so it was not used. A 20 um clamp kept 276 MHz
but took inp to 1.982 V at the edge of the 2 mA pulse at ff_cold, so the clamp stays at 24 um.

## Output above the supply after an overload pulse at ff_cold
After the 2 mA, 30 ns pulse outp reaches 2.07 V at ff_cold, where the supply is 1.98 V, about 0.5 ns after
the pulse ends. Under overload stage 1 is fully switched and both of its outputs sit about 0.5 V from their
balanced level. When the input collapses they swing back at the stage 1 slew rate, and Cc carries that
swing into a stage 2 output whose pair device is still off. The core without the clamp does the same after
a 500 uA pulse (2.07 V); with the clamp the output sits at +0.45 V during the overload instead of reversed,
so the step starts higher. On the schematic a second diode pair across the stage 1 outputs (16 and 40 um)
only brought it to 2.00 and 1.99 V, and a weaker input clamp lowers the output under overload but the step
grows to match. Nothing in the clamp mends it.

## Keep-alive sinks on the stage 2 outputs
At the 2.062 V peak RL2 carries about 150 uA from outp into vdd, so a sink on each output must take that
and more. Sinks of ten bias units a side (194 uA at tt, 246 uA at ff_cold) were tried in two ways on the
schematic, with the overload bench at ff_cold and ss_hot. Taken from the fixed part of the stage 2 tail (57
down to 37 units), they left the supply current as it was and brought outp to 1.976 V, but the fold-back fell
from 64% to 49% at ss_hot. Under overload the pair still switches all that is left of its tail, and the sinks
load both outputs alike, so the output during overload shrinks with the pair current. Added to the full
tail, with RL2 cut to 438 Ohm to hold the output common mode, they cost 0.39 mA at tt and 0.49 mA at
ff_cold, close to a fifth of the limiting amplifier's budget, and outp still reached 1.994 V. Neither was
kept.

## Stage 1 shunt gated by the outputs
A device across the stage 1 outputs with its gate on the stage 2 output of the same side (outp for the
device from midp to midn) turns on harder as outp rises. At 20 um it brought outp only to 1.994 V on the
schematic at ff_cold. During the pulse outp sits about 0.8 V above the low stage 1 output, which is too little
gate drive, and stage 1 still swung 0.74 V of its 1.0 V. It was not kept.

## Stage 1 limit gated by the inputs
The overshoot is now mended at its cause, stage 1 switching fully during the overload. Two nfet_01v8_lvt sit
across the stage 1 outputs, xlimp from midp to midn with its gate on inp and xlimn its mirror on inn. In
normal operation each gate is about 70 mV above its source, against a threshold of 0.6 V or more with body
effect, so they carry under a nanoampere at every locked corner. An overload that drives inp 0.4 V up and midn
0.5 V down turns xlimp on, and during the 2 mA pulse at ff_cold stage 1 swings 0.56 V instead of 1.0 V, so the
return that Cc carries into outp is smaller. The output during overload, set by the switched stage 2, stays
as it was (fold-back 63.9% at ss_hot). On the schematic at ff_cold outp peaked at 1.993, 1.967 and 1.957 V for
devices of 4, 10 and 18 um, and 1.919 V at 80 um. A wider device buys little, because the devices let go as
soon as the inputs fall at the end of the pulse while stage 1 is still switched. The core keeps 18 um in 3 um
fingers, which sit in the stage 1 pair's first row. On the extracted core at ff_cold outp peaks at 1.956 V and
the output difference at 0.743 V instead of 0.916 V; the row's figure is 1.960 V, from inp at the start of the
pulse (1.961 V once the crossbar switches were widened). The limit costs 3.5 MHz at ss_hot (270.6 MHz) and 1.2 degrees of main-loop margin at ff_cold
(54.3 degrees), and no current.

## Comparator slower than the flow's budget for cmp
The flow's SDC gave the comparator and its SR latch 4 ns from the rising clock edge to cmp. The new
comp_delay testbench, with 0.2 mV of input beyond the trip point, measured 4.44 ns at ss_hot (2.93 ns at
tt). At the same time the swap search's rounded mean had put an adder between cmp and trim, and the setup
slack at ss_100C_1v60 had fallen from 1.75 to 0.68 ns, so a larger budget for cmp would have left none. Both
candidate means are now summed from flops and cmp only selects one, and the SDC gives cmp 5 ns, which the
comp_delay row holds at every corner. The setup slack is 1.40 ns with the 5 ns budget.

## Comparator trip point moved by the swap
With 8 um crossbar switches the comp_swap bench found the trip point with swap high up to 1.55 mV away from
the trip point with swap low (schematic, ss_cold, seeds 100010001 to 100010010 of `signoff sim ... comp_swap
--seed 10001`; the same draws at 32 um in the last column below), so half of that stayed in the calibrated
output. The switches carry no DC current, so the difference is dynamic. On the worst draw (a - b = 1.55 mV) a
transient of the comparator alone at its trip point in each state shows the cause: when the tail turns on,
the pair's gate charge pulls gp and gn down together by 72 mV within 0.3 ns, and that common-mode current
flows in through the two conducting switches. Their on-resistances at the operating point were 916 and 902
Ohm with swap low (xsw_pp to gp, xsw_nn to gn) and 904 and 911 Ohm with swap high (xsw_np to gp, xsw_pn to
gn): a gp-minus-gn difference of +13.7 Ohm in one state and -6.7 Ohm in the other, mostly from xsw_pp, whose
threshold sat 8 mV above the others. About 80 uA of common-mode current through those differences moved gp -
gn during the integration by -1.0 mV more with swap low than with swap high (at 0.4 ns after the clock edge),
the size and sign of a - b. The swap cannot cancel it, because each state uses its own two switches.

The resistance difference scales as the threshold mismatch, which falls as the square root of the area, over
the overdrive, times the resistance, which falls as the width: as W^-1.5 at one length. The switches are now
32 um in 8 fingers at the same 0.35 um length, 250 Ohm at ss_cold, and the same draws moved by at most 0.185
mV:

| seed | 8 um, a - b in mV | 32 um, a - b in mV |
|---|---|---|
| 100010001 | 0.435 | 0.055 |
| 100010004 | -1.015 | -0.125 |
| 100010007 | 1.553 | 0.185 |
| 100010008 | -1.245 | -0.145 |

Each of these draws fell by a factor of 7.9 to 8.6, close to the eight that W^-1.5 gives for four times
the width. The wider switches add their channel to the TIA
outputs, but on the extracted core the lane's bandwidth at ss_hot went from 274.1 to 275.3 MHz and pm_main at
ff_cold from 55.5 to 54.7 degrees (`signoff sim signoff/grunion.toml ac --corner ss_hot` and `loop --corner
ff_cold`), so the load was taken as it is instead of a charge reservoir on gp and gn, which would load the
outputs through the switches as well.

## Input pins above the supply at the 1.98 V crossings
Once the overload bench ran in `make crossings` (at commit 02f5965, the design of db417c0),
overload_dc_pin_high and overload_pin_high failed at 26 and 27 of the 60 crossings, every one at the 1.98 V
supply: the
DC sweep took inp to 2.041 V and the pulse to 2.045 V at ss, 85 C, high resistors, and to 1.984 and 1.988 V
at tt, -40 C, low resistors, a corner of crossed.toml. The stage 1 limit does not act here, because the
highest pin is inp at 2 mA and not the overshoot at the end of the pulse. No DC current flows in Rf, so the
inputs sit at the output common mode, which CMFB2 holds at vdd - 0.42 V, and the clamp's drop splits about
it: inp is about 1.56 V plus half of the drop at 2 mA, which is 0.86 V at tt and cold and 0.97 V at ss and
85 C. Holding 1.98 V needs a drop under 0.84 V at every corner. Three attempts on the schematic at ss, 1.98 V,
85 C, high resistors, against 288.0 MHz at ss_hot for the schematic as it is:

| attempt | inp over the DC sweep | inp with the pulse | bandwidth at ss_hot, schematic |
|---|---|---|---|
| the clamp as it is, 24 um | 2.041 V | 2.047 V | 288.0 MHz |
| clamp at 40 um | 2.003 V | 2.010 V | 280.8 MHz |
| clamp at 64 um | 1.9795 V | 1.987 V | 271.1 MHz |
| 24 um clamp with its body on its source, 20 fF of isolated p-well estimated on each input | 1.954 V | 1.963 V | 271.0 MHz |

The body tie removes the 1.1 V of source-body bias that raises the clamp's threshold, but it puts each
device's drain junction between the inputs, where capacitance costs most. On the extracted core the clamp's
cost has been about 1.5 times the schematic's, so any of the three would take the lane from 271.7 MHz at
ss_hot to about 250 MHz or below, against the 250 MHz limit. None was kept, and the four rows stand in
signoff/pending. The pins follow the supply because the output common mode does, so the lasting remedy is in
the common-mode reference, not in the clamp.

## CI past its 30 minutes
The first clean CI run with the comp_swap row and the overload bench in crossed.toml took 37 min 33 s on 8
cores, against 23 min 24 s before. grunion.toml's spec check alone took 26 minutes with every core busy: the
cal bench's 40 runs were 4714 CPU-seconds, the chain's four 1629, comp_swap's 40 1126 and cal_single's 10
1090. The cal and cal_single runs took their time step bound of 50 ps through 1.15 us, and the chain 20 ps
through 1.95 us, while the clock edges and the comparator's regeneration already set the step where it
matters. At 200 ps (cal) and 50 ps (chain) the same seeds gave the same codes, residuals, bit errors,
settling and DAC figures in 45% and 43% less time. residual_single, an own row, now takes 4 seeds in CI and
keeps its 100 in `make montecarlo`, and the unit tests run on every core through pytest-xdist.

## Long DAC input runs in the first drawn DAC
The first drawing put the steering switches in the driver column, so inp and inn ran about 55 um to the
axis. Magic's extraction gave them 13.6 and 14.3 fF, 5.5 fF of it between the two, against the 1 fF that the
schematic had estimated. The switches now sit in a mirrored row under the DAC's top edge, each drain rising
straight to a short strap, and the inputs carry 3.45 fF each with 0.01 fF between them.

## Systematic offset of the first drawn comparator
The first drawn comparator had 0.70 mV of offset with no mismatch. It was mirrored about its axis except
where the cross-coupled outputs swap tracks, and there outn ran wholly on metal 3 and outp on metal 2. The
extraction gave clkg 0.073 fF more to outn than to outp, from the clock branches beside the metal 3 jog, and
outp 0.08 fF more to ground. On the schematic 0.1 fF from clkg to outn moves the trip point by 2.2 mV and
1 fF from outp to ground by -4.1 mV. Now a short metal 3 bridge carries one net over the other, both nets
carry the same via pads, and grounded metal 3 on both sides shields the crossing from the clock. The offset
is -0.06 mV at tt on the extraction.

## Drawn comparator past its 5 ns budget
On its extraction the comparator took 5.65 ns from the clock edge to cmp at ss_hot, against 4.37 ns for the
schematic. Capacitors added one group at a time to the schematic at the extracted values gave 0.24 ns for
dinp and dinn (12.4 fF each against 1 fF estimated), 0.23 ns for the latch outputs (10.5 fF against 1 fF)
and 0.08 ns for the tail and clock, and the rest is the buffers and the SR latch. A 2 um tail brought the
delay to 4.46 ns but doubled the pair's gate current through the crossbar, so the comp_swap error reached
0.295 mV at ss_cold against 0.3 mV, and 1.5 um left 4.84 ns. The latch nMOS are now 4/0.5 instead of 4/1,
which gives 4.49 ns at ss_hot with the tail as it was. Their threshold mismatch reaches the input at about
0.57 mV instead of 0.4 mV, and the offset sigma at ss_cold went from 1.37 to 1.48 mV over the same ten seeds.

## Bias drawing against DRC and LVS
The first drafts of the drawn bias shorted ndac to vss, because the DAC reference's metal 1 sheet was sized
from the wrong strip of its 16-row array. Metal 1 on three sides of that array's ring overlapped contacts at
its corners (mcon and ct.2), the sheet stood closer than the wide-metal spacing to the strips, risers of pg
and ng from the two rows stood 0.6 um apart on metal 3, and a gate bar ended 0.01 um into a diode drain. The
sheet is now sized from the outermost strip and kept 0.36 um from the strips, sources run on metal 2 to the
bottom rail only, each net's risers share one line, and gate bars reach over the outer strips.

## Planted faults no longer caught once a block is drawn
The start-up and crossed-bits faults patch the bias's and the DAC's schematics. Once the lane simulates the
extracted blocks, a patch of the schematic alone changes nothing that is simulated. Each patch now carries
the same slip into the block's layout script as well (the kick gate strapped to the release gate, which is
on ng, and the trim3 and trim4 pins labelled on each other's tracks), so layout and schematic still agree in
LVS and the lane's row sees the fault. The faults build with `make extract`.

## Lane macro against LVS
The first macro shorted vdd to vss, because both supply spines were metal 4 and every vss stub crossed the
vdd spine. The vdd spine is now metal 5. The feedback wires then did not reach the outputs: a via4 drawn at
the 0.8 um cut size gave no cut in the GDS, because Magic draws a contact with its enclosure, and a via4
painted over a via3 is cut away by it. A via4 is now drawn 1.18 um and steps aside from its via3 on metal 4.
The core's vss port is labelled on metal 2 with no metal 3 above it, so a metal 3 strap alone was open until
a via2 joined it, and the comparator's vdd label sits on a metal 2 strap under its vss metal 3 strap, so a
via3 there shorted the supplies. The comparator's vdd is now taken up outside the block.
