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

RESULTS_TABLE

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
