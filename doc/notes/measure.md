# Measurements

## Design

The measurements are a small C++17 library and one tool, `hibex-measure`, described in `measure/README.md`. Every figure comes from linear interpolation between the rows that ngspice writes, so the time step of a bench limits the result and the tool adds no filtering of its own. The PRBS7 reference is the same register as the bench transmitter's (b[n] = b[n-6] xor b[n-7]). The transmitter's first bit, the start of its seven ones, reads as `prbs_phase = 120`.

A lane file of 200,000 rows and 21 columns (63 MB) is read in 1.0 s. The first reader split every row through a string stream and took 2.0 s, so rows are now parsed in place with `strtod`. Every line must end with an end of line and hold no NUL byte, and a cell must be a decimal number, so a file that ngspice did not finish writing is refused rather than read. These checks cost no measurable time: `hibex-measure mean` on a generated file of 200,000 rows and 21 columns (57 MB) took 1.4 to 1.6 s of CPU both with them and at commit f00f389 without them.

## Design failures

**Eye amplitude at an instant off the search grid.** The first eye test placed the instant 40 ps after the centre of an eye with straight transitions and expected the full 400 mV amplitude. The tool read 399.4 mV, because the centre search steps in 1/64 UI (9.77 ps) and found the centre 0.94 ps away from the true one. The figure was right for its grid, so the test now places the instant exactly four grid steps away and expects 350 mV of height and 400 mV of amplitude.

**A reversed sampling delay passed the PRBS tests.** We ran the tests against a copy of the tool that subtracted `--delay` instead of adding it. It still passed, because its first read time fell before the waveform, that word was dropped, and the stream then started one word later, exactly as the intended delay makes it. The delay test now also checks `bits_compared`, which differs by one word.

**The eye window rule was not pinned down.** A copy that counted every bit whose instant lies in the window, instead of every bit whose whole unit interval does, passed as well, because every test window started on a bit boundary. A test with a window that starts and ends inside a bit now expects 188 samples.

**A cut last line read as a number.** A waveform whose last line was cut before its exponent (`2.00000` of `2.000000e-01`) was read whole, so the cut cell counted as 2 V instead of 0.2 V. The reader took every line that parsed as numbers, and `strtod` reads a cut cell as a shorter number. It now refuses a last line without its end of line, in every command and in the interpolator's schedules, and a NUL byte, which a file cut by the system can hold. A test cuts `2.000000e-01` to `2.00000` and expects a refusal, while the same file with its exponent and end of line reads 200 mV. A hexadecimal cell (`0x1p-2`), which `strtod` also reads, is refused as well.
