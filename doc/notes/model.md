# Link model notes

The model superposes the sent bits on the fitted pulse at the slicer input, closes its own gain loop from the block curves, and clocks the Verilated logic once a clk_div4 cycle. Each slicer decides on the superposed voltage plus the chain, DAC, slicer and trim offsets at its clock pin's crossing plus the aperture, and every error rate that the model prints is an estimate from the decisions' margins against the input-referred noise and 1.5 ps rms of jitter, over at least 2^20 bits. Its equations, commands and accepted settings are in `model/README.md`.

The blocks bench and the lane take every parameter from their own block measurements at one corner, and the logic bench closes the logic's loops around the model with its own made-up parameters (`tests/cases/logic/analog.txt`). A run of the whole bring-up and a 2^20-bit jitter case takes seconds, so the model carries the long runs that transistors cannot.

## Failures

The cases below are the ones where the model or its runs did not work at first. Every figure here comes from the model on the made-up parameter file `tests/cases/model/parameters.txt` (or its copy `tests/cases/logic/analog.txt`), not from a corner's block measurements.

### Gain loop wandered by 0.3 dB

The first power-up runs wandered by about 0.3 dB for 15 us before settling (`agc_settling_us` = 15.5). The rectifier's amplitude was taken each clock period from points at a quarter UI, stepped by adding the step to a time, so rounding gave eight points in some periods and nine in others, and the extra point biased the amplitude by the pattern under it. We count the points as integers now. The same run settles within 0.1 dB in 0.29 us, and the settled vctrl (0.896 V) is where `rect_error` and the loop amplifier's current cross zero (0.9 V), less the 14 mV of uncancelled chain offset that the rectifier sees.

### Eye centre on a flat top

The model keeps the eye centre of the pulse to tell which sent bit a sampling instant belongs to. It first took the offset of largest eye height, keeping the earliest on a tie, and the made-up pulse has a flat top 0.5 UI wide, so the centre landed 0.25 UI early and the phase printouts of the CDR read 0.25 UI off at lock. The centre is now the middle of the offsets that share the largest height. Error counts were right before and after, since any instant inside the eye maps to the same bit.

### Bathtub cost

A bathtub of 33 points at 2^20 bits each took 28 s of CPU. Each evaluation of the slicer input recomputed the VGA's gain ratio with a power function, and the slope for the jitter term took two more superpositions. The gain ratio is now taken once a clk_div4 cycle and the slope comes from the pulse segments in the same pass, which brings the run to 12 s.

### Sinusoidal jitter from power-up

With the 0.25 UIpp sinusoid at 20 MHz and 300 ppm applied from power-up, `jtol` estimated 10^-2.6 and counted 2632 decision errors in 2^20 bits. The CDR reached READY, but its code turned at about a twentieth of the 15 codes a microsecond that 300 ppm needs, so the sampling phase slipped through the eye. The sinusoid moves the phase by 0.125 UI either way, far faster than the CDR can follow, and its early and late votes balance whatever the frequency register holds, so the integral path does not take up the offset and the lock detector still sees balanced votes. Either alone (the sinusoid at 0 ppm, or 300 ppm without it) gives no errors. A jitter-tolerance bench applies the sinusoid to a trained link, so `jtol` now starts it once READY is reached and waits 10 us before it counts. The same run then gives no decision errors and an estimate far below 1e-12. The logic bench keeps two cases with the sinusoid from power-up, at 0 ppm and at +300 ppm. With the later logic, whose lock also needs clean PRBS7 words, both train and then track 4000 words with no errors.

### Margin scan at 300 ppm

The margin-scan case of the logic bench first failed at +-300 ppm, with 128 words of relock and 256 of dwell a point. At 0 ppm the scan finds 31 error-free codes centred on the lock point, the known eye of the made-up pulse. At +300 ppm every point from offset -4 to +16 counts 9 to 39 flags, and at -300 ppm every point from -13 to +6, so no error-free run contains offset 0. The scan starts as soon as READY is seen. In these runs READY came while the CDR's frequency register still read about -1400 of the -2512 that 300 ppm needs (0.34 against 0.61 code an update), since votes balance while the phase still slips. A scan point stops the frequency update, so the register keeps that value and the phase slips through every point. Started 10 us after READY, when the register has reached about -2512, the same scans find 29 error-free codes centred on 0 at +300 ppm and 30 centred on -0.5 at -300 ppm, within one code and two codes of the 0 ppm scan. The fix belonged to the logic, not to the bench: lock now also needs a window of clean PRBS7 words, and each scan point first tracks for 1024 words. With that logic the case passes, with 31 error-free codes centred on -1 at 0 ppm, 30 centred on -0.5 at +300 ppm and 29 centred on 0 at -300 ppm (logic bench, made-up parameters).

### Margin scan walls

With the first made-up parameters (1 mV of noise, crossings 1.28 V/ns steep) a scan point within a code of a crossing already counted no errors, so the 0 ppm scan read 36 error-free codes with its centre at 2.5 once the logic began to lock on clean PRBS7. The checker is self-synchronising, so a point beyond 16 codes samples the neighbouring bit and reads as clean PRBS7, and only points near a crossing can count errors. The case now scans within +-16 codes and sets 10 mV of noise, which makes errors within about 1.6 codes of each crossing, and expects 29 codes. It finds 29 codes centred on -1 at 0 ppm, 28 centred on +0.5 at +300 ppm and 29 centred on 0 at -300 ppm (seed 1), so the +300 ppm centre lies 1.5 codes from the 0 ppm one against the one code allowed. Over seeds 1 to 5 the 0 ppm centre lies between -1 and 0 and the +300 ppm centre between 0 and +0.5. The CDR itself is centred: over 20000 clk_div4 cycles in READY the applied code lies 0.09 codes (0 ppm), 0.12 (+300 ppm) and -0.12 (-300 ppm) from the eye centre on average, within about +-1.1 codes at most (10 mV of noise, seed 1). A scan point, though, added its offset to the phase register as it stood when the point froze the proportional path, and the applied code that follows that register moves over about a code either way while tracking, so each wall could move by up to a code from point to point. The CDR now starts each scan point from its phase averaged over about 128 words (rtl/README.md), and the case passes: every centre lies within half a code of 0 and every width is 28 or 29 codes over seeds 1 to 8 (model logic cases, seed set by a copy of the case file).

### Settings that describe no link

`jtol --ppm -1e6` never ended, since the bit period ui / (1 + ppm * 1e-6) has no finite value there. A sinusoid with an amplitude but no frequency added nothing, so `--sj-hz 0 --sj-uipp 5` printed the estimate of a link without a sinusoid, and negative amplitudes and jitter were taken as given. `train --bits 0` printed 0 errors in 0 bits and exited 0. The link now refuses, before anything runs, an offset that leaves no positive bit period, a negative amplitude, frequency or random jitter, an amplitude without a frequency, a frequency at or above half the bit rate (the sinusoid is sampled once a bit), a slope (pi x UIpp x f x UI) that reaches 1, and random jitter of a unit interval or more. `jtol` also refuses an offset beyond the +-366 ppm that the CDR's frequency register can hold, and every count of bits must be at least 1 (2^20 for an estimate). The register's scale is tested against the Verilated logic: 10 us after training, the register reads -2512 LSB at +300 ppm and +2528 at -300 ppm (0.119 ppm an LSB), and it sits at its limit of -3072 at +450 ppm (model on the made-up parameters `tests/cases/model/parameters.txt`, the reads of the test `frequency_register_scale_of_the_logic` printed once at commit 9390a11, whose logic is that of f00f389).

### Logic cases that checked nothing

The logic bench ran an unknown kind (`kind scna`) as a train case and passed it, as it passed a case with no checks or with `limit_us -5`. It skipped the tracking checks without a word when READY was never reached, cut a case's name at its first dot, and counted a missing case file as a failed case but still exited 0. Every case file is now read and checked before any case runs: the kind, each key's kind, count and form, at least one check, and the link settings above. A file that fails stops the run with a non-zero exit. A case whose tracking checks cannot run for want of READY fails, and its name is the file's name less `.case`. The fifteen cases in `tests/cases/logic/` pass under these rules with the same results as before (`build/bin/hibex-model logic tests/cases/logic/*.case` at commits f00f389 and 9390a11, 3.0 s of CPU).
