# Grunion-RX datasheet

Grunion-RX is the analog front end of one lane of an optical-link receiver in SKY130 (sky130A). A fully
differential closed-loop transimpedance amplifier of two resistively loaded stages turns the photodiode
current into a differential voltage. After reset, a one-shot calibration measures the output offset with a
StrongARM comparator and cancels it with a 6-bit current-steering trim DAC at the inputs. The search runs in
sar_cal, a small SystemVerilog block. Every analog device is a 1.8 V device of the kit.

## Block diagram

```
                  +-------------- Rf, res_high_po, crossed ---------------+
                  |                                                       |
 photodiode       |   +----------+  mid  +---------------+  out           |
 inp, inn ->------+-->| stage 1  |------>| stage 2       |----+-----------+--> outp, outn
                  |   | CMFB1    |       | CMFB2, Cc, Rz |    |
                  |   +----------+       +---------------+    +--> swap --> strongarm --> cmp ---+
                  |                                             clk, cmp_en                    |
                  +<-- trim_dac <-- trim5..trim0 <-- sar_cal <---------------------------------+
                                                     clk, rst_n, cal_swap, done
 beta_bias: Vgs/R current for the tails and the DAC, common-mode references
```

The core (both stages, both CMFB amplifiers, Rf, Cc and Rz) is drawn in Magic, and every testbench that holds
it simulates its extracted netlist. The bias, the trim DAC and the comparator are simulated from their
schematics.

![tia_core layout](tia_core_layout.png)

## Ports

### Lane, grunion_rx

| port | direction | meaning |
|---|---|---|
| inp, inn | in | photodiode current, into one input and out of the other. The amplifier sets the input common mode. |
| outp, outn | out | differential output voltage, common mode held by CMFB2 |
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
the project's own configuration, signoff/crossed.toml, at these crossings too, with the levels, ac, loop, hd3
and startup testbenches:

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
ends and both temperature ends (60 in all) outside CI.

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

With cal_swap low the first search alone runs and done rises on the 40th falling edge. Its residual then
carries the comparator's offset and the one-sided quantisation of a single search.

Trim, swap and cmp_en change only on the falling edge, while the comparator is in reset, so the DAC and the
amplifier settle through the low half period before each decision.

| condition | value |
|---|---|
| clock | 50 MHz, 50% duty, 100 ps edges through 50 Ohm |
| done after rst_n rises | 50 clock periods (about 1.0 us) with cal_swap high, 40 with it low |
| comparator clock to cmp | see the comp_delay row |
| trim step at the output | about 0.45 mV at tt, range about +-14 mV |

The chain testbench ramps the supply from 0 to vdd in 500 ns, releases rst_n at the end of the ramp and starts
the clock there. The pattern starts at 1.8 us, after done. The cal_wait row gives the margin between the end
of the settling and the first rise of cmp_en.

## Rules of use

- The photodiode current must be zero until done rises. The search trims whatever differential current is
  at the inputs, so a signal during the search is cancelled as offset.
- rst_n must be released only once the supply is valid. The settling wait counts from the release.
- The clock must run from the release of rst_n until done. The comparator's clock stops once done is high, but
  the comparator stays on the outputs as a load.
- A new calibration needs a new reset pulse. The code is held as found and does not follow later changes of
  temperature or supply.

## Results

Every figure in the tables comes from one sign-off run of each configuration and is filled in by
tools/datasheet.py (`make datasheet`). Each row gives its limit, the figure at each corner with the worst in
bold, and the source of the figure:

| source | what was simulated |
|---|---|
| extracted layout | the drawn core from its Magic extraction (capacitance only), with the bias, the DAC and the comparator as schematics |
| schematic | a testbench that holds no drawn block, such as the comparator's own |
| model | the real-number model, alone or against the transistors |
| routed layout | sar_cal after the stock OpenROAD flow |

The lane and the crossings take the extraction with each device's fingers joined back into one instance, as
in the schematic. The core's own configuration simulates Magic's extraction as written.

Rows marked own are the project's, beside the specification's. Stretch rows are printed and gate nothing.
Mismatch rows run fixed seeds at each corner and give the worst seed, or the statistic that the row names.
The noise row is an estimate from .noise with the comparator's clock stopped, because ngspice has no periodic
noise analysis. A row not met or pending is printed with its status and the figure that the run gave.

<!-- BEGIN RESULTS: generated by tools/datasheet.py -->
Generated by tools/datasheet.py from the sign-off runs of signoff/grunion.toml, signoff/tia_core.toml, signoff/crossed.toml at commit 2c0b983. Bold marks the worst corner of each row where the corners differ. Edit the generator, not this text.

### Lane

signoff/grunion.toml ended in SIGNOFF PASS. Checks: lock pass, spec pass, faults pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| chain_typical | <= 0 |  | **0** | not required | not required | not required | extracted layout | met |
| chain | <= 0 |  | 0 | 0 | 0 | 0 | extracted layout | met |
| transimpedance | >= 68 | dBohm | 70.12 | 71.35 | 71.13 | **68.67** | extracted layout | met |
| bandwidth | >= 250 | MHz | 387.9 | **288.3** | 344.1 | 534.3 | extracted layout | met |
| noise | <= 150 | nA | 43.71 | **45.73** | 36.51 | 41.34 | extracted layout | met |
| pm_main | >= 50 | deg | 62.30 | 65.11 | 64.09 | **59.83** | extracted layout | met |
| pm_cmfb1 | >= 50 | deg | 74.51 | 78.28 | 71.10 | **68.55** | extracted layout | met |
| pm_cmfb2 | >= 50 | deg | 81.74 | 84.19 | 79.67 | **77.73** | extracted layout | met |
| offset_residual, greatest of 10 samples | <= 8 | mV | 4.235 | 3.918 | 4.188 | **4.604** | extracted layout | met |
| trim_range, least of 10 samples | >= 1 | codes | 25 | 25 | 25 | 25 | extracted layout | met |
| comparator_offset, sigma of 10 samples | <= 2 | mV | 1.651 | 1.584 | 1.525 | **1.732** | schematic | met |
| hd3 | <= -40 | dBc | -56.78 | **-47.55** | -53.30 | -67.49 | extracted layout | met |
| supply_current | <= 5 | mA | **2.721** | not required | not required | not required | extracted layout | met |
| startup | >= 1 |  | 1 | 1 | 1 | 1 | extracted layout | met |
| model_hd3 | <= 3 | dB | 1.080 | 0.7400 | 0.8400 | **1.570** | model | met |
| sar_bench | <= 0 |  | **0** | not required | not required | not required | model | met |
| sar_reset | <= 0 |  | **0** | not required | not required | not required | model | met |
| flow_violations | <= 0 |  | **0** | not required | not required | not required | routed layout | met |
| flow_setup | >= 0 | ns | **1.752** | not required | not required | not required | routed layout | met |
| flow_hold | >= 0 | ns | **0.1732** | not required | not required | not required | routed layout | met |
| pm_bias (own) | >= 50 | deg | 73.61 | 75.00 | 78.72 | **72.62** | extracted layout | met |
| saturation_margin (own) | >= 50 | mV | 363.2 | 208.3 | **176.7** | 436.1 | extracted layout | met |
| cmfb1_level (own) | <= 10 | mV | **0.3928** | 0.3908 | 0.0291 | 0.3001 | extracted layout | met |
| cmfb2_level (own) | <= 10 | mV | 0.4956 | **0.5002** | 0.1408 | 0.4022 | extracted layout | met |
| cal_wait (own) | >= 100 | ns | 552.1 | **435.8** | 456.4 | 637.6 | extracted layout | met |
| model_transimpedance (own) | <= 0.5000 | dB | 0 | 0 | 0 | 0 | model | met |
| model_bandwidth (own) | <= 10 | % | 1.340 | **1.950** | 1.490 | 0.8800 | model | met |
| model_node_ratios (own) | <= 0.3000 | dB | 0.2160 | 0.2210 | **0.2300** | 0.1790 | model | met |
| model_hd3_limit (own) | <= -40 | dBc | -55.70 | **-46.81** | -52.46 | -65.92 | model | met |
| gate_sar (own) | <= 0 |  | **0** | not required | not required | not required | routed layout | met |
| noise_stretch (stretch) | <= 100 | nA | 43.71 | **45.73** | 36.51 | 41.34 | extracted layout | stretch, met |
| offset_untrimmed, greatest of 10 samples (stretch) | reported | mV | 5.553 | 5.569 | **5.740** | 5.491 | extracted layout | stretch, reported |
| hd5_model (stretch) | <= -55 | dBc | -92.75 | **-80.54** | -86.95 | -105.4 | model | stretch, met |

### Drawn core

signoff/tia_core.toml ended in SIGNOFF PASS. Checks: lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| bandwidth | >= 250 | MHz | 388.0 | **288.3** | 344.1 | 534.4 | extracted layout | met |

### Crossings

signoff/crossed.toml ended in SIGNOFF PASS. Checks: lock pass, spec pass.

| row | limit | unit | ss_hot_rlow | ss_cold_rlow | sf_cold_rlow | ff_hot_rhigh | tt_cold_rlow | sf_hot_rhigh | fs_hot_rlow | source | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| saturation_margin | >= 50 | mV | 133.3 | 122.3 | 130.9 | 294.4 | 378.8 | 242.2 | **59.80** | extracted layout | met |
| cmfb1_level | <= 10 | mV | 0.2882 | 0.0621 | 0.3067 | 0.3959 | 0.3559 | 0.1336 | **0.5161** | extracted layout | met |
| cmfb2_level | <= 10 | mV | 0.4563 | 0.0993 | 0.1845 | 0.4836 | 0.4663 | 0.2219 | **0.6926** | extracted layout | met |
| transimpedance | >= 68 | dBohm | 68.71 | **68.54** | 68.55 | 71.41 | 68.64 | 71.32 | 68.82 | extracted layout | met |
| bandwidth | >= 250 | MHz | 427.0 | 505.4 | 504.6 | 292.2 | 529.0 | **283.4** | 441.4 | extracted layout | met |
| pm_main | >= 50 | deg | 62.41 | 60.53 | 60.48 | 64.87 | **59.94** | 65.43 | 61.48 | extracted layout | met |
| pm_cmfb1 | >= 50 | deg | 80.08 | 73.70 | 74.73 | 77.12 | **69.44** | 79.16 | 78.26 | extracted layout | met |
| pm_cmfb2 | >= 50 | deg | 85.28 | 81.34 | 82.05 | 83.43 | **78.37** | 84.75 | 84.14 | extracted layout | met |
| pm_bias | >= 50 | deg | **72.80** | 76.55 | 75.17 | 73.69 | 73.03 | 74.17 | 73.40 | extracted layout | met |
| hd3 | <= -40 | dBc | -60.19 | -65.79 | -63.60 | -46.16 | -67.95 | **-44.95** | -61.50 | extracted layout | met |
| startup | >= 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | extracted layout | met |

Every row of this configuration is the project's own.

### Plots

![Differential transimpedance at the four corners](transimpedance.png)

Differential transimpedance at the four corners, extracted layout, from signoff/grunion.toml at 2c0b983.

![Loop gains at the corner of least phase margin](loop_gains.png)

Loop gains at the corner of least phase margin, extracted layout, from signoff/grunion.toml at 2c0b983.

![Eye of the chain output at the four corners](chain_eye.png)

Eye of the chain output at the four corners, extracted layout, from signoff/grunion.toml at 2c0b983.

![HD3 and HD5 of the model against the transistors](model_harmonics.png)

HD3 and HD5 of the model against the transistors, model against transistors, from signoff/grunion.toml at 2c0b983.
<!-- END RESULTS -->

## Real-number model

model/grunion_rx_model.sv models the whole front end for the chip's simulations in differential quantities.
Each stage carries its own input-related and output-related odd polynomials, and each sits at the node whose
response shapes it, so the harmonics are filtered as in the transistors. The linear network (node
capacitances, Cc with Rz, Rf and the photodiode) is integrated at a fixed time step. The trim DAC adds one
current per bit and the comparator decides on the rising clock edge at its own trip offset.

| port | type | meaning |
|---|---|---|
| iin | real, A | photodiode current into inp and out of inn |
| clk | logic | calibration clock |
| cmp_en | logic | comparator enable |
| trim[5:0] | logic | trim code |
| vout | real, V | outp less outn |
| cmp | logic | comparator decision, 0 while cmp_en is low |

The coefficients are read at time zero from a text file of key and value lines, named by the plusarg
`+coefficients=PATH`. The keys and their units are listed in the model file. The model testbench extracts a
file at each corner from block simulations of the same corner, and compares the model's HD3 at 100 MHz with
the transistors'. The SAR testbench runs sar_cal around the model.

## Logic flow

flow/ takes sar_cal through the kit's stock OpenROAD flow on sky130hd with one short script, and times the
routed block at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate. Note that the kit's
fast Liberty stops at 1.95 V while the supply reaches 1.98 V. The fast corner is therefore timed 30 mV below
the top of the supply, where cells are slightly slower, and the hold slack in the results is the only margin
held against that difference. No timing at 1.98 V was run.
