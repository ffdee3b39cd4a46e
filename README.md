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

Every figure below is from the schematic (hand-written SPICE, kit models, ngspice 45; no layout
exists) and names the `signoff run` bench that made it, at the corners that the locked limits set:
tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C, each at -40 and 125 C where a row asks for both
ends of the temperature range, with R and C at 1.0, 1.2 and 0.8 x. "Not built yet" rows stand on
signoff/pending with their reasons; so do the block budgets still missed. The osc, ringstart and lockdet figures are from a rehearsal of
`.ci/run` on a fresh clone of commit d8b8ab1; the loop figures from `signoff sim
signoff/dolmen.toml loop --corner tt,ss,ff` on commit 6f582ef. The circuits of both are those of
this commit.

| row | limit | figure (worst over its points) | corners | run |
|---|---|---|---|---|
| range_3g6, range_4g0, range_4g4 | >= 2 bands each | 3.6 GHz: 2 bands (ff 125 C); 4.0 GHz: 4 (ff 125 C); 4.4 GHz: 7 (ff 125 C); 2 to 9 over the six points | tt, ss, ff at -40 and 125 C | osc bench (schematic) |
| range_*_2xwire | >= 2 bands each | 3.6 GHz: 3 (ff 125 C); 4.0 GHz: 5 (ff 125 C); 4.4 GHz: 6 (ss 125 C) | the same, every wire load doubled | osc bench (schematic) |
| gain_ratio | 7 to 14 | 9.96 to 10.09 | tt, ss, ff at -40 and 125 C | osc bench (schematic) |
| lock_tt | residual <= 20 ps | **not met**: the loop slips cycles at tt (divider 418 ps late at closing, falling ~100 ps a cycle behind; slip at 86 ns); on the pending list | tt | loop bench, every block on transistors (schematic) |
| lock_tt_kick | kick >= 150 ps | not measured (the bench stops on the slip); kick at closing 418 ps by the waveform, against the 180 ps planned | tt | loop bench (schematic) |
| lock_corners | residual <= 20 ps | **not met**: tt and ss slip cycles; ff stops at 5.8 ns (simulator step collapse at 2 ps) | tt, ss, ff | loop bench (schematic) |
| lock_corners_kick | kick >= 150 ps | not measured | tt, ss, ff | loop bench (schematic) |
| model_phase_step, model_freq_step | <= 20 % | not built yet (no model) | | |
| lock_time, bandwidth_low/high, phase_margin, random_jitter | 10 us; 4 to 14 MHz; 55 deg; 5 ps | not built yet (no model) | | |
| supply_jitter, ref_spur, power | 10 ps pp; -30 dBc; 13 mW | not built yet (no supply bench) | | |
| quad_error, duty_low/high, mismatch_* | 4 deg; 46 to 54 % | not built yet (no quad bench) | | |
| logic_*, flow_* | | not built yet (no logic) | | |

The project's own rows, for the second review of the plan (docs/review.md, S1 and S2):

| row | limit | figure | corners | run |
|---|---|---|---|---|
| ring_start_a4u, _a25u, _b4u, _b25u | ring leaves each latched state (1) | 1 (leaves both states) at all six points and both currents | tt, ss, ff at -40 and 125 C | ringstart bench (schematic) |
| lockdet_fdiv_leads, lockdet_refb_leads | phase_ok low at a 50 ps error of either sign | 0 at tt and ff; **1 at ss: unmet**, on the pending list (the window grew past 50 ps with the PFD's second cut; design notes) | tt, ss, ff | lockdet bench with the real pfd (schematic) |
| lockdet_aligned | phase_ok high when aligned | 1 at tt, ss, ff | tt, ss, ff | lockdet bench (schematic) |

The first closed loop on transistors does not lock yet. The loop bench (signoff sim on commit
6f582ef) finds the band code and coarse voltage from its own osc run, starts from a power-up with
the slow nodes preset, and closes the loop at about 21 ns: at tt the divider then lags the
reference by 418 ps and falls behind by about 100 ps each 4 ns cycle (the ring about 3 % below
16 x fref), while the fine control drifts down 14 mV instead of rising with the up pulses, until a
cycle slips at 86 ns. The behavioural loop (benches/behav, same top level and filters) locks in
52 ns. The cause is being looked for (design notes, the loop on transistors); the lock transient
plot waits for a loop that locks.

![Tuning curves at tt](docs/img/tuning_tt.png)

Tuning curves at tt, 25 C (schematic; the osc run inside the loop bench, commit 6f582ef): f
against the coarse control for the 32 bands, fine control at mid-rail; the dashed lines are 3.6,
4.0 and 4.4 GHz. Made by docs/plots/tuning.gp (`make plots`).

## Using it

The project needs `signoff`, the project's sign-off tool (installed on this machine as
/usr/local/bin/signoff; it is not part of this repository). Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending, the project's list of what is not met or not built yet, with its reason.

The main job, the closed loop on transistors at the typical corner, printing its lock figures:

    make tools && signoff sim signoff/dolmen.toml loop --corner tt

The tests (what CI runs through `.ci/run`): build everything, run `signoff run` on
signoff/dolmen.toml whole, and print the pending list:

    make test

One block bench at one corner while designing (decks in benches/blocks/):

    make bench B=pump_iv CORNER=ss TEMP=125

## Documents

- docs/datasheet.md: figures, corners and the changes from the original design.
- docs/design-notes.md: each design failure, its cause and its fix; attempts at missed limits.
- docs/review.md: the faults found in the plan, each with the test or run that covers it.
