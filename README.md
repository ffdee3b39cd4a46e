# dolmen-clock

dolmen-clock is the forwarded-clock PLL for the die-to-die link of an ASAP7 compute chiplet. It
multiplies a 225 to 275 MHz reference by 16, giving 3.6 to 4.4 GHz, and hands the transmit lanes
four quadrature phases (0, 90, 180, 270 degrees). It carries the biased dual loop of an 8 to 12 GHz
SiGe satellite synthesizer ("An Integrated 8-12 GHz Fractional-N Frequency Synthesizer in SiGe
BiCMOS for Satellite Communications", sections 2 and 3.6) to 0.7 V FinFETs: a fast fine path whose
filter node an equal resistor divider holds at mid-rail from an RC-filtered copy of the supply,
beside a slow coarse path that integrates onto one on-chip capacitor. It is a pre-layout design on
the kit's predictive models: hand-written SPICE in ngspice, at 0.7 V +-5 % and -40 to 125 C.

## Block diagram

```
ref_in -> refbuf -> refb ---------------------------------------> logic (clk_ref)
                     |                           phase_ok <- lockdet <- up/dn, refb, fdiv
                     v
          fdiv -> pfd(en) -> up/dn -+-> cp_fine   -> lf_fine -> vf --+
                                    |   (I1, dump held by dumpbuf)    |  R4 = R5 from vq (RC copy of vdd)
                                    +-> cp_coarse -> lf_coarse -> vc -+-> vco_src -> vr -> vco_ring
                                        (I2, dump held by dumpbuf)       (bands + coarse and     | 8 phases
          bias (R + diode) -> nb, pb: band unit current, I1, I2          fine V-to-I)            v
          vm (dumpbuf of the replica divider) -> cal ties of vf, vc               tapbuf x 8
  clk45 -> div2 x 4 (TSPC, reset) -> fdiv (/16) -> pfd, lockdet, logic   clk0/90/180/270 (+ 45, dummies)
```

The leaves are in circuits/, one subcircuit a file, each device with the reason for its size; the
level above them is circuits/dolmen_top.sp. Benches are plain ngspice decks in benches/; the
figures that a plain measure can't give come from C++ in meas/.

## Results

Every figure below names its run and says whether it comes from the schematic (hand-written
SPICE, kit models, ngspice 45) or from the loop model (C++ around the Verilator-built logic, on
parameters measured from the schematic at the same corner). No analog block is drawn; the control
logic alone is placed and routed, by the kit's stock OpenROAD flow. The corners are the
locked limits' tt 0.70 V 25 C, ss 0.665 V 125 C and ff 0.735 V -40 C, with R and C at 1.0, 1.2 and
0.8 x; rows that ask for both temperature ends run each corner at -40 and 125 C. Rows not met or
not built yet stand on signoff/pending with their reasons.

Unless a row names another run, its figures are from the fresh-clone CI run of commit a51089f
(empty HOME, this machine's 8 cores; SIGNOFF OPEN in 35 minutes; section CI time). Three rows are
open on the pending list: pump_offset, sj_sweep and model_logic_failures at ss. The column
a32f926 gives the figures of the fresh-clone CI run of a32f926 (SIGNOFF PASS), before the last
four rounds. Those cut the benches' CPU, gave the tap buffers a dummy lane (every whole
transistor deck at 2 ps at ff -40 C), ran the supply deck at 1.25 ps over two tone periods with
its band bits on vdd, seeded the PFD's flip-flops in the pumpmm bench, repaired the logic's
watchdog, search and lock flag (review T2 to T5), set the random jitter on a stated noise basis
and cut the source's flicker (T6), raised the fine filter's C1 from 80 to 240 fF against the
kick's tail (T10), and added the supply jitter by tone (T1). The design notes explain each move:
sections "CI failure at ff -40 C and the CI's length", "Control logic (dolmen_ctrl)" and "Supply
rejection and noise basis".

| row | limit | figure | a32f926 | corners | bench |
|---|---|---|---|---|---|
| lock_tt, lock_corners | residual <= 20 ps | 12.39 (tt), 12.82 (ss), 12.81 ps (ff) | 14.4, 14.6, 15.6 | tt, ss, ff | loop bench, settling run (behavioural oscillator and divider fitted at the corner; schematic) |
| lock_tt_kick, lock_corners_kick | kick >= 150 ps | 162.4 (tt), 165.9 (ss), 157.9 ps (ff) | 162.4, 165.9, 157.7 | tt, ss, ff | loop bench, settling run (schematic) |
| loop_tr_edges | exactly 10 | 10 at every corner | the same | tt, ss, ff | loop bench, whole transistor deck (schematic) |
| loop_tr_sign | 1 | 1 at every corner (tt: 30.0 ps to 3.4 ps in ten cycles) | the same | tt, ss, ff | loop bench, whole transistor deck (schematic) |
| loop_osc_flat (own) | <= 0.1 % | 0.032 (tt), 0.080 (ss), 0.014 % (ff) | 0.018, 0.057, 0.026 | tt, ss, ff | loop bench, oscillator alone (schematic) |
| model_phase_step | <= 20 % | 3.9 (tt), 3.8 (ss), 4.2 % (ff) | 4.3, 4.3, 4.4 | tt, ss, ff | loop bench: model against the settling run |
| model_freq_step | <= 20 % | 1.2 (tt), 0.5 (ss), 1.3 % (ff) | 1.3, 0.5, 1.7 | tt, ss, ff | loop bench: model against the settling run |
| lock_time | <= 10 us | 7.85 (tt), 7.75 (ss), 6.49 us (ff), worst of 3.6, 4.0, 4.4 GHz, the search's tie-break count included | 4.14, 5.08, 4.16 | tt, ss, ff | model bench (model) |
| bandwidth_low | >= 4 MHz | 6.80 (tt), 4.67 (ss), 9.81 MHz (ff) | 6.19, 4.27, 8.80 | tt, ss, ff | model bench (model) |
| bandwidth_high | <= 14 MHz | 7.97 (tt), 5.45 (ss), 11.19 MHz (ff) | 7.45, 5.63, 11.15 | tt, ss, ff | model bench (model) |
| phase_margin | >= 55 deg | 74.1 (tt), 76.1 (ss), 72.0 deg (ff) | 77.7, 78.7, 74.8 | tt, ss, ff | model bench (model) |
| drift_lock_held, drift_searches, drift_error, drift_vc_margin (own) | held; 0 searches; <= 20 ps; >= 0 V | held with no search at every corner; largest error 0.97 (tt), 1.83 (ss), 0.82 ps (ff); coarse window left 0.104, 0.081, 0.123 V | held, 0; 0.95, 1.96, 0.73 ps; 0.109, 0.081, 0.101 V | tt, ss, ff | model bench: a locked loop through a 50 K die-temperature ramp on the osc and pump tables of both temperatures (model) |
| random_jitter | <= 5 ps (stretch 4 ps) | 3.88 (tt), 4.47 (ss; stretch row missed), 3.31 ps (ff) on the noise basis; 2.29, 2.53, 2.04 ps on BSIM-CMG's defaults | 2.33, 2.57, 2.04 (BSIM-CMG's defaults) | tt, ss, ff | model bench: an estimate from the ring's ISF and the blocks' .noise (model) |
| supply_jitter | <= 10 ps pp | 0.99 (tt), 1.22 (ss), 1.05 ps (ff), at 1.25 ps steps | 1.33, 1.44, 1.23 | tt, ss, ff | supply bench, whole transistor deck in lock, band bits through kit buffers (schematic) |
| sj_sweep (own) | <= 10 ps pp | **38.3 (tt, at 0.3 MHz), 59.1 (ss, at 0.1 MHz), 26.8 ps pp (ff, at 0.3 MHz): not met** | not built | tt, ss, ff | model bench: a 10 mV pp vdd tone at 0.1 to 100 MHz through the sampled loop, on the oscillator's rejection from an .ac of its source and the taps' own term (model); on the pending list |
| ref_spur | <= -30 dBc (stretch -35) | -76.0 (tt), -71.7 (ss), -66.4 dBc (ff) | -61.7, -66.1, -53.7 | tt, ss, ff | supply bench (schematic) |
| power | <= 13 mW | 1.97 mW at tt, averaged over five reference cycles in lock, the taps' dummy lanes included (the transistor deck; the logic is not in it, its budget is 0.5 mW) | 1.65 | tt | supply bench (schematic) |
| quad_error | <= 4 deg | 3.32 deg, worst of 30 seeds at 3.6, 4.0 and 4.4 GHz; 3.41 deg with every wire load doubled (stretch row) | 3.36, 3.55 | tt | quad bench (schematic, 2 ps steps, each seed from the nominal run's running state) |
| duty_low, duty_high | 46 to 54 % | 49.59 to 51.15 %; 49.57 to 51.20 % at wire 2 (stretch rows) | 49.66 to 51.24, 49.63 to 51.28 | tt | quad bench (schematic) |
| mismatch_seeds, mismatch_sigma | 30 seeds; 15 mV | 30; 15 mV at one fin, over sqrt(nfin) | the same | tt | quad bench |
| logic_failures, logic_scenarios | 0 failed; >= 6 run | 0 of 22 | 0 of 8 | tt | logic bench (model on example parameters) |
| model_logic_failures, model_logic_scenarios (own) | 0 failed; >= 22 run | 0 of 22 at tt and ff; **1 of 22 at ss: not met** (lock_257.5mhz, a near-tie of two bands) | not built | tt, ss, ff | model bench: the logic's scenarios on the parameters it measured (model); on the pending list |
| logic_reset | 0 unknown bits | 0 | the same | tt | logic bench, Icarus |
| pump_offset (own) | <= 5 ps | **5.93 (tt), 8.81 (ss): not met**; 4.60 ps (ff), worst of 30 seeds with the PFD and its flip-flops seeded | 2.84, 3.21, 2.63 (pumps alone) | tt, ss, ff | pumpmm bench (schematic); on the pending list |
| pump_coarse_mm_rms (own) | <= 3 % | 2.48 (tt), 2.54 (ss), 2.85 % (ff) | the same | tt, ss, ff | pumpmm bench (schematic) |
| src_supply_rejection (own) | <= 0.2 /V | 0.106 (tt), 0.147 (ss), 0.095 /V (ff), band bits through kit buffers | 0.092, 0.134, 0.086 (quiet bits) | tt, ss, ff | srcsupply bench (src_supply block deck, schematic) |
| band_start (own) | <= 1 % | -0.012 to 0.152 % (worst ss 125 C): the band current's shortfall 1227.3 ns after a 0.5 ns supply ramp, when the first count window opens at 275 MHz (41.4 % at ss 125 C and 61.4 % at ss -40 C before vkf's start-up bypass, hand runs of c4fbad8) | not built | tt, ss, ff at -40 and 125 C | bandstart bench (schematic), fresh-clone CI run of 026369f, stopped before its end (section CI time) |
| band_start_dip (own) | <= 1 % | 0.002 to 0.103 % (worst ss 125 C), the same 1227.3 ns after a 200 ns dip of vdd to 0 V (13.2 to 14.5 % before the timers re-armed, hand runs of c4fbad8) | not built | tt, ss, ff at -40 and 125 C | bandstart bench (schematic), the same run |
| pump_start (own) | <= 1000 ns | 688.4 (tt), 991.3 (ss, vq), 440.7 ns (ff), the same within 0.1 ns at -40 and 125 C | 688.4, 991.2, 440.7 | tt, ss, ff at -40 and 125 C | pumpstart bench (schematic) |
| div2_first_rise_7g, _3g2 (own) | >= 15 input periods | 16.75 and 16.31 at the least (ff) | 16.74 and 16.31 | tt, ss, ff | div2 bench (schematic) |
| lockdet_fdiv_leads, lockdet_refb_leads, lockdet_aligned (own) | 0 at +-50 ps; 1 aligned | met at every corner | the same | tt, ss, ff | lockdet bench with the real pfd (schematic) |
| ring_start_a4u, _a25u, _b4u, _b25u (own) | 1 | 1 at all six points | the same | tt, ss, ff at -40 and 125 C | ringstart bench (schematic, 6 ns runs at 4 ps steps, 2 ns at 3 ps at 25 uA) |
| range_3g6, range_4g0, range_4g4 | >= 2 bands each | fewest 5 (3.6 GHz, ff 125 C), 6 (4.0 GHz, ff -40 C), 6 (4.4 GHz, ff -40 C) | 5, 6, 7 | tt, ss, ff at -40 and 125 C | osc bench (schematic) |
| range_*_2xwire | >= 2 bands each | fewest 5 (3.6 GHz, ff 125 C), 6 (4.0 GHz), 6 (4.4 GHz) | 6, 7, 7 | the same, every wire load doubled | osc bench (schematic) |
| gain_ratio | 7 to 14 | 9.81 to 10.00 | 9.80 to 10.10 | tt, ss, ff at -40 and 125 C | osc bench (schematic) |
| flow_setup, flow_hold | >= 0 ns | 0.207 ns setup (slow library; the watchdog's refb count sampled on fdiv's falling edge), 0.021 ns hold (fast library), 5 % derate | 0.466, 0.022 | slow and fast libraries | flow bench (the logic's routed layout, the flow's own RC extraction) |
| flow_violations | 0 markers | 0 | the same | | flow bench |
| flow_derate | >= 5 % | 5 % early and late | the same | | flow bench |
| flow_period | <= 3.636 ns | 3.636 ns (refb and fdiv) | the same | | flow bench |

The lock time grew by about 2.5 us, since the search counts its two best bands again over 256
cycles when they lie within two counts of each other (review T4), and by about 0.5 us more at tt
with the larger C1. The settling residual fell by 2 to 3 ps with C1 (design notes, items 160 to
163), and the spur by 10 to 19 dB. The supply jitter row is read at 100 MHz only; sj_sweep, the
worst of seven tones from 0.1 to 100 MHz, is 3 to 6 times over its 10 ps, mostly from the band
bias's supply term and vco_src's own rejection below the loop bandwidth (review T1, not fixed
yet).

The random jitter is an estimate, and it is judged on a stated noise basis. The kit's model
cards carry no noise parameters, and BSIM-CMG's defaults give flicker 100 times below BSIM4's
defaults and the long-channel channel noise, on which the ring alone would beat the thermal
bound of a ring oscillator. The noise benches therefore run on their own copy of the corner's
cards with BSIM4's default flicker coefficients and three times the channel thermal noise
(docs/datasheet.md, section Noise basis). The model bench prints the figure on BSIM-CMG's
defaults beside it (rj_default_ps), each source's share on both, and the ring's figure of merit
(ring_fom_db, -162.2 dB at tt on the basis, with the power it counts, ring_fom_power_mw). The
source's band sinks run at l=80n and its cascode gate line is filtered at 200 kHz, against its
flicker (commit 780ea03).

Four planted faults (tests/faults/, each a patch that signoff applies to a copy) show that the
rows catch a designer's slip, each caught in the fault check of the CI run of a51089f: vco_src's
hold capacitors returned to vss (src_supply_rejection, 6.28 to 7.42 /V against 0.2), the fine
filter's divider written as the sum of its resistors (bandwidth_high, 21.3 MHz at ff against 14,
model bench on the patched copy), the SDC period written for the 225 MHz reference (flow_period,
4.444 ns) and the watchdog's reset made synchronous (logic_reset, 6 unknown bits).

The settling run's residual is mostly the coarse path's slow tail, not a static offset of the
pumps: the PFD and pumps balance within +0.5 to +0.9 ps of zero skew (pump_zero block bench), and
the model with ideal pumps leaves -6.2 ps over the same cycles. With the coarse capacitor doubled
the residual fell to 8 to 9 ps at every corner, but the new logic's cold start at ss then did not
hold its close, so that change waits (design notes, item 161; static_offset on the pending list).
The whole-transistor settle from a 180 ps kick (`make loop-full CORNER=tt`, outside CI, hand run on commit 17434d7,
before the redesign): after 50 cycles the error sits at -29 ps (largest over the last ten cycles
29.6 ps), so the whole transistor loop did not settle within 20 ps there; the transistor
oscillator runs about 0.07 % fast with the pumps switching, not isolated yet.

![Lock transient at tt](docs/img/lock_tt.png)

Lock transient at tt, 25 C (schematic, loop bench of the CI run of commit a32f926): the
settling run's phase error and controls per reference cycle after a 162 ps kick, and the whole
transistor deck's ten cycles started in lock. Made by docs/plots/lock.gp (`make plots`).

![Tuning curves at tt](docs/img/tuning_tt.png)

Tuning curves at tt, 25 C (schematic; the osc run inside the model bench of the CI run of
commit a32f926): f against the coarse control for the 32 bands, fine control at mid-rail; the
dashed lines are 3.6, 4.0 and 4.4 GHz. Made by docs/plots/tuning.gp (`make plots`).

![Phase noise by source at tt](docs/img/phase_noise_tt.png)

Output phase noise by source at tt, 4.0 GHz (model estimate on the noise benches' spectra, on
the noise basis; hand run of `benches/command.sh model tt` on commit 780ea03). The bias's curve
ends near 60 MHz, where its share (the source's total less its own) falls to nothing. Made by
docs/plots/phase_noise.gp (`make plots`).

## Using it

The project needs `signoff`, the project's sign-off tool (installed on this machine as
/usr/local/bin/signoff; it is not part of this repository). Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending, the project's list of what is not met or not built yet, with its reason.

The main job takes about 7 CPU minutes (400 s at tt in the CI run of a51089f, four runs at once):
the loop model at tt from its own block benches, printing the lock time, the band found, the
bandwidth at both range ends, the 50 K temperature ramp's figures, the random jitter estimate,
the supply jitter by tone and the logic's scenarios on the measured parameters:

    make tools && benches/command.sh model tt

The closed loop on transistors at one corner (about 20 minutes at tt and 30 at ff on an idle
machine), the whole transistor deck in lock under a supply tone, the quad bench (30 seeds at 3.6,
4.0 and 4.4 GHz, four runs at once), the pump mismatch bench, and the whole-transistor settle from
a kick (about an hour, outside CI):

    benches/command.sh loop tt
    benches/command.sh supply tt
    WIRE=2 benches/command.sh quad tt
    benches/command.sh pumpmm tt
    make loop-full CORNER=tt

The whole transistor deck in lock under a 10 MHz supply tone for 200 ns, beside the model's figure
at that tone (outside CI, after a model bench run at tt; an estimated one to two CPU hours, not run yet):

    make loop-tone

The doubled-wire report (docs/wire_report.md) is generated from a signoff run and about 30
minutes of hand runs at tt at both wire loads:

    make report-2xwire RUN=build/signoff/dolmen

The control logic through the kit's stock OpenROAD flow (about 7 minutes at four threads), and the
crossings of the specification's ranges (each block's shortest bench, outside CI):

    make flow
    make crossings

The tests (what CI runs through `.ci/run`): build everything, run the short tests of the model,
the logic and the measurement code, run `signoff run` on signoff/dolmen.toml whole, and print the
pending list:

    make test

One block bench at one corner while designing (decks in benches/blocks/), and the logic's own
checks (rtl/README.md):

    make bench B=pump_iv CORNER=ss TEMP=125
    make lint logic-reset logic-seq

## CI time

Each command bench prints its CPU seconds (cpu_s, every run it starts included) and wall time
(wall_s) at its end. signoff starts up to 24 bench jobs at once (`-j 24`, one bench at one corner
and temperature point each, in the order in which the rows first name the benches), so that all
23 jobs of the osc, quad, model, loop and supply benches start together. Their ngspice runs then
share the cores through run slots, one a core and at most 8 (`slot` in benches/lib.sh): a run
waits for a free slot and holds it to its end. The loop and supply benches' runs look for a slot five times as
often as the others, so their long decks start first; a block bench's one run looks as often
and goes ahead after two minutes without a slot, and the pumpmm bench's short runs do not wait.
The table below is made from a signoff run's report and bench logs by
`make ci-time RUN=build/signoff/dolmen RUN_NAME="..."`.

<!-- ci-time: made by docs/ci_time.py -->
| bench | jobs | CPU s a job | CPU s | longest job (min) | started to ended (min) |
|---|---|---|---|---|---|
| osc | 12 | tt -40 C: 59, tt -40 C wire 2: 71, tt 125 C: 43, tt 125 C wire 2: 59, ss -40 C wire 2: 64, ss -40 C: 62, ss 125 C wire 2: 44, ss 125 C: 37, ff 125 C: 57, ff 125 C wire 2: 68, ff -40 C: 56, ff -40 C wire 2: 52 | 671 | 22.2 | 0.0 to 22.2 |
| quad | 2 | tt: 358, tt wire 2: 364 | 722 | 25.9 | 0.0 to 25.9 |
| logic | 1 | tt: 4 | 4 | 0.1 | 0.0 to 0.1 |
| model | 3 | ff: 480, tt: 400, ss: 377 | 1257 | 24.9 | 0.0 to 24.9 |
| loop | 3 | tt: 1881, ss: 1970, ff: 1986 | 5838 | 29.3 | 0.0 to 29.3 |
| supply | 3 | ff: 780, ss: 704, tt: 726 | 2210 | 20.0 | 0.0 to 20.0 |
| flow | 1 | tt: 455 | 455 | 6.0 | 0.1 to 6.1 |
| ringstart | 6 | tt -40 C: 32, tt 125 C: 36, ss -40 C: 35, ss 125 C: 36, ff -40 C: 42, ff 125 C: 43 | 224 | 3.0 | 2.1 to 6.1 |
| lockdet | 3 | tt: 39, ss: 38, ff: 41 | 118 | 2.4 | 3.6 to 7.4 |
| div2 | 3 | tt: 52, ss: 36, ff: 35 | 123 | 3.5 | 5.9 to 9.3 |
| pumpstart | 6 | tt -40 C: 2, tt 125 C: 4, ss -40 C: 8, ss 125 C: 2, ff -40 C: 4, ff 125 C: 5 | 26 | 2.1 | 6.1 to 8.2 |
| pumpmm | 3 | tt: 186, ss: 181, ff: 189 | 556 | 5.4 | 6.7 to 12.3 |
| srcsupply | 3 | tt: 127, ss: 128, ff: 212 | 467 | 6.0 | 7.4 to 13.6 |
| fault lf_fine_divider_sum | 3 | model ff: 380, model ss: 317, model tt: 341 | 1038 | 4.3 | 29.4 to 33.7 |
| fault logic_watchdog_sync_reset | 1 | logic tt: 3 | 3 | 0.1 | 30.0 to 30.1 |
| fault sdc_wrong_reference | 1 | flow tt: 378 | 378 | 4.3 | 29.4 to 33.7 |
| fault vco_src_hold_caps_to_vss | 3 | srcsupply ff: 180, srcsupply ss: 101, srcsupply tt: 100 | 381 | 4.0 | 29.4 to 33.3 |

Rows 29.3 minutes and fault check 4.4 minutes of wall time; bench CPU 12671 s for the rows and 1800 s for the fault check, 241 CPU minutes in all. The rows end with loop at ff (29.3 minutes after the first job started). Verdict OPEN; fresh-clone CI run of a51089f with an empty HOME, 35.2 minutes from .ci/run's start to its end (2113 s), SIGNOFF OPEN (pump_offset, sj_sweep and model_logic_failures open), 244 CPU minutes for the whole of .ci/run (bash's times).
<!-- ci-time end -->

That run is well inside the 60 minutes that CI must end within: the rows took 29 minutes, the
fault check 4, and building and packages 2. Against the CI run of f777742 (88 minutes, 598 CPU
minutes) the benches were cut (design notes, attempts 85 to 114), and the run slots keep the
runs at one a core, where before up to 22 ran on 8 cores and each run's CPU time about doubled
(loop at tt 4254 CPU s then, 1921 in the CI run of 9b3b535, with the same decks). Against that
run (34.9 minutes, 240 CPU minutes) the model bench rose by about 60 s a corner with the noise
decks on two bases, the supply rejection run and the logic's scenarios, and the srcsupply bench
by about 30 s with its rejection by tone. A second fresh-clone run, of 98c455e (docs, the pending
list and a comment in lf_fine after a51089f), gave every row the same figure and verdict in
36.1 minutes and 257 CPU minutes. The loop bench at ff is the last job
of the rows; it starts its settling runs and its ten-cycle whole transistor deck after about 9
minutes of band search and oscillator runs, and the tr deck is its longest run.

## Documents

- docs/datasheet.md: operating conditions, ports, registers, start-up, the figures per corner with
  their runs, and the changes from the original design.
- docs/design-notes.md: each design failure, its cause and its fix; attempts at missed limits.
- doc/design_review.rst: the design review table: each fault found in the plan, in the first loop
  and since, with its severity, its fix and the test or run that covers it.
- docs/wire_report.md: each margin of the ring and its tap buffers at wire 1 and with every wire
  load doubled (generated by meas/wire_report.cpp from the CI run of a32f926 and the hand runs
  of `make wire2-runs` on commit 8032ab9).
- docs/crossings.md: every block's shortest bench at the crossings of the specification's ranges
  (generated by `make crossings`; outside CI, its misses are on the pending list).
- rtl/README.md: the control logic's sequence, parameters and registers.
- model/README.md: the loop model's equations, commands and parameter file.
