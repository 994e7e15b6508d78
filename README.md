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

Every figure below comes from the schematic (no block is drawn yet) and from one run: `make test` in
.ci/run on a clean clone of commit 6901c99, which ended in SIGNOFF OPEN after 538 s on 8 cores. Mismatch rows
take 10 fixed seeds at each corner. Rows marked own are the project's, beside the specification's.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| chain | 0 | bits | 0 | 0 | 0 | 0 |
| transimpedance | >= 68 | dBohm | 70.12 | 71.42 | 70.95 | 68.58 |
| bandwidth | >= 250 | MHz | 387 | 295 | 313 | 516 |
| noise | <= 150 (stretch 100) | nA | 44.2 | 46.0 | 37.1 | 41.8 |
| pm_main | >= 50 | deg | 63.6 | 65.9 | 66.2 | 61.7 |
| pm_cmfb1 | >= 50 | deg | 74.6 | 76.7 | 78.4 | 71.8 |
| pm_cmfb2 | >= 50 | deg | 81.6 | 83.2 | 84.2 | 79.5 |
| offset_residual, worst of 10 seeds | <= 8 | mV | 4.47 | 4.82 | 4.23 | 4.78 |
| offset_untrimmed, worst of 10 seeds | reported | mV | 7.59 | 7.72 | 6.86 | 7.35 |
| trim_range, least of 10 seeds | >= 1 | codes | 21 | 22 | 17 | 20 |
| comparator_offset, sigma of 10 seeds | <= 2 | mV | 1.54 | 1.51 | 1.46 | 1.60 |
| hd3 | <= -40 | dBc | -59.5 | -52.1 | -46.9 | -67.0 |
| supply_current | <= 5 (tt) | mA | 2.75 | not required | not required | not required |
| startup | >= 1 |  | 1 | 1 | 1 | 1 |
| cmfb1_level (own) | <= 10 | mV | 0.64 | 0.58 | 0.66 | 0.51 |
| cmfb2_level (own) | <= 10 | mV | 0.77 | 0.82 | 0.81 | 0.59 |
| cal_wait (own) | >= 100 | ns | 606 | 521 | 452 | 664 |

The remaining rows of the specification are not built yet and stand in signoff/pending: the model's HD3
against the transistors and its HD5 (stretch), the SAR bench and reset test around the model, and the flow's
violations and slack. Transimpedance, bandwidth and the three phase margins are due on the extracted layout
of the core, which is not drawn yet, so their figures above are from the schematic with estimated wire loads.
The noise figure comes from .noise with the comparator's clock stopped. With 10 seeds, the comparator's
offsets run from -2.8 to +1.9 mV, and the 40 calibrations ended on codes 17 to 38 of 0 to 63.

The narrowest margins are the transimpedance at ff_cold (0.58 dB), HD3 at ss_cold (6.9 dB) and the bandwidth
at ss_hot (18%).

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| inp, inn | in | common mode at vdd minus the stage 2 load drop, about 1.1 to 1.6 V | photodiode current; it must be zero until done rises |
| outp, outn | out | common mode about 1.3 V at tt | differential voltage, about 3.2 mV per uA of differential input at tt |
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
| tia_core | spice/tia_core.sp | both stages, both CMFB amplifiers, crossed Rf, Miller Cc with Rz, CM sense resistors |
| beta_bias | spice/beta_bias.sp | NMOS beta multiplier on res_high_po with start-up, tail and DAC references, CM references |
| trim_dac | spice/trim_dac.sp | 6-bit binary NMOS sinks steered to inp or inn, own switch drivers |
| strongarm | spice/strongarm.sp | StrongARM comparator, NAND SR latch, clock gate |
| grunion_rx | spice/grunion_rx.sp | analog top; grunion_rx_open brings the three loops out for the loop bench |
| sar_cal | rtl/sar_cal.sv | 6-bit SAR search, once after reset, with a settling wait |

The benches are plain ngspice decks in benches/. The SAR logic runs in them as RTL in Icarus through d_cosim
(rtl/sar_cal_cosim.sv, benches/sar_cosim.inc). Scripts in tools/ turn the waveforms of the chain, loop and hd3
benches into figures, and tests/ holds their tests and the planted faults.

## Commands

```
make          # builds the SAR logic for d_cosim and the chain pattern
make chain    # the whole lane at tt: calibration code, residual offset, bit errors
make test     # unit tests, the pending list, then signoff run on each configuration in signoff/
```

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Yosys,
Python 3 with numpy and pytest, the sky130A kit under $PDK_ROOT, and `signoff`, the project's sign-off tool.
.ci/run installs the Python packages and the Debian packages it uses and checks that the others are on the
machine.

`make test` is the test command that CI runs. It needs the project's sign-off tool, `signoff`, installed on
the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists each row not met yet, with its reason and best figure, and each
part of the specification not built yet.
