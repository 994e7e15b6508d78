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
