# dolmen-clock: datasheet

Pre-layout. Every figure here names the run that made it and says whether it is from the
schematic (hand-written SPICE on the kit's predictive models, ngspice 45) or from the loop model
(C++ around the Verilator-built logic, on parameters measured from the schematic at the same
corner); nothing is extracted. What is not met or not built is on signoff/pending.

## Start-up

After rst_n is released, dolmen_ctrl (rtl/README.md has its states, parameters and registers)
waits 300 reference cycles for the bias, searches the 32 bands with cal high and the PFD held in
reset, closes the loop by raising pump_en and releasing the divider on one refb edge, and asserts
lock after a window of exactly 64 fdiv edges and 64 cycles of phase_ok.

| step | time | run |
|---|---|---|
| bias wait | 300 refb cycles: 1.09 us at 275 MHz, 1.33 us at 225 MHz | rtl/README.md |
| pumps' up currents within 5 % after power-up | 285 / 363 / 190 ns (tt / ss 125 C / ff -40 C), 483 ns at ss -40 C | pumpstart bench (schematic) |
| nb within 0.1 %, vq within 0.5 % | nb 172 / 287 / 98 ns; vq 688 / 991 / 441 ns | pumpstart bench (schematic) |
| search | at most 7 windows of 64 cycles, each after 32 cycles of settling | rtl/README.md |
| fdiv's first rise after release | 16.31 to 17.78 input periods | div2 bench (schematic) |
| lock from a valid reference, search included, worst of 3.6, 4.0, 4.4 GHz | 4.55 / 4.88 / 4.58 us | model bench (model) |

## Loop

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| fine-path bandwidth, lowest / highest of both range ends | 6.19 / 7.45 MHz | 4.27 / 5.63 MHz | 8.80 / 11.15 MHz | model bench (model) |
| phase margin, lowest of both ends | 77.7 deg | 78.7 deg | 74.8 deg | model bench (model) |
| lock time, search included, worst of 3.6, 4.0, 4.4 GHz | 4.10 us | 5.11 us | 4.16 us | model bench (model) |
| random jitter 1 to 100 MHz at 4.0 GHz (estimate, BSIM-CMG default noise parameters) | 2.33 ps | 2.57 ps | 2.05 ps | model bench (model on ISF and .noise) |
| kick / largest error over the last ten cycles | 162.4 / 14.4 ps | 165.9 / 14.6 ps | 157.7 / 15.5 ps | loop bench, settling run (schematic) |
| mean PFD-input skew over the last ten cycles | -12.1 ps | -13.2 ps | -15.4 ps | loop bench, settling run (schematic) |
| oscillator f, kc, kf at the bench's preset | 4.015 GHz, 3.73 GHz/V, 376 MHz/V | | | loop bench, oscillator alone (schematic) |
| supply tone 10 mV pp at 100 MHz: jitter / reference spur | 1.31 ps pp / -59.3 dBc | 1.45 ps pp / -66.9 dBc | 0.99 ps pp / -62.9 dBc (first cut) | supply bench (schematic) |
| whole transistor deck's supply power in lock | 1.65 mW | 1.44 mW | | supply bench (schematic) |

The figures are from the CI run of commit aeabc97 (model, loop and supply benches), except the
oscillator row (a hand run of the redesigned oscillator before the tap buffer's merge, design
notes) and where the row says first cut (a hand run on the circuits before this round's redesign).

## Figures

The specification's rows, the project's own rows and the runs that made them are in the README's
results table. The blocks' own figures, from their block benches (benches/blocks/, run by hand
through benches/block.sh at each corner's own temperature, wire 1 unless noted; schematic):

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
| pfd + pumps | skew at zero coarse charge a cycle | +0.49 ps | +0.54 ps | +0.93 ps | pump_zero |
| dumpbuf | offset, in 0.2 to 0.5 V | 0.86 mV | 1.65 mV | 0.90 mV | dumpbuf |
| dumpbuf | error at +-150 uA, in 0.25 to 0.45 V | <= 6.0 mV | 25 to 42 mV (open) | <= 2.3 mV | dumpbuf |
| pfd | reset overlap (both pumps on) | 54.0 ps | 69.4 ps | 44.2 ps | pfd |
| pfd | worst up/upb, dn/dnb skew | 2.17 ps | 2.25 ps | 2.74 ps | pfd |
| lf_fine | vq drop / vq corner | 1.62 % / 1.19 MHz | 1.62 % / 0.82 MHz | 1.62 % / 1.85 MHz | lf_fine |
| lf_coarse | Cc | 70 pF | 84 pF | 56 pF | lf_coarse |
| vco_src | dI/I over dVDD at 100 MHz (limit 0.2 /V) | 0.069 /V | 0.102 /V | 0.063 /V | src_supply |
| vco_ring + tapbuf | tap duty, no mismatch, 3.6/4.0/4.4 GHz | 50.34 to 50.61 % (quad bench, nominal) | 49.37 to 49.74 % | 50.47 to 50.73 % | tap_duty |
| vco_ring + tapbuf | quadrature error, no mismatch | 0.28 deg (quad bench, nominal) | <= 0.19 deg | <= 0.26 deg | tap_duty |
| vco_ring | leaves both latched states (4 and 25 uA bench current) | yes | yes | yes | ring_latch |
| div2 x 4 | divides by 16 at 7 GHz in, holds state at 3.2 GHz in | yes | yes (wire 2) | yes | div2 |
| refbuf | duty at 250 MHz | 50.00 % | 49.96 % | 50.01 % | refbuf |

Power at tt, 4 GHz, from the block benches' operating points: ring and source 0.57 mW (ring
532 uA, osc bench operating point), eight tap buffers 0.47 mW at 4.4 GHz with their lanes (quad
bench, nominal); fine pump with its dump follower 0.28 mW, coarse pump with its follower
0.14 mW (pump_mm_coarse). The supply bench averages the whole transistor deck's supply power
over ten reference cycles in lock (the README's results table, row power); the logic is not in
that deck (the architecture's budget for it is 0.5 mW).

The block figures above come from the blocks' own hand runs (design notes), after the
oscillator's noise redesign (nb filtered at 100 kHz, ring and source at four times the current),
the stacked coarse pump and the 8-fin tap buffer, each on its own branch before they were joined;
the README's results table holds the figures of the joined design.

## Changes from the original design

The original is the 8 to 12 GHz SiGe BiCMOS fractional-N synthesizer of "An Integrated 8-12 GHz
Fractional-N Frequency Synthesizer in SiGe BiCMOS for Satellite Communications" (sections 2 and
3.6); its biased dual loop is kept.

| original | here | reason |
|---|---|---|
| LC Colpitts VCO array | four-stage pseudo-differential ring with latch inverters | area on a 7 nm die-to-die link; quadrature phases come from the ring itself |
| varactor sub-bands | binary current bands into a PMOS source | the kit has no varactor model, and a current tunes a ring |
| ECL prescaler and counters | four TSPC divide-by-two stages | a fixed N = 16, in CMOS at 0.7 V |
| 100 nF off-chip coarse capacitor | 70 pF on chip (lf_coarse) | no pin for it, and a faster lock is wanted |
| 40-bit MASH modulator | none: integer N | a forwarded clock needs no fractional steps |
| separate quiet 3.3 V supply | an RC-filtered copy of the 0.7 V rail (400 ohm, 330 pF), used only for the mid-rail bias | one supply on the chiplet |
