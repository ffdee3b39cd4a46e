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

Unless a row names another run, its figures are from the fresh-clone CI run of commit b0dd843
(empty HOME, this machine's 8 cores; section CI time). That run ended SIGNOFF FAIL, and only from a
stale pending row: model_logic_failures was met at every corner, so its row was dropped from the
pending list (66a508c), which leaves two rows open on it, sj_sweep and pump_offset. The column
a32f926 gives the figures of the fresh-clone CI run of a32f926 (SIGNOFF PASS), before the last
rounds. Those cut the benches' CPU, gave the tap buffers a dummy lane (every whole transistor
deck at 2 ps at ff -40 C), ran the supply deck at 1.25 ps over two tone periods with its band
bits on vdd, seeded the PFD's flip-flops in the pumpmm bench, repaired the logic's watchdog,
search and lock flag (review T2 to T5), set the random jitter on a stated noise basis and cut the
source's flicker (T6), raised the fine filter's C1 from 80 to 240 fF against the kick's tail
(T10), added the supply jitter by tone (T1), and gave vco_src's cascode gate filter a start-up
bypass that re-arms after a supply dip, with the band start-up rows and the model's cold start
on the measured band current. The design notes explain each move: sections "CI failure at ff -40
C and the CI's length", "Control logic (dolmen_ctrl)", "Supply rejection and noise basis" and "Band
current at start-up".

| row | limit | figure | a32f926 | corners | bench |
|---|---|---|---|---|---|
| lock_tt, lock_corners | residual <= 20 ps | 12.38 (tt), 12.81 (ss), 12.79 ps (ff) | 14.4, 14.6, 15.6 | tt, ss, ff | loop bench, settling run (behavioural oscillator and divider fitted at the corner; schematic) |
| lock_tt_kick, lock_corners_kick | kick >= 150 ps | 162.4 (tt), 165.9 (ss), 157.9 ps (ff) | 162.4, 165.9, 157.7 | tt, ss, ff | loop bench, settling run (schematic) |
| loop_tr_edges | exactly 10 | 10 at every corner | the same | tt, ss, ff | loop bench, whole transistor deck (schematic) |
| loop_tr_sign | 1 | 1 at every corner (tt: 30.0 ps to 3.5 ps in ten cycles) | the same | tt, ss, ff | loop bench, whole transistor deck (schematic) |
| loop_osc_flat (own) | <= 0.1 % | 0.032 (tt), 0.081 (ss), 0.010 % (ff) | 0.018, 0.057, 0.026 | tt, ss, ff | loop bench, oscillator alone (schematic) |
| model_phase_step | <= 20 % | 3.9 (tt), 3.8 (ss), 4.1 % (ff) | 4.3, 4.3, 4.4 | tt, ss, ff | loop bench: model against the settling run |
| model_freq_step | <= 20 % | 1.2 (tt), 0.5 (ss), 1.3 % (ff) | 1.3, 0.5, 1.7 | tt, ss, ff | loop bench: model against the settling run |
| lock_time | <= 10 us | 7.86 (tt), 7.73 (ss), 6.48 us (ff), worst of 3.6, 4.0, 4.4 GHz, the search's tie-break count and the band current's measured start-up included | 4.14, 5.08, 4.16 | tt, ss, ff | model bench (model) |
| bandwidth_low | >= 4 MHz | 6.80 (tt), 4.67 (ss), 9.81 MHz (ff) | 6.19, 4.27, 8.80 | tt, ss, ff | model bench (model) |
| bandwidth_high | <= 14 MHz | 7.97 (tt), 5.45 (ss), 11.19 MHz (ff) | 7.45, 5.63, 11.15 | tt, ss, ff | model bench (model) |
| phase_margin | >= 55 deg | 74.1 (tt), 76.1 (ss), 72.0 deg (ff) | 77.7, 78.7, 74.8 | tt, ss, ff | model bench (model) |
| drift_lock_held, drift_searches, drift_error, drift_vc_margin (own) | held; 0 searches; <= 20 ps; >= 0 V | held with no search at every corner; largest error 0.97 (tt), 1.83 (ss), 0.82 ps (ff); coarse window left 0.104, 0.081, 0.123 V | held, 0; 0.95, 1.96, 0.73 ps; 0.109, 0.081, 0.101 V | tt, ss, ff | model bench: a locked loop through a 50 K die-temperature ramp on the osc and pump tables of both temperatures (model) |
| random_jitter | <= 5 ps (stretch 4 ps) | 3.88 (tt), 4.47 (ss; stretch row missed), 3.31 ps (ff) on the noise basis; 2.29, 2.53, 2.04 ps on BSIM-CMG's defaults | 2.33, 2.57, 2.04 (BSIM-CMG's defaults) | tt, ss, ff | model bench: an estimate from the ring's ISF and the blocks' .noise (model) |
| supply_jitter | <= 10 ps pp | 0.99 (tt), 1.22 (ss), 1.05 ps (ff), at 1.25 ps steps | 1.33, 1.44, 1.23 | tt, ss, ff | supply bench, whole transistor deck in lock, band bits through kit buffers (schematic) |
| sj_sweep | <= 10 ps pp | **40.2 (tt, at 0.20 MHz), 61.3 (ss, at 0.16 MHz), 26.8 ps pp (ff, at 0.32 MHz): not met**, worst of 31 tones, ten a decade | not built | tt, ss, ff | model bench: a 10 mV pp vdd tone at 0.1 to 100 MHz through the sampled loop, on the oscillator's rejection from an .ac of its source and the taps' own term (model); on the pending list |
| ref_spur | <= -30 dBc (stretch -35) | -76.0 (tt), -71.8 (ss), -66.4 dBc (ff) | -61.7, -66.1, -53.7 | tt, ss, ff | supply bench (schematic) |
| power | <= 13 mW | 1.97 mW at tt, averaged over five reference cycles in lock, the taps' dummy lanes included (the transistor deck; the logic is not in it, its budget is 0.5 mW) | 1.65 | tt | supply bench (schematic) |
| quad_error | <= 4 deg | 2.83 deg, worst of 30 seeds at 3.6, 4.0 and 4.4 GHz; 2.94 deg with every wire load doubled (stretch row); the seeds' draws moved with vco_src's new devices (3.32 and 3.41 deg in the CI run of a51089f) | 3.36, 3.55 | tt | quad bench (schematic, 2 ps steps, each seed from the nominal run's running state) |
| duty_low, duty_high | 46 to 54 % | 49.65 to 51.24 %; 49.63 to 51.30 % at wire 2 (stretch rows) | 49.66 to 51.24, 49.63 to 51.28 | tt | quad bench (schematic) |
| mismatch_seeds, mismatch_sigma | 30 seeds; 15 mV | 30; 15 mV at one fin, over sqrt(nfin) | the same | tt | quad bench |
| logic_failures, logic_scenarios | 0 failed; >= 6 run | 0 of 22 | 0 of 8 | tt | logic bench (model on example parameters) |
| model_logic_failures, model_logic_scenarios | 0 failed; >= 22 run | 0 of 22 at tt, ss and ff | not built | tt, ss, ff | model bench: the logic's scenarios on the parameters it measured (model) |
| logic_reset | 0 unknown bits | 0 | the same | tt | logic bench, Icarus |
| pump_offset | <= 5 ps | **5.93 (tt), 8.81 (ss): not met**; 4.60 ps (ff), worst of 30 seeds with the PFD and its flip-flops seeded | 2.84, 3.21, 2.63 (pumps alone) | tt, ss, ff | pumpmm bench (schematic; pumps alone 2.81, 3.18, 2.59 ps); on the pending list |
| pump_coarse_mm_rms (own) | <= 3 % | 2.48 (tt), 2.54 (ss), 2.85 % (ff) | the same | tt, ss, ff | pumpmm bench (schematic) |
| src_supply_rejection (own) | <= 0.2 /V | 0.106 (tt), 0.147 (ss), 0.095 /V (ff), band bits through kit buffers | 0.092, 0.134, 0.086 (quiet bits) | tt, ss, ff | srcsupply bench (src_supply block deck, schematic) |
| band_start (own) | <= 1 % | -0.012 to 0.152 % (worst ss 125 C): the band current's shortfall 1227.3 ns after a 0.5 ns supply ramp, when the first count window opens at 275 MHz (41.4 % at ss 125 C and 61.4 % at ss -40 C before vkf's start-up bypass, hand runs of c4fbad8) | not built | tt, ss, ff at -40 and 125 C | bandstart bench (schematic) |
| band_start_dip (own) | <= 1 % | 0.002 to 0.103 % (worst ss 125 C), the same 1227.3 ns after a 200 ns dip of vdd to 0 V (13.2 to 14.5 % before the timers re-armed, hand runs of c4fbad8) | not built | tt, ss, ff at -40 and 125 C | bandstart bench (schematic) |
| pump_start (own) | <= 1000 ns | 688.5 (tt), 991.3 (ss, vq), 440.7 ns (ff), the same at -40 and 125 C | 688.4, 991.2, 440.7 | tt, ss, ff at -40 and 125 C | pumpstart bench (schematic) |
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
with the larger C1. Counting the band current's start-up left it within 0.02 us of the run before
it, since vkf's bypass brings that current within 0.2 % of final before the first count window
(on the circuits before the bypass the model gave 12.19 us at ss, hand run). The settling residual fell by 2 to
3 ps with C1 (design notes, items 160 to 163), and the spur by 10 to 19 dB. The supply jitter row
is read at 100 MHz only; sj_sweep, the worst of 31 tones from 0.1 to 100 MHz, is 2.7 to 6.1 times
over its 10 ps, mostly from the band bias's supply term and vco_src's own rejection below the
loop bandwidth (review T1, not fixed yet).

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
rows catch a designer's slip, each caught in the fault check of the CI run of b0dd843: vco_src's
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

The main job takes 7 to 15 CPU minutes (400 s at tt in the CI run of a51089f and 883 s in that of
b0dd843, each with every core busy):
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
| osc | 12 | ff 125 C: 90, ss 125 C: 158, tt 125 C: 93, ss -40 C: 126, ss -40 C wire 2: 172, tt -40 C: 121, ff -40 C: 153, ff -40 C wire 2: 165, ss 125 C wire 2: 103, tt -40 C wire 2: 131, tt 125 C wire 2: 96, ff 125 C wire 2: 94 | 1501 | 56.1 | 0.0 to 56.1 |
| quad | 2 | tt: 806, tt wire 2: 750 | 1555 | 60.9 | 0.0 to 60.9 |
| logic | 1 | tt: 7 | 7 | 0.3 | 0.0 to 0.3 |
| model | 3 | tt: 883, ff: 988, ss: 994 | 2865 | 60.4 | 0.0 to 60.4 |
| loop | 3 | tt: 4038, ss: 4649, ff: 4714 | 13401 | 62.0 | 0.0 to 62.1 |
| supply | 3 | ss: 1658, tt: 1487, ff: 1632 | 4777 | 61.4 | 0.0 to 61.4 |
| flow | 1 | tt: 946 | 946 | 15.7 | 0.3 to 16.0 |
| pumpmm | 3 | tt: 321, ss: 303, ff: 328 | 952 | 10.3 | 5.9 to 17.2 |
| ringstart | 6 | tt -40 C: 63, tt 125 C: 67, ss -40 C: 70, ss 125 C: 79, ff -40 C: 69, ff 125 C: 82 | 429 | 4.4 | 8.0 to 15.4 |
| lockdet | 3 | tt: 84, ss: 86, ff: 84 | 254 | 4.3 | 12.2 to 17.0 |
| div2 | 3 | tt: 97, ss: 96, ff: 74 | 267 | 3.5 | 14.4 to 18.8 |
| pumpstart | 6 | tt -40 C: 11, tt 125 C: 9, ss -40 C: 11, ss 125 C: 6, ff -40 C: 12, ff 125 C: 11 | 59 | 2.1 | 15.9 to 19.1 |
| bandstart | 6 | tt -40 C: 32, tt 125 C: 31, ss -40 C: 50, ss 125 C: 48, ff -40 C: 55, ff 125 C: 29 | 244 | 3.2 | 17.1 to 20.8 |
| srcsupply | 3 | tt: 255, ss: 233, ff: 443 | 931 | 10.9 | 18.1 to 29.7 |
| fault lf_fine_divider_sum | 3 | model ff: 957, model ss: 793, model tt: 826 | 2575 | 11.0 | 62.1 to 73.1 |
| fault logic_watchdog_sync_reset | 1 | logic tt: 10 | 10 | 0.3 | 63.6 to 63.9 |
| fault sdc_wrong_reference | 1 | flow tt: 937 | 937 | 10.4 | 62.1 to 72.5 |
| fault vco_src_hold_caps_to_vss | 3 | srcsupply ff: 454, srcsupply ss: 232, srcsupply tt: 232 | 918 | 10.1 | 62.1 to 72.2 |

Rows 62.1 minutes and fault check 11.1 minutes of wall time; bench CPU 28189 s for the rows and 4441 s for the fault check, 544 CPU minutes in all. The rows end with loop at tt (62.1 minutes after the first job started). Verdict FAIL; fresh-clone CI run of b0dd843 with an empty HOME, 76.2 minutes from .ci/run's start to its end (4570 s), SIGNOFF FAIL from one stale pending row (model_logic_failures, met at every corner; the row was dropped in 66a508c), 551 CPU minutes for the whole of .ci/run (bash's times).
<!-- ci-time end -->

That run is over the 60 minutes that CI is kept under (it must end within 120): the rows took 62
minutes, the fault check 11, and building and packages 3. Every bench took 2 to 2.3 times its CPU
of the fresh-clone CI run of a51089f (35.2 minutes, 244 CPU minutes), the unchanged ones too:
div2 267 against 123 CPU s, logic 7 against 4, the flow at four threads 946 against 455. The new
bandstart bench adds 244 CPU s to the 544 minutes. On the idle machine the div2 bench at tt took
75 CPU s by hand on 2026-12-23 (52 in the CI run of a51089f). The rows' CPU over the 8 cores is 59
minutes, so the rows end when the cores' work is done, and only less CPU would end them sooner.
Against the CI run of f777742 (88 minutes, 598 CPU minutes) the benches were cut (design notes,
attempts 85 to 114), and the run slots keep the runs at one a core, where before up to 22 ran on
8 cores and each run's CPU time about doubled (loop at tt 4254 CPU s then, 1921 in the CI run of
9b3b535, with the same decks). The loop bench is the last job of the rows; it starts its settling
runs and its ten-cycle whole transistor deck after its band search and oscillator runs, and the
tr deck is its longest run.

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
