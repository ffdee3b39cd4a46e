dolmen-clock design review
==========================

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - The pumps run during band search, since pump_en reaches no block. On the first trials,
       with fdiv tens of percent off, the PFD pumps into vf and vc against the cal ties, the
       controls move by hundreds of mV and the wrong band is picked.
     - high
     - The pfd takes en, and en low holds both flip-flops in reset with both pumps steered to
       dump. The logic drops cal, then raises pump_en and releases the divider reset on one
       refb edge.
     - pfd block bench, up and dn with en low: at most 0.8 mV at tt, ss and ff (hand runs,
       schematic). Logic bench lock scenarios: vf and vc stay within 0.014 mV of vm through
       every search (model, example parameters). No transistor search run exists and the
       model has no pump leakage, so leakage during the search is not tested.
   * - R2
     - Tap buffers on vdd slice ring nodes that swing from 0 to vr. With (vdd - vr)/2 at 50 to
       100 mV and about 1.3 % of duty for each 10 mV, the duty rows fail at 4.4 GHz and at
       ss and ff without mismatch. Later the first tap buffer's 2-fin first stage reached
       4.0 deg of quadrature error from the taps' own offsets (12 draws, hand runs, schematic).
     - high
     - tapbuf is AC-coupled and self-biased at an inverter's trip point. Its first stage grew
       from 2 to 8 fins so that its threshold offset stays small.
     - quad bench, rows quad_error, duty_low, duty_high, mismatch_seeds, mismatch_sigma and
       the wire-2 rows, at tt. CI run of aeabc97 (schematic): 3.38 deg at the worst of 30
       seeds and duty 49.66 to 51.20 % at wire 1, 3.54 deg and 49.63 to 51.27 % at wire 2.
       tap_duty block bench without mismatch (hand runs, schematic): 49.37 to 49.74 % at ss,
       50.47 to 50.73 % at ff. The quad bench runs at tt only.
   * - R3
     - The mid-rail node has no driver, though it is the pumps' dump level and the cal tie
       point. In lock 10 to 25 uA of pump mismatch flows into it, and about I1/2 in
       acquisition, which moves a passive divider by 0.1 to 0.25 V.
     - high
     - dumpbuf, a unity-gain follower on transistors, holds each pump's dump at that pump's
       output and buffers vm from an unloaded replica divider.
     - dumpbuf block bench: offset at most 1.65 mV over 0.2 to 0.5 V at tt, ss and ff.
       pump_mm block bench at tt: dump - out peaks at 27 mV (fine) and 10 mV (coarse). Both
       hand runs, schematic. Open: at ss 125 C the follower's error at 150 uA sink is 25 to
       32 mV (pending row dumpbuf_sink_ss).
   * - R4
     - The coarse integrator forces its net charge to zero, so the static phase offset is
       about the coarse pump's mismatch times the reset overlap. At ss with 80 ps of overlap,
       25 % of mismatch gives 20 ps, which fails lock_corners.
     - high
     - A replica branch whose OTA holds the PMOS gate keeps the coarse up/dn mismatch within
       5 % over vc 0.2 to 0.5 V. The random part is cut as in L5.
     - pump_iv block bench: 0.019, 0.28 and 0.012 % at tt, ss and ff. pumpmm bench, rows
       pump_offset and pump_coarse_mm_rms: 2.84, 3.21 and 2.63 ps at the worst seed, against
       5 ps. pump_zero block bench: the pumps balance at +0.49, +0.54 and +0.93 ps of skew.
       All hand runs, schematic. The loop bench's settling run prints skew_mean_ps (see F2).
   * - R5
     - With the first plan's I1 Rp near 6 V, vf's +-0.1 V holds only about +-67 ps at 250 MHz,
       while the loop bench kicks 200 ps and a search leaves 60 to 90 MHz. A model with
       constant currents and a linear filter cannot match the clipped transistor response.
     - high
     - Kf near 350 MHz/V, so I1 Rp is near 2 V and the window about +-200 ps. The kick row
       was set at 150 ps or more before the limits were locked. The model uses the pumps'
       measured I-V curves and f(band, vc, vf) over the whole rail, and clips vf and vc.
     - Loop bench rows lock_tt_kick, lock_corners_kick, model_phase_step and model_freq_step.
       CI run of aeabc97 (settling run, schematic, against the model): kick 162.4, 165.9 and
       157.7 ps at tt, ss and ff. The model agrees within 4.3, 4.4 and 4.4 % on the kick and
       within 1.4 % (110 MHz step), 0.5 % (93 MHz) and 1.6 % on the frequency step.
   * - R6
     - A plain resistor into a diode gives I R = vdd - Vd, about 0.20 V at ss -40 C and
       0.42 V at ff 125 C, so band currents and I1 Rp move by x0.65 to x1.4. range_4g4
       fails at ss -40 C, range_3g6 at ff 125 C and bandwidth_low at ss -40 C. A 10 MHz/K
       drift after lock uses up the coarse window in about 10 K.
     - high
     - The bias sums a diode voltage over one resistor with vdd less a diode voltage over
       another, which holds I R within +-10 % over the six points. Range ends are taken from
       the slowest and fastest of the six points.
     - bias_pts block bench: I R within +-5.1 % over the six points (hand runs, schematic).
       osc bench range rows at both temperatures of every corner, wire 1 and 2. CI run of
       aeabc97 (schematic): at least 5 bands at 3.6 GHz, 6 at 4.0 GHz and 7 at 4.4 GHz over
       the ten points that ran, and 6, 7 and 7 at wire 2. tt -40 C is F3. The model run of a
       locked loop under a 50 K ramp is not built (pending row model_drift).
   * - R7
     - Phase margin from the continuous L(s) leaves out the sampling lag (about 9 deg at
       225 MHz and 11 MHz) and the fine poles' 1.44 x move toward crossover at ss. The first
       split gives about 49 deg at tt and 40 deg at ss.
     - high
     - wz at most wc/15, fine poles at least 12 wc, and bandwidth and PM from
       Ls(s) = L(s) exp(-s Tref/2) at each range end with its own reference.
     - Model bench row phase_margin, at 3.6 GHz with 225 MHz and 4.4 GHz with 275 MHz and each
       corner's R and C. CI run of aeabc97 (model): 77.7, 78.7 and 74.8 deg at tt, ss and ff.
       ``dolmen_model ac`` also runs a 2 ps phase modulation, which gives 5.99 MHz and 81.9 deg
       at 250 MHz against 6.16 MHz and 79.4 deg from Ls(s) (model, example parameters). The
       3 % between them is not traced.
   * - R8
     - PMOS V-to-I converters with their capacitors to vss turn a 10 mV pp supply tone into
       (Kc + Kf) x 10 mV of frequency, about 5 ps pp alone, and with the bias and the band
       source the supply jitter exceeds 10 ps pp. The first vco_src still gave 0.722 /V at
       ss 125 C against a budget of 0.2 /V (src_supply, hand run, schematic).
     - high
     - NMOS-input V-to-I referenced to vss like their capacitors, mirrored by PMOS whose gates
       follow vdd, and filtered bias outputs. The source has a cascode under its band sinks,
       capacitors from pg and pc to vdd and from vk to vss, and a degenerated PMOS mirror.
     - srcsupply bench, row src_supply_rejection (hand runs, schematic): 0.069, 0.102 and
       0.063 /V at tt, ss 125 C and ff -40 C, 0.104 /V at ss 125 C with wire 2. Supply bench,
       rows supply_jitter and ref_spur, CI run of aeabc97 (schematic): 1.31 ps pp and
       -59.3 dBc at tt, 1.45 ps pp and -66.9 dBc at ss. At ff only a hand run before the
       oscillator's redesign exists (0.99 ps pp, -62.9 dBc).
   * - R9
     - Lock is declared on a +-1 count window, which passes a loop 0.8 % off (31 MHz, more
       than the fine range) or one that slips a cycle a window. A missing reference stops
       the logic with lock high, and a handshake crossing hangs on a stopped divider.
     - high
     - An exact Gray count sampled on the falling refb edge. Lock needs a count of exactly W
       and 64 cycles of phase_ok. A wrong window, lost phase_ok or a refb watchdog in the fdiv
       domain ends lock, and an acquire timeout returns to search.
     - Logic bench rows logic_failures and logic_scenarios, with a slow slip, a reference gone
       for 1 us, a stopped divider and no band that fits. CI run of 8b36d04: none of 8
       scenarios failed (model, example parameters at tt). Row logic_reset: 0 unknown output
       bits (Icarus). The lock detector is S1.
   * - S1
     - The plan's lock detector sampled up and dn at a delayed refb, so it could not see fdiv
       leading refb, and phase_ok could stay high with the loop far out of phase.
     - high
     - lockdet samples up at a delayed refb and dn at a delayed fdiv. Its delay lines copy
       the PFD's own path to up's fall (three kit buffers, then 14 of the PFD's slvt stages),
       so the window tracks the PFD over the corners.
     - lockdet bench with the real pfd, rows lockdet_fdiv_leads, lockdet_refb_leads and
       lockdet_aligned. Met at tt, ss and ff (``signoff sim`` on commits 06f2797 and 521f52f,
       schematic) and at ss -40 C and ff 125 C (hand runs, schematic). The window's edge lies
       between 20 and 30 ps, and between 30 and 40 ps at ss 125 C.
   * - S2
     - The four-stage ring is symmetric under p and n exchanged, so a power-up with every
       p_k = n_k gains no differential component, and the even loop latches. The first ring
       stayed latched for the whole 6 ns run (ring latch bench, tt, schematic).
     - high
     - An even-mode breaker on every stage pulls p_k down when p_k and n_k are both high and
       up when both are low. 1-fin breakers left the ring latched at ss 125 C, so they were
       sized up (40 fins on the present ring).
     - ringstart bench, rows ring_start_a4u, ring_start_a25u, ring_start_b4u and
       ring_start_b25u at both temperature ends of tt, ss and ff, 12 ns runs. CI run of
       aeabc97 (schematic): met at the five points that had finished, with ff 125 C still
       running. The 6 ns runs were too short for the redesigned ring at 80 uA and read
       osc = 0 (hand runs, schematic). No mismatch is applied.
   * - L1
     - The pumps' PMOS gate is pulled down by a 5 uA OTA tail and settled 0.2 to 0.4 us after
       power-up. The first loop bench closed at 20 ns with no up current, so the loop could
       only pull down. From a cold start the pumps waited on nb, up to 779 ns at ss -40 C
       (pumpstart, hand runs, schematic).
     - high
     - A timer and switch bypass nb's filter for the first 0.2 to 0.4 us. The loop bench
       presets vbp with every other slow node, and the sequencer waits 300 reference cycles.
     - pumpstart bench, row pump_start (1000 ns at most) at both temperature ends of tt, ss
       and ff (hand runs, schematic): up currents within 488 ns, nb within 318 ns and vq
       within 991 ns. vq's 9 ns of margin at ss is open (pending row vq_start_ss).
   * - L2
     - The oscillator preset was 3 % off. The supply ramp pulled nb 2.6 mV low, and nb came
       back through the bias's filter over hundreds of ns at about 70 MHz per mV, so every
       transistor loop run started this way slipped cycles before the coarse path pulled in.
     - high
     - The loop bench starts with the supply up and every node of the core and the source at
       its operating point (the whole loop's own operating point does not converge), takes
       out each slow node's drift over a short start run, and fits its behavioural oscillator
       to three transients of the transistor oscillator with the loop's loads.
     - Loop bench row loop_osc_flat (0.1 % at most). CI run of aeabc97 (oscillator alone,
       schematic): 0.019, 0.054 and 0.027 % at tt, ss and ff.
   * - L3
     - A whole-transistor settle costs about 14 CPU s a simulated ns at tt with a 2 ps step
       and twice that at ff, over 30 minutes a corner.
     - high
     - The specification's two runs: a settling run with a behavioural oscillator and divider
       fitted at the corner, and ten reference cycles of the whole transistor deck started in
       lock. The whole-transistor settle is ``make loop-full``, run outside CI.
     - Loop bench rows lock_tt and lock_corners (settling run), loop_tr_edges and
       loop_tr_sign (whole deck). CI run of aeabc97 (schematic): residual 14.4, 14.6 and
       15.5 ps, 10 divider edges at each corner, and the error falls from 30.1 to 8.0 ps at
       tt, 30.0 to 17.7 ps at ss and 30.3 to 5.0 ps at ff. The whole-transistor settle is
       F1, and the CI run's length is F4.
   * - L4
     - Every div2 stage reset to out low, so fdiv rose 0.33 ns after release and the PFD saw
       fdiv first. The close started 0.9 of a cycle off, both pumps clipped for about 130 ns
       and vc fell about 50 mV, with slips and a longer acquire.
     - medium
     - Every stage resets to out high with n1 held, so stages whose input is held high do not
       toggle at release, and fdiv first rises 16 input edges after release.
     - div2 bench rows div2_first_rise_7g and div2_first_rise_3g2 (15 input periods at
       least): 16.31 to 17.78 periods over six points (hand runs, schematic), 16.74 and 16.31
       at ff -40 C in the CI run of 8b36d04. The loop bench checks fdiv's first rise after
       release. A release within about 10 ps of an input edge gave 15.22 to 17.21 periods
       (div2_release, hand run at tt, schematic).
   * - L5
     - The coarse pump's random mismatch was about 13.5 % at one sigma. As mismatch times
       reset overlap that is 7.3 ps at one sigma at tt and about 28 ps at three sigma at ss,
       over R4's 5 ps and the 20 ps lock residual.
     - high
     - cp_coarse's sinks and sources are stacks of l=40n segments on a local diode stack, so
       each segment draws its own offset. The fine pump was not resized, because its mismatch
       moves vf and not the phase.
     - pumpmm bench, 30 fixed seeds of 15 mV / sqrt(nfin) on both pumps and their replicas,
       rows pump_offset and pump_coarse_mm_rms. Hand runs (schematic): 2.48, 2.54 and 2.85 %
       rms at tt, ss and ff, with 5.40, 4.73 and 6.12 % at the worst seed. The fine pump's
       worst seed is 20.6 % at tt.
   * - L6
     - The oscillator's source and bias noise alone exceeded the 5 ps jitter row. .noise of
       the current into vr at tt gave about 4.9 ps rms from the bias line and 3.1 ps from the
       source, 5.8 ps together, and with about 2.2 ps from the ring about 6.2 ps at tt and
       10 ps at ss (estimate on BSIM-CMG's default noise parameters).
     - high
     - nb filtered at 100 kHz (160 kohm, 10 pF) with a start-up bypass, the ring and the
       source scaled up in fins and current, and the source's PMOS mirror degenerated.
     - ISF and .noise benches feeding the model bench's row random_jitter (model.rj_ps) at
       every corner. CI run of aeabc97 (model estimate on ISF and .noise): 2.33, 2.57 and
       2.05 ps at tt, ss and ff, against 6.60, 8.61 and 5.94 ps for the first circuits. A
       seeded-noise settling run at tt outside CI gave 7.26 ps against the model's 6.27 ps for
       the same sources, on the first circuits.
   * - L7
     - fc = Kf I1 Rp / (2 pi N) with I1 Rp near 1.93 V, but Kf ran from 165 to 455 MHz/V over
       the osc bench's points, x2.2 against the plan's x/÷1.3, so fc fell to 3.2 to 4.0 MHz at
       ss 125 C. The first circuits' model bench gave 2.56 MHz at ss (model).
     - high
     - The ring loads itself without node capacitors, so its f(I) hardly moves over the
       corners, and the fine converter's gain is set by its degeneration resistor. Kf spreads
       269 to 577 MHz/V (x2.1, osc bench hand runs, schematic). The resistor still follows
       the corners' R.
     - Model bench rows bandwidth_low and bandwidth_high at every corner and both range ends.
       CI run of aeabc97 (model): 6.19 to 7.45 MHz at tt, 4.27 to 5.63 MHz at ss and 8.80 to
       11.15 MHz at ff.
   * - F1
     - The whole-transistor settle does not come within 20 ps. ``make loop-full CORNER=tt``
       (hand run on commit 17434d7, schematic, before the oscillator's redesign) settles near
       -29 ps after a 180 ps kick, with 29.6 ps the largest error over the last ten of 50
       cycles. With the pumps switching the transistor oscillator runs about 0.07 % faster
       than idle, which the settling run's behavioural oscillator cannot show.
     - high
     - None yet, since the cause is not isolated. nb's dip at each pump pulse (pump_zero)
       pulls the ring slow, so it is not that.
     - ``make loop-full``, outside CI, not rerun on the present circuits. Pending row
       static_offset.
   * - F2
     - The settling run's error passes zero about 80 ns after the kick and ends near -12 ps,
       because the coarse path gives back the integrated kick with a time constant near 1/wz
       (about 0.5 us). A 234 ps kick ended at -20.1 ps, just outside the 20 ps window (loop
       bench at tt, hand run, schematic).
     - medium
     - None in the circuits. The run lasts 32 reference cycles (48 at ss) and its kick lands
       near 165 ps, above the row's 150 ps. The model with ideal pumps shows a smaller tail
       of the same sign, -6.2 ps over the same cycles at tt (model).
     - Loop bench, skew_mean_ps: -12.1, -13.2 and -15.4 ps at tt, ss and ff (CI run of
       aeabc97, schematic). The tt settling deck of the CI run of 8b36d04 carried to 636 ns
       reaches -7.4 ps and is still shrinking (hand run, schematic). A run of about 2 us
       would give the settled value. Pending row static_offset.
   * - F3
     - With the 8-fin tap buffer the osc bench's ring runs found no operating point at
       tt -40 C, wire 1 and 2, in the CI run of aeabc97, so the range rows were not judged
       there. Newton does not find the operating point of the tap's first-stage latch.
     - high
     - The osc and src_supply decks hold each tap's latch in one state for the operating
       point and release it at the start of the transient, as the quad bench does.
     - osc bench range rows at tt -40 C. Hand runs with the decks of commit d6b327c
       (schematic): 7, 8 and 7 bands at 3.6, 4.0 and 4.4 GHz at wire 1, 7, 7 and 8 at wire
       2, and src_supply 0.091 /V. No CI run has checked it yet.
   * - F4
     - The fresh-clone CI run of aeabc97 had not finished after 90 minutes, against the aim
       of 30 and the limit of 60 minutes. The quad bench (90 runs a wire) and the supply bench
       (the whole deck at 1 ps at ff) ran beside the loop bench and made it three times
       slower.
     - high
     - None yet. The loop bench at ff is estimated at 30 minutes on an idle machine.
     - The CI run itself. Pending row ci_time.
   * - F5
     - COARSE_SPAN of 2 counts came from reading the coarse span as three band steps of about
       1.3 %. The osc bench's band steps are about 3.9 % at 4 GHz, so a good band can miss
       W = 64 by 1.25 counts plus one of quantisation, and the search could flag it with
       err_noband.
     - high
     - COARSE_SPAN = 4, from the smallest coarse half-span of 7.8 % (5 counts, ss 125 C,
       wire 2) less one count.
     - Model bench row lock_time, cold starts with the corner's own tuning table. CI run of
       aeabc97 (model): 4.10, 5.11 and 4.16 us at tt, ss and ff. Logic bench scenario where
       no band fits (model, example parameters).
   * - F6
     - Threshold offsets in bias and vco_src move the band current by about +-35 %. Over the
       quad bench's 30 seeds the band that gives 4.4 GHz at tt spans 12 to 31 (nominal 19),
       and two seeds need band 31 (hand run on the first ring, schematic). The range rows are
       judged without offsets, so a die a few sigma out is not shown to reach 4.4 GHz at
       ss 125 C, wire 2.
     - medium
     - None yet.
     - No test yet. Pending row range_mismatch.
   * - F7
     - The kit flip-flop's own set-to-output delay put the PFD's reset overlap at 124 ps at
       tt in its first cut and at 91 ps at ss in the next, against 40 to 80 ps. The
       architecture's rule of a reset delay of at least three times reset-to-Q at the slowest
       point asks for 207 ps with this flip-flop, which no kit flip-flop with an asynchronous
       clear meets within 80 ps.
     - medium
     - The output pulses are ended by the PFD's own gates through a C-element and an slvt
       delay line, and SETN is held until both QN have fallen, which keeps what the rule
       protects. The rule is not met as written, and its wording in the architecture needs a
       decision.
     - pfd block bench (hand runs, schematic): overlap 53.97, 69.41 and 44.21 ps at tt, ss
       and ff, complement skew at most 2.74 ps. The pumpmm bench measures the overlap in its
       own call. No sign-off row holds the overlap itself.
   * - F8
     - The fine pump gives 75 % of its charge at a 100 ps phase error (pump_mm_pe, tt) and
       80, 75 and 79 % of I1 near zero skew at tt, ss and ff (pump_zero), hand runs,
       schematic. lf_fine's 80 fF C1 takes the charge first. The model takes the pumps' DC
       currents, so its bandwidth and phase margin leave this out.
     - medium
     - None yet. A larger C1 or a faster dumpbuf would reduce it.
     - pump_mm_pe and pump_zero block benches, by hand. At the loop level only the model's
       agreement with the settling run (model_phase_step) includes it. Pending row
       cp_fine_large_error.
   * - F9
     - With its output at 0 V the fine pump sources 3.3 uA at tt, and 217 uA at 0.1 V,
       against 296 uA at mid-rail (pump I-V of the model bench, schematic), because the
       replica OTA's input pair runs out of drive. It matters only when the pump's output is
       driven to the bottom rail in acquisition.
     - medium
     - None. The model reads it from the pump's I-V table.
     - The model bench's pump I-V at every corner. Pending row cp_fine_up_near_0.
   * - F10
     - The osc bench predicts f from the source's DC table and the ring's f(I) between ring
       points. At ff -40 C it read 1.0 to 1.4 % low, and one band counted for 3.6 GHz does
       not reach it in a transient, so bands_3g6 is 4, not 5 (edges.sh, hand run, schematic,
       before the oscillator's redesign).
     - low
     - None yet. More ring points in that current range would close the gap.
     - edges.sh by hand, not part of the signed-off osc bench. The osc bench prints its own
       check_err_pct, 1.6 to 1.8 % at -40 C after the redesign (hand runs, schematic).
   * - F11
     - The kit's cell netlists carry 1e-5 ohm resistors. A kit buffer's operating point
       failed (nan) at -40, 0 and 27 C, and a cell held at one level stepped at femtoseconds,
       so any bench holding a kit cell could stop or crawl.
     - low
     - pivrel=1e-5 and abstol=1e-11 in the sign-off's spice options and in the header that
       every block bench run by hand gets.
     - Every bench that holds a kit cell.
   * - F12
     - An override band that misses W by more than COARSE_SPAN raises err_noband and is
       counted again, so the loop stays open, where the documents said that it closes.
     - low
     - Datasheet and logic README corrected.
     - None. The logic is unchanged.
   * - F13
     - At ss the search counted while vco_src's band current was 41 % short, picked wrong
       bands and locked in 12.2 us (model).
     - high
     - A start-up bypass of vkf's filter. Both timers re-arm after a dip.
     - bandstart rows, model bench lock_time.
   * - T1
     - The oscillator follows supply tones below the loop bandwidth. The band bias takes a
       supply term by design (1.4 /V at DC), which nb's 100 kHz filter removes only above the
       coarse zero, and the fine node's level vq/2 follows vdd below vq's 1.2 MHz corner. A
       10 mV pp tone near 0.3 to 1 MHz gives about 20 to 60 ps pp by hand estimate through
       the loop, against the 10 ps row, which is read at 100 MHz only (1.33 ps pp at tt).
     - high
     - Measured, not fixed yet. The srcsupply bench gives the oscillator's rejection from 1 kHz
       to 100 MHz and the model its supply jitter by tone: 38.3 ps pp at 0.3 MHz at tt (hand
       run of the model bench on 8373d3d), on the pending list as sj_sweep. A bias without the
       vdd term cut the band current's rejection from 1.4 to under 0.11 /V but lost the model
       bench's operating points, and a fine gain against vm was built on a scratch copy only
       (design notes, items 120 to 128); vco_src's own rejection, 0.13 to 0.39 /V at 1 kHz,
       is left even with a quiet bias.
     - Model bench, sj_sweep (model); srcsupply bench, rejection by tone (schematic); make
       loop-tone, a transistor loop run with a 10 MHz tone (outside CI, not run yet).
   * - T2
     - The logic's self-checking bench passes only on the hand-made example parameters. On
       the parameter files that a CI run measured it fails 2 of 8 scenarios at tt and 2 at ss.
     - medium
     - The repairs of T3 to T5. The model bench runs the logic's scenarios on the parameters
       it has just measured, at tt, ss and ff, with rows model_logic_failures (0) and
       model_logic_scenarios (22).
     - Model bench, rows model_logic_failures and model_logic_scenarios: 0 of 22 failed at
       tt, ss and ff (hand runs on 877366e, model). On the parameters of the CI run of
       9b3b535 the logic of 2984631 failed 8, 8 and 6 of the same 22 (logic bench by hand).
   * - T3
     - The reference watchdog samples refb's toggle on fdiv, so with fdiv near half of refb it
       aliases: ref_missing restarts the search about every 100 ns, err_noband never rises and
       lol chatters (a 600 MHz reference at tt, the no-band scenario's own).
     - high
     - The watchdog counts refb edges in a 3-bit Gray count sampled on fdiv's falling edge and
       raises ref_missing after fdiv cycles in which the count did not move, so it sees any
       refb rate up to 7 x fdiv. A missing reference now holds the controls with the pumps
       off at once, and closes again without a search if one window still counts W.
     - Logic scenarios no_band and no_band_half_0.47 to no_band_half_0.53 (fdiv over refb
       swept through 0.5 in the top band), gap_3, gap_100 and lol_relock, at tt, ss and ff
       (model, measured parameters).
   * - T4
     - A 64-cycle count resolves 1.6 % while adjacent bands are about 2.5 % apart at ss, so
       two bands can both fall within a count of the target (ss, 260 MHz: band 14 where the
       nearest is 15). The model's ac and rj figures assume the nearest band.
     - high
     - When the second-best band counts within two of the best, both are counted again over
       256 cycles and the nearer is kept. ac and rj run the logic's search from power-up and
       use the band it picks.
     - Logic scenarios lock_3g6, lock_4g0, lock_4g4 and seven cold starts off the 25 MHz grid
       (230 to 270 MHz), each band checked against the nearest, at tt, ss and ff (model,
       measured parameters). model_unit checks the searched band at 4.0 GHz.
   * - T5
     - The lock flag can rise before the error is within 20 ps (ss, 260 MHz: flag at
       4.428 us at 20.4 ps, lock at 4.443 us), since lockdet's window is 30 ps at tt.
     - low
     - The flag waits for 256 cycles of phase_ok in place of 64. Under a frequency ramp the
       error can stay between 20 and 30 ps, which the datasheet states.
     - Every lock scenario checks the flag against the 20 ps lock time, slow_slip under a
       4 MHz/us ramp included (model, measured parameters at tt, ss and ff).
   * - T6
     - The jitter estimate rests on BSIM-CMG's default noise parameters, since the kit's
       cards carry none: flicker 100 x below BSIM4's defaults and long-channel thermal noise.
       The ring's figure of merit then reaches -165.6 dB at tt, at the thermal bound, and
       with BSIM4's default flicker the estimate at ss is 5.22 ps against the 5 ps row.
     - high
     - The noise benches run on their own copy of the cards with BSIM4's default flicker
       coefficients and three times the channel thermal noise, and random_jitter is judged on
       that; the band sinks at l=80n and a filtered cascode gate cut the source's flicker
       (design notes, items 140 to 146). The 4 ps stretch row is missed at ss.
     - Model bench: random_jitter on the basis, with rj_default_ps, the shares and
       ring_fom_db printed beside it (model).
   * - T7
     - The supply and srcsupply decks drive the band bits from quiet sources, while on the
       chip the logic drives them from the tone-carrying vdd: the 100 MHz rejection read
       0.047 against 0.076 /V at tt.
     - medium
     - The band bits go through kit buffers on the tone-carrying vdd in both decks.
     - supply bench (supply_jitter, ref_spur) and srcsupply bench (src_supply_rejection) at
       tt, ss and ff. At ff the supply bench read 1.08 against 1.23 ps pp and -53.2 against
       -53.7 dBc (hand runs, attempt 43; the move mixes the tone on the bits and a changed
       start). With the bits buffered the source's rejection reads 0.1017, 0.1437 and
       0.0913 /V at tt, ss and ff against 0.0925, 0.1345 and 0.0855 with quiet bits (hand
       runs, schematic).
   * - T8
     - The mismatch tool appended delvtrand after the kit netlists' trailing $ comments,
       where ngspice drops it without a message, and the pumpmm bench left the PFD's
       flip-flops unseeded. Both flip-flops seeded move the zero-net skew by 2.2 ps at one
       sigma (tt).
     - medium
     - delvtrand goes before any comment, and the pumpmm bench seeds each of the PFD's two
       flip-flops as its own copy.
     - The mismatch tool's test on typed kit cell lines and a seeded kit inverter in ngspice
       (make unit-tests). pumpmm bench, row pump_offset at tt, ss and ff: with the PFD seeded
       it reads 5.91, 8.84 and 4.58 ps against 5 (hand runs, schematic), so the row stands on
       the pending list until the PFD is repaired. The lock detector is not seeded.
   * - T9
     - Records out of date: the close is not in phase with the next refb edge at ss, where
       the divider's 234 ps delay is about one oscillator period; range_mismatch quoted the
       first-cut ring; the design notes' jitter table said "not met"; the model's reset
       pulse never reset the Verilator logic.
     - low
     - The datasheet, the logic's README, the pending row and the jitter notes corrected.
       The model's reset edge is not built yet.
     - Reading of the documents. The model's reset: not built yet.
   * - T10
     - The settling run's residual (14.4, 14.6 and 15.6 ps at tt, ss and ff against 20) is
       the coarse path's tail, partly from the fine pump's compression at large error (75 %
       of its charge at 100 ps), and passes 20 ps at a temperature point that no row runs.
     - medium
     - In part: C1 at 240 fF keeps the fine pump within 95 % of its charge at 100 ps (76 %
       before), residual 12.6 ps at tt, phase margin 72 degrees or more (design notes, items
       160 and 162). Cc at 140 pF met the 10 ps aim at every corner (8.1, 7.9, 9.0 ps) but
       broke the new logic's cold start at ss, so it was not taken (item 161).
     - Loop bench, lock_tt and lock_corners (settling run, schematic); model bench,
       phase_margin.
   * - T11
     - The loop bench could not run at ss -40 C: its band search found no operating point of
       the quad deck at bands 20 to 24 and 29, and the first failing probe ended the bench.
     - medium
     - The three dummy dividers left the probe's operating point undefined at ss -40 C. A
       probe that finds no operating point is run again with each divider's stack nodes held
       as well, so the quad bench's own decks and every probe that converges are unchanged.
     - Band search by hand (benches/osc/lockpoint.sh) at ss -40 C, ff 125 C, tt -40 C and
       tt 125 C: every probe found its operating point, two at ss -40 C through the retry
       (design notes, attempt 44, schematic). make loop-corners runs the whole loop bench at
       ss -40 C and ff 125 C outside CI; it ran to its end on commit 8811b70, but its figures
       were not kept, so they are not on record yet.

R1 to R9 were found in the plan before design work, S1 and S2 in a second reading of the plan,
and L1 to L7 in the first loop to land, with every leaf on transistors and the loop not yet
locked. The failing cases of R1 to R9 are worked from the plan's own numbers, not simulated.
F1 to F13 come from the runs and readings recorded since, in the design notes and on the
pending list. T1 to T11 were found in a review of the built design, signed off at 928153e, by reading the circuits,
decks and logic, by block runs at one corner and by the loop model on a CI run's parameter files. The
changes made since L1 to L7 (the oscillator's noise redesign, the PFD's second cut, the stacked
coarse pump, the 8-fin tap buffer and the lock detector on the PFD's delay stages) have no review
of their own on record.

A case is high when a binding row of the specification fails, or cannot be judged, at some
corner. It is medium when a budget of the architecture or a row of the project fails, or a risk
to a binding row is not yet checked, while the binding rows hold. It is low when only a bench's
accuracy or run is affected.

Each figure names its run. The CI run of a commit is a fresh-clone sign-off run of that commit,
and a hand run is a run of the same bench recorded in the design notes, in the section of its
block. Figures marked model come from the loop model on parameters measured from the schematic
at the same corner, unless they say example parameters. No layout exists, so no figure is
extracted. Every row still open stands on the pending list that CI prints.
