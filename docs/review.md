# dolmen-clock: review table

The faults found in the plan by the design review of the plan (R1 to R9, as that review numbers
them) and the cases of the second review of the plan (S1 and S2, its cases 1 and 2), each with the
test or run in this project that would fail if the fault came back, and its result. All results
are from the schematic; the runs are named. "Not built yet" names the part that will carry the
test; those parts stand on signoff/pending.

| fault | what | test or run in the project | result |
|---|---|---|---|
| R1 | the pumps ran during band search | pfd block bench: en low holds up and dn low while ref and fb toggle. The transistor search run (vf and vc within 10 mV of vm throughout) needs the logic: not built yet | up, dn <= 0.8 mV with en low at tt, ss, ff (pfd bench, second cut); search run not built yet |
| R2 | tap buffers sliced the ring at vdd/2 | tapbuf is AC-coupled and self-biased at an inverter's trip point; tap_duty block bench without mismatch at 3.6, 4.0, 4.4 GHz (ff to 4.29 GHz). The quad bench over three frequencies: not built yet | duty 49.6 to 50.8 %, quadrature <= 0.28 deg at tt, ss, ff (tap_duty); quad bench not built yet |
| R3 | the mid-rail node had no driver | dumpbuf follows each pump's output at its dump, and buffers vm from the replica divider; dumpbuf block bench (offset over 0.2 to 0.5 V); pump_mm (dump - out) | offset <= 1.65 mV at tt, ss, ff; dump - out 27 mV peak (fine), 10 mV (coarse) at tt; 150 uA sink error 25 to 32 mV at ss (open, on the pending list) |
| R4 | coarse pump mismatch set the static phase offset | pump_iv block bench: coarse up/dn mismatch over vc 0.2 to 0.5 V; the loop bench prints the settled mean of the PFD-input skew (skew_mean_ps) | mismatch <= 1.12 % (ss, 0.495 V) at tt, ss, ff; skew_mean_ps not measured yet: the transistor loop slips cycles (lock_tt on the pending list) |
| R5 | the fine path's linear window was smaller than the kick | the loop bench kicks >= 150 ps (row lock_tt_kick) and prints vf's peak excursion (vf_peak_mv); the model against the transistors on the kick and the frequency step: not built yet | not measured yet: the transistor loop slips cycles before settling (lock_tt on the pending list); the behavioural loop moved vf 118 mV on a 180 ps kick, past the +-0.1 V window, as the fine pump clips |
| R6 | range and bandwidth moved with the bias headroom | bias_pts block bench at the six points; the osc bench's range rows at both temperature ends of every corner, wire 1 and 2. The 50 K drift run of the model: not built yet | I*R within +-5.1 % over the six points; range rows met at all twelve points: 3.6 GHz in 2 to 9 bands (fewest at ff 125 C), 4.4 GHz in 6 to 10 (fewest at ss 125 C, wire 2) (osc bench, CI rehearsal on commit d8b8ab1); the drift run is not built yet |
| R7 | phase margin without the sampling lag | the model's PM from Ls(s) at RC 1.44, highest wc, 225 MHz: not built yet | not built yet (the model) |
| R8 | supply ripple reached the ring | vco_src takes NMOS V-to-I referenced to vss, mirrored by PMOS whose gates follow vdd; src_supply block bench (dI/I against 100 MHz on vdd). The supply bench: not built yet | 0.19 /V at tt, 0.13 /V at ff -40 C, 0.72 /V at ss 125 C against 0.2 /V (open, on the pending list) |
| R9 | lock declared on a +-1 count window | lockdet samples up at a delayed refb and dn at a delayed fdiv (S1); the logic's bench cases (slow slip, no reference, stopped divider, no band): not built yet | lockdet rows met (see S1); logic not built yet |
| S1 | the lock detector could not see fdiv leading refb | the project's rows lockdet_fdiv_leads, lockdet_refb_leads, lockdet_aligned (lockdet bench with the real pfd, skews 0, +-10, +-50, +-200 ps) at tt, ss, ff | lockdet_aligned met at tt, ss, ff; lockdet_fdiv_leads and lockdet_refb_leads met at tt and ff and **unmet at ss** since the PFD's second cut (window past 50 ps), on the pending list (CI rehearsal on commit d8b8ab1) |
| S2 | the four-stage ring could power up latched | the even-mode breakers in vco_ring; the project's rows ring_start_a4u, _a25u, _b4u, _b25u (ringstart bench: the ring started in each latched state at the lowest and highest search currents) at both temperature ends of tt, ss, ff. No mismatch is applied yet | met: the ring oscillates from both states at both currents at all six points (ringstart bench, CI rehearsal on commit d8b8ab1) |
