# dolmen-clock: review table

The faults found in the plan (R1 to R9), the cases of the second review of the plan (S1 and S2)
and the faults found in the first loop (L1 to L7), each with the test or run in this project that
would fail if the fault came back, and its result. Each result names its run and says whether it
comes from the schematic or the model. "Not built yet" names the part that will carry the test;
those parts stand on signoff/pending.

| fault | what | test or run in the project | result |
|---|---|---|---|
| R1 | the pumps ran during band search | pfd block bench: en low holds up and dn low while ref and fb toggle. The logic bench's lock scenarios check vf and vc against vm while the search runs. A transistor search run is not built: the model has no pump leakage | up, dn <= 0.8 mV with en low at tt, ss, ff (pfd bench, schematic); vf and vc within 0.014 mV of vm through every search at 3.6, 4.0, 4.4 GHz (logic bench, model on example parameters) |
| R2 | tap buffers sliced the ring at vdd/2 | tapbuf is AC-coupled and self-biased at an inverter's trip point, its first stage 8 fins (was 2) so its own threshold offset stays small; tap_duty block bench without mismatch at 3.6, 4.0, 4.4 GHz; the quad bench: bias, vco_src, the ring and eight tap buffers with their real loads at the bands for 3.6, 4.0 and 4.4 GHz, 30 fixed seeds of threshold offset on every device, wire 1 and 2 (rows quad_error, duty_low, duty_high, mismatch_seeds, mismatch_sigma) | quad bench at tt, joined design (CI run of aeabc97, schematic): 3.38 deg worst of 30 seeds, duty 49.66 to 51.20 % (wire 1); 3.54 deg, 49.63 to 51.27 % (wire 2); without mismatch 0.27 deg; tap_duty without mismatch 49.37 to 49.74 % at ss, 50.47 to 50.73 % at ff |
| R3 | the mid-rail node had no driver | dumpbuf follows each pump's output at its dump, and buffers vm from the replica divider; dumpbuf block bench (offset over 0.2 to 0.5 V); pump_mm (dump - out) | offset <= 1.65 mV at tt, ss, ff; dump - out 27 mV peak (fine), 10 mV (coarse) at tt; 150 uA sink error 25 to 32 mV at ss (open, on the pending list) |
| R4 | coarse pump mismatch set the static phase offset | pump_iv block bench: coarse up/dn mismatch over vc 0.2 to 0.5 V; the pumpmm bench (30 seeds of threshold offset on both pumps, rows pump_offset and pump_coarse_mm_rms); pump_zero block bench (each pump's charge a cycle near zero skew behind the real PFD); the loop bench's settling run prints the mean PFD-input skew over its last ten cycles (skew_mean_ps) | worst-seed static offset 2.84 ps (tt), 3.21 (ss), 2.63 (ff) against 5 ps (pumpmm, hand runs, schematic); the pumps balance within +0.49 / +0.54 / +0.93 ps of zero skew (pump_zero); skew_mean_ps -11.4 / -8.4 / -15.4 ps is mostly the coarse path's slow tail (the tt settling deck carried to 636 ns reaches -7.4 ps, still shrinking), on the pending list (static_offset) |
| R5 | the fine path's linear window was smaller than the kick | the loop bench kicks >= 150 ps (rows lock_tt_kick, lock_corners_kick), prints vf's peak excursion, and compares the model with the settling run on the kick and on a frequency step as large as the search can leave (rows model_phase_step, model_freq_step) | kick 162, 166, 159 ps (tt, ss, ff), settled within 14.2, 11.7, 15.6 ps; vf's peak excursion 115, 94, 149 mV, past the +-0.1 V window as the fine pump clips; the model agrees within 4.1, 4.2, 4.6 % on the kick and 1.5, 0.7, 1.9 % on the 92, 63, 130 MHz frequency steps (loop bench, schematic against the model) |
| R6 | range and bandwidth moved with the bias headroom | bias_pts block bench at the six points; the osc bench's range rows at both temperature ends of every corner, wire 1 and 2. The 50 K drift run of the model: not built yet | I*R within +-5.1 % over the six points; range rows met at all twelve points: 3.6 GHz in 2 to 9 bands (fewest at ff 125 C), 4.4 GHz in 6 to 10 (fewest at ss 125 C, wire 2) (osc bench, CI rehearsal on commit d8b8ab1); the drift run is not built yet |
| R7 | phase margin without the sampling lag | the model bench: bandwidth and PM from Ls(s) = L(s) exp(-s Tref/2) at 3.6 GHz with 225 MHz and 4.4 GHz with 275 MHz, each corner's R and C (1.44 x RC at ss), cross-checked by a 2 ps phase modulation in the event-driven model | PM >= 74.3 deg (ff), 78.1 (tt), 80.7 (ss); bandwidth 6.07 to 7.00 MHz at tt, 10.86 to 11.51 at ff, 2.56 to 3.76 at ss (below 4 MHz: L7) (model bench, model) |
| R8 | supply ripple reached the ring | vco_src takes NMOS V-to-I referenced to vss, mirrored by PMOS whose gates follow vdd; src_supply block bench (dI/I against 100 MHz on vdd). The supply bench: the whole transistor deck in lock at 250 MHz and 4.0 GHz with 10 mV pp at 100 MHz on vdd (rows supply_jitter, ref_spur, power) | 0.19 /V at tt, 0.13 /V at ff -40 C, 0.72 /V at ss 125 C against 0.2 /V (open, on the pending list); supply bench before the noise redesign: 1.37 ps pp and -58.9 dBc at tt, 0.99 ps pp and -62.9 dBc at ff (hand runs, schematic) |
| R9 | lock declared on a +-1 count window | lockdet samples up at a delayed refb and dn at a delayed fdiv (S1); dolmen_ctrl locks on a count of exactly W and 64 cycles of phase_ok, and loses lock on a wrong window, lost phase_ok or a refb watchdog in the fdiv domain; the logic bench's scenarios: slow slip, reference gone for 1 us, stopped divider, no band fits | lockdet rows met (see S1); all eight logic bench scenarios pass (logic bench, model on example parameters at tt) |
| S1 | the lock detector could not see fdiv leading refb | the project's rows lockdet_fdiv_leads, lockdet_refb_leads, lockdet_aligned (lockdet bench with the real pfd, skews 0 to +-50 and +-200 ps); its lines copy the PFD's own path to up's fall (kit buffers, then the PFD's slvt stages), so the window tracks the PFD over the corners | met at tt, ss, ff, and at ss -40 C and ff 125 C by hand; window edge 20 to 30 ps, 30 to 40 ps at ss 125 C (lockdet bench, schematic) |
| S2 | the four-stage ring could power up latched | the even-mode breakers in vco_ring; the project's rows ring_start_a4u, _a25u, _b4u, _b25u (ringstart bench: the ring started in each latched state at the lowest and highest search currents) at both temperature ends of tt, ss, ff. No mismatch is applied yet | met: the ring oscillates from both states at both currents at all six points (ringstart bench, CI rehearsal on commit d8b8ab1) |
| L1 | the pumps' PMOS gate settled 0.2 us after power-up | the bias bypasses nb's filter for its first 0.2 to 0.4 us (a timer and a switch), since from a cold start the pumps waited on nb, not on their amplifier; the pumpstart bench (supply from 0: both up currents within 5 %, nb within 0.1 %, vq within 0.5 %) at both temperature ends of tt, ss, ff, against the sequencer's 300-cycle wait; the loop bench presets vbp with every other node | up currents within 483 ns, nb within 287 ns, vq within 991 ns (ss), row pump_start <= 1000 ns met (pumpstart bench, schematic) |
| L2 | the oscillator preset was 3 % off | the loop bench presets every node of the core and the source from their operating point, with the supply up from the start, and takes out each slow node's drift over a short start run; its behavioural oscillator is fitted to three transients of the transistor oscillator with the loop's loads; row loop_osc_flat (<= 0.1 %) | the oscillator alone is flat to 0.029 % (tt), 0.050 % (ss), 0.024 % (ff); the presets land 16 x fref at tt and ss, where the loop locks (loop bench, schematic) |
| L3 | a whole-transistor settle costs over 30 minutes a corner | the loop bench makes the specification's two runs (settling run with the fitted behavioural oscillator and divider; ten cycles of the whole transistor deck from lock: rows loop_tr_edges, loop_tr_sign); the whole-transistor settle is `make loop-full`, run outside CI | loop_tr_edges 10 and loop_tr_sign 1 at tt, ss, ff (loop bench, schematic); the whole-transistor settle at tt (make loop-full, hand run): kick 180 ps, error settling near -29 ps, 29.6 ps over the last ten of 50 cycles: not within 20 ps (static_offset on the pending list) |
| L4 | the divider's reset broke the phase-aligned close | div2 resets out high, with n1 held so stages clocked by a held-high input do not toggle at release; div2 bench rows div2_first_rise_7g and _3g2 (>= 15 input periods); the loop bench checks fdiv's first rise 16 clk45 edges after release | 16.31 to 17.78 periods at tt, ss, ff (div2 bench, schematic) |
| L5 | the coarse pump's random mismatch was about 13.5 % | cp_coarse's sinks and sources are stacks of l=40n segments on a local diode stack, so each segment draws its own offset; the pumpmm bench, 30 fixed seeds at 15 mV / sqrt(nfin) on both pumps and their replicas, rows pump_offset <= 5 ps and pump_coarse_mm_rms <= 3 % at tt, ss, ff | coarse mismatch 2.48 / 2.54 / 2.85 % rms (was 12.6 % at tt), worst seed 5.40 / 4.73 / 6.12 %, static offset 2.84 / 3.21 / 2.63 ps (tt / ss / ff; hand runs of the pumpmm bench, schematic); the fine pump's worst seed is 20.6 % at tt, which moves vf only (not resized) |
| L6 | the oscillator's source and bias noise alone passed the jitter row | nb filtered at 100 kHz (160 kohm, 10 pF) with its start-up bypass; the ring and source at 4 x their current, the source's PMOS mirror degenerated; the ISF bench (charge kicks on the ring's nodes) and the .noise benches (ring, source and bias, pumps, filter, refbuf) feed the model's jitter estimate, model.rj_ps at every corner (model bench), with the source's noise current at 1, 10 and 100 MHz printed; a seeded-noise settling run at tt outside CI cross-checks it | first-cut circuits: 6.60 / 8.61 / 5.94 ps (tt / ss / ff), the nb line and the source dominating; the seeded-noise settling run at tt gave 7.26 ps against the model's 6.27 ps for the same sources (within 2 x); redesigned circuits: 2.33 ps (tt) and 2.57 ps (ss) in the CI run of aeabc97, 2.05 ps (ff), against 5 ps (model estimate) |
| L7 | the fine-path bandwidth fell below 4 MHz at ss 125 C | the fine converter's gain is set by its degeneration resistor, so Kf spreads 269 to 577 MHz/V over the osc bench's points (x2.1, was x3.0); the model bench's bw_min_mhz and bw_max_mhz at every corner, both range ends (rows bandwidth_low, bandwidth_high) | 6.19 to 7.45 MHz (tt) and 4.27 to 5.63 MHz (ss) and 8.80 to 11.15 MHz (ff) in the CI run of aeabc97 (the 8-fin tap buffer's load took ss from 4.96 MHz in the hand run before it); the first cut gave 2.56 MHz at ss |
