Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked cases by hand
from the kit's model parameters and ran no simulation. A second reading of the plan added two cases (9 and
10). Every fix below is in the design. No limit of the specification was eased.

Each serious finding is held by a row of the specification at the corner named. A row that is not met yet
stands in the pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - With the amplifier's bandwidth set equal to the input pole, the MIM Cc is 11% low at ff_cold and one
       non-dominant pole near 1.5 GHz leaves 39 to 43 degrees in the main loop.
     - serious
     - Cc is sized at ff_cold from the three-pole loop for at least 55 degrees (GBW about 0.83 of the input
       pole there), and the non-dominant poles are kept above 4 GHz.
     - row pm_main at ff_cold, bench loop
   * - 2
     - res_high_po is 15% low at the low resistor corner and falls another 3% at -40 C, so Rf is about 17%
       below typical at ff_cold. With a loop gain of 16 to 20 the transimpedance is 67.6 to 68.0 dBohm.
     - serious
     - Rf is about 1.65 kOhm at tt, so that it is about 1.37 kOhm at ff_cold. The loop gain is taken from the
       lvt pairs' own gm/Id and ro. Bandwidth is checked at ss_hot, where Rf is highest.
     - row transimpedance at ff_cold, bench ac
   * - 3
     - In common mode each Miller Cc loads the stage 1 output against the stage 2 output, which CMFB2 holds,
       so the stage 1 output CM node has a pole near 60 to 90 MHz. A plain OTA crosses at 250 to 700 MHz and
       both CMFB loops ring or oscillate.
     - serious
     - Each CMFB amplifier has its own dominant pole, a MIM at its output, for a crossover of 15 to 25 MHz.
       Each loop is measured with the other loops closed.
     - rows pm_cmfb1 and pm_cmfb2 at every corner, bench loop
   * - 4
     - Fixes 1 and 2 lower the loop gain at 100 MHz. At ss_cold the overdrive of stage 1 is smallest and the
       estimated HD3 is -39 dBc.
     - serious
     - Stage 1 has res_high_po source degeneration that keeps its effective overdrive at 0.2 V or more at
       ss_cold. HD3 is budgeted at all four corners.
     - row hd3 at ss_cold, bench hd3
   * - 5
     - The beta multiplier's current goes as 1/(mu R^2), so the load drop is about 0.35 V at ss_cold and
       0.55 V at ss_hot. A standard PMOS diode load then puts the CMFB amplifier's input pair in triode at
       ss_cold.
     - minor
     - The levels table covers ss_cold and ss_hot. The CMFB amplifier loads are pfet_01v8_lvt. The trim range
       is checked at ss_cold, where the step is smallest.
     - rows pm_cmfb1, pm_cmfb2 and trim_range at ss_cold, benches loop and cal
   * - 6
     - A SAR that acts on the rising clock edge samples the decision made two edges earlier. With a +2 mV
       offset it ends at code 48 and leaves -14.5 mV.
     - minor
     - sar_cal samples cmp and updates the code and cmp_en on the falling edge. cmp_en therefore falls while
       the comparator is in reset.
     - rows chain_typical, chain and offset_residual, benches chain and cal
   * - 7
     - A SAR ends on the last code before the comparator trips, so the quantisation residual is one-sided,
       up to a whole step.
     - minor
     - The residual budget carries 1.0 mV of quantisation, 6.0 mV in all against 8 mV.
     - row offset_residual, bench cal
   * - 8
     - The benches as first planned took about 110 CPU minutes, about 70 minutes of CI on 2 cores.
     - minor
     - The cal bench starts from the operating point and ends 100 ns after done, and the comparator's trip
       point is found by bisection on a fixed input.
     - the CI run's own time, recorded with each landing
   * - 9
     - Reset can be released while the bias and the CMFB loops are still starting, or while the far end is
       already sending. The comparator then decides on outputs near the supply, or on data bits of up to
       126 mV against a trim range of about 33 mV, and a wrong code is held until the next reset.
     - serious
     - sar_cal waits 32 clock cycles after reset, longer than the bias, DAC and CMFB settling measured in the
       chain bench, before its first decision. The photodiode current must be zero until done rises, as the
       ports table says. The chain bench releases reset at supply-valid. Light during calibration is a rule
       of use and no circuit catches it.
     - rows chain_typical, chain and the project's own cal_wait (wait margin of at least 100 ns), bench chain
   * - 10
     - At 1.98 V and ff_cold both CMFB amplifier inputs sit near 1.58 V. A five-transistor OTA with an NMOS
       pair cannot bring its output below the pair's source node, near 0.9 V, so it cannot pull the NMOS tail
       gate to the 0.7 V that the tail needs. The loop loses its gain and the stage common mode falls.
     - serious
     - The CMFB amplifier is a current-mirror OTA, whose output reaches one saturation voltage above vss. It
       was built that way from the start, so the five-transistor version was not simulated.
     - the project's own rows cmfb1_level and cmfb2_level (sensed common mode within 10 mV of its reference)
       at every corner, bench levels, and rows pm_cmfb1 and pm_cmfb2

Second review
-------------

After the first cut, its figures were measured at 20 crossings of process, supply, temperature and
passives, and the plan for the drawn core, the model and the logic was read again by a reviewer who had no
part in it. The cases below are the ones that bear on the crossings, the resistor widths, the finger counts,
the layout fault, the model and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 11
     - At ss, 1.62 V, 85 C with the passives low, the stage tails sat 0.03 to 0.07 V inside triode and
       both CMFB loops had 15 to 18 degrees of margin. The beta multiplier's current goes as 1/(mu R^2),
       so each load drop grew as 1/(mu R) and the common modes fell.
     - serious
     - The core current goes as Vgs/R: the beta multiplier biases a near-threshold Vgs reference that a
       follower holds across a resistor of the load's unit width. The tails are 20% wider and the stage 2
       drop is 0.42 V.
     - the project's configuration crossed.toml (rows saturation_margin, pm_main, pm_cmfb1, pm_cmfb2,
       transimpedance, bandwidth, hd3, startup at seven crossings) in the CI run of commit cc1886d, and
       `make crossings` (60 crossings) run at commit 434e2cf
   * - 12
     - res_high_po at widths of 1, 2, 3, 4 and 10 um uses the generic model. Magic draws only the five
       characterised widths, and extraction returns them as the fixed-width devices, so schematic and
       extraction would disagree.
     - serious
     - Every resistor is a fixed-width device. Rf, the loads, the bias resistors and the replica
       references share the 2.85 um width; degeneration and Rz use 5.73 um and the sense resistors 0.69 um.
     - LVS of the drawn core and every row of the lane on the extracted core, CI run of commit cc1886d
   * - 13
     - The models bin by finger width, so a single-finger schematic of a fingered device is about 10% off
       in current.
     - serious
     - Every MOSFET carries its drawn finger count, and the drawn fingers keep the schematic's finger
       width.
     - LVS of the drawn core and every row of the lane on the extracted core, CI run of commit cc1886d
   * - 14
     - A strapped Rf unit cannot fail the bandwidth row, the one row of the core's own configuration, since
       a shorter Rf raises bandwidth. The plan assumed that LVS does not compare resistor bodies, so the
       strap would pass LVS and be caught only by the transimpedance at ff_cold.
     - serious (planted faults)
     - The strap was drawn (tests/faults/rf_unit_strapped.patch) and LVS does catch it: sign-off merges the
       two series Rf units before comparing sizes and finds half the length. The extraction then stops, so
       the lane's transimpedance row cannot run on the faulted core, and the fault sits in the core's
       configuration with LVS as its catch.
     - fault rf_unit_strapped in tia_core.toml, caught by lvs in the CI run of commit cc1886d
   * - 15
     - The plan put Rf both in stage 2's output-related conductance and in the model's linear network. At
       tt the output node carries about 2.53 mS, of which Rf is 0.58 mS, so counted twice it makes stage 2's
       gain 19% low and its share of HD3 about 1.8 dB high, over half of the 3 dB that the model must meet.
     - serious (model_hd3)
     - Rf is in the model once, as the crossed branch (vo + vi)/Rf. The stage 2 sweep holds the stage with
       its CMFB sense resistors only, without Rf. Before HD3 is compared, the model's vi/vo and vm/vo at
       100 and 300 MHz are held to the lane's AC run within 0.3 dB.
     - rows model_hd3, model_node_ratios, model_transimpedance and model_bandwidth at the four corners,
       bench model, in the CI run named in the README
   * - 16
     - The model bench extracts every coefficient again from the netlist it is given, so a planted circuit
       slip moves the model and the transistors together and model_hd3 stays met. hd5_model is a stretch
       row, so no gating row of the model could catch a circuit fault.
     - serious (planted faults)
     - The SAR bench measures the DAC step of each bit and the comparator's offset through the transistors
       and runs sar_cal around the model with them. Two crossed bit drivers (bits 3 and 4) make the code
       non-monotonic, move the measured steps and fail sar_bench.
     - fault dac_bits_crossed, caught by sar_bench, in the CI run named in the README

Third review
------------

Once the specification was built, the lane was read again as built, from its netlists, testbenches and the
waveforms of a whole sign-off run, with cases rerun on the extracted core at held-out seeds and corners, and
the model was used in a chip testbench of its own. The plan for calibration to the LSB, the input clamp, the
drawn blocks and the two modes was then read by one more reviewer who had no part in it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 17
     - The calibration stops at the comparator's offset, not at the LSB. A seed at tt went from 1.33 mV
       untrimmed to 4.24 mV after calibration (4.60 mV at ff_cold). On 40 held-out seeds at tt the rms fell
       only from 2.96 to 1.45 mV, and 8 seeds ended further from zero than they started.
     - serious for the product (the 8 mV limit holds)
     - A crossbar of four pfet_01v8_lvt switches in front of the comparator's pair, and a second search
       with the inputs swapped and the decision inverted. The final code is the rounded mean of the two,
       and the LSB is halved to about 0.45 mV. The residual budget is 1.0 mV.
     - own row residual_swap at the four corners (bench cal) and own row residual_single at tt (bench
       cal_single) in the CI run named in the README, and `make montecarlo` at commit 83ae748
       (doc/montecarlo.md)
   * - 18
     - The search always ends on the side where cmp was last 1, so the residual carries a one-sided bias of
       about half an LSB. With no mismatch a search starts at -0.447 mV and ends at +0.447 mV, and the
       held-out residual mean was +0.78 mV at tt.
     - minor
     - Each search loses half a code on average, so one is added to the sum of the two codes before it is
       halved. Where the corrected mean falls between two codes the lower is taken, which leaves at most
       one LSB, and the budget counts that whole LSB.
     - own row residual_swap and the SAR bench's swap-mode cases (row sar_bench) in the CI run named in the
       README, and the planted fault sar_swap_uninverted, caught by sar_bench
   * - 19
     - Input overload reverses the output. At ss_hot a DC differential sweep peaks at 537 mV at 160 uA,
       crosses zero at 595 uA and reaches -308 mV at 1 mA, and inp reaches 2.18 V at 500 uA.
     - serious for the product (no row of the specification)
     - Two anti-parallel diode-connected nfet_01v8_lvt devices, 24 um each, from inp to inn in the core.
       The output no longer reverses. The pins stay within the supply over the DC sweep, but outp
       rises above it for about 0.4 ns after a 2 mA pulse at ff_cold, which stands pending.
     - own overload rows at the four corners (bench overload) in the CI run named in the README
   * - 20
     - A clamp across Rf cannot help. With lvt diodes across each Rf at ss_hot the output still reversed,
       to -1.59 V at 1.9 mA, with inp at 3.02 V. By KCL outp - outn = RL2 (I_T2 - 2I) whatever sits across
       Rf, so the sign reverses at I_T2/2.
     - serious (the plan as first written)
     - The clamp returns the current between the inputs instead.
     - own overload rows and the bandwidth row at the four corners in the CI run named in the README
   * - 21
     - The mean of two floored codes has no half LSB. A trip point at code 37.9 with no comparator offset
       gives a = b = 37 and leaves 0.9 LSB. In the high range the LSB would double.
     - serious (the plan as first written)
     - The whole LSB is budgeted and the LSB is halved. In the high range the DAC unit current halves
       with Rf, so the output LSB stays the same.
     - own row residual_swap; the high range is not built yet
   * - 22
     - A switch inside Rf at the output common mode: a pfet_01v8 of 1 um at ss_cold and 1.2 V has 15 to
       21 kOhm, and its on-resistance halves over 100 mV.
     - minor
     - The crossbar and the later gain switch are pfet_01v8_lvt, sized at ss_cold and 1.62 V (each
       crossbar switch has about 0.95 kOhm there). The gain switch will sit at the input end of Rf.
     - the comparator rows and the lane's rows on the crossbar; the high range is not built yet
   * - 23
     - A range changed after calibration: a low-range code in the high range doubles the trim and leaves up
       to the whole untrimmed offset.
     - minor
     - gain_hi and la_en will go to sar_cal, and a change restarts the calibration.
     - not built yet (the modes come with the high range and the limiting amplifier)
   * - 24
     - The high range is short of margin with the present Cc. With Rf doubled on the extracted core,
       pm_main was 47.3 degrees at ff_cold, and Cc x1.25 gave 51.3 degrees and 208 MHz at ss_hot.
     - serious for the high range
     - The compensation will switch with the range, and the switch must not cut Rf.
     - not built yet (the high range)
   * - 25
     - CI time undercounted. Swap-mode and high-range calibrations of 40 to 60 s each bring CI to about 150
       to 190 CPU minutes, 30 to 37 minutes on 8 cores.
     - minor
     - The single search runs at tt only, the high range will run 4 seeds a corner, and the rest moves to
       `make montecarlo`. Each landing records its CI time.
     - the CI time in the README
   * - 26
     - Model inputs read X as zero. trim driven X counted as code 0 and the search walked to 63 with done
       high, iin X or unconnected read 0 A, and NaN on iin ran on.
     - minor
     - An unknown or NaN level on a live input (iin, clk, cmp_en, swap, trim) stops the model with an error
       that names it.
     - a test of each input in tests/test_model.py

Fourth review
-------------

After the swap search and the input clamp had landed, the lane was measured on a clean clone, at held-out
seeds and corners, and with the comparator alone in both swap states, and a chip testbench was written
against the model without reading its code. The plan for the next milestones was then read by one more
reviewer who had no part in it, working cases by hand from the netlists and the kit's model cards. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 27
     - The crossbar is not neutral. The comparator alone on 420 Ohm tripped at a pair-referred offset a
       with swap low and b with swap high and the drive reversed; over eight seeds a - b spanned -0.97 to
       +0.95 mV at ss_cold and -0.49 to +0.48 mV at tt. Half of it stays in the output, against 0.2 mV
       budgeted, so the mismatch sweep's worst residual was 0.92 mV, and a held-out seed ended at 0.80 mV
       from 2.69 mV untrimmed.
     - serious for the product (own 1.0 mV row at 0.92 mV)
     - The common-mode current that the pair's gate charge draws when the tail turns on flows through the
       two conducting switches, and their on-resistance mismatch turns it into an offset that each state
       has on its own (doc/failures.md gives the transient). The switches are four times wider, 32 um,
       which divides that mismatch by eight, and the lane's bandwidth at ss_hot went from 274.1 to
       275.3 MHz with them.
     - own row comp_swap (bench comp_swap, 10 seeds at the four corners), own rows residual_swap and
       residual_swap_aim (0.7 mV) in the CI run named in the README, and the comp_swap and cal sweeps of
       doc/montecarlo.md
   * - 28
     - Overload drives a pin above the supply. At ff_cold after the 2 mA, 30 ns pulse inp and inn swing
       past each other, the output difference overshoots to 916 mV and outp reaches 2.062 V for 0.4 ns; at a
       held-out fast crossing at 1.98 V, cold, with low resistors the DC sweep reaches 1.982 V.
     - serious for the product (own row pending)
     - A limit on how far stage 1 is driven: two nfet_01v8_lvt across the stage 1 outputs with their gates
       on the inputs, off in normal operation, which turn on when an overload drives a pin past the stage 1
       output. Stage 1 swings 0.56 V instead of 1.0 V during the pulse, so Cc carries less into the stage 2
       output that is off. It draws no current, and costs 3.6 MHz at ss_hot and 1.2 degrees of pm_main at
       ff_cold on the extracted core. It does not mend the held-out crossing: there the highest pin is inp at
       2 mA, the output common mode (vdd - 0.42 V) plus half the clamp's drop, and `make crossings` found it
       above 1.98 V at 26 of the 30 crossings at the 1.98 V supply, up to 2.041 V over the DC sweep. Three
       clamp changes that lower it would each cost the bandwidth row its margin (doc/failures.md), so those
       rows stand pending for crossed.toml and the crossings.
     - own overload rows at the four corners in the CI run named in the README, the overload bench in
       crossed.toml, and `make crossings` as recorded in the datasheet
   * - 29
     - A keep-alive cannot be small. At the 2.062 V peak RL2 carries 148 uA from outp into vdd, so holding
       1.98 V takes about 200 uA a side; as sinks on the outputs that is 0.4 to 0.5 mA at tt out of the
       limiting amplifier's 2.2 mA, and from the stage 2 tail it exceeds CMFB2's steering range.
     - serious for the pin row and for the limiting amplifier's budget
     - Sinks of ten bias units a side were tried and booked on the schematic (doc/failures.md): from the tail
       they cut the fold-back to 49%, and added to it they cost 0.39 mA at tt and still left 1.994 V. No
       keep-alive was kept, so the supply rows carry none, and the stage 1 limit of case 28 holds the pins
       instead.
     - own overload rows and the supply rows in the CI run named in the README
   * - 30
     - The model stopped at time 0 when wired straight to sar_cal. With rst_n low from time 0 it stopped
       with cmp_en unknown, because sar_cal's reset values land later within time 0 than the model's first
       check, and the README asked the integrator for glue logic.
     - minor
     - The model starts at the first time step at which clk, cmp_en, swap and trim are all known, stops if
       one is still unknown 1 us after time 0 or if the run ends before it starts, and stops on an unknown
       input at once after it has started. The README drops the glue.
     - tests/test_model.py, which runs tests/cases/model_sar_tb.sv with rst_n driven low at time 0 and with
       rst_n low from its declaration
   * - 31
     - No row saw the DAC reference settle. cal_wait watches the output at code 32, where the DAC's
       differential current is one unit, and the cal bench starts from the operating point, so ndac
       (about 3 pF) slewing and settling after power-up was never measured.
     - minor
     - The chain bench, which starts from power-up, copies ndac onto a replica unit sink and compares its
       current at the first decision with its value at the end of the run.
     - own row dac_settle (at most 0.3%) at the four corners in the CI run named in the README
   * - 32
     - The macro's abstract would go unchecked. signoff judges a LEF only when the cell carries a lef key,
       and no block had one, so a macro handed over with a wrong size, a pin on another net's metal or
       metal outside every PIN and OBS would pass.
     - minor
     - The LEF that Magic writes for the lane macro is the lef key of signoff/grunion_rx.toml. Its pins sit
       on the boundary in the schematic's order, and the datasheet's pin table is read from it.
     - signoff's lef check in signoff/grunion_rx.toml, in the CI run named in the README
