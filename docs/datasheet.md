# dolmen-clock: datasheet

dolmen-clock multiplies a 225 to 275 MHz reference by 16 and hands the transmit lanes four
quadrature phases at 3.6 to 4.4 GHz. It is a biased dual loop: a fast fine path whose filter node
an equal divider holds at mid-rail from an RC-filtered copy of the supply, beside a slow coarse
path that integrates onto one on-chip capacitor. The oscillator is a four-stage ring tuned by 32
current bands, and a small logic block searches the band, closes the loop and reports lock.

Pre-layout. Every figure here names the run that made it and says whether it is from the
schematic (hand-written SPICE on the kit's predictive models, ngspice 45) or from the loop model
(C++ around the Verilator-built logic, on parameters measured from the schematic at the same
corner). Nothing is extracted. What is not met or not built stands on the pending list that CI
prints.

## Operating conditions

| parameter | value |
|---|---|
| reference (ref_in) | 225 to 275 MHz, rail to rail from a CMOS buffer |
| output | 16 x reference, 3.6 to 4.4 GHz, phases 0, 90, 180 and 270 deg |
| supply (vdd) | 0.7 V +-5 % |
| temperature | -40 to 125 C |
| lane load | 20 fF on each of clk0, clk90, clk180 and clk270 |
| corner tt | 0.70 V, 25 C, R and C at 1.0 x |
| corner ss | 0.665 V, 125 C, R and C at 1.2 x |
| corner ff | 0.735 V, -40 C, R and C at 0.8 x |

Rows that ask for both temperature ends run each corner at -40 and 125 C. Every local net carries
0.15 fF times the wire factor (1, or 2 with every wire load doubled). The outputs are untrimmed,
and the design contains no per-lane phase interpolator or duty-cycle corrector.

## Ports

The analog part is the subcircuit dolmen_top. The control logic is the SystemVerilog module
dolmen_ctrl, clocked by refb. You connect the pins of the same name between them.

| dolmen_top pin | direction | description |
|---|---|---|
| vdd, vss | supply | the only supply. The mid-rail bias takes its own RC-filtered copy inside |
| ref_in | input | reference clock |
| band0 to band4 | input | oscillator band, 0 to 31, a higher code gives a higher frequency |
| cal | input | high ties the coarse and fine controls (vc, vf) to mid-rail for the band search |
| pump_en | input | low holds the PFD in reset with both pumps steered to their dumps |
| div_rstb | input | low holds the /16 divider in reset with its output high |
| clk0, clk90, clk180, clk270 | output | quadrature clocks to the lanes |
| refb | output | buffered reference, the logic's clock |
| fdiv | output | the oscillator divided by 16 |
| phase_ok | output | high when the lock detector sees the phase error inside its window |

| dolmen_ctrl port | direction | description |
|---|---|---|
| clk_ref | input | refb |
| rst_n | input | reset, active low, asserted asynchronously and released on refb |
| fdiv | input | divider output, counted in its own clock domain |
| phase_ok | input | from the lock detector, synchronised to clk_ref |
| sel, we | input | register access and write enable |
| addr[3:0], wdata[7:0] | input | register address and write data |
| rdata[7:0] | output | read data, combinational on addr |
| band[4:0], cal, pump_en, div_rstb | output | to dolmen_top |
| lock | output | loop locked, low at once while refb is missing |
| lol | output | loss of lock, held until lock returns, high at once while refb is missing |
| err_noband | output | the best band missed the target by more than COARSE_SPAN |

## Registers

Writes take effect at a rising clk_ref edge with sel and we high. A write to CTRL or OVERRIDE
starts a new search, so a new override applies at once. With the override enabled the search
counts only the override band and sets err_noband from that count. If the band misses W by at
most COARSE_SPAN counts, the loop closes on it. Otherwise the loop stays open with cal high and
the PFD held in reset, and the band is counted again until CTRL or OVERRIDE is written.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | read/write | [0] band override enable | 0x00 |
| 0x1 | OVERRIDE | read/write | [4:0] override band | 0x10 |
| 0x2 | STATUS | read | [0] lock, [1] lol, [2] err_noband, [3] reference missing, [7:4] state | 0x00 |
| 0x3 | BAND | read | [4:0] band in use | 0x10 |
| 0x4 | COUNT | read | last window's fdiv count [7:0] | 0x00 |
| 0x5 | COUNT_HIGH | read | [1:0] last window's fdiv count [9:8] | 0x00 |
| 0x6 to 0xF | | read | reads 0 | 0x00 |

The sequencer's parameters are set when the logic is built:

| parameter | default | unit | meaning |
|---|---|---|---|
| WINDOW | 64 | refb cycles | count window W (8 to 128) |
| LONG_WINDOW | 256 | refb cycles | window of the tie-break count of the two best bands |
| BIAS_WAIT | 300 | refb cycles | wait from reset to the first search |
| SETTLE | 32 | refb cycles | wait after each band change before counting |
| CLOSE_WAIT | 8 | refb cycles | cal low and divider in reset before pump_en |
| ACQUIRE_TIMEOUT | 1024 | refb cycles | acquire time before a new search |
| LOCK_RUN | 256 | refb cycles | phase_ok run needed for lock |
| LOL_RUN | 8 | refb cycles | phase_ok low run that ends lock |
| COARSE_SPAN | 4 | counts | largest miss of the best band without err_noband |
| WATCHDOG | 16 | fdiv cycles | refb silence that raises ref_missing outside acquire, lock and hold |

## Start-up

Release rst_n once vdd is up. The bias wait counts from the release, and the start-up times
below are measured from the start of a 0.5 ns supply ramp.

The sequencer first waits for the bias. It then searches the bands with cal high and the PFD held
in reset. A successive approximation over the five band bits is followed by a count of each
neighbour of the best band not yet counted, and the band whose count is nearest W is kept. One
window resolves 1.6 %, while adjacent bands can be 2.5 % apart (ss), so when the second-best band
counts within two of the best, both are counted again over 256 cycles and the nearer is kept. To close
the loop, cal is dropped with the divider held in reset, and after CLOSE_WAIT cycles pump_en is
raised and div_rstb released on the same refb edge. Because the divider resets with its output
high, fdiv first rises 16 input periods after the release plus the divider's own delay (137, 174
and 234 ps at ff, tt and ss, div.sp in the model bench, schematic). At ss that delay is about one
oscillator period, so the loop closes with fdiv up to that far behind the next refb edge, and the
acquisition takes that error out with the rest. Lock is asserted
at the end of a window that counts exactly W fdiv edges, once phase_ok has been high for the last
256 cycles.

| state (STATUS[7:4]) | cal | pump_en | div_rstb | length | at 275 MHz | at 225 MHz |
|---|---|---|---|---|---|---|
| bias wait (0) | 1 | 0 | 0 | 300 cycles | 1.09 us | 1.33 us |
| search (1 to 5) | 1 | 0 | 1 | at most 7 bands, each 32 cycles of settling and a 64-cycle window, then at most 2 bands with 32 and 256 cycles | about 4.5 us | about 5.6 us |
| close (6) | 0 | 0 | 0 | 8 cycles | 29 ns | 36 ns |
| acquire (7) | 0 | 1 | 1 | until lock, at most 1024 cycles | 3.72 us | 4.55 us |
| locked (8) | 0 | 1 | 1 | until loss of lock | | |
| hold (9) | 0 | 0 | 1 | after a missing reference: 3 cycles and a 64-cycle window | 0.24 us | 0.30 us |

The bias wait must cover the start-up of the bias, the pumps and the oscillator's band current
at the slowest corner. The pumpstart bench ramps the supply from 0 with every node at 0 V and times
each pump's up current to within 5 % of its final value, nb (the band unit current's gate line) to
within 0.1 % and lf_fine's vq to within 0.5 % (pumpstart bench, fresh-clone CI run of b0dd843,
schematic):

| point | fine up current | coarse up current | nb | vq |
|---|---|---|---|---|
| tt -40 C | 315.6 ns | 320.2 ns | 177.6 ns | 688.5 ns |
| tt 125 C | 239.6 ns | 246.0 ns | 203.6 ns | 688.5 ns |
| ss -40 C | 489.1 ns | 494.0 ns | 290.7 ns | 991.3 ns |
| ss 125 C | 369.2 ns | 376.3 ns | 318.7 ns | 991.3 ns |
| ff -40 C | 191.7 ns | 195.5 ns | 106.8 ns | 440.7 ns |
| ff 125 C | 147.3 ns | 152.1 ns | 125.6 ns | 440.7 ns |

vq at ss sets the longest time, 991 ns, so the 300-cycle wait covers it by 0.10 us at 275 MHz.
The band unit current comes within 2 % 50 to 208 ns after the end of a 100 ns supply ramp over
the six points (bias_pts block bench, hand runs of the noise redesign, schematic).

The band current that the search counts is vco_src's output, which also waits on the source's
cascode gate. Its 200 kohm, 4 pF filter is bypassed at power-up until a local timer runs out, as
nb's is, and both timers are drained when vdd falls, so that they act again after a supply dip.
The bandstart bench ramps the supply from 0 V in the search's state (cal high, both pumps on their
dumps, band 16) and reads the band current 1227.3 ns later, when the first count window opens at
275 MHz, and again 1227.3 ns after a 200 ns dip of vdd to 0 V. The ring is replaced by a resistor
at its own vr/I at band 16. Shortfall below the final value, and time from the ramp until the
current stays within 1 % and 0.1 % of it (bandstart bench, fresh-clone CI run of b0dd843,
schematic):

| point | short at the first window | short after the dip | within 1 % / 0.1 % |
|---|---|---|---|
| tt -40 C | -0.008 % | 0.008 % | 574 / 844 ns |
| tt 125 C | 0.000 % | 0.010 % | 589 / 876 ns |
| ss -40 C | 0.100 % | 0.099 % | 852 / 1227 ns |
| ss 125 C | 0.152 % | 0.103 % | 876 / 1312 ns |
| ff -40 C | -0.008 % | 0.002 % | 363 / 540 ns |
| ff 125 C | -0.012 % | 0.003 % | 372 / 551 ns |

vkf's bypass opens 482 ns (ff 125 C) to 1336 ns (ss -40 C) after the ramp (bandstart block bench,
hand runs on commit 03225ae, schematic). At ss -40 C it opens inside the first window, after vk
has settled, so the band current does not move when it opens. The model's cold start scales the
oscillator by the measured band current's ratio to its final value, to the power of the ring's
current exponent (0.68, 0.64 and 0.72 at tt, ss and ff, fitted in the same CI run), so the lock times below count this start-up.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| fdiv's first rise after release | 17.01 / 16.43 | 17.42 / 16.63 (17.78 / 16.79 at wire 2, hand runs) | 16.75 / 16.31 input periods | div2 bench at 7 / 3.2 GHz in, fresh-clone CI run of b0dd843 (schematic) |
| lock from a valid reference, search included, worst of 3.6, 4.0 and 4.4 GHz | 7.86 us | 7.73 us | 6.48 us | model bench, fresh-clone CI run of b0dd843, with the search's tie-break count and the band current's start-up (model) |
| the same before the band current's start-up was counted | 7.85 us | 7.75 us | 6.49 us | model bench, CI run of a51089f (model) |
| the same before the tie-break count | 4.14 us | 5.08 us | 4.16 us | model bench, CI run of a32f926 (model) |
| the same before the noise redesign | 4.55 us | 4.88 us | 4.58 us | model bench, hand runs on the first circuits (model) |

The lock time is when the phase error comes within 20 ps and stays there. The search's
tie-break count adds up to 2.3 us at 250 MHz and 2.6 us at 225 MHz. The
lock flag rises after the lock time. lockdet's window is 30 ps at tt (20 to 40 ps over the
corners, section Blocks), wider than the lock time's 20 ps, so the flag waits for 256 cycles of
phase_ok, long enough for the coarse path's slow tail to come within 20 ps in every scenario of
the logic bench. Under a frequency ramp the tracking error can stay between 20 and 30 ps, and the
flag then means only that the error is inside lockdet's window.

Per reference at 225, 250 and 275 MHz (model bench, fresh-clone CI run of b0dd843, model): tt
7.86, 6.23 and 6.36 us on bands 6, 9 and 12; ss 6.46, 7.73 and 6.68 us on bands 9, 12 and 16;
ff 4.41, 6.48 and 5.94 us on bands 4, 6 and 8.

## Loss of lock

| cause | detected after |
|---|---|
| a window in lock that does not count exactly W edges | the end of that window |
| phase_ok low | LOL_RUN (8) consecutive refb cycles |

Each cause drops lock, asserts lol and starts a new search. lol stays high until lock returns. A
stopped divider counts zero in every window, so lock is lost and the searches that follow end
with err_noband.

### Missing reference

The logic counts refb edges in fdiv's clock domain and raises ref_missing (STATUS[3]) after fdiv
cycles with no refb edge in them: one in lock, two in acquire and hold, WATCHDOG (16) in the bias
wait and the search. The count does not alias at any refb rate up to 7 x fdiv, which covers a
reference far above every band. ref_missing drops pump_en and lock and raises lol at once, with
no refb edge, so the pumps stop about one period after the first missing edge and vc moves by a
few mV at most (table below).

When refb returns in close, acquire, lock or hold, the controls stay held for one 64-cycle
window. If that window counts within one of W, the loop closes again on the same band, with no
search. Otherwise, and whenever refb returns during the bias wait or the search, a new search
starts. lol stays high until lock returns.

| gap in lock at 4.0 GHz | pumps off after the first missing edge | vc moved (tt, ss, ff) | lock time / flag after refb returns (tt, ss, ff) |
|---|---|---|---|
| 3 edges | 4.2 ns | 1.7, 1.2, 2.9 mV | 0.53, 0.45, 0.63 us / 1.61 us |
| 100 edges | 4.2 ns | 1.7, 1.2, 2.9 mV | 0.61, 0.43, 0.67 us / 1.61 us |

The gaps come from the logic scenarios gap_3 and gap_100 on commit 877366e, run by hand on the
parameters that the CI run of 9b3b535 measured at each corner (model). The logic before the hold
(commit 2984631, the same scenarios) left the pumps on through the gap: 100 edges pulled vc down
to 0.19, 0.21 and 0.10 V (tt, ss, ff), and each gap started a new search.

## Loop

| figure | specification | tt | ss | ff | run |
|---|---|---|---|---|---|
| fine-path bandwidth, lowest / highest of both range ends | 4 to 14 MHz | 6.80 / 7.97 MHz | 4.67 / 5.45 MHz | 9.81 / 11.19 MHz | model bench, fresh-clone CI run of b0dd843 (model) |
| phase margin, lowest of both ends | >= 55 deg | 74.1 deg | 76.1 deg | 72.0 deg | model bench, fresh-clone CI run of b0dd843 (model) |
| lock time, search included, worst of 3.6, 4.0, 4.4 GHz | <= 10 us | 7.86 us | 7.73 us | 6.48 us | model bench, fresh-clone CI run of b0dd843, with the search's tie-break count and the band current's start-up (model) |
| random jitter 1 to 100 MHz at 4.0 GHz (estimate, noise basis) | <= 5 ps rms (stretch 4 ps) | 3.88 ps | 4.47 ps | 3.31 ps | model bench, fresh-clone CI run of b0dd843 (model on ISF and .noise) |
| the same on BSIM-CMG's default noise parameters | | 2.29 ps | 2.53 ps | 2.04 ps | the same runs |
| kick / largest error over the last ten cycles | >= 150 ps / <= 20 ps | 162.4 / 12.4 ps | 165.9 / 12.8 ps | 157.9 / 12.8 ps | loop bench, settling run, fresh-clone CI run of b0dd843 (schematic) |
| mean PFD-input skew over the last ten cycles | | -11.2 ps | -12.0 ps | -12.6 ps | loop bench, settling run, fresh-clone CI run of b0dd843 (schematic) |
| model against the settling run: kick / frequency step | <= 20 % | 3.9 / 1.2 % (115 MHz step) | 3.8 / 0.5 % (97 MHz step) | 4.1 / 1.3 % (145 MHz step) | loop bench, fresh-clone CI run of b0dd843 (model against schematic) |
| whole transistor deck, ten cycles from lock: divider edges, phase error | 10 edges (project's row) | 10, 30.0 to 3.5 ps | 10, 30.0 to 16.2 ps | 10, 29.9 to -1.1 ps | loop bench, whole transistor deck, fresh-clone CI run of b0dd843 (schematic) |
| oscillator alone, largest frequency change from its start | <= 0.1 % (project's row) | 0.032 % | 0.081 % | 0.010 % | loop bench, oscillator alone, fresh-clone CI run of b0dd843 (schematic) |
| oscillator f, kc, kf at the bench's preset | | 3.999 GHz, 3.52 GHz/V, 361 MHz/V | 4.000 GHz, 2.31 GHz/V, 231 MHz/V | 4.000 GHz, 4.87 GHz/V, 500 MHz/V | loop bench, oscillator alone, fresh-clone CI run of b0dd843 (schematic) |
| supply tone 10 mV pp at 100 MHz: jitter / reference spur | <= 10 ps pp / <= -30 dBc | 0.99 ps pp / -76.0 dBc | 1.22 ps pp / -71.8 dBc | 1.05 ps pp / -66.4 dBc | supply bench at 1.25 ps steps, fresh-clone CI run of b0dd843 (schematic) |
| supply tone 10 mV pp, worst of 31 tones from 0.1 to 100 MHz | <= 10 ps pp (project's row) | **40.2 ps pp** (0.20 MHz) | **61.3 ps pp** (0.16 MHz) | **26.8 ps pp** (0.32 MHz) | model bench, fresh-clone CI run of b0dd843 (model); not met |
| whole transistor deck's supply power in lock | <= 13 mW at tt | 1.97 mW | 1.77 mW | 2.35 mW | supply bench, fresh-clone CI run of b0dd843, the taps' dummy lanes included (schematic) |

The settling run's residual fell from 14.4, 14.6 and 15.6 ps (CI run of a32f926) when lf_fine's
C1 went from 80 to 240 fF, which keeps the fine pump linear over the kick at a cost of about 3
degrees of phase margin (design notes, section Supply rejection and noise basis). The settling run's skew is mostly the coarse integrator's slow tail, not a static
offset of the pumps (design notes, section Pump matching and static offset). The whole-transistor
settle (`make loop-full`, hand run at tt on commit 17434d7, before the noise redesign) sits near
-29 ps, 29.6 ps at most over its last ten of 50 cycles, so it did not come within 20 ps.

The loop suppresses a supply tone least between its coarse zero (about 0.36 MHz at tt) and its
bandwidth, and the oscillator follows vdd there through the band bias, so a tone at 0.16 to
0.32 MHz gives the most jitter. The plot (model bench of the fresh-clone CI run of b0dd843,
model) is made from a signoff run by `make sj-plot RUN=... RUN_NAME=...`.

![Supply jitter by tone](img/sj_sweep.png)

### Noise basis

The kit's model cards carry no noise parameters. The noise benches therefore run on their own
copy of the corner's cards with the parameters below added to every model, and the random jitter
row is judged on that basis. BSIM-CMG's own defaults give flicker 100 times lower and the
long-channel channel noise, on which the ring alone would beat the thermal bound of a ring
oscillator (about -165 dB). The figure on those defaults is printed beside it.

| parameter | NMOS | PMOS | source |
|---|---|---|---|
| NOIA | 6.25e41 | 6.188e40 | BSIM4's default |
| NOIB | 3.125e26 | 1.5e25 | BSIM4's default |
| NOIC | 8.75e9 | 8.75e9 | BSIM4's default |
| NTNOI | 3 | 3 | channel thermal noise at a gamma of 2 (long-channel theory 2/3), an assumed short-channel factor |

The random jitter splits by source as follows (model estimate, model bench by hand on commit
780ea03; each share integrated alone, the total their root sum of squares):

| source | tt | ss | ff | tt, BSIM-CMG's defaults |
|---|---|---|---|---|
| ring | 1.92 ps | 2.43 ps | 1.68 ps | 1.10 ps |
| vco_src | 3.14 ps | 3.51 ps | 2.62 ps | 1.82 ps |
| bias | 0.78 ps | 0.73 ps | 0.77 ps | 0.64 ps |
| fine pump | 0.50 ps | 0.55 ps | 0.44 ps | 0.18 ps |
| fine filter | 0.13 ps | 0.14 ps | 0.12 ps | 0.13 ps |
| coarse pump, refbuf | under 0.05 ps | under 0.05 ps | under 0.05 ps | under 0.03 ps |
| total | 3.79 ps | 4.37 ps | 3.24 ps | 2.23 ps |

The ring's figure of merit, L(10 MHz) - 20 log10(f0 / 10 MHz) + 10 log10(P / 1 mW) with P its
current times vr, is -162.2, -161.6 and -161.6 dB on the basis at tt, ss and ff (-167.0, -166.4
and -166.4 dB on BSIM-CMG's defaults), at 0.195, 0.191 and 0.209 mW.

## Quadrature and duty

| figure | specification | wire 1 | wire 2 | run |
|---|---|---|---|---|
| quadrature error, worst of 30 seeds at 3.6, 4.0 and 4.4 GHz | <= 4 deg | 2.83 deg | 2.94 deg | quad bench at tt, fresh-clone CI run of b0dd843 (schematic) |
| duty, worst of 30 seeds | 46 to 54 % | 49.65 to 51.24 % | 49.63 to 51.30 % | quad bench at tt, fresh-clone CI run of b0dd843 (schematic) |
| quadrature error without mismatch | | 0.19 deg | 0.18 deg | quad bench at tt, fresh-clone CI run of b0dd843 (schematic) |

The seeds are threshold offsets of 15 mV at one fin over the square root of the fins, on every
device of bias, vco_src, the ring and the eight tap buffers. The quad bench runs at tt only, and
tap_duty gives the ss and ff figures without mismatch (Blocks, below). The seeds draw their
offsets in device order, so the devices of vco_src's start-up bypass gave the ring and the taps
new draws: the CI run of a51089f, before them, read 3.32 and 3.41 deg.

## Oscillator

| figure | tt 25 C | ss 125 C | ff -40 C | run |
|---|---|---|---|---|
| bands reaching 3.6 / 4.0 / 4.4 GHz, wire 1 | 7 / 7 / 8 | 8 / 7 / 8 | 7 / 7 / 7 | osc bench, hand runs of the noise redesign before the tap buffer's merge (schematic) |
| Kc, Kf at the band nearest 4.0 GHz | 4024.1 MHz/V, 400.0 MHz/V | 2709.8 MHz/V, 271.2 MHz/V | 5751.0 MHz/V, 576.9 MHz/V | the same runs |
| lowest / highest frequency over all bands | 1.7356 / 7.0488 GHz | 1.8041 / 5.9551 GHz | 1.7764 / 8.2992 GHz | the same runs |
| oscillator df/f per volt of vdd at 1 kHz / 0.3 / 1 / 10 / 100 MHz, vq held | | 0.71 / 0.23 / 0.086 / 0.030 / 0.0072 | 0.80 / 0.22 / 0.13 / 0.065 / 0.023 | 0.62 / 0.29 / 0.098 / 0.019 / 0.010 | srcsupply bench, hand runs of 8c3b134 (.ac of the source times the ring's df/dI, plus the taps' own term, schematic) |

The Kc and Kf figures above come from the osc bench's first reduction, which read the ring's
operating point on the source's 25 mV grid and gave both gains 11 to 12 % high; transients of the
ring put them within 0.5 % of the present reduction (design notes, attempt 33). With it, the
fresh-clone CI run of 52845db (osc bench, schematic) found Kc and Kf of 2616.7 and 261.9 MHz/V at
ss 125 C and 5081.7 and 509.1 MHz/V at ff -40 C, at least 5 bands reaching 3.6 GHz (ff 125 C),
6 reaching 4.0 GHz (ff 125 C) and 7 reaching 4.4 GHz at wire 1, and 6, 7 and 7 at wire 2,
against 2 in the specification, at all twelve points, with the gain ratio Kc/Kf at 9.92 to 9.99. On the joined design the lowest band reaches down to 2.44 GHz at ff 125 C, wire 1,
and the highest up to 5.74 GHz at ss 125 C, wire 2 (osc bench, hand runs on commit 3736499,
schematic).
With vco_src's long band sinks and filtered cascode gate (commit 780ea03) the osc bench by hand at
wire 1 found at least 5, 6 and 6 bands reaching 3.6, 4.0 and 4.4 GHz (all at ff), the gain
ratio at 9.81 to 10.00, and Kc and Kf of 2683.4 and 273.4 MHz/V at ss 125 C and 5000.8 and
500.9 MHz/V at ff -40 C (schematic). The fresh-clone CI runs of a51089f and b0dd843 gave the same
bands and gain ratio at wire 1, and at least 5, 6 and 6 bands at wire 2 (osc bench, schematic).

## Blocks

The blocks' own figures, from their block benches run by hand at each corner's own temperature,
wire 1 unless noted (schematic):

| block | figure | tt 25 C | ss 125 C | ff -40 C | bench |
|---|---|---|---|---|---|
| bias | band unit current IU | 10.0 uA | 8.0 uA | 13.2 uA | bias_pts |
| bias | I*R over the six points (corner x -40/125 C) | within +-5.1 % | | | bias_pts |
| cp_fine | up / dn current at 0.35 V (bias block) | 296.4 / 296.5 uA | 237.6 / 237.5 uA | 387.6 / 387.6 uA | pump_iv |
| cp_fine | up/dn mismatch, out 0.25 to 0.45 V | 0.006 % | 0.050 % | 0.008 % | pump_iv |
| cp_fine | random up/dn mismatch, worst of 30 seeds | 20.6 % | 16.9 % | 24.3 % | pumpmm |
| cp_coarse | up / dn current at 0.35 V (bias block) | 29.7 / 29.7 uA | 24.5 / 24.5 uA | 38.8 / 38.8 uA | pump_iv |
| cp_coarse | up/dn mismatch, vc 0.2 to 0.5 V | 0.019 % | 0.28 % | 0.012 % | pump_iv |
| cp_coarse | random up/dn mismatch, 30 seeds, rms / worst | 2.48 / 5.40 % | 2.54 / 4.73 % | 2.85 / 6.12 % | pumpmm |
| cp_coarse and pfd | static phase offset at the worst of 30 seeds, pumps, PFD and its flip-flops seeded (limit 5 ps) | 5.93 ps (not met) | 8.81 ps (not met) | 4.60 ps | pumpmm bench, fresh-clone CI run of b0dd843; pumps alone 2.81, 3.18, 2.59 ps in the same runs |
| pfd + pumps | skew at zero coarse charge a cycle | +0.49 ps | +0.54 ps | +0.93 ps | pump_zero |
| dumpbuf | offset, in 0.2 to 0.5 V | 0.86 mV | 1.65 mV | 0.90 mV | dumpbuf |
| dumpbuf | error at +-150 uA, in 0.25 to 0.45 V | <= 6.0 mV | 25 to 42 mV (open) | <= 2.3 mV | dumpbuf |
| pfd | reset overlap (both pumps on) | 54.0 ps | 69.4 ps | 44.2 ps | pfd |
| pfd | worst up/upb, dn/dnb skew | 2.17 ps | 2.25 ps | 2.74 ps | pfd |
| lockdet | phase_ok window edge (high inside, low outside) | 20 to 30 ps | 30 to 40 ps | 20 to 30 ps | lockdet |
| lf_fine | vq drop / vq corner | 1.62 % / 1.19 MHz | 1.62 % / 0.82 MHz | 1.62 % / 1.85 MHz | lf_fine |
| lf_fine | C1, and the lower filter pole | 240 fF, 75 MHz | 288 fF, 52 MHz | 192 fF, 118 MHz | computed from the filter's R and C, with 20 fF of drains and wire on C1 |
| lf_coarse | Cc | 70 pF | 84 pF | 56 pF | lf_coarse |
| vco_src | dI/I over dVDD at 100 MHz, band bits through kit buffers on vdd (limit 0.2 /V) | 0.106 /V | 0.147 /V | 0.095 /V | srcsupply bench, fresh-clone CI run of b0dd843 |
| vco_ring + tapbuf | tap duty, no mismatch, 3.6/4.0/4.4 GHz | 50.31 to 50.45 % (quad bench, nominal, CI run of f777742) | 49.37 to 49.74 % | 50.47 to 50.73 % | tap_duty |
| vco_ring + tapbuf | quadrature error, no mismatch | 0.20 deg (quad bench, nominal, CI run of f777742) | <= 0.19 deg | <= 0.26 deg | tap_duty |
| vco_ring | leaves both latched states (4 and 25 uA bench current) | yes | yes | yes | ring_latch |
| div2 x 4 | divides by 16 at 7 GHz in, holds state at 3.2 GHz in | yes | yes (wire 2) | yes | div2 |
| refbuf | duty at 250 MHz | 50.00 % | 49.96 % | 50.01 % | refbuf |

The block figures come from the blocks' own hand runs (design notes), after the oscillator's
noise redesign (nb filtered at 100 kHz, ring and source at four times the current), the stacked
coarse pump and the 8-fin tap buffer, each on its own branch before they were joined. The
lock detector's window was bracketed in 10 ps steps. The Loop, Quadrature and duty, and
Oscillator sections hold the figures of the joined design where a run of it exists.

Power at tt, 4 GHz, from the block benches' operating points: ring and source 0.57 mW (ring
532 uA, osc bench operating point), eight tap buffers 0.83 mW at 4.4 GHz with their lanes and dummy lanes (quad
bench, nominal, CI run of f777742), fine pump with its dump follower 0.28 mW, coarse pump with its follower 0.14 mW
(pump_mm_coarse). The supply bench averages the whole transistor deck's supply power over ten
reference cycles in lock (Loop, above). The logic is not in that deck, and the architecture's
budget for it is 0.5 mW.

## Control logic layout

The control logic (dolmen_ctrl) is placed and routed on asap7 by the kit's stock OpenROAD flow
(`make flow`). It takes 185 um² with 195 flip-flops and routes with no violation. At the 275 MHz
reference its worst setup slack is 0.466 ns (slow library) and its worst hold slack 22 ps (fast
library), with a 5 % derate early and late (flow bench under `signoff sim` on commit 27a7864, on
the routed layout with the flow's own RC extraction). The fast library gives the second arc of
XOR2, XNOR2 and HAxp5 a different sense than the slow one, so hold through those cells is timed
with the slow tables there (signoff/pending).

![Routed control logic](img/ctrl_layout.png)

## Die temperature drift

After lock, a 50 K rise of die temperature over 200 us holds lock in the same band with no new
search at 3.6, 4.0 and 4.4 GHz (model on the osc and pump tables of both temperatures):

| corner, ramp | largest phase error | least coarse window left | run |
|---|---|---|---|
| tt, 25 to 75 C | 0.97 ps | 0.104 V | model bench, fresh-clone CI run of b0dd843 |
| ff, -40 to 10 C | 0.82 ps | 0.123 V | model bench, fresh-clone CI run of b0dd843 |
| ss, 75 to 125 C | 1.83 ps | 0.081 V | model bench, fresh-clone CI run of b0dd843 |

![Temperature ramp at tt](img/drift_tt.png)

The ramp at tt (model bench of the CI run of commit a32f926), made by docs/plots/drift.gp
(`make plots`).

## Crossings

Every block's shortest bench also ran at the crossings of the supply, temperature and passive
ranges (slow and cold, fast and hot at low supply, R and C against the transistors); the
crossings table, made by `make crossings`, holds every figure (schematic). The dump follower's offset at the top of the
coarse range at ff 125 C and 0.665 V, and the bias's I x R with R and C at 0.8 x at ss 125 C
below the supply range, miss their block budgets there (signoff/pending).

## Doubled wire loads

The ring and its tap buffers are the blocks most sensitive to parasitics, so their benches are
also run with every wire load doubled. The doubled-wire report, generated by `make report-2xwire`
from the CI run of 9dca0ab and hand runs at tt, gives every margin at both loads (schematic).
With every wire load doubled the fewest bands move from 5 / 6 / 7 to 6 / 7 / 7 (3.6 / 4.0 /
4.4 GHz), the gain ratio stays within 9.80 to 10.10, the quadrature error rises from 3.31 to
3.41 deg and duty stays within 49.56 to 51.19 % (quad bench of the CI run of f777742), the random jitter estimate rises from 2.33 to
2.52 ps at tt, and vco_src's supply rejection stays at 0.092 /V.

## Changes from the original design

The original is the 8 to 12 GHz SiGe BiCMOS fractional-N synthesizer of "An Integrated 8-12 GHz
Fractional-N Frequency Synthesizer in SiGe BiCMOS for Satellite Communications" (sections 2 and
3.6). Its biased dual loop is kept.

| original | here | reason |
|---|---|---|
| LC Colpitts VCO array | four-stage pseudo-differential ring with latch inverters | area on a 7 nm die-to-die link; quadrature phases come from the ring itself |
| varactor sub-bands | binary current bands into a PMOS source | the kit has no varactor model, and a current tunes a ring |
| ECL prescaler and counters | four TSPC divide-by-two stages | a fixed N = 16, in CMOS at 0.7 V |
| 100 nF off-chip coarse capacitor | 70 pF on chip (lf_coarse) | no pin for it, and a faster lock is wanted |
| 40-bit MASH modulator | none: integer N | a forwarded clock needs no fractional steps |
| separate quiet 3.3 V supply | an RC-filtered copy of the 0.7 V rail (400 ohm, 330 pF), used only for the mid-rail bias | one supply on the chiplet |
