# Hibex logic

The logic turns the 8 data and 8 edge bits that the slice delivers at 200 MHz into 16-bit words on a 100 MHz word clock, and runs the slice from power-up to READY: gain-loop wait, offset calibration, clock recovery, and afterwards a PRBS7 checker with a margin scan. Every flop but the capture registers runs on word_clk, and every time in the tables below is counted in words (one word is 16 UI, 10 ns at 1.6 Gb/s).

| File | Module |
|---|---|
| `hibex_logic.sv` | top, reset synchroniser on word_clk |
| `deser_8to16.sv` | capture on clk_div4, word_clk = clk_div4 / 2, 16 + 16 bit words |
| `sequencer.sv` | bring-up states, time-outs, error codes |
| `offset_cal.sv` | offset DAC and slicer trim search |
| `cdr.sv` | bang-bang CDR filter, interpolator code, lock detector |
| `prbs_check.sv` | self-synchronising PRBS7 checker, error counter, margin scan |
| `registers.sv` | register bus |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_div4 | in | 1 | 200 MHz from the divider |
| rst_n | in | 1 | asynchronous, from power-on reset, released after div_rst |
| dword | in | 8 | data bits, dword[0] earliest, valid around the rising edge of clk_div4 |
| eword | in | 8 | edge bits, eword[k] between dword[k] and dword[k+1] |
| reg_write | in | 1 | register write strobe, sampled on word_clk |
| reg_address | in | 5 | register address, sampled on word_clk |
| reg_write_data | in | 16 | register write data |
| reg_read_data | out | 16 | the register addressed at the last word_clk rising edge |
| word_clk | out | 1 | clk_div4 / 2, 100 MHz |
| pi_gray | out | 6 | interpolator code, Gray |
| offset_dac | out | 6 | offset DAC code, sign-magnitude |
| trim_d0, trim_d1, trim_e0, trim_e1 | out | 5 each | slicer trims, sign-magnitude |
| hold | out | 1 | 1 freezes vctrl |
| cal_en | out | 1 | 1 isolates the CTLE input and ties it to vcm |
| ready | out | 1 | link trained |
| cal_fail | out | 1 | calibration found an offset beyond its range |
| error_code | out | 4 | see below, 0 while no error |
| state | out | 3 | sequencer state |

```
module hibex_logic (
    input  logic        clk_div4,
    input  logic        rst_n,
    input  logic [7:0]  dword,
    input  logic [7:0]  eword,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        word_clk,
    output logic [5:0]  pi_gray,
    output logic [5:0]  offset_dac,
    output logic [4:0]  trim_d0, trim_d1, trim_e0, trim_e1,
    output logic        hold,
    output logic        cal_en,
    output logic        ready,
    output logic        cal_fail,
    output logic [3:0]  error_code,
    output logic [2:0]  state
);
```

Every output comes straight from a flop (reg_read_data too), so none of them glitches or depends on an input in the same cycle.

## Reset and clocks

rst_n clears every flop asynchronously, so the outputs are defined from the moment it is asserted, with or without a clock. Its release is synchronised by two flops on clk_div4, which then let word_clk start toggling, and by two flops on word_clk, which release the rest of the logic. The first word_clk rising edge comes on the third clk_div4 rising edge after rst_n is released, and the third word_clk rising edge (the seventh clk_div4 rising edge) is the first that the rest of the logic acts on. word_clk is low while rst_n is low. div_rst belongs to the divider. It comes from power-on reset and must be released before rst_n.

In simulation the clears act on the falling edge of rst_n, so a testbench must drive rst_n high and then low rather than start it low.

## Words

dword and eword are captured on every rising edge of clk_div4. The capture on the edge where word_clk rises is the earlier half of a word (bits 7..0) and the next capture is the later half (bits 15..8). The pair is moved into a holding register on the clk_div4 edge where word_clk falls, and read into the word register on the next word_clk rising edge, half a word_clk period later. The CDR counts its votes from the holding register in that half period (a 5 ns path from clk_div4 to word_clk), so they are registered together with the word. In the word, data[0] is the earliest bit, data[2k] comes from slicer d0 and data[2k+1] from d1, edge[2k] from e0 and edge[2k+1] from e1, and edge bit k lies between data bits k and k+1.

A code written at word_clk edge n (pi_gray, offset_dac or a trim) first reaches the word register completely at edge n+3. That word holds the captures at clk_div4 edges n+2 and n+2.5, whose samples were taken 9.7 to 19.4 ns after the change, because the deserialiser presents a sample 5.6 to 10.3 ns after it is taken. The interpolator settles within two clock periods (2.5 ns). The word before it (edges n+1 and n+1.5) holds samples taken from 0.3 ns before the change, so it is never used to judge the new code.

## Sequencer

| state | Name | hold | cal_en | CDR | Leaves |
|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | cleared (code 0, frequency 0) | to AGC on the next word while CONTROL.enable = 1 |
| 1 | AGC | 0 | 0 | coasts | to CAL after AGC_WAIT words |
| 2 | CAL | 1 | 1 | coasts | to CDR when offset_cal is done, FAIL when it fails or after CAL_TIMEOUT words |
| 3 | CDR | 0 | 0 | tracks | to AGC on the first lock and to READY on the second, to FAIL after CDR_TIMEOUT words without lock |
| 4 | READY | 0 | 0 | tracks | only on restart |
| 5 | FAIL | 0 | 0 | coasts | only on restart |

The first pass runs AGC, CAL and CDR. The first lock proves that data is present, so the sequencer then runs AGC, CAL and CDR once more (STATUS.pass = 1), with the gain loop settled on data, and only the second lock gives READY. ready = 1 exactly in state READY. A write of CONTROL.restart, from any state, clears the error and the CDR and returns to RESET. Every write to CONTROL also sets enable from bit 0, so a restart that should run straight on writes 0x0003, and one that should wait while registers are changed writes 0x0002 and later 0x0001. Coasting, the CDR neither takes votes nor updates its frequency, but keeps adding its stored frequency to the phase. That frequency is not zero after the first lock even at 0 ppm: in the model's training at ss_hot (parameters of the CI run on commit 92caf0f) the code drifts by about 2.5 codes a microsecond through the second AGC and CAL, and the second pass locks one UI later (code 13, then 45). Training still ends in READY.

| error_code | Name | Set when |
|---|---|---|
| 0 | NONE | |
| 1 | CAL_TIMEOUT | offset_cal is not done within CAL_TIMEOUT words |
| 2 | DAC_RANGE | the offset DAC's decisions do not change sign between -31 and +31 |
| 3 | TRIM_D0_RANGE | slicer d0's decisions do not change sign between trims -15 and +15 |
| 4 | TRIM_D1_RANGE | the same for d1 |
| 5 | TRIM_E0_RANGE | the same for e0 |
| 6 | TRIM_E1_RANGE | the same for e1 |
| 7 | NO_DATA | no lock within CDR_TIMEOUT words in the first pass |
| 8 | LOCK_LOST | no lock within CDR_TIMEOUT words in the second pass |

cal_fail = 1 with error codes 2 to 6. An error holds the sequencer in FAIL until restart.

## Offset calibration

Calibration runs in CAL with the CTLE input isolated, first for the offset DAC, then for the trims of d0, d1, e0 and e1 in that order. All trims are 0 during the DAC search, and the DAC keeps its result during the trim searches. Each search works on the signed value (DAC -31..+31, trim -15..+15) and converts it to sign-magnitude at the output (bit 5 or bit 4 set for a negative value).

A measurement waits CAL_SETTLE words plus one after the code is written and then counts the ones among 64 decisions: every bit of two words for the DAC (the four slicers together), the 8 bits of the slicer being trimmed in each of eight words for a trim. More than 32 ones means the input plus the code is positive. Each search measures the most negative code (which must read positive in at most 32 decisions) and the most positive (which must read more than 32), and fails with that target's error code otherwise. It then halves the interval between the last code that read negative and the last that read positive until they are adjacent, and keeps whichever of the two has its count of ones nearer 32 (the negative one on a tie). A DAC search takes 8 measurements and a trim search 7, and a measurement takes CAL_SETTLE plus 6 words for the DAC and plus 12 for a trim, so a calibration takes about 670 words at the reset values.

## CDR

The phase detector takes the 15 edge bits of a word that lie between two data bits of the same word. Where the two data bits differ, an edge bit equal to the earlier data bit is an early vote and one equal to the later data bit a late vote. The decision is +1 when early votes outnumber late votes, -1 when late votes outnumber early votes, and 0 otherwise. A higher binary code samples later, so +1 moves the code up.

The filter updates once every four words, on the first word whose samples were all taken at the last code (edge n+4 for a code written at edge n, see Words). Its phase register holds 6 integer bits (the code) and 12 fractional bits, and its frequency register a signed value in units of 2^-12 code an update. An update adds KP times the decision plus the frequency to the phase and KI times the decision to the frequency. The frequency is limited to +-3072 (0.75 code an update) and KP to 64 (1/4 code), so a phase step never exceeds one code. The code therefore moves at most one step every four words, which is 1/32 UI in 40 ns or 7.8e5 UI/s, and the frequency register reaches 5.9e5 UI/s, above the 4.8e5 UI/s (0.61 code an update) of 300 ppm. The code wraps from 63 to 0. The three words between updates compute the results for the three possible decisions, so the update itself is a selection.

The applied code (pi_gray is its Gray code) moves one step an update toward the phase's code plus the scan offset, the short way round. Outside a scan it equals the phase's code.

The filter also keeps an average of the phase for the margin scan, an exponential average with a weight of 1/32 an update (a time constant of 32 updates, 128 words). It is held as its distance from the phase. The phase and its average both advance by the frequency, so only the proportional steps move the distance, which is updated two words after each update from the registered decision.

Lock is judged over LOCK_WINDOW words of tracking. The window counts the updates and those with decision +1 and -1, and at its end reports lock when each direction took at least a quarter of the updates. Every word of the window must also be clean PRBS7 (no checker flag), and a flagged word clears lock and starts a new window. The balance shows that the loop has settled and that the frequency register has taken up any offset, while the clean words show that data is present. On noise alone the votes balance as well, so the checker is what rejects a link without data. STATUS.lock holds the result of the last whole window and is cleared whenever the sequencer changes state. The lock detector needs PRBS7 on the link during training.

## PRBS checker and margin scan

The checker predicts every bit of the word from the received bits 6 and 7 places earlier (x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7]) and flags each bit that differs, so one wrong bit is flagged up to three times and an inverted stream is flagged at every bit. A stream stuck at zero meets that prediction, so a bit that ends a run of seven zeros, which PRBS7 never holds, is flagged as well. The flags of a word are held for one word before anything uses them. The checker is in sync (STATUS.prbs_sync) after four consecutive words with no flag and out of sync after four consecutive words with one. In READY, outside a scan, PRBS_ERRORS adds the flags of every word and PRBS_WORDS counts the words. Both saturate at 65535, and a write to PRBS_ERRORS clears both.

A scan point is started in READY by writing CONTROL.scan_start (with enable, 0x0005) with the offset in SCAN_OFFSET (signed, -32..+31 codes, 1/32 UI a code). It clears SCAN_ERRORS and runs:

1. The CDR tracks for SCAN_RELOCK words.
2. The CDR's proportional path and frequency update stop, while its stored frequency is still added to the phase. The first update of the hold moves the phase to its average, and the applied code moves to the phase's code plus the offset, one step an update.
3. Five words after the applied code arrives, SCAN_ERRORS adds the flags of SCAN_DWELL words.
4. The applied code moves back to the phase's code one step an update, the CDR tracks again, and STATUS.scan_done is set.

STATUS.scan_busy is 1 from the start to scan_done. SCAN_ERRORS saturates at 65535 and covers SCAN_DWELL x 16 bits. During the dwell the phase moves only by the stored frequency, so an error of e in the frequency register shifts the point by e x SCAN_DWELL / 4 in units of 2^-12 code. The frequency register dithers by a few KI steps once locked, so the relock time must let it settle after the previous point's return. SCAN_RELOCK = 1024 and SCAN_DWELL = 256 keep the shift within half a code. An offset beyond +-16 codes samples the neighbouring bit, which the self-synchronising checker accepts as PRBS7, so the bathtub's walls lie within +-16.

A point starts from the average phase because the phase itself dithers by about a code either way while tracking. With the phase of one instant as the base, each wall of the bathtub moved by up to a code from point to point, and the logic bench's margin scan (seed 1) found the +300 ppm centre 1.5 codes from the 0 ppm centre against the one code allowed. The average's time constant is 128 words, so SCAN_RELOCK must be at least 512 words for it to forget the previous point's return.

## Registers

Writes take effect on the word_clk rising edge where reg_write is 1. At every word_clk rising edge reg_read_data takes the value that the register selected by reg_address held before that edge. Unlisted addresses read 0 and ignore writes. Times are in words, and a time of 0 acts as 1 except where noted.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] enable, [1] restart, [2] scan_start | 0x0001 | rw, restart and scan_start act on a write of 1 and read 0 |
| 0x01 | STATUS | [2:0] state, [3] ready, [4] cal_fail, [5] lock, [6] prbs_sync, [7] scan_busy, [8] scan_done, [9] pass, [15:12] error_code | 0x0000 | ro |
| 0x02 | PI_CODE | [5:0] applied binary code, [13:8] pi_gray | 0x0000 | ro |
| 0x03 | DAC_CODE | [5:0] offset_dac | 0x0000 | ro |
| 0x04 | TRIM_D | [4:0] trim_d0, [12:8] trim_d1 | 0x0000 | ro |
| 0x05 | TRIM_E | [4:0] trim_e0, [12:8] trim_e1 | 0x0000 | ro |
| 0x06 | CDR_FREQUENCY | [15:0] frequency register, signed, 2^-12 code an update | 0x0000 | ro |
| 0x07 | PRBS_ERRORS | [15:0] flags counted in READY | 0x0000 | ro, a write clears it and PRBS_WORDS |
| 0x08 | PRBS_WORDS | [15:0] words counted in READY | 0x0000 | ro |
| 0x09 | SCAN_ERRORS | [15:0] flags of the last scan point | 0x0000 | ro |
| 0x0A | AGC_WAIT | [15:0] words in AGC | 400 | rw |
| 0x0B | CAL_SETTLE | [15:0] words between a calibration code and its count | 8 | rw |
| 0x0C | CAL_TIMEOUT | [15:0] words allowed in CAL | 2000 | rw |
| 0x0D | CDR_TIMEOUT | [15:0] words allowed in CDR | 4000 | rw |
| 0x0E | LOCK_WINDOW | [15:0] words in a lock window, at least 8 for a lock | 256 | rw |
| 0x0F | SCAN_OFFSET | [5:0] signed code offset of a scan point | 0x0000 | rw |
| 0x10 | SCAN_RELOCK | [15:0] words of tracking before a scan point | 1024 | rw |
| 0x11 | SCAN_DWELL | [15:0] words counted at a scan point | 256 | rw |
| 0x12 | CDR_KP | [6:0] proportional step in 1/256 code, a write above 64 stores 64 | 64 | rw |
| 0x13 | CDR_KI | [7:0] frequency step, 2^-12 code an update | 16 | rw |

The reset times suit 1.6 Gb/s. AGC_WAIT is 4 us against the gain loop's 2 us settling. A calibration takes about 670 words against CAL_TIMEOUT = 2000. The farthest lock point is 16 codes away (lock points repeat every 32 codes, one UI), which the proportional path alone covers in 64 updates, and at 300 ppm the frequency register needs about 160 updates to take up the offset. Both are well inside CDR_TIMEOUT (40 us) with a 256-word lock window. KP = 64 (1/4 code) leaves room within the one-code limit for the 0.61 code an update that 300 ppm needs.
