# dolmen-clock: design notes

Each design failure met on the way: what failed, its cause, its fix. Each attempt at a missed
limit: what was tried, the figure, the run. Figures name their run and say whether they come from
the model, the schematic or an extracted layout (nothing here is extracted: there is no layout yet).

## Tools and set-up

- **Kit cells fail their operating point at some temperatures.** A BUFx2_ASAP7_75t_R from the kit's
  cell netlist gave nan on every node and "Transient op failed, timestep too small" at -40, 0 and
  27 C, and ran at 25, 26, 30 and 125 C (ngspice 45, schematic, hand-run deck). Cause: the kit's
  cell netlists hold 1e-5 ohm resistors, and with ngspice's default relative pivot threshold
  (1e-3) the matrix factorisation picks a bad pivot. Raising those resistors to 1 mohm cured it,
  which points at them; `.option pivrel=1e-5` cures it without touching the kit's netlist. Fix:
  signoff's [spice] options carry pivrel=1e-5, and benches/corner.sh writes the same option into
  the header of every block bench run by hand.


## vco_ring, tapbuf

### Ring f(I) and vr(I), first cut (for the vco_src and bias designer)

Schematic, bench ring_fi (benches/block.sh ring_fi CORNER TEMP 1), wire 1. The ring (first cut:
main inverters 30 fins, latch inverters 12 fins, all l=40n, 6.5 fF node capacitors) is fed from
vdd by a pmos_lvt mirror of a bench current and loaded by its eight tap buffers (first cut) and
the lane and divider loads. I is the mean ring current (into vr), vr the mean of vr, over whole
cycles after 2.5 ns. Sizes will still move; this table is replaced below when they do.

| I (uA) tt 25 C | f (GHz) | vr (V) | | I (uA) ss 125 C | f (GHz) | vr (V) |
|---|---|---|---|---|---|---|
| 81 | 2.14 | 0.340 | | 82 | 1.92 | 0.331 |
| 121 | 2.82 | 0.367 | | 120 | 2.48 | 0.367 |
| 159 | 3.40 | 0.389 | | 156 | 2.92 | 0.395 |
| 196 | 3.92 | 0.408 | | 189 | 3.30 | 0.418 |
| 249 | 4.59 | 0.433 | | 232 | 3.74 | 0.445 |
| 299 | 5.16 | 0.454 | | 269 | 4.09 | 0.466 |
| 359 | 5.78 | 0.477 | | 308 | 4.42 | 0.487 |
| 425 | 6.39 | 0.500 | | 345 | 4.72 | 0.506 |

Roughly f ~ 12-13 GHz/mA at tt near 4 GHz; the ring is a load of about 2 kohm (vr/I) there.

### Failure: the ring rested in its latched states (ring latch bench, tt)

- What failed: the first-cut ring (main 30 fins, latch 12 fins, no breakers) did not oscillate
  from a start with p_k = n_k: ring latch bench at tt 25 C, schematic, bench currents 4 uA and
  25 uA (ring about 80 and 430 uA): osc = 0 in all four runs (that bench version started every
  node at 0, see the bench note below); the ring sat at p0 = n0 = 19 mV (4 uA) and 32 mV (25 uA)
  for the whole 6 ns. A hand-run deck outside the project (tt, bench loads as 5 fF, state A set
  with numeric .ic) held p0 = n0 = 0.276 V for 4 ns with the 12-fin latch; with 40-fin latches it
  switched, slowly. 18 to 30 fins were judged with a start criterion that was wrong at the time
  (too many crossings asked for in too short a window) and nothing is claimed for them.
- Cause: the ring is symmetric under the exchange p <-> n, so the set p_k = n_k is invariant: a
  start inside it never gets a differential component, and inside it the ring is an even loop of
  four inverters, which latches. The latched state is unstable in the differential mode: the
  same hand-run deck with p0 and n0 started 20 mV apart oscillated after about 1 ns. Silicon
  noise would start it too, but the ring must start unaided and by design, not by noise or by
  the simulator's rounding; a stronger latch alone cannot help, because it acts inside the
  invariant set as well.
- Fix: an even-mode breaker on every stage: two 1-fin NMOS in series (gates p_k and n_k) pull p_k
  down when both are high, two 1-fin PMOS in series pull it up when both are low. That gives the
  latched state a differential component, and the ring's differential gain does the rest.
  Result with 1-fin breakers, ring latch bench, tt 25 C, schematic, wire 1: start at 1.54 ns
  (state A) and 1.50 ns (state B) at 4 uA, 2.57 and 2.22 ns at 25 uA. Not enough at ss: next note.

- Bench note: `.ic v(node)={param}` is not evaluated by ngspice 45 (the node starts at 0), and
  `alterparam` with `reset` does not change it. The first version of the ring latch bench relied
  on it, so both its runs started from all nodes at 0 (their first rows are equal), still a
  p_k = n_k state. Fix: the bench runs two copies of the ring side by side, one per state, with
  numeric .ic values.

- Make note: `make bench B=NAME CORNER=tt` without TEMP passes an empty TEMP to
  benches/block.sh, which then takes the wire value as the temperature (run folder tt_1_w1, a run
  at 1 C). Benches here were run as `benches/block.sh NAME CORNER TEMP WIRE` with all four given.

### Failure: 1-fin breakers left the ring latched at ss 125 C (ring latch bench, ss)

- What failed: with 1-fin breakers, ring latch bench at ss 125 C, wire 1, schematic, bench
  current 4 uA (ring about 80 uA, vr 0.287 V): osc = 0 from both states; state A sat at
  p0 = 0.2552 V, n0 = 0.2570 V for 6 ns (the breaker's 1.8 mV offset did not grow).
- Cause: at low vr and high temperature the latched state is stable in the differential mode
  too, not only held by symmetry, so a small push decays; the breaker must push the pair out of
  the latched state's basin, not just off the symmetric set.
- Fix: breakers of 6 fins. A hand-run deck outside the project (ss 125 C, 4 uA, ring with 1.5 fF
  node loads in place of the taps, two copies for states A and B) gave: 1 fin no start; 2 fins
  start at 4.0 ns (A) and 2.1 ns (B); 4 fins 1.3 and 0.9 ns; 8 fins 0.7 and 0.5 ns. 6 fins taken
  for margin at lower currents. The ring latch bench results for 6 fins are in the table of
  results below.

### Ring f(I) and vr(I), current design (replaces the first cut above)

Schematic, bench ring_fi, wire 1, run as `benches/block.sh ring_fi CORNER TEMP 1`. Ring: main
inverters 30 fins, latch inverters 12 fins, even-mode breakers 6 fins, all l=40n, 4 fF node
capacitors; loaded by the eight tap buffers (AC-coupled, self-biased) and the lane, divider and
dummy loads. Bench current x 20 through a pmos_lvt mirror; I is the measured mean ring current,
vr the mean of vr over whole cycles after 2.5 ns. At the top bench current the bench mirror runs
out of headroom (ss: 349 uA for 500 uA asked); the real source is vco_src. With 1-fin breakers
(a version no longer kept) the ring ran about 6 % faster at the same current.

| bench I | tt 25 C: I (uA) | f (GHz) | vr (V) | ss 125 C: I (uA) | f (GHz) | vr (V) | ff -40 C: I (uA) | f (GHz) | vr (V) |
|---|---|---|---|---|---|---|---|---|---|
| 4 uA | 82 | 2.21 | 0.336 | 82 | 2.11 | 0.327 | 82 | 2.26 | 0.338 |
| 6 uA | 121 | 2.97 | 0.363 | 120 | 2.74 | 0.363 | 122 | 3.13 | 0.360 |
| 8 uA | 159 | 3.61 | 0.386 | 156 | 3.24 | 0.391 | 161 | 3.88 | 0.377 |
| 10 uA | 196 | 4.17 | 0.405 | 189 | 3.66 | 0.413 | 199 | 4.54 | 0.392 |
| 13 uA | 249 | 4.89 | 0.430 | 234 | 4.16 | 0.441 | 256 | 5.43 | 0.412 |
| 16 uA | 300 | 5.50 | 0.450 | 271 | 4.55 | 0.462 | 312 | 6.20 | 0.429 |
| 20 uA | 361 | 6.17 | 0.473 | 311 | 4.93 | 0.484 | 385 | 7.10 | 0.450 |
| 25 uA | 427 | 6.82 | 0.496 | 349 | 5.26 | 0.503 | 471 | 8.05 | 0.472 |

Near 4 GHz: df/dI ~ 14 GHz/mA (tt), 11 (ss), 17 (ff); the ring is a load of about 2.1 kohm (vr/I) there,
dvr/dI ~ 0.4-0.6 V/mA. The eight tap buffers draw 0.54 mA at tt 4.2 GHz (itap, same runs).

### Results of the current design (schematic, wire 1; datasheet figures)

All from `benches/block.sh BENCH CORNER TEMP 1` on the current circuits/vco_ring.sp and
circuits/tapbuf.sp (6-fin breakers), schematic with wire loads, no mismatch, no layout.

Ring latch bench (ring_latch; two ring copies started in state A and in state B; osc 1 means
running at the end of 6 ns; tstart = time to half the final differential swing):

| corner | 4 uA (ring ~80 uA): A | B | 25 uA (ring ~350-430 uA): A | B |
|---|---|---|---|---|
| tt 25 C | osc 1, 0.30 ns | osc 1, 0.27 ns | osc 1, 0.13 ns | osc 1, 0.16 ns |
| ss 125 C | osc 1, 1.00 ns | osc 1, 0.57 ns | osc 1, 0.32 ns | osc 1, 0.26 ns |
| ff -40 C | osc 1, 0.24 ns | osc 1, 0.16 ns | osc 1, 0.09 ns | osc 1, 0.08 ns |

Tap duty bench (tap_duty; ring and eight taps at bench currents chosen from ring_fi of the same
corner; duty of clk0/90/180/270 at vdd/2, quadrature error = largest |step - 90 deg| of the rising
edges; the runs' logs label the bench current iref_ua_k but print it in amperes):

| corner | f (GHz) | duty min-max (%) | quad error (deg) |
|---|---|---|---|
| tt 25 C | 3.610 | 50.45-50.54 | 0.20 |
| tt 25 C | 4.009 | 50.50-50.58 | 0.20 |
| tt 25 C | 4.412 | 50.55-50.63 | 0.21 |
| ss 125 C | 3.604 | 49.79-49.90 | 0.16 |
| ss 125 C | 4.011 | 49.70-49.81 | 0.17 |
| ss 125 C | 4.412 | 49.56-49.68 | 0.18 |
| ff -40 C | 3.437 | 50.53-50.73 | 0.28 |
| ff -40 C | 3.661 | 50.56-50.76 | 0.28 |
| ff -40 C | 3.877 | 50.59-50.78 | 0.27 |
| ff -40 C | 4.085 | 50.62-50.80 | 0.27 |
| ff -40 C | 4.286 | 50.65-50.83 | 0.27 |

At ff the bench currents were set before the ff f(I) of this ring version existed and reach only
4.29 GHz: ff at 4.4 GHz is not measured (the trend is +0.03 % of duty per 0.2 GHz).
Power at tt 25 C, 4.17 GHz (ring_fi, 10 uA bench): ring 196 uA from vr (0.14 mW drawn from a
0.7 V supply), eight tap buffers 0.54 mA (0.38 mW): about 0.52 mW in all, within the 2 mW asked.

Choices: all ring devices at l=40n (2 x Lmin) for flicker; the ring has speed to spare, so the
4 fF node capacitors set f(I). Tap buffers at l=20n: they switch rail to rail and their noise
matters only near the crossing.

Not run: ring_fi at wire 2 (asked: tt, ss, ff and wire 2), the ring latch bench at wire 2, any
mismatch run of the ring, the quad bench, phase noise, supply sensitivity. Not checked directly:
the 45-degree phases (p1, p3 and their taps); the 0/90/180/270 order and spacing are checked by
tap_duty.

### Open: tap buffer mismatch is above the quadrature limit (estimate, not the quad bench)

- What fails: a hand-run deck outside the project (tt 25 C, schematic, four tapbuf copies driven
  by ideal 4 GHz sines of 0..0.39 V in quadrature, 20 fF loads, no ring) with a threshold offset
  on every tap transistor (sigma 15 mV / sqrt(fins), 12 fixed-seed draws, the ring without
  mismatch): quadrature error 2.0 to 7.4 deg (9 of the 12 draws above 4 deg), duty 47.4 to
  52.2 %. One 2-fin first-stage NMOS moved by 10.6 mV (one
  sigma) alone gives 1.7 deg and +0.5 % duty; the replica inverter's NMOS at 15 mV gives 0.27 deg.
  The quad bench (30 seeds, ring and taps) has not been run; this estimate says it would miss
  quad_error (4 deg), while duty (46-54 %) has margin.
- Cause: the first stage decides at the trip point of a 2-fin inverter; its offset over the ring
  node's slope at the crossing (about 3.8 mV/ps at 4 GHz) is the phase error.
- Fix (not done): more fins in the first stage and its latch pair (phase sigma falls as
  1/sqrt(fins): about 4x the fins for 2x), coupling capacitors grown with the gate load and the
  ring's 4 fF node capacitors cut by the same amount so f(I) holds; the first stage's static
  current grows with it (tap budget 1 mW; now 0.38 mW at tt 4 GHz). Then rerun ring_fi,
  tap_duty and the quad bench.

### Self-loaded ring for the source's headroom and the range (2026-12-20)

_This second cut is not in the committed circuits: it is on the branch osc-second-cut until the
loop bench has run on it at every corner. The circuits on main are the first cut above._


Sizes changed by the vco_src designer (task: range margins and the source's supply rejection at
ss): main inverters 30 -> 48 fins, latch inverters 12 -> 20, even-mode breakers 6 -> 10 fins
(the same ratios), all l=40n lvt as before; the eight 4 fF node capacitors removed. Ports, phase
order, breakers and the all-nodes-alike loading are unchanged. The ring f(I), ring latch and
tap duty tables above are of the earlier ring and no longer hold.

- **What failed: the source had no headroom at ss, and the range spread too far over the
  points.** With 4 fF of linear capacitor on every node the ring needed vr ~0.44 V at 4 GHz and
  ~0.48 V at 4.84 GHz at ss 125 C, which left ~0.2 V for the source's two stacked PMOS (section
  "bias, vco_src, osc"); and the node capacitors follow cfac (x1.2 at ss, x0.8 at ff) while the
  band current follows 1/rfac, so a band's f moved with 1/(rfac cfac), x2.25 from ss to ff.
- **Fix: the ring loads itself.** Without node capacitors f(vr) is set by the devices alone (the
  fin count sets only the current at a given f), a given f is reached at a lower vr, and f(I)
  hardly moves over the corners. A hand-run deck outside the project (ring and its eight tap
  buffers with the lane and divider loads, vr held by a bench voltage, f from p0 - n0 crossings,
  mean current at the ring's vss pin; schematic) gave for this ring:

| vr (V) | tt 25 C w1: f (GHz) / I (uA) | ss 125 C w2 | ff 125 C w1 | ff -40 C w1 |
|---|---|---|---|---|
| 0.28 | no figure (slower than the 2.5 ns window) | no figure | 3.46 / 123 | no figure |
| 0.32 | 3.00 / 101 | 3.35 / 120 | 4.77 / 207 | no figure |
| 0.36 | 4.56 / 184 | 4.41 / 187 | 6.11 / 320 | 4.61 / 195 |
| 0.40 | 6.20 / 298 | 5.49 / 271 | 7.44 / 461 | 6.91 / 355 |
| 0.44 | 7.83 / 441 | 6.54 / 371 | 8.72 / 630 | 9.19 / 564 |

  At 150 uA f is 3.8-3.9 GHz at tt, ss 125 C and ff 125 C (interpolated; the earlier ring at
  ~155 uA, ring_fi table above: 3.2-3.9 GHz over tt, ss 125 C, ff -40 C). 4.84 GHz at ss
  125 C, wire 2 is reached near vr = 0.38 V (earlier 0.48 V). df/dI near 4 GHz: ~18 GHz/mA at tt, ~16 at ss 125 C and ff 125 C. The
  same deck with the 30-fin ring and no node capacitors ran ~0.7 x the current at the same f;
  48 fins keep the ring's current at 4 GHz (~150 uA at tt) near that of the earlier ring
  (~180 uA), so its noise should not rise much (not simulated).
- Cost: the ring's swing is lower (vr ~0.33-0.38 V at 3.6-4.4 GHz, earlier ~0.38-0.44 V).
  The tap buffers are AC-coupled and self-biased, and the osc bench's transients ran with them,
  but their duty and quadrature (tap_duty, the quad bench) have not been rerun on this ring.
- Ring latch bench on this ring (benches/block.sh ring_latch CORNER TEMP 1, schematic, wire 1;
  both states, bench currents 4 and 25 uA, ring ~80 and ~400 uA): ss 125 C: osc 1 in all four,
  tstart 0.45 / 0.36 ns (A / B, 4 uA) and 0.12 / 0.14 ns (25 uA).
  tt 25 C: osc 1 in all four, 0.22 / 0.16 ns and 0.08 / 0.08 ns; ff -40 C: osc 1 in all four,
  0.11 / 0.13 ns and 0.07 / 0.06 ns (the earlier ring at ss 125 C, 4 uA: 1.00 / 0.57 ns).
- Not rerun on this ring: ring_fi, tap_duty, the quad bench, wire 2 of the ring latch bench.

### Failure: the dummy output stopped the ff decks at 2 ps (2026-12-22)

- What failed: every whole transistor deck at ff -40 C stopped at a 2 ps maximum step within the
  ring's first cycles, so the ff loop and supply benches ran at 1 ps and set the CI's length
  (section "CI failure at ff -40 C and the CI's length", items 1, 7 and 41).
- Cause: the dummy driver N6 drove e with only its own drains and 0.15 fF of wire, where N5
  drives a 20 fF lane. At ff -40 C e swung 0.44 V within one 2 ps step and overshot vdd, and
  Newton diverged. An unloaded e also gave u a smaller Miller load than w, so the dummy did not
  load the second stage alike either.
- Fix: a 20 fF dummy lane on e (Cde, scaled by cfac like every circuit capacitor). Every whole
  ff deck of the loop and supply benches then ran at 2 ps (item 47 of that section). The eight
  taps draw about 0.28 mW more at 4 GHz (supply bench at ff -40 C: 2.067 to 2.351 mW), within
  the 13 mW asked. Tap duty bench: duty moved by 0.003 % at tt and 0.007 % at ff, quadrature
  error by 0.001 deg. Osc bench at tt: Kc 3790.3 to 3790.4 MHz/V, every other figure the same.

## cp_fine, cp_coarse, dumpbuf

All figures here are from the schematic (no layout), hand-run block benches through
benches/block.sh at tt 25 C, ss 125 C, ff -40 C, wire 1. The DC figures of the first bullets
were made with nb from a 10 uA bench current into a 2-fin l=40n nmos_lvt diode (the bias block
was not in circuits/ yet); pump_iv and the pump_mm benches now take nb from the bias block.
pump_iv at tt with the bias block: fine i_up/i_dn 285.1/285.2, 296.4/296.5, 303.2/303.2 uA at
0.25/0.35/0.45 V, mismatch max 0.0065 % over 0.25 to 0.45 V; coarse 29.64/29.65 uA at 0.35 V,
mismatch max 0.026 % over 0.2 to 0.5 V (at 0.2 V); dump - out up to 60 mV (fine, the dumpbuf
sinking the whole I1 with dn held on, at 0.25 V). pump_iv was not rerun at ss and ff with the
bias block.

- **Plain mirrors cannot hold the coarse mismatch.** A hand-run DC sweep (tt) of a 2-fin l=40n
  nmos_lvt at the bias gate voltage gave 9.29 uA at 0.2 V and 10.30 uA at 0.5 V (~10 %); longer
  channels (80n, 160n) were no better. A PMOS mirror moving the other way doubles that, so a
  plain up/dn pair fails the 5 % limit over vc = 0.2 to 0.5 V; a cascode needs ~0.1 V more at each
  rail than 0.5 V leaves at ss (0.665 V). Fix: a replica branch (sink, switch, switch, source,
  always on) whose middle node a small OTA holds at out's voltage by setting the PMOS gate.
- **The replica OTA clipped at the top of the range.** First cut: lvt PMOS source, 6 fins at 30 uA
  (Vsg ~0.4 V), 4-fin steering switches. pump_iv at tt gave coarse mismatch 12 % at 0.495 V; the
  PMOS gate sat at 0.28 V, below the OTA's tail node, so the OTA had no gain. Then at ss, with an
  slvt 12-fin source, the 4-fin PMOS switch dropped 93 mV at 125 C and mismatch was 9.6 % at
  0.495 V. Fix: 12-fin slvt switches (x10 in the fine pump), slvt sources at 1.25 uA a fin
  (24 fins, 240 in the fine pump), a 32-fin OTA pair on a 5 uA tail, OTA load diodes at the
  source's current density. Result: coarse mismatch max 1.12 % (ss, at 0.495 V), fine 0.10 %.
- **dumpbuf: the input pair ran out of headroom at in = 0.5 V.** First cut (class-A-like sink copy
  of the diode side x16, 80 uA idle) sank only ~16 uA beyond idle before the pair steered fully:
  127 mV error at 150 uA sink (tt, in = 0.35). An inverter output stage (both devices on the
  high-gain node x) fixed the drive, but with lvt load diodes the pair's diode node d sat at
  0.35 V, 12 mV above the tail node at in = 0.5 V: 42 mV offset (tt), 170 mV (ss). Fix: slvt load
  diodes (d ~0.45 V), a 24-fin slvt pair, and an output inverter (rvt NMOS l=40n against slvt
  PMOS) whose trip point (~0.43 V) sits near d, so x and d balance. Offset now <= 1.65 mV over
  0.2 to 0.5 V at all three corners.
- **dumpbuf sinking at ss is weak (open).** At ss 125 C the follower error at 150 uA sink is
  25 to 32 mV over 0.25 to 0.45 V and 42 mV when sourcing at 0.45 V (tt: <= 6 mV). The rvt sink
  device is slow at ss; a larger output stage raises the idle current (63 to 100 uA now).
  Not worked on further; the dumpbuf bench still takes nb from the bench current.
- **pump_mm did not finish.** The first version (41 ns, 1 ps steps, eight pump and dumpbuf
  copies) ran 16 minutes at tt without ending and was stopped. Cut to 17 ns with four copies,
  it did not start: the operating point failed (below); with two copies (fine, equal and
  100 ps lead, into lf_fine) and a start from initial conditions it ran over 10 minutes at tt
  and was stopped. Fix: one pump a deck, 13 ns (reference edges at 1, 5, 9 ns; figures from
  the cycles starting at 4.9 and 8.9 ns): pump_mm (fine, equal), pump_mm_pe (fine, up 100 ps
  longer), pump_mm_pe10 (fine, up 10 ps longer), pump_mm_coarse (coarse, equal),
  pump_mm_coarse_pe (coarse, up 100 ps longer). pump_mm and pump_mm_pe ran 2.5 and 8 minutes at
  tt; pump_mm_pe10 ran over 10 minutes in that form on the loaded machine and was stopped, cut
  to 9 ns (one cycle in the figures), and ran over 10 minutes again and was stopped: no figure.
  pump_mm_coarse_pe is written and has not been run.
  The per-cycle reduction is meas/pump_mm (its ringing figure was changed from a percentage to
  mV after the runs; the figures below are the same runs' waveforms reduced again with it).
- **The operating point of a pump with its dumpbuf and real load does not converge.** A deck
  with the bias block, cp_fine, its dumpbuf and lf_fine converged (dynamic gmin stepping) with
  three kit buffers; adding two more kit buffers that drive nothing, or a second dumpbuf (the
  vm buffer), made gmin stepping, source stepping and the transient ramp all end in NaN at tt
  (also with KLU, other pivrel, gmin = 1e-10, rshunt, nodesets at the converged values). Cause
  not found: the failure follows the size of the netlist, not a node. Work-around in the
  benches: the transient starts from initial conditions (uic) with the supplies, logic levels
  and slow nodes (bias gate lines, vq, vbp, out, dump, the coarse capacitor) at their tt values
  from the converging deck; the first cycle shows the start-up tail. The initial values are tt
  values, so these decks are tt-only as written. The loop's top level will likely meet the same
  failure. In the fine benches vm is tied to lf_fine's own vmref (cal is low, so vm carries only
  the off ties' leakage) instead of through the vm dumpbuf.
- **pump_mm figures (schematic; tt, 25 C, wire 1; nb from the bias block; hand runs of
  pump_mm, pump_mm_pe and pump_mm_coarse through benches/block.sh, reduced by meas/pump_mm;
  each over the two cycles starting at 4.9 and 8.9 ns).** Net charge per cycle with up and dn
  equally long (60 ps): fine
  0.085 fC (cycles 0.127 and 0.043 fC; 0.5 % of I1 x 60 ps, ~0.3 ps of phase at I1), coarse
  0.0005 fC (0.005 and -0.004 fC). Replica loop (vbp): no ringing (largest excursion past the
  cycle-end value after the peak 0.09 mV fine, 0 coarse); the start from initial conditions
  settles as one overdamped tail of ~3 ns (1.4 mV in all, flat within 0.01 mV by 12 ns); the
  last cycle moved vbp by 0.10 mV (fine) and 0.10 mV (coarse), ~0.3 % of the current by a
  weak-inversion estimate of the source PMOS (gm/I ~ 28 /V), not a simulated figure.
  dump - out peaks at 27 mV (fine) and 10 mV (coarse) with equal pulses. Power, pump and its
  dumpbuf: fine 277 uW, coarse 95 uW.
- **The fine pump delivers 75 % of its charge at a 100 ps phase error (open).** pump_mm_pe (tt):
  22.3 fC a cycle against I1 x 100 ps = 29.6 fC (I1 = 296 uA from pump_iv, tt). Cause, as
  read from the waveforms (the two parts were not separated by a run): lf_fine's C1 (80 fF)
  takes the charge first, so out jumps by 254 mV (0.34 to 0.60 V) within the pulse and the
  source PMOS loses headroom; and the dumpbuf (unity gain ~0.4 GHz by its hand estimate) cannot
  follow a 300 uA step of its current in 100 ps: dump - out reaches 400 mV, so the steering
  devices' common nodes share charge into out when the switches change (design review, fault
  R3, at large errors). The replica loop stays quiet (vbp moves 0.8 mV, no ringing, back
  within 0.5 mV 2.7 ns after the edge). At lock the errors are a few ps, so this should be a
  gain compression in acquisition only; the 10 ps case (pump_mm_pe10) that would show it did
  not finish, so that is not shown. Not fixed: a larger C1 (lf_fine) or a faster dumpbuf (more
  idle current) would reduce it.

## refbuf, pfd, div2, lockdet

All figures here are from the schematic (transistor netlists and the kit's cell netlists), from
block benches run by hand with benches/block.sh; nothing is extracted.

- **make bench without TEMP runs at 1 C, not at the corner's temperature.** `make bench B=pfd
  CORNER=tt` passes an empty $(TEMP), so WIRE's value lands in the temperature slot: the run
  folder was tt_1_w1 and the header said `.temp 1`. Cause: the Makefile's bench rule passes
  positional arguments. Workaround used here: `benches/block.sh NAME CORNER "" WIRE`. Fix needed
  in the Makefile.
- **The PFD bench crawled: 28 fs steps, 20 Newton iterations a step.** At ss a 50 ps stretch
  took 224 steps and 4750 iterations with every node static; a 1 ns run did not end in 100 s.
  pivrel 1e-3, 1e-4, 1e-6, gear and KLU did not cure it. Cause: the kit's cell netlists hold
  1e-5 ohm resistors; a current tolerance of 1 pA (abstol) through 1e5 S is a voltage below the
  round-off of a 0.7 V node, so the device current check can never be met. Fix: the block benches
  of these four blocks set `.option abstol=1e-11` (10 pA, far below any current that sets a logic
  edge): the same stretch then took 108 steps and 214 iterations.
- **The operating point with several kit flip-flops fails at tt 25 C even with pivrel=1e-5**
  (one BUFx2 alone failed at tt 25 C; ran at ss and ff; pivrel 1e-4 or 1e-6 cured the buffer but
  not the PFD deck). Fix: these benches start from all nodes at 0 with the supply ramped over
  200 ps (uic), which is a power-up and needs no operating point; every block is reset or
  settled before its first measured edge.
- **div2 first cut did not divide (ss, 125 C, wire 2, 7 GHz).** Stage 1 stayed at out = 0.
  Cause: the keeper on n1 was an NMOS pull-down gated by n2 and in; at the rising edge n2 is
  still precharged high, so the keeper pulled n1 (floating high) down before n2 could discharge,
  and the flip-flop never took a 1 (the q-gated keeper on n2 had the same race). Fix: each
  dynamic node (n1, n2, q) keeps itself: its own small inverter and a weak rvt, l=60n inverter
  back onto it, which only holds the present state and is overridden by the switching devices.
- **PFD reset overlap 124 ps at tt (first cut), limit 40 to 80 ps.** First cut: flip-flops
  cleared through RESETN by NOR(QN, QN), a four-inverter delay line and NOR(delayed, not en)
  (pfd bench, tt, schematic). Cause: the kit flip-flop itself is slow. A scratch characterisation
  deck, not kept in the project (one DFFASRHQNx1_ASAP7_75t_R fed by BUFx2_ASAP7_75t_R, 1 fF on
  QN, schematic, hand-run at each corner)
  gave CLK-to-QN 68 / 98 / 48 ps, RESETN-to-QN 73 / 103 / 52 ps and SETN-to-QN 47 / 69 / 33 ps
  at tt / ss / ff, so the loop alone is past the window. Fix: clear the flip-flops through SETN
  (D low, QN high = pump request), one AOI21 gate for "both high or en low", no delay line:
  overlap 69 ps at tt. Not fixed: 91 ps at ss (over 80 ps); the overlap at ss cannot go below
  the AOI gate plus SETN-to-QN (~80 ps) with this flip-flop. The plan's second condition, reset
  delay >= 3 x the flip-flop's reset-to-Q at the slowest point (3 x 69 ps = 207 ps with SETN),
  contradicts the 80 ps ceiling for every kit flip-flop with an asynchronous clear; it is unmet
  and needs a decision (a faster flip-flop of our own, or a changed architecture budget).
- **PFD complements skewed 11 ps at ss** (pfd bench, ss, schematic; 3.4 ps at tt): upb falls
  7.5 ps before up rises and rises 10.6 ps after up falls, so for ~8-11 ps on each edge neither
  up nor upb is high. Cause: the inverter path and the transmission-gate path slow differently
  at ss, and the 1-fin l=40n cross-coupled pair is too weak to pull them together. Not fixed
  yet; next step: cross-coupled pair at l=20n, 1 fin, and equal first stages in both paths.
- **Lock detector window and its delay** (lockdet bench with the real pfd, schematic). The delay
  lines are 22 inverters (l=40n, 1 fin), D ~ 100 ps at tt, chosen from the PFD's overlap at tt
  (69 ps) plus ~30 ps. At tt, skews of 0 and +-10 ps gave phase_ok = 1 and +-50 and +-200 ps gave
  0, fdiv leading and lagging alike (the case of the architecture's first lock detector, which
  sampled both at a delayed refb, is the -50 and -200 ps rows). The same seven results at ss
  (125 C) and ff (-40 C), wire 1. The window edges between 10 and 50 ps were not searched. The
  bench's .meas param lines print a second, "failed" copy after the run (ngspice re-reads the
  substituted line); the first copy is the figure.

### pfd, second cut: reset overlap and complement skew (2026-12-20)

Figures in this sub-heading are from the schematic (the pfd bench, benches/block.sh pfd CORNER ""
1, wire 1, each corner at its own temperature), with the real next stages as loads (one cp_fine,
one cp_coarse, the lock detector; the pumps' nb from the bias block). Nothing is extracted.

- **Reset overlap 91 ps at ss (first cut), limit 40 to 80 ps at every corner.** Cause: the pulse
  was ended by the flip-flops' own set, so the kit flip-flop's SETN-to-QN (47 / 69 / 33 ps at
  tt / ss / ff) sat in the overlap, and it spreads x2.1 from ff to ss, more than the window's
  x2.0. Fix: the output pulses are ended by our own gates, not by QN: up = qnu and not blank,
  dn = qnd and not blank; blank is a C-element of qnu and qnd (rises when both are high, falls
  only when both are low) through a four-stage delay line, and it also pulls both SETN low and
  holds them low until both QN have fallen, so the set pulse cannot be cut short and no output
  glitches while the two QN fall apart. The delay line is slvt inverters loaded by slvt gate
  capacitors, which spread x1.55 from ff to ss (against x1.75 for the same stage on wire load
  and x1.96 for rvt; scratch characterisation deck of 10-stage chains, not kept). Overlap now
  54.0 / 69.4 / 44.2 ps at tt / ss / ff (table below).
- **First try of that structure: 69 / 88 ps at tt / ss** (delay-line load 6 fins a stage). Cause:
  sized from the chain's delay alone; the C-element, the NAND and the output gates add ~22 ps
  at tt. Fix: load 3 fins a stage.
- **Complements skewed 4.1 ps (dn/dnb, tt and ss) with the real pumps as load.** Cause: the
  pair's two pins load different switches (out against dump) and only dn carries the lock
  detector. Fix: cross-coupled inverters at both inner levels and at the outputs (4 fins
  against the 10-fin drivers); with 3 fins at the outputs ff still gave 3.08 ps (that run's
  bench held the pumps' out and dump on 20 pF without cfac; the table's runs use 20 pF x cfac).
- **The architecture's "reset delay >= 3 x reset-to-Q at the slowest point" cannot hold with
  40-80 ps.** With this flip-flop 3 x SETN-to-QN at ss is 3 x 69 = 207 ps (3 x 103 = 309 ps
  through RESETN), past the 80 ps ceiling at every kit flip-flop with an asynchronous clear.
  What that rule protects (a set pulse long enough to clear both flip-flops) is kept here by
  the handshake: SETN is released only after both QN have fallen. The rule is not met as
  written and needs a decision on the architecture's wording.

| figure (pfd bench, schematic) | tt 25 C | ss 125 C | ff -40 C | target |
|---|---|---|---|---|
| reset_overlap_ps | 53.97 | 69.41 | 44.21 | 40 to 80 |
| pair_skew_max_ps (up/upb, dn/dnb) | 2.17 | 2.25 | 2.74 | <= 3 |
| gain (net width per skew, +-20 ps) | 1.031 | 1.038 | 1.031 | 1 |
| gain_offset_ps (net width at zero skew) | -0.34 | -0.87 | -0.18 | |
| gain_resid_max_ps | 0.34 | 0.42 | 0.54 | |
| en_low_max_v (up, dn while en low) | 0.0007 | 0.0008 | 0.0008 | ~0 |

Not measured: how soon after a reset the next edge is seen (blind time; by construction the
overlap, then SETN-to-QN, then the C-element's fall and two gates: ~150 ps at ss, estimated,
not run), power, wire 2, and the -40 / 125 C points of tt. The lock detector's delay D (~100
ps at tt) was set against the first cut's 69 ps overlap; with 54 ps the window D - Tr grows to
~45 ps at tt: the lockdet bench has not been rerun with this pfd.

## lf_fine, lf_coarse, behavioural loop

Figures are from the schematic (no layout) or from the behavioural loop, as each says; block
benches run by hand through benches/block.sh (wire 1, each corner at its own temperature).

### Sizing (first cut)

- **lf_fine.** Rp = R4 || R5 = 6.7 kohm (R4 = R5 = 13.4 k). vq: Rq = 400 ohm, Cq = 330 pF; the
  divider and its replica (2 x 134 k) draw 28.7 uA, so vq drops 1.6 % of vdd at every corner (every
  R scales with rfac). C1 = 80 fF on `in`, R3 = 15 k and C3 = 40 fF to vf. With a given pair of
  filter poles the vf step per pump charge is fixed; R3 >> Rp, C3 << C1 keeps the two poles apart
  so that the lower one stays above 12 wc = 84 MHz with R and C at 1.2 x. Cal ties: slvt
  transmission gates (2 + 2 fins) on `in` and vf, calb from an inverter inside.
- **lf_coarse.** Cc = 70 pF: wz = 1.5e-4 / Cc = wc/20.5 at tt, wc/16.4 with C at 0.8 x (ff),
  for Kc/Kf = 10. At Kc/Kf = 14 (the top of the gain_ratio row) and ff it is wc/11.7, under the
  wc/15 target: the ratio must stay near 10, or Cc grow to ~90 pF (slower coarse settling).
  Tie: one nmos_slvt, 8 fins.

### Block bench figures (schematic)

lf_fine bench (benches/blocks/lf_fine.sp; pump stand-in: an ideal current source, 20 fF at `in`
for the pump's drains and the dumpbuf input, 2 fF at vf):

| figure | tt 25 C | ss 125 C | ff -40 C | target |
|---|---|---|---|---|
| vq drop, % of vdd | 1.62 | 1.62 | 1.62 | <= 2 |
| vq corner, MHz | 1.19 | 0.82 | 1.85 | <= 2 |
| vmref - in, mV | 0.00 | 0.00 | 0.00 | (replica) |
| |Zt| at 7 MHz, kohm | 6.69 | 8.02 | 5.36 | Rp = 6.7 x rfac |
| phase lag of Zt at 7 MHz, deg | 4.13 | 5.73 | 2.84 | <= 9.5 (two poles at 12 wc) |
| vf -3 dB, MHz | 117 | 82.5 | 177 | |
| vf step for 2.4 fC into `in`, mV | 9.9 | 8.4 | 12.1 | |
| cal tie, kohm | 2.27 | 3.34 | 1.62 | |

The phase lag stands in for the two poles (ngspice's .pz gave up on this network); 5.73 deg at
ss is what two poles at 90 and 330 MHz give, so the lower pole is above 84 MHz with 20 fF of pump
load, not with much more. vf's step per charge sets the ripple: <= 10 mV pk needs <= ~2.4 fC of
net pump charge a cycle in lock (tt).

lf_coarse bench (benches/blocks/lf_coarse.sp): Cc 70.0 / 84.0 / 56.0 pF (tt / ss / ff); tie on
resistance at mid-rail 1.06 / 1.56 / 0.73 kohm; vc from 0 V to within 1 mV of vm in 422 / 725 /
238 ns; off leakage at vc = 0.2 V and 0.5 V <= 0.25 nA (ss), i.e. < 0.1 ps of static offset
against I2.

### Design failures and findings

- **The behavioural loop's time step collapsed (kit cells).** The loop deck ran 2 ns in more than
  5 minutes. Cause: a kit buffer (BUFx2_ASAP7_75t_R) whose output sits low: the cell netlist's
  1e-5 ohm resistors keep its currents from converging to ngspice's default abstol (1 pA), and
  the step falls to femtoseconds (bisected: only buffers with a low output did it). Fix:
  `.option abstol=1e-11` in the loop deck (10 pA, 1e-6 of the coarse pump current); 0.2 ns went
  from > 100 s to 1.4 s. Any bench holding a kit cell's output low may meet the same (the lf_fine
  bench, with its cal buffer low, takes ~25 s; pump_mm's long run may be this; neither checked).
- **Behavioural outputs too stiff.** A follower's 20 ohm into a 0.15 fF wire load (3 fs) made
  trap ring and the step collapse. Fix: every behavioural output has a time constant of a few ps
  (dumpbuf 200 fF, vco_src's vr 50 fF, bias 100 fF).
- **Singular matrix on behavioural state nodes** (a capacitor fed only by a gated current). Fix:
  1 Gohm from each state node to vss.
- **vf and vc started off the lock point.** The behavioural oscillator's mid-rail was vdd/2, while
  vm = vq/2 is 5.7 mV lower: a 22 MHz frequency error at the start instead of a pure phase kick.
  Fix: vco_src's vmid = vq/2 (vdd/2 less 1.6 %).
- **Phase error quantized to the 2 ps time step.** The behavioural edges are sharper than a step
  and start on the step grid, so the loop's phase error moves in 2 ps steps (1 ps steps cost 2 x
  run time). Softened thresholds (ring gain 2, tap buffer over +-0.2 V, divider and PFD at 0.05 V,
  linear outputs) removed the steps in a 24 ns check (0.5 ps shift of the reference moved the
  error by 0.2-0.8 ps), but the full run then lost lock at 500 ns (tt) and 450 ns (ss): the last
  divider's output sat at 0.14 / 0.56 V instead of 0 / 0.7 V, and the PFD's dn state crept up
  between edges (its soft set term never reached zero), sinking vf to the rail. Reverted to the
  sharp blocks; the 2 ps quantization of the behavioural residual stays (open; a fix would keep
  the sharp output squaring and soften only the input thresholds, not yet tried).
- **The kick clips in the fine filter.** With C1 = 80 fF, a 180 ps kick puts 54 fC on `in`
  within the up pulse: `in` rises from 0.344 to 0.68 V and the pump clips near vdd (behavioural
  loop, tt). The fine path is linear only for pump pulses up to ~80 ps (~25 fC into ~100 fF).
  This follows from the poles >= 12 wc (C1 <= ~0.2 pF at Rp = 6.7 k), not from a sizing slip; the
  loop still settles (below), and the model must take the pump's measured I-V (design review, R5).
- **`shell loopmeas ... $&vdd` got 600 000 arguments.** In a deck with a node named vdd, `&vdd`
  is that node's vector. Fix: `.csparam vddv={vdd}`.

## bias, vco_src, osc

All figures here are from the schematic (bias, vco_src, and the ring and tap buffers of the
"vco_ring, tapbuf" section as they stood at 07:51, frozen for the final runs: md5 84f4df56 for
vco_ring.sp, 506ded4b for tapbuf.sp); nothing is extracted. A later ring or tap buffer moves
every oscillator figure below: rerun the osc bench. Runs were made by hand with a private copy of the block runner
(same header from benches/corner.sh, cells.spice holding only bias, vco_src, vco_ring, tapbuf and
the kit cells), because the shared cells.spice did not parse while other leaves were being
edited. The osc bench ran through its own driver, benches/osc/run.sh, in such a folder.

### bias

IU = Vgs1/R1 + (vdd - Vgs6)/R2 with R2 = 2 R1: a Vgs-referenced loop (N1, N2) puts a diode
voltage over R1, a resistor R2 from vdd into the same kind of diode (N6) adds vdd less that
voltage, and both are summed in one PMOS diode. IU R1 = (vdd + Vd)/2: the ss point (vdd low, Vd
high) and the ff point (vdd high, Vd low) pull against each other. The R2 branch always conducts
and feeds the loop, so there is no zero-current state.

Bench bias_pts (schematic), each (corner, temperature) at the corner's vdd; IU read through
replicas of the output devices; R = R1 = 49 kohm x rfac:

| point | iu_ua | ir_mv | ir_mv at 0.95 vdd | ir_mv at 1.05 vdd | t_start_ns |
|---|---|---|---|---|---|
| tt -40 C | 10.01 | 490.5 | 466.7 | 514.1 | 598 |
| tt 125 C | 10.11 | 495.5 | 470.1 | 520.8 | 571 |
| ss -40 C | 7.97 | 468.4 | 444.6 | 491.3 | 893 |
| ss 125 C | 8.02 | 471.3 | 446.5 | 495.8 | 859 |
| ff -40 C | 13.07 | 512.2 | 487.5 | 537.0 | 360 |
| ff 125 C | 13.24 | 519.0 | 492.5 | 545.4 | 341 |

I R over the six points: 468.4 to 519.0 mV, 493.7 mV +-5.1 % (limit +-10 %). Over vdd +-5 % at
one point it moves +-4.9 % (1.4 /V at DC; the output filters remove it at 100 MHz). With vdd at
0.95 x ss and 1.05 x ff at once (beyond the corner table) the spread is 444.6 to 545.4 mV,
+-10.2 %. IU itself follows 1/rfac (8.0 uA at ss, 13.2 uA at ff): the resistors' 20 % spread
is the specification's and I R, not I, is what the bias holds. t_start: from the end of a 100 ns
supply ramp until IU stays within 2 %; the RC filters (50 kohm, 2 pF) set most of it.

Failures on the way:
- **I R spread +-10.1 % (first cut: R1 = R2 = 70 kohm, all devices l=40n).** Cause: the copies
  of the two branch currents (N7, with 0.2 V more Vds than N6; Np3 against the summing diode)
  ran 5 to 13 % high at hot and fast corners from DIBL in weak inversion, and the equal weights
  left the whole +-5 % of vdd in I R. Fix: l=100n on the core mirrors (N1, N6, N7, Npe, Np1,
  Np3) and R2 = 2 R1: +-5.1 %.
- **Cascodes on N7 and Np3 (tried)** removed the copy errors but left the vdd term (+-7.7 %) and
  stretched the start at -40 C to 2.9 us. Dropped.

### vco_src

Every current is an NMOS sink on vss summed into one PMOS diode (pg) on vdd: 5 binary band
bits (1 fin of nb = IU/2 in the sum, IU in the ring), a base of 6 units plus the cascode bias's
IU, and the coarse and fine converters (slvt NMOS, gate at vc or vf, degenerated by 5.9 kohm
and 59 kohm; the fine one is an exact 1/10 copy of the coarse one, so the gain ratio is 10 by
construction). A cascoded 1:2 PMOS copy (240 fins a device, l=40n) feeds vr. The band sinks
reach pg through one slvt cascode; the PMOS cascode gate is pc = pg - IU x 8 kohm (80 mV at
every corner, since I R holds); pg and pc carry 1 pF to vdd.

Failures on the way:
- **dI/I/dV = 0.29 /V at tt (first cut: one PMOS at l=40n into vr, sinks straight on pg).**
  src_supply split the tone: 0.25 /V with the tone on the source alone, 0.09 /V with it on
  everything but the source. Cause: pg follows vdd, so the sinks' drains (l=40n, DIBL) turned
  the tone into band current; and the output PMOS at Vsd ~0.25 V has 0.6 to 0.9 /V of output
  conductance over I. Fix: one slvt cascode under pg for the band sinks, a PMOS cascode on the
  output with a matching one in the diode branch, 1 pF from pg and pc to vdd: 0.163 /V (tt,
  band 8 of that cut, 3.7 GHz), then 0.177 /V at band 10 (3.98 GHz).
- **A cascode gate from a fixed diode let pg fall onto it at the top bands**: at tt, band 31,
  Npo had 42 mV of Vsd and went triode (the output current fell 10 % between vr 0.40 and
  0.50 V at ss). Fix: pc hangs 80 mV below pg (IU through 8 kohm), so Npo and Npd keep the same
  Vsd in every band; and the output devices went from 160 to 240 fins.
- **range_3g6 failed at ff 125 C (cut with a base of 8 units + IU): bands_3g6 = 0**, the lowest
  band at 3.67 GHz with vc at 0.2 V. Cause: the fastest of the six points is ff 125 C, not
  ff -40 C (as the design review, fault R6, warns), and the base had been raised for the top
  band at ss. Fix: base back to 6 units + IU, and the coarse gain raised to the plan's (Rc 7.5 to
  5.9 kohm), which widens both ends of every band's span.
- **Top band short of 1.1 x 4.4 GHz at the slowest point** (4.55 GHz at ss 125 C, wire 2, with
  a base of 6 units and 160-fin outputs). Fix tried: base 8 units + IU and 240-fin outputs gave
  4.88 GHz with the ring as it stood at 07:43; the ring changed at 07:50 (larger breaker
  devices) and the same source now reaches 4.60 GHz there. Open: see below.
- **Supply sensitivity at ss.** src_supply at ss 125 C (band 21, the band nearest 4.0 GHz
  there): see the table; with the tone on everything but the source it is 0.075 /V, so the
  source carries the rest. Cause: headroom. At ss vdd is 0.665 V and the ring needs vr ~0.44 V
  at 4 GHz, which leaves 0.22 V for two PMOS at 125 C, where weak-inversion saturation wants
  ~4 kT/q = 0.14 V each; the cascode's own Vsd (~0.13 V) is too small for it to have gain
  (DC, nb held: x followed vdd at 89 % instead of ~100 %). Not fixed; see below.

### osc bench

benches/osc/run.sh RUN_DIR runs benches/osc/dc.sp (the source's DC current into a bench-held
vr over vr 0.2-0.65 V x vc 0.2-0.5 V, and x vf mid-rail +-0.05 V, for all 32 bands) and
benches/osc/ring.sp (14 transients, 3.5 ns each, of the real bias + vco_src + ring + eight tap
buffers with lane and divider loads: 11 points spanning the current range, 3 check points), then
build/bin/osc (meas/osc.cpp): each grid point's operating point is where the source's I(vr)
meets the ring's measured mean I(vr), and f follows from the ring's measured f(I). check_err_pct
is the largest difference between that prediction and a transient at the three check points
(band 6 vc 0.25, band 14 vc 0.45, band 26 vc 0.3). About 4.5 min of one CPU a point. That is the
all run, which benches/crossings.sh makes. Signoff's osc bench makes the rows run and the model
bench the table run (section "CI failure at ff -40 C and the CI's length", items 33 to 36).

Failures of the bench on the way:
- **ss -40 C: the DC table lost its operating point** ("timestep too small", node xb.a) when the
  nested sweep took vr from 0.65 back to 0.2 V at a new vf; the driver exited non-zero, as it
  must. Fix: vr is the outer sweep; the ss -40 C run then went clean.
- The lowest ring point (1.7 GHz) read as "not oscillating"
  because the first cut wanted four rising edges in 1.8 ns; runs are now 3.5 ns and two whole
  periods suffice.

Results (osc bench, schematic; ring and tap buffers as frozen at 07:51; "band_4g0" is the band
nearest 4.0 GHz at vc = vf = mid-rail, where the gains are taken; span_steps_min is the smallest
coarse span over vc 0.2-0.5 V, in band steps, over all bands).

The committed vco_src (base 6 units + IU, Rc 5.9 kohm, Rf 59 kohm), at the range ends:

| point | bands_3g6 | bands_4g0 | bands_4g4 | gain_ratio | band_4g0 | kc_mhz_per_v | kf_mhz_per_v | f_min_ghz | f_max_ghz | span_steps_min | check_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff 125 C wire 1 | 2 | 4 | 7 | 9.962 | 0 | 4384.4 | 440.1 | 3.3394 | 7.5780 | 7.20 | 0.74 |
| ss 125 C wire 2 | 9 | 10 | 6 | 9.990 | 22 | 1651.8 | 165.3 | 1.9180 | 4.5990 | 7.63 | 0.76 |

The cut before it (base 8 units + IU, Rc 7.5 kohm, Rf 75 kohm, otherwise the same), at every
point it reached; its ff 125 C row is the failure that made the last change. These rows are not
the committed circuit's and must be rerun:

| point | bands_3g6 | bands_4g0 | bands_4g4 | gain_ratio | band_4g0 | kc_mhz_per_v | kf_mhz_per_v | f_min_ghz | f_max_ghz | span_steps_min | check_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C wire 1 | 7 | 7 | 7 | 10.617 | 8 | 2732.4 | 257.4 | 2.5522 | 6.3129 | 6.35 | 0.74 |
| tt -40 C wire 1 | 6 | 7 | 7 | 10.054 | 8 | 2980.0 | 296.4 | 2.4172 | 6.6088 | 6.32 | 1.04 |
| tt 125 C wire 1 | 6 | 7 | 7 | 10.000 | 6 | 2363.1 | 236.3 | 2.8489 | 6.0584 | 6.24 | 0.37 |
| ss -40 C wire 1 | 7 | 7 | 7 | 9.988 | 18 | 2142.1 | 214.5 | 1.8639 | 5.2208 | 6.49 | 0.92 |
| ss 125 C wire 1 | 7 | 8 | 8 | 9.991 | 19 | 1427.8 | 142.9 | 2.2012 | 4.7346 | 6.38 | 0.26 |
| ff -40 C wire 1 | 3 | 5 | 6 | 9.994 | 1 | 4224.3 | 422.7 | 3.1616 | 8.2690 | 6.32 | 1.01 |
| ff 125 C wire 1 | 0 | 3 | 5 | 10.182 | 0 | 3373.4 | 331.3 | 3.6706 | 7.5773 | 5.95 | 0.24 |
| ss 125 C wire 2 | 8 | 8 | 6 | 9.992 | 21 | 1354.9 | 135.6 | 2.1337 | 4.5953 | 6.38 | 0.24 |

Supply sensitivity, bench src_supply (schematic, the cut before the last change: base 8 units +
IU, Rc 7.5 kohm; the output stage and cascodes are the committed ones; 10 mV pp, 100 MHz on vdd; vc on 60 pF, vf on
1 pF + 6.7 kohm from the RC copy of vdd; ring current at the ring's vss pin; limit 0.2 /V). The
committed deck holds band 8, the band nearest 4.0 GHz at tt in that cut (with the committed
cut the band nearest 4.0 GHz at tt was not measured); the ss and ff rows ran copies of it
with the band nearest 4.0 GHz at that point (from the osc bench):

| point | band | f_ghz | i_ring_ua | didv_per_v |
|---|---|---|---|---|
| tt 25 C | 8 | 4.044 | 187.4 | 0.191 |
| ss 125 C | 21 | 4.120 | 229.1 | 0.722 (fails) |
| ff -40 C | 1 | 4.026 | 169.0 | 0.130 |

Not run: ss -40 C, ff 125 C, tt at -40 and 125 C. With the tone on everything but the source
(ss 125 C, band 18, this source, the ring as it stood at 07:43): 0.075 /V against 0.606 /V with
the tone on everything; the source carries the rest.

### Open (bias, vco_src, osc)

- **Supply sensitivity at ss fails (src_supply).** Limit 0.2 /V; see the table above. Cause:
  headroom (section vco_src above). Ways out, none tried: a ring whose vr at 4.4 GHz stays near
  0.40 V at ss (the ring's designer), a regulated cascode (an amplifier holding Npo's drain), or
  a decoupling capacitor on vr, which also puts a pole in the tuning path (about 12 pF for
  100 MHz/10; a pole below 84 MHz costs phase margin).
- **Range margins: thin.** With the committed source the specification's rows (two bands at
  3.6, 4.0, 4.4 GHz) hold at the two points run, but range_3g6 at ff 125 C has exactly two bands
  (limit 2), and the architecture's margins are missed at both ends: the bottom band reaches
  3.34 GHz at ff 125 C, wire 1 (target <= 0.9 x 3.6 = 3.24 GHz), the top band 4.60 GHz at ss
  125 C, wire 2 (target >= 1.1 x 4.4 = 4.84 GHz). The ratio asked for, 4.84/3.24 = 1.49, against
  4.60/3.34 = 1.38 reached: the ring's own spread over the corners and IU following 1/rfac (x0.83
  at ss, x1.25 at ff) take it, and the top is squeezed at ss (headroom, as for the supply
  sensitivity). Ways out: a ring with less corner spread or lower vr, a band unit that does not
  follow 1/rfac, more headroom for the source. An extracted ring will run at 0.45-0.8 of this
  schematic (the architecture), so the range must be set again from the extracted ring anyway.
- **Oscillator gain spread.** Kf runs from 165 MHz/V (ss 125 C, wire 2) to 440 MHz/V (ff 125 C)
  with the committed source (136 to 423 MHz/V in the cut before), x2.7, against the plan's x/÷1.3 for the loop bandwidth. The gain ratio holds (9.96-10.6 at every point run). The
  converters' gain follows 1/rfac (x1.5 from ss to ff), the ring's df/dI about x1.6, and the
  squeeze at ss the rest. At tt 25 C the cut before the last change gave Kc 2.73 GHz/V and Kf
  257 MHz/V, below the plan's 3.5 GHz/V and 350 MHz/V once the ring grew at 07:50; Rc = 5.9 kohm
  and Rf = 59 kohm (committed) should restore about x1.27, not measured at tt. The loop model
  must take Kf from this bench at each point, not the plan's value.
- **Not run with the committed vco_src:** the osc bench at tt (all), ss -40 C, ss 125 C wire 1,
  ff -40 C (both wires), ff 125 C wire 2, and every wire-2 point but ss 125 C; src_supply at every
  point. They need a run before the rows can be called met.
- bias_pts and src_supply ran through a private copy of the block runner, not `make bench`;
  `make bench B=bias_pts` and `make bench B=src_supply` were not run.

### Range margins and supply rejection, second cut (2026-12-20)

_This second cut is not in the committed circuits: it is on the branch osc-second-cut until the
loop bench has run on it at every corner. The circuits on main are the first cut above._


First improvement, verified at the two range-end points (osc bench, schematic, run folders
build/h8/c1_ff_125_w1 and build/h8/c1_ss_125_w2, 09:15; self-loaded ring, vco_src with a base of 3
units, Rc 9.1 kohm, l=80n cascodes, Rb 16 kohm, Cvk): ff 125 C wire 1: bands_3g6 / 4g0 / 4g4 =
5 / 5 / 5, f_min 2.66 GHz (target <= 3.24), Kf 375 MHz/V; ss 125 C wire 2: 6 / 6 / 7, f_max
5.55 GHz (target >= 4.84), Kf 208 MHz/V. src_supply at ss 125 C (build/h8/sup2_ss125, band 13,
4.02 GHz): 0.182 /V (was 0.722). The full table follows.

Changes (circuits/vco_src.sp, circuits/vco_ring.sp; bias unchanged):
- the ring loads itself (no node capacitors, 48-fin main inverters: section "vco_ring, tapbuf",
  sub-heading of this date): vr at 4.0 GHz at ss 125 C ~0.35 V (was ~0.44 V), at 4.84 GHz
  ~0.38 V (was ~0.48 V), and f(I) nearly the same at every point;
- base 6 -> 3 fins (5 IU in the ring with the cascode bias's IU) and Rc / Rf 5.9 / 59 ->
  9.1 / 91 kohm (~100 uS in the sum, Kc ~3.1 GHz/V at tt with the new ring's df/dI): the ring
  needs less current for the same f;
- supply rejection: the sinks' cascode gate vk gets 2 pF to vss; Nbb (the cascode bias's IU
  sink) gets its own cascode Nbc; Rb 8 -> 16 kohm (Npo and Npd at ~160 mV Vsd); the PMOS
  cascodes Npc / Npdc at l=80n with twice the fins.

Failures and findings on the way:
- **Base of 4 fins: only three bands at 3.6 GHz at ff 125 C** (osc bench, schematic, first
  version of this cut with Rc 9.1 kohm, the l=40n cascodes and Rb 8 kohm: bands_3g6 = 3, band 0
  from 3.00 to 4.04 GHz over vc 0.2-0.5 V, band 3 from 3.61 GHz). Cause: the bottom bands were
  the only ones reaching 3.6 GHz there, 0.2 GHz a step. Fix: base 3 fins (one step lower).
- **The cascode's gate followed vdd.** Source-only AC analysis at 100 MHz (a hand-run deck
  outside the project: bias and vco_src, vr held at 0.345 V, band 11, vc on 60 pF, vf from the
  RC copy of vdd; ss 125 C, schematic): dI/I/dV 0.19 /V, of which the band sinks' path gave
  0.056 x 2 (the sum is mirrored 1:2), because vk moved 0.13 V per volt of vdd at 100 MHz.
  Cause: vk is a diode fed by a PMOS copy (Ncp) of a PMOS diode (Npb) fed by an NMOS sink
  (Nbk); both copies sit at Vds that follow vdd, and in weak inversion at l=40n their DIBL
  turns that into a few % of current per 10 mV; the diode passes it on as vk, kd follows, and
  the sinks (l=40n, DIBL) change their current. Longer Ncp and Npb (l=100n) made it worse
  (0.21 /V; not analysed further). Fix: Cvk = 2 pF (pole near 20 MHz): 0.14 /V.
- **The output cascode passed the tone at Vsd = 80 mV.** Npc's source followed vdd at 96 % at
  100 MHz: Npo's Vsd moved by 4 % of the tone and its output conductance at 80 mV
  (~2.3 kT/q at 125 C) made that a current. Rb 8 -> 16 kohm (Vsd 160 mV) with Cvk and Nbc:
  0.106 /V; the cascodes at l=80n (fins doubled to hold Vsg): 0.094 /V. Rb 20 kohm gave no more
  (0.095 /V). Rb 12 or 16 kohm alone, the cascodes at l=80n alone (0.24 /V: their higher Vsg
  took Npo's Vsd), Nc/Nf at l=80n, Nkc at l=80n: each 0.16-0.24 /V, not kept.
- The same AC deck with the bias on a clean supply gave the same figure within 2 %: the bias's
  filters hold.

Results on the committed circuits (runs made with circuits/vco_src.sp md5 07832616, whose
comments were then corrected to these figures (md5 e05ddb8b, devices and values unchanged),
circuits/vco_ring.sp md5 3cb93199, bias and tap buffers unchanged, tapbuf.sp md5 ef2337b1). osc bench, schematic, benches/osc/run.sh in run folders made as the block runner does
(header from benches/corner.sh CORNER TEMP WIRE, cells.spice = every circuit but dolmen_top plus
the kit cells), 09:16-09:43, all fourteen runs exit 0 with 11 of 11 ring points oscillating. The
twelve points asked for (tt, ss, ff x -40, 125 C x wire 1, 2) and tt 25 C:

| point | bands_3g6 | bands_4g0 | bands_4g4 | gain_ratio | band_4g0 | kc_mhz_per_v | kf_mhz_per_v | f_min_ghz | f_max_ghz | span_steps_min | check_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C wire 1 | 6 | 6 | 6 | 10.000 | 10 | 3099.5 | 310.0 | 1.8115 | 6.6760 | 4.99 | 0.54 |
| tt 25 C wire 2 | 6 | 6 | 6 | 10.000 | 10 | 3019.8 | 302.0 | 1.7537 | 6.4856 | 4.98 | 0.54 |
| tt -40 C wire 1 | 6 | 5 | 6 | 10.000 | 10 | 3124.9 | 312.5 | 1.5906 | 6.8739 | 5.14 | 2.59 |
| tt -40 C wire 2 | 6 | 6 | 6 | 10.000 | 11 | 3038.9 | 303.9 | 1.5403 | 6.6714 | 5.13 | 2.58 |
| tt 125 C wire 1 | 5 | 6 | 6 | 10.063 | 8 | 2664.2 | 264.8 | 2.2313 | 6.5645 | 4.92 | 0.36 |
| tt 125 C wire 2 | 6 | 6 | 6 | 10.000 | 9 | 2632.4 | 263.2 | 2.1605 | 6.3879 | 4.91 | 0.33 |
| ss -40 C wire 1 | 6 | 6 | 6 | 9.990 | 15 | 2365.8 | 236.8 | 1.3472 | 6.0451 | 5.06 | 2.57 |
| ss -40 C wire 2 | 6 | 6 | 6 | 10.053 | 16 | 2304.7 | 229.2 | 1.2981 | 5.8395 | 5.05 | 2.56 |
| ss 125 C wire 1 | 6 | 6 | 6 | 9.994 | 13 | 2144.3 | 214.6 | 1.8638 | 5.7284 | 5.08 | 0.43 |
| ss 125 C wire 2 | 6 | 6 | 7 | 9.994 | 14 | 2081.7 | 208.3 | 1.7973 | 5.5493 | 5.08 | 0.42 |
| ff -40 C wire 1 | 6 | 6 | 6 | 9.801 | 6 | 4455.7 | 454.6 | 1.9052 | 7.8412 | 5.07 | 2.43 |
| ff -40 C wire 2 | 5 | 5 | 6 | 10.349 | 7 | 3382.2 | 326.8 | 1.8557 | 7.6491 | 5.05 | 2.43 |
| ff 125 C wire 1 | 5 | 5 | 5 | 9.010 | 4 | 3377.7 | 374.9 | 2.6644 | 7.4784 | 4.77 | 0.11 |
| ff 125 C wire 2 | 5 | 5 | 5 | 9.140 | 4 | 3278.2 | 358.7 | 2.5944 | 7.3118 | 4.78 | 0.11 |

- Range rows: bands_3g6, bands_4g0, bands_4g4 >= 5 at every point (limit 2, aim 3); the
  smallest coarse span is 4.77 band steps (ff 125 C; >= 3 asked). Range ends, from the points
  themselves: the fastest point for the bottom is ff 125 C, wire 1: f_min 2.66 GHz against
  <= 3.24 GHz (0.9 x 3.6); the slowest for the top is ss 125 C, wire 2: f_max 5.55 GHz against
  >= 4.84 GHz (1.1 x 4.4). Before (same bench, the previous circuits, rerun at 08:52 with
  identical figures to the table above): 3.34 GHz and 4.60 GHz.
- gain_ratio 9.01-10.35 (7-14 asked). The converters are exact 1:10 copies and the DC table
  says so: at ff 125 C, band 4, vr 0.40 V, the current moves 204 uS (ring side) with vc and
  20.4 uS with vf (dc4 and df4 of that run). The bench's ratio departs from 10 where the ring's
  f(I) has a knot (its eleven transient points, joined by straight lines) inside the coarse
  step but not inside the fine one: ff 125 C (9.0, 9.1) and ff -40 C (9.8, 10.3) are that,
  not the circuit.
- Kf: 310 MHz/V at tt 25 C (plan ~350; was 257 in the cut before the last one, not measured for
  the last one), 208 (ss 125 C, wire 2) to 455 MHz/V (ff -40 C, wire 1): x2.2 (was x2.7, 165 to
  440 with the previous circuits at the two points run). The ff -40 C pair (455 and 327 MHz/V
  for wire 1 and 2, Kc 4456 and 3382) is not a wire effect: f(vc) in band 6 (wire 1) bends at a
  ring point near vc = 0.4 V (slope 4.5 GHz/V below, 3.4 above), and the -40 C runs predict their
  check points 2.4-2.6 % off (0.1-0.5 % at 25 and 125 C): at -40 C the bench's gains are good to
  about +-15 %. Lowering Rc / Rf to 8.2 / 82 kohm should bring tt to ~340 MHz/V (x1.1, all
  points alike); not done, since it needs all points rerun.
- The remaining Kf spread: the converters' gain follows 1/rfac (x1.5 from ss to ff), the
  ring's df/dI the rest.

Supply sensitivity, src_supply (schematic; benches/blocks/src_supply.sp as changed here: the
deck finds the band nearest 4.0 GHz by a successive approximation of its own, and also prints
didv_src_per_v, the same reduction of the source's own output current; wire 1 but the last row;
run folders made as above, 09:30-10:05; limit 0.2 /V on didv_per_v):

| point | band_4g0 | f_ghz | i_ring_ua | didv_per_v | didv_src_per_v |
|---|---|---|---|---|---|
| tt 25 C | 9 | 3.932 | 147.7 | 0.142 | 0.050 |
| tt -40 C | 10 | 3.989 | 151.1 | 0.138 | 0.043 |
| tt 125 C | 8 | 4.050 | 155.4 | 0.143 | 0.064 |
| ss -40 C | 14 | 3.943 | 142.2 | 0.165 | 0.051 |
| ss 125 C | 13 | 4.020 | 152.5 | 0.182 | 0.095 |
| ff -40 C | 6 | 3.959 | 158.6 | 0.116 | 0.045 |
| ff 125 C | 4 | 4.086 | 160.9 | 0.123 | 0.063 |
| ss 125 C, wire 2 | 14 | 3.986 | 158.9 | 0.183 | 0.103 |

- ss 125 C was 0.722 /V. The source's own share (didv_src_per_v) is 0.043-0.103 /V; the rest of
  the ring-pin figure comes from outside the source: with the tone on everything but the source
  (a hand-run copy of the deck, ss 125 C, band 11, the first version of this cut) it was
  0.118 /V; the tone on the bias alone moves the source by < 2 % of its share (AC, above). The
  tap buffers sit on the same vdd and couple into the ring nodes through their 4 fF input
  capacitors; that path was not isolated by a run.
- Margin: the worst point, ss 125 C, holds 0.18 /V against 0.2 /V: about 10 %.
- Not run: src_supply at wire 2 except ss 125 C.

The items of "Open (bias, vco_src, osc)" above, as they stand after this cut: the supply
sensitivity at ss is met at the points run (table above); the range margins are met at all
twelve points; the oscillator gain spread is x2.2 (open); the osc bench has now run with the
committed circuits at all twelve points; bias_pts was not rerun (the bias is unchanged).

Not done or not run with the committed circuits: ring_fi (the ring's f(I) bench), tap_duty and
the quad bench on the new ring (its swing is lower: vr ~0.33-0.38 V at 3.6-4.4 GHz); the osc
bench's f(I) is built from eleven ring points, which limits its gain figures at -40 C (above);
`make bench` and signoff were not run for these benches (the block runner's folders were made
by hand as described).

### Behavioural loop (benches/behav/loop_behav.sp)

Behavioural refbuf, pfd, pumps, dumpbufs, bias, vco_src + vco_ring (ideal, 4.0 GHz at band 16 with
vc = vf = vm), tap buffers, div2 and lockdet; transistor lf_fine and lf_coarse; wiring
circuits/dolmen_top.sp. 250 MHz reference through a kit buffer, first compared edge ~180 ps
before the divider's, 1.2 us (300 cycles), trap, 2 ps maximum step. Figures from build/bin/loopmeas
on the run's wrdata (behavioural loop, not transistors):

| figure | tt 25 C | ss 125 C |
|---|---|---|
| kick_ps (sign +1: divider late) | 180.3 | 176.3 |
| residual_ps (last 10 cycles) | 1.77 | 1.77 |
| skew_mean_ps | -0.37 | -0.17 |
| settle_ns (within 20 ps from the kick) | 52 | 52 |
| vf_peak_mv (from vf_final) | 117.7 | 102.9 |
| vf_final / vc_final, V | 0.3429 / 0.3446 | 0.3271 / 0.3274 |

The residual is the 2 ps step quantization above (the error alternates 0.23 / -1.77 ps), not a
loop figure. The ff corner has not been run. lockdet's phase_ok was not recorded in these runs.
The vf excursion (118 mV) exceeds the fine path's +-0.1 V linear window (design review, R5) on a
180 ps kick: the clipping at `in` described above.

## The loop on transistors (dolmen_top, loop bench)

The loop bench makes the specification's two runs. It fits a behavioural oscillator and divider
to three transient runs of the transistor oscillator with the loop's loads, makes the settling run
with them in place of dolmen_osc, then runs ten reference cycles of the whole transistor deck
started in lock. Figures here are from the schematic.

- **The whole loop's operating point does not converge.** gmin and source stepping end in nan
  (tt, pivrel 1e-5, abstol 1e-10 and 1e-11; the kit cells' 1e-5 ohm resistors raised to 1 mohm
  made no difference). Cause not found; it follows the size of the netlist, not one block. Fix:
  every run starts with uic from presets (next note).
- **The first loop slipped cycles (review L1, L2).** The pumps' vbp was not preset and took
  0.2 to 0.4 us to come down, so the closed run had no up current; the supply ramp and the
  un-preset bias start pulled nb 2.6 mV low, and the ring ran 3 % slow. Fix: the supply is up from
  the start (`.ic v(vdd)`), and every node of the core and the source starts at the operating
  point of benches/loop/prep.sp, which holds the bias, both pumps with their dump followers, the
  filters and vco_src at the preset band (written under the loop deck's names by loopprep pre).
- **The ring crept 0.45 % over its first 10 ns even so.** vco_src's cascode gate pc (8 kohm and
  1 pF, 8 ns) jumped 3.7 mV in the first picoseconds, as the nodes that start at 0 V settled, and
  relaxed back. Fix: a 1.5 ns start run of the idle whole deck gives each slow node's drift (nb,
  pb, vq, vc, both vbp, pc), which comes off its preset. Taking the drift at the run's end left ff
  at 0.100 % (pc had half relaxed by then); its step at 0.2 ns is taken now, except for a node that
  its own loop has pulled back by the end (the pumps' vbp). The oscillator alone is flat to
  0.029 % (tt), 0.050 % (ss) and 0.024 % (ff) from its first reference cycle (row loop_osc_flat,
  limit 0.1 %).
- **The oscillator bench's prediction is 1.2 % off the loop.** At the bench's preset (band 9,
  vc 0.3457 V) the osc bench predicts 4.016 GHz; the transistor oscillator with the divider,
  the dummies and the real vf runs 3.952 GHz (tt). Fix: the presets and the behavioural
  oscillator's fit (kc 3.24 GHz/V, kf 333 MHz/V at tt) come from those transients; vc for
  16 x fref is 0.3604 V.
- **The divider's reset broke the phase-aligned close (review L4).** Fix in div2 (section
  "Divider reset and pump start-up"); the bench checks that fdiv first rises 16 clk45 edges after
  release (167 ps after the 16th at tt) and fails otherwise.
- **The step collapsed as the ring started.** At 3 and 4 ps the runs stopped within 7 ns at tt,
  and at 2 ps at ff (then started from a supply ramp). The ring runs use 2 ps, 1 ps at ff.
  Breakpoints every 1 ps instead made ngspice step at a tenth of their spacing (17 CPU minutes
  for 25 ns).
- **The settling run stopped at larger steps.** It has no ring edges, but at 5 and 10 ps a kit
  buffer's internal node stopped it (21 ps and 22 ns into the tt run); 4 ps ran. A settling run
  that stops is repeated at the ring runs' step.
- **A second definition of dolmen_osc lost its parameters.** With the behavioural subcircuit
  included ahead of dolmen_top.sp under the same name, ngspice reported its parameters as
  undefined. Fix: the behavioural one is dolmen_osc_behav, swapped in on a copy of the top level.
- **The settling run's error crosses zero and settles on the other side.** After a 162 ps kick
  (tt) the error passes zero at about 80 ns and reaches -14 ps, since the coarse path has
  integrated the kick and is taken back slowly (1/wz is about 0.5 us); with a 234 ps kick the same
  tail reached -20.1 ps at the end of the run, just outside the 20 ps window. The model shows the
  same tail (agreement 3.4 % on that run). The kick now lands at about 165 ps, and the run lasts
  32 reference cycles (48 at ss, where the bandwidth is lowest: 32 left 50 ps there).
- **The loop settles about 10 ps early, over R4's budget (open).** The settling run's mean
  PFD-input skew over its last ten cycles is -11.4 ps at tt and -8.4 ps at ss, and the whole
  deck's ten cycles from lock run from +30 ps to -10 ps (tt) and -20 ps (ss): the correction has
  the right sign and the error heads for that offset. Before the close the oscillator runs at the
  fitted frequency (the first compared edge lands within 2 ps of where the oscillator runs put
  it). The architecture budgets 5 ps of static offset at three sigma (review R4). Cause not
  isolated: the pumps' charge injection at each edge pair and their up/down mismatch during the
  reset overlap are the candidates. Starting the whole deck from the settling run's own vc and vf
  (vf then relaxes to its idle level before the close) added about 3.5 ps a cycle of drift
  (28 ps to -26 ps); the frequency is now carried by vc alone.
- **The whole-transistor settle does not come within 20 ps (open).** `make loop-full CORNER=tt`
  (hand run on commit 17434d7, schematic, 50 cycles, about 60 CPU minutes): kick 180.0 ps, then
  the error heads for about -29 ps (mean -28.7 ps over the last ten cycles, largest 29.6 ps),
  where the settling run with the behavioural oscillator settles near -11 ps. The 18 ps between
  them is what the ten whole-deck cycles show too: with the loop closed, the transistor
  oscillator runs about 0.07 % faster than with the pumps idle, and the fine path holds vf about
  9 mV low to pull it back. The behavioural oscillator cannot show it. A candidate is the pumps'
  switching, which shares nb with the band current sinks; not simulated apart yet.
- **Run time.** The whole deck costs about 14 CPU s a simulated ns at tt (2 ps) and 29 at ff
  (1 ps); the settling run about 3 CPU s a ns at 4 ps (tt) and 4.2 at 3 ps (ff). The loop bench
  took 38 minutes at tt on a machine running about ten other simulations.
- **The loop bench ran about 55 minutes at ff.** The whole deck's ten cycles (49 ns at 1 ps,
  about 22 CPU minutes) waited for the settling run; at ff the settling runs stopped at 4 ps and
  ran again at 2 ps, and the frequency step ran 59 cycles at 2 ps (over 20 minutes). Fix: the ten
  cycles start from the oscillator fit's lock point beside the settling runs, and the settling
  run's settled point is checked against it afterwards (tr_start_mhz, the two points' distance in
  frequency; the ten cycles run again from the settled point if it is over 1 MHz, 10 ps over the
  ten cycles were the loop idle). Hand run at ff on commit 29f2984: 0.08 MHz, and the ten cycles
  go from 30.0 ps to -4.4 ps with 10 divider edges, as from the settled point before (30.0 to
  -3.9 ps). At ff the kick run starts at 3 ps (kick 157.6 ps, residual 15.3 ps, skew -15.0 ps in
  the same run, against 158.6, 15.6 and -15.4 ps at 2 ps) and the frequency step at 2 ps, since
  3 ps stopped it at 119 ns; the frequency step runs 40 cycles. The oscillator fit uses three 8 ns
  runs (at ff f moves 0.009 %, kc and kf 1 % against 14 ns runs, the lock point 0.08 mV) and a
  fourth run of 14 ns beside them gives the flatness. The osc part's ring runs go three at once,
  and the decks save only the vectors they write (a whole deck saved at every node took about
  50 MB a simulated ns).

## Control logic (dolmen_ctrl)

The logic is one module in rtl/dolmen_ctrl.sv, described with its register map and parameters in rtl/README.md. Its checks are Icarus runs against a divider written in the testbench (f proportional to 0.45 + 0.039 x band of fref, locking 300 ns after pump_en on a band within 7.8 %), not the loop model and not the schematic.

- **Run.** `make lint` (Verilator 5.046, -Wall): no warning. `make logic-reset` (Icarus 13): `x_outputs = 0`, in reset with fdiv still and 40 ns after release, every output and rdata at all 16 addresses. `make logic-reset-fault`: the planted watchdog fault gives `x_outputs = 6`. `make logic-seq` at 250 MHz: 21 of 21 checks pass, first lock at 4.37 us (bias wait 1.2 us, seven search windows, the testbench's 300 ns acquire, one window). Yosys (read_slang, generic synth, no kit cells) maps it to 195 flops and about 820 gates.
- **A second file for the crossing.** The crossing was first a module in its own file. A build that reads rtl/dolmen_ctrl.sv alone would not find it (the model's build was not yet on its branch to try), and a second module in the same file trips Verilator's DECLFILENAME under -Wall (seen). Fix: the crossing is a section of dolmen_ctrl itself.
- **The count of the window that ended lock was lost.** The window block cleared itself on the way back to search before it stored the count, so COUNT still read 64 after a slow slip ended lock on 65 (sequence check, slow slip step). Fix: last_count has its own register, written at every window end.
- **A stopped reference passed for the wrong reason.** The testbench's locked divider waited on refb edges, so it stopped with the reference and the watchdog never ran; lock stayed high and the check failed. Fix in the testbench: the divider runs free whenever its mode changes, as the oscillator does. With that, lock falls and lol rises within 300 ns while refb is stopped.
- **COARSE_SPAN of 2 counts was too tight.** It came from reading the coarse span as three band steps of about 1.3 %. The osc bench (schematic, section bias, vco_src, osc) has band steps of about 3.9 % at 4 GHz, so a good band can miss by 1.25 counts plus one of quantisation at W = 64, and a smallest coarse half-span of 7.8 % (ss 125 C, wire 2), which is 5 counts. Fix: COARSE_SPAN = 4.
- **With the loop model.** `dolmen_model cold tests/cases/params_tt.txt FREF` (model, the model's example tt parameters, this logic verilated, on the merge of the model into this branch) from power-up: at 225 MHz the search picks band 7, the phase error settles at 4.32 us and lock rises at 4.67 us; at 250 MHz band 9, 3.22 and 3.69 us; at 275 MHz band 11, 3.27 and 3.59 us. In each the flag rises after the phase error has settled.
- **Not done.** The scenario bench around the loop model, timing through the kit's OpenROAD flow, and the logic's power are not run here.

### Measured parameters (review T2 to T5)

The logic bench's scenarios were run on the parameter files that the fresh-clone CI run of
9b3b535 measured (its model bench's params.txt at tt, ss and ff), with `build/bin/dolmen_logic_bench
PARAMS`. Every figure here is from the loop model around the verilated logic.

150. Baseline. On commit 2984631 the eight scenarios failed once at tt (no_band: no err_noband in
    30 us), twice at ss (lock_3g6: band 10 at +2.18 % where band 9 is at -1.20 %, and the flag
    13 ns before the 20 ps lock; slow_slip: the flag before the 20 ps lock) and not at ff. The
    same logic with the scenarios added below failed 8, 8 and 6 of 22.
151. Watchdog that counts refb edges (T3). The refb toggle, sampled on fdiv's rising edge, looks
    still whenever fdiv is near half of refb, so ref_missing restarted the search and err_noband
    never rose. Fix: refb drives a 3-bit Gray count, fdiv samples it on its falling edge (half a
    cycle from refb's edges in lock), and ref_missing rises after fdiv cycles in which it did
    not move: one in lock, two in acquire and hold, WATCHDOG (16) elsewhere. The count sees any
    refb rate up to 7 x fdiv. no_band and no_band_half_0.47 to _0.53 (fdiv over refb in the top
    band) pass at tt, ss and ff. The old watchdog failed 0.49 to 0.53 at every corner. The
    planted sync-reset fault still applies and gives x_outputs = 6.
152. Tie-break count of the two best bands (T4). A 64-cycle window cannot rank two bands that
    both count within one of W. Fix: when the second-best band's miss is within two counts of
    the best's, both are counted again over 256 cycles and the nearer is kept. All ten cold
    starts (225, 230, 237.5, 242.5, 250, 257.5, 260, 265, 270 and 275 MHz) pick the band nearest
    by the table at every corner. The old search picked band 8 (-2.12 %) for 242.5 MHz at tt,
    where band 9 is at +1.81 %. The search grows by up to two settles and two long windows
    (2.3 us at 250 MHz). ac and rj now run the logic's search from power-up (searched_band in
    model/operating.cpp) and use the band it picks.
153. Hold on a missing reference. The first hold counted its window from the edge that saw the
    reference return. The fdiv count is sampled through a three-stage pipeline that stalls
    without refb, so that window took in the fdiv edges of the gap, counted 66 and started a
    search (gap_3 at tt). Fix: the window starts three cycles later. pump_en and lock are gated
    by ref_missing and by its samples on both refb edges, so that the pumps stay off until the
    hold state has taken over.
154. Sequence check (Icarus). With pump_en, lock and lol now gated after their flops, three
    checks read them in the same step as the flops changed and failed (lol on slip, relock after
    slip, acquire timeout). Fix in the testbench: read 1 ps later. Its slip moves fdiv by half a
    cycle at once, which the watchdog in lock takes for a missing edge, so that step now ends
    through the hold. `make logic-seq`: 0 failures.
155. The model's reset. Logic started with rst_n low, so reset(true) gave no edge. Verilator
    zeroes the flops and acts on edges only, so the refb domain sat at zeros (band 0, cal low)
    until refb's first edges reset it. Fix: the constructor clocks the reset synchroniser high,
    so that the reset pulse reaches every flop. model_unit checks band 16 and cal high in reset,
    and fails with the old constructor.
156. Lock flag (T5). With LOCK_RUN = 64, slow_slip at ss relocked under its 4 MHz/us ramp with the
    flag at 93.84 us and an error of -22.0 ps, inside 20 ps only from 94.2 us, on the coarse
    path's slow tail toward a -17.5 ps tracking error. LOCK_RUN = 96 and 128 still failed there.
    LOCK_RUN = 256 passes every scenario at every corner. It delays the flag by 0.77 us at
    250 MHz and leaves the lock time, which is read from the phase error, as it was. Under a
    steeper ramp the error can sit between 20 and 30 ps, so the datasheet says what the flag
    means there.
157. Model bench with the scenarios (T2), `MODEL_JOBS=3 PARAMS_JOBS=2 RUN_SLOTS=2
    benches/command.sh model CORNER` on commit 877366e, one corner after another. Schematic
    parameters, model figures, against the fresh-clone CI run of 9b3b535 (earlier runs on the
    logic of 63f0fd3, whose RTL differs only in comments, gave every figure the same):

    | figure | tt before / after | ss before / after | ff before / after |
    |---|---|---|---|
    | logic_scenarios, logic_failures | not run / 22, 0 | not run / 22, 0 | not run / 22, 0 |
    | lock_us at 225 / 250 / 275 MHz | 4.218 / 3.912 / 3.916, then 4.222 / 6.232 / 5.935 | 5.391 / 4.188 / 3.949, then 7.764 / 6.528 / 6.036 | 4.204 / 3.936 / 3.549, then 6.76 / 6.232 / 5.662 |
    | bands at 225 / 250 / 275 MHz | 7 / 9 / 12, the same | 10 / 13 / 17, then 9 / 13 / 17 | 4 / 6 / 8, the same |
    | bw_min_mhz, bw_max_mhz, pm_min_deg | 6.887, 7.828, 77.32, the same | 4.402, 5.416, 78.99, the same | 9.939, 11.27, 74.69, the same |
    | drift held, searches | 1, 0, the same | 1, 0, the same | 1, 0, the same |
    | drift_err_max_ps, drift_vc_margin_v | 1.066, 0.1037, then 0.9904, 0.1037 | 2.364, 0.07982, then 1.788, 0.07982 | 0.8198, 0.1417, then 0.8164, 0.1417 |
    | rj_ps | 2.29807, the same | 2.67833, the same | 2.01415, the same |

    The lock time grows where the tie-break count runs (by 2.3 us at 250 MHz and 2.6 us at
    225 MHz), and stays within the 10 us row at every corner, 7.76 us at ss the worst. At ss and
    225 MHz the search now picks band 9, the nearest, where the CI run's picked 10. The ac and
    rj figures did not move, because they had assumed the nearest band, which the search now
    picks. The drift error at ss fell with the band, and moved by less than 0.08 ps elsewhere
    with the later start of its ramp.
158. Flow bench on the new logic: `bash benches/flow/run.sh build/flowrun` on 877366e. Setup slack
    0.207 ns (slow library), hold slack 0.021 ns (fast library), 0 route markers, period
    3.636 ns, 5 % derate, against 0.466 ns and 0.022 ns in the CI run of 9b3b535. A run on
    aa8c4c2 gave the same, and one on the logic with LOCK_RUN = 64 gave 0.201 and 0.023 ns. The
    worst setup path (6_finish.rpt) now starts at missing_fall, ref_missing's sample on the
    falling refb edge, and runs through lol's gate to rdata[1] (STATUS lol), so it has half a
    cycle less the 30 % output delay.

## Loop model (model/) and the logic bench

Every figure in this section is from the model on the hand-made example parameters at tt
(tests/cases/params_tt.txt, not a measurement), with the Verilator-built dolmen_ctrl merged on
this branch; the table below was rerun on commit 57611e9.

- **The kick first went the wrong way.** `dolmen_model step` with a 150 ps kick (divider late):
  the error grew from 150 to 505 ps over 40 cycles and vf fell 4 mV before the loop turned round.
  Cause: the pumps' start-up (no up current for pump_startup_s = 0.2 us after power-up, review
  L1) was applied to every run, so a loop started in lock had only its down current for 0.2 us.
  Fix: the start-up delay is a setting of the run (`Loop::up_ready`), set only by the cold start and
  the logic bench. The same run now settles from 150 ps to within 20 ps by 56 ns, and a +60 MHz
  frequency step pulls vc down 19 mV and settles to 0.25 ps.
- **A locked loop read as unlocked at the end of a run.** Logic bench, scenario lol_relock: the
  loop relocked 2.0 us after the reference returned, but the lock time came out as "never". Cause:
  the last refb rise of the run was paired with no fdiv rise, because its fdiv edge (0.4 ps late)
  fell after the run's end. Fix: the phase error leaves out a refb rise in the last half period
  of the run.
- **A fast drift is a slip, not a slow slip.** The slow-slip scenario first drifted the oscillator
  by 100 MHz/us. The loop slipped 0.12 us after the drift began, at only 12 MHz of offset,
  because the coarse pump must then carry Cc dvc/dt = 70 pF x 32 mV/us = 2.3 uA on average, which
  needs about 300 ps of static phase error at I2 = 30 uA, outside the fine path's window. The
  coarse path tracks a drift while phase_ok holds (30 ps window) only up to about
  I2 x (30 ps / Tref) / Cc x Kc, some 10 MHz/us here, far faster than any thermal drift. The
  scenario now drifts at 4 MHz/us (12 ps of tracking error) up to 1 GHz: vc runs into its rail
  and the loop slips at 140.7 us, lol follows 18 ns later, and the loop relocks in band 6 (was 9).
- **The two bandwidths differ by 3 %.** `dolmen_model ac` at 250 MHz: Ls(s) gives 6.16 MHz and
  79.4 deg; the phase-modulation run gives 5.99 MHz and 81.9 deg. The difference does not move
  with the modulation depth (0.5 or 2 ps), but it moves by about 1 % with the settling time before
  the analysis window (1.5, 4 or 6 us), because the start from the operating point is not an exact
  equilibrium of the coarse path. The check now settles for 6 us and analyses eight periods.
  The remaining 3 % and 2.5 deg were not traced further. Ls(s) is the more pessimistic of the
  two, and its exp(-s Tref/2) is itself an approximation of the sampled loop.
- **A kick with the divider early drives the pump node into its rail.** With the divider 150 ps
  early, vf was already 48 mV below vm at the first refb rise: 300 uA for 150 ps into C1 = 80 fF
  would move the pump node 0.56 V, so it clips and the pump's I-V table takes over. The model
  follows this (cut intervals, clipped nodes); a comparison with the transistor settling run must
  use the same kick sign.

Figures of the example parameters, for orientation only (model, example parameters):

| run | 3.6 GHz (225 MHz) | 4.0 GHz (250 MHz) | 4.4 GHz (275 MHz) |
|---|---|---|---|
| `dolmen_model ac`: band, bw_mhz, pm_deg | 7, 5.63, 79.3 | 9, 6.16, 79.4 | 11, 6.68, 79.4 |
| `dolmen_model ac`: bw_pm_mhz, pm_pm_deg | 5.45, 82.1 | 5.99, 81.9 | 6.47, 82.5 |
| `dolmen_model cold`: lock_us, lock_flag_us | 4.32, 4.67 | 3.22, 3.69 | 3.27, 3.59 |

The logic bench (`bash benches/logic/run.sh`) runs eight scenarios, all passing on this commit.
In the lock scenarios vf and vc stay within 0.014 mV of vm through the search (review R1). The
model has no pump leakage, so this checks the sequence (pump_en low while cal is high), not the
circuits.

## Divider reset and pump start-up (design review, L1 and L4)

Figures here are from the schematic (transistor netlists and the kit's cell netlists), from
block benches run by hand with benches/block.sh; nothing is extracted.

### div2 reset to out high

- **The old reset made fdiv rise 0.7 input periods after the release.** div2 bench with the new
  first-rise row on the old div2 (tt, 25 C, wire 1, 3.2 GHz run): `first_rise_periods_min =
  0.71`. Cause: every stage reset to out low, so the first rising edge of clk45 after the release
  toggled stage 1 high, which toggled stage 2, and so on through all four. Fix: reset to out
  high, so the first rising edge of fdiv needs 16 input edges.
- **Forcing q high alone would toggle stages 2 to 4 at the release.** Their clock (the previous
  out) is held high during reset. With in high and q high the flip-flop's own state is n2 low (q
  has just risen); a reset that left n2 precharged high would let n2 pull q down through Nn4 and
  Nn5 as soon as the reset lets go. Fix: the reset holds n1 high (its pull-down Nn1 cut, a 1-fin
  pull-up), so n2 evaluates low whenever in is high, and holds q high (its pull-down stack cut,
  a 1-fin pull-up). Stages with in held high then sit in the state right after a rising edge and
  move nothing at the release.
- **A first cut that pulled n2 low in reset halved a dummy's clock load.** It cut n2's precharge
  and pulled n2 low, so q was driven high by Np4. It counted and released correctly (div2 bench
  at tt 25 C, ss 125 C and ff -40 C, wire 1, and ss 125 C, wire 2), but the three div2 copies
  held in reset as dummy loads of clk135, clk225 and clk315 drew 0.135 fC a cycle from their
  clock against 0.267 fC before (div2_load bench, tt, 4 GHz). Cause: with n2 static, the Miller
  charge of the clock devices whose drains used to swing was gone. The cut of q's pull-down
  placed at the bottom of the stack (under Nn5) still gave 0.234 fC, because Nn4's channel then
  sat between q high and a floating node instead of between two low nodes. Fix: n2 keeps
  following in during reset (n1 held high), and the cut device sits between q and Nn4.
- **Result** (div2 bench, schematic, each run named by corner, temperature and wire): the count
  holds (16, no count errors) at 7 GHz and 3.2 GHz, every out stays above 0.9 vdd in reset, and
  fdiv first rises this many input periods after the release:

  | run | 7 GHz | 3.2 GHz |
  |---|---|---|
  | tt, 25 C, wire 1 | 17.00 | 16.43 |
  | ss, 125 C, wire 1 | 17.42 | 16.63 |
  | ff, -40 C, wire 1 | 16.74 | 16.31 |
  | ss, 125 C, wire 2 | 17.78 | 16.79 |
  | ss, -40 C, wire 1 | 17.20 | 16.52 |
  | ff, 125 C, wire 1 | 16.87 | 16.37 |

  Above 16 the release came too close before an input edge for stage 1 to take it, so the count
  starts one edge later; at 7 GHz that is most of a period. The clock charge a cycle (div2_load
  bench, tt, 25 C, wire 1, 4 GHz) is 0.265 fC for a div2 held in reset (0.267 fC before) and
  0.216 fC for the running first stage (0.215 fC before).
- **A release close to an input edge gives 15 to 17 periods.** div_rstb comes from the logic,
  asynchronous to clk45. The div2_release bench (7 GHz, release at eight phases an input period
  apart by 17.9 ps) gives 16.25 to 17.13 periods at tt 25 C and 16.67 to 17.54 at ss 125 C, wire
  1, with the count one edge later when the release falls in the last eighth before an edge; the
  second rise always follows 16 periods after the first. A copy of the deck with the release
  stepped by 2.2 ps across that eighth (hand run, not kept) gave at tt 16.25, 16.24, 15.22,
  17.21, 16.19, 16.18, 17.16 and 17.14, and at ss a clean step from 16.59 to 17.58: within about
  10 ps of the edge stage 1 can take a partial state, and fdiv may come one period early or
  late. The second rise still followed 16 periods after the first in every run, and 15 periods
  is the least the close needs (design review, L4).
- **The bench's reduction assumed the old reset.** div_meas checked out low in reset and counted
  any out edge up to T_RST_LO, and the runs stopped 2 ns after the release (enough for the old
  ripple, 14 input periods at 7 GHz). Now it checks out high, ends the count window at rstb's
  fall (the reset raises every out), and the runs go on 16 input periods and 0.5 ns past the
  release.
- **The behavioural div2 and loop follow the new reset.** The behavioural div2 now holds q and its
  master m at 1 in reset (m at 1 is its state right after a rising edge). In the div2 bench with
  the behavioural div2 in place of the transistor one (tt, 25 C, hand run) it counts 16 at both
  rates and fdiv first rises 15.93 and 15.94 input periods after the release. In loop_behav the
  first fdiv rise moves from 2.05 ns to 5.80 ns, so its first reference edge moves to 1.60 ns
  and pump_en to 3.6 ns: the first compared pair is again 180 ps apart, and the next two pairs
  (162 and 144 ps) match the old deck's (40 ns runs of both decks at tt, behavioural; the full
  1.2 us run was not repeated).

### Pump start-up

The pump_start bench ramps the supply from 0 in 0.5 ns with every node at 0 V and holds each
pump's up switch on with its output at half the supply; the figures are the times from the start
of the ramp until each up current is within 5 % of its final value, nb within 0.1 % and lf_fine's
vq within 0.5 % (runs: pump_start at tt 25 C, ss 125 C, ss -40 C, ff -40 C and ff 125 C, wire 1,
schematic).

- **From a cold start the pumps waited on nb, not on their own OTA.** Before any change:

  | run | t_up_fine_ns | t_up_coarse_ns | t_nb_ns | t_vq_ns |
  |---|---|---|---|---|
  | tt, 25 C | 527.7 | 527.7 | 802.9 | 688.4 |
  | ss, 125 C | 750.8 | 750.8 | 1186.9 | 991.2 |
  | ss, -40 C | 778.6 | 778.6 | 1144.6 | 991.2 |
  | ff, -40 C | 340.1 | 340.1 | 504.5 | 440.7 |
  | ff, 125 C | 326.9 | 326.9 | 523.8 | 440.7 |

  The review's 0.2 to 0.4 us for vbp came from runs with nb preset. From 0 V, nb comes up through
  the bias's 50 kohm, 2 pF filter (nb 0.21 V at 100 ns and 0.34 V at 300 ns at tt), the OTA's
  tail follows nb, and the up current can only be as close as the replica's sink, which is nb's
  mirror. Doubling the OTA tail (2 fins, mirror load 4 fins) moved the up-current times by under
  1 % (527 ns at tt, 749 ns at ss 125 C), so the pumps were left as they were.
- **Fix: a start-up bypass of nb's filter.** A slvt switch (4 fins) across Rfn, held on by an
  inverter from a 400 kohm, 1 pF timer, ties nb to nbi until the timer opens it, at 166 to 388 ns
  over the five runs; nb is then within 0.04 mV of its final value, so the filter takes over
  without a step. After the fix:

  | run | t_up_fine_ns | t_up_coarse_ns | t_nb_ns | t_vq_ns | vbp (op) |
  |---|---|---|---|---|---|
  | tt, 25 C | 284.6 | 284.4 | 172.2 | 688.4 | 0.4555 V |
  | ss, 125 C | 363.4 | 363.2 | 286.6 | 991.2 | 0.4653 V |
  | ss, -40 C | 483.0 | 482.7 | 256.5 | 991.2 | 0.3951 V |
  | ff, -40 C | 190.0 | 189.8 | 98.2 | 440.7 | 0.4632 V |
  | ff, 125 C | 145.1 | 145.0 | 114.8 | 440.7 | 0.5319 V |

  The up currents now wait on the OTA's slew (vbp from vdd down to its operating point at about
  1.25 V/us), which is inside the budget. IU and I*R at the six bias points are unchanged by the
  bypass (bias_pts; the switch is off at the operating point), and IU comes within 2 % 44 to
  185 ns after the end of bias_pts' 100 ns ramp, against 341 to 893 ns before. pump_iv at tt
  25 C and ss 125 C and pump_mm (fine) at tt 25 C and ss 125 C give the same figures before and
  after within 0.02 % (up/dn mismatch at most 0.0065 % fine and 0.026 % coarse at tt, 0.050 % and
  0.49 % at ss; pump_mm's charge a cycle 0.0851 fC at tt, 8.707 against 8.706 fC at ss).
- **Not fixed: vq needs 0.99 us at ss.** lf_fine's vq is an RC copy of vdd (400 ohm, 330 pF,
  tau 190 ns at ss with R and C at 1.2 x) and needs 5.3 time constants to come within 0.5 %. It
  is under a 1.0 us bias wait by 9 ns at ss, both temperatures. A bypass of Rq (a large PMOS
  switch from vdd to vq for the first 0.2 to 0.4 us; vq would then start about 1.7 % high and
  fall to its final value) would bring it to about 0.6 us at ss (a hand estimate); lf_fine was not changed here.
- **Decks that start the bias from its operating point must preset su.** With uic the timer node
  su starts at 0 V, so the bypass is on for the deck's first 0.2 to 0.4 us and nb's filter is not
  in the circuit. The loop's preset (prep.sp) and the pump_mm and pfd decks now preset su at
  vdd, the operating point. A slow supply ramp lets the timer expire before the supply is up;
  nb then tracks the ramp through the filter and is within about 1 % at the end of a 10 us ramp
  (a hand estimate from tau 0.1 us, not simulated).
- **The bench's transient stopped at ff -40 C, then at ss -40 C.** With ngspice's default
  tolerances ff -40 C stopped at 313 ns (time step too small at the bias's node a); reltol 1e-4
  fixed it, but then ss -40 C stopped during the ramp (0.24 ns, node a). reltol 1e-4 with
  chgtol 1e-16 runs all five points; reltol 1e-4 is also what a 0.1 % band on nb needs.

## Model parameters (params.sh, model bench)

`benches/model/params.sh RUN_DIR [OSC_DIR]` runs the block benches that the loop model reads, at
the corner of RUN_DIR's header, and writes RUN_DIR/params.txt. `benches/model/run.sh RUN_DIR`
runs it and then the model (cold starts at 225, 250 and 275 MHz, the sampled loop at 225 and
275 MHz). Each record and where it comes from:

| record | deck | measured as |
|---|---|---|
| vm | lf.sp | operating point of bias, lf_fine's replica divider and dumpbuf, cal low |
| lf_fine | lf.sp | Rq from the vq drop; R4 and R5 from the divider ratio and R4 \|\| R5 (a pump-current step, vq's move taken out); R3 from a test current into vf; Cq from vq/vdd at 100 kHz; C1 and C3 from node equations at 100 MHz |
| lf_coarse | lf.sp | Cc from 1 A AC into vc at 100 MHz, cal low |
| cal_r | lf.sp | test current into vf (in held at vm, R3's share taken out) and into vc, cal high, at vm |
| iv | pump_iv.sp | benches/blocks/pump_iv.sp's four pump copies, out swept 0 to vdd in 70 steps |
| pfd | pfd.sp | pfd_meas on a shortened PFD bench: overlap at zero skew, offset = -(net at zero skew) / gain |
| div | div.sp | four div2 at 4.0 GHz in: each fdiv rise traced back stage by stage to its input edge |
| osc | osc bench, part 3 | tune3.dat (below) |

The filter values include what sits inside the blocks (the cal ties' drains add 0.045 fF to C1 at
tt), not the pump's drains or the V-to-I gates, which belong to other blocks.

### Whole-rail tuning table (osc bench, part 3)

The osc bench's part 1 covers vc 0.2 to 0.5 V with vf at mid-rail, and vf only 50 mV either side.
The model needs f(band, vc, vf) over the whole rail, because the pumps clip vf and vc there in
acquisition. Part 3 (benches/osc/dcw.sp) sweeps vc and vf each from 0 to vdd in 14 steps, the
other at mid-rail, with vr from 25 mV to vdd. The coarse and fine V-to-I are separate branches
into vr, so the source's current is taken as I(vr; vc, mid) + I(vr; mid, vf) - I(vr; mid, mid).
This first cut leaves out any interaction of the two branches through vr's headroom. Part 3 also
sweeps vr with both controls at a rail at once (vc and vf each 0 or vdd, bands 0, 16 and 31), and
the reduction compares f from the sum with f from that current: the largest difference was
0.132 % at tt, 0.113 % at ss and 0.145 % at ff (schematic, printed on stderr). Outside the ring points'
current range f(I) follows its end segment. The osc bench's printed figures and tune.dat were
unchanged by part 3 (osc bench at tt run before and after, schematic: every line identical). At
vf = mid-rail the new table agrees with part 1 within 0.023 % (tt), 0.047 % (ss) and 0.096 % (ff)
over vc 0.2 to 0.5 V (schematic, osc bench runs of params.sh).

### Run time of the decks

The PFD block bench costs 191 s at tt (21 ns at a 1 ps step). The model's copy runs eight
cycles at 1 GHz from 0.6 ns (8.8 ns) at a 2 ps step, in 43 s. At tt it gave an overlap of
53.69 ps and an offset of 0.88 ps, against 53.97 ps and 0.33 ps from the block bench and 53.51 ps
and 0.67 ps from the short deck at 1 ps (schematic). The divider deck at a 2 ps step moved the
delay by 0.4 ps against a 0.5 ps step (230.59 against 230.22 ps at tt). The whole model bench
(benches/model/run.sh with its own osc bench run) took 7 min 6 s at tt and 6 min 59 s at ss, and
params.sh 7 min 42 s at ff, on a machine shared with a dozen other ngspice runs. At ff the osc
bench's transients took 5 min 27 s of that, the PFD deck 65 s, the divider 25 s, the pump
start-up 7 s and the DC decks 38 s; the model's five runs take under a second together.

### Findings

- **The divider's delay can exceed an input period.** On the div2 that reset out low, clk45 to
  fdiv was 181 ps (ff), 231 ps (tt) and 311 ps (ss, 125 C) at 4.0 GHz in (schematic, div.sp),
  against a 250 ps period, and fdiv first rose 1 input edge after release. The reduction traces
  each fdiv rise back through o3, o2 and o1 to the input edge that caused it, so the edge count
  stays right whatever the delay. The div2 that resets out high (design review, L4) gives 137,
  174 and 234 ps and 16 edges at ff, tt and ss (table below).
- **The fine pump's up current collapses near out = 0.** With out at 0 V the fine pump sources
  3.3 uA at tt (16 uA at ss, 0.6 uA at ff), rising to 26 uA at 10 mV and 217 uA at 0.1 V
  (schematic, pump_iv.sp). The replica OTA's slvt pair, with one input on out, runs out of gate
  drive at the bottom rail. The model reads this from the I-V table.
- **Reverse current at the rails.** Each pump passes a small reverse current at the rail it
  pushes toward (fine up at out = vdd: -0.10 uA at tt, -2.3 uA at ss). The format takes
  magnitudes and the model refuses a negative value, so params writes a reverse current under
  1 % of the pump's largest current as 0 and fails on a larger one.
- **The range counts hold at their deciding points.** benches/osc/edges.sh runs transients at
  the points that decide bands_3g6, bands_4g0 and bands_4g4: for each frequency the counted band
  with the least margin and the missed band with the least shortfall, at the span end nearer the
  frequency. See the table below (schematic; run before the bias's start-up bypass was merged,
  which left every osc bench figure as it was). At tt and ss no transient fell on the other side
  of its frequency from the prediction; at ff one did (next item). The prediction reads low at
  every point, by 0.23 to 0.64 % at tt.

| point (osc bench, edges.sh) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| 3.6 GHz, counted: band, vc, predicted / transient (GHz) | 9, 0.2, 3.5499 / 3.5725 | 9, 0.5, 3.6205 / 3.6285 | 4, 0.2, 3.5521 / 3.6021 |
| 3.6 GHz, missed | 1, 0.5, 3.5658 / 3.5887 | 18, 0.2, 3.6449 / 3.6528 | 5, 0.2, 3.7527 / 3.7981 |
| 4.0 GHz, counted | 12, 0.2, 3.9243 / 3.9356 | 15, 0.5, 4.0167 / 4.0224 | 6, 0.2, 3.9364 / 3.9877 |
| 4.0 GHz, missed | 4, 0.5, 3.9581 / 3.9671 | 24, 0.2, 4.0102 / 4.0159 | 7, 0.2, 4.1146 / 4.1711 |
| 4.4 GHz, counted | 8, 0.5, 4.4107 / 4.4244 | 23, 0.5, 4.4299 / 4.4333 | 1, 0.5, 4.4851 / 4.5322 |
| 4.4 GHz, missed | 17, 0.2, 4.4644 / 4.4770 | 22, 0.5, 4.3867 / 4.3883 | 9, 0.2, 4.4740 / 4.5215 |
| largest error (edge_err_pct) | 0.64 % | 0.22 % | 1.39 % |

- **At ff one counted band is not counted by its transient.** Band 4 at vc = 0.2 V is predicted
  at 3.5521 GHz, so the osc bench counts it for 3.6 GHz; the transient runs at 3.6021 GHz, above
  3.6 GHz, so the band does not reach it (schematic, edges.sh at ff -40 C, wire 1). bands_3g6 at
  ff is then 4 rather than the printed 5, still above the specification's 2. The prediction runs
  1.0 to 1.4 % low at ff, as the osc bench's own check points do (check_err_pct 1.36 at ff, 0.77
  at ss, 0.32 at tt): f(I) is interpolated linearly between ring points, and the low bands that
  hold 3.6 to 4.4 GHz at ff lie between sparse points. More ring points in that current range
  would close the gap; edges.sh is not yet part of the signed-off osc bench.

### Parameters and model figures at the three corners

Runs of benches/model/run.sh on this tree (the div2 that resets high and the pump start-up bench
merged), wire 1, schematic parameters; the model figures are from the model. At ff the script's
parent was ended from outside after params.sh had started, so its five model runs were made by
hand on the same params.txt with the same command lines.

| record | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| vm (V) | 0.3440 | 0.3262 | 0.3612 |
| Rq, Cq | 400 ohm, 330 pF | 480 ohm, 396 pF | 320 ohm, 264 pF |
| R4 = R5, R3 | 13.40 k, 15.0 k | 16.08 k, 18.0 k | 10.72 k, 12.0 k |
| C1, C3, Cc | 80.0 f, 40.0 f, 70.0 p | 96.0 f, 48.0 f, 84.0 p | 64.0 f, 32.0 f, 56.0 p |
| cal_r fine, coarse (ohm) | 2701, 1073 | 3963, 1566 | 1840, 740 |
| fine up / dn at vm (uA) | 295.6 / 295.6 | 235.5 / 235.4 | 388.4 / 388.4 |
| coarse up / dn at vm (uA) | 29.6 / 29.6 | 23.5 / 23.5 | 38.8 / 38.8 |
| pfd overlap, offset (ps) | 53.69, 0.88 | 69.07, 1.41 | 43.99, 0.72 |
| div delay (ps), first rise (edges) | 174.0, 16 | 234.2, 16 | 136.6, 16 |
| pump_startup_s (ns) | 284.6 | 363.4 | 190.0 |

| model figure | tt | ss | ff |
|---|---|---|---|
| lock_us (worst of 225, 250, 275 MHz) | 4.55 | 4.88 | 4.58 |
| band at 225 / 250 / 275 MHz | 6 / 9 / 12 | 14 / 20 / 29 | 1 / 2 / 5 |
| bw_min_mhz, bw_max_mhz | 6.07, 7.00 | 2.56, 3.76 | 10.86, 11.51 |
| pm_min_deg | 78.1 | 80.7 | 74.3 |

The bandwidth at ss misses the specification's 4 MHz at both ends of the range, as review L7
predicted from the osc bench's Kf (174 MHz/V at ss against 358 at tt and 521 at ff).

## lockdet on the PFD's delay stages

Figures in this section are from the schematic: the lockdet bench with the real pfd (second cut),
`benches/block.sh lockdet CORNER TEMP 1`, wire 1. Nothing is extracted. The bench now steps the
skew through +-10, +-20, +-30, +-40, +-50 and +-200 ps, so the window's edge is known to 10 ps, and
it prints two times at zero skew: D (refb to the up sampler's clock, `delay_line_s`) and Tf (refb
to the fall of up, `up_fall_s`). The window is D - Tf plus the samplers' own timing.

- **Why the lvt line failed.** A copy of the old bench with those two measures added, run on
  commit 3fb48a7 (22 lvt stages), gave D = 172.9 / 242.5 ps and Tf = 145.8 / 195.8 ps at tt /
  ss 125 C. The lvt line grows x1.40 from tt to ss and Tf only x1.34, so D - Tf grew from 27 to
  47 ps.
- **First fix: 20 of the PFD's slvt delay stages** (1 fin, 3-fin gate loads; commit 9c52a2c,
  netlist unchanged in 8b289ea). D - Tf held at 12 to 17 ps over tt, ss 125 C and ff -40 C, but
  fell to 3.2 ps at ss -40 C and rose to 21.8 ps at ff 125 C (table). The window was 10-20 ps at
  ss -40 C and 30-40 ps at ff 125 C. Cause: Tf starts with the kit flip-flop's clock-to-QN, whose
  rvt devices slow less with heat than slvt. From -40 to 125 C at ss the line grew 18 % and Tf
  13.5 %.
- **Fix: three kit buffers, then 14 slvt stages.** The line is now built like Tf's own path (a kit
  rvt cell, then the PFD's slvt stage). The count came from the 20-stage runs and a scratch deck
  of ten BUFx2_ASAP7_75t_R in a chain (16.3 / 22.5 / 12.0 / 20.5 / 13.5 ps a buffer at tt / ss
  125 C / ff -40 C / ss -40 C / ff 125 C, not kept), fitting D - Tf flat over the five points.
  The rows lockdet_fdiv_leads, lockdet_refb_leads and lockdet_aligned hold at every point run.
  The ss -40 C and ff 125 C runs were made on this netlist from a copy of circuits/ before commit
  06f2797; the other three on that commit. `signoff sim signoff/dolmen.toml lockdet --corner ss`
  on commit 06f2797 and `--corner tt,ff` on commit 521f52f (same netlist) gave the same phase_ok
  figures and read the three rows as met at tt, ss and ff.

| point | D, 20 slvt (ps) | Tf (ps) | window, 20 slvt | D, 3 kit + 14 slvt (ps) | Tf (ps) | window, 3 kit + 14 slvt |
|---|---|---|---|---|---|---|
| tt 25 C | 159.2 | 145.7 | 20-30 | 160.5 | 146.3 | 20-30 |
| ss 125 C | 207.2 | 195.7 | 30-40 (+), 20-30 (-) | 212.6 | 196.7 | 30-40 |
| ff -40 C | 129.2 | 112.4 | 20-30 | 126.3 | 112.7 | 20-30 |
| ss -40 C | 175.6 | 172.4 | 10-20 | 184.6 | 173.3 | 20-30 |
| ff 125 C | 150.7 | 128.9 | 30-40 | 145.8 | 129.4 | 20-30 |

A window of 20-30 means phase_ok = 1 at +-20 ps and 0 at +-30 ps; (+) is refb leading. Both signs
agree except where marked; the skews measured at the pins are within 1.6 ps of the set ones.
With the final line the window's edge lies 4 to 24 ps beyond D - Tf (the union of each point's
10 ps bracket): that is the samplers' own timing, not measured apart. At ss 125 C the edge is
between 30 and 40 ps, past the 20-30 ps aimed at but 10 ps or more inside 50 ps. Not run: wire 2,
tt at -40 and 125 C, mismatch, and the loop bench with this lockdet.

## Pump matching and static offset

Figures in this section are from the schematic (no layout), wire 1, at each corner's own
temperature unless noted. The random mismatch is the specification's threshold offset, 15 mV at
one fin over the square root of the fins, drawn by meas/mismatch for every device of both pumps
(replicas and OTAs included); resistors and capacitors carry none.

### The pumpmm bench

benches/pumpmm/run.sh draws 30 fixed seeds of threshold offset over both pumps, the PFD and the
PFD's two flip-flops, each flip-flop its own copy of the kit cell so that the two draw apart. For
each seed it runs one DC sweep of out (0.15 to 0.55 V) and one 0.42 ns transient of the PFD. The
sweep holds one offset copy of each pump twice, up held on in one instance and dn in the other,
so both currents come from the same draws. In the transient, ref and fb rise together once, with
the PFD block bench's loads (the seed's pumps, the bias and the lock detector). meas/pumpmm takes
the up and dn widths and the skew s = t_fb - t_ref at the PFD's pins, and prints the worst up/dn
mismatch of the coarse pump over vc 0.2 to 0.5 V and of the fine pump over 0.25 to 0.45 V, and
the static offset s + w_dn I_dn / I_up - w_up at the worst seed. The coarse path integrates, so
in lock its net charge is zero and the phase settles where this offset puts it. The fine path
has a DC path to mid-rail (R4, R5), so its mismatch moves vf and leaves the phase alone. The
same transient of the nominal circuit gives the reset overlap. The offset of the pumps alone,
overlap x (I_dn / I_up - 1), is still printed (offset_pumps_ps); it was the bench's figure
until the PFD was seeded.

- **The mismatch tool lost delvtrand on kit cell lines (design review T8).** The kit's cell
  netlists end each device line with `$X=... $Y=...` comments, and ngspice drops the rest of a
  line after them, so the offset appended at the line's end was lost without a message. Fix:
  meas/mismatch puts it before the first `$` or `;` comment. Test: tests/meas/mismatch.sh on
  typed lines of the kit's DFFASRHQNx1 and on a seeded kit inverter in ngspice (0.071 V against
  0.253 V unseeded at mid input, tt). The quad bench's cells (bias, vco_src, vco_ring, tapbuf)
  and the pumps carry no such comments, so their seeds are unchanged: the tool's output is the
  same byte for byte before and after the fix for seeds 1, 7 and 30.
- **pump_offset misses 5 ps with the PFD seeded.** The worst of 30 seeds is 8.84 ps at ss
  125 C and 5.91 ps at tt, where the pumps alone give 3.18 and 2.81 ps; ff -40 C meets it
  with 4.58 ps (attempt 25 of
  section "CI failure at ff -40 C and the CI's length", schematic). Cause: the PFD's own up - dn
  at zero skew at its pins, -1.97 ps (ss) and -1.14 ps (tt) on the nominal circuit, and 3.47
  and 2.45 ps at one sigma over the seeds, from its flip-flops and its own devices. The lock
  detector's unequal load on up and dn is part of the nominal figure. The flip-flops alone miss
  it too: a scratch copy of the bench (commit 4598d79) that seeds only the pumps and the two
  flip-flops gave 6.37 ps at tt and 10.40 ps at ss (seed 29), with up - dn at 1.89 and 2.72 ps a
  sigma. Fix: not made; the row stays in the pending list.

### cp_coarse: from 12.6 to 2.5 % rms

Mismatch figures in this list are the bench's 30 seeds at tt unless noted. The earlier ones were
made by a hand loop over the same deck and reduction, with the overlap taken as 54 ps from the
pfd bench.

- **The first pump gave 15.3 ps (review L5).** The coarse mismatch was 12.6 % rms and 24.8 % at
  the worst seed, which is 15.3 ps at 54 ps of overlap. The fine pump's worst was 23.3 %. Cause:
  four single devices carry it, the live and replica sinks (6 fins, 7.8 % a sigma each) and the
  live and replica PMOS sources (24 fins, 5.4 %). The current density is fixed by nb and by the
  OTA's headroom, so more fins alone would have raised I2.
- **Stacked l=40n devices at the same W/L.** A stack of k devices of k times the fins draws k
  offsets, and its area grows as k squared. Sinks of 4 x 24 and sources of 3 x 72 fins gave
  4.3 % rms and 12.0 % at the worst seed (6.1 ps). Sinks of 6 x 36 and sources of 4 x 96 gave
  3.8 % rms and 8.4 % (4.7 ps). Sinks of 8 x 48 and sources of 6 x 144 gave 2.5 % rms and 6.1 %.
  In a stack the device at the drain carries the most: with one device at a time moved by one
  sigma (tt, vc 0.35 V), 0.66 % for the top of the 8-high sink and 0.19 to 0.47 % for the others.
- **Source resistors moved I2 over the corners.** 2 kohm under each sink stack (60 mV at tt, with
  56-fin devices) took the rms to 3.4 %, but the drop follows rfac and temperature while the
  bias's diode does not. pump_iv with the bias block gave 32.0 to 32.5 uA at ff -40 C against
  36.2 to 40.0 uA for the first pump. Not kept.
- **The stacks loaded nb.** With the sinks on nb the line carried 800 fins of gate instead of 12,
  and pumpstart at tt 25 C gave nb within 0.1 % after 351 ns against 172 ns before. Fix: a
  local reference. A 6-fin l=40n copy of the old sink takes nb's current (as the old sink did, so
  I2 still tracks the band unit over the corners), a PMOS pair turns it up into an 8 x 55 diode
  stack, and both sink stacks hang on that node. nb is back at 172 ns, and the sinks' switching
  no longer reaches nb through their gates. The cost is 60 uA at tt: the coarse pump and its
  dump follower draw 137.0 uW (pump_mm_coarse, tt) against 95 uW. The copy and the PMOS pair
  set I2's own value but not the up/dn match: one sigma moves I2 by 7.4 % (the copy) and 5.0 and
  5.3 % (each PMOS), 10.4 % together, against 7.8 % for the first pump's sink (tt, one device
  at a time).
- **Result.** Hand runs of benches/pumpmm/run.sh on the circuits of commit 05eda5f (this
  branch's), at tt: reset overlap 54.00 ps; coarse mismatch 2.48 % rms, 5.40 % at the
  worst seed (21), static offset 2.84 ps against 5 ps. At ss 125 C: 69.45 ps, 2.54 %, 4.73 %
  (seed 21), 3.21 ps. At ff -40 C: 44.22 ps, 2.85 %, 6.12 % (seed 21), 2.63 ps. The runs took
  5.7, 8.0 and 7.6 minutes beside other work. The one-device-at-a-time sum in quadrature
  is 1.97 % at vc 0.35 V. pump_iv with the bias block, up current at vc 0.2 / 0.5 V: 29.2 /
  29.8 uA at tt (the first pump 27.5 / 30.5), 23.6 / 24.5 at ss (21.7 / 24.3), 38.3 / 39.0 at ff
  (36.2 / 40.0). Mismatch without offsets is at most 0.019 % (tt), 0.28 % (ss) and 0.012 % (ff)
  over 0.2 to 0.5 V. pumpstart (six points) still ends on vq: 688, 991 and 441 ns at tt, ss and
  ff. The coarse up current comes within 5 % after 317 / 290 / 243 ns (tt -40 / 25 / 125 C),
  488 / 371 ns (ss) and 194 / 150 ns (ff). pump_mm_coarse (tt): no ringing of vbp, and
  -0.009 fC net in its last cycle with equal pulses (-0.033 fC over the two cycles it uses,
  the first still settling from the preset).
- **The fine pump is unchanged.** Its worst seed is 20.6 % (seed 12, tt), 16.9 % (ss) and
  24.3 % (ff), and one device at a time gives 9.8 % a sigma, mostly the 1/10 replica (sink
  7.5 %, source 5.5 %). It moves vf and not the phase. An estimate at the worst seed: 0.2 x
  296 uA x 54 ps is 3.2 fC a cycle, or 0.8 uA, which is 5 mV on vf through Rp. Stacking it the
  same way would need 8 x 520 and 6 x 1440 fin live devices and a local reference at I1, which
  by the coarse pump's figures would take I1's own spread from 2.4 to about 10 % a sigma.

### The static offset at lock

The loop bench's settling run ends with a mean PFD-input skew of -11.4 ps (tt), -8.4 ps (ss)
and -15.4 ps (ff) over its last ten cycles. There is no mismatch in that run.

- **The PFD and the pumps put the balance within 1 ps of zero skew.** The pump_zero block bench
  drives the real pfd, both pumps, their dump followers, lf_fine, lf_coarse, the lock detector
  and the bias block, with refb and fdiv from two equal kit buffers, and integrates each pump's
  output current over whole cycles at skews of about 0, -11 and +9 ps. The coarse pump's net
  charge is zero at fdiv - refb = +0.49 ps (tt 25 C), +0.54 ps (ss 125 C) and +0.93 ps
  (ff -40 C). Most of it is at the pumps' gates already, where up and dn are equally wide at
  +0.62, +1.16 and +0.59 ps: at tt the up pulse starts 0.4 ps later after its input and ends
  0.2 ps earlier. The pumps' own share (injection, feedthrough, the switches' crossing) is
  within 0.6 ps either way. The fine pump's zero is at +0.65 ps (tt) and +0.80 ps (ff); at ss
  it was still settling from the tt presets (its two zero-skew cycles differ by 0.25 fC).
  Between pulses neither output moves (under 3 aC over 2 ns). A first run whose coarse vbp
  preset was 3 mV off gave +0.84 ps at tt, the replica loop still settling. The pumps are not
  what holds the loop at -11 ps, so nothing in them was changed for it.
- **The pumps barely disturb nb.** nb dips 69, 63 and 80 uV (tt, ss, ff) at each pulse and
  recovers within the cycle. Over a cycle this is at most 0.15 ps of the ring's phase at 70 MHz per mV
  (an estimate from the bias block's nb in pump_zero; the ring is not in that bench). The dip
  pulls the ring slow, so it cannot be the 0.07 % speed-up that the whole-transistor settle shows.
- **The fine pump gives 80 % of I1 near zero skew.** From the +-10 ps cycles of pump_zero:
  0.237 fC/ps at tt against I1 = 296 uA, 0.177 fC/ps (75 %) at ss and 0.308 fC/ps (79 %) at
  ff. The coarse pump gives 92, 96 and 91 %. The model takes the pumps' DC currents.
- **Most of the -11.4 ps is the coarse integrator's tail, not an offset.** After the kick the
  coarse path has integrated charge, and the fine path holds the phase the other way until the
  coarse path gives it back, with a time constant near 1/wz. The model with ideal pumps and no
  static offset, on the same kick and parameters (model.txt of the same loop bench run), gives
  -6.2 ps over the same last ten of 32 cycles (at ff, -8.1 ps against the settling run's
  -15.4 ps). At tt its tail bottoms at -7.7 ps near 160 ns and is -2.3 ps at 630 ns.
- **The transistor tail is larger and slower (open).** The settling run at tt of a fresh-clone
  CI run of commit 8b36d04 (its deck, presets and circuits) was run by hand to 636 ns instead
  of 136 ns (34 CPU minutes). The error bottoms at -15.1 ps near 170 ns, then -13.1 ps at 298 ns, -10.0 ps at
  426 ns and -7.4 ps at 630 ns (mean of the last ten cycles -7.7 ps, largest 8.0 ps). It was
  still falling in size. An exponential through the part after 200, 250 or 300 ns puts the end
  at -1.3, -4.5 or -5.9 ps, so the end value is not known from this run; about 2 us would
  settle it. The model with the fine pump's I-V table scaled to 78 % gives -9.3 ps at cycle 30
  against -7.6 ps, so the fine pump's low gain near zero explains part of the larger tail, not
  all of it (it also slows the first 60 ns, which the transistor run does not show).
- **The new cp_coarse leaves the settling run as it was.** The same 136 ns deck and presets at
  tt with this cp_coarse (its own nodes preset from a DC operating point at vc 0.36 V): kick
  162.35 ps, largest error over the last ten cycles 14.18 ps against 14.21 ps, mean -11.35 ps
  against -11.41 ps. The loop bench itself was not rerun.

## Supply bench (review R8)

The supply bench runs the whole transistor deck in lock at a 250 MHz reference with a 10 mV pp,
100 MHz sine on vdd. It shares the loop bench's preparation (the osc bench's band and vc, the
operating points and start drift, and the oscillator-alone fit), starts from the fit's lock point
with the reference placed on the divider's first edge, and measures clk0's edge times over the
next 40 ns (four tone periods, ten reference cycles). meas/supply.cpp fits a line and both
sinusoids (100 and 250 MHz) to the edge times together: a line fitted alone takes part of a
sinusoid with it even over whole periods (5 ps at 100 MHz read as 9.6 ps pp in its test).
Power is the supply's mean over the same ten cycles; the logic is not in the deck.

- **clk0's mean frequency is not a lock test over 40 ns.** At tt it read 4.00184 GHz, 0.046 %
  high, because the static offset's settling moves the phase by about 18 ps over the window.
  Fix: lock is ten divider edges in the ten reference cycles with the phase error within 100 ps
  (loopprep tr on the same run).
- Hand runs before the oscillator's noise redesign (schematic): at tt (commit 8898af6) 1.37 ps pp,
  -58.9 dBc, 1.05 mW, phase error -0.2 ps to -18.6 ps over the ten cycles; at ff (commit
  293cd4a, 12 ns oscillator runs) 0.99 ps pp, -62.9 dBc, 1.31 mW, -0.1 ps to -7.5 ps. At ff the
  bench took 58 minutes on a machine running about ten other simulations (48 CPU minutes).

### lockdet bench at 2 ps steps
The lockdet bench's 55 ns transient took 16 minutes a corner in CI at 1 ps. At 2 ps (hand runs on
commit f38ad94, schematic) every phase_ok decision is the same as at 1 ps at ss 125 C and
ff -40 C, the skews agree within 0.02 ps and the delay line within 0.8 ps, and the run takes 387 s
against 707 s at ss. The bench now runs at 2 ps.

## Oscillator noise redesign

The first cut's random jitter (design review, L6) came mostly from the oscillator's source and
bias line, and its fine-path bandwidth fell below 4 MHz at ss (L7). This redesign changes bias,
vco_src and vco_ring and leaves their ports as they were. Every figure here is from the
schematic (there is no layout) unless it says model. The runs were made on branch oscnoise with
`benches/command.sh` (osc, model) and `benches/block.sh` (pump_start, src_supply, bias_pts,
ring_latch) unless a hand-run deck is named.

### Design

| block | first cut | now |
|---|---|---|
| bias, nb filter | 50 kohm, 2 pF (1.6 MHz) | 160 kohm, 10 pF (100 kHz); nb diode 10 fins at 5 IU (Np3 60 fins), same density as the 2-fin reference |
| bias, start-up bypass | timer 400 kohm, 1 pF; 4-fin switch | timer 600 kohm, 1 pF; 12-fin switch |
| vco_ring | 30-fin inverters, 12-fin latch, 6-fin breakers, 4 fF on every node | 192-fin inverters, 80-fin latch, 40-fin breakers, no node capacitors |
| vco_src, band unit | 1 fin of nb (IU/2 in the sum) | 4 fins (2 IU in the sum, 4 IU in the ring) |
| vco_src, converters | coarse 10 fins / 5.9 kohm, fine 1 fin / 59 kohm | coarse 40 fins / 1.72 kohm, fine 4 fins / 17.2 kohm |
| vco_src, PMOS mirror | 120 / 240 fins, l=40n, cascodes l=40n, Rb 8 kohm | 480 / 960 fins over 100 / 50 ohm, cascodes l=80n with twice the fins, Rb 13 kohm |
| vco_src, supply paths | 1 pF on pg and pc | 4 pF on pg and pc, 2 pF on the sinks' cascode gate vk, Nbb under its own cascode |

The ring loads itself: without node capacitors its f(vr) is set by the devices alone, so a given
frequency needs less vr (about 0.34 V at 4 GHz at tt, 0.33 V at ss 125 C) and f(I) hardly moves
over the corners. The fin count then sets the current at a given f, and the source scales with
it. The source's own noise is mostly white (the flicker part of every device was under 10 % of it
at 10 MHz, hand-run .noise below), so its share of the ring current falls as the current rises.
The nb filter removes the bias core's noise and its own resistor's noise from the loop's band;
the resistor's noise above the corner goes as 1/(tau C), so the capacitor was made large rather
than the resistor.

Currents and power at 4.0 GHz, tt 25 C (osc bench, ring point band 8 at vc = vf = mid-rail): the
ring draws 532 uA from vr (first cut: about 185 uA, design review L6), so 2.9 x. The source draws
0.816 mA from vdd in all, ring included: 0.571 mW (hand-run operating point of bias and vco_src,
band 8, vr held at 0.339 V; the first cut at band 9, vr 0.40 V: 0.298 mA, 0.208 mW). The nb
diode's extra 40 uA adds 0.03 mW to the bias. The architecture's line for ring and source
(1 mW) should read 0.6 mW at 4 GHz; at 4.4 GHz (band 12 at tt: 660 uA in the ring) it comes to
about 0.7 mW, scaled from the ring current (not run).

### Failures and attempts on the way

- **The bypass opened before nbi had settled (nb filter 400 kohm, 4 pF, first try).** With the
  old timer (400 kohm, 1 pF) and 4-fin switch, pump_start failed at tt -40 C, tt 125 C, ss -40 C,
  ss 125 C and ff 125 C ("nb still moves over the last 20 % of the run") and gave t_nb 1585 ns at
  ff -40 C. At tt 125 C nb lagged nbi by 5 mV through the switch while the bias was still rising
  and was left there when the switch opened, to creep up through Rfn with a 1.6 us time constant.
  Fix: timer 600 kohm and a 12-fin switch: t_nb 177 to 499 ns over the six points.
- **The filter resistor was the largest noise source of the source current.** A hand-run .noise
  deck outside the project (bias and vco_src, vr held by a bench source, band 9, vc = vf =
  mid-rail, tt 25 C; BSIM-CMG's default noise parameters, since the kit's cards carry none; an
  estimate) on the first cut gave 2.95e-21 A2/Hz at 1 MHz and 2.35e-22 A2/Hz at 10 MHz at
  186 uA, as review L6 found; 58 % of it at 1 MHz came from Rfn (50 kohm), the rest from the
  bias core's mirrors and, at 10 MHz, from the source's PMOS diode (29 %) and output (15 %). With
  the 4 x source and Rfn at 400 kohm and 4 pF, Rfn was again 69 % at 1 MHz (2.35e-21 A2/Hz at
  564 uA): nb's noise reaches the band current through the sinks' gm, which grows with their
  current, so the bias line's share does not fall with scaling. Fix: 160 kohm and 10 pF.
- **A 10 pF capacitor did not charge within the bypass.** pump_start failed at all six points
  ("up_fine still moves over the last 20 % of the run"): nbi, fed by IU alone, charged Cfn at
  about 10 uA (nb 0.276 V at 0.28 us against 0.369 V final, tt 25 C). Fix: the nb diode at
  10 fins and its mirror Np3 at 60 fins carry 5 IU at the reference density, so nb's voltage and
  every copy of it are unchanged and Cfn charges five times faster: t_nb 107 to 318 ns.
- **Degeneration buys little in weak inversion.** Same .noise deck, 4 x source, band 9,
  vr 0.36 V (564 uA), jitter estimate from the source's noise alone (below, here at 4.7 GHz/mA):
  1.51 ps with 100 / 50 ohm under the PMOS mirror (27 mV at 4 GHz), 1.44 ps with 150 / 75,
  1.38 ps with 200 / 100, 1.29 ps with 300 / 150. Cause: at gm R near 1 the resistor's own 4kT/R replaces about half of
  the device's 2qI. The 100 / 50 ohm pair was kept, since each 10 mV comes out of the source's
  headroom at ss (vdd 0.665 V, vr 0.40 V at the top band).
- **ringstart at 4 uA: osc = 0** (ring latch bench as committed, ring as now; table below). The
  ring does start: hand copies of the deck run 12 ns at 4 uA gave osc = 1 from both states at
  tt 25 C, ss 125 C and ff -40 C, tstart 0.26 to 1.10 ns. The bench feeds the ring 80 uA (4 uA
  through its 4:80 mirror), about the lowest search current of the first cut; the 192-fin ring
  runs near 1.1 to 1.2 GHz there, so the last third of the 6 ns run holds two rising crossings
  where the reduction asks for three. The lowest search current of this source is about 280 uA
  (band 0, vc = vf = mid-rail, tt). A hand copy at ss 125 C with the bench's mirror at 4:240
  (240 uA and 1.5 mA) gave osc = 1 in all four, tstart 0.61 / 0.47 ns (A / B, 4 uA) and
  0.20 / 0.20 ns (25 uA). Breakers of 64 or 96 fins (hand copy, ss 125 C, 6 ns, 4 uA) gave
  osc = 0 in both states. Not fixed here: the bench's run must grow to 12 ns at 80 uA (or its
  currents follow the source), since ring_latch.sp is outside this change.
- **The osc bench read the fine gain from a coarse f(I).** With the 4 x source, ring point band 0
  at vc 0.5 V sat within 25 uA of band 4 at mid-rail (ff -40 C: 493 and 518 uA), while the
  segment below it spanned 195 to 493 uA, where f(I) bends; the band nearest 3.6 GHz at ff lay on
  it. Fix: ring points every second band from 0 to 12 at mid-rail, then 16, 22 and band 31 at
  vc 0.5 V. The model bench before and after, at ff -40 C: bw 9.23 / 11.55 MHz and Kf 622 MHz/V
  (osc bench) against 9.01 / 11.28 MHz and 577 MHz/V; tt 7.47 / 7.67 against 7.15 / 7.50 MHz; ss
  5.00 / 5.83 against 4.96 / 5.91 MHz.

### Results

osc bench (schematic; the ring point set of this section; "band_4g0" is the band nearest 4.0 GHz
at vc = vf = mid-rail, where the gains are taken). The tt 25 C, ss 125 C and ff -40 C rows at
wire 1 are the osc runs inside the model bench runs below; the others are
`TEMP=t WIRE=w benches/command.sh osc CORNER`, 21:19 to 22:05:

| point | bands_3g6 | bands_4g0 | bands_4g4 | gain_ratio | band_4g0 | kc_mhz_per_v | kf_mhz_per_v | f_min_ghz | f_max_ghz | span_steps_min | check_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C wire 1 | 7 | 7 | 8 | 10.059 | 8 | 4024.1 | 400.0 | 1.7356 | 7.0488 | 6.50 | 0.73 |
| tt -40 C wire 1 | 7 | 8 | 7 | 10.000 | 9 | 4072.5 | 407.3 | 1.4912 | 7.3031 | 6.01 | 1.67 |
| tt -40 C wire 2 | 7 | 7 | 7 | 10.000 | 9 | 4042.1 | 404.2 | 1.4782 | 7.2454 | 6.01 | 1.68 |
| tt 125 C wire 1 | 7 | 7 | 7 | 10.000 | 7 | 3450.4 | 345.0 | 2.1597 | 6.8252 | 6.14 | 0.61 |
| tt 125 C wire 2 | 7 | 7 | 7 | 10.000 | 7 | 3428.3 | 342.8 | 2.1408 | 6.7758 | 6.15 | 0.61 |
| ss -40 C wire 1 | 8 | 7 | 7 | 9.978 | 13 | 3858.2 | 386.7 | 1.2701 | 6.4311 | 6.31 | 1.76 |
| ss -40 C wire 2 | 8 | 8 | 8 | 9.978 | 13 | 3825.8 | 383.4 | 1.2573 | 6.3721 | 6.31 | 1.76 |
| ss 125 C wire 1 | 8 | 7 | 8 | 9.993 | 11 | 2709.8 | 271.2 | 1.8041 | 5.9551 | 6.43 | 0.48 |
| ss 125 C wire 2 | 7 | 7 | 7 | 10.025 | 12 | 2691.8 | 268.5 | 1.7860 | 5.9047 | 6.44 | 0.48 |
| ff -40 C wire 1 | 7 | 7 | 7 | 9.970 | 5 | 5751.0 | 576.9 | 1.7764 | 8.2992 | 6.27 | 1.61 |
| ff -40 C wire 2 | 7 | 7 | 7 | 9.969 | 5 | 5715.8 | 573.3 | 1.7640 | 8.2445 | 6.28 | 1.61 |
| ff 125 C wire 1 | 5 | 7 | 7 | 9.960 | 3 | 4521.0 | 453.9 | 2.5775 | 7.7594 | 6.38 | 0.53 |
| ff 125 C wire 2 | 5 | 7 | 7 | 9.959 | 3 | 4496.6 | 451.5 | 2.5587 | 7.7132 | 6.38 | 0.53 |

- Range rows: 5 or more bands at 3.6, 4.0 and 4.4 GHz at every point (limit 2), with both wire
  loads. Range ends: the fastest point for the bottom is ff 125 C, wire 1: f_min 2.58 GHz against
  0.9 x 3.6 = 3.24 GHz; the slowest for the top is ss 125 C, wire 2: f_max 5.90 GHz against
  1.1 x 4.4 = 4.84 GHz. The smallest coarse span is 6.0 band steps (3 asked).
- gain_ratio 9.96 to 10.06 at every point (7 to 14).
- Kf 269 (ss 125 C, wire 2) to 577 MHz/V (ff -40 C, wire 1), x2.1 (the first cut's model bench
  read 174 to 521 MHz/V, x3.0, the ring's node capacitors following cfac). The
  ring's df/dI near 4 GHz is now about 4.4 to 4.9 GHz/mA at tt 25 C, ss 125 C and ff -40 C alike
  (ring points of the model runs); what is left is the converter: its resistor follows rfac
  (x1.5 from ss to ff) and its device's 1/gm, in series with Rf, is 31 % of the total at tt,
  35 % at ss 125 C and 27 % at ff -40 C (hand-run DC deck of the 4-fin converter at vf = vdd/2:
  1/Geff 24.7, 31.7 and 18.8 kohm against Rf 17.2, 20.6 and 13.8 kohm). 16 fins would cut the
  ss-to-ff ratio of Geff from 1.69 to 1.61 only (same deck), so it was not done.
- At -40 C the bench's check points are 1.6 to 1.8 % off (0.5 to 0.7 % at 25 and 125 C).

Model bench (`benches/command.sh model CORNER`, 21:08 to 21:27; parameters from the schematic,
figures from the model):

| figure | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| lock_us (worst of 225, 250, 275 MHz) | 4.556 | 5.311 | 4.169 |
| bw_225_mhz / bw_275_mhz | 7.497 / 7.150 | 5.906 / 4.955 | 11.28 / 9.011 |
| pm_min_deg | 77.63 | 78.53 | 74.65 |
| band at 225 / 250 / 275 MHz | 6 / 8 / 11 | 8 / 12 / 16 | 4 / 5 / 7 |
| pump_startup_s (ns) | 287.9 | 369.2 | 191.7 |

The fine-path bandwidth now runs from 4.96 to 11.28 MHz over the three corners and both range
ends (first cut: 2.56 to 11.51 MHz), geometric centre 7.48 MHz, so bandwidth_low and
bandwidth_high hold with 24 % and 19 % to spare. At ss the 4.4 GHz end is 16 % below the 3.6 GHz
end: the ring's f(I) bends, so df/dI falls as the band current rises.

pump_start (`benches/block.sh pump_start CORNER TEMP 1`; t_start_ns is the largest of the four
settling times, and vq, lf_fine's RC copy of vdd, sets it at every point):

| point | t_nb_ns | t_start_ns |
|---|---|---|
| tt -40 C | 177.7 | 688.4 |
| tt 125 C | 203.4 | 688.4 |
| ss -40 C | 290.8 | 991.2 |
| ss 125 C | 318.4 | 991.2 |
| ff -40 C | 106.9 | 440.7 |
| ff 125 C | 125.5 | 440.7 |

src_supply (`benches/block.sh src_supply CORNER TEMP WIRE`, 10 mV pp at 100 MHz on vdd; the deck
picks the highest band at or below 4.0 GHz; limit 0.2 /V on didv_per_v):

| point | band_4g0 | f_ghz | i_ring_ua | didv_per_v | didv_src_per_v |
|---|---|---|---|---|---|
| tt 25 C wire 1 | 8 | 3.988 | 531.4 | 0.069 | 0.048 |
| tt -40 C wire 1 | 8 | 3.875 | 512.4 | 0.067 | 0.043 |
| tt 125 C wire 1 | 6 | 3.918 | 518.4 | 0.078 | 0.057 |
| ss -40 C wire 1 | 12 | 3.891 | 493.6 | 0.073 | 0.044 |
| ss 125 C wire 1 | 11 | 3.962 | 526.3 | 0.102 | 0.081 |
| ss 125 C wire 2 | 11 | 3.925 | 526.3 | 0.104 | 0.082 |
| ff -40 C wire 1 | 5 | 3.970 | 560.1 | 0.063 | 0.046 |
| ff 125 C wire 1 | 2 | 3.860 | 513.0 | 0.074 | 0.060 |

The first cut gave 0.72 /V at ss 125 C. The lost second cut reached 0.18 /V there with the same
supply fixes (Cvk, Nbc, Rb, l=80n cascodes) on the self-loaded ring; the degeneration now adds
to the output's impedance.

bias_pts (`benches/block.sh bias_pts CORNER TEMP 1`): iu_ua and ir_mv as in section "bias" at all
six points (468.3 to 519.0 mV, +-5.1 %); t_start_ns 50 to 208 ns.

ring_latch as committed (`benches/block.sh ring_latch CORNER TEMP 1`, ring as now):

| point | osc_a4u | osc_b4u | osc_a25u, tstart (ns) | osc_b25u, tstart (ns) | 12 ns hand copy, 4 uA: tstart A / B (ns) |
|---|---|---|---|---|---|
| tt 25 C | 0 | 0 | 1, 0.143 | 1, 0.121 | 0.491 / 0.378 |
| ss 125 C | 1, 1.097 | 0 | 1, 0.241 | 1, 0.246 | 1.097 / 0.767 |
| ff -40 C | 0 | 0 | 1, 0.129 | 1, 0.098 | 0.261 / 0.282 |

The whole deck with only its run lengthened to 12 ns (hand copy, both currents) gave osc = 1 in
all four at tt 25 C and ss 125 C, with the tstart figures above; ff -40 C ran at 4 uA only.

Noise estimate (hand-run .noise deck outside the project as above, tt 25 C, band 9, vc = vf =
mid-rail, vr held; BSIM-CMG's default noise parameters; an estimate, not the model's rj_ps). The
jitter column integrates each spectrum from 1 to 100 MHz at 4.0 GHz through df/dI (14 GHz/mA for
the first cut, design review L6; 4.9 GHz/mA now, ring points of the tt model run) and a
second-order high-pass at 7 MHz standing in for the loop; it counts the source and bias only,
not the ring. It is a coarser sum than the one behind review L6's 5.8 ps, so only the ratio
between the rows carries over:

| deck | current into vr | S_i at 1 / 10 / 100 MHz (A2/Hz) | estimate: bias, source, both (ps) |
|---|---|---|---|
| first cut, band 9, vr 0.38 V | 186 uA | 2.95e-21 / 2.35e-22 / 1.32e-22 | 2.36, 2.72, 3.62 |
| now, band 9, vr 0.36 V | 564 uA | 1.34e-21 / 4.50e-22 / 3.11e-22 | 0.27, 1.57, 1.60 |

Relative to the current, the noise at 10 MHz fell from 8.2e-8 to 3.8e-8 /rtHz, and at 1 MHz from
2.9e-7 to 6.5e-8 /rtHz. Review L6 put the first cut's bias line at 4.9 ps and its source at 3.1 ps;
scaled by these ratios they would be about 0.6 and 1.8 ps, against the architecture's 1.5 ps for
the two together. In the new source the PMOS mirror with its resistors gives about 60 % of the noise power
at 10 MHz and the band sinks (nk3, nkb) most of the rest.

### Not done

- The ring's own noise and the whole jitter estimate (model rj_ps): not run here.
- ringstart at ss 125 C, state B, 4 uA misses with the bench as committed (above); the bench's
  run length or currents must change with this ring. Not changed here.
- tap_duty, the quad bench, ring_fi and the loop bench were not rerun on this ring and source.
  The ring swings to vr, 0.33 to 0.36 V at 4 GHz (first cut about 0.40 V), into the same tap
  buffers.
- The loop bench presets every node of the source and bias from its own operating point; nb now
  recovers from the supply ramp's pull (review L2) with a 1.6 us time constant instead of 0.1 us,
  so a deck that does not preset nb at its operating point will see the oscillator creep.
- Kf's spread over the corners was narrowed from x3.0 to x2.1 and the bandwidth centred; the
  converter's resistor still follows rfac.

## Doubled-wire report

The specification asks for the ring and its tap buffers to be rerun with every wire load doubled,
with a report of how each margin moves. `make report-2xwire RUN=folder` writes docs/wire_report.md
through meas/wire_report.cpp. It reads the signoff run's osc bench at its six points at both wires,
the quad bench at tt at both wires, and the model and supply benches at tt. Beside them it runs
what signoff makes at wire 1 only: src_supply and tap_duty at tt at both wires, and the model bench
at tt at wire 2 (build/wire2, about twenty minutes on one ngspice process). A missing file, a
missing or repeated figure, a value that is not one finite number, or a run whose header is at
the other wire stops it.

- **Power at wire 2 is an estimate.** The supply bench runs at wire 1 only, and by hand it runs
  four ngspice processes at once (58 minutes at ff in its first hand run). The report adds to its wire-1 power the ring current
  that src_supply's slower ring would need to reach 4.0 GHz again, taking the frequency as
  proportional to the ring's current, and says so in the table.
- **The quad bench's wire-2 folder is assumed to be spec/quad/tt_wire_2.** The name follows the
  osc bench's points (tt_temp_125_wire_2). No signoff run held the quad bench yet, so the name
  is not confirmed. The generator stops on the missing file if it differs.
- Hand runs (schematic, `make wire2-runs`, circuits as at commit 6a7e4b5): src_supply at tt keeps
  the ring at 177.7 uA at both wires while its frequency falls from 3.901 to 3.784 GHz (-3.0 %),
  and dI/I over dVDD moves from 0.182 to 0.185 /V. tap_duty at tt, at the same three bench
  currents, runs at 3.61, 4.01 and 4.41 GHz at wire 1 and 3.50, 3.89 and 4.28 GHz at wire 2. Its
  quadrature error without mismatch is 0.204 to 0.206 deg at wire 1 and 0.181 to 0.183 deg at
  wire 2, and its duty 50.45 to 50.63 % at wire 1 and 50.45 to 50.62 % at wire 2. The model bench
  at tt (the same circuits, `benches/command.sh model tt` at wire 1 and 2) gives:

  | figure | wire 1 | wire 2 |
  |---|---|---|
  | lock time, worst of 225, 250, 275 MHz (us) | 4.547 | 4.38 |
  | bandwidth, lower and higher end (MHz) | 6.065, 7.00 | 5.896, 6.819 |
  | phase margin, lowest (deg) | 78.08 | 78.25 |
  | its osc run at 25 C: Kf (MHz/V), Kc/Kf | 358.2, 9.620 | 308.7, 10.000 |

  It prints no rj_ps, since the model has no jitter estimate on this commit.
- The osc part was tried on the folder of a CI run of commit 8b36d04 (schematic, signoff's osc
  bench at six points). Doubling the wire load cuts the highest band's frequency at ss 125 C from
  4.738 to 4.599 GHz (-2.9 %, as src_supply's ring) and the lowest Kf from 174.2 to 165.3 MHz/V
  (ss 125 C). The fewest bands reaching 3.6 GHz rise from 2 to 3 (ff 125 C) and those reaching
  4.4 GHz fall from 7 to 6. On that commit the architecture's range targets were missed at both
  wires: the highest band reached 4.738 and 4.599 GHz against 4.84 GHz at ss 125 C, and the lowest
  band 3.339 and 3.248 GHz against 3.24 GHz at ff 125 C. The range rows of the specification were
  met there.
- Not done: docs/wire_report.md is not generated. No signoff run holds the quad or supply bench
  yet, and the model bench prints no rj_ps on this commit.

## Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter is an estimate built from two kinds of run. The kit's model cards carry no noise
parameters: every .noise figure below uses BSIM-CMG's default noise parameters, and every jitter
figure is an estimate from them.

- **Ring ISF (benches/noise/isf.sp, schematic).** The real bias, vco_src and ring with its eight
  tap buffers and their loads, at the band and vc that the model's search picks for 4.0 GHz, vf at
  vm. One transient a node kind takes 20 kicks of 2 ps (0.2 fC on p0, 0.5 fC on vr) 3.64 cycles
  apart (4.64 until item 37 of section "CI failure at ff -40 C and the CI's length").
  meas/isf.cpp fits a line through the zero crossings of p0 - n0 between kicks (the first
  crossing after a kick is left out) and reads each kick's phase step at its centre. The eight
  stage nodes load alike, so p0 stands for all of them.
- **Ring devices (benches/noise/ring_noise.sp).** The ring alone with its nine ports held at their
  voltages at 24 places of one cycle of the ISF run. Three .noise runs a place give each device's
  share of the current into p0, into vr and into their difference, so the sign of its share in vr
  is known. meas/noise.cpp weights each share by the ISF of its node at that place. Slow noise
  (flicker) enters through the cycle mean of that product and noise near the harmonics through
  the rest of its mean square, at the grid point nearest the ring's frequency.
- **Source, bias, pumps, filter, refbuf.** vco_src into vr held at the ring's mean level, once
  with the real bias and once with nb held by an ideal source (the difference is the bias's
  share); both pumps with out held at its lock level, both switches on and both off, weighted by
  the PFD's reset overlap over the reference period; lf_fine's open-loop noise on vf with the
  pump port open and cal low; refbuf referred to its input at the switching point, over the input
  slew of the refbuf bench's drive. The source's and bias's current turns into phase through the
  vr ISF.
- **Model.** `dolmen_model rj` takes every spectrum through its own transfer in the sampled loop
  at 4.0 GHz (model README) and integrates 1 to 100 MHz.

### Checks of the method

- The vr ISF's cycle mean is 0.0902 rad/fC at tt, that is a ring gain of 14.36 GHz/mA for a current
  into vr. The oscillator bench's f(I) gives about 14 GHz/mA there (review L6). The vr ISF is flat
  within 4 % over the cycle, with the eightfold ripple of the ring's edges.
- vco_src's noise current into vr at tt, band 9, 185 uA: 2.94e-21 A^2/Hz at 1 MHz and 2.34e-22 at
  10 MHz, the figures of review L6 (2.9e-21 and 2.3e-22).
- The ring's phase noise falls as 1/f^2 from 1 to 100 MHz within 1 %: its flicker corner lies
  below 1 MHz with the default noise parameters.
- Hand reruns at tt in the model bench's folder (commit 7923310, schematic): twice the charge
  (0.4 fC on p0, 1 fC on vr) moves the ISF's rms and mean by 0.7 to 1.3 %, so the kicks are
  small-signal; 40 kicks instead of 20 move them by 0.1 %; 48 snapshots instead of 24 move the
  ring's phase noise by 0.2 %.

### Failures and fixes

- **The kicks' sign.** The first reduction read a kick that advances the ring as a negative step
  (h < 0 just after p0 rises, where charge into a rising node must advance it). Cause: the two
  lines' phases were differenced the wrong way round. Fixed; the ISF test's known answer (a
  phase that steps forward at every kick) now fixes the sign.
- **refbuf's DC sweep.** With the real PFD and lock detector as its load, the .noise deck's
  operating point failed gmin and source stepping and fell back to a transient operating point
  that ran for minutes (tt). Cause: the kit flip-flops. Fix: the load is its capacitance, 15 fF.
- **ff -40 C.** The ring reduction stopped: an even-mode breaker's share of p0's noise fell to
  nothing at some places of the cycle and the reduction took it as a different device set. Fix: a
  device belongs to p0's group when its noise reaches p0 anywhere in the cycle.
- **The cross-check's noise sequences.** With a 0.4 ns step, a trrandom breakpoint fell on a
  reference edge and the settling run stopped there (timestep too small in a PFD flip-flop, tt,
  also with both sequences at zero). Fix: a step of 0.4013 ns.

### Figures at the three corners (circuits of commit dac12c3)

Noise benches run by hand (`benches/noise/run.sh` on the folder that `benches/model/params.sh`
filled at the corner), then `dolmen_model rj` on that folder; the ff run on commit 7923310, tt and
ss on the working tree before it, whose noise code differs only in the ff fix above, which does
not change their figures. ISF and .noise figures are from the schematic, rj from the model; all
use BSIM-CMG's default noise parameters. The whole model bench (`benches/command.sh model
CORNER`) printed the same figures at every corner: tt on commit 7923310 in 9 min 42 s, ff on
commit 532049f in 9 min 49 s and ss on commit 5554298 in 11 min 11 s, about 2.5 min of each the
noise benches (two ngspice runs at a time). The phase noise plot (docs/img/phase_noise_tt.png) is
from the tt run.

| | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| band, ring f in the ISF run | 9, 4.005 GHz | 20, 4.005 GHz | 3, 4.052 GHz |
| ISF p0 rms, mean (rad/fC) | 0.0752, 0.0437 | 0.0602, 0.0321 | 0.0909, 0.0536 |
| ISF vr rms, mean (rad/fC) | 0.0902, 0.0902 | 0.0637, 0.0637 | 0.1091, 0.1090 |
| src_in at 1, 10, 100 MHz (A^2/Hz) | 2.94e-21, 2.34e-22, 1.31e-22 | 3.76e-21, 2.62e-22, 1.23e-22 | 2.12e-21, 2.55e-22, 1.37e-22 |
| ring phase noise at 1 MHz, free running (rad^2/Hz) | 8.31e-9 | 7.91e-9 | 1.07e-8 |
| fine-path bandwidth at 250 MHz (model) | 7.05 MHz | 3.19 MHz | 10.52 MHz |
| rj ring | 1.76 ps | 2.38 ps | 1.68 ps |
| rj source | 3.56 ps | 4.01 ps | 3.51 ps |
| rj bias | 5.27 ps | 7.24 ps | 4.49 ps |
| rj fine pump | 0.18 ps | 0.15 ps | 0.17 ps |
| rj coarse pump | 0.02 ps | 0.02 ps | 0.03 ps |
| rj fine filter | 0.13 ps | 0.11 ps | 0.12 ps |
| rj refbuf | 0.0002 ps | 0.0003 ps | 0.0001 ps |
| **rj total (model.rj_ps)** | **6.60 ps** | **8.61 ps** | **5.94 ps** |

These figures are from the circuits before the oscillator noise redesign (section "Oscillator
noise redesign"), on which the random jitter row is met: 2.33, 2.57 and 2.04 ps at tt, ss and ff
(model bench of the fresh-clone CI run of a32f926, BSIM-CMG's default noise parameters). On the
circuits of dac12c3 the row (5 ps at the worst corner) was not met: 8.61 ps at ss,
where the loop's bandwidth is lowest (3.19 MHz) and passes most of the oscillator's noise. The
bias's nb line is the largest source at every corner and the source's own devices come second, as
review L6 found; the ring is near its 2 ps budget (1.68 to 2.38 ps). The bias's noise current is
low-passed by the nb filter at 1.6 MHz, so it is largest at the bottom of the band, where the
loop removes only part of it (review L6's fix filters nb near 100 kHz). At ff the ISF run's ring ran 1.3 % above 4.0 GHz
(the model's tuning table at that band and vc), and the figure is read there.

### Cross-check: settling run with seeded noise (tt, outside CI)

`benches/noise/crosscheck.sh` on the model bench's folder of `benches/command.sh model tt` (commit
7923310's benches, the cross-check script of commit 9f57f98): the loop bench's settling run
(every block on transistors but the oscillator and divider, which are behavioural) for 1.2 us at
4 ps steps, with the oscillator's three main sources added to its frequency as seeded trrandom
sequences (seed 1 of the corner header, a 0.4013 ns step): white frequency noise of 41.7e3
Hz^2/Hz for the ring and the source, and 0.916e6 Hz^2/Hz low-passed at 1.28 MHz for the bias,
both fitted to the noise records at 1 and 10 MHz. The PFD-input error per reference cycle from
400 ns to 1.2 us (199 cycles), its mean and slope removed, has an rms of **7.26 ps** (schematic
with behavioural oscillator and injected noise). The model gives **6.27 ps** for the same three
sources over the band that window sees (1.25 to 125 MHz), so the two agree within 16 %, inside
the 2 x asked of them. One seed was run; the bias's share lies below about 2 MHz, so the window
holds only a few independent samples of it, and the noiseless run's own settling tail was not
subtracted. The run took 73 minutes of one CPU. It kept every node (about 10 GB at its end), and
the script was edited while it ran, so bash stopped after the simulation; loopmeas, `noise
jitter` and `dolmen_model rj` were then run by hand with the script's own arguments. The script
now saves only the vectors it reads (commit 532049f); `make noise-crosscheck` runs it after the
model bench at tt.

### What the estimate leaves out

- Every source is taken as independent: nb's noise reaches the pumps and the oscillator source
  together, and that correlation is left out.
- The pumps' noise is their time-averaged current noise (the on state over the reset overlap), not
  a cyclostationary analysis.
- refbuf's wideband thermal noise folded by the reference's sampling is left out. Folding a per-edge
  jitter of 20 fs into the loop's bandwidth would add about 0.005 ps.
- Not included: the tap buffers' and the divider's own jitter, the PFD's and the lock detector's
  noise, the dumpbufs' noise on the dump nodes, and lf_coarse's cal switch.
- The ring's figure assumes the eight stage nodes are alike and that the ISF of vr repeats every
  eighth of a cycle. Kicks and snapshots sample the cycle at 20 and 24 places.

### Margin on the noise basis

On the noise basis (section "Supply rejection and noise basis", item 140) the row was missed at
ss, 6.24 ps, and vco_src's own noise gave 5.63 ps of it. A .noise run of the source alone with a
device summary (its own share, nb held, ss, band 13) split its current noise at 1 MHz as follows:
the cascode gate line vk 55 % (Nvk 37 %, Nbk 16 %, Ncp 2 %), the band sinks 36 % (Nk3 18 %,
Nk2 9 %, Nkb 7 %, Nk0 2 %) and the rest under 10 %, nearly all flicker. At 10 MHz the sinks
(45 %) and the output mirror's thermal noise (Npd 17 %, Npo 9 %, Rsd 5 %) led. Items 141 to 143
were each tried by swapping vco_src in the cells of the CI run's ss folder (commit 9b3b535) and
rerunning only the source's .noise deck, with the ring, pumps and the operating point of that
run; the source current they name is the one into vr held at 0.336 V, band 13 (0.570 mA before).

141. A low-pass on the cascode gate of Nkc, the sinks' common cascode. Applied. vk is a 1-fin
    diode fed by a small PMOS mirror, and its flicker moved kd and with it the sinks' drains.
    100 kohm and 2 pF (800 kHz) gave 5.26 ps and 200 kohm and 4 pF (200 kHz) 5.16 ps at ss,
    with vk's share at 1 MHz down to 1 %. Nbc's gate (the mirror cascode's bias) stays on vk: the
    filter on it too moved the source's share by 0.01 ps, and its line is the context of the
    fault patch tests/faults/vco_src_hold_caps_to_vss.patch.
142. The band sinks at a longer channel. Applied in the second form. With 141 (200 kohm, 4 pF):
    l = 80n at twice the fins gave 4.60 ps, but the current rose 11 % at the same band (0.635 mA),
    since the long device carries more than half the current a fin at the same gate voltage;
    l = 60n at twice the fins gave 4.99 ps and 29 % more current. l = 80n at 7/4 of the fins
    (7, 14, 28, 56, 112 and a 21-fin base) gave **4.49 ps** at 2 % more current (0.583 mA), with
    the source at 3.61 ps; tt 3.80 ps and ff 3.25 ps in the same way.
143. Not tried, left for the next margin: the output mirror's degeneration (Rsd, Rso), whose
    headroom is tightest at ss, the pc bias Nbb (9 % at 1 MHz after 141 and 142), and more current
    in the ring and source, which moves every tuning row. The 4 ps stretch row needs the ring's
    share at ss (2.50 ps) down as well.
144. The rows that 141 and 142 move, on commit 780ea03 (schematic unless marked model), against
    the fresh-clone CI run of 9b3b535:

    | row | before (CI, 9b3b535) | after (hand runs, 780ea03) | run |
    |---|---|---|---|
    | range_3g6 / 4g0 / 4g4, fewest bands | 5 / 6 / 7 | 5 / 6 / 6 (ff) | `TEMP=-40` and `TEMP=125 RUN_SLOTS=2 benches/command.sh osc CORNER`, tt, ss, ff |
    | gain_ratio | 9.92 to 9.99 | 9.81 to 10.00 | the same |
    | band_4g0 at tt 25 C (model's search) | 9 | 9 | model bench |
    | src_supply_rejection, tt | 0.101 /V | 0.106 /V | `benches/block.sh src_supply tt` |
    | lock_time, tt / ss / ff | 4.22 / 5.39 / 4.20 us | 4.45 / 4.79 / 4.33 us | `MODEL_JOBS=3 PARAMS_JOBS=2 RUN_SLOTS=2 benches/command.sh model CORNER` (model) |
    | bandwidth lowest, highest | 6.89, 7.83 / 4.40, 5.42 / 9.94, 11.27 MHz | 6.80, 7.98 / 4.67, 5.46 / 9.81, 11.20 MHz | the same (model) |
    | phase_margin | 77.3 / 79.0 / 74.7 deg | 77.1 / 79.1 / 74.7 deg | the same (model) |
    | drift error, coarse window left | 1.07, 2.36, 0.82 ps; 0.104, 0.080, 0.142 V | 1.02, 2.38, 0.82 ps; 0.104, 0.081, 0.123 V | the same (model) |
    | **random_jitter on the basis** | 4.80 / **6.24** / 3.76 ps (item 140) | **3.79 / 4.37 / 3.24 ps** | the same (model) |
    | random jitter on BSIM-CMG's defaults | 2.30 / 2.68 / 2.01 ps | 2.23 / 2.47 / 1.99 ps | the same (model) |
    | source's share on the basis | 4.29 / 5.63 / 3.25 ps | 3.14 / 3.51 / 2.62 ps | the same (model) |

    The row is met at every corner on the basis; the 4 ps stretch row is missed at ss. The
    source's band unit carries about 2 % more current, so at some points the search picks one band
    lower (osc bench band_4g0 at ss 125 C 13 to 12). The band sinks' gate area grows 3.5 x and the
    filter adds 4 pF. The 2 x wire range rows were not rerun.
    The supply bench at tt on the same commit (`RUN_SLOTS=2 benches/command.sh supply tt`,
    schematic) gave 1.969 mW (1.969 mW in the CI run), supply jitter 1.05 ps pp (1.17) and a
    reference spur of -67.5 dBc (-66.0).
145. For the 4 ps stretch row at ss: the sinks at l = 160n (13, 26, 52, 104, 208 fins and a
    40-fin base, the current within 1 % of item 142's) and the output mirror's degeneration
    doubled (Rsd 200 ohm, Rso 100 ohm). Not applied. The source-only rerun of items 141 to 143
    gave 4.01 ps at ss (4.51 ps for item 142's circuit in the same rerun, which the model bench
    put at 4.37 ps). The osc bench by hand at ss -40 C stopped: the operating point of its first
    ring point (ring_1_0.sp, ring nodes held by .ic) failed gmin and source stepping. The
    same deck runs with the sinks at l = 160n and either 100 and 50 ohm or 150 and 75 ohm.
146. The same sinks with Rsd 150 ohm and Rso 75 ohm. Not applied. The osc bench ran at every
    corner and both temperatures (fewest 5, 6 and 6 bands, gain ratio 9.80 to 10.00) and
    src_supply gave 0.0999 /V at tt, but the model bench at ss stopped in its oscillator tables
    at 75 C: the DC sweep of dcw.sp found no operating point (timestep too small at vr = 0.025 V,
    node xb.a of the bias). Its model bench at tt ran: 3.47 ps on the basis (source 3.14 to
    2.73 ps), lock time 4.71 us. The source-only rerun gave about 4.1 ps at ss, so the stretch
    row would have stayed near its limit. These runs were on 780ea03's tree with the change
    uncommitted. Both trials leave the design of item 144. The benches' operating points must
    hold with the longer sinks before the next try.

## Quadrature and duty under mismatch

### The quad bench

`benches/quad/run.sh RUN_DIR` runs at the corner and wire of the header it is given (signoff runs
it at tt, wire 1 and wire 2). Its deck is the oscillator as in dolmen_osc: bias, vco_src, the ring
and the eight tap buffers, with 20 fF lanes on 0/90/180/270. The /16 divider on 45 and the div2
held in reset on each of 135/225/315 are there as their clock loads. vf sits at mid-rail. The taps
have their own supply source, so the taps' power (lane loads included) is read from the same runs.

The bench finds its own operating points, so it reruns unchanged on a new ring or source:

1. A DC run of bias and vco_src (vr held at 0.4 V) gives the current into vr for every band over
   vc 0.2 to 0.5 V.
2. Three transients (bands 2, 15 and 29 at vc 0.35 V) give the ring's f against that current.
3. For each of 3.6, 4.0 and 4.4 GHz, the band whose vc for the needed current lies nearest
   0.35 V is run, and vc is corrected by a secant over the current until f is within 0.2 % of
   the target (every run so far refines f against current).
4. Each of 30 seeds (1 to 30) gets its own threshold-offset copies of bias, vco_src, vco_ring and
   eight tapbuf (build/bin/mismatch, 15 mV over the square root of the fins). Its own DC table
   gives the band and vc at which its source delivers the nominal current, and the three runs
   are made there.

The search's transients start from the operating point with the ring at rest, and a 20 uA, 20 ps
kick into p0 starts it. Each of them keeps its last point. The nominal run and the seed runs at a
frequency then start from the chosen search run's last point: the ring, its supply, the lanes and
every tap's inner nodes are held there for the operating point and released at the start, with each
tap's gates moved by the offset of its own trip point (a small operating-point deck of the draw's
eight taps). The seed runs take the nominal run's operating point as a nodeset. Their figures are
read over 4.2 periods from 0.5 ns, with a 2 ps maximum step (1 ps for a run that stops at 2 ps,
attempt 5 of section "CI failure at ff -40 C and the CI's length", and attempts 63 to 68 there for
the start and the read). The bench's deck (benches/quad/quad.sp) gives each divider's clock input
its charge as a 0.43 fF capacitor on clk45, clk135, clk225 and clk315. Duty is read
at vdd/2 on the four lanes. Quadrature error is the largest departure from 90 deg of the four
rising-edge steps 0-90-180-270-360. The reduction is meas/quad.cpp (tests in tests/meas/quad.sh).

- **Failure: no operating point with offsets on the taps.** Seed 1 stopped at the operating point
  (gmin and source stepping failed, "trouble with node b3"). Bisecting the draws put it on the
  tap buffers, and one tap alone with both inputs at 0.2 V needed source stepping. Cause: the
  first stage and its latch pair form a high-gain bistable at the trip point, which has no
  operating point Newton finds once the halves are unequal. Fix: the deck holds every tap's x, y,
  u and w in one latched state for the operating point (.ic) and releases them at the start, and
  the first ring edges set them. The deck therefore names these four internal nodes of tapbuf.
- **Failure: the offsets moved the frequency.** At the nominal band and vc, seed 1 ran at
  3.417 GHz and seed 2 at 3.316 GHz for the 3.6 GHz point (tt, wire 1, schematic, first tap
  buffer). Cause: the band sinks are 1 to 16 fins and their mirror reference 2 fins, so the band
  current moves by several percent. In the product the loop retunes vc. Fix: each seed's own DC
  table, as in step 4 above. The ring's own offsets are not retuned, and the seeds' frequencies are
  printed (f_mm_min_ghz, f_mm_max_ghz).
- **Failure: no operating point at the ring's mid-point.** At wire 2, seed 27 at the 3.6 GHz
  point (band 9, vc 0.356 V) stopped at the operating point again ("trouble with node b2") with
  the taps' latches held. The other 89 runs of that call and all 90 at wire 1 ran. Holding the
  eight ring nodes at 0.19 V for the operating point found it. Fix: a run whose operating point
  is not found is rerun once that way, and the bench prints how many were (runs_ring_held). The
  nominal 4.0 GHz point at wire 2 gave 0.240 deg, duty 50.39 to 50.53 % and 4.0076 GHz from the
  mid-point, and 0.270 deg, 50.37 to 50.52 % and 4.0021 GHz with the ring held.

### Tap buffer first stage

All runs here are schematic, tt 25 C, wire 1. Exploration runs used the quad bench's deck at one
point (band 9, vc 0.3584 V, 4.0 GHz with the 2-fin taps) with offsets on some cells only, 12 or 6
seeds, so their frequency moved with the tap load.

| variant | offsets on | f (GHz) | quadrature error over the draws (deg) | duty (%) | taps, highest (mW) |
|---|---|---|---|---|---|
| 2-fin stage 1, 1-fin latch, 4 fF, 100 kohm (first cut) | taps, 12 seeds | 4.00 | 1.10 to 3.99 | 49.23 to 51.89 | 0.33 |
| first cut | ring, 6 seeds | 4.00 | 0.17 to 1.16 | 50.19 to 50.74 | 0.32 |
| 8-fin stage 1, 4-fin latch, 8-fin stage 2, 12 fF, 33 kohm | taps, 12 seeds | 3.38 | 0.38 to 1.83 | 49.68 to 51.07 | 0.39 |
| 8-fin stage 1, 4-fin latch, 8-fin stage 2, 8 fF, 50 kohm (kept) | taps, 12 seeds | 3.50 | 0.29 to 1.93 | 49.71 to 51.11 | 0.40 |

- **What failed:** the first cut's 2-fin first stage reached 4.0 deg of quadrature error from
  the taps' offsets alone (12 draws), against 2 deg for the taps in the architecture's budget.
- **Cause:** the tap decides where in and inb cross the two first-stage trip points, so the
  difference of their threshold offsets over the gate's slope is a timing error.
- **Fix:** first stage 8 fins (offset halved), its latch pair 4 fins, stage 2 8 fins with a
  2-fin latch pair, coupling capacitors 8 fF and bias resistors 50 kohm (the gate time constant
  stays near 0.5 ns). With 12 fF the error was no lower and the ring ran slower.
- **Cost:** the first stage's gate load slows the ring by 10 to 20 % at a given current: bands
  2, 15 and 29 at vc 0.35 V ran 2.65, 4.07 and 5.16 GHz (first cut 3.08, 4.61, 5.77), and
  tap_duty needed 15 uA at ss 125 C and 10.4 uA at ff -40 C for 4.0 GHz (first cut about 12 and
  8.4 uA). The range rows of the osc bench have not been rerun with these taps.

### Results (schematic, tt 25 C)

Quad bench, `benches/quad/run.sh` on a run folder made as benches/command.sh makes one
(benches/corner.sh tt 25 WIRE, the circuits and the kit's cells), two runs at once. Wire 1 ran on
commit 9903eff, wire 2 on commit 0f0ec8a (the same circuits). Figures are the worst of 30 seeds
and the three frequencies, and nominal is the same deck without offsets.

| figure | wire 1 | wire 2 |
|---|---|---|
| band, vc for 3.6 GHz | 10, 0.357 V (3.604 GHz) | 12, 0.336 V (3.602 GHz) |
| band, vc for 4.0 GHz | 14, 0.361 V (4.001 GHz) | 16, 0.348 V (4.008 GHz) |
| band, vc for 4.4 GHz | 19, 0.342 V (4.400 GHz) | 21, 0.342 V (4.401 GHz) |
| quadrature error, 30 seeds (deg) | 2.61 | 2.61 |
| duty, 30 seeds (%) | 49.80 to 51.18 | 49.76 to 51.21 |
| quadrature error, nominal (deg) | 0.28 | 0.26 |
| duty, nominal (%) | 50.34 to 50.61 | 50.30 to 50.57 |
| seeds' frequencies (GHz) | 3.564 to 4.414 | 3.572 to 4.414 |
| taps' power, nominal, lanes included (mW) | 0.47 at 4.4 GHz | 0.48 at 4.4 GHz |
| runs started with the ring held (runs_ring_held) | none needed it (no such retry yet) | 1 |

Per frequency the worst quadrature errors were 2.47, 2.61 and 2.43 deg at wire 1 and 2.46, 2.42
and 2.61 deg at wire 2 (3.6, 4.0, 4.4 GHz). The run held at wire 2 (seed 27, 3.6 GHz) gave
1.32 deg. The first cut of the tap buffer, in a trial of the same bench with seeds 1 and 2
only, gave 4.54, 4.73 and 4.85 deg.

The retune is large: the band that gives the nominal current spans 5 to 19 for 3.6 GHz, 9 to 26
for 4.0 GHz and 12 to 31 for 4.4 GHz over the 30 seeds (nominal 10, 14 and 19), with vc 0.32 to
0.38 V. Seeds 17 and 30 need band 31 for 4.4 GHz. The spread comes from the offsets in bias and
vco_src: with offsets on the ring alone (6 seeds) f moved by under 0.5 %. The osc bench judges
the range rows without offsets, so nothing checks that a die at a few sigma still reaches
4.4 GHz at ss 125 C, wire 2.

Tap duty bench (tap_duty, no offsets, wire 1, `benches/block.sh tap_duty CORNER TEMP 1`):

| corner | f (GHz) | duty (%) | quadrature error (deg) |
|---|---|---|---|
| ss 125 C | 3.608 | 49.61 to 49.74 | 0.16 |
| ss 125 C | 4.008 | 49.50 to 49.63 | 0.18 |
| ss 125 C | 4.380 | 49.37 to 49.49 | 0.19 |
| ff -40 C | 3.602 | 50.47 to 50.65 | 0.25 |
| ff -40 C | 3.999 | 50.52 to 50.69 | 0.25 |
| ff -40 C | 4.386 | 50.57 to 50.73 | 0.26 |

Not run: tap_duty at tt with these taps (the quad bench's nominal runs stand at tt), the ring
latch and ring f(I) benches with these taps, the osc bench's range rows with these taps, and the
quad bench at ss or ff. The quad bench took 32 minutes at wire 1 with two runs at once on a
shared machine (about 45 s a transient). With four at once it was not timed here.

## The joined design: hand runs before CI

The oscillator's noise redesign, the stacked coarse pump and the 8-fin tap buffer were designed on
separate branches, each against the others' earlier circuits. Hand runs of the joined design
(schematic):

- Quad bench at tt, wire 1 (commit 3736499, four runs at once on a loaded machine, 28 minutes):
  3.38 deg worst of 30 seeds (3.02 at 3.6 GHz, 3.30 at 4.0, 3.38 at 4.4), duty 49.66 to
  51.20 %, nominal 0.27 deg and 50.32 to 50.52 %, taps 0.48 mW. The larger ring moved the worst
  seed from 2.61 deg on the first-cut ring; the limit is 4 deg.
- osc bench at the range's tightest points (commit 3736499): ss 125 C wire 2 gives 7, 8, 8 bands at 3.6, 4.0,
  4.4 GHz (f_max 5.74 GHz), ff 125 C wire 1 gives 5, 7, 7 (f_min 2.44 GHz); gain ratio 9.98 to
  9.99.
- Model bench before the tap merge (commit 4b62e49): rj 2.26 / 2.73 / 1.94 ps (tt / ss / ff; ring 1.06 / 1.49 /
  0.91, source 1.90 / 2.19 / 1.62, bias 0.58 / 0.63 / 0.53 ps), bandwidth 7.15 to 7.50 (tt),
  4.96 to 5.91 (ss), 9.01 to 11.28 MHz (ff), PM >= 74.7 deg, lock 4.55 / 5.26 / 4.17 us.
- Supply bench at ss before the tap merge (commit a8a57ab): 1.58 ps pp, -74.7 dBc, phase error 0.8 ps to -3.9 ps
  over the ten cycles, 21 minutes.
- Loop bench at ff before the tap merge (commit a8a57ab): kick run residual 15.3 ps, skew -15.1 ps, model
  agreement 4.5 % (kick) and 1.6 % (146 MHz step), flatness 0.022 %, tr_start_mhz 0.07 (the
  whole deck's ten cycles were stopped for CI's cores).
- **The osc bench found no operating point at tt -40 C with the 8-fin tap buffer.** In the CI run
  of commit aeabc97 the ring runs stopped at the first transient's operating point (trouble at the
  bias's node a) at tt -40 C, wire 1 and 2; the other ten points ran. The tap buffer's first-stage
  latch has an operating point that Newton does not find there, as the quad bench had found under
  threshold offsets. Fix: ring.sp and src_supply.sp hold each tap's latch in one state for the
  operating point (x and w at 0 V, y and u at 0.6 V), released at the transient's start. Hand
  runs with the fix at tt -40 C: src_supply 0.091 /V (544.5 uA, 3.87 GHz).
  With the fix, the osc bench at tt -40 C, wire 1 (hand run with the decks of commit d6b327c) gives 7, 8
  and 7 bands at 3.6, 4.0 and 4.4 GHz, gain ratio 10.06, Kf 397 MHz/V.
- **Quad bench in the CI run of aeabc97 (joined design, tt):** 3.38 deg worst of 30 seeds, duty
  49.66 to 51.20 % at wire 1; 3.54 deg, 49.63 to 51.27 % at wire 2; one run a wire needed the
  ring held for its operating point.

## CI failure at ff -40 C and the CI's length

- **The landing CI of commit 2560741 failed (exit 2 after 80 minutes).** Hand runs of the short
  benches through `signoff sim` on that commit found the supply bench at ff stopped in its
  oscillator table: ring.sp found no operating point at ff -40 C, band 4, mid-rail (trouble at
  the bias's node a), with each tap latch held at 0.6 V. The same point fails at wire 2, and the
  osc, loop and model benches run that deck at ff too. Cause: the 0.6 V holds of the tap
  latches (last fix) suit tt -40 C but not ff -40 C, where the high latch nodes sit at 0.735 V.
  Fix: hold them at the rails (y and u at vdd). The operating point of every ring.sp point was
  then found at all twelve osc points (tt, ss, ff at -40 and 125 C, wire 1 and 2), where 0.6 V
  failed at ff -40 C (both wires) and 0.7 V passed everywhere. osc bench at tt 25 C with the fix:
  7, 7, 7 bands, gain ratio 10.000, check error 0.86 % (hand run, schematic).

CI's length (limit 60 minutes on 8 cores, aim 30). Attempts recorded here, each measured by hand
on one bench at one corner (schematic):

1. Whole deck at ff at a 2 ps maximum step (ten cycles of the loop bench, deck of the CI run of
   aeabc97): the step collapses at 0.27 ns, as the ring starts (trouble at the refb buffer's
   internal node). With method=gear, or rshunt = 1e12 ohm, it collapses at the same time. The
   ff decks stay at 1 ps.
2. ring.sp at 2 ps: at tt 25 C 17 % less time, every figure within 0.07 % (7/7/7 bands either
   way); at ff -40 C the step collapses at the bias's node a (three points). Kept at 1 ps.
3. ring.sp cut from 3.5 to 2.4 ns: the reduction then found no oscillation at the lowest points
   (both controls at a rail). Kept at 3.5 ns.
4. KLU in ring.sp: 7 % less time on one point (the loop decks already use it); not worth the
   change.
5. Quad bench at 2 ps: 40 % less CPU on one seed at 3.6, 4.0 and 4.4 GHz (tt), with quad within
   0.012 deg, duty within 0.01 % and f within 0.03 % of the 1 ps runs. Applied; a run that stops
   at 2 ps goes again at 1 ps and is counted (runs_fine_step). The whole quad bench at tt, wire
   1, at 2 ps (hand run on commit 66c0f57, schematic): 3.358 deg, duty 49.656 to 51.237 %, no run
   held or repeated, 40 CPU minutes at three runs at once on a machine loaded 8 to 15 (the CI run
   of aeabc97 at 1 ps: 3.38 deg, 49.66 to 51.20 %).
6. Band and vc for the loop and supply benches by a short search (benches/osc/lockpoint.sh)
   in place of the oscillator bench's whole tuning table, which each of the two benches ran at
   every corner (about 15 CPU minutes and 6 to 8 minutes of each job's critical path). The
   search uses the quad bench's nominal decks (source DC table over 32 bands, ring transients
   with the lanes' real loads, secant over f(I) to within 0.2 %). Hand runs on the decks of the
   CI run of 9dca0ab (schematic), three targets: tt band 9 at vc 0.35940 V (263 CPU s), ss band
   12 at 0.36325 V (271 s), ff band 7 at 0.33007 V (276 s); the table had given bands 9, 12, 7
   at 0.3621, 0.3642, 0.3326 V, and the fit of the loop's own oscillator runs put the lock point
   at 0.35942, 0.36320, 0.33010 V. The loop's frequency step, half a band step plus half a
   count, from the same runs (`quad tune`): 114.5 / 90.6 / 135.8 MHz against 110.0 / 92.6 /
   140.9 MHz from the table. At ff -40 C the quad deck found no operating point (NaN, also with
   the ring held at 0.19 V or 0.25 V); holding each divider's latches for the operating point
   cures it, so the search adds those holds. The ff search runs at 1 ps
   (at 2 ps every probe stopped).
7. Whole deck at ff at 2 ps again, with the solver eased instead of the step (the loop bench's
   ten-cycle deck of commit 2d7dad6, hand runs, schematic): itl4 = 50, gear with itl4 = 100, and
   trtol = 1 each stopped at the ring's start with NaN at the kit buffer's node that drives cal
   (cal/xbref). The ff decks stay at 1 ps; this was the third recorded attempt at 2 ps on the
   whole deck.
8. The band search on the quad bench's cut decks. The search and the quad bench now share their
   deck steps (benches/quad/lib.sh), so the search runs the nested source sweep, the five cells
   and no direct Newton of section "The quad bench's CPU". Hand runs of
   `benches/osc/lockpoint.sh` on commit fd8f291 (schematic), with the three targets and the step
   that benches/run.sh passes, picked the same points as attempt 6: tt band 9 at vc 0.35940 V,
   ss band 12 at 0.36325 V and ff band 7 at 0.33007 V for 4.0 GHz. The old search run at tt
   on the same machine made the same three picks (3.6 and 4.4 GHz too), and the two tuning
   tables (lp_tune.dat) differ by at most 0.39 MHz (band 31 at 0.5 V). CPU was 280, 217 and
   557 s at tt, ss and ff, three runs at once, with the machine's load average at 5 to 7 on 8
   cores. The old search at tt took 334 s one run at a time. One ff probe (band 2, 3 ns) run
   side by side on the new deck, on the new deck with direct Newton and on the old deck took
   80, 82 and 86 CPU s with the same figures to four decimals, so the ff search's doubling
   against attempt 6 comes from the load, not the decks.
9. Osc bench with shorter ring runs: each ring point stops five periods after 1.2 ns at its
   slowest corner (ss -40 C, wire 2), six for the check points, from 2.1 ns at the top to 3.5 ns
   for the three lowest points and the first check point. The ring deck runs at 2 ps, and at
   1 ps below 25 C at tt and ff. A point that stops at 2 ps is run again at 1 ps and counted
   (runs_fine_step). Hand runs of benches/osc/run.sh, one ring run at a time as in CI, on the
   decks of commit 0cfa4bf (before) and with this change (after), schematic:

   | point | bands 3.6 / 4.0 / 4.4 GHz | gain ratio | Kf (MHz/V) | f_max (GHz) | check error | CPU before / after |
   |---|---|---|---|---|---|---|
   | ff -40 C, wire 1 | 7 / 7 / 7 | 10.099 | 561.3 | 8.0462 | 1.64 % | 575 / 550 s |
   | ff -40 C, wire 2 | 7 / 7 / 8 | 10.100 | 558.1 | 7.9984 / 7.9983 | 1.64 % | 538 / 474 s |
   | ss 125 C, wire 1 | 8 / 7 / 7 | 9.992 | 266.2 / 266.0 | 5.7824 / 5.7795 | 0.64 / 0.65 % | 512 / 283 s |
   | ss 125 C, wire 2 | 7 / 8 / 8 | 9.992 | 264.3 / 264.2 | 5.7360 / 5.7331 | 0.64 / 0.65 % | 488 / 237 s |
   | tt 25 C, wire 1 | 7 / 7 / 7 | 10.000 | 397.2 / 397.1 | 6.8364 / 6.8318 | 0.86 % | 444 / 295 s |
   | ff 125 C, wire 1 | 5 / 7 / 7 | 9.981 / 9.979 | 443.8 / 443.5 | 7.5471 / 7.5404 | 0.57 % | 720 / 443 s |
   | ss -40 C, wire 2 | 8 / 8 / 7 | 9.795 | 374.6 / 374.4 | 6.1766 / 6.1732 | 1.88 / 1.89 % | 742 / 409 s |

   Every band count, gain ratio and band_4g0 is unchanged, and the largest move of any printed
   figure is 0.09 % (f_max at ff 125 C). No point stopped at 2 ps. The before runs give the
   figures of the CI run of 9dca0ab where that run is recorded (Kf, gain ratio, f_max, f_min).
   At ff -40 C the runs stay at 1 ps, so only the shorter stops save time there (4 to 12 %); at
   2 ps the time falls by a third to a half. The CPU times are from a machine loaded 7 to 12.
   Not run: tt at -40 and 125 C (both wires), ss -40 C and ff 125 C at their other wire.
10. Model bench in parallel: MODEL_JOBS ngspice runs at once (3 or more, 4 by default). The osc
    bench runs beside the block decks with half of them, then the noise benches (two runs) run
    beside the tables 50 K away, and the first run that fails stops the others. Its osc tables
    stay at 1 ps with the shorter stops of item 9. Hand runs of benches/model/run.sh with
    MODEL_JOBS=3 (schematic parameters, model figures) against the CI run of 9dca0ab:

    | figure | tt 25 C | CI, tt | ff -40 C | CI, ff |
    |---|---|---|---|---|
    | lock_us, worst of 225, 250, 275 MHz | 4.138 | 4.10 | 4.164 | 4.16 |
    | bw_min_mhz, bw_max_mhz | 6.188, 7.448 | 6.19, 7.45 | 8.802, 11.15 | 8.80, 11.15 |
    | pm_min_deg | 77.67 | 77.7 | 74.76 | 74.8 |
    | drift: held, searches | 1, 0 | held, 0 | 1, 0 | held, 0 |
    | drift_err_max_ps, drift_vc_margin_v | 0.956, 0.109 | 0.95, 0.109 | 0.734, 0.101 | 0.73, 0.101 |
    | rj_ps | 2.328 | 2.33 | 2.040 | 2.04 |
    | wall, CPU | 13 min 49 s, 1779 s | | 13 min 56 s, 1746 s | |

    Every row but lock_us at tt is within one unit of CI's last printed digit. At tt the cold start at
    225 MHz takes 0.9 % longer (4.138 against 4.102 us) on a table whose f differs from the
    3.5 ns one by 0.005 % at most (0.002 % on average): the same cold starts on the 25 C table of
    the before run of item 9 at tt give 4.102 us. The move is the lock time's sensitivity to the
    table, not a change in the table's accuracy, and it is far from the 10 us limit. On the
    critical path the parameters take 5 minutes and the osc table 50 K away, one ring run at a
    time, about 9 of the 14, while the noise benches end after 4 to 5. Not run: the model bench
    as it was before this change, so its CPU time before is not measured here.
11. KLU, six saved vectors and the 25 uA run cut from 12 to 4 ns in ring_latch.sp (ringstart
    bench). Applied. Runs of `benches/command.sh block ring_latch` on 0cfa4bf and on this change
    (schematic) took 850 against 358 CPU s at ff -40 C, 1108 against 514 s at tt -40 C and 933
    against 461 s at ss 125 C, with every printed figure the same (osc 1 at both currents and
    states, tstart to its printed ps). The change alone at ss -40 C and tt 125 C gave osc 1 at
    both currents and states (466 and 476 CPU s). Not run: ff 125 C, and 0cfa4bf at those two.
12. KLU in lockdet.sp. Applied. At ss 125 C (its slowest corner) 635 against 421 CPU s, every
    phase_ok decision and the delay line the same, the skews within 1e-17 s (command.sh runs on
    0cfa4bf and on this change, as for every entry below).
13. KLU in div2.sp. Applied. At ff -40 C (nearest its limit) 531 against 408 CPU s, every figure
    the same (first rise 16.74 and 16.31 periods).
14. KLU in src_supply.sp. Dropped, because at ss 125 C (nearest its limit) it took 348 against
    339 CPU s. The rejection was 0.134413 /V either way.
15. The pumpmm bench's PFD deck cut from 21 to 14 ns, with KLU. Applied. The reset overlap is the
    narrower pulse of the two aligned cycles (5 and 13 ns), so the later skews never enter it. At
    ss 125 C (nearest its offset limit) the whole bench took 655 against 373 CPU s, with every
    figure the same (overlap 69.46 ps, offset 3.211 ps, coarse rms 2.5394 %).

Each pair of CPU times above came from two runs at once on a machine loaded 6 to 8, so they are
inflated alike.

16. Attempts 6 and 8 to 15 together, in the fresh-clone CI run of commit a32f926 (empty HOME):
    every one of the 54 rows met and all four faults caught, SIGNOFF PASS, in 125 minutes. The rows took 105 minutes against 76 in the CI run
    of 9dca0ab, although each bench's CPU fell. The ff loop bench is the critical path: it began
    only at 27 minutes, behind the osc bench's twelve points (ff -40 C at wire 2 took 18
    minutes), and then took 76 minutes against 54, because the model bench's four runs a corner
    and the quad bench's three a wire kept the load average at 20 to 30 on the 8 cores from 25
    to 75 minutes. Every loop and supply job took about 1.5 times as long as in the CI run of
    9dca0ab (loop 61 / 60 / 76 minutes, supply 48 / 47 / 62 at tt / ss / ff). The fault check
    then reran the model bench at three corners (16 minutes in all). So cutting the other benches' CPU
    did not shorten the run while they ran beside the critical path in parallel; the loop and
    supply benches' ngspice runs need the cores first (for example the other benches' runs at a
    lower priority, or the model bench one run at a time again). That was not run in this
    session. The two ff benches alone, side by side on the otherwise idle machine (hand runs on
    commit 06b1246, `benches/command.sh loop ff` and `supply ff`, schematic): loop 28.6 minutes
    wall, 4370 CPU s; supply 28.2 minutes, 2282 CPU s; every figure as in the CI run. So the
    critical path needs about half an hour when it has the cores it asks for.

17. ringstart bench (ring_latch.sp): a longer step and one copy a run. Neither taken. Before:
    479.4 CPU s at tt -40 C (its slowest point), osc 1 at both states and currents, tstart
    0.246, 0.267, 0.132 and 0.102 ns (a4u, b4u, a25u, b25u). The 4 uA run at 4 ps (200 steps
    a cycle at 1.05 GHz) stopped with the step collapsed at the mirror's gate node (pd) at 1.3
    and 0.6 ns, and at 2 ps at 5.7 and 1.2 ns. The deck as it is, both copies, stopped the same
    way at 2 ps (pda, 4.2 ns). One copy a run, its state set by .ic parameters through
    alterparam and reset, at 1 ps took 462 CPU s with every figure the same (tstart 0.247 and
    0.133 ns for a4u and a25u). The 12 ns run holds 12,012 points, every one at the 1 ps
    ceiling, so its time scales as devices times points and two half decks cost what the whole
    one does. The bench stays at 1 ps and 12 ns, which its crossing count needs. Runs of
    `TEMP=-40 benches/command.sh block tt ring_latch` on e3f3b37, and of the changed decks by
    hand in that run's folder (`ngspice -b`), schematic.

18. lockdet bench at a 3 ps step (from 2 ps), with only the five vectors its measures read
    saved. Applied. At 10 ps the step collapsed on the first edge at ss 125 C, at the refb
    buffer's internal gate (xbr, 3.19 ns). At 5 ps every phase_ok was as at 2 ps at ss 125 C
    and ss -40 C (222.0 against 448.0 CPU s and 178.9 against 485.6 s), but D and Tf read 1.4 to
    3.2 ps long, and at ff -40 C the step collapsed at the same node (1.13 ns), as it did at
    4 ps (1.16 ns). At 3 ps, runs of `benches/command.sh block CORNER lockdet` on e3f3b37 and on
    this change (ff after: that run's deck by hand, `ngspice -b` at nice 10), schematic:

    | point | CPU before / after | phase_ok high to | D (ps) | Tf (ps) | skews |
    |---|---|---|---|---|---|
    | ss 125 C | 448.0 / 320.4 s | +-30 ps, either way | 213.0 / 213.6 | 196.9 / 197.3 | within 0.07 ps |
    | ff -40 C | 510.2 / 318.1 s | +-20 ps, either way | 127.0 / 128.1 | 113.1 / 113.7 | within 0.05 ps |
    | tt 25 C | 508.7 / 336.2 s | +-20 ps, either way | 161.0 / 162.0 | 146.6 / 147.1 | within 0.08 ps |

    Every phase_ok decision and level is the same. D and Tf, the window's sides at zero skew,
    run through a chain of about 17 stages and read up to 1.1 ps long (1 and 2 ps steps
    differed by 0.8 ps, section "lockdet bench at 2 ps steps"). D less Tf, the window's width,
    grows by 0.3 to 0.5 ps, against at least 10 ps between the last skew read high and the
    +-50 ps of the rows. The bench is slowest at ff and tt, not ss. Two runs at once, load 10
    to 14. The four other cases of the block benches at the crossings (cold, hotlow, rchigh,
    rclow, with command.sh's TEMP, VDD, RFAC and CFAC) ran at 3 ps without a stop, each with
    phase_ok high aligned and low at +-50 ps, in 264 to 312 CPU s.

19. div2 bench: each run at 200 steps an input cycle (0.7 ps at 7 GHz, 1.5 ps at 3.2 GHz, from
    0.5 ps for both) and only the seven vectors it writes saved. Applied. At ff -40 C (its
    slowest point) 409.1 against 195.9 CPU s, with every printed figure the same (divide by 16,
    no count errors, reset holds at 0.7349 V), and the first rise at 16.7415 against 16.7417
    periods (7 GHz) and 16.3112 against 16.3122 (3.2 GHz), read from the written waveforms to
    four decimals. Runs of `benches/command.sh block ff div2` on e3f3b37 and on this change,
    schematic, one run at a time on a machine loaded 8 to 12. At ff 125 C (`TEMP=125`) the
    change alone gave 16.87 and 16.37 periods, every check met, in 242.3 CPU s. At tt and ss
    (25 and 125 C) it gave 17.00 and 16.43, and 17.42 and 16.63 periods, every check met, as in
    the block benches at the crossings (commit 4f3451e), in 215.0 and 222.0 CPU s (two runs at
    once, load 10 to 14). Its other four cases there (cold, hotlow, rchigh, rclow) gave that
    run's first rises too (17.20 and 16.52, 16.96 and 16.41, 16.77 and 16.33, 17.35 and 16.59),
    every check met, in 154 to 227 CPU s.

20. Quad bench: where a run's CPU goes. No cut taken. One of its mismatch runs (seed 1's offset
    copies at tt, wire 1, band 9 and vc 0.3594 V, 2.45 ns, the bench's own deck with `rusage
    all` added, run by hand on e3f3b37, schematic) took 31.6 s: evaluating the devices (matrix
    load) 29.2 s, factoring and solving 1.5 s, and the operating point 404 of the 5187
    iterations, about 1.4 s. The transient took 1239 points, 14 more than 2.45 ns holds at the
    2 ps ceiling, with none rejected and 3.9 iterations a point. So a run costs its 465 devices
    times the points the step rule sets, and what is left to cut is devices or the operating
    point. Every device is a load the bench keeps on purpose: the four lanes, the divider on
    clk45 with its later stages, and the three dividers held in reset on 135, 225 and 315
    degrees (203 of the 465 devices are the seven dividers). A nodeset from the nominal run
    could shorten the operating point, at most 4 % of a run, for one more deck a frequency; the
    30 seeds' source tables take about 2 % (51 s a wire). Neither is worth a change whose
    effect the machine's noise (up to 40 % between runs of one deck) would hide. Not run: the
    whole bench, since nothing changed.

25. The pumpmm bench with the PFD seeded (design review T8). Applied, at a CPU cost. Each seed now
    also offsets the PFD and its two flip-flops and runs one 0.52 ns PFD transient (section "The
    pumpmm bench"), which replaces the 14 ns nominal PFD run. `benches/command.sh pumpmm ss` on
    e3f3b37 took 344.5 CPU s: overlap 69.46 ps, offset 3.211 ps (seed 21), coarse 2.5394 % rms and
    4.7320 % worst, fine 16.9282 %. On 66dd19d it took 526.1 CPU s: overlap 68.87 ps, offset 8.836
    ps (seed 16), the pumps alone 3.184 ps, coarse and fine as before. The PFD's up - dn at zero
    skew is -1.974 ps on the nominal circuit and -2.56 ps mean, 3.47 ps at one sigma and -9.134 ps
    worst (seed 16) over the seeds. At tt (same command, 520.2 CPU s): overlap 53.43 ps, offset
    5.908 ps (seed 18), pumps alone 2.810 ps, coarse 2.4812 % rms, PFD up - dn -1.137 ps nominal,
    -1.52 ps mean and 2.45 ps at one sigma. At ff (522.3 CPU s): overlap 43.65 ps, offset 4.581 ps
    (seed 18), pumps alone 2.593 ps, coarse 2.8519 % rms, PFD up - dn -0.983 ps nominal, -1.28 ps
    mean and 1.74 ps at one sigma. The CPU is the 31 PFD transients, about 13 s each at ss: 4197
    equations, with about 480 BSIM-CMG devices loaded at every 1 ps step. Tried and not kept, on one
    seed at tt: a 2 or 5 ps maximum step moved up - dn by 0.26 and 0.72 ps from the 1 ps step (0.5
    ps moved it 0.10 ps); without the lock detector the transient cost half, but the lock detector's
    unequal load on ref, fb, up and dn moved up - dn by 1.56 ps (the pin skew went from -0.97 ps to
    0); an operating point in place of the supply ramp was not found (Newton fails on the kit
    buffers). A 1.2 ns transient with two aligned edges gave up - dn within 0.05 ps of this bench's
    one edge (tt). At ss the nominal circuit's -1.97 ps compares with -1.41 and -1.10 ps in the two
    aligned cycles of the 14 ns PFD deck (pin skew subtracted), so at ss this bench may read the
    offset up to 0.9 ps high. A second aligned edge 0.5 ns later (-1.90 ps) and the bias preset at
    its ss operating point (-2.01 ps) each moved the nominal figure by under 0.1 ps, so the short
    start is not the cause, and the cause was not found.
26. src_supply at a 2 ps step (125 a cycle at 4 GHz) with five saved vectors. Applied at tt and ss.
    `benches/command.sh block ss src_supply` on e3f3b37 took 371.0 CPU s: band 12, 3.92756 GHz,
    551.642 uA, 0.134413 /V (source 0.0873612). On b65cb69 it took 213.9 CPU s: band 12, 3.92668
    GHz, 551.643 uA, 0.134538 /V (source 0.0873185). At 4 and 5 ps (scratch runs of the deck at ss)
    the ring stalled after its snapshot: the search picked bands 17 and 31 and the tone run gave no
    figure. At ff -40 C the 2 ps step failed (timestep too small at the bias's node a as the ring
    starts) with the bits quiet or buffered, where e3f3b37's 1 ps ran, so c0c9bd8 keeps 1 ps at ff.
    The deck picks it from the supply (0.735 V). At ff 1.5 ps stalled the ring as 4 and 5 ps did
    (the search picked band 23; scratch run), so ff stays at 1 ps: `benches/command.sh block ff
    src_supply` took 370.0 CPU s on e3f3b37 (band 5, 3.79067 GHz, 0.0855139 /V, source 0.0472424)
    and 471.0 CPU s on c0c9bd8 with the buffers of attempt 27, which makes ff the bench's slowest
    point.
27. src_supply with the band bits through kit buffers on the toned vdd (design review T7). Applied.
    `benches/command.sh block ss src_supply` on c95741a took 276.5 CPU s: band 12, 3.92694 GHz,
    0.143719 /V (source 0.108152), 6.8 % above quiet bits at the same step. On c0c9bd8 at ff: 471.0
    CPU s, band 5, 3.79082 GHz, 0.0912966 /V (source 0.0617798), against 0.0855139 /V (source
    0.0472424) with quiet bits on e3f3b37. At tt on c0c9bd8: 229.8 CPU s, band 9, 3.97593 GHz,
    0.101711 /V (source 0.0711767), against 345.5 CPU s and 0.0924653 /V (source 0.0484589) with
    quiet bits at 1 ps on e3f3b37: the buffered bits raise the ring's figure 10 % and the source's
    47 % at tt. The slow start that the deck's old comment named did not show: a 5 ns check at ss
    took the same 2508 steps and 8163 Newton iterations with and without the buffers, and the
    buffers' 30 devices added about a quarter to the load time. The planted fault
    vco_src_hold_caps_to_vss, on a patched copy of c0c9bd8, `benches/command.sh block tt
    src_supply`: 7.208 /V against 0.2 /V, so it is still caught (237.6 CPU s); at ff on the same
    copy, 6.46805 /V (475.2 CPU s). An earlier try of the fault at ff on c95741a stopped on the 2 ps
    step of attempt 26.
28. pump_start at a 2 ns maximum step with six saved vectors. Applied. `TEMP=-40 benches/command.sh
    block ss pump_start` on e3f3b37 took 13.5 CPU s: t_start 991.2 ns (vq), up fine 489.1, up coarse
    494.0, nb 290.8 ns, vbp 0.395052 and 0.393506 V. On 4262622 it took 6.0 CPU s with every figure
    the same but nb at 290.7 ns. The other five points on 4262622: 688.4 ns at tt -40 and 125 C,
    991.2 at ss 125 C, 440.7 at ff -40 C and 440.6 at ff 125 C (5.4 to 7.0 CPU s each), as in the CI
    run of a32f926. A 5 ns step took 4.0 CPU s and moved vq to 991.1 ns; not taken.

33. The osc reduction's operating point. meas/osc took the zero of I_src - I_ring as a line
    between the source table's vr points, 25 mV apart, where the ring points lie 6 to 11 mV
    apart in vr; so the ring's bending load line was read as straight across about three of its
    points. Both curves are now lines between their own points and the zero is taken on the
    union of the two sets, which is exact for them. The same simulations (the before runs of item
    34, commit e3f3b37, schematic) reduced both ways:

    | figure | ff -40 C, wire 2: old / new | ss -40 C, wire 2: old / new |
    |---|---|---|
    | bands 3.6 / 4.0 / 4.4 GHz | 7 / 7 / 8, 7 / 7 / 7 | 8 / 8 / 7, 8 / 8 / 8 |
    | gain ratio | 10.100, 9.982 | 9.795, 9.988 |
    | Kc, Kf (MHz/V) | 5636.4 and 558.1, 5051.2 and 506.0 | 3667.1 and 374.4, 3400.0 and 340.4 |
    | check_err_pct | 1.64, 0.29 | 1.89, 0.39 |
    | span_steps_min | 6.18, 7.09 | 6.27, 7.13 |

    f_min and f_max are the same either way. Transients of the ring.sp chain at ff -40 C, wire 2,
    band 6 (band_4g0), with vc and then vf at mid-rail -25 and +25 mV (1 ps, 3.5 ns, 8 or 9
    periods; a hand deck from ring.sp) gave Kc 5045.0 MHz/V and Kf 503.3 MHz/V, ratio 10.024.
    The new reduction lies 0.1 and 0.5 % from them, the old one 11.7 and 10.9 % above. The two
    counts that moved hang on one band edge each that the old reduction put within 0.03 and
    0.15 % of 4.4 GHz: band 12 at vc 0.2 V at ff (4.3989 GHz old, 4.4287 new) and band 13 at
    0.5 V at ss (4.3934 old, 4.4206 new). Transients there (`benches/osc/edges.sh` on the after
    folders of item 34) run at 4.4306 and 4.4295 GHz, so the old counts were wrong by one band
    and the new ones right. The six deciding points of each run lie within 0.09 % (ff) and 0.21 %
    (ss) of their transients, none on the other side of its frequency. Every range row keeps
    seven or more bands.
34. Osc bench, rows run for signoff. benches/run.sh runs `benches/osc/run.sh DIR 1 rows`: the
    part-1 table (dc.sp) and ring points walked out from bands 8 and 10 at mid-rail until one
    runs below 3.6 and one above 4.4 GHz, each round's points predicted from the table and the
    ring's end segments. With the reduction of item 33 the counts and gains read only ring points
    between those two, so they are the same as from all eleven points; tests/meas/osc_test.sh
    checks that, and the range run fails when its points do not reach both ends. The whole-rail
    table (dcw.sp), the check points, f_min, f_max, span_steps_min and check_err_pct stay in the
    all run (the default, which benches/crossings.sh runs). Runs of `TEMP=-40 WIRE=2
    benches/command.sh osc ff` and `osc ss`, two at once, schematic, on e3f3b37 (before) and
    16ae1d9 (after):

    | point | bands 3.6 / 4.0 / 4.4 GHz | gain ratio | Kf (MHz/V) | ring points | CPU, wall |
    |---|---|---|---|---|---|
    | ff -40 C, wire 2, before | 7 / 7 / 8 | 10.100 | 558.1 | 11 and 3 checks | 551.8 s, 604 s |
    | ff -40 C, wire 2, after | 7 / 7 / 7 | 9.982 | 506.0 | 4 (bands 4 to 10) | 180.2 s, 181 s |
    | ss -40 C, wire 2, before | 8 / 8 / 7 | 9.795 | 374.4 | 11 and 3 checks | 394.5 s, 397 s |
    | ss -40 C, wire 2, after | 8 / 8 / 8 | 9.988 | 340.4 | 5 (bands 8 to 22) | 120.6 s, 121 s |

    The ring points that both runs share gave the same f, current and vr to the printed digits,
    and the after figures are those of the new reduction on the before runs' data (item 33), so
    every move in this table is the reduction's. Of the rest, dc.sp takes about 50 s and each
    ring point 30 s at 1 ps (ff -40 C) or 16 s at 2 ps. No point stopped at 2 ps. The range's two
    far ends, after the change only (same commit and command): ss 125 C, wire 2, ran bands 8 to
    22 (3.43 to 4.83 GHz) and gave 7 / 8 / 8 bands, gain ratio 9.992, in 116.1 CPU s; ff 125 C,
    wire 1, ran band 0 at mid-rail to band 10 (3.27 to 5.05 GHz) and gave 5 / 6 / 7 bands, gain
    ratio 9.920, in 170.5 CPU s. Not run: the other eight osc points after the change.
35. dc.sp with its vc columns cut to the two ends and those around mid-rail +-25 mV, as three
    sweeps a band: dropped. It took 85 and 113 s at ff and ss -40 C, wire 2, against 51 and 49 s
    for the one whole sweep in the after runs of item 34 on the same loaded machine, since each
    sweep starts again from vr = 0.2 V.
36. Model bench with the osc bench's table run. Both osc tables (the corner's and the one 50 K
    away) now run `benches/osc/run.sh DIR N table`: dcw.sp ahead of the first ring deck and the
    eleven ring points, without dc.sp or the three check points, which no model record reads;
    tune.dat, the tuning curves' data, is tune3.dat at vf = mid-rail. The table 50 K away takes the
    osc bench's own step (2 ps with a 1 ps repeat, 1 ps below 25 C at tt and ff), because only the
    drift rows read it; the corner's table stays at 1 ps for the ISF's operating point (item 10).
    With the reduction of item 33 the tables move: at tt, on the before run's own simulations,
    tune3.dat moves by 0.35 % on average and 1.26 % at most (band 1, vc 0.40 V, vf 0.25 V), and
    the 4.0 GHz point from 0.362599 to 0.356925 V. The ISF run at that point then runs at
    4.00355 GHz against 4.02516 GHz before, so the new table puts 4.0 GHz 0.09 % off against
    0.63 %. The model's Kf at 3.6, 4.0 and 4.4 GHz goes from 376.7, 386.3 and 312.6 MHz/V to
    396.2, 364.9 and 348.4 MHz/V, now falling steadily with f as the ring's f(I) bends. Runs of
    `MODEL_JOBS=3 benches/command.sh model CORNER` pinned to two cores (`taskset -c 6,7`, three
    runs sharing them), schematic, on e3f3b37 (before) and 5505b92 (after):

    | figure | tt before | tt after | ff -40 C before | ff -40 C after |
    |---|---|---|---|---|
    | lock_us, worst of 225, 250, 275 MHz | 4.138 | 4.213 | 4.164 | 4.213 |
    | bw_min_mhz, bw_max_mhz | 6.188, 7.448 | 6.891, 7.83 | 8.802, 11.15 | 9.946, 11.28 |
    | pm_min_deg | 77.67 | 77.31 | 74.76 | 74.68 |
    | drift: held, searches | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
    | drift_err_max_ps, drift_vc_margin_v | 0.9555, 0.1091 | 0.9884, 0.1036 | 0.7335, 0.1008 | 0.7111, 0.1414 |
    | isf_f_ghz, isf_p0_rms, isf_p0_dc | 4.02516, 0.02799, 0.01983 | 4.00355, 0.02357, 0.01401 | 4.02826, 0.02524, 0.01347 | 4.00078, 0.02429, 0.01398 |
    | rj_ps | 2.328 | 2.296 | 2.040 | 2.006 |
    | CPU, wall | 1654 s, 1025 s | 1363 s, 711 s | 1995 s, 1152 s | 1685 s, 953 s |

    The before runs give the figures of item 10. At tt the same model steps on the before run's
    simulations with only the new reduction give lock 4.213 us, bandwidth 6.891 and 7.83 MHz,
    margin 77.31 deg, drift error 0.9883 ps and vc margin 0.1034 V, so every move of the model's
    rows there is the reduction's, and the 2 ps table at 75 C moved the drift figures by 0.0001
    ps and 0.2 mV. At ff the cold start at 225 MHz now ends in band 4 against 5 before, which
    moves the drift's vc margin there from 0.1008 to 0.1421 V; the lowest bandwidth rises from
    8.802 to 9.946 MHz with Kf at 4.4 GHz, as at tt. The ISF runs land 0.02 % from 4.0 GHz at ff
    against 0.71 % before. At tt the p0 ISF moved by 16 % (rms) and 29 % (mean) for a 0.5 %
    shift of the run's frequency, more than the ISF itself should change. A likely cause is its
    sampling: with the kicks 4.64 cycles apart in these runs, such a shift slides the 20 kick
    phases by up to half a cycle, and 20 places a cycle resolve an ISF with eightfold ripple only
    coarsely. The
    random jitter moved 1.4 % (the ring's share 1.263 to 1.092 ps, the source's 1.848 to
    1.905 ps). Where the time goes now, from the files' times in the after run at tt (three runs
    sharing two cores): the corner's osc table and the block decks 5.2 minutes side by side, then
    the two ISF runs 6 minutes, beside the table at 75 C (dcw.sp 96 s, then a ring point every 20
    to 30 s at 2 ps). The ISF runs (26.7 ns each at 1 ps) are now the longest part and set the
    bench's length. At ss 125 C, after only (same commit and command; the fresh-clone CI run of
    a32f926 in brackets): lock 5.427 us (5.08), bandwidth 4.413 and 5.419 MHz (4.27 and 5.63),
    phase margin 78.99 deg (78.7), drift held with no search, 2.216 ps and 0.0793 V, rj 2.673 ps
    (2.57), 1243 CPU s and 656 s wall. The lowest bandwidth, nearest its 4 MHz limit, rose. Not
    run: the model bench before the change at ss, and any model run at four runs at once.
37. ISF kicks 3.64 cycles apart (0.91 ns) against 4.64 (1.16 ns) in benches/noise/run.sh. The
    fraction of a cycle between kicks stays 0.64, so the 20 kicks fall at the same places of the
    cycle, and each run takes 21.7 ns against 26.7 ns. Between two kicks three or four rising
    crossings remain, two or three after the one left out. Hand reruns of the two ISF decks with
    the new kicks in the folders of item 36's after runs (same band, vc and decks; the ring's
    .noise and the model's rj step rerun there on them), against those runs:

    | figure | tt: 4.64 / 3.64 cycles | ff -40 C: 4.64 / 3.64 cycles |
    |---|---|---|
    | isf_p0_rms, isf_p0_dc | 0.023572, 0.014015 / 0.023747, 0.014072 | 0.024293, 0.013984 / 0.024123, 0.013949 |
    | isf_vr_rms | 0.028982 / 0.028966 | 0.029715 / 0.029688 |
    | rj_ring_ps, rj_ps | 1.092, 2.2964 / 1.100, 2.2993 | 0.9533, 2.0063 / 0.9477, 2.0022 |

    The p0 ISF moves by 0.7 % and the random jitter by 0.1 and 0.2 %, no more than twice the
    kick charge moved the ISF (0.7 to 1.3 %, section "Random jitter estimate"). Each pair of
    runs took 202 s (tt) and 220 s (ff) of wall side by side, against about 6 minutes for the
    26.7 ns runs beside a third run in item 36. The whole model bench on 0e51b62 at tt, run as in item 36, printed the
    figures of item 36's after run at tt but for the ISF's and rj, which are those of the hand
    rerun above (isf_p0 0.023747 and 0.014072, rj 2.29932 ps), in 1183 CPU s and 605 s wall
    against 1363 s and 711 s. Not run: the whole model bench on 0e51b62 at ff and ss.

41. Whole deck at ff at 2 ps, started with the ring already running: the fourth attempt at 2 ps,
    after three that eased the solver. A 1 ps run of the loop bench's p1 deck to 0.9 ns (ring
    running, divider in reset, reference low) wrote every node, and the same deck then started from
    those voltages (.ic on every node but the models' internal ones, uic) at 2 ps. It stopped at
    0.151 ns with "trouble with node xbref.n_m0_g", as from the cold start. Saving every node over
    the last 20 ps showed what fails: the dummy output e of tap buffer xt90, loaded only by its own
    drains and 0.15 fF of wire, swung 0.44 V within one step and overshot vdd, and the next solution
    put e at 8 V and the tap's latch nodes at 1 to 4 V before the step collapsed. The node that
    ngspice names is not the one that fails. So the ring's start is not the cause: at ff -40 C the
    strongest devices switch nearly unloaded nodes (the taps' dummy outputs, the kit cells'
    parasitic nodes) within one 2 ps step, Newton takes 10 to 36 iterations a point against 3.3 at
    1 ps, and the step collapses. From the same start at 2 ps, xmu = 0.45 stopped at 80 ps (at
    xt0.e), gear at 0.31 ns, and rshunt = 1e9 or 1e12 ohm and cshunt = 1e-18 F by 0.15 ns; 1.5 ps
    from the cold start stopped at 0.80 ns. Two settings ran a 2 ns test: chgtol = 1e-16 at 2 ps
    (the step control then sees the femtofarad nodes) took 75 CPU s and 1.5 ps from the running
    start 71 s, against 85 s at 1 ps (one run each, machine loaded 10 to 11 on 8 cores). That is
    12 to 16 % less, too little for a step that may still stop later in a 45 ns deck, so the ff
    decks stay at 1 ps. A real load on the taps' dummy outputs would change the tap buffer, a
    circuit of every bench; it was not tried here. Hand runs on the decks of commit e3f3b37
    (schematic).
42. Loop bench: p1 and p4 as one run. p4 was p1's deck and presets run on to 14 ns for the flatness,
    beside p1 itself. Now p4 alone runs, stops at 8 ns to write p1.dat (ngspice's stop, wrdata and
    resume; the bench waits for the file) and goes on to 14 ns, so the fit starts as early as before
    and one 8 ns whole deck goes. The data to 8 ns are the same as a run that ends there: in the
    before run p4's first 8044 rows matched p1's byte for byte, and after the change p1.dat's last
    row (8.0 ns) is the old p1's to every digit. At ff -40 C (`benches/command.sh loop ff`,
    schematic, before on commit e3f3b37 and after on 02876c0) every figure that both runs printed is
    the same to its last digit: band 7 (bits 1 1 1 0 0) at vc 0.33007 V, f 3.999645 GHz, Kc 4.750800
    GHz/V, Kf 499.6621 MHz/V, vc_lock 0.330145 V, divider delay 134.1854 ps, release margin 89.63
    ps, flat_pct 0.0262 over 3 windows. The settling runs and the whole deck are built from those
    same inputs, so their decks are unchanged. p1's run takes about 6.2 CPU minutes (the supply
    bench's p1, the same deck 1.1 mV away in vc) and p4 with the split took 10.4, against 5.9 and
    6.0 for p2 and p3 beside it. Neither run reached its end: the before run's whole deck lost its
    folder when the after run started in the same one (it was stopped at 29.0 CPU minutes), and the
    after run was stopped in its settling runs to give the supply runs of attempt 43 the cores (load
    14 on 8). So cpu_s and the later figures of this commit are not measured here. They are the
    before run's (kick 157.663 ps, residual 15.5752 ps, agree_phase_pct 4.44075, agree_freq_pct
    1.68959, freq_step_mhz 135.762), and for the whole deck those of the CI run of a32f926, whose
    decks are unchanged (tr_edges 10, tr_sign 1 with the error from 30.0 to 4.7 ps). The cut is 8 ns
    of the loop bench's 87 ns of whole deck (start, p1 to p4 and the ten cycles), about 6 CPU
    minutes at ff and less at tt and ss, where the step is 2 ps.
43. Supply bench: the band bits through kit buffers (BUFx2) on the tone-carrying vdd, as the logic
    drives them (design review T7), in place of quiet sources through 1 kohm. The oscillator-alone
    runs and the fit keep the quiet bits, since there vdd carries no tone. At ff -40 C
    (`benches/command.sh supply ff`, schematic, before on commit e3f3b37 and after on 02876c0; both
    runs picked band 7 at vc 0.33116 V and fit the lock point at 0.330137 V):

    | figure | before | after |
    |---|---|---|
    | sj_pp_ps (supply jitter, 10 mV pp at 100 MHz) | 1.2286 | 1.0808 |
    | spur_dbc (reference spur) | -53.70 | -53.23 |
    | power_mw | 2.0666 | 2.0666 |
    | error_pp_ps | 2.2432 | 2.1987 |
    | f_out_ghz | 3.999525 | 3.999579 |
    | lock_edges, lock_err_first_ps, lock_err_last_ps | 10, 1.080, 2.398 | 10, 1.511, 2.502 |
    | cpu_s, wall_s | 3723.5, 4074 | 3662.3, 3462 |

    The buffered bits lowered the supply jitter by 0.148 ps pp (12 %) and raised the reference spur
    by 0.47 dB, with power the same to 0.1 uW. The deck is deterministic, so the move is the
    change's own, but it mixes two effects: the tone that the three high bits (bits 0 to 2 of band
    7) now carry on the source's switch gates, and a different start, since the bits now rise
    through the buffers instead of through 1 kohm (the first compared error moved from 1.080 to
    1.511 ps). The review's reading was of the source's current alone at tt (0.047 against 0.076
    /V), not of the loop in lock. A run with the same buffers on a quiet vdd would part the two
    effects; it was not made. The supply deck took 34.9 against 36.3 CPU minutes, within the load's
    spread. Not run: tt and ss, and the srcsupply bench's deck, which T7 also names and which is not
    this bench's.
44. Band search at the far temperature points (design review T11). At ss -40 C the probe's operating
    point was NaN at band 29 (and at 26 and 27 in single runs) with any hold of the latches or the
    ring. Found by taking blocks out: the oscillator with its taps alone converged, and adding the
    three dummy dividers (held in reset) failed, with or without their latch holds. Holding each
    divider's stack nodes (x, r1, y, r3 and w, which no conducting device sets in the held state, so
    that only leakage fixes them, least of all at ss -40 C) cured it. A probe that finds no
    operating point is now run again with those held as well (benches/osc/lockpoint.sh sets the
    extra holds; benches/quad/lib.sh adds them only on that failure, before the ring hold and the 1
    ps rerun, so the quad bench's own decks and every run that converges are as before). Hand runs
    of `benches/osc/lockpoint.sh` for 3.6, 4.0 and 4.4 GHz on commit 419964a (schematic, one run at
    a time): at ss -40 C probe29 and round 1's band 11 needed the holds, and the search picked bands
    11, 14 and 17 (4.0004 GHz at band 14, vc 0.33532 V) in two rounds; at ff 125 C (1 ps) no run
    needed them, bands 2, 4 and 6 (vc 0.34696, 0.35078, 0.36306 V); at tt -40 C probe29 needed them
    too, every run stopped at 2 ps and was run again at 1 ps, and the search picked bands 7, 10 and
    12 (vc 0.36747, 0.34409, 0.36664 V). Since the ring decks stop at 2 ps at tt -40 C as at ff -40
    C, a loop bench there would need the 1 ps step, which benches/run.sh sets by the corner's name
    (ff) alone; at ss -40 C no run stopped at 2 ps. At tt 125 C no run needed the holds or 1 ps, and
    the search picked bands 5, 8 and 11 (vc 0.35167, 0.33821, 0.33802 V). With ss 125 C and ff -40 C
    from CI, the search has now found every probe's operating point at all six temperature points
    (tt, ss and ff at -40 and 125 C). `make loop-corners` runs the loop bench at ss -40 C and
    ff 125 C (outside CI). It ran to its end on commit 8811b70 (65 minutes of wall time, 7369 CPU
    s for both benches, beside other runs); its figures were kept only in the machine's temporary
    folder, which did not survive, so they are not on record and the target is to be run again.
45. Where the ff loop and supply benches' CPU goes (each ngspice run's CPU time sampled every 5 s
    from the runs of attempts 42 and 43, machine loaded 6 to 14 on 8 cores):

    | part | loop bench | supply bench |
    |---|---|---|
    | band search: source table and ring runs (nine; five for the supply's one target) | 8.8 | 5.5 |
    | operating points, start (1.5 ns whole deck) | 1.1 | 1.1 |
    | p1, p2, p3 (8 ns whole deck each) | 6.2, 5.9, 6.0 | 6.2, 6.2, 6.2 |
    | p4 (14 ns whole deck; with p1 inside it after attempt 42) | 10.4 | |
    | model parameters (params.sh: pfd 2.4, div 0.7, pump start 0.3) | 3.5 | |
    | settle: kick, 136 ns, behavioural oscillator, 3 ps | 13.3 | |
    | settlef: frequency step, 166 ns, behavioural oscillator, 2 ps | 26.1 | |
    | tr: ten cycles, 47 ns whole deck | over 29.0 (stopped) | |
    | supply: 44 ns whole deck | | 36.3 |

    CPU minutes per ngspice run. The ten-cycle deck, the supply deck and the two settling runs
    are most of each bench, and each is a figure's own run at the step that its corner needs, so
    none was cut. At ff the settling runs keep the steps that their own stops set (4 ps stopped
    at the pumps' first pulse, 3 ps the frequency step at 119 ns). One further cut is
    open: the supply bench reads no figure from p3 (its lock point and placement are at vf0, where
    p3's term is zero), but the fit uses p3's release for the divider's delay when it lies
    farthest from a clk45 edge, so dropping p3 there moves the placement; it needs a fit of two
    runs and its own before and after, not done here. Not measured: the same parts at tt and ss.


46. The order and priority of the CI's bench jobs. A signoff run of this configuration with every
    bench's command replaced by a 6 s sleep (a scratch copy outside the project, run by hand)
    showed that signoff runs at most eight bench jobs at once, one bench at one corner and
    temperature point each, queued in the order in which the rows first name the benches: osc
    (12 jobs), quad (2), model (3), loop (3), supply (3), logic, flow, ringstart (6), lockdet
    (3), div2 (3), pumpstart (6), pumpmm (3) and srcsupply (3). The fault check follows the rows
    and reruns its benches at every corner. So the ff loop bench is the 20th job and the ff
    supply bench the 23rd, and each waits for a slot behind the osc, quad and model jobs, whose
    own runs (three or four at once a job) then share the cores with it. Every bench now runs
    its ngspice at a lower priority than the critical path: nice 10 for every bench but loop and
    supply, nice 5 for loop and supply at tt and ss, and nice 0 for loop and supply at ff
    (benches/lib.sh, benches/run.sh). The osc jobs, first in the queue, were cut to about a third
    (item 34). The fresh-clone CI run of 52845db (empty HOME, SIGNOFF OPEN with pump_offset on
    the pending list, every other row met and all four faults caught) measured each bench's CPU
    (cpu_s) and replaces the per-bench figures estimated in the items above. Its table is in the
    README, section CI time (`make ci-time`). In CPU minutes: loop 221 (tt 61, ss 64, ff 96),
    supply 106 (29, 28, 49), quad 83, model 58, ringstart 40, pumpmm 22, osc 28, flow 15,
    lockdet 14, srcsupply 13, div2 10, pumpstart 0.6 and logic 0.05, 701 for the rows and the
    fault check together (the fault check 90: the model bench 60, srcsupply 15, the flow 15).
    The whole .ci/run took 706 CPU minutes and 99 minutes of wall time, against 670 and 116 to
    125 minutes before this round. The wall time fell by the osc jobs' cut (the queue's first
    twelve jobs ended at 7 minutes) and the fault check's shorter model bench (15 against 16
    minutes), but the priorities went wrong in one place: the model jobs at nice 10 beside the
    loop benches at nice 0 and 5 took 37 to 39 minutes for 18 to 21 CPU minutes each, and they
    hold three of the eight slots ahead of the supply bench in the queue. So the ff supply bench
    started at 40 minutes, not about 12, and set the rows' end at 81 minutes (49 CPU minutes in
    41 minutes of wall). The ff loop bench, started at 5 minutes at nice 0, took 39 minutes
    (96 CPU minutes, against 73 alone on an idle machine: CPU time itself grows on a loaded
    machine, so the total did not fall although every cut bench took less). Next: the benches
    ahead of the supply bench in the queue (quad, model) must not be starved by it, since their
    slots decide when it starts; the model bench at the loop's own priority would free them by
    about 12 minutes.

    The rows of that run beside those of the CI run of a32f926 (README, Results): the loop,
    quad, pumpstart, div2, lockdet, ringstart and flow rows and the coarse pump's rms give the
    same figures to their printed digits. The rows that moved, each by a change of this round:
    the model's lock time, bandwidth, phase margin, drift and random jitter through the osc
    reduction's exact operating point (items 33 and 36: bandwidth_low 6.19, 4.27, 8.80 to 6.89,
    4.41, 9.95 MHz, the table's 4.0 GHz point 5.7 mV lower in vc at tt); the gain ratio (9.80 to
    10.10 before, 9.92 to 9.99 now) and the ff 125 C count for 4.0 GHz (6 now, as tt 125 C was)
    by the same reduction; the supply jitter (1.33, 1.44, 1.23 to 1.13, 1.27, 1.08 ps) and the
    reference spur by the buffered band bits (item 43); the source's rejection (0.092, 0.134,
    0.086 to 0.102, 0.144, 0.091 /V) by the same (item 27); and pump_offset (2.84, 3.21, 2.63 to
    5.91, 8.84, 4.58 ps) by the seeded PFD (item 25), which leaves it unmet at tt and ss.

47. Tap buffer: a dummy lane on the dummy output, and the whole ff decks at 2 ps (the fifth
    attempt at 2 ps, the first to change the circuit instead of the solver). Item 41 found the
    first node to fail: the dummy output e of a tap buffer, loaded by its own drains and 0.15 fF,
    swinging 0.44 V in one 2 ps step. e now carries a 20 fF dummy lane like the real output's
    (circuits/tapbuf.sp, Cde; section "vco_ring, tapbuf"), which also gives the two second-stage
    nodes u and w the same Miller load. With it the loop bench's p1 deck of the CI run of 52845db
    at ff -40 C ran its 8 ns at 2 ps (211 CPU s, against about 6.2 CPU minutes at 1 ps in item
    45), and so did its 1.5 ns start deck (43 CPU s). No other deck stopped after that, so no
    other node needed a change: the band search's ring runs, the start deck, p1 to p4, the
    ten-cycle deck and the supply deck all ran at 2 ps in the bench runs of items 48 and 49, and
    benches/run.sh no longer sets 1 ps at ff. The osc bench's ring deck (ring.sp, two points of
    the ff -40 C job of the CI run, by hand with the new tap buffer) also ran at 2 ps, in 31 CPU
    s; that bench still sets 1 ps below 25 C. The tap buffer is in every bench with the
    oscillator. Before (commit ac5f673) and after (commit bce33e7), `benches/command.sh osc tt`
    and `benches/command.sh block CORNER tap_duty`, schematic:

    | figure | before | after |
    |---|---|---|
    | osc tt 25 C: bands 3.6 / 4.0 / 4.4 GHz, gain ratio, band_4g0 | 7 / 7 / 8, 10.000, 9 | 7 / 7 / 8, 10.000, 9 |
    | osc tt 25 C: Kc, Kf (MHz/V), runs_fine_step | 3790.3, 379.0, 0 | 3790.4, 379.0, 0 |
    | tap duty tt 25 C: duty min to max (%), third current | 50.198 to 50.257 | 50.195 to 50.254 |
    | tap duty tt 25 C: quad error (deg), three currents | 0.137, 0.148, 0.157 | 0.136, 0.147, 0.156 |
    | tap duty ff -40 C: duty min to max (%), first current | 50.046 to 50.598 | 50.039 to 50.592 |
    | tap duty ff -40 C: quad error (deg), three currents | 0.623, 0.597, 0.565 | 0.622, 0.598, 0.565 |
    | CPU s: osc tt, tap duty tt, tap duty ff | 92.7, 313.9, 333.6 | 76.5, 286.4, 330.9 |

    The ring's frequency at each bench current is the same to its printed digit, duty moves by
    0.003 to 0.007 % and the quadrature error by 0.001 deg, against the tap's own 0.1 to 0.6 deg
    and the bench's 46 to 54 % rows. The quad bench (its own decks at tt, not run here) should
    move by as little, duty within about 0.01 % and the quadrature error within about 0.01 deg
    of its last figures (3.358 deg, 49.656 to 51.237 %). The taps draw about
    0.28 mW more at 4 GHz (eight times 20 fF x cfac at vdd squared times f), which the supply
    bench's power shows (item 48). The tap duty bench's currents give 1.6 to 2.3 GHz on this
    ring, not the 3.6 to 4.4 GHz its comments name; they are set in its deck, which is another
    bench's.

48. Supply bench at ff -40 C with every whole deck at 2 ps (item 47's tap buffer). Before: the
    CI run of 52845db (same decks at 1 ps, its job at nice 0 beside the other benches). After:
    `benches/command.sh supply ff` on commit bce33e7 with the runs of items 47 and 50 beside it
    (two at most; load 5 to 9 on 8 cores), schematic:

    | figure | before (1 ps) | after (2 ps) |
    |---|---|---|
    | band search: band, vc for 4.0 GHz | 7, 0.33116 V | 7, 0.33124 V |
    | probes at bands 2, 15, 29 (GHz) | 3.0184, 5.4956, 7.3412 | 3.0183, 5.4936, 7.3366 |
    | osc_f_hz, osc_kc_hz_per_v | 4.004867e9, 4.757060e9 | 4.004919e9, 4.759753e9 |
    | osc_vc_lock, osc_div_delay_s | 0.330137, 134.21 ps | 0.330207, 134.86 ps |
    | sj_pp_ps (supply jitter) | 1.0808 | 1.0736 |
    | spur_dbc | -53.23 | -53.36 |
    | power_mw | 2.0666 | 2.3506 |
    | f_out_ghz, error_pp_ps | 3.999579, 2.1987 | 3.999581, 2.2008 |
    | lock_edges, lock_err_first_ps, lock_err_last_ps | 10, 1.511, 2.502 | 10, 1.566, 2.387 |
    | cpu_s, wall_s | 2967.8, 2325 | 1998.5, 1488 |

    No run stopped and none was repeated at 1 ps. The power rises by 0.284 mW, the eight dummy
    lanes' 8 x 16 fF x 0.735 V squared x 4 GHz (0.277 mW). The supply jitter falls by 0.007 ps
    (0.7 %) and the spur by 0.13 dB, both far inside their rows (10 ps, -30 dBc) and well below
    the 0.148 ps and 0.47 dB that the band bits' buffers moved them (item 43). They mix the
    step (item 9 found 2 ps against 1 ps moves a ring's figures by up to 0.09 %) and the taps'
    larger current on the toned supply. To part them, the after run's supply deck (new tap
    buffer, same placement) was run again at 1 ps by hand (`ngspice -b` in a copy of its folder,
    the bench's own supply and loopprep reads; 1863 CPU s): sj_pp_ps 1.0990, spur_dbc -55.02,
    power_mw 2.3492, f_out_ghz 3.999633, error_pp_ps 2.4807, lock errors 0.993 and 1.264 ps. So
    the taps' load alone moved the supply jitter from 1.0808 to 1.0990 ps (+1.7 %) and the spur
    from -53.23 to -55.02 dBc, and the step from 1 to 2 ps moved them back by 0.025 ps (2.3 %)
    and 1.66 dB. The spur, about 55 dB under the carrier, is the figure most sensitive to the
    step; both steps leave it over 18 dB inside its row, and tt and ss have run this deck at
    2 ps throughout. Wall time by part: band search 2.4 minutes,
    operating points and start 0.8, p1 to p3 3.6, the supply deck 17.9 (about 31 at 1 ps in the
    CI run).

49. Loop bench at ff -40 C with every whole deck at 2 ps (item 47). Before: the CI run of
    52845db (1 ps). After: `benches/command.sh loop ff` on commit 6bab7d7 (whose supply change,
    item 51, leaves the loop bench's decks as they were), alone but for other helpers' runs
    (load 6 to 10 on 8 cores), schematic:

    | figure | before (1 ps) | after (2 ps) |
    |---|---|---|
    | band search: bands and vc for 3.6 / 4.0 / 4.4 GHz | 5 / 7 / 9 at 0.33300 / 0.33007 / 0.33297 V | 5 / 7 / 9 at 0.33301 / 0.33014 / 0.33317 V |
    | osc_f_hz, osc_kc_hz_per_v, osc_kf_hz_per_v | 3.999645e9, 4.750800e9, 4.996621e8 | 3.999581e9, 4.755411e9, 5.002504e8 |
    | osc_vc_lock, osc_div_delay_s, osc_flat_pct | 0.330145, 134.19 ps, 0.0262 | 0.330228, 134.82 ps, 0.0231 |
    | kick_ps, residual_ps, settled, settle_ns | 157.663, 15.5752, 1, 32 | 157.812, 15.5707, 1, 32 |
    | freq_kick_ps, freq_residual_ps, freq_settled | 170.03, 1084.01, 0 | 169.963, 1080.5, 0 |
    | agree_phase_pct, agree_freq_pct, freq_step_mhz | 4.44075, 1.68959, 135.762 | 4.43736, 1.69213, 135.556 |
    | power_mw (ten-cycle deck) | 2.0739 | 2.3585 |
    | tr_edges, tr_err_first_ps, tr_err_last_ps, tr_vf_move_mv | 10, 29.990, 4.706, 7.366 | 10, 30.007, 4.361, 7.266 |
    | cpu_s, wall_s | 5771.2, 2359 | 4535.5, 1778 |

    No run stopped and none was repeated at 1 ps. CPU minutes by run (sampled every 5 s): tr
    17.2 (over 29.0 at 1 ps, item 45), p4 6.1 (10.4), settle 12.7 and settlef 22.0 (their steps
    unchanged, 13.3 and 26.1). Wall time by part: band search 2.5 minutes, operating points and
    start 0.8, p1's 8 ns inside p4 3.6, then the settling runs and the ten-cycle deck side by
    side, the ten-cycle deck ending after 18.2 minutes and the frequency step after 23.0. So the
    frequency-step settling run (2 ps, behavioural oscillator) is now this bench's critical path,
    and item 50 did not shorten it. The oscillator's fitted gains move by 0.1 % (Kc 0.10 %, Kf
    0.12 %), about what 2 ps against 1 ps moved the ring's figures in item 9 (up to 0.09 %), with
    the taps' load added. The settling figures follow by 0.3 % or less (freq_residual_ps 0.3 %,
    the kick and the agreements 0.1 to 0.2 %), and the frequency step stays unsettled at ff in
    both runs (freq_settled 0). The ten-cycle deck's last error moves from 4.71 to 4.36 ps,
    against a 30 ps start and the 100 ps lock window: it starts 0.08 mV higher in vc, at another
    step, and its taps draw 0.28 mW more, which the power shows.

50. The settling runs at ff at the tt step (4 ps). They have no tap buffer (the behavioural
    oscillator and divider stand in for dolmen_osc), so item 47 cannot reach them. The kick run
    of the CI run of 52845db at ff (settle.sp, 136 ns) at a 4 ps maximum step stopped at
    10.10 ns, where ngspice names the bench's reference buffer (xbref.n_m0_s). Saving every node
    from 9.9 ns showed the PFD's up and upb switching by 0.33 V a step at the pumps' first pulse,
    and no node swinging past the rails. That is the PFD driving the pumps' switch gates, not an unloaded
    node, so no sound load change was found in the time left, and the settling runs keep 3 ps
    (kick) and 2 ps (frequency step) at ff. Hand run (`ngspice -b`, schematic) in a copy of that
    run's folder.

51. Supply bench: the fit on two oscillator runs (item 45's open cut). The bench's lock point
    and placement are at vf0, where the third run's (p3, vf moved) term is zero, so it gave only
    kf, which the bench never reads, and a third release for the divider's delay. The delay is
    read from the run whose release lies farthest from a clk45 edge, and in all six loop and
    supply jobs of the CI run of 52845db and in item 48 that run was p1 or p2: `loopprep fit` on
    their p1 and p2 alone gives the same f, Kc, vc_lock, divider delay and release margin to
    every printed digit (margins 86 to 116 ps). Releases 80 ps apart, as p1's and p2's are,
    leave one of them at least 40 ps from a clk45 edge at 4 GHz, and the fit still fails when
    fdiv's first rise is not 16 edges after release. So the supply bench now runs p1 and p2 only
    (benches/run.sh; loopprep fit and place take P3 as optional, and place without it requires
    vf at P1's). The loop bench keeps all three, for kf. Before: item 48's after run (commit
    bce33e7). After: `benches/command.sh supply ff` on commit 6bab7d7, schematic. The placement
    (reference at 2.556355 ns, pump_en at 2.618882 ns, divider release at 2.579260 ns) and the
    supply deck are the same, and so is every figure to its last digit (sj_pp_ps 1.0736,
    spur_dbc -53.36, power_mw 2.3506, f_out_ghz 3.999581, error_pp_ps 2.2008, lock_edges 10,
    lock errors 1.566 and 2.387 ps; f, Kc, vc_lock, divider delay and release margin as in item
    48). CPU 1829.3 against 1998.5 s; wall 1557 against 1488 s, with item 48's 1 ps supply deck
    running beside it (load 7 to 10). p3 was one 8 ns whole deck at 2 ps beside p1 and p2, about
    3 CPU minutes, and not on the bench's critical path, so it saves CPU and no wall time.

52. benches/osc/lockpoint.sh built the latch holds and the stack holds in two loops over the
    same seven dividers; one loop now builds both. The two strings, built by the old and new
    lines with vdd at 0.735 V, are the same byte for byte (same md5), so the band search's decks
    are unchanged; the band searches of items 48, 49 and 51 ran on it (commit ac5f673).

53. The settling runs' fallback. A settling run that stops is run again at finer steps. Its
    last fallback was the ring's step, so with item 47 it became 2 ps at ff too, and a stop at
    2 ps would have been repeated at 2 ps. Each run now falls back to 2 ps and then 1 ps, each
    step once, at every corner (at tt and ss the list was 4, 2 and again 2 ps). No settling run
    stopped in the runs of item 49 or of this item, so the decks are those of item 49.
    `benches/command.sh loop ff` on commit 8646f95 (schematic) printed item 49's figures to their
    last digit through the band search, the fit and the kick's settling run (band 7 at vc
    0.33014 V, vc_lock 0.330228, kick 157.812 ps, residual 15.5707 ps, tr_rerun 0), with no stop
    in any run, and so did its frequency step and ten-cycle deck (tr_err_last_ps 4.361,
    freq_residual_ps 1080.5). cpu_s 4893.6, wall_s 1943, against 4535.5 and 1778 in item 49, on
    a machine loaded more (cpu_ratio, a ratio of CPU times, 220446 against 186412).

55. Where the model bench's CPU goes. Each ngspice run of `MODEL_JOBS=3 benches/command.sh model
    tt` timed on its own (user and system CPU by /usr/bin/time), on commit 4dc21c7, whose decks are
    those of the CI run of 52845db (schematic, machine loaded 2 to 6 on 8 cores):

    | part | CPU (s) |
    |---|---|
    | PFD deck (pfd.sp, 8.8 ns at 2 ps) | 143.9 |
    | divider deck (div.sp, 10 ns at 2 ps) | 45.2 |
    | pump start-up, lf.sp, pump_iv.sp | 15.9 |
    | osc table at 25 C: dcw.sp | 74.0 |
    | osc table at 25 C: eleven ring points at 1 ps (31.7 ns) | 304.2 |
    | at 75 C: pump_iv.sp, dcw.sp | 52.8 |
    | at 75 C: eleven ring points at 2 ps | 160.3 |
    | ISF runs, p0 and vr (21.7 ns each at 1 ps) | 368.4 |
    | .noise decks (ring, source, pumps, filter, refbuf) | 19.8 |
    | sum | 1184.4 |

    The run's own end failed: benches/osc/run.sh was edited while the table at 75 C ran from it,
    and bash read on from the wrong place. Every deck above had ended by then. The figures before
    are those of the CI run of 52845db (1123.6 CPU s at tt there).
56. dcw.sp as one sweep of one source. Applied. The deck ran 64 dc commands (one a band and
    control) and 12 for the rail checks, each starting from zero through gmin stepping. Now one
    swept source x sets vr, band and grid step through behavioural sources, each step of x moving
    one of them by one step, back and forth, so every point starts from its neighbour: 15 starts in
    place of 76. Side by side at ff -40 C (scratch copies of the after run's folder of item 61)
    the old deck took 75.8 CPU s and the new one 49.4. Three tries on the way were not taken. A
    nested sweep, the band on one source as in the quad bench's source table, took 70.8 against
    74.0 CPU s with 69 starts, since ngspice starts again at every step of an outer sweep. A vr
    sweep cut to 0.15 to 0.55 V gave every one of the CI run's six model tables (tt, ss and ff at
    the corner and 50 K away) byte for byte the same tune3.dat, but took 49.0 against 48.0 CPU s,
    since the starts and not the points were the cost. A first one-sweep deck whose sources read
    each other's nodes stopped at its first vr step, where the Newton step saw a stale band, so
    every source now reads x alone. meas/osc now fails on a table point with no crossing inside
    the vr sweep, where it wrote f = 0 (no table of that CI run held f = 0). The new path moves the
    source's currents within the solver's tolerance, since each point starts from a different
    neighbour: at tt by 2.3e-5 on average and at most 0.17 % (band 0, vc 0), and tune3.dat by at
    most 1.0 MHz (0.03 %). The whole bench at tt on 86a50ce printed item 61's after figures to
    their last digit, but for lock_us_275 (3.913 against 3.909 us) and the drift errors (0.8630,
    0.9327 and 0.9546 against 0.8632, 0.9326 and 0.9543 ps at 225, 250 and 275 MHz), the lock's
    sensitivity of item 61, in 772.0 CPU s. The deck ran clean at ss 125 and 75 C, ff -40 and 10 C
    and ss -40 C at wire 2. On 8c908d7, where dcw.sp leads the first ring deck as 5 ns of ring in
    place of 8, the same command at tt printed every figure as on 86a50ce, in 891.1 CPU s. Its PFD
    deck, the same in both, took 138.8 against 99.3 CPU s, which is the spread of this shared
    machine between runs. At ff -40 C on 8c908d7 (`MODEL_JOBS=3 benches/command.sh model ff`)
    every figure was that of item 61's after run but the bandwidth (9.942 and 11.27 against 9.946
    and 11.28 MHz), lock_us_250 (3.94 against 3.936 us), the drift error at 225 MHz (0.7103
    against 0.7104 ps) and rj (2.00122 against 2.00086 ps), in 1005.8 CPU s. Its two dcw.sp runs
    took 35.6 and 33.7 CPU s against 79.1 and 58.7 there.
57. The table 50 K away from the ring points that span 3.6 to 4.4 GHz. Applied. The ramp reads
    that table only at the locked bands, around the lock. benches/osc/run.sh's new span
    mode runs dcw.sp beside two ring points and walks out from them, as the rows mode does, until
    one point runs below 3.6 and one above 4.4 GHz, predicting from the whole-rail table. meas/osc
    writes tune3.dat from those points, with f(I) carried on along its end segments beyond them.
    The drift model was run on the before run's own simulations with the 75 C table rebuilt from
    points 3 to 7, 3 to 8, 2 to 8, 2 to 9, 1 to 9 and 2 to 10 of its eleven. Each gave every drift
    output (band, vc at both ends, vf, start and peak error, margin) the same as the whole table to
    six digits. On the after corner table the whole and the span table at 75 C also gave the same
    six digits. At tt the walk ran points 5 and 6, then 4 and 7, then 3 (five points, 14.4 ns at
    2 ps, 52.4 CPU s against 160.3 for eleven). At ss the table 50 K away (75 C) is the cooler
    one, so the drift's own cold start runs on it, and its acquisition crosses the end segments.
    The same check on the simulations of the CI run of 52845db at ss (its 75 C table rebuilt
    from points 5 to 9, which the walk picks there) kept every band, start vc and margin, and
    moved the error at 225 MHz from 2.21555 to 2.21295 ps and at 275 MHz from 1.5718 to 1.57268
    ps. Those errors are the lock's residual at the ramp's start, which follows the acquisition's
    path. At ss the walk ran points 5 and 6, then 7 to 9 (66.2 CPU s).
58. The corner's osc table at the osc bench's own step: 2 ps at tt and ss, 1 ps below 25 C at tt
    and ff, from 1 ps everywhere. Applied. 2 ps is 73 steps a cycle at the highest ring point at
    tt (6.83 GHz) and 66 at ff 125 C. It had stayed at 1 ps because at 2 ps the 4.0 GHz point's vc
    moved 0.2 mV and the ISF's mean 6 % with it (item 36), likely through the kicks' places in the
    cycle. With item 37's kicks the 4.0 GHz point moved 0.17 mV here and the p0 ISF's rms 0.46 %
    and mean 0.1 % (item 61, ISF step included). At tt the eleven ring points' f fell by 0 to 0.069 % at 2 ps (most at
    6.8 GHz), with current and vr the same to their printed digits. tune3.dat moved
    by 0.031 % on average and 0.074 % at most (band 31, both controls at vdd). The model's figures
    from the two tables (its `ac` runs at 3.6, 4.0 and 4.4 GHz):

    | figure | 1 ps (CI run of 52845db) | 2 ps (after) |
    |---|---|---|
    | band, vc (V) at 3.6 GHz | 7, 0.334475 | 7, 0.334604 |
    | band, vc (V) at 4.0 GHz | 9, 0.356925 | 9, 0.357095 |
    | band, vc (V) at 4.4 GHz | 12, 0.347971 | 12, 0.348236 |
    | Kc (MHz/V) at 3.6 / 4.0 / 4.4 GHz | 3932.81 / 3845.16 / 3487.45 | 3931.21 / 3843.41 / 3484.45 |
    | Kf (MHz/V) at 3.6 / 4.0 / 4.4 GHz | 396.162 / 364.907 / 348.416 | 395.898 / 364.789 / 348.214 |
    | bandwidth (MHz) at 3.6 / 4.4 GHz | 7.83049 / 6.89143 | 7.8253 / 6.88744 |
    | phase margin (deg) at 3.6 / 4.4 GHz | 77.3148 / 79.182 | 77.3193 / 79.1857 |

    Every gain moved by 0.09 % or less and each lock point by 0.1 to 0.3 mV. The ring points took
    161.8 CPU s against 304.2. The moves that this brings to the lock time and drift rows are in
    item 61.
59. ISF runs at a 1.24 ps step from 1 ps: 200 steps a cycle up to 4.03 GHz, the least the rules
    allow for a jitter figure. Applied. Both ISF decks of the before run rerun side by side at
    1.25 ps and at 1 ps (scratch copies of that run's folder): p0 ISF rms 0.0237136 against
    0.0237472, mean 0.0140948 against 0.014072, vr rms 0.0289636 against 0.0289664, f 4.003429
    against 4.003549 GHz. With the ring's .noise rerun on the new snapshots, rj moved from 2.29932
    to 2.29732 ps (ring share 1.10007 to 1.09608). The moves lie within what doubling the kick
    charge moved (0.7 to 1.3 %, section "Random jitter estimate"). CPU 166 and 174 s against 227
    and 230 s.
60. ISF runs with fewer kicks. Not taken. The before run's 1 ps waves cut after kick N and reduced
    again (the same as runs of N kicks, which end 1 ns after their last kick):

    | kicks | p0 rms, mean | vr rms, mean | rj (ps) |
    |---|---|---|---|
    | 20 (as run) | 0.0237472, 0.0140720 | 0.0289664, 0.0289501 | 2.29932 |
    | 16 | 0.0238718, 0.0142151 | 0.0286645, 0.0286010 | 2.29009 |
    | 12 | 0.0217400, 0.0119781 | 0.0280105, 0.0273811 | |
    | 10 | 0.0221056, 0.0120387 | 0.0280055, 0.0278297 | |
    | 8 | 0.0198171, 0.0126332 | 0.0273014, 0.0270610 | |

    The ISF carries the ring's eightfold ripple, so the 20 places a cycle are about the fewest
    that resolve it: at 16 the ring's share moved 2.1 % (1.10007 to 1.12328 ps) for 17 % less
    time, and at 12 and fewer the p0 mean fell 15 %.
61. The whole model bench after items 57 to 59, against the CI run of 52845db (same decks before
    the change). Runs of `MODEL_JOBS=3 benches/command.sh model CORNER` on commit 9821cdf, one
    corner at a time, schematic parameters and model figures, machine loaded 6 to 8 on 8 cores:

    | figure | tt: CI / after | ss 125 C: CI / after | ff -40 C: CI / after |
    |---|---|---|---|
    | lock_us (225 / 250 / 275 MHz) | 4.213 / 3.916 / 3.785, 4.222 / 3.912 / 3.909 | 5.427 / 4.236 / 3.982, 5.4 / 4.212 / 3.924 | 4.213 / 3.936 / 3.575, the same |
    | bands at 225 / 250 / 275 MHz | 7 / 9 / 12, 7 / 9 / 12 | 10 / 13 / 17, 10 / 13 / 17 | 4 / 6 / 8, the same |
    | bw_min_mhz, bw_max_mhz | 6.891, 7.83, 6.887, 7.825 | 4.413, 5.419, 4.404, 5.414 | 9.946, 11.28, the same |
    | pm_min_deg | 77.31, 77.32 | 78.99, 78.99 | 74.68, the same |
    | drift held, searches | 1, 0, 1, 0 | 1, 0, 1, 0 | 1, 0, the same |
    | drift_err_max_ps, drift_vc_margin_v | 0.9884, 0.1036, 0.9543, 0.1036 | 2.216, 0.07934, 2.213, 0.07974 | 0.7111, 0.1414, the same |
    | isf_f_ghz, isf_p0_rms | 4.00355, 0.023747, 4.00408, 0.023639 | 4.00625, 0.023168, 4.00707, 0.023203 | 4.00078, 0.024123, 4.00073, 0.024218 |
    | rj_ps | 2.29932, 2.29897 | 2.66696, 2.67255 | 2.0022, 2.00086 |
    | cpu_s, wall_s | 1123.6, 2281, 775.0, 316 | 1106.7, 2220, 697.5, 299 | 1272.0, 2336, 1042.0, 391 |

    The bands and the drift's holds and searches are the same everywhere. The gains and the
    bandwidth moved by 0.2 % or less (item 58), the lowest bandwidth at ss, nearest its 4 MHz
    limit, from 4.413 to 4.404 MHz. Two rows moved more, both through the lock's residual. At tt
    the cold start at 275 MHz took 3.909 us against 3.785, and the drift error there, which is the
    error left at the ramp's start, fell from 0.9884 to 0.9543 ps. The model on the after run's
    25 C table gave the same 0.954254 ps with the 75 C table of the before run (all eleven points)
    as with its own, so the move is the 25 C table's (item 58), not item 57's. Item 10 found the
    lock time as sensitive (0.9 % for a table 0.005 % away). At ss the lock times moved by 0.5 to
    1.5 % the same way, and the drift error by 0.003 ps, which is the span's (item 57). At ff both
    tables keep 1 ps (the osc
    bench's step below 25 C), so only the ISF's step and the span moved anything there, and every
    row but rj is the same to its printed digit. rj moved by 0.2 % or less at every corner.

    The CPU before is the CI run's, which ran at nice 10 on a machine loaded 20 to 30. Against item
    55's own run at tt, the decks this change left alone (PFD, divider, both dcw.sp, the small
    decks and the .noise decks) took 294 against 352 CPU s, so the load was lighter, and the
    changed parts took 465 against 833 s: the ring points at 25 C 161.8 against 304.2, at 75 C
    52.4 against 160.3, the ISF runs 250.7 against 368.4. Where the after runs' CPU goes (s):

    | part | tt | ss 125 C | ff -40 C |
    |---|---|---|---|
    | PFD, divider, small decks | 168.3 | 161.0 | 192.4 |
    | dcw.sp at the corner and 50 K away | 107.6 | 93.3 | 137.8 |
    | ring points at the corner | 161.8 (2 ps) | 107.9 (2 ps) | 314.9 (1 ps) |
    | ring points 50 K away (span) | 52.4 (2 ps, 5 points) | 66.2 (2 ps, 5 points) | 113.4 (1 ps, 5 points) |
    | ISF runs | 250.7 | 238.5 | 242.6 |
    | .noise decks | 18.4 | 14.5 | 20.8 |

    The dcw.sp rows are the old deck's. Item 56 came after these runs and cut it by about a third
    (26.9 CPU s at tt). The planted fault lf_fine_divider_sum on a patched copy of f1726d8 (same
    decks as 9821cdf), `MODEL_JOBS=3 benches/command.sh model tt`, gave bw_max_mhz 15.41 against
    the specification's 14 (CI run of 52845db: 15.42), so bandwidth_high still catches it, in
    920.5 CPU s (CI: 1231.3).

    The aim of 6 CPU minutes a corner is not reached. The ISF runs, the PFD and divider decks and
    the ff tables at 1 ps are most of what is left. The ring deck at 1.5 ps at ff -40 C (scratch
    copy of the after run's deck, points 0, 5 and 10) stopped at point 10 with the step too small,
    so the ff tables stay at 1 ps. Not tried: the PFD and divider decks (189 CPU s at tt), which
    params.sh also runs for the loop bench. A cut there moves the loop bench's model figures too,
    and needs that bench's own runs before and after (about an hour of CPU a corner).
62. Two mends in the osc bench, its figures unchanged. meas/osc printed the seven range and gain
    figures from two copies of the same lines, in the rows and the all mode. One printing step now
    serves both. ring_pass ran the points that stopped at 2 ps again at 1 ps through its own
    modulo split in awk. It now deals them over the decks with deal, by stop time, as the first
    pass does. `TEMP=125 benches/command.sh osc tt` on f6df706 printed the CI run's figures to the
    last digit (7 / 7 / 7 bands, gain ratio 9.926, band_4g0 8, Kc 3335.8 and Kf 336.1 MHz/V, no
    point at 1 ps) in 100.8 CPU s (CI: 108.8). The 1 ps rerun was run on a scratch copy with the
    step rule taken out, so that every point at ff -40 C ran at 2 ps first, two decks at once
    (`TEMP=-40 benches/command.sh osc ff`): every point stopped at 2 ps, deal put each of the two
    rounds' pairs on two 1 ps decks, and the figures were the CI run's (7 / 7 / 7, gain ratio
    9.982, band_4g0 6, Kc 5081.7 and Kf 509.1 MHz/V) with runs_fine_step 4, in 225.6 CPU s. The
    all mode, as benches/crossings.sh runs it (`benches/osc/run.sh DIR 2 all` at tt 125 C, wire 1,
    on 6fab2c0, with the one-sweep dcw.sp of item 56), printed the same seven figures as the rows
    run above from the shared step, f_min 2.0390 and f_max 6.6260 GHz and check error 0.28 %, with
    tune3.dat within 0.035 % of part 1, in 271.6 CPU s. Not run: the all mode before the change.

63. Quad bench: how far a seed's run is from settled when the bench reads it. Cold runs of the CI
    run's own decks (52845db, tt, wire 1, schematic), run on to 6 ns (seed 1 to 8 ns) by hand with
    `ngspice -b`, read over five periods from 1.2 ns (the bench) and from 3 ns on (settled), with
    the range of five-period windows started between 2.5 and 4.5 ns:

    | seed, f | from 1.2 ns: quad (deg), duty (%) | from 3 ns: quad, duty | windows 2.5 to 4.5 ns: quad, duty low, duty high |
    |---|---|---|---|
    | 1, 4.4 GHz | 1.720, 50.196 to 50.877 | 1.725, 50.129 to 50.804 | 1.721 to 1.728, 50.128 to 50.134, 50.802 to 50.809 |
    | 9, 4.4 GHz | 3.358, 50.036 to 51.193 | 3.301, 50.024 to 51.122 | 3.284 to 3.309, 50.021 to 50.032, 51.119 to 51.128 |
    | 7, 4.4 GHz | 1.002, 50.015 to 51.238 | 0.997, 50.007 to 51.154 | 0.984 to 1.012, 50.003 to 50.011, 51.150 to 51.158 |
    | 13, 4.4 GHz | 1.943, 49.725 to 50.226 | 2.276, 49.806 to 50.441 | 2.252 to 2.280, 49.804 to 49.808, 50.426 to 50.444 |
    | 9, 4.0 GHz | 3.293, 50.000 to 51.128 | 3.208, 49.995 to 51.067 | 3.202 to 3.214, 49.992 to 49.997, 51.067 to 51.071 |
    | 9, 3.6 GHz | 3.215, 49.950 to 51.074 | 3.130, 49.959 to 51.013 | 3.130 to 3.135, 49.959 to 49.960, 51.013 to 51.016 |
    | 21, 3.6 GHz | 1.917, 49.656 to 50.334 | 1.997, 49.597 to 50.342 | 1.994 to 1.998, 49.592 to 49.603, 50.338 to 50.344 |

    Seeds 9, 7 and 21 set the CI's worst quadrature error and duty, and seed 13 the largest move
    found. So the bench read up to 0.33 deg and 0.22 % away from the settled figures, more than
    the 0.01 deg and 0.07 % that section "The quad bench's CPU" found on seed 1 alone. Saving the
    slow nodes of seed 1 at 4.4 GHz shows why: the ring rests at 0.238 V and runs with a mean
    near 0.172 V, so every tap's coupling capacitor must lose that difference through its 50
    kohm bias resistors and the replica (about 0.65 ns), whose trip point itself sags 9 mV under
    that current. The settled windows still differ by up to 0.03 deg and 0.01 % among themselves,
    with no trend from 2.5 to 4.5 ns, and that spread is taken as the figures' noise below.

64. Quad bench: seed runs started from a running state. Applied. A seed run now holds every
    node whose settling the figures wait for at the last point of a running nominal run (the ring
    nodes, vr, the eight clocks and each tap's g1, g2, x, y, u, w and e), as .ic lines, so that
    the operating point is found around them and they are released at the start, with no kick.
    A tap's gate runs at its replica's trip point on average, so a seed's g1 and g2 start moved by
    its own trip point less the nominal one, from an operating-point deck of the draw's eight taps
    alone (benches/quad/taps.sp, 0.07 s). Seed 1 at 4.4 GHz (whole deck, hand runs), read over five
    periods from the start time:

    | start | from 0 ns: quad, duty | from 0.4 ns | from 0.8 ns |
    |---|---|---|---|
    | seed 1's own state at 3.9 ns | 1.727, 50.128 to 50.802 | 1.732, 50.130 to 50.803 | 1.727, 50.130 to 50.803 |
    | nominal state at 3.9 ns | 1.677, 50.109 to 50.763 | 1.696, 50.116 to 50.785 | 1.713, 50.122 to 50.793 |
    | nominal state at 3.9 ns, gates moved by the trip points | 1.693, 50.138 to 50.796 | 1.706, 50.132 to 50.802 | 1.717, 50.130 to 50.802 |
    | the same from the nominal's end at 2.34 ns (taken) | 1.697, 50.144 to 50.801 | 1.718, 50.139 to 50.803 | 1.723, 50.131 to 50.805 |

    From its own state a seed is settled at once. From the nominal's, the gate shift brings duty
    within 0.01 % by 0.4 ns, and the rest settles over about 0.5 ns. A seed's own ring and tap
    offsets, which the preset does not know, are the likely cause (not checked). The nominal search
    run that the bench already makes at each frequency ends at 1.2 ns plus five periods, and its
    last point served as well as a 3.9 ns one (the last two rows), so no extra run is needed. The
    seed runs read from 0.5 ns. In the bench run of f34a3bc the seven points of item 63 then read
    1.715, 3.303, 1.000, 2.276, 3.207, 3.130 and 1.995 deg, duty low 50.136, 50.028, 50.005, 49.811,
    49.994, 49.960 and 49.594 %, and duty high 50.804, 51.126, 51.157, 50.445, 51.072, 51.017 and
    50.341 %: within the settled windows or at most 0.006 deg and 0.003 % outside them, where the
    bench had been up to 0.33 deg and 0.22 % away.

65. Quad bench: the dividers as their clock loads. Applied. The figures read the four lanes, and
    the dividers load only the other four taps (the /16 divider on clk45, and a div2 held in
    reset on each of clk135, clk225 and clk315): 203 of the deck's 465 devices. Seed 1 at 4.4 GHz,
    the start of item 64 (hand runs, schematic):

    | deck | CPU (2 ns, one run each) | from 0.4 ns: f (GHz), quad (deg), duty (%), taps' power (mW) |
    |---|---|---|
    | seven dividers | 20.4 s | 4.400958, 1.7176, 50.1393 to 50.8025, 0.48322 |
    | the first stage on clk45 alone | 11.9 s | 4.401055, 1.7157, 50.1388 to 50.8015, 0.48046 |
    | no dividers | 11.2 s | 4.401103, 1.7167, 50.1387 to 50.8014, 0.47970 |

    The lanes' figures move by 0.002 deg and 0.001 %, within the noise of item 63, and the taps'
    power falls by the charge the held dividers drew from their taps: 2.76 uW at 0.7 V and
    4.40 GHz, 0.43 fF each. So benches/quad/quad.sp puts 0.43 fF on each of clk45, clk135,
    clk225 and clk315 in place of the dividers (against the first stage on clk45: 0.001 deg,
    0.0004 % and 0.05 % of the taps' power on seeds 9 and 1). Without the dividers the deck
    also runs at 5.5 to 6 CPU s a nanosecond against 11.7. The bench's band search runs on this
    deck too, started from rest as before (tt, band 12, vc 0.35125 V: 4.401541 against 4.401424
    GHz on the whole deck, 9.2 against about 25 CPU s). benches/osc/lockpoint.sh keeps the whole
    deck (osc.sp).

66. Quad bench: 4.2 periods read in place of five. Applied. With the start of item 64 the figure no
    longer drifts within the run, so the window only averages the noise of item 63. Over windows
    started every 0.1 ns in seed 1's settled run, quad spread 1.719 to 1.732 deg over 4.2 periods
    and 1.720 to 1.732 over five (1.721 to 1.727 over eight), and duty by 0.003 to 0.004 % either
    way. From 0.5 ns on warm runs of the deck with the divider's first stage on clk45, 4.2 periods
    against five moved quad by at most 0.004 deg and duty by 0.003 % (seeds 9 at 3.6, 4.0 and 4.4
    GHz, 21 at 3.6, 7 and 1 at 4.4). 4.2 periods leave every lane four rising edges, the least the
    reduction takes.

67. Quad bench: the operating point of a seed run from the nominal's. Applied. With the state held,
    gmin stepping still took 499 of a 2 ns run's 4483 iterations and 2.4 of its 13.4 s. The nominal
    warm run's own operating point, given to each seed run as .nodeset lines for every node not held
    (bias, source and, in that test, the divider on clk45), let direct Newton converge in 9
    iterations with the same waveform (every figure to its fourth decimal, seed 1 at 4.4 GHz). A run
    whose operating point is not found this way runs again without them, and the bench prints how
    many did (runs_op_stepped).

    Looked at and not taken. Several seeds in one deck, or the three frequencies in one run: a run's
    CPU is its devices times its points (item 20), so one deck of several copies costs what the
    copies do, its Newton steps wait for the slowest copy, and a change of band or vc within a run
    needs a fresh settle. The step stays 2 ps: 139, 125 and 114 steps a cycle at 3.6, 4.0 and 4.4
    GHz, fewer than the 200 a jitter figure takes. The quadrature error and duty are mean edge
    spacings over four periods, read at vdd/2 by linear interpolation, and 2 ps against 1 ps moved
    them by 0.012 deg and 0.01 % (attempt 5). On this bench's deck and start (seed 9 at 4.4 GHz,
    hand runs) 1 ps moved quad by 0.010 deg, duty by 0.003 % and f by 0.02 % against 2 ps, for 1.9
    times the CPU. Both are within the noise of item 63 (up to 0.03 deg) and under 1 % of the 4 deg
    limit. 200 steps a cycle would cost up to 1.75 times the runs.

68. The quad bench, whole, before and after items 64 to 67 (tt, schematic). Before: the CI run of
    52845db (same circuits, same search decks and seeds). After: `QUAD_JOBS=1 benches/command.sh
    quad tt` and `WIRE=2 QUAD_JOBS=1 benches/command.sh quad tt` on commit dce9efa, one ngspice
    run at a time, on a machine loaded 5 to 8 by other work.

    | figure | CI, wire 1 | after, wire 1 | CI, wire 2 | after, wire 2 |
    |---|---|---|---|---|
    | band, vc for 3.6 GHz | 7, 0.33764 V | 7, 0.33763 V | 7, 0.34648 V | 7, 0.34811 V |
    | band, vc for 4.0 GHz | 9, 0.35940 V | 9, 0.35937 V | 10, 0.33177 V | 10, 0.33159 V |
    | band, vc for 4.4 GHz | 12, 0.35125 V | 12, 0.35122 V | 12, 0.36499 V | 12, 0.36495 V |
    | quadrature error, 30 seeds (deg) | 3.358 | 3.302 | 3.552 | 3.414 |
    | the same at 3.6, 4.0, 4.4 GHz | 3.215, 3.293, 3.358 | 3.130, 3.206, 3.302 | 3.354, 3.436, 3.552 | 3.265, 3.356, 3.414 |
    | duty, 30 seeds (%) | 49.656 to 51.237 | 49.595 to 51.157 | 49.635 to 51.276 | 49.569 to 51.197 |
    | seeds' frequencies (GHz) | 3.5913 to 4.4108 | 3.5889 to 4.4084 | 3.5850 to 4.4109 | 3.5891 to 4.4085 |
    | quadrature error, nominal (deg) | 0.274 | 0.196 | 0.277 | 0.188 |
    | duty, nominal (%) | 50.320 to 50.520 | 50.314 to 50.453 | 50.330 to 50.535 | 50.326 to 50.461 |
    | nominal f (GHz) | 3.6066, 4.0022, 4.4014 | 3.6043, 3.9999, 4.3990 | 3.6007, 4.0026, 4.4014 | 3.6047, 3.9998, 4.3987 |
    | taps' power, nominal (mW) | 0.4835 | 0.4823 | 0.5024 | 0.5013 |
    | runs held, at 1 ps, op stepped | 0, 0, - | 0, 0, 0 | 1, 0, - | 0, 0, 0 |
    | cpu_s, wall_s | 2514.9, 3313 | 721.1, 723 | 2454.4, 3329 | 930.9, 939 |

    Every seed, frequency and row is kept, with the same bands. The search on the lighter deck moved
    the picked vc by 10 to 30 uV at wire 1. At wire 2 it ended a round earlier at 3.6 GHz: its
    second run read 3.6071 GHz, within the search's 0.2 %, where the whole deck's read 3.6097 GHz
    and took a third (3.6007 GHz). So that point's vc is 1.6 mV higher and its runs about 0.1 %
    faster, and the other two moved by 40 and 180 uV. The worst quadrature error fell by 0.056 deg
    at wire 1 and 0.138 deg at wire 2, duty low by 0.061 and 0.066 % and duty high by 0.080 and
    0.079 %. Per run, against the CI (the run of f34a3bc, which picked the CI's own points), quad
    moved by -0.11 to +0.33 deg, duty by -0.10 to +0.22 % and f by -0.08 to +0.02 %, -0.055 % on
    average, at wire 1, and by -0.14 to +0.37 deg, -0.20 to +0.24 % and -0.08 to +0.03 % at wire 2.
    These are the reads of item 63 reaching the settled figures: at all seven points checked there,
    the new runs land within the settled windows or at most 0.006 deg and 0.003 % outside them. The
    worst runs are the same ones (seed 9 at 4.4 GHz for quad, 21 at 3.6 GHz for duty low and 7 at
    4.4 GHz for duty high at wire 1). The nominal figures move the same way and for the same cause
    (0.274 to 0.196 deg at wire 1, f 0.06 % and the taps' power 0.25 % lower; in item 63's run of
    seed 1 the taps' power fell 0.4 % from the 1.2 ns read to the settled one).

    The bench's CPU fell from 2515 to 721 s at wire 1 (12.0 minutes) and from 2454 to 931 s at wire
    2 (15.5 minutes). Wire 2 ran while the machine was busier: every step took 1.3 to 1.5 times as
    long as at wire 1, and the two runs' decks of seed 9 at 4.4 GHz, run back to back by hand
    afterwards, took 6.97 and 6.92 CPU s (735 points, 2857 and 2776 iterations). At wire 1 the
    search took 99 s (211 s on the whole deck in the run of f34a3bc), the nominal runs 27 s, the
    source tables and trip points 67 s and the 90 seed runs 529 s, 5.9 s each. The CI's CPU was
    taken at four runs at once on a load of 20 to 30, these at one run at a time on a load of 5 to
    8, but the CI's decks cost here what they cost there (seed 1 at 4.4 GHz, 2.34 ns: about 27 s by
    hand, against the CI's 24 s a run on average), so the comparison holds to about 10 %. The run of
    f34a3bc (search on the whole deck) gave 3.303 deg and 49.594 to 51.157 % in 841 s at wire 1, and
    3.412 deg and 49.570 to 51.197 % in 1030 s at wire 2. A rerun at wire 1 on d8b413e, whose only
    change to the bench is a check that a warm run's state covers every held node, printed the same
    figures, each of the 90 runs' byte for byte, in 806 CPU s.

69. ringstart bench (ring_latch.sp): the 4 uA run cut from 12 to 6 ns and the 25 uA run from 4 to
    2 ns, each read over a fixed window at its end (4 and 1 ns, three periods or more of the
    slowest ring at that current, 1.29 and 0.29 ns at ff -40 C) in place of its last third.
    Applied. In the CI run of 52845db every ring had started by 1.20 ns (ss 125 C, state A, the
    latest) and swung fully from 1.5 ns on, so the old window at 8 to 12 ns only waited. The new
    reduction (ring_start with a window) on that run's own waveforms, cut at 6 and 2 ns, gave osc 1
    at all 24 runs and every tstart within 1 ps of CI's, and the largest swing in the new window
    lies within 1.3 % of the old window's at every run (ss 125 C, state B, the most). The window
    still asks for three rising crossings at more than half of vr, so a ring that starts later
    than about 2 ns now reads 0 rather than 1. At ff 125 C, CI's slowest ringstart job (423.1 CPU
    s there), `TEMP=125 benches/command.sh block ff ring_latch` on ceae826 (schematic) gave osc 1
    at both states and currents, tstart 1.101, 0.841, 0.206 and 0.242 ns (a4u, b4u, a25u, b25u),
    the CI run's figures, in 224.5 CPU s.
70. ringstart at 2 ps, but for tt and ff below 25 C, as the osc bench takes its step. Applied.
    The deck reads SIGNOFF_CORNER and SIGNOFF_TEMP (ngspice's setcs keeps the variable's case;
    with plain set, ngspice looks the name up in lower case and finds nothing) and fails with an
    error line on a corner or temperature it does not know. benches/block.sh now passes both for
    hand runs, the temperature from the header. Runs of the deck at 2 ps (`benches/block.sh`, the
    deck of 93a2c8c with its step set to 2 ps, schematic), each with osc 1 at both states and
    currents and every tstart within 2 ps of the 1 ps run: ff 125 C 1.102, 0.842, 0.206, 0.242 ns
    (92.7 CPU s); ss 125 C 1.200, 0.848, 0.244, 0.254 ns (104.2 s); tt 125 C 1.148, 0.850, 0.220,
    0.246 ns (107.7 s); ss -40 C 0.521, 0.293, 0.135, 0.109 ns (123.5 s); tt 25 C 0.497, 0.333,
    0.147, 0.121 ns (99.3 s, a crossings case, not a CI point). At ff -40 C the 25 uA run at 2 ps
    stopped at 0.167 ns with the step collapsed at the mirror's gate (pda), as the 4 uA run did
    at tt -40 C in attempt 17, so those two keep 1 ps. On 93a2c8c, `TEMP=125 benches/command.sh
    block ff ring_latch` gave the 2 ps figures above in 134.0 CPU s (load 5 to 6 on 8 cores), and
    `TEMP=-40 benches/command.sh block ff ring_latch` at 1 ps gave osc 1 and tstart 0.180, 0.255,
    0.131 and 0.097 ns, the CI run's, in 228.3 CPU s (386.7 in CI). So the six jobs should take
    about 100 to 135 CPU s at 125 C and ss -40 C and about 230 s at tt and ff -40 C, against 380
    to 423 s in CI. `TEMP=-40 benches/command.sh block tt ring_latch` on 93a2c8c (1 ps) gave osc 1
    and tstart 0.246, 0.267, 0.132 and 0.102 ns, the CI run's, in 223.4 CPU s (399.6 in CI). A
    1 ns run of the 4 uA deck at ff -40 C with `rusage all` took 1014 points at 2.7 Newton
    iterations each, 4653 equations, 15.1 of its 19.1 s loading the devices: the cost is devices
    times points, as in attempt 17, so the rest of ringstart's time can only go with fewer
    devices or a longer step. At -40 C the step is
    held by what attempt 41 found (the taps' nearly unloaded dummy outputs). If a load lands on
    them, 2 ps at tt and ff -40 C is worth trying again.
71. lockdet bench: only the rows' skews. Applied. The deck ran 13 skews over 55 ns for the
    window's edge to 10 ps, but signoff reads phase_ok at 0, +50 and -50 ps only. The bench now
    runs zero skew for three cycles, then +50 and -50 ps for two cycles each (15 ns), and the old
    deck stays as benches/blocks/lockdet_window.sp for hand runs. The samplers take a fresh sample
    every cycle and the retiming flip-flop one cycle later, so the skews before a reading do not
    set it. At ss 125 C, its slowest CI job and the point whose window edge (30 to 40 ps) lies
    nearest 50 ps, `benches/command.sh block ss lockdet` on 25cc74d (schematic) gave phase_ok 1,
    0 and 0 at 0, +50 and -50 ps, as CI, with D 213.6495 ps and Tf 197.2790 ps, the same to the
    last digit, and the skews at the pins within 0.003 ps of CI's, in 86.8 CPU s against 295.7 s
    in CI. A first cut with zero skew again between +50 and -50 ps (19 ns) gave the same figures
    in 118.5 s.
72. srcsupply bench (src_supply.sp): the step from the corner's name, shorter band probes and one
    operating point fewer. Applied. The deck took 1 ps when vdd was above 0.72 V, a stand-in for
    ff; benches/run.sh picks the loop decks' step by the corner's name. It now reads
    SIGNOFF_CORNER (setcs, as in item 70) and fails with an error line when the corner is none of
    tt, ss and ff. The CI points are unchanged by this; among the crossings cases, hotlow (ff 125
    C at 0.665 V) now runs at 1 ps where the stand-in gave 2 ps. Each band probe runs 1.8 ns
    against 2.5 ns: its frequency comes from the second to the fifth crossing, and the latest
    fifth crossing of the 15 probes in the CI run came at 1.37 ns (ss, band 8). A probe without
    it fails the bench, as before (ngspice's failed measure is an error line). The transient's
    steps do not depend on its stop time here, so a shorter probe makes the same decisions. The
    deck's own op, which only read vdd, gave way to a .csparam. At ff -40 C, the bench's slowest
    point: before, 52845db's deck with each probe's times and the tone's waveforms written out (a
    scratch copy run by `ngspice -b` in a folder made as command.sh makes it) took 442.7 CPU s;
    after, `benches/command.sh block ff src_supply` on 72bb82f took 401.4 s. Both gave band 5,
    every probe's crossing times, 560.098 uA, 3.79082 GHz, 0.0912966 /V and 0.0617798 /V (source),
    the CI run's figures to the last digit. The planted fault vco_src_hold_caps_to_vss on a copy
    of 72bb82f (`benches/command.sh block tt src_supply` there) gave 7.20835 /V, the CI fault
    run's figure, against the 0.2 /V limit, in 207.1 CPU s. At ss 125 C, nearest the limit,
    `benches/command.sh block ss src_supply` on 72bb82f gave band 12, 3.92694 GHz, 0.143719 /V and
    0.108152 /V (source), the CI run's figures, in 209.1 CPU s against 198.6 s in CI: at 2 ps the
    probes' cut is 3.5 of 37.5 ns, less than the spread of CPU times with the machine's load
    (5 to 7 on 8 cores here). An op of this deck takes about 2 s at ff (571 Newton iterations
    with gmin stepping), and a 1 ns transient at 1 ps 12.8 s (3.3 iterations a point, 1153
    equations), so the 34 ns of transient at 1 ps are the bench's cost.
73. srcsupply with one tone period (5 to 15 ns) in place of two: not taken. From the before run's
    tone waveforms at ff (item 72), the rejection over 5 to 25 ns is 0.0925 /V in a reduction
    outside ngspice (0.0913 from the deck's own measures), over 5 to 15 ns 0.0954 /V and over 15
    to 25 ns 0.0897 /V. The two periods differ by 6 %, so one period would move the figure by
    about 3 % and be the less settled reading. It would have saved 10 of the 34 ns.
74. div2 bench at 50 steps an input cycle at 7 GHz (2.8 ps) and 2 ps at 3.2 GHz (156 a cycle),
    from 200 a cycle (0.7 and 1.5 ps). Applied. At 3 ps the 3.2 GHz run stopped at ff -40 C at
    2.70 ns with the step collapsed in the input buffer (xbi), so it keeps 2 ps; the 7 GHz run
    ran at 2 and 2.8 ps. Runs of `benches/command.sh block CORNER div2` on 5471ef6 (schematic),
    every count and reset check met, first rise at 7 and 3.2 GHz in input periods, against the
    CI run of 52845db:

    | point | first rise 7 GHz | first rise 3.2 GHz | CPU after / CI |
    |---|---|---|---|
    | ff -40 C | 16.75 / 16.74 | 16.31 / 16.31 | 88.3 / 190.4 s |
    | tt 25 C | 17.01 / 17.00 | 16.43 / 16.43 | 76.9 / 185.3 s |
    | ss 125 C | 17.42 / 17.42 | 16.63 / 16.63 | 74.5 / 195.7 s |

    The crossings cases cold (ss -40 C, 0.665 V) and hotlow (ff 125 C, 0.665 V) gave 17.21 and
    16.52, and 16.97 and 16.41 periods, against 17.20 and 16.52, and 16.96 and 16.41 in attempt
    19. The 7 GHz figure reads 0.01 period (1.4 ps) later at three of five points, the coarser
    step's delay through four stages, against 1.7 periods of margin to the row's 15.
75. The kit's whole cell library in each deck: measured, and cut where it counts. cells.spice is
    signoff's netlist followed by the kit's library (7.4 MB, 1859 subcircuits with their
    parasitic ones). ngspice spends about 0.9 s a run reading and expanding it (netlist loading
    0.70 to 0.88 s and subcircuit expansion 0.22 s in `rusage all` of the pumpmm PFD deck and of
    src_supply.sp at ff), and a nearly empty deck with it took 0.66 CPU s. That is under 1 % of
    the ringstart, lockdet, div2 and srcsupply runs, one ngspice call each, so their decks keep
    cells.spice and benches/run.sh needs no change. The pumpmm bench made 62 calls and drew each
    seed's copies from the whole library (meas/mismatch, 0.4 s a seed). It now keeps only the
    cells its two decks use, 53 of 1859 (0.5 MB), by the new meas/cell_subset, which passes the
    named cells and every cell they call in the netlist's order, so ngspice still keeps each
    cell's first definition. For seed 16 at ss 125 C the subset gave iv.txt and pfd.txt equal
    byte for byte to the CI run's, and the iv run took 1.0 CPU s against 1.9 s. `benches/command.sh
    pumpmm ss` on f0b624f gave every figure of the CI run of 52845db (overlap 68.87 ps, offset
    8.836 ps at seed 16, pumps alone 3.184 ps, coarse 2.5394 % rms and 4.7320 % worst, fine
    16.9282 %) in 362.4 CPU s against 437.9 s in CI, at a load of 5 to 6 on 8 cores.
76. pumpmm's PFD deck with its start 100 ps sooner: the supply ramps over 50 ps (from 100), en
    rises at 80 ps (from 150) and ref and fb at 150 ps (from 250), and the run stops at 0.42 ns
    (from 0.52; every pulse had ended by 0.47 ns at ss 125 C). Applied. Of the old run's 547
    points, about 250 came before the edge, all at the 1 ps ceiling. The nominal deck took 447
    points and 1348 Newton iterations against 547 and 1650. At ss 125 C the nominal circuit's up
    - dn moved by 0.023 ps (68.868 to 68.835 ps up, 72.226 to 72.216 ps dn) and seed 16's by
    0.023 ps the other way (scratch runs of the two decks on the CI run's seed folders). Attempt
    25 found the start sets the figure to about 0.1 ps (the bias preset at its ss point moved it
    0.04 ps, a second edge 0.5 ns later 0.07 ps), so the new start is settled as well as the old
    one. `benches/command.sh pumpmm CORNER` on 37ee6b5 (schematic), against the CI run of
    52845db:

    | figure | ss 125 C | CI, ss | ff -40 C | CI, ff | tt 25 C | CI, tt |
    |---|---|---|---|---|---|---|
    | offset_ps (worst seed) | 8.814 (16) | 8.836 (16) | 4.602 (18) | 4.581 (18) | 5.932 (18) | 5.908 (18) |
    | offset_pumps_ps | 3.182 | 3.184 | 2.593 | 2.593 | 2.809 | 2.810 |
    | overlap_ps | 68.83 | 68.87 | 43.64 | 43.65 | 53.42 | 53.43 |
    | pfd_net_nominal_ps | -1.998 | -1.974 | -1.002 | -0.983 | -1.163 | -1.137 |
    | pfd_net_rms_ps, pfd_net_worst_ps | 4.318, -9.112 | 4.314, -9.134 | 2.170, -4.247 | 2.159, -4.226 | 2.891, -5.909 | 2.878, -5.883 |
    | coarse rms and worst, fine worst (%) | 2.5394, 4.7320, 16.9282 | the same | 2.8519, 6.1234, 24.2509 | the same | 2.4812, 5.4002, 20.6233 | the same |
    | CPU | 347.9 s | 437.9 s | 348.0 s | 456.8 s | 259.5 s | 450.6 s |

    The PFD's net up - dn at zero skew moves by -0.02 to -0.03 ps at every corner and the offset
    by 0.02 ps, the worst seed the same; the pump figures come from the DC decks and do not move.
    pump_offset stays met at ff (4.60 ps) and unmet at tt and ss. The three runs' CPU times
    (load 5 to 7 on 8 cores, one run of this bench at a time) spread by a third with the
    machine's load, so the cut itself is better read from the points and iterations above.
77. Where the short block benches stand, from the after runs above (CPU s a job, against the CI
    run of 52845db): ringstart 93 to 134 at 125 C and ss -40 C and 223 and 228 at tt and ff -40 C
    (380 to 423), pumpmm 260 to 350 (438 to 457), srcsupply 401 at ff (443 by hand before,
    354 in CI) and 209 at ss (199), its fault run 207 at tt (258), lockdet 87 at ss (277 to
    296), div2 75 to 88 (185 to 196). Over the 90 s aimed at: ringstart at tt and ff -40 C (1 ps,
    and the 4 uA run's three periods of a 0.77 GHz ring), srcsupply and its fault rerun (34 ns of
    transient at 1 ps at ff and at 2 ps elsewhere, all of it a figure's run), and pumpmm (31 PFD
    transients of about 450 points at 1 ps with 4197 equations, each a seed the row names). The
    PFD transient was tried at 2 and 5 ps in attempt 25 and moved up - dn by 0.26 and 0.72 ps,
    too much for a row 5 ps wide.

78. ringstart at 2 ps at -40 C too, with the taps' dummy lane (item 47). Item 70 kept 1 ps at tt
    and ff below 25 C, where 2 ps stopped at 0.167 ns. With the dummy lane the same deck ran at
    2 ps at both (`benches/block.sh` on a copy of ring_latch.sp with the step forced, commit
    5969ad6 with item 47 merged, schematic). Start times (ns) of the rings a and b at 4 and 25 uA:

    | point | 1 ps, CI run of 52845db | 1 ps, dummy lane | 2 ps, dummy lane |
    |---|---|---|---|
    | ff -40 C | 0.180, 0.255, 0.131, 0.097 | 0.180, 0.255, 0.131, 0.097 | 0.181, 0.255, 0.131, 0.099 |
    | tt -40 C | 0.246, 0.267, 0.132, 0.102 | not run | 0.247, 0.269, 0.133, 0.103 |

    Every ring starts, each start within 2 ps (one step) of the 1 ps run, and the dummy lane
    moved none at 1 ps. Applied: ring_latch.sp now runs 2 ps at every corner.
    `TEMP=-40 benches/command.sh block ff ring_latch` then took 129.2 CPU s (228.3 at 1 ps in
    item 70, 386.7 in the CI run), with the figures of the last column.

79. srcsupply at 2 ps at ff, with the taps' dummy lane: not taken. `benches/block.sh` at ff
    -40 C on a copy of src_supply.sp with 2 ps (commit 5969ad6, schematic) ran to its end, but
    its 1.8 ns band probes picked band 6 (f 3.9958 GHz, didv_per_v 0.08904) where the 1 ps
    deck, same commit, picked band 5 (3.7908 GHz, 0.09168; the CI run of 52845db 0.09130, band
    5). The row's figure is read at the picked band, so a step that moves the pick moves the
    figure by another band's rejection (3 %), more than the step may. The deck keeps 1 ps at ff.
    Found on the way, not changed: the 1 ps probes pick band 5 although its 25 ns run gives
    3.79 GHz against band 6's 4.00 GHz; the probes' 1.8 ns from the deck's start read the ring
    before it settles.

80. Osc bench: ring points at 2 ps at every corner. Applied. The bench ran them at 1 ps at tt
    and ff below 25 C, where they stopped at 2 ps (item 58) until the tap buffer's dummy output
    got its lane's load (item 47). Before: commit cdff78f, `TEMP=-40 benches/command.sh osc ff`
    and `TEMP=-40 benches/command.sh osc tt` (wire 1), run side by side. After: commit bce6c43,
    the same commands, one after the other. Schematic:

    | figure | ff -40 C: 1 ps / 2 ps | tt -40 C: 1 ps / 2 ps |
    |---|---|---|
    | ring points, runs_fine_step | 4, 0 / 4, 0 | 5, 0 / 5, 0 |
    | bands 3.6 / 4.0 / 4.4 GHz, band_4g0 | 7 / 7 / 7, 6 / the same | 7 / 8 / 7, 10 / the same |
    | gain ratio | 9.982 / 9.982 | 9.976 / 9.976 |
    | Kc, Kf (MHz/V) | 5081.7, 509.1 / 5076.6, 508.6 | 4140.2, 415.0 / 4137.2, 414.7 |
    | ring f (GHz), lowest to highest point | 3.5811, 3.9991, 4.3889, 4.7545 / 3.5810, 3.9987, 4.3879, 4.7532 | 3.3615, 3.7098, 4.0369, 4.3460, 4.9171 / 3.3613, 3.7095, 4.0364, 4.3454, 4.9157 |
    | cpu_s, wall_s | 160.4, 168 / 109.9, 116 | 167.4, 175 / 158.1, 159 |

    No point stopped at 2 ps, so none ran again at 1 ps. Each ring frequency fell by 0.003 to
    0.028 %, most at the highest point, with current and vr the same to their printed digits
    but for 0.1 mV of vr at two points. That is within what 2 ps gave at tt 25 C (up to 0.069 %,
    item 58). Kc and Kf fell by 0.10 % at ff and 0.07 % at tt, against up to 0.09 % at tt 25 C
    in item 58, and their ratio kept its digits. The two ring decks took 64 against 116 s of wall
    time at ff and 81 against 115 at tt (single runs, file times). dc.sp, which the change
    leaves alone, took 76 against 58 s in the tt after run, which is the machine's load (5 to 9
    on 8 cores), so the tt job's total fell by less than its ring decks. At wire 2 only the after
    runs were made (`WIRE=2 TEMP=-40 benches/command.sh osc ff` and `... osc tt`, bce6c43, side
    by side), and no point stopped at 2 ps there either. Against the CI run of 52845db (1 ps,
    before the dummy lane) the bands and band_4g0 are the same, the gain ratio 9.984 against
    9.982 at ff and 9.977 against 9.976 at tt, Kc 5049.1 against 5051.2 and 4109.4 against
    4111.7 MHz/V, in 139.7 and 152.8 CPU s against 156.7 and 191.2.
81. Model bench at ff -40 C with both osc tables at 2 ps (item 80). Applied. Before: commit
    cdff78f (1 ps at ff, the tap buffer of item 47). After: commit bce6c43. Each
    `MODEL_JOBS=3 benches/command.sh model ff`, one after the other, machine loaded 5 to 9 on
    8 cores. Beside them, the run on 8c908d7 (item 56), before the tap buffer's dummy lane.
    Schematic parameters, model figures:

    | figure | 8c908d7, 1 ps | cdff78f, 1 ps | bce6c43, 2 ps |
    |---|---|---|---|
    | lock_us (225 / 250 / 275 MHz) | 4.213 / 3.94 / 3.575 | 4.191 / 3.94 / 3.575 | 4.196 / 3.904 / 3.564 |
    | bands at 225 / 250 / 275 MHz | 4 / 6 / 8 | 4 / 6 / 8 | 4 / 6 / 8 |
    | bw_min_mhz, bw_max_mhz, pm_min_deg | 9.942, 11.27, 74.68 | 9.942, 11.27, 74.68 | 9.925, 11.27, 74.68 |
    | drift held, searches | 1, 0 | 1, 0 | 1, 0 |
    | drift_err_max_ps, drift_vc_margin_v | 0.7111, 0.1414 | 0.7111, 0.1414 | 0.7136, 0.1416 |
    | isf_f_ghz, isf_p0_rms | 4.00073, 0.024218 | 4.00074, 0.0243127 | 4.0011, 0.0247615 |
    | rj_ring_ps, rj_ps | not read, 2.00122 | 0.949815, 1.99995 | 0.97179, 2.01535 |
    | cpu_s, wall_s | 1005.8 | 1093.0, 399 | 1023.0, 404 |

    All eleven ring points at -40 C and the five at 10 C ran at 2 ps, none again at 1 ps. The
    -40 C points' f fell by 0 to 0.075 %, most at the 8.04 GHz point (62 steps a cycle), past
    the loop's range, and by 0.061 % at 6.57 GHz. Current and vr kept their printed digits but
    for 0.1 uA at two points. The bands, the drift's holds and searches and the
    highest bandwidth kept their digits. The lowest bandwidth moved 0.17 % and the lock times by
    up to 0.9 % (250 MHz), the lock's sensitivity to its table (item 61). The lock point of the
    noise runs moved 0.07 mV in vc (0.368427 to 0.368498 V), and with it the p0 ISF's rms by
    1.8 %, the ring's share of rj by 2.3 % and rj by 0.77 %. That is more than the 0.2 % that
    the 2 ps table moved rj at tt and ss in item 61, and within the 0.7 to 1.3 % that doubling
    the kick charge moved it (item 59). The ISF runs keep their own 1.24 ps step, so the move is
    the ISF's sensitivity to where its kicks fall in the cycle (items 36 and 58), not a change
    in the ring. rj stays at 2.0 ps against the specification's 5 ps. The ring decks took 209
    against 290 s at -40 C and 104 against 150 s at 10 C (file times, both tables), and the
    bench 70 CPU s less in all.


84. The fresh-clone CI run of f777742 (empty HOME), with items 47 to 81 and the priorities of
    commit f87dc61 (osc, quad, model, loop and supply at full priority, the benches queued after
    them at nice 10). It ended SIGNOFF FAIL, 41 of 54 rows passed and 3 of 4 faults caught (the flow's
    could not be judged), with its rows in 72 minutes (4309 s; 81 for 52845db), the whole .ci/run
    in 88.4 minutes (5304 s) and 598 CPU minutes (706 for 52845db). Two benches failed:

    - The loop bench at ss. `loopprep place` stopped with "the oscillator runs do not start
      alike": p1's first clk45 edge after the counts' start (1.5 ns) lay at 1.501 ns, and p2's
      and p3's matching edges at 1.497 ns, just before it, so their first counted edges were the
      next ones, a cycle later. The bench read the placement through a here-string, so the
      failure was lost, the ten-cycle deck ran with an empty placement, and the bench ended on
      `loopprep tr` ("not a number"). Fix (commit 8e54e9c): the placement drops each run's edges
      before the latest run's first edge, less half a cycle, and then compares the starts; and
      the bench ends at once when the placement fails. On that run's own p1 to p3 files the new
      `loopprep place` gives the same placement to every digit for loop tt and ff and supply tt,
      ss and ff (err 30 ps and 0), and at loop ss 2.641816, 2.718753 and 2.623501 ns, within 2 ps
      of the supply bench's placement at ss.
    - The flow bench. It started at 21 minutes at nice 10 beside about 22 runs at full priority,
      got 8 % of a core in placement, and signoff stopped it at its 30-minute limit. The
      ringstart job at tt -40 C, started at the same time, took 31 of its 45 minutes for 139 CPU
      s. So nice 10 starves a job past its limit under that load, and nice 5 would still leave
      the ff srcsupply job (346 CPU s) near its 30 minutes. Every bench now runs at full
      priority (commit 8e54e9c).

    CPU s a job against the CI run of 52845db: quad 1017 and 1012 (2515, 2454), model 985, 924,
    1014 (1124, 1107, 1272), loop tt 4254 (3657) and ff 5151 (5771), supply 2436, 2329, 2519
    (1755, 1663, 2968; the supply deck now at 1.25 ps at every corner), ringstart 127 to 139
    (382 to 423), lockdet about 87 (277 to 296), div2 116 to 124 (185 to 196), pumpmm 369 to 374
    (438 to 457), srcsupply 209, 200, 346 (209, 199, 354). The machine ran up to 22 runs at once
    on 8 cores, since each job queued up to the supply bench starts up to four, and every run's
    CPU time grows with that load (loop tt 4254 against 3657 s with the same decks but the taps'
    dummy lane). Rows that moved against 52845db, each by a change of this round: power at tt
    1.65 to 1.97 mW and the supply jitter (1.13, 1.27, 1.08 to 1.16, 1.31, 1.10 ps) and spur by
    the taps' dummy lanes and the 1.25 ps step (items 47 and 48); the quad figures by the seed
    runs' settled start (item 63: 3.36 to 3.31 deg, 3.55 to 3.41 at wire 2); pump_offset by the
    PFD deck's earlier start (item 76, 0.02 ps); the model's lock time, lowest bandwidth and rj
    by the tables at 2 ps (items 58, 61 and 81). The range and gain rows, ringstart, div2,
    lockdet and pumpstart kept their figures. Not run: a whole CI of 8e54e9c. The flow bench on
    8e54e9c, by hand at full priority beside the loop bench at ss (`bash benches/flow/run.sh DIR`),
    gave the figures of 52845db (setup 0.466 ns, hold 0.022 ns, 0 markers, 5 % derate, period
    3.636 ns) in 734 CPU s and 6.1 minutes.
    The loop bench at ss on 8e54e9c (`benches/command.sh loop ss`, schematic) placed the
    reference at the mended alignment and ran to its end: kick 165.933 ps, residual 14.8339 ps
    (14.6145 in the CI run of 52845db), flatness 0.0686 % (0.0574), ten-cycle deck 10 edges
    from 29.972 to 18.085 ps (29.969 to 15.844), agreements 4.343 and 0.500 % (4.367 and
    0.507), power 1.777 mW, in 3553 CPU s and 21 minutes alone. The flatness and the last
    error moved with the taps' dummy lane, within their rows.
85. Runs a core. In the CI run of f777742 the same decks took far more CPU than alone: the
    loop bench's kick run at tt 1332 CPU s (its settle.cpu) against 636 s in a hand run of
    ab8c572 beside the supply and model benches (8 runs on 8 cores; per-run CPU read from `ps`
    every 3 s), the quad bench 1017 against 721 to 855 s, the model bench 985 against 709 s. Up
    to 22 runs shared 8 cores there, and a run's CPU time grows with the runs that share its
    core's caches. Change (commit 8ec96b1): every ngspice run of the loop, supply, model, quad
    and osc benches takes a slot, one of `nproc` lock files under build/slots, and holds it to
    its end (`slot` in benches/lib.sh); a block bench's one short run and the pumpmm bench's do
    not wait, so their short time limits (5 to 45 minutes) cannot lapse in the queue. signoff
    runs with -j 24, so that all 23 jobs of the long benches start at once: the supply bench had
    started 15.8 minutes into the run of f777742, behind 20 jobs. Hand runs on the slots: quad
    at tt 855 CPU s, 4.1 minutes, beside the supply bench (quad_err_deg 3.310, duty 49.589 to
    51.147 %, the CI run's figures); osc at ss 125 C 87 CPU s (109 in that CI run), bands 8, 7, 7,
    gain ratio 9.992.
86. Supply deck over two tone periods. The sideband and the spur are fitted on clk0's edges
    (meas/supply); 20 ns holds two tone periods and five reference cycles, the least that holds
    whole periods of both. On the clk0 files of the CI run of f777742 the first 20 ns of each
    40 ns window give sj_pp 1.167, 1.292 and 1.172 ps (40 ns: 1.162, 1.310, 1.101) and spurs
    -66.0, -71.9 and -56.9 dBc (-64.1, -68.7, -54.7) at tt, ss and ff; the second 20 ns give
    1.060, 1.311, 0.935 ps. The moves are the window's own spread, about 0.1 ps and 3 dB, against
    10 ps and -30 dBc. Change (commit 8ec96b1): the deck ends 20 ns after the first compared edge,
    and the lock check reads five divider edges in five reference cycles (`loopprep tr` takes a
    cycle count). Before, at tt on ab8c572 (hand run, 40 ns): 2111 CPU s, 31 minutes, the deck
    alone 1498 s; sj_pp 1.1620 ps, spur -64.08 dBc, power 1.969 mW, 10 edges. After, at tt on
    4a77e43 (hand run, 20 ns, beside a whole CI run from 06:28): sj_pp 1.1667 ps, spur
    -66.02 dBc, power 1.969 mW, 5 edges, first and last error 0.992 and -3.773 ps, 1475 CPU s
    and 29.5 minutes under that load.
87. Settling run at a larger step (not applied). The loop bench's two settling runs take 636
    and 791 CPU s at tt, at 4 ps, with about one step in 4 ps through the run. On the kick deck
    of the CI run of f777742 (tt): at 10 and 20 ps the step collapses about 50 ps in, at the
    reference buffer's input (xbref, a kit BUFx2 whose nodes start at 0 V under uic); the same
    with itl4=100, with method=gear and with abstol 1e-10 or 1e-9; without uic the operating
    point fails (the PFD's flip-flops). Breakpoints every 2 ps over the first 300 ps carry it
    past the start at 10 ps, but it collapses again at 10.3 ns at the same buffer, and over the
    first 6 ns it took 1268 steps and 41 CPU s against about 1500 steps at 4 ps. With those
    breakpoints and trtol 1 or 2, or at 6 ps, it collapses at 6.2 to 10.3 ns, again at xbref;
    with the three stimulus buffers replaced by 1 kohm from their sources it collapses at
    ref_in, the IP's own refbuf input, near the reference edges. Where a larger step ran, it
    took about as much CPU per simulated ns as 4 ps (1692 steps and 62 CPU s over 10 ns at
    10 ps, against about 2500 steps and 45 s at 4 ps), since each step needed more Newton
    iterations. The settling runs stay at 4 ps; their cost is the transistor core's, not the step.
100. Band search on the quad bench's deck. Applied. benches/osc/lockpoint.sh, which the loop and
    supply benches run first at each corner, searched on osc.sp, the oscillator with its seven
    dividers (the /16 divider on clk45 and three held in reset), at about 11.7 CPU s a
    nanosecond. It now runs quad.sp, whose dividers are their clock loads (item 65: f within
    0.003 % of the whole deck at half its CPU). The dividers' latch and stack holds of item 44
    go with them, and so does benches/quad/osc.sp. Before: commit 8811b70, after: the decks of
    commit 87b6fe7, each `bash benches/osc/lockpoint.sh DIR JOBS 2p 3.6e9 4.0e9 4.4e9` on the header
    and cells of the loop bench's ff job in the CI run of f777742 (ff -40 C, wire 1, the
    slowest search in that run), JOBS 2 before and 1 after, beside other helpers' runs (load 6
    to 13 on 8 cores). Schematic:

    | figure | before (osc.sp) | after (quad.sp) |
    |---|---|---|
    | probes, bands 2, 15, 29 at 0.35 V (GHz) | 3.0183, 5.4936, 7.3366 | 3.0183, 5.4935, 7.3366 |
    | round 1 vc at bands 5, 7, 9 (V) | 0.34909, 0.35207, 0.35583 | 0.34909, 0.35208, 0.35584 |
    | picked band, vc (V) for 3.6 GHz | 5, 0.33301 (3.6034 GHz) | 5, 0.33301 (3.6034 GHz) |
    | the same for 4.0 GHz | 7, 0.33014 (4.0001 GHz) | 7, 0.33014 (4.0022 GHz) |
    | the same for 4.4 GHz | 9, 0.33317 (4.4022 GHz) | 9, 0.33318 (4.4022 GHz) |
    | runs, CPU s | 9, 302.7 | 9, 124.3 |

    The search picked the same bands and vc to 0.01 mV. The run at band 7 read 4.0022 against
    4.0001 GHz, within the 0.2 % tolerance and within the spread of a cold run read from 1.2 ns
    (the quad bench's own search read 4.0022 GHz where its warm run gave 3.9999, CI run of
    f777742). lp_tune.dat, which the loop bench reads for its frequency step, moved by at most
    0.047 % (band 7, vc 0.325 V), and `loopprep searcherr` on it by 134.15 to 134.45 MHz. At
    ss -40 C (`benches/corner.sh ss -40 1`, after, one run at a time) every probe found its
    operating point with no hold, round 2's run at band 14 found none and ran again with the
    ring held at 0.19 V, and the search picked bands 11, 14 and 17 (vc 0.33618, 0.33527,
    0.34452 V), the bands of item 44 (band 14 at 0.33532 V there), in 89.7 CPU s. The ff runs
    before and after both lost their printed lines, because lockpoint.sh was edited while bash
    still read it; the figures above are from their logs, and lp_tune.dat from `quad tune` on
    their points. The ss -40 C run printed its lines. Not run: the loop and supply benches on the new search.
101. Osc bench rows at 3 ps. Applied. The rows (range counts, gain ratio, band_4g0, Kc and Kf)
    read f alone, from ring points that reach just past 3.6 and 4.4 GHz: at most 5.05 GHz over
    the twelve jobs of the CI run of f777742. At 3 ps that is 66 steps a cycle, where trap needs
    50 for frequency; 4 ps would give 49.5. The table and span modes (the model bench) keep
    2 ps, since their points reach 7 GHz. Before: commit 8811b70, after: commit 4b65d2b, each
    `benches/osc/run.sh DIR 1 rows` on the header and cells of the CI run's ff 125 C wire 2 job
    (173 CPU s there, the slowest), beside other helpers' runs (load 6 to 13). Schematic:

    | figure | before (2 ps) | after (3 ps) |
    |---|---|---|
    | ring points, runs_fine_step | 6, 0 | 6, 0 |
    | ring f (GHz), bands 0 to 10 at mid-rail | 3.2528, 3.6771, 4.0579, 4.4047, 4.7236, 5.0189 | 3.2519, 3.6759, 4.0563, 4.4026, 4.7209, 5.0157 |
    | bands 3.6 / 4.0 / 4.4 GHz, band_4g0 | 6 / 7 / 7, 4 | 6 / 7 / 7, 4 |
    | gain ratio | 9.920 | 9.921 |
    | Kc, Kf (MHz/V) | 4108.2, 414.1 | 4103.5, 413.6 |
    | cpu_s (bash's times) | 136.2 | 84.6 |

    Current and vr kept every printed digit. Each ring frequency fell by 0.028 to 0.064 %, most
    at the highest point, and Kc and Kf by 0.11 and 0.12 %, the size of the 1 to 2 ps move of
    item 80 (up to 0.028 % and 0.10 %). dc.sp, which the change leaves alone, took 39 s of the
    before run. At tt and ff -40 C, where ring points stopped at 2 ps before item 80, see
    item 102.
102. Osc bench source table at 50 mV steps of vr. Applied. dc.sp swept vr from 0.2 to 0.65 V in
    25 mV steps under each band's vc and vf sweeps. The source's current is nearly linear in vr,
    and meas/osc meets it with the ring's load line by linear interpolation. On the tables of
    item 101's after run, every second vr row alone gave every row's figure but gain ratio
    9.920 (9.921), Kc 4103.7 (4103.5) and Kf 413.7 (413.6 MHz/V); every third row moved the gain
    ratio to 9.917. Change (commit d4553fb): 50 mV steps, half the points. The whole bench
    (`benches/osc/run.sh DIR 1 rows`, ff 125 C wire 2 as in item 101) gave those figures, and its
    tables matched the decimated ones to 35 pA. CPU: dc.sp before and after, one after the other
    on the same folder, 42.1 and 36.8 s (load 15 on 8 cores); each of the 64 sweeps costs about
    as much to start as its points, so halving the points saves 13 %. The whole bench took 105.7
    CPU s at that load, against 84.6 for item 101's after run at load 6 to 13, so the load moves
    a job's CPU more than this change. At tt and ff -40 C (`benches/corner.sh tt -40 1` and
    `ff -40 1`, commit d4553fb, side by side):
103. Quad bench: seed runs read from 0.3 ns. Applied. Of the bench's CPU, the 90 seed runs
    take about 80 % (7.2 to 8.6 CPU s each, from the CI run's decks run alone), the band search's
    nine cold runs and three nominal runs about 15 %, the 31 source tables (1.5 s each) and tap
    trip points (0.1 s) the rest. The seed runs were read from 0.5 ns over 4.2 periods (items 64
    and 66), a third of each run before the window. On the CI run's decks of f777742 (tt, wire 1,
    run to their end by hand), windows of 4.2 periods started at 0.3 against 0.5 ns:

    | seed, f | quad (deg): 0.3 / 0.5 ns | duty low (%) | duty high (%) |
    |---|---|---|---|
    | 9, 4.4 GHz | 3.3204 / 3.3104 | 50.0201 / 50.0197 | 51.1324 / 51.1248 |
    | 7, 4.4 GHz | 1.0094 / 1.0094 | 49.9965 / 50.0013 | 51.1523 / 51.1471 |
    | 13, 4.4 GHz | 2.2677 / 2.2645 | 49.8126 / 49.8108 | 50.4400 / 50.4393 |
    | 9, 4.0 GHz | 3.2157 / 3.2003 | 49.9929 / 49.9885 | 51.0715 / 51.0681 |
    | 9, 3.6 GHz | 3.1322 / 3.1256 | 49.9567 / 49.9561 | 51.0183 / 51.0138 |
    | 21, 3.6 GHz | 1.9906 / 1.9965 | 49.5930 / 49.5894 | 50.3349 / 50.3374 |

    The moves, at most 0.015 deg and 0.005 %, are within the settled windows' spread of item
    63 (0.03 deg and 0.01 %). From 0.2 ns they grew to 0.020 deg. Change (commit 80c267f): the
    seed and nominal warm runs end 0.3 ns plus 4.2 periods after their start. Before: commit
    80c267f with QUAD_SETTLE=0.5e-9 (the decks of 8811b70), after: commit 80c267f, each
    `QUAD_JOBS=1 bash benches/quad/run.sh DIR` on the header and cells of the CI run's tt wire 1
    job, partly side by side, load 4 to 15. Schematic:

    | figure | before (0.5 ns) | after (0.3 ns) | CI run of f777742 |
    |---|---|---|---|
    | bands, vc (V) | 7, 9, 12; 0.33762, 0.35936, 0.35123 | the same | the same |
    | quad_err_deg (3.6 / 4.0 / 4.4 GHz) | 3.310 (3.126, 3.200, 3.310) | 3.320 (3.132, 3.216, 3.320) | 3.310 |
    | duty (%) | 49.589 to 51.147 | 49.593 to 51.152 | 49.589 to 51.147 |
    | nominal quad, duty | 0.195, 50.310 to 50.447 | 0.188, 50.313 to 50.448 | 0.195 |
    | f_mm min, max (GHz) | 3.5889, 4.4084 | 3.5889, 4.4086 | the same as before |
    | held, fine, stepped runs | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
    | CPU s | 620.0 | 492.2 | 1016.7 |

    The quadrature error rose by 0.010 deg and duty by up to 0.005 %, as in the hand reads,
    against the row's 4 deg. The seed runs are 12 to 14 % shorter; the rest of the 21 % fall is
    the machine's load, which was higher in the before run. Not run: wire 2 (the same decks with
    doubled wire loads). Tried and not taken: a larger step (the quadrature and duty are edge
    timing to 0.01 deg, at 114 to 139 steps a cycle at 2 ps, under the 200 that jitter takes), and
    fewer periods (4.2 leave the reduction its least four rising edges).
    | figure | tt -40 C: CI run of f777742 / after | ff -40 C: CI run / after |
    |---|---|---|
    | ring points, runs_fine_step | 5, 0 / 5, 0 | 4, 0 / 4, 0 |
    | ring f (GHz), lowest to highest point | 3.3613, 3.7095, 4.0364, 4.3454, 4.9157 / 3.3605, 3.7085, 4.0351, 4.3439, 4.9137 | 3.5810, 3.9987, 4.3879, 4.7532 / 3.5801, 3.9977, 4.3869, 4.7518 |
    | bands 3.6 / 4.0 / 4.4 GHz, band_4g0 | 7 / 8 / 7, 10 / the same | 7 / 7 / 7, 6 / the same |
    | gain ratio | 9.976 / 9.980 | 9.982 / 9.982 |
    | Kc, Kf (MHz/V) | 4137.2, 414.7 / 4135.5, 414.4 | 5076.6, 508.6 / 5076.1, 508.5 |
    | cpu_s | 171.3 / 105.2 | 134.6 / 87.3 |

    No point stopped at 3 ps, so none ran again at 1 ps. The ring frequencies fell by 0.02 to
    0.04 %, the gain ratio at tt -40 C rose by 0.04 %, and the counts and band_4g0 kept their
    values. The CI run's CPU was taken at a load of up to 22 runs on 8 cores (item 85).
110. The model's ring points at the step that trap needs (not taken). A scratch run of ring.sp
    at ss 125 C (decks of 8811b70) ran points 0, 2, 4, 6, 8 and 10 at 12, 6.3, 5, 4.2, 3.4 and
    2.4 ps, 50 steps a cycle at ff -40 C, the fastest of the model's corners then known. The
    points took 300 to 883 steps against 1058 to 1758 at 2 ps, but f fell by 0.21, 0.13, 0.12,
    0.10, 0.07 and 0.03 %, each more than the 0.07 % that 2 ps moved it from 1 ps (item 80).
111. The model's oscillator tables: ring runs to two whole periods, at a step of about a
    hundredth of a period. Applied (commits 72e8628 and 99cf883). Every ring run of the model's
    tables took the 2 ps ceiling throughout (1758 steps in 3.5 ns), so its CPU follows its length
    over its step. meas/osc reads whole periods after 1.2 ns and needs two; the osc bench's stops
    give five at the slowest corner. Cut to three periods after 1.2 ns at the slowest corner, the
    before run's waveforms at ss 125 C gave f within 0.035 % of the whole runs. The table and span
    runs of benches/osc/run.sh (the model's tables only) now stop points 3 to 10 at 2.5 down to
    1.8 ns in place of 3.3 down to 2.1 ns, while points 0 to 2 keep 3.5 ns. Each point steps at
    about a hundredth of its period at ff 10 C, the fastest of the model's tables, and 2 ps at the
    least: 5.5, 3.4, 2.9, 2.6, 2.3 and 2.1 ps for points 0 to 5. Point 0 stopped at 5.5 ps at
    ff -40 C (timestep too small at 2.17 ns, at the bias's node a, as in item 2), so a point that
    stops at its own step now runs again at 2 ps, and then at 1 ps as before. The osc bench's
    rows are run as before. At ss 125 C the eleven points' f moved by -0.04 % (point 0) to
    +0.02 %, their current by 0.3 uA at most and vr by 0.1 mV at one point. Of tune3.dat's 7200
    entries every one moved by -0.064 to +0.001 %, and the 999 between 3.5 and 4.5 GHz at vc 0.2
    to 0.5 V by -0.015 to -0.004 %.
112. The model's PFD deck at a 2 GHz reference. Applied (commit 72e8628). The eight cycles' pulses
    end within 0.2 ns of their edges, so the deck runs them 0.5 ns apart, in 4.81 ns in place of
    8.8 ns, at the same 2 ps step. At ss 125 C (benches/model/pfd.sp alone, on the before run's
    header and netlist) the overlap stayed 69.12 ps, the gain went from 1.0383 to 1.0336 and the
    offset from 1.474 to 1.625 ps. The pulse widths drift through either deck, since it starts
    the bias at its tt point and the bias's filters settle over about 0.5 us. At 1 GHz, cycles 0
    and 4 (the same skew) differ by 0.43 ps in up. The 2 GHz deck reads that drift 1.8 ns sooner,
    and its offset lies 0.15 ps nearer the start, less than the 0.2 ps that the 2 ps step moved it
    at tt. The model's drift error is the error left at the ramp's start and follows the offset one
    for one (item 113), in the pessimistic direction. The loop bench's agreement reads the same
    deck (params.sh). The loop model on the CI run of f777742's loop files at tt, with the offset
    raised by 0.15 ps, gave agree_phase_pct 4.33 against 4.23 (limit 20).
113. The model bench at ss 125 C before and after items 111 and 112. Before: commit 8811b70,
    `RUN_SLOTS=2 benches/command.sh model ss`, whose every figure is that of the CI run of
    f777742. After: commit 72e8628, `TEMP=125 RUN_SLOTS=2 benches/command.sh model ss` (the
    corner's own temperature; TEMP only names the folder). Commit 99cf883 changes nothing at ss,
    where no point stopped. Schematic parameters, model figures, each run with two ngspice runs at
    once on a machine that carried 10 to 15 other runs:

    | figure | before | after |
    |---|---|---|
    | lock_us (225 / 250 / 275 MHz) | 5.413 / 4.212 / 3.92 | 5.391 / 4.188 / 3.949 |
    | bands at 225 / 250 / 275 MHz | 10 / 13 / 17 | 10 / 13 / 17 |
    | bw_min_mhz, bw_max_mhz, pm_min_deg | 4.404, 5.414, 78.99 | 4.402, 5.416, 78.99 |
    | drift held, searches | 1, 0 | 1, 0 |
    | drift_err_max_ps, drift_vc_margin_v | 2.216, 0.07973 | 2.364, 0.07982 |
    | pfd overlap, offset (ps) | 69.12, 1.474 | 69.12, 1.625 |
    | isf_f_ghz, isf_p0_rms | 4.00705, 0.0232136 | 4.00728, 0.0233184 |
    | rj_ring_ps, rj_ps | 1.42094, 2.6739 | 1.43018, 2.67833 |
    | ring steps (both tables), PFD steps | 22378, 4556 | 16060, 2573 |
    | cpu_s, wall_s | 726.0, 749 | 458.2, 625 |

    The bands, the drift's holds and searches and the phase margin kept their digits, and the
    bandwidths moved by 0.05 % or less. The lock times moved by -0.6 to +0.7 %, the lock's
    sensitivity to its table (items 61 and 81, 0.9 % for 0.075 %). The drift error rose by 0.148
    to 0.152 ps at each of the three frequencies, the PFD offset's 0.151 ps (item 112). rj moved
    by 0.17 % through the ISF's lock point (item 81). The 50 K table (75 C) moved by -0.030 to
    +0.006 %. Against the runs' own counts, the ring runs took 28 % fewer steps and the PFD deck
    44 % fewer. The PFD deck alone took 103.2 CPU s at 1 GHz and 66.1 s at 2 GHz, run side by
    side, and item 110's scratch ring run took 12 ms a step. So the cuts account for about 37 s
    (PFD) and 75 s (6318 ring steps) of the bench's 268 s less CPU, and the rest is the machine's
    load, which set the before run's CPU 197 s under the CI run's 923.6 s with the same decks.
114. The model bench at ff after items 111 and 112: `benches/command.sh model ff` on commit
    72e8628 (schematic parameters, model figures, hand run on a loaded machine). Lock 4.204 /
    3.936 / 3.549 us at 225 / 250 / 275 MHz, bands 4 / 6 / 8, bandwidth 9.939 to 11.27 MHz, phase
    margin 74.69 degrees, drift error 0.8198 ps, rj 2.014 ps, in 699 CPU s. Against the CI run of
    f777742 at ff (lock 4.20 us at the worst, bandwidth 9.93 to 11.27 MHz, 74.7 degrees, drift
    error 0.71 ps, rj 2.02 ps, 1014 CPU s): the drift error rose by about 0.1 ps with the PFD
    deck's offset (item 112), the rest within the table's sensitivity of item 113.

90. ringstart (ring_latch.sp) at 4 ps in the 4 uA run and 3 ps in the 25 uA run, from 2 ps.
    Applied (commit a565c76). Attempt 70 found the cost to be devices times points, and 2 ps is
    over 480 steps a cycle of the 0.77 to 1.05 GHz ring at 4 uA. 4 ps leaves over 230 and 3 ps
    over 90 at 3.5 to 3.7 GHz. Before: `TEMP=-40 benches/command.sh block tt ring_latch` on
    8811b70, the slowest ringstart job of the CI run of f777742 (139.2 CPU s there). After: the
    same command on a565c76. The other five points ran as `benches/block.sh ring_latch CORNER
    TEMP` runs it, on the deck of a565c76, against the CI run of f777742 (2 ps). Start times in
    ns of the rings a and b at 4 and 25 uA, schematic:

    | point | 2 ps | 4 and 3 ps | CPU s, 2 ps / 4 and 3 ps |
    |---|---|---|---|
    | tt -40 C | 0.247, 0.269, 0.133, 0.103 | 0.250, 0.270, 0.133, 0.103 | 134.2 / 48.9 |
    | ff -40 C | 0.181, 0.255, 0.131, 0.099 | 0.181, 0.257, 0.133, 0.097 | 134.7 (CI) / 59.3 |
    | ss -40 C | 0.521, 0.293, 0.135, 0.109 | 0.522, 0.294, 0.134, 0.110 | 131.9 (CI) / 61.0 |
    | tt 125 C | 1.148, 0.850, 0.220, 0.246 | 1.148, 0.852, 0.219, 0.246 | 130.5 (CI) / 46.4 |
    | ss 125 C | 1.200, 0.848, 0.244, 0.254 | 1.201, 0.849, 0.244, 0.256 | 126.6 (CI) / 71.5 |
    | ff 125 C | 1.102, 0.842, 0.206, 0.242 | 1.104, 0.844, 0.207, 0.243 | 138.3 (CI) / 61.6 |

    Every ring oscillates at every point, as before, and every start moved by 3 ps or less, less
    than one step of the new runs. The points fell from 4024 to 2191. The hand runs' load was 6
    to 16 on 8 cores. Tried on the way and not taken: a variable step (at most 10 ps at 4 uA and
    3 ps at 25 uA) collapsed in the 4 uA run at ff -40 C (0.20 ns, at the mirror's gate pda) and
    at tt -40 C (0.43 ns, at a breaker's inner node); a fixed 5 ps at 4 uA collapsed at ff -40 C
    (0.60 ns, pda). 4 ps ran at all six points, but with one step of margin: a crossings case
    outside the six may still stop there.
91. Block benches with only the cells their deck calls. Applied (commit a565c76). benches/run.sh
    now passes each block deck's cells.spice through meas/cell_subset, with the cells named by
    the deck's instance lines, as the pumpmm bench does (item 75). ring_latch.sp keeps 18 of
    1866 cells (0.2 MB of 7.4). It saves the 0.7 to 0.9 s that ngspice spent reading the whole
    library, in each of the 21 block jobs. A deck whose instance line runs on to a '+' line, or
    that names a cell that no netlist defines, now stops the bench with an error.
92. div2 bench: the 3.2 GHz run at 2.8 ps, from 2 ps (112 steps an input cycle against 156).
    Applied (commit c03e36b). Attempt 74 found that 3 ps stopped that run at ff -40 C (the input
    buffer, 2.70 ns); 2.5 and 2.8 ps both ran there. The 7 GHz run keeps 2.8 ps. Before:
    `benches/command.sh block tt div2` on 8811b70, the slowest div2 job of the CI run of f777742
    (123.5 CPU s there). After: the same command on c03e36b. ff and ss ran as `benches/block.sh
    div2 CORNER` runs them, on the deck of c03e36b, against the CI run of f777742. Schematic:

    | point | first rise 7 GHz | first rise 3.2 GHz | points | CPU s |
    |---|---|---|---|---|
    | tt 25 C, before / after | 17.01 / 17.01 | 16.43 / 16.43 | 17700 / 14293 | 122.1 / 75.9 |
    | ff -40 C, CI / after | 16.75 / 16.75 | 16.31 / 16.31 | 17700 / 14293 | 115.8 / 62.1 |
    | ss 125 C, CI / after | 17.42 / 17.42 | 16.63 / 16.63 | 17700 / 14293 | 119.0 / 70.6 |

    Every count and reset check was met at each point, with 42 and 43 periods checked, and the
    reset levels moved by 0.1 mV at most. The points fell by 19 %. The CPU fell by more, but
    the before run had a load of about 6 on 8 cores and the after runs 15 to 17, so the points
    are the better measure of the cut. At ff -40 C, 2.5 ps gave the same figures too. Not run: the crossings
    cases (cold, hotlow, rchigh, rclow) at 2.8 ps.
93. lockdet bench at a variable step: not taken. The deck runs 15 ns at a fixed 3 ps, about
    5000 points, most of them between edges where nothing moves. With the step left to the
    truncation error under a ceiling of 20 ps it stopped at ff -40 C at 0.107 ns, and under 6
    ps at 0.287 ns, each with the step collapsed at the gate node of the reference buffer (xbr,
    a kit BUFx2 whose input net has femtofarad-scale parasitics). The bench keeps 3 ps and
    only loads fewer cells (item 91). `benches/command.sh block ss lockdet` on c03e36b, its
    slowest CI point (92.2 CPU s in the CI run of f777742): phase_ok 1, 0 and 0 at 0, +50 and -50 ps, D 213.6495 ps and Tf 197.2790 ps, the CI run's
    figures to the last digit, in 72.5 CPU s at a load of about 17 on 8 cores.
94. pumpmm's PFD deck stops at 0.40 ns, from 0.42. Applied (commit 30700a4). Every pulse of
    the 31 runs a corner had ended by 0.370 ns in the CI run of f777742 (ss, the latest), and
    the reduction reads only the pulses' widths, so the last 20 ps of each run only waited. The
    steps up to 0.40 ns are the same, so the figures are too. Before: `benches/command.sh pumpmm
    tt` on a565c76 (the deck of 8811b70), the slowest pumpmm job of that CI run (374.0 CPU
    s there). After: the same command with the change. Every figure
    printed the same to the last digit (offset 5.932 ps at seed 18, pumps alone 2.809 ps, overlap
    53.42 ps, coarse 2.4812 % rms and 5.4002 % worst, fine 20.6233 %). Each PFD run fell from
    447 to 426 points (5 %). CPU 253.8 s before and 301.9 s after, the after run at a load of
    about 17 against about 8, so only the points measure the cut.
    Tried and not taken: the edges 50 ps sooner (en at 50 ps, ref and fb at 100 ps) and a
    0.37 ns stop moved the nominal circuit's net up - dn at ss 125 C from -3.381 to -1.713 ps
    and seed 16's from -10.469 to -6.894 ps (widths at vdd/2 from the deck's own files), since
    en then rises as the supply ramp ends. The edges 20 ps sooner with en where it is moved the
    nominal by 0.036 ps for 20 points of 447. A row 5 ps wide with the figure near 5 to 9 ps
    takes neither.
115. The fresh-clone CI run of 9b3b535 (empty HOME; the benches of 4ed4d0f, with items 85 to 114):
    SIGNOFF OPEN, 53 of 54 rows met (pump_offset open, on the pending list) and 4 of 4 faults
    caught, in 34.9 minutes from .ci/run's start to its end (2091 s; rows 29.3, fault check 4.2)
    and 240 CPU minutes for the whole .ci/run (bash's times), against 88.4 minutes and 598 CPU
    minutes for f777742. CPU s a job (the README's table has every job): loop 1921, 1997, 2220
    (tt, ss, ff), supply 749, 731, 762, model 337, 351, 357, quad 363 and 387, osc 34 to 81,
    flow 394, pumpmm 160 to 186, srcsupply 91 to 180, ringstart 28 to 36, div2 38 to 46, lockdet
    32 to 36, pumpstart 3 to 9; fault check: model 288 to 331, srcsupply 80 to 143, flow 385.
    The loop, supply and quad decks are those of f777742 but for the supply's 20 ns window and
    the band search, so most of their fall is the run slots (item 85): loop tt 4254 to 1921 CPU s.
    The loop bench at ff ends the rows: its band search and oscillator runs take about 9 minutes,
    then its tr deck about 20. Every row kept its figure within its bench's noise against
    f777742 and 8e54e9c's hand runs, but for the moves of items 86, 100 to 103 and 111 to 114:
    supply jitter 1.17, 1.29, 1.17 ps and spur -66.0, -71.9, -56.9 dBc (the 20 ns window),
    quad 3.32 deg (3.31), lock time at ss 5.39 us (5.41), drift error 1.07, 2.36, 0.82 ps (0.99,
    2.22, 0.71; the PFD deck's offset). The README's table sets each row beside a32f926.
    A CI run of 4ed4d0f on the CI service's machine (the same benches) exited 2 after 97.6
    minutes with 647 CPU minutes (630 user, 17 system); the part of its output on record holds
    only the pending list and make's error, so the row or job that failed is not known. Its CPU,
    2.7 times this run's, is what the runs took when more of them shared the cores than there
    were cores (item 85), as if the slots had not held the runs to 8 there: nproc reports the
    processors that a process may use, not a container's CPU quota. The slots are now at most 8
    and at most the cgroup's quota when one is set (commit 0c546a9), and the pumpstart job's
    time limit (its run takes seconds, after up to two minutes' wait for a slot) is 15 minutes
    and the flow's 60, so that a loaded machine does not stop them; neither was seen to fail.
116. The fresh-clone CI run of a51089f (empty HOME), with item 115's slots and time limits, the
    logic of review T2 to T5, the noise basis and vco_src's flicker cut (T6), the supply jitter
    by tone (T1, measurement) and lf_fine's C1 at 240 fF (T10): SIGNOFF OPEN in 35.2 minutes
    (2113 s; rows 29.3, fault check 4.4) and 244 CPU minutes, 54 of 57 rows met and 4 of 4
    faults caught. Open, each on the pending list: pump_offset (as before), sj_sweep (new, 26.8
    to 59.1 ps pp) and model_logic_failures (new, 1 of 22 at ss). CPU s a job against item 115:
    model 400, 377, 480 (337, 351, 357), srcsupply 127, 128, 212 (98, 91, 180), loop 1881, 1970,
    1986, supply 726, 704, 780, quad 358 and 364, flow 455, the rest within 10 s. The loop bench
    at ff still ends the rows at 29.3 minutes.

## Supply rejection and noise basis

Review findings T1 (the oscillator follows supply tones below the loop bandwidth), T6 (the jitter
estimate rests on BSIM-CMG's default noise parameters) and T10 (the settling residual is the
coarse path's tail). Attempts are numbered within each part.

### Band bias without a supply term

The bias in circuits/ is still the one with the supply term (IU R1 = (vdd + Vd)/2). A bias
without it was designed and verified on most rows (commits 0aaf20c and f5e7aef), but the
model bench's filter deck then found no operating point at tt and ff, so circuits/bias.sp was
restored to that of commit 2984631. The design and its figures are kept here.

The candidate sets 8 IU = Vgs1/R1 + Ib, with nothing taken from vdd. N1 and N2 hold Vgs1 over
R1 as before. N1b, at a tenth of N1's current density with its drain on g, sinks Ib = dVgs/Rh,
which rises with temperature while Vgs1 falls 0.27 mV/K, so IU stays within 4 % over -40 to
125 C at each corner and process is left to the bands. Without the R2 branch the loop also rests
at zero current, so a start-up leg (Rst, Nsd, Nst) pulls pe down until nbi rises.

What vdd still reaches is DIBL in the PMOS copies. Their drains sit at fixed voltages (d, nbi)
while their sources move with vdd, and the summing diode's Vsd does not move. In the kit's
models this is 0.6 /V of current at 0.19 V of Vsd and 0.23 /V at 0.33 V, the same at l=100n,
300n and 1 um. A cascode does not fit, because two PMOS above nbi (0.34 to 0.39 V) leave about
0.3 V at 0.665 V. The candidate therefore returns 7 IU through Npx, a copy with the same error,
into R1, where it takes the error out of N2. Rx sets Npx's Vsd equal to Np3's so that their
DIBL matches, and N2 is wide (96 fins) so that d sits low and Np1 has 0.3 V of Vsd.

The bias_psr block bench measures the band current's rejection. It runs the real bias and
vco_src at band 16 with vc and vf held from vss at vdd/2 and vr at 0.39 V (the ring's level
near 4 GHz). It prints the .ac of the source current per volt of vdd, the same for IU alone (a
replica) and for a second source on a quiet copy of nb (vco_src's own share), and the source
current's change from -40 to 125 C. Figures are from the schematic, `benches/block.sh bias_psr
CORNER`, 0.7 to 2.6 CPU s a corner.

| dI/I per V of vdd, or % | tt, bias of 2984631 | tt, 0aaf20c | ss, 2984631 | ss, 0aaf20c | ff, 2984631 | ff, 0aaf20c |
|---|---|---|---|---|---|---|
| IU at 1 kHz | 1.415 | 0.070 | 1.570 | 0.106 | 1.314 | 0.047 |
| source current at 1 kHz | 1.284 | 0.251 | 1.585 | 0.542 | 1.146 | 0.161 |
| source current at 100 kHz | 0.912 | 0.225 | 0.960 | 0.490 | 0.964 | 0.152 |
| source current at 300 kHz | 0.445 | 0.203 | 0.545 | 0.468 | 0.539 | 0.134 |
| source current at 1 MHz | 0.231 | 0.196 | 0.429 | 0.455 | 0.218 | 0.126 |
| source current at 10 MHz | 0.146 | 0.147 | 0.316 | 0.344 | 0.112 | 0.106 |
| source current at 100 MHz | 0.098 | 0.100 | 0.248 | 0.272 | 0.070 | 0.069 |
| source on a quiet nb at 1 kHz | 0.186 | 0.190 | 0.386 | 0.418 | 0.127 | 0.124 |
| source current, -40 to 125 C | +9.7 % | +6.1 % | +8.4 % | +5.7 % | +10.0 % | +6.4 % |

With the candidate, the source's rejection below 1 MHz is mostly vco_src's own (the quiet-nb
row). Its cascode gate vk moves 83 mV per volt of vdd, because the PMOS copy Ncp that feeds Nvk
has the same DIBL, kd follows vk, and the band sinks have 1.25 /V of drain conductance at tt (a
scratch .ac of vco_src with nb held, on 0aaf20c, not kept).

bias_pts on 0aaf20c (R = 8 R1 = 25 kohm x rfac): IU 10.21 / 9.87 uA at tt -40 / 125 C, 8.76 /
8.56 uA at ss, 12.51 / 12.08 uA at ff; I x R 241.7 to 262.9 mV over the six points, +-4.2 %
(the bias in circuits/: +-5.1 %), and +-0.25 % over vdd +-5 % (+-4.9 %); IU within 2 % 45 to
188 ns after a 100 ns ramp. IU is 7 % higher at ss 125 C and 4 % lower at ff -40 C than now.

Rows on 0aaf20c, hand runs (schematic), against the fresh-clone CI run of 9b3b535:

| row | tt | ss | ff | run |
|---|---|---|---|---|
| bands at 3.6 / 4.0 / 4.4 GHz, -40 C | 7 / 7 / 7 (CI 7 / 8 / 7) | 7 / 7 / 7 (7 / 7 / 8) | 8 / 8 / 8 (7 / 7 / 7) | `TEMP=-40 RUN_SLOTS=2 benches/command.sh osc CORNER`, 61, 50, 57 CPU s |
| bands, 125 C | 7 / 7 / 7 (7 / 7 / 7) | 7 / 7 / 7 (8 / 7 / 7) | 6 / 7 / 7 (5 / 6 / 7) | the same at 125 C, 38, 25, 50 CPU s |
| bands, wire 2 | | 7 / 7 / 7 at -40 and 125 C (8 / 8 / 8, 7 / 8 / 8) | 6 / 7 / 7 at 125 C (6 / 7 / 7) | WIRE=2, 48, 26, 57 CPU s |
| gain ratio | 9.977, 9.923 | 9.910, 9.813 | 9.977, 9.923 | the same runs (CI 9.92 to 9.99) |
| src_supply_rejection (0.2 /V) | 0.1036 (0.1015) | 0.1424 (0.1435) | 0.0924 (0.0917) | `benches/block.sh src_supply CORNER`, 75, 76, 152 CPU s |
| pump_start (1000 ns) | 688.4 | 991.2 | 440.6 ns, both temperatures | `benches/block.sh pump_start CORNER T`; vq sets it, as in CI |
| nb within 0.1 %, -40 / 125 C | 183.5 / 195.9 | 272.5 / 299.7 | 117.0 / 123.9 ns | the same runs' waveforms through meas's settle |
| model: lock, bandwidth, margin | 3.996 us, 6.97 to 8.01 MHz, 77.17 deg (CI 4.218, 6.89 to 7.83, 77.32) | on f5e7aef: 4.736 us, 4.91 to 5.88 MHz, 78.73 deg (5.391, 4.40 to 5.42, 78.99) | no operating point | `MODEL_JOBS=3 PARAMS_JOBS=2 RUN_SLOTS=2 benches/command.sh model CORNER`, 338 and 299 CPU s |
| model: drift error, vc margin, rj | 1.128 ps, 0.102 V, 2.278 ps (1.066, 0.104, 2.298) | on f5e7aef: 2.412 ps, 0.105 V, 2.538 ps (2.364, 0.080, 2.678) | | the same runs |

Attempts:

120. Before: the bias of commit 2984631, the first columns above.
121. Vgs1/R1 alone (R1 = 25 kohm, R2 branch removed, start-up leg added): IU at 1 kHz 0.39
    (tt), 0.61 (ss), 0.26 /V (ff), source current 0.50, 0.87, 0.33 /V, IU down 13 % from -40 to
    125 C at tt (bias_psr and bias_pts on 2984631 with the variant, not committed). What was
    left is the copies' DIBL: 14 %/V through Np1 and Vgs1, 22 %/V through Np3.
122. Failed: a cascode under the summing diode (gate on g), so that every copy's Vsd would follow
    vdd alike. With slvt, 0.093 /V at tt but 0.32 /V at ss, where the cascode had 0.06 V of Vsd.
    With lvt, the diode went into triode at tt, 0.92 /V. Cause: the diode's Vsg (0.23 to 0.3 V)
    cannot hold two saturated devices. No fix at 0.665 V.
123. Failed: cascodes on Np1 and Np3 with their gate from a resistor or two PMOS diodes. IU fell to
    5.7 to 6.0 uA at ss and 8.3 uA at ff 125 C, 0.48 /V at ss. Cause: two PMOS above nbi leave
    each about 0.1 V. No fix.
124. No effect: the PMOS copies at l=300n and 1 um, 0.37 /V at tt against 0.39.
125. Npx (3 IU, then 7 IU) back into R1: 0.25 and 0.22 /V at tt; with N2 at 96 fins 0.127; with
    Rx, IU at 1 kHz 0.061, 0.100, 0.039 /V, but IU fell 17 % from -40 to 125 C and I x R spread
    +-12.3 % against the architecture's +-10 % (not committed).
126. N1b and Rh, a PTAT sink on g (commit 0aaf20c): the tables above. The model bench met every
    row at tt, and stopped at ss (osc's dcw deck at 75 C) and ff (lf.sp at -40 C): no operating
    point, gmin and source stepping failed.
127. Failed: a 1 Gohm DC path from pe to vss (commit f5e7aef), since pe has none at zero current.
    The model bench then met every row at ss, but lf.sp found no operating point at tt and ff.
    Scratch runs of lf.sp (ff -40 C) and dcw.sp (ss 75 C) with 800 Mohm, 1 and 2 Gohm on pe and N2
    at 24 to 96 fins passed or failed with no pattern, and without the start-up leg dcw failed
    throughout. Cause: not found; the Newton path of those decks is marginal (the old bias
    also needs gmin stepping there), and the new loop, with its zero-current state and large
    weak-inversion devices (N1b 200 fins, N2 96, Npx 84), tips it. Not applied: circuits/bias.sp
    is the one of 2984631 again. Next: a start-up that keeps a DC path in every Newton step (a
    small always-on current into the loop that carries no vdd term), smaller devices at the same
    densities, and the model bench's lf.sp, the osc bench's dcw.sp and the loop's prep deck as
    the convergence test at all six points before any row.

### Fine path against the mid-rail copy, and its range over the kick

128. The fine V-to-I against vm, on a scratch copy of the tree (not committed). A replica of Nf
    and Rf on vm sinks the same current through a PMOS diode whose 1:1 copy feeds pg, so the
    sum carries I(vf) - I(vm) and only vf - vm moves the ring. Nf and Rf are unchanged, so the
    fine gain should be too (not measured), and the copy's Vsd equals the diode's, so their DIBL
    matches. The port was
    carried through dolmen_top (vmref of dolmen_core), dolmen_osc, the behavioural oscillators
    and every deck that instantiates vco_src. A block deck with vf and vm from lf_fine's own RC
    copy and dividers (vc held, band 16, vr at 0.39 V) gave the source current per volt of vdd,
    before / after, on the bias of attempt 125: 0.292 / 0.244 at 1 kHz, 0.227 / 0.195 at 1 MHz
    (tt), 0.529 / 0.482 and 0.422 / 0.398 (ss), 0.210 / 0.161 and 0.172 / 0.130 /V (ff). The
    fine path's share (about 0.05 /V) goes, and what is left is the source's own. It was not
    run through the osc, model, quad, noise or loop benches, because the bias it was built on is
    not applied. Its replica adds the thermal noise of vmref's 67 kohm divider at the fine gain,
    about 0.25 ps rms after the loop at tt (a hand estimate, not simulated).

### Settling tail (review T10)

The settling run's residual was 14.33, 14.83 and 15.57 ps at tt, ss and ff (CI run of 9b3b535)
against the 20 ps row and a 10 ps aim. The model with ideal pumps leaves -6.2 ps over the same
cycles. Schematic figures from hand runs in the worktree of the change; model figures from the
model bench on the same circuits.

160. C1 of lf_fine from 80 to 240 fF. The fine pump's charge at a 100 ps lead
    (`benches/block.sh pump_mm_pe tt`) rises from 22.47 fC (76 % of I1 x 100 ps) to 28.08 fC
    (95 %), and the pump node's jump falls from 257 to 108 mV; 160 fF gave 26.83 fC and 400 fF
    28.85 fC. The filter's lower pole falls from 132 to 75 MHz (tt) and from 92 to 52 MHz with R
    and C at 1.2 x, about 10 wc, below the 12 wc of review fault R7. Model bench on the circuits
    of 9b3b535 with this C1: phase margin 74.33 / 76.01 / 71.94 degrees (tt / ss / ff; 77.32,
    78.99, 74.69 before), bandwidth within 0.2 %, lock 4.57 / 4.72 / 4.69 us. Loop bench at tt
    (`benches/command.sh loop tt`): residual 12.60 ps (14.33), kick 162.38 ps, 10 edges, sign 1,
    agreement 3.93 and 1.30 %. The error now follows the model's for the first dozen cycles
    (139.7 against 138.0 ps after one cycle) but still passes zero about two cycles sooner and
    ends near -12.6 ps where the model levels at -6.2 ps, so most of the rest is not the pump's
    compression. Applied.
161. Cc of lf_coarse from 70 to 140 pF beside item 160, halving wz/wc. Loop bench: residual 8.09 /
    7.95 / 8.99 ps (tt / ss / ff), kick 162.37 / 165.93 / 157.86 ps, 10 edges and sign 1 at
    every corner, agreement 2.94 / 2.79 / 3.48 % (kick) and 0.99 / 0.50 / 1.71 % (frequency
    step), flatness unchanged. Model bench (logic of 9b3b535): phase margin 75.6 / 77.4 / 73.3
    degrees, lock 5.69 / 7.01 / 5.43 us, drift error 3.21 / 5.70 / 1.32 ps. With the logic of
    review T2 to T5 (tie-break count, watchdog that acts on one missing edge in lock) the model
    bench at ss failed: its cold start at 250 MHz closed on band 12 and searched again every 4 to
    9 us until its 40 us end, and 9 of the 22 scenarios failed. The cause was not isolated in
    this round; a cycle slip during the slower coarse settling, read as a missing reference, is
    the likely one. Not applied.
162. Item 160 alone with the new logic and the noise redesign of vco_src (model bench, hand runs
    on the merge of both): lock 7.85 / 7.75 / 6.49 us, phase margin 74.09 / 76.11 / 71.98
    degrees, drift error 0.97 / 1.83 / 0.82 ps, rj on the noise basis 3.88 / 4.47 / 3.31 ps. The
    one scenario that fails at ss fails without item 160 too (item 163). The loop bench with
    item 160 alone was run at tt only (item 160); its residual at ss and ff comes from the next
    CI run.
163. The aim of 10 ps is met only with item 161, which the new logic does not take yet. The loop
    model's cold start at 250 MHz on the parameter file of the CI run of a51089f at ss, with
    only lf_coarse's cc raised from 84 to 168 pF (`dolmen_model cold`, model), closes on band 12
    at 6 us and searches again 4 us later, then every 8.75 us to its 40 us end; with 84 pF it
    locks at 7.75 us. The 4 us is the logic's ACQUIRE_TIMEOUT of 1024 reference cycles, within
    which the lock flag now needs 256 cycles of phase_ok in a row (64 before review T5's
    repair), and the slower coarse tail keeps the error outside lockdet's window too long. A
    longer acquire window would take Cc at 140 pF, but the lock time at ss would then come near
    its 10 us row (7.75 us now, and the larger Cc added 1.6 us in item 161), so the split by the
    coarse pump's current (its mismatch rows then need a rerun) is the other way to try.

### Rejection, supply jitter and the noise basis in the benches and the model

The kit's model cards carry no noise parameters, so .noise on them uses BSIM-CMG's defaults:
flicker coefficients (NOIA, NOIB, NOIC) exactly 100 times below BSIM4's NMOS defaults, and the
charge-based channel noise of TNOIMOD = 0, which gives long-channel theory's gamma of 2/3. On
them the ring alone reached a figure of merit of -167.0 dB at tt and -166.3 dB at ss, beyond the
thermal bound of about -165 dB (review T6). The noise benches now run on a basis set from the
models' documented defaults, not from the result, on their own copy of the corner's model cards
(benches/noise/run.sh writes it into the run folder; the kit's files are not touched):

| parameter | NMOS | PMOS | BSIM-CMG default | reason |
|---|---|---|---|---|
| NOIA | 6.25e41 | 6.188e40 | 6.25e39 | BSIM4's default for the type |
| NOIB | 3.125e26 | 1.5e25 | 3.125e24 | BSIM4's default for the type |
| NOIC | 8.75e9 | 8.75e9 | 8.75e7 | BSIM4's default |
| NTNOI | 3 | 3 | 1 | channel thermal noise at a gamma of 2, a short-channel factor assumed, not fitted |

The BSIM4 values are those of ngspice's BSIM4 model setup; the BSIM-CMG values are those of the
kit's BSIM-CMG 111 Verilog-A source. The .noise decks run twice, once on the basis
(noise/noise.txt, which gives rj_ps) and once on the kit's cards as they are
(noise/default/noise.txt, which gives rj_default_ps). The ISF runs are transients, on which the
noise parameters have no effect, so they run once. The whole noise bench, both sets, took 75 s
of wall time at tt by hand (two ngspice runs at a time), and the model bench 175 to 210 s at
each corner (item 144's runs). The cross-check (benches/noise/crosscheck.sh) injects the
basis's spectra. The ring's figure of merit is
L(10 MHz) - 20 log10(f0 / 10 MHz) + 10 log10(P / 1 mW), with P the ring's current (the source's
current into vr held at its mean level) times that mean level.

140. The random jitter row on the noise basis, circuits unchanged (commit a60a319). The noise
    bench and `dolmen_model rj` by hand on the parameter files of the model bench of the
    fresh-clone CI run of 9b3b535 (model on ISF and .noise):

    | | tt | ss | ff |
    |---|---|---|---|
    | rj on the basis | 4.80 ps | **6.24 ps** | 3.76 ps |
    | of it: ring / source / bias / fine pump | 1.92 / 4.29 / 0.79 / 0.50 ps | 2.50 / 5.63 / 0.83 / 0.54 ps | 1.68 / 3.25 / 0.75 / 0.44 ps |
    | rj on BSIM-CMG's defaults | 2.30 ps | 2.68 ps | 2.01 ps |
    | ring FOM on the basis / defaults | -162.2 / -167.0 dB | -161.5 / -166.3 dB | -161.6 / -166.4 dB |
    | ring power counted | 0.195 mW | 0.191 mW | 0.209 mW |

    The figures on the defaults are the CI run's own, so the two sets differ only in the cards.
    The ring's share grows by the thermal factor (1.73 x in ps), and the source's by 2.2 to 2.6 x,
    since its devices are small and their flicker now leads. The row was missed at ss.

The srcsupply bench keeps its 100 MHz ring-current row and now also gives the whole
oscillator's rejection, df/f per volt of vdd, from 1 kHz to 100 MHz at the band it picks. A 1 kHz
tone cannot be a transient, so the curve is an .ac of vco_src's output current (with the bias and
the band bits through kit buffers on vdd) into vr held at the ring's running mean, times the
ring's df/dI. The df/dI comes from a static run with vdd 10 mV up against the tone run's first
5 ns, which has no tone yet. vq is held in the static run and the .ac, so the curve leaves out
vq's path, which the model adds from lf_fine's own network. The ring is not the .ac load, because
its DC operating point is the stalled ring (p0 = n0 at 0.21 V at tt), not the running one.

The model bench runs the same .ac (benches/model/supply.sp) at the noise benches' operating
point, takes the ring's df/dI from their ISF (kvr), and `dolmen_model sj` puts the sum of the
oscillator's rejection and Kf times vq's path (vf per volt of vdd with no pump current) through
1 / (s (1 + Ls)). Its row sj_sweep is the worst of the seven tones for a 10 mV pp tone at 4.0 GHz.

130. srcsupply bench: rejection at every tone. `benches/block.sh src_supply CORNER` on the deck of
    7b99a37 (schematic). df/f per volt from the .ac, with the transient checks:

    | figure | tt | ss | ff |
    |---|---|---|---|
    | band, f (GHz) | 9, 3.976 | 9, 3.927 | 5, 3.791 |
    | didv_per_v (row, limit 0.2 /V) | 0.101 | 0.144 | 0.092 |
    | df/f per volt at 1 kHz / 100 kHz / 300 kHz | 0.709 / 0.502 / 0.239 | 0.804 / 0.471 / 0.234 | 0.622 / 0.523 / 0.292 |
    | df/f per volt at 1 / 3 / 10 MHz | 0.113 / 0.088 / 0.068 | 0.158 / 0.131 / 0.099 | 0.114 / 0.071 / 0.056 |
    | df/f per volt at 30 / 100 MHz | 0.057 / 0.043 | 0.086 / 0.060 | 0.046 / 0.040 |
    | static run: df/f per volt (DC) | 0.708 | 0.797 | 0.622 |
    | source dI/I per volt, DC: .ac / static run | 1.148 / 1.145 | 1.391 / 1.378 | 0.931 / 0.931 |
    | source dI/I per volt, 100 MHz: .ac / tone run | 0.069 / 0.071 | 0.104 / 0.108 | 0.059 / 0.061 |
    | df/f per volt, 100 MHz, from the tone run's edges | 0.014 | 0.035 | 0.023 |
    | ring df/dI (GHz/mA): static run / noise benches' ISF | 4.36 / 4.60 | 4.12 / 4.22 | 4.52 / 4.73 |
    | CPU s (a loaded machine) | 88 | 85 | 161 |

    The .ac agrees with the transients on the source current at DC (within 1 %) and at 100 MHz
    (within 4 %). The ring's frequency tone at 100 MHz, fitted to the edges of the tone run
    (meas/supply with the tone's amplitude), is only 0.33 (tt), 0.58 (ss) and 0.57 (ff) of the
    .ac current times df/dI, so the curve is high at 30 and 100 MHz. The cause is the taps'
    own supply term (attempt 133). The low tones, which set the row, rest on the DC end, where
    the static run agrees.
131. Model: supply jitter and the row sj_sweep (max 10 ps pp): not met. `MODEL_JOBS=3
    PARAMS_JOBS=2 RUN_SLOTS=2 benches/command.sh model CORNER` on d3dae95 (model, on the
    schematic's parameters at the corner), 10 mV pp, ps pp:

    | tone (MHz) | 0.1 | 0.3 | 1 | 3 | 10 | 30 | 100 |
    |---|---|---|---|---|---|---|---|
    | tt | 33.6 | **41.2** | 33.3 | 22.7 | 10.9 | 3.6 | 0.76 |
    | ss | 66.4 | **73.0** | 62.3 | 44.2 | 17.5 | 5.5 | 1.07 |
    | ff | 17.9 | **27.8** | 24.8 | 16.4 | 8.4 | 3.1 | 0.74 |

    The oscillator's own term is most of it: at 0.3 MHz its df/f is 0.249 /V at tt against
    0.044 /V through vq's path. The worst tone is 0.3 MHz at every corner, above the coarse zero
    (about 0.36 MHz) and far below the bandwidth. The cause is the band bias's vdd term, which
    nb's filter removes only above about 100 kHz. The bias redesign follows, so the row stands on
    signoff/pending. The supply deck (transistors, 100 MHz tone) gives 1.17 ps pp at tt where the
    model gives 0.76 ps, so at 100 MHz the loop's other blocks add to the oscillator's share.
    The model bench's CPU was 305.7, 299.1 and 336.2 s at tt, ss and ff (CI run of 9b3b535:
    337.2, 351.2 and 357.4 s, a more loaded machine); the supply deck costs about a second.
132. make loop-tone: the supply bench's deck with a 10 mV pp, 10 MHz tone (`benches/run.sh
    supply tone NS`), printed beside the model's 10 MHz figure. `make loop-tone-stub` on d3dae95
    built the deck with the tone line and the band bits' kit buffers on vdd and ran it to
    8.64 ns (2 ns after the first compared reference edge), in 6.5 CPU minutes with the
    preparation runs, and printed no jitter figure, as a stub should. The 200 ns run has not
    been run. The rows' path is unchanged: `RUN_SLOTS=2 benches/command.sh supply tt` on
    ed5dc32 gave the CI run of 9b3b535's figures to the last digit (1.1666 ps pp, -65.98 dBc,
    1.969 mW, 5 edges) in 757.2 CPU s.
133. srcsupply bench: the taps' own supply term. Two variants of the deck by hand at tt on
    7b99a37, with the taps on a vdd of their own, found that term. With only the taps' vdd
    carrying the 100 MHz tone the ring's frequency tone was 0.047 /V, and with only the taps' vdd
    10 mV up the ring ran 0.050 /V slow. The static run had folded that into the ring's df/dI,
    and at 100 MHz it cancels most of the source's path. The deck now steps the taps' feed
    alone (Vtap), keeps it out of df/dI and adds it to the .ac curve. `benches/block.sh
    src_supply CORNER` on 8c3b134 (schematic), df/f per volt:

    | figure | tt | ss | ff |
    |---|---|---|---|
    | taps' term at DC | -0.050 | -0.042 | -0.052 |
    | ring df/dI without it (GHz/mA), against the ISF | 4.67 / 4.60 | 4.33 / 4.22 | 4.90 / 4.73 |
    | 1 kHz / 100 kHz / 300 kHz | 0.709 / 0.499 / 0.228 | 0.805 / 0.465 / 0.215 | 0.622 / 0.522 / 0.287 |
    | 1 / 3 / 10 MHz | 0.086 / 0.051 / 0.030 | 0.129 / 0.100 / 0.065 | 0.098 / 0.040 / 0.019 |
    | 30 / 100 MHz | 0.016 / 0.0072 | 0.050 / 0.023 | 0.0081 / 0.010 |
    | 100 MHz from the tone run's edges | 0.014 | 0.035 | 0.023 |
    | didv_per_v (row) | 0.101499 | 0.143532 | 0.091714 |
    | CPU s | 116 | 112 | 188 |

    The ring's df/dI now agrees with the noise benches' ISF within 4 %, and the DC end with the
    static run within 1 %. At 100 MHz the curve is now 0.5 (tt), 0.65 (ss) and 0.45 (ff) of the
    tone run's edges, since two terms of near equal size cancel there; the row's tones are far
    below. The row src_supply_rejection moved in its fourth digit at ff (0.091678 to 0.091714),
    from the new 0 V source. The bench's CPU rose by about a quarter with the taps' run.
    `dolmen_model sj` on the model bench's parameters of d3dae95 and these curves gives 37.3 (tt),
    63.1 (ss) and 24.8 ps pp (ff) at 0.3 MHz. With the fault vco_src_hold_caps_to_vss patched
    into a copy of the circuits, the deck of 83c0e87 ran clean at tt and gave 7.21 /V on the row.

134. Model bench with the taps' term: sj_sweep still not met. The model's supply deck now runs
    the ring and taps twice for 4.6 ns (nominal, and the taps' vdd 10 mV up alone) and adds the
    taps' term to the source's .ac curve. `MODEL_JOBS=3 PARAMS_JOBS=2 RUN_SLOTS=2
    benches/command.sh model CORNER` on 7cd7f20 (model), 10 mV pp, ps pp:

    | tone (MHz) | 0.1 | 0.3 | 1 | 3 | 10 | 30 | 100 |
    |---|---|---|---|---|---|---|---|
    | tt (taps' term -0.050 /V) | 31.2 | **36.6** | 25.5 | 14.3 | 4.94 | 1.00 | 0.13 |
    | ss (-0.041 /V) | 62.4 | **64.6** | 50.4 | 33.1 | 11.3 | 3.14 | 0.42 |
    | ff (-0.052 /V) | 16.6 | **25.2** | 20.1 | 11.2 | 3.96 | 0.79 | 0.18 |

    The worst tone is still 0.3 MHz, 2.5 to 6.5 times the row. The model's 10 MHz figure at tt
    (4.94 ps pp) is about twice what the review's transistor loop run gave over 200 ns (2.49 ps
    pp, still growing), and at 100 MHz the model (0.13 ps pp) is far below the supply bench's
    1.17 ps pp, so other blocks than the oscillator carry most of the 100 MHz figure. CPU 339.6,
    352.2 and 374.9 s at tt, ss and ff (305.7, 299.1 and 336.2 s without the ring runs, same
    machine, other helpers' runs beside them; the CI run of 9b3b535 gave 337.2, 351.2 and
    357.4 s).

Failures on the way, each fixed in the same commit:

- A `let` on a vector of a plot already destroyed, and a current left out of `save`, each end in
  ngspice's "RHS invalid", and every later measure fails. The deck keeps its scalars as strings
  across plots and saves i(vrh).
- The model's supply deck first wrote a band level as `1*0.70`, which is not a SPICE number.
  The script now writes the level itself.

## Logic flow

dolmen_ctrl is placed and routed by the kit's stock OpenROAD flow scripts (platform asap7) from
flow/config.mk and flow/constraints.sdc. `make flow` runs it into build/flow, and the flow bench
(benches/flow/run.sh) runs it again into its own folder and reads the figures from that run's
reports. Synthesis maps to the slow library (CORNER = WC). Every later step repairs and times two
corners, slow with the WC and fast with the BC NLDM libraries. The SDC sets a 5 % derate, early
and late, on cells and nets. A hook at the end of the final report (flow/corners.tcl) writes each
corner's worst slack per path group to 6_corners.rpt. meas/flow_report.cpp reads that report, the
stock final report, the SDC the final report timed and the router's markers.

The two clocks are refb (clk_ref) and fdiv, both at 3636 ps. They are unrelated out of lock, so
every crossing keeps a bound with set_max_delay -ignore_clock_latency and loses its hold check.
The Gray count from fdiv to the falling refb edge gets half a cycle (1818 ps), which is what the
logic needs to sample it exactly in lock. The watchdog toggle into fdiv, and rst_n and phase_ok
into their synchronisers, get one cycle. The register port has 30 % of the period on each side.

Figures from the flow bench by hand on commit 133c7c5, twice with the same figures (extracted layout, the flow's own RC
extraction; a loaded machine at a load of 8 to 14):

| figure | value | where |
|---|---|---|
| worst setup slack | 0.466 ns | slow corner, ref_missing to rdata[3] under the 1818 ps crossing bound |
| worst hold slack | 0.0225 ns | fast corner, missing_sync[0] to missing_sync[1] (hold margin 20 ps) |
| detailed-route markers | 0 | 236 after the first iteration, 0 after the fourth |
| derate | 5 % | early and late |
| period timed | 3.636 ns | both clocks |
| area | 185 um^2 at 45 % | 195 flip-flops, 3668 cells with fill and taps |
| time | 353 and 424 s wall, 568 and 620 s CPU | two runs with four threads, the second with an empty HOME; detailed routing takes 155 s of the first |

A lower utilisation (30 % against 40 %, density 0.45) ran no faster (355 s wall, same machine
load): routing fell to 129 s and global routing rose to 39 s.

- **The corner hook stopped the final report.** OpenSTA in this OpenROAD has no -corner on
  report_worst_slack (STA-0562), and report_units cannot be redirected (STA-0564). Fix: the hook
  prints report_checks -scenes CORNER -format slack_only for setup and hold at each corner, and
  writes the time unit from sta::unit_scale_suffix. The reader requires both corners with both
  tables, and the stock report's worst setup slack over all corners must agree with theirs.
- **A clean route leaves an empty marker file.** The router writes 5_route_drc.rpt with nothing
  in it when no marker is left, so an empty file alone cannot tell a clean route from a lost
  one. The reader counts the markers and requires the route log's last "Number of violations"
  to agree. The marker format in tests/cases/flow_report/drc.rpt is an excerpt of a run of the
  router stopped after two iterations (44 markers).
- **The fast corner times some XOR arcs with the slow tables.** The kit's fast SIMPLE library
  gives the second arc of XOR2, XNOR2 and HAxp5 as non_unate, where the slow one has
  negative_unate, so OpenSTA cannot pair them (STA-1111 at every read) and falls back to the slow
  library's arc at the fast corner. Hold slack through those cells at fast is therefore
  optimistic by up to their slow-minus-fast delay. A reading of the final layout of the same run
  at the fast corner finds 78 such cells. The three worst hold endpoints in each clock through
  them have 47.7 to 58.5 ps of slack, and the worst path (timer[1]) has one HAxp5 at 10.5 ps in
  it, so it holds even with that arc's delay at zero. This was not fixed: it needs a corrected
  copy of the kit's library.
- **Not run.** The flow's own DRC in KLayout and its LVS (which fails as installed) were not run.

The planted slip tests/faults/sdc_wrong_reference.patch writes the period for the 225 MHz
reference (4444 ps). The flow bench on a patched copy by hand gave period_ns = 4.444 against the
3.636 ns limit (setup slack 0.629 ns, hold 0.0221 ns, 0 markers, 316 s wall), so the row
flow_period fails.

![Routed dolmen_ctrl](img/ctrl_layout.png)

The routed logic (extracted layout of the flow bench on commit 133c7c5, M1 to M5 over the cell
outlines), made by flow/plot_layout.py (`make flow-plot FLOW_DIR=...`).

## Die temperature ramp in the model

Review R6 asks that the coarse window left after the band search hold at least 50 K of die
temperature drift without a new search. The model's drift command starts the loop cold on one
temperature's tables, waits until the lock flag has held 2 us, and then blends the oscillator
table and both pump I-V tables linearly into those of a second temperature over the ramp.
Because bilinear and piecewise-linear interpolation are linear in the table values, blending the
two interpolants is the same as interpolating a blended table, so Kc and Kf move with f. The
model bench runs the pump I-V deck and the osc bench a second time on the corner's header with
.temp moved by 50 K (up at tt and ff, down at ss, so that the ramp stays within -40 to 125 C) and
ramps from the cooler to the hotter tables at 225, 250 and 275 MHz. The ramp takes 200 us. The
tracking error it adds, Cc Tref (dvc/dt) / I2, grows with the rate and is about 1.6 ps at 3.6 GHz
at tt, while the window left at the end does not depend on the rate.

Figures at tt, 25 to 75 C (hand run of the model bench with the decks of commit 7f4c5e4, model
on schematic tables; `benches/command.sh model tt`, 16.8 minutes wall, of which the second
temperature's pump I-V and osc runs took 5.0 minutes and the three drift runs 10 s):

| reference | band | vc at 25 C (V) | vc at 75 C (V) | largest error (ps) | window left (V) |
|---|---|---|---|---|---|
| 225 MHz | 7 | 0.341 | 0.309 | 0.90 | 0.109 |
| 250 MHz | 9 | 0.362 | 0.334 | 0.95 | 0.134 |
| 275 MHz | 12 | 0.352 | 0.333 | 0.94 | 0.133 |

Lock held through every ramp and no search started. The ring runs faster when hot: in the
schematic tables at vc = vc(25 C) and vf at vm, band 7 gains 2.5 MHz/K, band 9 1.9 MHz/K and band
12 1.2 MHz/K, which takes vc down by 0.4 to 0.6 mV/K. The pump currents at mid-rail move by
+0.4 % (fine) and +2.4 % (coarse) over the 50 K. The small steps in the error trace (at 30 and
50 C in docs/img/drift_tt.png) are where vc crosses a row of the tuning table's 50 mV grid and Kc
changes.

The other corners and the falling ramp were run by hand outside the bench (params_at.sh at both
temperatures, then the drift command with a 200 us ramp; model on schematic tables). Their tables
come from the decks of commit 7f4c5e4, except the osc bench's ring deck at ff, taken as commit
4c5e6a7 changed it (the older deck found no operating point at ff -40 C). Their other records
come from an earlier model bench run at each corner, before the last change of the tap buffer.

| corner, ramp | largest error (ps) | window left (V) | smallest at |
|---|---|---|---|
| ss, 75 to 125 C | 1.96 | 0.081 | 4.4 GHz (band 18) |
| ff, -40 to 10 C | 0.73 | 0.101 | 3.6 GHz (band 5) |
| tt, 75 to 25 C | 2.46 | 0.119 | 3.6 GHz (band 6) |
| ss, 125 to 75 C | 4.76 | 0.141 | 3.6 GHz (band 10) |
| ff, 10 to -40 C | 1.89 | 0.119 | 3.6 GHz (band 4) |

Every run held lock in its band with no search. The least window, 0.081 V at ss 4.4 GHz after
heating, is about 140 K more of the same drift (vc fell 0.59 mV/K there).

What went wrong while building it:

- **A 12 % slower table over 100 us lost lock in the test.** The case was meant to leave vc past
  the window with lock held. The tracking error grows as Kc falls toward the rail, and it reached
  the lock detector's 30 ps window near vc = 0.51 V, so phase_ok fell and the logic searched again.
  Fix: the test takes 11 % over 200 us, which ends at vc = 0.524 V with lock held, and a separate
  case (25 % over 20 us, past the coarse reach) must report the lost lock and the search.
- **The bench's second parameter file went to the wrong folder.** params_at.sh changes into its
  work folder before writing, and the bench passed a name relative to the run folder. Fix: the
  script turns OUT into a full path first.

Only the oscillator and pump tables follow the temperature. The PFD's offset and overlap, the
divider's delay and the cal ties stay at the corner's own temperature through the ramp (at ss
that is the hot end, 125 C).

## Crossings

The specification's section Corners asks for each block's shortest bench at the crossings of its
ranges. `make crossings` (benches/crossings.sh) runs thirteen block benches at seven cases, three
ngspice runs at once, and the oscillator bench beside them one run at a time, then writes
docs/crossings.md. Every figure below is from the schematic, `make crossings` on commit 4f3451e
(02:27 to 04:00 UTC on a loaded machine), unless it is named as a hand run.

| case | point | what it crosses |
|---|---|---|
| cold | ss, -40 C, 0.665 V, rfac = cfac = 1.2 | slow and cold |
| hotlow | ff, 125 C, 0.665 V, rfac = cfac = 0.8 | fast and hot at low supply |
| rchigh | ff, -40 C, 0.735 V, rfac = cfac = 1.2 | passives slow against fast transistors |
| rclow | ss, 125 C, 0.665 V, rfac = cfac = 0.8 | passives fast against slow transistors |
| tt, ss, ff | each corner's own point | the nominal figures beside them |

The benches are the block decks as committed: refbuf, pfd, pump_iv (cp_fine and cp_coarse),
dumpbuf, lf_fine, lf_coarse, bias_pts, src_supply (vco_src), ring_latch (vco_ring), tap_duty
(tapbuf), div2, lockdet and pump_start. Each figure is held to a row of the specification, a row
of signoff/dolmen.toml, or a block budget of the architecture (benches/crossings.txt). The
oscillator bench ran at cold, hotlow, ss and ff.

What holds at all four crossings: refbuf duty (49.99 to 50.01 %), the PFD's reset overlap
(44.08 to 69.72 ps, the lowest at rchigh), both pumps' current and mismatch (I1 235 to 356 uA,
I2 / I1 0.097 to 0.104, mismatch at most 1.04 %, coarse at rclow), lf_fine's vq drop and corner,
src_supply (0.090 to 0.126 /V), the ring leaving both latched states at 4 and 25 uA, the
divider's count, reset and first rise (16.33 periods at the least), the lock detector's three
rows, pump_start, and the range rows at cold (8 / 7 / 8 bands) and hotlow (7 / 7 / 7 bands,
gain ratio 9.99).

### Misses

- **dumpbuf at hotlow: offset 14.3 mV at in = 0.50 V** (budget 5 mV). Over the sweep the offset
  is -1.8 mV up to 0.30 V, -2.7 mV at 0.40 V, -5.1 mV at 0.45 V and -14.3 mV at 0.50 V, and
  sourcing 150 uA at 0.45 V it is -30.8 mV. At the same supply and ss -40 C (cold) the offset
  is 1.5 mV, and at ff -40 C and 0.735 V 0.9 mV, so the follower runs out of room at the top of
  the coarse range only where fast, hot devices meet the low supply. Its cause inside the
  follower was not analysed. The fine pump's dump sits near mid-rail (-2.1 mV there), so the
  miss touches the coarse pump's dump at vc near 0.5 V. A mend needs headroom in the follower
  above 0.45 V at 0.665 V.
- **bias at rclow: I x R 432.4 mV at 0.95 x vdd** against 440.8 to 538.8 mV (+-10 % of tt's
  489.8 mV). The bench sets 0.95 x the case's supply, so this point is at 0.632 V, below the
  specification's supply range. At 0.665 V the same case gives 460.4 mV (-6 %), and ss at its own
  point 446.4 mV at 0.632 V. With R at 0.8 x, IU rises to 11.75 uA and I x R falls 2.3 %
  against ss. Whether the budget's "and vdd" means the specification's range or +-5 % about
  each point decides this row.

### Failures (a bench that did not run)

- **lf_coarse at rchigh: no operating point.** The first `op` ends in NaN on the kit buffer that
  drives cal (gmin and source stepping fail, and the pseudo-transient fallback with them), so
  the leakage and the capacitance are not measured; the transient after it runs (tie settle
  357 ns). In hand runs of the same deck at ff -40 C it fails with cfac = 1.2 and passes with
  cfac = 0.8 or rfac = 1.2 alone, and at rfac = cfac = 1.2 it fails at -40, -30 and 25 C and
  passes at -20 and 0 C: a numerical failure of the kit cell's operating point, not of the
  circuit. `.option rshunt=1e12` added to a copy of the deck (hand run at rchigh) lets it run:
  84 pF, 0.018 nA at 0.5 V. The shunt itself carries 0.5 pA at 0.5 V, 3 % of that leakage.
- **osc bench at ff -40 C (the corner's own point) stops.** Ring point 3 (band 4, vc at
  mid-rail) finds no operating point for its transient, with the trouble at the bias's node a;
  the other points and the operating point of band 0 converge. This is a CI row (the osc bench
  at ff, -40 C). The same failure repeats in a 10 s hand run of point 3 alone. A copy of ring.sp
  with `.nodeset` on the bias's nodes at their band-0 operating point (a 0.267, pe 0.444, g
  0.259, d 0.500, nbi and nb 0.372, pbi and pb 0.318 V) runs every point: 7 / 7 / 7 bands,
  gain ratio 10.10, Kf 561 MHz/V, f_min 1.66 GHz, f_max 8.05 GHz (hand run on commit 2e2c04c).
  Those nodeset values hold for ff -40 C only; a mend for every corner could take them from the
  deck's own first `op`. These crossing runs used ring.sp as it was before commit 4c5e6a7, with
  the tap latches held at 0.6 V; that commit holds them at the rails, which finds the operating
  point of every point at all twelve osc points (section "CI failure at ff -40 C and the CI's
  length"), so the osc figures at cold and hotlow above are from the older holds. Rerun with the
  rail holds (hand runs of `benches/command.sh osc` on commit 022ffcf, schematic): cold (ss -40 C,
  0.665 V) 8 / 7 / 8 bands, gain ratio 9.80; hotlow (ff 125 C, 0.665 V) 7 / 7 / 7 bands, gain
  ratio 9.99; and the CI run of 9dca0ab ran ff -40 C itself (7 / 7 / 7, 10.10).

### Not covered

- **tap_duty runs below the range.** Its bench currents were chosen before the ring's noise
  redesign and are picked by the supply, so it ran at 1.59 to 3.08 GHz at every case (tt 1.82
  to 2.29, ss 2.31 to 3.03, ff 1.59 to 1.97 GHz), never at 3.6 to 4.4 GHz. Its duty (49.6 to
  50.7 %) and quadrature (at most 0.62 deg) are met there, but the tap buffers at the range's
  frequencies at the crossings are not shown. The currents must be set again from ring_fi at
  each point.
- **dumpbuf does not see rfac.** Its bench biases the follower from a 10 uA bench current, so
  rclow repeats ss (1.65 mV, 31.8 mV at 150 uA sink) and rchigh repeats ff.
- pump_start at cold and rchigh gives 991.2 ns, as ss does: vq's settle follows the RC product
  (1.44 at all three), 9 ns inside the 1000 ns row (pending row vq_start_ss).
- The oscillator bench at the passive crossings is not part of `make crossings`. Hand runs on
  commit 2e2c04c with the bench as committed: rclow 7 / 7 / 7 bands, gain ratio 9.99, Kf
  370 MHz/V; rchigh 7 / 7 / 7 bands, gain ratio 9.95, Kf 400 MHz/V (its ring points all found
  their operating points).

### Times

One case of the thirteen block benches takes about 55 minutes of run time, summed over its runs,
at a load near 12: div2, pfd, lockdet, src_supply, ring_latch, refbuf and tap_duty take 3 to 14
minutes each and the rest seconds. One osc run takes 8 to 10 minutes. The whole call took 93
minutes.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy. The three new ones were
run by hand on a patched copy before they entered the configuration (schematic and model):

| fault | slip | row | hand run on the copy |
|---|---|---|---|
| vco_src_hold_caps_to_vss | Cbpg and Cbpc returned to vss, not vdd | src_supply_rejection | srcsupply block deck at tt: 7.2 /V against 0.2 /V (0.069 /V clean) |
| lf_fine_divider_sum | R4 = R5 each written as their sum, 26.8 kohm | bandwidth_high | model bench on the patched copy (commit fc90f55), every corner ran through: 14.68 MHz (tt), 11.09 (ss), 21.83 (ff) against 14 MHz; phase margin at least 60.8 deg, lock in 4.5 to 4.9 us and held through the drift ramp |
| sdc_wrong_reference | the SDC period for the 225 MHz reference, 4444 ps | flow_period | flow bench: 4.444 ns against 3.636 ns |
| logic_watchdog_sync_reset | the watchdog flops reset on fdiv | logic_reset | caught by signoff's fault check in earlier CI runs (Icarus reset test) |

The first model fault wrote R4 = R5 a decade low (1.34 kohm). On the patched copy the model
bench gave 1.52 MHz and 22.7 deg at tt and 1.07 MHz at ss, but at ff -40 C the model's filter
deck found no operating point (trouble at its supply source), so the row had no value there and
signoff's fault check counts a run that fails as no catch. R3 at ten times only took the phase
margin to 64 deg, and C3 at ten times to 59 deg, so neither would have been caught by a row. The
divider written as the sum of its two resistors doubles Rp instead, keeps the loop stable and
the decks' operating points near their own, and fails bandwidth_high at tt and ff.

- **Two fault patches did not apply in the CI run of 9dca0ab.** The patches for
  vco_src_hold_caps_to_vss and lf_fine_divider_decade were written before the circuits' comments
  were restyled, and their context lines no longer matched, so signoff's fault check failed on
  them (the other two faults were caught, and all 54 rows were met). Fix: both made again on the
  restyled circuits (commit 9875cd9); every patch in tests/faults/ applies with `patch -p1
  --dry-run`. A run of the fault check alone on that commit then caught vco_src_hold_caps_to_vss
  (6.47 to 7.28 /V at the three corners) and showed the decade-low divider failing at ff, above.

## The quad bench's CPU

The quad bench runs at tt, wire 1 and wire 2, and in the CI run of 9dca0ab it took about 40 CPU
minutes a wire. Its decks and checks are unchanged here: 30 seeds, 15 mV at one fin, 3.6, 4.0 and
4.4 GHz, 1.2 ns to settle and five periods read at a 2 ps maximum step. Three cuts were taken,
none of which changes what is simulated, and four attempts were not. Deck-level figures below
are schematic, from the CI run's own decks of seed 1 (q_mm_3g6_1 and q_mm_4g4_1, tt, wire 1) run
by hand. CPU is user time on a machine shared with other jobs, where the same deck's CPU varied
by up to 40 % between runs, so iteration counts are given where that noise would hide the
change, and the whole bench was timed old and new side by side (below).

| attempt | CPU, before | CPU, after | figures | taken |
|---|---|---|---|---|
| source table as one nested DC sweep | 22.7 s a table (seed 1) | 1.5 s | same bands and vc (one vc of 90 moved by 10 uV) | yes |
| no direct Newton at the operating point | 5493 iterations (seed 1, 3.6 GHz) | 5392 | output byte for byte the same | yes |
| decks include the five cells, not the kit | 0.6 to 1.0 s loading a run | 3 ms | output byte for byte the same | yes |
| KLU in the transients | 0.85 s factor and solve (seed 1, 3.6 GHz) | 0.59 s, 1.5 % of the run | same to four decimals | no |
| settle shorter than 1.2 ns | | | duty moves up to 0.07 % | no |
| ring held at its running mean, shorter settle | | | duty moves 0.03 % at the same settle | no |
| four periods in place of five | | 10 % fewer steps | duty moves 0.015 % | no |

- **The source tables cost as much as the transients.** Each table ran one `dc` command a band,
  and every `dc` command starts from zero, where Newton fails on bias and vco_src, so each band
  went through dynamic gmin stepping: seed 1's table took 33 gmin steppings and 106,819
  iterations, 22.7 s, and the 31 tables of a call about 12 CPU minutes. Fix: source.sp sweeps vc
  inside a sweep of one band source, whose bits drive the five band inputs through the same 1k
  resistors, so each band starts from the last band's solution (3,973 iterations, 1.5 s). All 31
  tables of the CI run's seeds at wire 1 took 51 s. Against the CI's tables the currents agree
  within 8.3e-4 at vc = 0.2 V, the first point of a band, where the two paths converge from far
  apart, and within 3.5e-5 elsewhere (2.9e-5 over vc 0.3 to 0.4 V, where the seeds' points lie).
  With the new tables the band search, replayed on the CI run's own runs, made the same three
  picks in each of its rounds, and the 90 seed points kept their bands, with one vc moved by
  10 uV (seed 2, 4.0 GHz).
- **The transients' operating point.** Newton from zero failed in all 199 transients of the CI
  run of 9dca0ab (both wires) and each went on to dynamic gmin stepping. `.option noopiter` goes
  there first and saves the 100 failed iterations, 1.8 % of a run. On seed 1 at 3.6 and 4.4 GHz
  the written waveforms were byte for byte those without it.
- **Every run parsed the kit.** cells.spice carries the kit's cell library after the five
  cells (7.4 MB), and ngspice took 0.6 to 1.0 s a run to load it, in about 130 runs a call. Fix:
  run.sh copies the five subcircuits into quad_cells.spice (8 kB), keeping the first definition
  of each as ngspice does, and the decks include that. Loading took 3 ms, and seed 1's waveforms
  at 3.6 and 4.4 GHz and its source table were byte for byte the same.
- **KLU.** The BSIM-CMG model evaluation takes about 92 % of a transient's analysis time, and
  factoring and solving about 5 %. KLU cut factoring and solving from 0.85 to 0.59 s (seed 1,
  3.6 GHz) and from 0.97 to 0.54 s (4.4 GHz), 1.5 to 2.5 % of a run, with the same figures to
  four decimals. Like attempt 4 of the last section, not worth a change to every deck's
  numerics. Not taken.
- **The figures are not settled at 1.2 ns.** A 4.5 ns run of seed 1 at 4.4 GHz with every node
  saved (old deck) shows the taps' gate nodes (g1, g2) start 30 to 60 mV from their running mean
  and settle with a time constant near 0.65 ns, the bias resistor against the coupling capacitor
  and gate. At 1.2 ns they are still 4 to 9 mV away. Read over five periods from a later start,
  the same run gives:

  | start (ns) | f (GHz) | duty (%) | quadrature error (deg) |
  |---|---|---|---|
  | 0.6 | 4.4066 | 50.308 to 51.102 | 1.913 |
  | 0.8 | 4.4053 | 50.294 to 50.987 | 1.777 |
  | 1.0 | 4.4043 | 50.239 to 50.920 | 1.724 |
  | 1.2 (the bench) | 4.4035 | 50.196 to 50.877 | 1.720 |
  | 2.0 | 4.4021 | 50.142 to 50.816 | 1.719 |
  | 3.0 | 4.4017 | 50.131 to 50.804 | 1.728 |

  Seed 1 at 3.6 GHz (3.5 ns run) reads 1.547 deg and 50.157 to 50.783 % from 1.2 ns and 1.547
  deg and 50.109 to 50.732 % from 2.0 ns. So a shorter settle moves duty by more than the
  numerical noise (0.01 % between 1 ps and 2 ps steps), and the bench's duty reads up to 0.07 %
  above the value from 3 ns, with f 0.04 % high. Quadrature error is within 0.01 deg of settled.
  Not taken.
- **Starting the ring at its running mean.** The ring rests at its mid-point at the operating
  point (0.238 V, with vr at 0.478 V, seed 1, 4.4 GHz) and runs with a mean near 0.172 V (vr
  0.353 V), so each tap's coupling capacitor starts with the wrong charge. With the eight ring
  nodes held at 0.172 V for the operating point (six gates saved), the gates started -19 to
  +12 mV from their mean at 3.3 ns, g1 and g2 in opposite directions, and were within 1.5 mV by
  1.2 ns. The figures still moved: 1.694 deg and 50.178 to 50.844 % from 1.2 ns, 1.722 deg and
  50.132 to 50.806 % from 2.3 ns. From 1.2 ns they differ from the bench's (1.720 deg, 50.196
  to 50.877 %) by 0.03 deg and 0.03 %, beyond the noise, and a preset that matched each seed's
  settled state would need a longer run of that seed first. What else settles after the gates
  was not found. Not taken.
- **Four periods in place of five.** From the same runs, four periods after 1.2 ns move duty by
  0.015 % and 0.014 %, quadrature error by 0.006 deg and 0.003 deg and f by 0.006 % and
  0.008 % (seed 1 at 4.4 and 3.6 GHz), against 10 % fewer steps. Moves of this size exceed the
  noise, and the worst of 90 was not rerun with four periods. Not taken. Three periods leave the
  reduction too few edges.
- **The whole bench, old and new.** The bench of commit fd8f291, whose steps it now shares with
  the loop and supply benches' band search (benches/quad/lib.sh), and the bench before the three
  cuts (commit 0cfa4bf) were run by hand at tt, wire 1 (`benches/command.sh quad tt`,
  schematic). Both printed the same figures: 3.358 deg, duty 49.656 to 51.237 %, bands 7, 9, 12
  at 0.33764, 0.35940, 0.35125 V, 30 seeds, no run held or repeated at 1 ps (the README's 3.36
  deg and 49.66 to 51.24 % from the CI run of 9dca0ab). Of the 90 seed runs, 89 printed the same
  figures, and seed 2 at 4.0 GHz, whose vc moved 10 uV, moved by 0.0005 deg, 0.0003 % and 33 kHz.
  The new bench took 2619 CPU s (two runs at once, beside the old one at one run for its first
  12 minutes) and the old one 3958 CPU s (three runs at once, right after), 34 % less, at a
  load average of 6 to 8 on 8 cores.

Attempts 63 to 68 of section "CI failure at ff -40 C and the CI's length" later took the shorter
settle, a running start and fewer periods after all: from a rest start the bench read up to
0.33 deg and 0.22 % away from the settled figures (seed 13 at 4.4 GHz), and a start from the
nominal run's running state reads them within the runs' own noise from 0.5 ns.

## Band current at start-up

The model's cold start took the oscillator's settled tuning table and delayed only the pumps, so
its lock time left out the time the ring needs to reach its band current. No bench timed the
band current through vco_src: pumpstart times nb, vq and the pump currents, and bias_pts the band
unit current, and the filter on vco_src's cascode gate (Rvf and Cvf) came after those runs.
Figures below are from the band_start block bench (`benches/block.sh band_start CORNER TEMP`,
schematic) and the model bench at ss (`signoff sim signoff/dolmen.toml model --corner ss`,
MODEL_JOBS=3, model), run in the worktrees of the change on this machine.

164. The bench. benches/blocks/band_start.sp ramps the supply from 0 V in 0.5 ns in the search's
    state (bias, both pumps on their dumps, the vm follower, both filters with cal high, vco_src
    at band 16) and reads the source's output current 1227.3 ns later, when the first count
    window opens at 275 MHz, and again 1227.3 ns after a 200 ns dip to 0 V. The ring stands in
    as a resistor at its vr/I at band 16 (8 ns ring runs at each corner's end temperatures, 306
    to 626 ohm); the review's 700 ohm read 39.7 % at ss 125 C against 41.4 % on the stand-in.
    At 2 ns maximum steps the run stopped at tt -40 C as nb's bypass opened; 1 ns runs through,
    and 0.5 ns gives the same figures. On 03225ae's parent (c4fbad8) the shortfall was 26.4 /
    23.0 / 18.2 % at tt -40 / 25 / 125 C, 61.4 / 41.4 % at ss -40 / 125 C and 5.7 / 4.9 % at ff
    -40 / 125 C, and 13.2 to 14.5 % after the dip at every point. At ss 125 C the current came
    within 1 % at 4.53 us and within 0.1 % at 7.13 us (tt 25 C: 3.12 and 4.82 us).
165. The model counts it. params.sh runs the band_start deck and writes its ratio as band_start
    records on a 20 ns grid. While the table runs, the oscillator's f, kc and kf are the table's
    times ratio(t)^A, with A the ring's current exponent, a least-squares fit of ln f on ln I
    over the osc bench's own ring points in the same call (0.638 at ss 125 C, 11 points, 1.73 to
    5.84 GHz; the local slope falls from 0.71 to 0.57 along them). On the circuits of c4fbad8
    the model bench at ss gave lock 6.54 / 10.42 / 12.19 us at 225 / 250 / 275 MHz, so
    lock_time was missed. At 275 MHz the first search closed on band 24, ran out its acquire
    window and locked on band 16 after a second search. At 250 MHz the first search ended in
    err_noband and the second locked on band 12. Nine of the 22 logic scenarios failed.
    - The ratio is read at the middle of each model interval. Read at its start, a ratio rising
      0.4 a microsecond left the phase 0.05 % behind over 2 ns intervals, half a count of a
      window.
    - The operating point of ac, rj and sj is the band that the loop locks in from power-up.
      The first close or the first err_noband is not taken, since both can come from a starved
      first search.
166. Fix, vkf's start-up bypass. An NMOS switch (slvt, 32 fins) ties vkf to vk until a local RC
    timer (1.4 Mohm, 1 pF) has charged past its inverter's threshold, as nb's bypass in the bias
    does. Attempts: 900 kohm with an 8-fin switch read 0.83 % at ss 125 C, since the switch
    opened at 0.77 us while vk still rose (vkf 10 mV low) and 8 fins left vkf 2 to 4 mV behind
    vk on about 0.24 V of gate drive. 1.2 Mohm with 32 fins read 0.22 %, and its srcsupply probe
    found no operating point in one band at ff -40 C. 1.4 Mohm with 32 fins reads 0.15 % and is
    applied. The switch opens at 0.91 us at tt 25 C, 1.12 to 1.34 us at ss and 0.48 to 0.58 us
    at ff, after vk has come within 1 mV (0.61, 0.89 to 0.96 and 0.35 to 0.39 us).
167. Fix, re-arming after a dip. su, the timer of nb's bypass, discharged only through Rsu and
    held 0.50 V over a 200 ns dip, so nb came back 24 mV low and recovered through Rfn. A slvt
    PMOS diode (2 fins) from su and from vco_src's st into vdd drains each timer to 0.03 to
    0.17 V in the dip, so both bypasses act again when vdd returns. Its leakage at 125 C shortens
    each timer by about a tenth.
168. Result on 03225ae: the shortfall at the first window is -0.012 to 0.152 % over tt, ss and
    ff at -40 and 125 C (worst ss 125 C) and after the dip 0.002 to 0.103 %. At ss 125 C the
    current is within 1 % at 876 ns and within 0.1 % at 1312 ns (tt 25 C: 583 and 851 ns). In
    normal operation no figure moved: srcsupply 0.1058 / 0.1475 / 0.0946 /V (a51089f: 0.106,
    0.147, 0.095), pumpstart 688.5 / 991.3 / 440.7 ns, the osc bench at tt at -40 and 125 C
    with both wire loads the same bands and gain ratio as before, the settled band current
    within 6 ppm, and a .noise of the source on BSIM-CMG's defaults within 10 ppm from 1 kHz
    to 1 MHz. The planted fault vco_src_hold_caps_to_vss still reads 7.42 /V at tt. The model
    bench at ss on these circuits: lock 6.46 / 7.73 / 6.68 us at 225 / 250 / 275 MHz on bands 9,
    12 and 16 (the nearest), 0 of 22 logic scenarios failed, bandwidth 4.67 to 5.45 MHz, phase
    margin 76.1 degrees.
169. The model bench's filter deck at tt. In the first CI run with the re-arming diodes
    (fresh-clone run of 293cafb, stopped), benches/model/lf.sp's second operating point at tt
    failed gmin and source stepping and fell through to a transient operating point that had
    not ended after 27 minutes. Cause: its cal-tie test holds both ends of in's tie switch at
    one ideal voltage, so that switch's Vds is exactly 0 and the matrix is singular (n.xt.ntip);
    the deck already needed source stepping there, and the bias's new diode tipped it over. Fix:
    Vint 1 uV off vm. The deck then converges at tt, ss and ff, with the fault patch
    lf_fine_divider_sum too (hand runs on that CI run's headers). The tie resistance comes from a
    difference at one in, so the offset drops out. 1 mV off failed again at tt.
170. The fresh-clone CI run of b0dd843 (schematic and model, every corner): band_start -0.012 to
    0.152 % and band_start_dip 0.002 to 0.103 %, within 1 % 363 to 876 ns after the ramp (ff
    -40 to ss 125 C); lock_time 7.86 / 7.73 / 6.48 us (tt / ss / ff) on ring exponents 0.68 /
    0.64 / 0.72; 0 of 22 logic scenarios failed at each corner; random jitter 3.88 / 4.47 /
    3.31 ps. The quad bench read 2.83 deg (3.32 before): the mismatch seeds draw in device
    order, and vco_src's new devices gave the ring and the taps new draws.
