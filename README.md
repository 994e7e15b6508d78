# Grunion-RX

Grunion-RX is the analog front end of one lane of an optical-link receiver in SKY130. A fully differential
closed-loop transimpedance amplifier turns the photodiode current into a differential voltage, and a one-shot
calibration after reset cancels its output offset with a 6-bit trim DAC at the inputs, a StrongARM comparator on
the outputs and a small SAR search in SystemVerilog. Every analog device is a 1.8 V device of the sky130A kit,
simulated in ngspice.

```
              +---------------- Rf (res_high_po), crossed ----------------+
              |                                                          |
 photodiode   |   +-----------+  mid  +--------------+  out              |
 inp, inn ->--+-->| stage 1   |------>| stage 2      |-----+-------------+--> outp, outn
              |   | CMFB1     |       | CMFB2, Cc, Rz|     |
              |   +-----------+       +--------------+     +--> strongarm --> cmp --+
              |                                               (clk and cmp_en)     |
              +<-- trim_dac <-- trim[5:0] <-- sar_cal (clk, rst_n) <---------------+
 beta_bias: tail currents, common-mode references, DAC unit current
```

## Results

Every figure below comes from one run: `make test` in .ci/run on a clean clone of commit cc1886d with an
empty HOME, which ended in 16 min 13 s on 8 cores with SIGNOFF PASS for crossed.toml and tia_core.toml and
SIGNOFF OPEN for grunion.toml, where only the parts listed in signoff/pending are open. Every row of the lane
simulates the drawn core from its extracted layout (Magic's capacitance extraction, with each device's fingers
joined back into one instance by tools/merge_fingers.py) and the other blocks from their schematics. Mismatch
rows take 10 fixed seeds at each corner. Rows marked own are the project's, beside the specification's.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| chain | 0 | bits | 0 | 0 | 0 | 0 |
| transimpedance | >= 68 | dBohm | 70.12 | 71.35 | 71.13 | 68.67 |
| bandwidth | >= 250 | MHz | 388 | 288 | 344 | 534 |
| noise | <= 150 (stretch 100) | nA | 43.7 | 45.7 | 36.5 | 41.3 |
| pm_main | >= 50 | deg | 62.3 | 65.1 | 64.1 | 59.8 |
| pm_cmfb1 | >= 50 | deg | 74.5 | 78.3 | 71.1 | 68.6 |
| pm_cmfb2 | >= 50 | deg | 81.7 | 84.2 | 79.7 | 77.7 |
| offset_residual, worst of 10 seeds | <= 8 | mV | 4.24 | 3.92 | 4.19 | 4.60 |
| offset_untrimmed, worst of 10 seeds | reported | mV | 5.55 | 5.57 | 5.74 | 5.49 |
| trim_range, least of 10 seeds | >= 1 | codes | 25 | 25 | 25 | 25 |
| comparator_offset, sigma of 10 seeds | <= 2 | mV | 1.65 | 1.58 | 1.53 | 1.73 |
| hd3 | <= -40 | dBc | -56.8 | -47.6 | -53.3 | -67.5 |
| supply_current | <= 5 (tt) | mA | 2.72 | not required | not required | not required |
| startup | >= 1 |  | 1 | 1 | 1 | 1 |
| pm_bias (own) | >= 50 | deg | 73.6 | 75.0 | 78.7 | 72.6 |
| saturation_margin (own) | >= 50 | mV | 363 | 208 | 177 | 436 |
| cmfb1_level (own) | <= 10 | mV | 0.39 | 0.39 | 0.03 | 0.30 |
| cmfb2_level (own) | <= 10 | mV | 0.50 | 0.50 | 0.14 | 0.40 |
| cal_wait (own) | >= 100 | ns | 552 | 436 | 456 | 638 |

The core's own configuration, tia_core.toml, passed DRC in KLayout's and Magic's decks, LVS and extraction in
the same run, and its bandwidth row on Magic's extraction as written (fingers not joined) gave 288 MHz at
ss_hot, the same as the lane's. The noise figure comes from .noise with the comparator's clock stopped. With
10 seeds, the comparator's offsets run from -2.8 to +2.2 mV, and the 40 calibrations ended on codes 25 to 37
of 0 to 63.

The remaining rows of the specification are not built yet and stand in signoff/pending: the model's HD3
against the transistors and its HD5 (stretch), the SAR bench and reset test around the model, and the flow's
violations and slack.

We hold the extracted core to aims beyond the limits at every locked corner and crossing: transimpedance at
least 68.5 dBohm, bandwidth at least 275 MHz and every phase margin at least 55 degrees. All three are met in
this run. The narrowest are the transimpedance at the ss, 1.62 V, -40 C, low-resistance crossing (68.54 dBohm),
the main loop at ff_cold (59.8 degrees) and the bandwidth at the sf, 1.62 V, 85 C, high-resistance crossing
(283 MHz).

## Crossings

The locked corners put the resistor and capacitor corner with the transistor corner. Real parts can cross
them, so the crossings below run as corners of the project's own configuration, signoff/crossed.toml, with
the levels, ac, loop, hd3 and startup benches on the extracted core. Figures are from the same CI run.

| crossing | process | vdd | temp | passives | saturation margin, mV | Zt, dBohm | f3dB, MHz | pm main, cmfb1, cmfb2, bias, deg | hd3, dBc |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_rlow | ss | 1.62 | 85 | low | 133 | 68.71 | 427 | 62.4, 80.1, 85.3, 72.8 | -60.2 |
| ss_cold_rlow | ss | 1.62 | -40 | low | 122 | 68.54 | 505 | 60.5, 73.7, 81.3, 76.6 | -65.8 |
| sf_cold_rlow | sf | 1.62 | -40 | low | 131 | 68.55 | 505 | 60.5, 74.7, 82.1, 75.2 | -63.6 |
| ff_hot_rhigh | ff | 1.62 | 85 | high | 294 | 71.41 | 292 | 64.9, 77.1, 83.4, 73.7 | -46.2 |
| tt_cold_rlow | tt | 1.98 | -40 | low | 379 | 68.64 | 529 | 59.9, 69.4, 78.4, 73.0 | -68.0 |
| sf_hot_rhigh | sf | 1.62 | 85 | high | 242 | 71.32 | 283 | 65.4, 79.2, 84.8, 74.2 | -45.0 |
| fs_hot_rlow | fs | 1.62 | 85 | low | 60 | 68.82 | 441 | 61.5, 78.3, 84.1, 73.4 | -61.5 |

The bias starts at every crossing. The first cut failed here: at ss and fs, 1.62 V, 85 C with low
resistors the stage tails were in triode and both CMFB loops had 15 to 18 degrees of margin, because the beta
multiplier's 1/(mu R^2) current made every load drop grow as 1/(mu R). The core current now goes as Vgs/R
(doc/failures.md).

`make crossings` runs every crossing of the five process corners, low, nominal and high passives, 1.62 and
1.98 V and -40 and 85 C, 60 in all, with the levels, ac, loop, startup and comparator benches, outside CI. Its
last run, on the extracted core at commit 434e2cf, ended in SIGNOFF PASS in about 8 minutes on 8 cores. The
worst of each row over the 60 crossings:

| row | limit | worst | where |
|---|---|---|---|
| saturation margin | >= 50 mV | 59.8 mV | fs, 1.62 V, 85 C, low |
| transimpedance | >= 68 dBohm | 68.54 dBohm | ss, 1.62 V, -40 C, low |
| bandwidth | >= 250 MHz | 283 MHz | sf, 1.62 V, 85 C, high |
| pm_main | >= 50 deg | 59.8 deg | fs, 1.98 V, -40 C, low |
| pm_cmfb1, pm_cmfb2 | >= 50 deg | 64.6, 75.0 deg | fs, 1.98 V, -40 C, high |
| pm_bias | >= 50 deg | 69.3 deg | ff, 1.98 V, 85 C, low |
| CMFB levels | <= 10 mV | 1.15 mV | fs, 1.98 V, 85 C, low |
| comparator systematic offset | within 2 mV | 0.002 mV | every crossing |
| startup | started | started | every crossing |

## Layout

![tia_core layout](doc/tia_core_layout.png)

layout/tia_core.tcl draws the core from the kit's device generators in Magic, 133 x 123 um. The floorplan is
mirrored about the vertical axis, with the inputs and the feedback ports at the bottom and the outputs at the
top. From the bottom the rows are the stage 1 loads interleaved with the Rf units, the stage 1 pair, the
degeneration resistors, the two tails, the stage 2 pair and the stage 2 loads with Rz. Both pairs are
common-centroid in two rows (A B over B A) with a dummy finger at each end, and the resistor rows end in
dummies. The Cc MIMs sit mirrored in the top corners, and the two CMFB amplifiers with their MIMs in the side
columns beside the tails. Every tap ring joins the one vss port. The picture is made by tools/layout_png.py
from the GDS that `make layout` builds.

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| inp, inn | in | common mode at vdd minus the stage 2 load drop, about 1.2 to 1.55 V | photodiode current; it must be zero until done rises |
| outp, outn | out | common mode about 1.38 V at tt | differential voltage, about 3.2 mV per uA of differential input at tt |
| clk | in | CMOS, 50 MHz | calibration clock; the comparator evaluates while it is high |
| rst_n | in | CMOS | low holds sar_cal in reset; rising starts one calibration |
| trim[5:0] | sar_cal to grunion_rx | CMOS | trim code, 32 in reset; a larger code pulls the output negative |
| cmp_en | sar_cal to grunion_rx | CMOS | comparator clock enable, low before the search and once done |
| cmp | grunion_rx to sar_cal | CMOS | latched decision, 1 when outp > outn |
| done | out of sar_cal | CMOS | calibration finished, code held until the next reset |
| vdd, vss | supply | 1.62 to 1.98 V | one supply |

sar_cal waits WAIT_CYCLES falling clock edges (32, with two more for its reset synchroniser) after rst_n
rises, so that the bias and both common-mode loops have settled before the first decision. It then raises
cmp_en, samples cmp and sets the next trial on each falling edge, and raises done after six decisions. With a
20 ns clock, done rises about 800 ns after rst_n. The photodiode current must be zero until then, because the
search would otherwise trim out the data.

## Blocks

| block | file | what it is |
|---|---|---|
| tia_stage1 | spice/tia_stage1.sp | lvt NMOS pair, res_high_po loads and source degeneration, split tail |
| tia_stage2 | spice/tia_stage2.sp | lvt NMOS pair, res_high_po loads, split tail |
| cmfb_amp | spice/cmfb_amp.sp | current-mirror OTA with its own dominant-pole MIM |
| tia_core | spice/tia_core.sp, layout/tia_core.tcl | both stages, both CMFB amplifiers, crossed Rf, Miller Cc with Rz, CM sense resistors; drawn in Magic |
| beta_bias | spice/beta_bias.sp | NMOS beta multiplier with start-up, which biases a Vgs/R current for the tails, the DAC and the CM references; its loop breaks at vx and vxg |
| trim_dac | spice/trim_dac.sp | 6-bit binary NMOS sinks steered to inp or inn, own switch drivers |
| strongarm | spice/strongarm.sp | StrongARM comparator, NAND SR latch, clock gate |
| grunion_rx | spice/grunion_rx.sp | analog top; grunion_rx_open brings the four loops out for the loop bench |
| sar_cal | rtl/sar_cal.sv | 6-bit SAR search, once after reset, with a settling wait |

Every resistor is one of the kit's fixed-width res_high_po devices. Rf, the loads, the bias resistors and the
replica references share the 2.85 um width, so their ratios track. Every MOSFET carries its drawn finger count.

The benches are plain ngspice decks in benches/. The SAR logic runs in them as RTL in Icarus through d_cosim
(rtl/sar_cal_cosim.sv, benches/sar_cosim.inc). Scripts in tools/ turn the waveforms and logs of the chain,
loop, hd3 and levels benches into figures, and tests/ holds their tests and the planted faults. The levels
bench reads each core device's saturation margin from a one-finger replica biased at that device's node
voltages, because the extracted core's devices are renumbered.

## Commands

```
make             # SAR logic for d_cosim, the chain pattern, the core's layout and its extraction
make layout      # draws tia_core into build/layout (.mag and GDS)
make layout-png  # redraws doc/tia_core_layout.png from that GDS ($PYTHON_EXE with the klayout module)
make chain       # the whole lane at tt: calibration code, residual offset, bit errors
make crossings   # every crossing of process, supply, temperature and passives, outside CI
make test        # unit tests, the pending list, then signoff run on each configuration in signoff/
```

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Yosys,
Magic, netgen and KLayout, Python 3 with numpy and pytest, the sky130A kit under $PDK_ROOT, and `signoff`, the
project's sign-off tool.
.ci/run installs the Python packages and the Debian packages it uses and checks that the others are on the
machine.

`make test` is the test command that CI runs. It needs the project's sign-off tool, `signoff`, installed on
the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists each row not met yet, with its reason and best figure, and each
part of the specification not built yet.
