# Grunion-RX datasheet

Grunion-RX is the analog front end of one lane of an optical-link receiver in SKY130 (sky130A). A fully
differential closed-loop transimpedance amplifier of two resistively loaded stages turns the photodiode
current into a differential voltage, and a clamp between its inputs keeps the output from reversing under
optical overload. After reset, a one-shot calibration measures the output offset with a StrongARM comparator
and cancels it with a 6-bit current-steering trim DAC at the inputs. The search runs twice, the second time
with the comparator's inputs swapped, so that the comparator's own offset cancels. It runs in sar_cal, a
small SystemVerilog block. Every analog device is a 1.8 V device of the kit.

## Block diagram

```
                  +-------------- Rf, res_high_po, crossed ---------------+
                  |                                                       |
 photodiode       |   +----------+  mid  +---------------+  out           |
 inp, inn ->--+---+-->| stage 1  |------>| stage 2       |----+-----------+--> outp, outn
              |   |   | CMFB1    |       | CMFB2, Cc, Rz |    |
      clamp --+   |   +----------+       +---------------+    +--> swap --> strongarm --> cmp ---+
  inp to inn      |                                             clk, cmp_en                    |
                  +<-- trim_dac <-- trim5..trim0 <-- sar_cal <---------------------------------+
                                                     clk, rst_n, cal_swap, done
 beta_bias: Vgs/R current for the tails and the DAC, common-mode references
```

Every analog block (the core, the bias, the trim DAC and the comparator) is drawn in Magic, and every
testbench that holds a block simulates its extracted netlist. The four blocks are also drawn together as one
macro, grunion_rx, whose extraction sets the top level's wire loads and runs the ac testbench on its own.

## Blocks

| block | file | what it is |
|---|---|---|
| tia_stage1 | spice/tia_stage1.sp | lvt NMOS pair, res_high_po loads and source degeneration, split tail |
| tia_stage2 | spice/tia_stage2.sp | lvt NMOS pair, res_high_po loads, split tail |
| cmfb_amp | spice/cmfb_amp.sp | current-mirror OTA with its own dominant-pole MIM |
| tia_core | spice/tia_core.sp, layout/tia_core.tcl | both stages, both CMFB amplifiers, crossed Rf, Miller Cc with Rz, CM sense resistors, the input clamp and the stage 1 limit; drawn in Magic |
| beta_bias | spice/beta_bias.sp, layout/beta_bias.tcl | NMOS beta multiplier with start-up, which biases a Vgs/R current for the tails, the DAC and the CM references; its loop breaks at vx and vxg; drawn in Magic |
| trim_dac | spice/trim_dac.sp, layout/trim_dac.tcl | 6-bit binary NMOS sinks steered to inp or inn, own switch drivers, LSB about 0.45 mV at the output; drawn in Magic |
| strongarm | spice/strongarm.sp, layout/strongarm.tcl | input crossbar of four 32 um pfet_01v8_lvt switches, StrongARM comparator, NAND SR latch, clock gate; drawn in Magic |
| grunion_rx | spice/grunion_rx.sp, layout/grunion_rx.tcl | analog top with the top-level wire loads; grunion_rx_open brings the four loops out for the loop bench; drawn in Magic as the lane macro |
| sar_cal | rtl/sar_cal.sv | 6-bit SAR search once after reset, after a settling wait, run a second time with the comparator inputs swapped |

Every resistor is one of the kit's fixed-width res_high_po devices. Rf, the loads, the bias resistors and the
replica references share the 2.85 um width, so their ratios track. Every MOSFET carries its drawn finger count.

The benches are plain ngspice decks in benches/. The SAR logic runs in them as RTL in Icarus through d_cosim
(rtl/sar_cal_cosim.sv, benches/sar_cosim.inc). Scripts in tools/ turn the waveforms and logs of the chain,
loop, hd3 and levels benches into figures, and tests/ holds their tests and the planted faults. The levels
bench reads each core, bias and DAC device's saturation margin from a one-finger replica biased at that
device's node voltages, and the start-up bench reads the bias current in a buffered copy of its unit,
because extracted devices are renumbered.

## Layout

![grunion_rx layout](grunion_rx_layout.png)

Every analog block is drawn by one Magic script in layout/ from the kit's device generators, and
layout/grunion_rx.tcl places the four blocks and wires them into the lane macro. `make layout` draws them
all into build/layout, and Magic writes the macro's LEF abstract there too. The pictures are made by
tools/layout_png.py from the GDS that `make layout` builds (`make layout-png`).

The macro has the core on its axis, the trim DAC under it and the comparator over it, with the bias on the
left. The DAC's drains rise to the core's inputs as two short mirrored metal 3 straps, and the input pins
drop from there over the DAC to the bottom edge on metal 4. Each feedback resistor's far end meets its
output over the core on metal 5, and the outputs rise on metal 3 beside the comparator to the top edge,
with a mirrored metal 4 jog to the comparator's inputs. The bias nets leave the bias on their own metal 3
columns and cross to their core ports on metal 4, and the common-mode loops close on metal 4 over the core.
The supplies run in two 4 um spines on the left edge, vss on metal 4 and vdd on metal 5, with a stub to
each block, and the code and the comparator's control pins leave on metal 2 on the same edge. The Results
give the macro's size, area and pins from its LEF.

![tia_core layout](tia_core_layout.png)

layout/tia_core.tcl draws the core, 133 x 123 um. The floorplan is mirrored about the vertical axis, with the
inputs and the feedback ports at the bottom and the outputs at the top. From the bottom the rows are the stage
1 loads interleaved with the Rf units, the stage 1 pair, the degeneration resistors, the two tails, the stage
2 pair and the stage 2 loads with Rz. The input clamp sits above the inner Rf units, mirrored like the rest,
and the stage 1 limit's two devices sit at the ends of the stage 1 pair's first row. Both pairs are
common-centroid in two rows (A B over B A) with a dummy finger at each end, and the resistor rows end in
dummies. The Cc MIMs sit mirrored in the top corners, and the two CMFB amplifiers with their MIMs in the side
columns beside the tails. Every tap ring joins the one vss port.

![strongarm layout](strongarm_layout.png)

layout/strongarm.tcl draws the comparator, 35.4 x 49.7 um, mirrored about the axis of its input pair. The
crossbar is one row at the bottom, xsw_pp xsw_pn | xsw_np xsw_nn, so that the two switches that conduct in
each swap state are mirror images. The pair is one row, D A B B A | B A A B D, common-centroid with dummies
at the ends. The latch, the precharge devices and the buffers are mirrored about the same axis, and the tail
is turned so that its two gate contacts face two mirrored branches of the clock. Where the pair's gates,
drains and the latch outputs change sides at the axis, both nets carry the same via pads and the crossing
is shielded from the clock by grounded metal 3. The SR latch, the clock gate and the swap inverters sit in a
logic strip at the top, and the supply straps run up the left edge.

![trim_dac layout](trim_dac_layout.png)

layout/trim_dac.tcl draws the DAC, 112.9 x 44.5 um. Its 63 unit sinks form one array of 7 by 9 with bit 0
at the centre, and every other unit has a partner of the same bit mirrored through the centre, so each bit's
centroid is the centre. The array map spreads each bit from the middle to the rim:

```
5455354
5355453
5454254
5145552
5430345
2555415
4524545
3545535
4535545
```

A ring of 36 tied-off dummies surrounds the array. The steering switches stand in a mirrored row under the
top edge, bit 5 innermost, with the inn switches on the left, and their drivers form a column on the left.

![beta_bias layout](beta_bias_layout.png)

layout/beta_bias.tcl draws the bias, 79.8 x 91.1 um. Its resistors are series units of the core's own load
resistors: the Vgs resistor is 28 units and the stage 2 replica 19 units of the 8.44 um stage 2 load, the
stage 1 replica 13 units of the 15.65 um stage 1 load, and the beta multiplier's resistor two stage 1 units
and one stage 2 unit, so each replica matches its load, ends included. The mirrors are common-centroid rows
of one-finger units, the pg group (xp5 xp1 xp2 xp5 xp5 xp2 xp1 xp5) and the pr group (xp6 xp3 xp6 xp3 xp4
xp3 xp6 xp3 xp6), over the nMOS row with the K = 1 : 4 pair interleaved (xm2 xm2 xm1 xm2 xm2). The 32 DAC
reference units and the MIM stand in a column on the right, by the ports.

## Ports

### Lane, grunion_rx

| port | direction | meaning |
|---|---|---|
| inp, inn | in | photodiode current, into one input and out of the other. The amplifier sets the input common mode, about 1.2 to 1.55 V over the corners. The current must be zero until done rises. |
| outp, outn | out | differential output voltage, about 3.2 mV per uA of differential input at tt, common mode held by CMFB2 (about 1.38 V at tt) |
| clk | in | calibration clock, 1.8 V CMOS. The comparator evaluates while it is high. |
| cmp_en | in, from sar_cal | comparator clock enable. Low holds the comparator and its latch in reset. |
| swap | in, from sar_cal | comparator input crossbar. High hands outp to the comparator's minus input and outn to its plus input. |
| trim5 .. trim0 | in, from sar_cal | trim code with trim5 as its MSB. A larger code pulls the output negative. |
| cmp | out, to sar_cal | latched decision, 1 when the comparator's plus input is above its minus input (outp above outn with swap low), 0 while cmp_en is low |
| vdd, vss | supply | one supply for the whole lane |

### Calibration logic, sar_cal

| port | direction | meaning |
|---|---|---|
| clk | in | the same clock as the lane; every state flop changes on its falling edge |
| rst_n | in | asynchronous reset, active low. Its release passes two falling-edge flops. |
| cmp | in | the comparator's decision, sampled on the falling edge while cmp_en is high |
| cal_swap | in | static. High runs the second search with the comparator inputs swapped, low runs one search. |
| trim[5:0] | out | trim code, 32 (100000) in reset, held after done |
| cmp_en | out | high during the decisions only |
| swap | out | high from the end of the first search until done, with cal_swap high |
| done | out | calibration finished, high until the next reset |

| parameter | default | meaning |
|---|---|---|
| WAIT_CYCLES | 32 | falling clock edges counted after the reset synchroniser before the first decision |
| SWAP_WAIT_CYCLES | 4 | falling clock edges with cmp_en low between the two searches |

## Operating conditions

The supply is 1.62 to 1.98 V and the temperature -40 to 85 C. The photodiode is modelled in every testbench
as a current source with 200 fF on each input, and the clock is fed through 50 Ohm with 100 ps edges. The
specification's four corners are:

| corner | process | vdd, V | temp, C | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal |
| ss_hot | ss | 1.62 | 85 | high |
| ss_cold | ss | 1.62 | -40 | high |
| ff_cold | ff | 1.98 | -40 | low |

The locked corners put the passive corner with the transistor corner. Real parts can cross them, so we run
the project's own configuration, signoff/crossed.toml, at these crossings too, with the levels, ac, loop, hd3,
startup and overload testbenches:

| crossing | process | vdd, V | temp, C | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_rlow | ss | 1.62 | 85 | low |
| ss_cold_rlow | ss | 1.62 | -40 | low |
| sf_cold_rlow | sf | 1.62 | -40 | low |
| ff_hot_rhigh | ff | 1.62 | 85 | high |
| tt_cold_rlow | tt | 1.98 | -40 | low |
| sf_hot_rhigh | sf | 1.62 | 85 | high |
| fs_hot_rlow | fs | 1.62 | 85 | low |

`make crossings` sweeps every crossing of the five process corners, the three passive corners, both supply
ends and both temperature ends (60 in all) outside CI, with the levels, ac, loop, startup, overload and
comparator testbenches. Its last run was `signoff run build/crossings.toml -j 4` at commit fbb3cc8, whose
design is that of the CI run named in the Results, with every block simulated from its extracted layout. It
took 42.7 minutes on 4 cores while other runs used the rest, and ended in SIGNOFF OPEN: the two overload pin
rows are missed at the 1.98 V crossings and stand in the pending list (see Input overload). The worst of each
row over the 60 crossings:

| row | limit | worst | where |
|---|---|---|---|
| saturation margin | >= 50 mV | 59.7 mV | fs, 1.62 V, 85 C, low |
| transimpedance | >= 68 dBohm | 68.55 dBohm | ss, 1.62 V, -40 C, low |
| bandwidth | >= 250 MHz | 266.4 MHz | sf, 1.62 V, 85 C, high |
| pm_main | >= 50 deg | 52.9 deg | fs, 1.98 V, -40 C, low |
| pm_cmfb1, pm_cmfb2 | >= 50 deg | 64.3, 73.6 deg | fs, 1.98 V, -40 C, high |
| pm_bias | >= 50 deg | 69.2 deg | ff, 1.98 V, 85 C, low |
| CMFB levels | <= 10 mV | 1.09 mV | fs, 1.98 V, 85 C, high |
| comparator systematic offset | within 2 mV | -0.053 mV | sf, 1.98 V, 85 C, low |
| startup | started | started | every crossing |
| overload_reversal (own) | >= 0 mV | 26.4 mV | ss, 1.62 V, -40 C, low |
| overload_fold (own) | >= 60% | 64.3% | ss, 1.62 V, 85 C, high |
| overload_pin_high (own) | <= 1.98 V | 2.042 V, missed at 26 crossings | ss, 1.98 V, 85 C, high |
| overload_dc_pin_high (own) | <= 1.98 V | 2.038 V, missed at 25 crossings | ss, 1.98 V, 85 C, high |
| overload_pin_low, overload_dc_pin_low (own) | >= -0.3 V | 0.668, 0.707 V | fs, 1.62 V, -40 C, low |
| overload_recovery (own) | <= 10 ns | 8.32 ns | ss, 1.62 V, 85 C, high |

Against the run of 02f5965, where only the core was drawn, the worst figures moved by little: the bandwidth
by -0.9 MHz, pm_main by -0.4 degrees and the saturation margin by -0.1 mV, from the drawn DAC's and
comparator's loads on the inputs and outputs and the top level's extracted wire loads, and the comparator's
systematic offset from 0.002 mV to -0.053 mV, the drawn comparator's own (see its row in the Results). The
overload pin rows are missed at one crossing fewer each and by 3 to 4 mV less.


## Calibration

The calibration runs once after each reset and needs the clock running. With cal_swap high, the product's
default, it takes two searches:

1. rst_n low holds sar_cal in reset with trim at 32, and cmp_en and swap low.
2. After rst_n rises, two falling clock edges release the reset synchroniser.
3. sar_cal then counts WAIT_CYCLES falling edges, so that the bias, the DAC reference and both common-mode
   loops have settled before the first decision.
4. cmp_en rises on a falling edge (the 34th after the release). The comparator decides on each high clock
   phase, and on the next falling edge sar_cal keeps or clears the bit under trial (kept when cmp is 1) and
   sets the next lower bit. Six decisions give code a.
5. On the sixth falling edge trim returns to 32, swap rises and cmp_en falls. The crossbar now hands inp to
   the comparator's minus input and inn to its plus input.
6. After SWAP_WAIT_CYCLES falling edges cmp_en rises again (the 44th edge) and a second search of six
   decisions runs, with each bit kept when cmp is 0. This gives code b.
7. On the twelfth decision (the 50th edge) trim takes (a + b + 1) >> 1, swap and cmp_en fall, done rises and
   the code is held until the next reset.

The comparator's own offset moves the two trip points in opposite directions, so the mean of a and b cancels
it. Each search ends on the last code before its trip point, half a code low on average, and the added one
restores that half code before the halving. Where the corrected mean falls between two codes the lower one is
taken, so the quantisation term is at most one LSB either way.

The mismatch sweeps of doc/montecarlo.md calibrate 200 seeds in swap mode at three corners and 100 with one
search at tt, on the schematic of the bias, DAC and comparator around the extracted core, at commit db417c0
(two `make montecarlo` runs at that commit, split between them with MC_SWEEPS). The worst residual in swap
mode was 0.503 mV at ff_cold, about one LSB, where the sweep before the wider crossbar switches had 0.92 mV at
ss_cold. Every seed that ended further from zero than it started had an untrimmed offset below one LSB.

The swap cancels the comparator's offset only if the crossbar passes the same offset in both states. The
comp_swap bench measures that on the comparator alone: its trip point with swap low (a), and with swap high
and the drive reversed (b), both referred to the pair. With 8 um switches a - b reached 1.55 mV on one seed at
ss_cold, because the common-mode current that the pair's gate charge draws when the tail turns on flows
through two switches whose on-resistances differ by their threshold mismatch, and each state uses its own
two. The switches are now 32 um, which divides that difference by about eight (doc/failures.md). Over 200
seeds at tt the sweep gave a - b of 0.035 mV rms and 0.115 mV at worst, so at most 0.06 mV of the
comparator's offset stays in the output; the comp_swap row holds the worst of 10 seeds at each corner to
0.3 mV.

With cal_swap low the first search alone runs and done rises on the 40th falling edge. Its residual then
carries the comparator's offset and the one-sided quantisation of a single search.

Trim, swap and cmp_en change only on the falling edge, while the comparator is in reset, so the DAC and the
amplifier settle through the low half period before each decision.

| condition | value |
|---|---|
| clock | 10 to 50 MHz, 45 to 55% duty, 100 ps edges through 50 Ohm (see Clock range) |
| done after rst_n rises | 50 clock periods (about 1.0 us) with cal_swap high, 40 with it low |
| comparator clock to cmp | see the comp_delay row |
| trim step at the output | about 0.45 mV at tt, range about +-14 mV |

The chain testbench ramps the supply from 0 to vdd in 500 ns, releases rst_n at the end of the ramp and starts
the clock there. The pattern starts at 1.8 us, after done. The cal_wait row gives the margin between the end
of the settling and the first rise of cmp_en.

### Clock range

Calibration is rated for a clock of 10 to 50 MHz with a duty of 45 to 55%. The rows run it at 50 MHz and 50%.
Each end of the range was run with `signoff sim signoff/grunion.toml cal --corner ss_hot --samples 4 --seed 1
--at clk_period=... --at clk_duty=...` on the extracted core at commit db417c0, four mismatch seeds (10001 to
10004, the first four of the mismatch sweep at tt), in swap mode. The 10 MHz run took a copy of grunion.toml with
patience = 8, because its five times longer transient outlasts the cal bench's time limit. ss_hot limits
every end: its comparator is the slowest (comp_delay), and its DAC and amplifier settle slowest in the low
half period.

| clock | codes of seeds 10001 to 10004 | worst residual | what limits it |
|---|---|---|---|
| 50 MHz, 50% | 31, 26, 18, 40 | 0.369 mV | the rows' own clock |
| 50 MHz, 45% | 31, 26, 18, 40 | 0.369 mV | the high phase, 9 ns, in which cmp must reach sar_cal |
| 50 MHz, 55% | 31, 26, 18, 40 | 0.369 mV | the low phase, 9 ns, in which the DAC and amplifier settle |
| 10 MHz, 50% | 31, 26, 18, 40 | 0.369 mV | the slowest clock run |

Every run ended on the same codes, and the residuals agree within 0.1 uV. The cal bench runs sar_cal as RTL, so
it shows the analog side of each end but not the logic's timing. The flow times sar_cal at 50 MHz and 50%
(flow_setup, 1.40 ns of setup slack), and every path that the duty shortens runs in one half period, from cmp
after the rising edge to the falling edge or from the falling edge to the outputs' budget before the rising
edge. At 45 or 55% one half period is 1 ns shorter, which leaves about 0.4 ns of that slack. No flow run was
made at those duties. Nothing in the lane limits the lowest frequency: sar_cal's flops and the comparator's
SR latch are static, and the comparator is reset through each low half period. Below 10 MHz nothing was run,
and calibration takes 50 clock periods whatever the frequency.

## Rules of use

- The photodiode current must be zero until done rises. The search trims whatever differential current is
  at the inputs, so a signal during the search is cancelled as offset.
- rst_n must be released only once the supply is valid. The settling wait counts from the release.
- The clock must run at 10 to 50 MHz with a duty of 45 to 55% (see Clock range), from the release of rst_n
  until done. The comparator's clock stops once done is high, but the comparator stays on the outputs as a
  load.
- A new calibration needs a new reset pulse. The code is held as found and does not follow later changes of
  temperature or supply.

## Input overload

Under strong light the input current can exceed the linear range by far. Without a clamp it would have to
leave the core through the outputs while CMFB2 holds the stage 2 tail current I_T2, and since
outp - outn = RL2 (I_T2 - 2I), the output would fold back and reverse above I_T2/2 (about 760 uA at tt),
showing a slicer an inverted eye. Two anti-parallel diode-connected nfet_01v8_lvt devices (24 um each) from
inp to inn return that current between the inputs instead. They carry picoamperes at a 40 uA peak input, so
the linear rows do not see them, but their capacitance costs about 14 MHz of bandwidth at ss_hot.

The overload testbench sweeps the DC differential input from 0 to 2 mA and applies a 2 mA, 30 ns pulse, with
the trim code at 32 and the comparator's clock stopped. Its rows in the results give the least output above
10 uA (no reversal), the least output from 200 uA to 2 mA as a share of the peak, the highest and lowest of
inp, inn, outp and outn over both runs, and the time after the pulse by which the output is back within
2 mV of its settled value.

After a 2 mA pulse at ff_cold outp used to rise above the 1.98 V supply for about 0.4 ns, to 2.062 V. During
the pulse stage 1 was fully switched, and when the input collapsed its outputs swung back at its slew rate
while Cc carried that swing into the stage 2 output whose pair device was off. Two nfet_01v8_lvt devices of
18 um across the stage 1 outputs now limit how far stage 1 is driven: xlimp from midp to midn with its gate on
inp, and xlimn its mirror on inn. In normal operation each gate sits about 70 mV above its source against a
threshold above 0.6 V, so they carry no current and the linear rows do not see them, apart from their
capacitance. An overload that lifts a pin past the stage 1 output turns one on, and stage 1 swings 0.56 V
instead of 1.0 V, so the overshoot after the pulse falls. They cost 3.6 MHz of bandwidth at ss_hot (275.3 to
271.7 MHz) and 1.2 degrees of pm_main at ff_cold (54.7 to 53.5 degrees), on the extracted core with
`signoff sim signoff/grunion.toml ac --corner ss_hot` and `loop --corner ff_cold`.

A keep-alive current that keeps each stage 2 device from turning off was booked first and not chosen. At the
2.062 V peak RL2 carries about 150 uA from outp into vdd, so a sink must take that and more, about 200 uA a
side:

| keep-alive, schematic at ff_cold and ss_hot | extra supply current | outp after the pulse, ff_cold | fold-back, ss_hot |
|---|---|---|---|
| none, before the limit | 0 | 2.062 V (extracted) | 64% |
| ten bias units a side, from the stage 2 tail | 0 | 1.976 V | 49% |
| ten bias units a side, beside the full tail, RL2 at 438 Ohm | 0.39 mA at tt, 0.49 mA at ff_cold | 1.994 V | not recorded |
| stage 1 limit, 18 um (kept) | 0 | 1.957 V (1.956 V extracted) | 64% |

The first sink fails the fold-back row and the second the pin row, and it would take a fifth of the limiting
amplifier's share of the 5 mA, so the lane carries no keep-alive current and the supply rows are unchanged.
The overload bench also runs in crossed.toml and in `make crossings` with the same rows (see Crossings).

Note that the pins are not held within 1.98 V at the 1.98 V crossings. There the highest pin is inp during
the 2 mA input, DC or pulsed, not the overshoot: no DC current flows in Rf, so the inputs sit at the output
common mode, vdd - 0.42 V, and the clamp's drop at 2 mA (0.86 to 0.97 V) splits about it. The last `make
crossings`, on the drawn blocks, found inp above 1.98 V at 25 of the 30 crossings at 1.98 V over the DC sweep,
up to 2.038 V at ss, 85 C, high resistors, and crossed.toml finds it at tt_cold_rlow. A wider clamp or one
with its body on its source lowers it, but on the schematic each change that comes near 1.98 V costs about
17 MHz at ss_hot, which the extracted lane (about 271 MHz) does not have above the 250 MHz limit. The rows stand in the pending list, and
doc/failures.md gives the three attempts.

## Results

Every figure in the tables comes from one sign-off run of each configuration and is filled in by
tools/datasheet.py (`make datasheet`). Each row gives its limit, the figure at each corner with the worst in
bold, and the source of the figure:

| source | what was simulated |
|---|---|
| extracted layout | every drawn block from its own Magic extraction (capacitance only), with the top-level wires as loads taken from the macro's extraction; in the macro's configuration, the whole lane extracted as one cell |
| schematic | a testbench that holds no drawn block |
| model | the real-number model, alone or against the transistors |
| routed layout | sar_cal after the stock OpenROAD flow |

The lane and the crossings take each block's extraction with each device's fingers joined back into one
instance, as in the schematic. At 3c21a51, before the comparator was drawn, that ran the ac bench within
0.1 MHz of Magic's extraction as written at ss_hot and ff_cold. Each block's own configuration and the macro's simulate Magic's extraction as written.
The top-level wire loads in spice/grunion_rx.sp are the macro's extracted capacitance on each net less what
the blocks' own extractions hold, from tools/wire_loads.py, with coupling counted as load to vss.

Rows marked own are the project's, beside the specification's. Stretch rows are printed and gate nothing.
Mismatch rows run fixed seeds at each corner and give the worst seed, or the statistic that the row names.
The noise row is an estimate from .noise with the comparator's clock stopped, because ngspice has no periodic
noise analysis. A row not met or pending is printed with its status and the figure that the run gave.

<!-- BEGIN RESULTS: generated by tools/datasheet.py -->
Generated by tools/datasheet.py from the sign-off runs of signoff/grunion.toml, signoff/tia_core.toml, signoff/strongarm.toml, signoff/trim_dac.toml, signoff/beta_bias.toml, signoff/grunion_rx.toml, signoff/crossed.toml at commit cb5661c. Bold marks the worst corner of each row where the corners differ. Edit the generator, not this text.

### Lane

signoff/grunion.toml ended in SIGNOFF PASS. Checks: lock pass, spec pass, faults pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| chain_typical | <= 0 |  | **0** | not required | not required | not required | extracted layout | met |
| chain | <= 0 |  | 0 | 0 | 0 | 0 | extracted layout | met |
| transimpedance | >= 68 | dBohm | 70.13 | 71.36 | 71.14 | **68.67** | extracted layout | met |
| bandwidth | >= 250 | MHz | 361.0 | **270.9** | 324.0 | 492.9 | extracted layout | met |
| noise | <= 150 | nA | 43.46 | **45.78** | 36.55 | 41.08 | extracted layout | met |
| pm_main | >= 50 | deg | 55.57 | 58.35 | 57.07 | **53.25** | extracted layout | met |
| pm_cmfb1 | >= 50 | deg | 74.22 | 78.04 | 70.76 | **68.16** | extracted layout | met |
| pm_cmfb2 | >= 50 | deg | 80.80 | 83.49 | 78.54 | **76.37** | extracted layout | met |
| offset_residual, greatest of 10 samples | <= 8 | mV | 0.3680 | 0.2886 | 0.3310 | **0.5500** | extracted layout | met |
| trim_range, least of 10 samples | >= 1 | codes | 21 | **20** | 21 | 22 | extracted layout | met |
| comparator_offset, sigma of 10 samples | <= 2 | mV | 1.343 | 1.298 | 1.237 | **1.387** | extracted layout | met |
| hd3 | <= -40 | dBc | -54.68 | **-46.04** | -51.21 | -65.10 | extracted layout | met |
| supply_current | <= 5 | mA | **2.735** | not required | not required | not required | extracted layout | met |
| startup | >= 1 |  | 1 | 1 | 1 | 1 | extracted layout | met |
| model_hd3 | <= 3 | dB | 1.230 | 0.8500 | 0.9100 | **1.700** | model | met |
| sar_bench | <= 0 |  | **0** | not required | not required | not required | model | met |
| sar_reset | <= 0 |  | **0** | not required | not required | not required | model | met |
| flow_violations | <= 0 |  | **0** | not required | not required | not required | routed layout | met |
| flow_setup | >= 0 | ns | **1.403** | not required | not required | not required | routed layout | met |
| flow_hold | >= 0 | ns | **0.1732** | not required | not required | not required | routed layout | met |
| pm_bias (own) | >= 50 | deg | 73.52 | 74.97 | 78.69 | **72.51** | extracted layout | met |
| saturation_margin (own) | >= 50 | mV | 366.0 | 210.9 | **176.8** | 422.3 | extracted layout | met |
| cmfb1_level (own) | <= 10 | mV | 0.3947 | **0.4168** | 0.0244 | 0.2773 | extracted layout | met |
| cmfb2_level (own) | <= 10 | mV | 0.4268 | **0.4647** | 0.0652 | 0.2997 | extracted layout | met |
| cal_wait (own) | >= 100 | ns | 503.8 | 386.6 | **384.5** | 587.6 | extracted layout | met |
| dac_settle (own) | <= 0.3000 | % | 0.0990 | 0.1044 | **0.1080** | 0.0704 | extracted layout | met |
| model_transimpedance (own) | <= 0.5000 | dB | 0 | 0 | 0 | 0 | model | met |
| model_bandwidth (own) | <= 10 | % | 1.320 | **1.570** | 1.400 | 0.7300 | model | met |
| model_node_ratios (own) | <= 0.3000 | dB | 0.2120 | **0.2340** | 0.2320 | 0.1730 | model | met |
| model_hd3_limit (own) | <= -40 | dBc | -53.45 | **-45.19** | -50.30 | -63.40 | model | met |
| gate_sar (own) | <= 0 |  | **0** | not required | not required | not required | routed layout | met |
| comp_delay (own) | <= 5 | ns | 2.844 | **4.488** | 3.811 | 1.819 | extracted layout | met |
| comp_swap, greatest of 10 samples (own) | <= 0.3000 | mV | 0.0750 | 0.0750 | **0.1550** | 0.0850 | extracted layout | met |
| residual_swap, greatest of 10 samples (own) | <= 1 | mV | 0.3680 | 0.2886 | 0.3310 | **0.5500** | extracted layout | met |
| residual_swap_aim, greatest of 10 samples (own) | <= 0.7000 | mV | 0.3680 | 0.2886 | 0.3310 | **0.5500** | extracted layout | met |
| residual_single, greatest of 4 samples (own) | <= 8 | mV | **1.066** | not required | not required | not required | extracted layout | met |
| supply_current_corners (own) | <= 5 | mA | 2.735 | 2.230 | 2.433 | **3.463** | extracted layout | met |
| overload_reversal (own) | >= 0 | mV | 31.84 | 36.66 | 35.72 | **26.99** | extracted layout | met |
| overload_fold (own) | >= 60 | % | 68.23 | **64.31** | 64.73 | 72.48 | extracted layout | met |
| overload_pin_high (own) | <= 1.980 | V | 1.837 | 1.706 | 1.690 | **1.958** | extracted layout | met |
| overload_dc_pin_high (own) | <= 1.980 | V | 1.833 | 1.702 | 1.687 | **1.953** | extracted layout | met |
| overload_dc_pin_low (own) | >= -0.3000 | V | 0.9298 | 0.7431 | **0.7219** | 1.117 | extracted layout | met |
| overload_pin_low (own) | >= -0.3000 | V | 0.9035 | 0.7182 | **0.6859** | 1.087 | extracted layout | met |
| overload_recovery (own) | <= 10 | ns | 7.709 | **8.317** | 7.360 | 5.985 | extracted layout | met |
| noise_stretch (stretch) | <= 100 | nA | 43.46 | **45.78** | 36.55 | 41.08 | extracted layout | stretch, met |
| offset_untrimmed, greatest of 10 samples (stretch) | reported | mV | 5.124 | 5.144 | **5.407** | 5.060 | extracted layout | stretch, reported |
| hd5_model (stretch) | <= -55 | dBc | -91.34 | **-79.24** | -85.32 | -103.6 | model | stretch, met |

### Drawn core

signoff/tia_core.toml ended in SIGNOFF PASS. Checks: lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| bandwidth | >= 250 | MHz | 363.0 | **272.3** | 325.6 | 496.3 | extracted layout | met |

### Drawn comparator

signoff/strongarm.toml ended in SIGNOFF PASS. Checks: lock pass, drc pass, lvs pass, pex pass, spec pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| systematic_offset | >= -0.3000, <= 0.3000 | mV | -0.0385 | -0.0275 | -0.0238 | **-0.0494** | extracted layout | met |

Every row of this configuration is the project's own.

### Drawn trim DAC

signoff/trim_dac.toml ended in SIGNOFF PASS. Checks: lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| step_error | <= 5 | % | 0.2700 | 0.3173 | **0.3489** | 0.2488 | extracted layout | met |
| monotonic | >= 0 | LSB | 0.9538 | 0.9439 | **0.9414** | 0.9584 | extracted layout | met |

Every row of this configuration is the project's own.

### Drawn bias

signoff/beta_bias.toml ended in SIGNOFF PASS. Checks: lock pass, drc pass, lvs pass, pex pass, spec pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| startup | >= 10 | uA | 18.48 | **15.19** | 16.67 | 23.18 | extracted layout | met |

Every row of this configuration is the project's own.

### Lane macro

signoff/grunion_rx.toml ended in SIGNOFF PASS. Checks: lock pass, drc pass, lvs pass, pex pass, lef pass, spec pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| macro_transimpedance | >= 68 | dBohm | 70.13 | 71.36 | 71.14 | **68.67** | extracted layout | met |
| macro_bandwidth | >= 250 | MHz | 360.9 | **270.8** | 323.9 | 492.8 | extracted layout | met |

Every row of this configuration is the project's own.

#### Macro pins

The LEF abstract that Magic wrote is 229.79 x 237.62 um; the drawn area that the LVS check reports is 54604 um2. Positions are pin centres from the lower left corner.

| pin | side | layer | x (um) | y (um) |
|---|---|---|---|---|
| inp | bottom | met4 | 165.58 | 0.40 |
| inn | bottom | met4 | 161.00 | 0.40 |
| outp | top | met3 | 131.34 | 237.22 |
| outn | top | met3 | 195.24 | 237.22 |
| clk | left | met2 | 0.40 | 227.41 |
| cmp_en | left | met2 | 0.40 | 226.72 |
| swap | left | met2 | 0.40 | 228.12 |
| trim5 | left | met2 | 0.40 | 25.18 |
| trim4 | left | met2 | 0.40 | 21.35 |
| trim3 | left | met2 | 0.40 | 17.52 |
| trim2 | left | met2 | 0.40 | 13.69 |
| trim1 | left | met2 | 0.40 | 9.86 |
| trim0 | left | met2 | 0.40 | 6.03 |
| cmp | left | met2 | 0.40 | 226.01 |
| vdd | bottom | met5 | 9.00 | 1.00 |
| vss | bottom | met4 | 3.00 | 1.00 |

### Crossings

signoff/crossed.toml ended in SIGNOFF OPEN. Checks: lock pass, spec open.

| row | limit | unit | ss_hot_rlow | ss_cold_rlow | sf_cold_rlow | ff_hot_rhigh | tt_cold_rlow | sf_hot_rhigh | fs_hot_rlow | source | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| saturation_margin | >= 50 | mV | 135.7 | 123.1 | 133.3 | 296.9 | 382.0 | 243.7 | **59.70** | extracted layout | met |
| cmfb1_level | <= 10 | mV | 0.2962 | 0.0853 | 0.3314 | 0.4200 | 0.3321 | 0.1579 | **0.5263** | extracted layout | met |
| cmfb2_level | <= 10 | mV | 0.3686 | 0.0240 | 0.3009 | 0.4528 | 0.3585 | 0.1908 | **0.6026** | extracted layout | met |
| transimpedance | >= 68 | dBohm | 68.72 | **68.55** | 68.55 | 71.43 | 68.64 | 71.34 | 68.83 | extracted layout | met |
| bandwidth | >= 250 | MHz | 392.6 | 466.4 | 466.2 | 273.6 | 488.4 | **266.4** | 404.5 | extracted layout | met |
| pm_main | >= 50 | deg | 55.85 | 53.75 | 53.97 | 58.16 | **53.22** | 58.85 | 54.76 | extracted layout | met |
| pm_cmfb1 | >= 50 | deg | 79.80 | 73.28 | 74.39 | 76.88 | **69.05** | 78.94 | 77.90 | extracted layout | met |
| pm_cmfb2 | >= 50 | deg | 84.60 | 80.21 | 81.01 | 82.70 | **77.04** | 84.10 | 83.38 | extracted layout | met |
| pm_bias | >= 50 | deg | **72.63** | 76.41 | 75.03 | 73.65 | 72.94 | 74.13 | 73.21 | extracted layout | met |
| hd3 | <= -40 | dBc | -58.22 | -63.45 | -61.32 | -44.75 | -65.56 | **-43.57** | -59.42 | extracted layout | met |
| startup | >= 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | extracted layout | met |
| overload_reversal | >= 0 | mV | 26.99 | **26.42** | 26.72 | 37.10 | 26.79 | 36.79 | 27.24 | extracted layout | met |
| overload_fold | >= 60 | % | 66.64 | 66.24 | 67.53 | 68.64 | 70.14 | **65.24** | 69.00 | extracted layout | met |
| overload_pin_high | <= 1.980 | V | 1.687 | 1.677 | 1.660 | 1.657 | **1.984** | 1.691 | 1.658 | extracted layout | pending |
| overload_dc_pin_high | <= 1.980 | V | 1.682 | 1.675 | 1.656 | 1.653 | **1.981** | 1.686 | 1.654 | extracted layout | pending |
| overload_dc_pin_low | >= -0.3000 | V | 0.7357 | **0.7195** | 0.8049 | 0.8236 | 1.072 | 0.8308 | 0.7217 | extracted layout | met |
| overload_pin_low | >= -0.3000 | V | 0.7113 | **0.6842** | 0.7771 | 0.8032 | 1.040 | 0.8112 | 0.6946 | extracted layout | met |
| overload_recovery | <= 10 | ns | 7.055 | 6.311 | 6.214 | 8.121 | 6.074 | **8.302** | 6.996 | extracted layout | met |

Every row of this configuration is the project's own.

Rows not met, pending or missed, as the run reported them:

- overload_pin_high (pending): 1.9844 V (at most 1.98) at tt_cold_rlow; 7 values from 1.657 to 1.9844, 1 outside. Pending: unmet at tt_cold_rlow (tt, 1.98 V, -40 C, low): best 1.988 V, from inp during the 2 mA pulse. At a 1.98 V supply the inputs sit at the output common mode, vdd - 0.42 V, and the clamp's drop at 2 mA splits about them, so inp reaches 1.56 V plus half of 0.86 to 0.97 V. Three attempts on the schematic at the worst crossing (ss, 1.98 V, 85 C, high): a 40 um clamp (2.010 V, 7 MHz less at ss_hot), a 64 um clamp (1.987 V, 17 MHz less) and a clamp with its body on its source (1.963 V, 17 MHz less); on the extracted core each would take the ss_hot bandwidth to about 250 MHz or below
- overload_dc_pin_high (pending): 1.9806 V (at most 1.98) at tt_cold_rlow; 7 values from 1.6525 to 1.9806, 1 outside. Pending: unmet at tt_cold_rlow (tt, 1.98 V, -40 C, low): best 1.984 V, from inp at 2 mA over the DC sweep; the cause and the three attempts are those of overload_pin_high (2.003, 1.980 and 1.954 V at the worst crossing over the DC sweep)

### Plots

![Differential transimpedance at the four corners](transimpedance.png)

Differential transimpedance at the four corners, extracted layout, from signoff/grunion.toml at cb5661c.

![Loop gains at the corner of least phase margin](loop_gains.png)

Loop gains at the corner of least phase margin, extracted layout, from signoff/grunion.toml at cb5661c.

![Eye of the chain output at the four corners](chain_eye.png)

Eye of the chain output at the four corners, extracted layout, from signoff/grunion.toml at cb5661c.

![HD3 and HD5 of the model against the transistors](model_harmonics.png)

HD3 and HD5 of the model against the transistors, model against transistors, from signoff/grunion.toml at cb5661c.
<!-- END RESULTS -->

### Before and after the clamp and the crossbar

The input clamp and the comparator's crossbar load the amplifier's inputs and outputs. The table gives each
figure of the CI run of 2c0b983, before both, and in brackets its change in the CI run of 2395e79, which had
both, each on the extracted core. The crossings ran no noise testbench.

| corner | f3dB, MHz | noise, nA | HD3, dBc | pm main, deg | pm cmfb1, cmfb2, bias, deg |
|---|---|---|---|---|---|
| tt | 387.9 (-21.4) | 43.71 (-1.02) | -56.78 (+1.23) | 62.30 (-4.44) | 74.5 (0.0), 81.7 (-0.3), 73.6 (0.0) |
| ss_hot | 288.3 (-14.2) | 45.73 (-0.65) | -47.55 (+0.77) | 65.11 (-4.50) | 78.3 (0.0), 84.2 (-0.2), 75.0 (0.0) |
| ss_cold | 344.1 (-16.5) | 36.51 (-1.01) | -53.30 (+1.17) | 64.09 (-4.70) | 71.1 (0.0), 79.7 (-0.3), 78.7 (0.0) |
| ff_cold | 534.3 (-32.0) | 41.34 (-1.30) | -67.49 (+1.47) | 59.83 (-4.33) | 68.5 (0.0), 77.7 (-0.4), 72.6 (0.0) |
| ss_hot_rlow | 427.0 (-27.2) | not run | -60.19 (+1.38) | 62.41 (-4.29) | 80.1 (0.0), 85.3 (-0.2), 72.8 (0.0) |
| ss_cold_rlow | 505.4 (-31.1) | not run | -65.79 (+1.40) | 60.53 (-4.43) | 73.7 (0.0), 81.3 (-0.3), 76.5 (0.0) |
| sf_cold_rlow | 504.6 (-29.8) | not run | -63.60 (+1.36) | 60.48 (-4.20) | 74.7 (0.0), 82.0 (-0.3), 75.2 (0.0) |
| ff_hot_rhigh | 292.2 (-14.6) | not run | -46.16 (+0.71) | 64.87 (-4.49) | 77.1 (0.0), 83.4 (-0.2), 73.7 (0.0) |
| tt_cold_rlow | 529.0 (-32.0) | not run | -67.95 (+1.44) | 59.94 (-4.39) | 69.4 (0.0), 78.4 (-0.4), 73.0 (0.0) |
| sf_hot_rhigh | 283.4 (-13.5) | not run | -44.95 (+0.68) | 65.43 (-4.32) | 79.2 (0.0), 84.8 (-0.2), 74.2 (0.0) |
| fs_hot_rlow | 441.4 (-29.3) | not run | -61.50 (+1.54) | 61.48 (-4.43) | 78.3 (-0.1), 84.1 (-0.2), 73.4 (0.0) |

The clamp's capacitance between the inputs costs 5 to 8% of bandwidth and about 4.5 degrees of main-loop
margin, and the loop gain it takes at 100 MHz costs 0.7 to 1.5 dB of HD3. A run with the clamp alone, at
commit 1eedc87 before the crossbar, gave 273.9 MHz at ss_hot and 55.7 degrees at ff_cold, so the crossbar's
own cost is under 1 MHz and 0.3 degrees. The noise falls by about 1 nA, because the halved DAC current makes
less noise.

The bias, the trim DAC and the comparator were drawn after 78b7f96. The next table gives the change from the
CI run of 78b7f96, where only the core was drawn, to the run that the tables above name (cb5661c), where every
block is drawn and the top level carries its extracted wire loads. The comparator's and the DAC's loads on
the core's outputs and inputs grew from the 1 to 4 fF that the schematics estimated to their extracted
values, and the bandwidth fell by 1 to 3 MHz and pm_main by about 0.3 degrees. The noise rose by 0.5 to 1 nA,
whose source was not traced. The clamp and the stage 1 limit are unchanged.

| corner | f3dB, MHz | noise, nA | HD3, dBc | pm main, deg |
|---|---|---|---|---|
| tt | 361.0 (-1.6) | 43.46 (+0.69) | -54.68 (+0.06) | 55.57 (-0.36) |
| ss_hot | 270.9 (-0.8) | 45.78 (+0.50) | -46.04 (+0.01) | 58.35 (-0.41) |
| ss_cold | 324.0 (-1.2) | 36.55 (+0.97) | -51.21 (+0.05) | 57.07 (-0.40) |
| ff_cold | 492.9 (-3.2) | 41.08 (+1.00) | -65.10 (+0.09) | 53.25 (-0.27) |
| ss_hot_rlow | 392.6 (-1.7) | not run | -58.22 (+0.02) | 55.85 (-0.39) |
| ss_cold_rlow | 466.4 (-2.3) | not run | -63.45 (+0.06) | 53.75 (-0.39) |
| sf_cold_rlow | 466.2 (-2.8) | not run | -61.32 (+0.06) | 53.97 (-0.34) |
| ff_hot_rhigh | 273.6 (-1.2) | not run | -44.75 (+0.01) | 58.16 (-0.33) |
| tt_cold_rlow | 488.4 (-2.7) | not run | -65.56 (+0.08) | 53.22 (-0.35) |
| sf_hot_rhigh | 266.4 (-0.9) | not run | -43.57 (+0.01) | 58.85 (-0.38) |
| fs_hot_rlow | 404.5 (-1.8) | not run | -59.42 (+0.04) | 54.76 (-0.38) |

We hold the extracted core to aims beyond the limits at every locked corner and crossing: transimpedance at
least 68.5 dBohm, bandwidth at least 275 MHz and every phase margin at least 55 degrees. The clamp's
capacitance first cost the bandwidth aim at ss_hot and sf_hot_rhigh, and with the limit it is also missed at
ff_hot_rhigh (273.6 MHz), while the specification's 250 MHz holds everywhere. The main loop's margin now
misses its 55 degree aim at ff_cold (53.3 degrees), at tt_cold_rlow, ss_cold_rlow, sf_cold_rlow and
fs_hot_rlow, and at fs, 1.98 V, -40 C, low in `make crossings` (52.9 degrees), against the 50 degree limit. The transimpedance
aim and the other loops' margins hold.

In the run that the tables above name the comparator's offsets ran from -2.1 to +2.6 mV over the 40 seeds of
the four corners, and the 40 calibrations ended on codes 21 to 43 of 0 to 63. The swap search leaves at most
0.55 mV, where it left 0.44 mV in the CI run of 78b7f96, 0.62 mV in that of 2395e79, and the single search of
2c0b983 left 4.60 mV.

### Drawn blocks against their schematics

The drawn figures come from the CI run of cb5661c. The schematic's comparator and DAC figures come from
`signoff sim ... --schematic` of the same benches and seeds at fbb3cc8 and cb5661c, whose schematics are the
same, and the schematic residual from the CI run of 78b7f96, the last in which only the core was drawn.

| figure | source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| comparator offset sigma, 10 seeds | schematic | 1.140 mV | 1.098 mV | 1.079 mV | 1.198 mV |
| | drawn | 1.343 mV | 1.298 mV | 1.237 mV | 1.387 mV |
| comp_swap, worst of 10 seeds | schematic | 0.055 mV | 0.045 mV | 0.105 mV | 0.055 mV |
| | drawn | 0.075 mV | 0.075 mV | 0.155 mV | 0.085 mV |
| DAC step error, worst bit | schematic and drawn | 0.270% | 0.317% | 0.349% | 0.249% |
| DAC least step | schematic and drawn | 0.954 LSB | 0.944 LSB | 0.941 LSB | 0.958 LSB |
| residual after the swap search, worst of 10 seeds | schematic blocks | 0.408 mV | 0.274 mV | 0.439 mV | 0.155 mV |
| | drawn blocks | 0.368 mV | 0.289 mV | 0.331 mV | 0.550 mV |
| comparator offset with no mismatch | schematic | 0.002 mV | -0.002 mV | 0.002 mV | -0.002 mV |
| | drawn | -0.039 mV | -0.028 mV | -0.024 mV | -0.049 mV |
| dac_settle | schematic blocks | 0.0005% | 0.0018% | 0.0018% | 0.0004% |
| | drawn blocks | 0.099% | 0.104% | 0.108% | 0.070% |

The comparator's offset sigma and comp_swap read higher on the drawn comparator over the ten seeds of the
rows, but the same seed numbers do not draw the same mismatch there, because the lane takes each extraction
with a device's fingers joined into one instance. Over 40 further seeds (`--seed 3`) the two agree: the
offset sigma is 1.55 mV drawn and 1.70 mV on the schematic at tt, and at ss_cold the swap error a - b has a
sigma of 0.076 mV drawn and 0.078 mV on the schematic (worst 0.185 and 0.225 mV). The drawn latch and drain
nodes carry 10 to 12 fF of wiring against 1 fF estimated, and those capacitors added to the schematic moved
its sigma at ss_cold from 1.08 to 1.04 mV, so they do not move it either. They do set the comparator's
delay, which is why its latch nMOS are now 0.5 um long (doc/failures.md).

The DAC steps do not move, because the steps bench is DC and the extraction adds only capacitance. The
residual lands, for each seed, wherever its untrimmed offset falls on the DAC's grid, within about one LSB
(0.45 mV), and with other mismatch draws the worst seed moved from ss_cold to ff_cold; it holds the 0.7 mV
aim. The drawn comparator's own offset is -0.02 to -0.05 mV, from what asymmetry its wiring keeps, against
the 0.3 mV of its row. dac_settle grew about 60 times but holds its 0.3% limit: ndac now carries 330 fF of
the drawn DAC's wiring, which runs a track over every unit row, so the reference settles later after
power-up, and cal_wait's margin at ss_cold fell from 459 to 385 ns.


## Real-number model

model/grunion_rx_model.sv is a real-number SystemVerilog model of the whole front end for the chip's own
simulations. It works in differential quantities on four states (the input node, the stage 1 output, the
output and the voltage across Cc) and follows the odd-order analysis of a two-stage feedback TIA in the
dissertation on mm-wave transceivers (chapter 4, sections 4.2.1 to 4.3.3). Each stage's input-related
polynomial is a current into its output node and its output-related one a conductance at that node, to the
ninth order, so each harmonic is filtered by its own node. Rf is held once, as the crossed branch between the
output and the input. The node capacitances, the two pair gate-drain bridges, Cc and Rz make up the linear
network, and the untrimmed offset enters at the stage 1 input ahead of the polynomials. The trim DAC adds one
current per set bit. The comparator decides on the rising clock edge: on vout against cmp_offset with swap
low, and on -vout against -cmp_offset_swap with swap high, where cmp_offset_swap is the output at which its
decision flips with the inputs crossed.

| port | type | meaning |
|---|---|---|
| iin | input real, A | photodiode current into inp and out of inn |
| clk | input logic | calibration clock |
| cmp_en | input logic | comparator enable |
| swap | input logic | comparator inputs crossed |
| trim[5:0] | input logic | trim code |
| vout | output real, V | outp less outn |
| cmp | output logic | comparator decision, 0 while cmp_en is low |

The model integrates with the trapezoidal rule on all four states at a fixed step (parameter STEP_PS, 10 ps
by default) under `timescale 1ps/1fs`, with a Newton step for the polynomials. It reads iin once a step, at
the step's end, so a source should change it between steps. It stops with $fatal when its coefficient file
is missing or has a garbled, unknown or missing key, and when an input is unknown or not a number:

- clk, cmp_en, swap or trim unknown (x or z) at any change after the model has started, or still unknown
  at KNOWN_BY_PS (1 us by default),
- iin NaN or infinite at any step, or left unconnected (it then reads NaN),
- a run that ends before the model has started.

The message names the input. A real port cannot carry x, so an unknown logic value converted to a real in
the chip's own testbench arrives as 0 A and cannot be seen. The model starts, with its operating point, at
the first step at which every logic input is known, and vout reads NaN before that. sar_cal takes its reset
values late in time 0, or at its first falling clock edge when rst_n is low from its declaration, so its
outputs are wired straight to the model with no logic between them, as model/grunion_rx_eye_tb.sv does. The README gives the commands for a chip simulation, where the coefficient files are written and what the
time step costs.

The coefficient file is written by the model bench at the corner it is run at. Its keys are the reals at
the top of the model. The bench sweeps each stage's schematic at the extracted lane's bias, once loaded and once with its outputs held, fits odd
polynomials over three times each stage input's swing in the transistors' 100 MHz run (150 mV at most at stage
2), fits the five capacitances to the extracted lane's AC node voltages from 20 MHz to 1 GHz, and takes the
DAC steps and both comparator trip points from their block benches. The DAC steps are measured, so the halved
LSB reaches the model through them. Before HD3 is compared it checks the model's vi/vo and vm/vo at 100 and
300 MHz against the lane's AC run (own row model_node_ratios).

### What the model does not cover

- Noise. The model has no noise source, so noise figures come from .noise on the transistors.
- Common mode and the supply. It works in differential quantities only, so the CMFB loops, supply rejection
  and the common-mode levels are not in it.
- Overload. Its polynomials are fitted over three times each stage input's swing at 40 uA peak, so the input
  clamp, the fold-back and the recovery from overload are not modelled.
- Start-up and bias settling. The model starts at its operating point.
- The comparator's delay, kickback and metastability. It decides at the rising clock edge on the output at
  that instant, against a fixed trip point for each swap state.
- Changes of temperature or supply during a run. The coefficients hold for the corner they were extracted at.

## Logic

sar_cal (rtl/sar_cal.sv) searches the trim code once after rst_n rises, and moves trim, cmp_en, swap and done
only on the falling clock edge, while the comparator is in reset. With cal_swap low it runs one 6-bit search
and keeps a bit while cmp is 1. With cal_swap high it runs two. The first is the same search (code a). Then
trim returns to 32 and swap crosses the comparator inputs, so the comparator decides on -vout, and the second
search keeps a bit while cmp is 0 (code b). The comparator's own offset moves the two trip points in opposite
directions, so the final code (a + b + 1) >> 1 cancels it. Both searches end on the floor of their trip
point, and the final code lies within one code of the code nearest the mean trip point, which leaves up to
one LSB of quantisation (0.47 mV at the output at tt, from the 29.8 mV trim span that the SAR bench finds on
the model). cal_swap is static and is set before rst_n rises.

| falling edge after rst_n rises | cal_swap low | cal_swap high |
|---|---|---|
| 1, 2 | reset synchroniser | reset synchroniser |
| 34 | cmp_en rises | cmp_en rises |
| 35 to 40 | six decisions | six decisions, code a |
| 40 | cmp_en falls, done rises | cmp_en falls, trim returns to 32, swap rises |
| 41 to 43 | | swap wait, trim 32 |
| 44 | | cmp_en rises |
| 45 to 50 | | six decisions with the decision inverted, code b |
| 50 | | cmp_en and swap fall, trim takes (a + b + 1) >> 1, done rises |

With a 20 ns clock, done rises about 800 ns after rst_n in the single search and 1 us in the swap search.

sar_cal has three checks beside the lane's own:

- The SAR bench (benches/sar_bench.py, rtl/sar_cal_tb.sv) measures the DAC step of each bit and both
  comparator trip points through the transistors at tt, extracts the model there, and runs 100 calibrations
  of sar_cal around the model in Icarus at a 250 ps step, 50 with each value of cal_swap. The single-search
  cases are those of the first cut with two more at comparator offsets of +10 and -10 mV. The swap-search
  cases cover untrimmed offsets across the trim range and beyond it, comparator offsets of both signs up to
  10 mV with both trip points inside the range, five cases with one or both trip points beyond it, a
  comparator offset that the swap leaves at 0.2 mV, DAC steps from half to one and a half times the measured
  ones and single bits mismatched (each with a comparator offset), and resets in the first search, the swap
  wait, the second search, on a falling edge and as done rises.
- The reset test (rtl/sar_cal_reset_tb.sv) resets sar_cal alone at power-up with every input unknown,
  cal_swap included, and again in the wait, in the first search, on a falling edge, in the swap wait, in the
  second search and after done, with each value of cal_swap, and counts every unknown output.
- flow/sar_cal.sh takes sar_cal through the kit's stock OpenROAD flow on sky130hd ($FLOW_HOME) with a 20 ns
  clock and a 5% derate, times the routed block at ss_100C_1v60 and ff_n40C_1v95 from its SPEF, counts the
  routing DRC and antenna violations, and runs the SAR bench's cases again on the routed netlist with the
  kit's cell models and tests/cases/model_tt.coef. cal_swap is bounded like rst_n, by one period with no
  hold check, because it only changes in reset. The kit's fast Liberty stops at 1.95 V while the supply
  reaches 1.98 V, so the fast corner is timed 30 mV below the top of the supply. No timing at 1.98 V was run.

In every case the SAR bench checks the edges in the table, that swap stays low with cal_swap low, that no
output moves while clk is high, the number of decisions, and that the code is held after done. It judges each
search against its own trip point, a code within one of the best or, for a trip point beyond the range, the
end of the range. In the swap search the final code must be the rounded mean of the two searches' codes, read
from the last trial and decision of each, and when neither search is clipped it must lie within one code of
the best code for the mean trip point. With a non-monotonic DAC a final output within one mean step of the
best output also passes.

The sar and flow rows of the results tables give the failures, the unknown outputs, the violations and the
slack. In the same run the SAR bench's worst swap search inside the range ended 0.95 of a mean step from its
mean trip point, the reset test ran 8 calibrations, and the routed sar_cal had 245 cells (taps left out) and
32 flip-flops, against 72 and 21 with the single search alone. The worst setup path runs from cmp through the
decision into trim. Both candidates of the rounded mean are summed from flops, so that cmp only selects one,
and the SDC gives cmp 5 ns after the rising edge, which the comp_delay row holds.

Two planted logic faults are caught by the SAR bench: a search that stops one decision early
(sar_five_decisions) fails every case, and a second search whose decision is left uninverted
(sar_swap_uninverted) fails every swap-search case.

