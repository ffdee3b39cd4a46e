# Loop model

dolmen_model is the event-driven model of the dolmen-clock loop. Reference and divider edges are
events. Between two events the fine filter, the coarse capacitor and the oscillator's phase form
one linear system, which is advanced in closed form by its matrix exponential. The pump currents
and the oscillator's gains are taken from the corner's tables at the start of each interval, and
an interval is cut short so that no node moves by more than about 20 mV in it, so the tables' curvature
and the rails are followed. The control logic is the Verilator-built dolmen_ctrl (rtl/), clocked
by the model's refb and fdiv edges.

## Equations

Each file holds one part of the loop.

| file | what it models |
|---|---|
| filter.cpp | vq = RC copy of vdd (Rq, Cq); the pump node (C1) held at vq/2 by R4 and R5; R3-C3 to vf; Cc for vc; the cal ties of the pump node, vf and vc to vm through their on-resistances; Zf(s) = Z_in(s) / (1 + s R3 C3) with Z_in the Thevenin resistance R4 \|\| R5 beside C1 and the R3-C3 branch |
| pump.cpp | up current sourced into the output and down current sunk from it, each from the measured I-V table against the output's own voltage, linear between rows and flat beyond the rail; linearised over an interval as i + g (v - v0) |
| osc.cpp | f(band, vc, vf), bilinear in vc and vf for each band; Kc and Kf are the interpolant's partial derivatives; from power-up f, Kc and Kf are each multiplied by r(t)^A, with r the band current over its final value (band_start, linear between rows, 1 after the last) and A the ring's d ln f / d ln I (ring_exponent) |
| loop.cpp | state x = (vq, vin, vf, vc, phase, 1) with dx/dt = M x over an interval, phase' = f0 + Kc (vc - vc0) + Kf (vf - vf0); x(t) = exp(M t) x(0); a divider threshold is found by Newton's method on the closed form; vin, vf and vc clip at 0 and vdd |
| expm.cpp | exp(M t) by scaling and squaring with a Taylor series |
| pfd.cpp | tri-state PFD; pump_en low holds it in reset, and a refb edge that raises pump_en is not seen; both outputs stay on for the reset overlap after the second edge; the static offset delays the refb side (offset > 0, fdiv late in lock) or the fdiv side |
| divider.hpp | fdiv edges every ndiv/2 oscillator cycles, plus the divider's delay; after div_rstb rises the first fdiv rise comes first_rise_edges oscillator edges later; div_rstb low is an asynchronous reset to the reset level (high when first_rise_edges > ndiv/2) |
| reference.hpp | refb edges at a fixed period, with an optional sinusoidal phase modulation and stretches without edges |
| logic.cpp | dolmen_ctrl on refb and fdiv; the register bus |
| sampled.cpp | L(s) = [Kf I1 Zf(s) + Kc I2 / (s Cc)] / (N s) and Ls(s) = L(s) exp(-s Tref / 2); bandwidth where \|Ls\| = 1, phase margin = 180 deg + arg Ls there |
| phasemod.cpp | the cross-check: the event-driven loop with the reference's phase modulated by 2 ps at up to 17 frequencies around the expected bandwidth; L = -(E + R) / E from the DFT of the phase error E and of the modulation R over eight whole periods after 6 us of settling |
| operating.cpp | the operating point for a reference: the band that dolmen_ctrl locks in from power-up, vc giving 16 x fref there with vf at vm |
| closed.cpp | a closed loop started from a given band, vc and vf, with the first compared fdiv edge a chosen time after refb |
| settle.cpp | lock time (first cycle from which the error stays within the limit with the pumps enabled) and the peak error |
| noise.cpp | the noise benches' spectra, one source a name, each with the point where it enters the loop |
| jitter.cpp | output phase noise of each source through the sampled loop Ls at the operating point for 16 x fref: oscillator phase times \|1/(1 + Ls)\|^2; a current into the fine pump node through 2 pi Kf Zf(s) / s, into Cc through 2 pi Kc / (s^2 Cc), a voltage on vf through 2 pi Kf / s, each then times \|1/(1 + Ls)\|^2; a reference edge time times (2 pi N fref)^2 \|Ls/(1 + Ls)\|^2. Random jitter is the root of the output phase noise integrated over 1 to 100 MHz, over 2 pi N fref |

The lock detector is modelled by its window: phase_ok is high at a refb rise when the last edge
pair at the PFD completed within 1.5 reference periods and its skew is within 30 ps, the lockdet
circuit's D - Tr at tt. The pumps give no up current before pump_startup_s after power-up (cold
start only). Every run from power-up (cold, drift, the operating point's search and the logic
bench) takes both start-ups, and step starts in lock without them. The phase error is err = t(fdiv
rise) - t(refb rise), taken with the fdiv rise nearest each refb rise, so it is positive when the
divider is late.

## Running it

Build with `make model` (or `make tools`) and run the tests with `make model-test` (the jitter
estimate's with `make noise-test`).

| command | what it does | prints |
|---|---|---|
| `dolmen_model ac PARAMS FREF_HZ` | the sampled loop at the operating point for 16 x FREF, and the phase-modulation cross-check | band, vc_v, bw_mhz, pm_deg, i1_ua, i2_ua, kf_mhz_per_v, kc_mhz_per_v, bw_pm_mhz, pm_pm_deg |
| `dolmen_model cold PARAMS FREF_HZ` | power-up with every node at 0 V and dolmen_ctrl acting (bias wait, search, close, acquire, locked), run until the lock flag has held for 2 us (40 us at most) | band, count (COUNT register, the last window), lock_us (the phase error stays within 20 ps from then on), lock_flag_us |
| `dolmen_model rj PARAMS NOISE FREF_HZ [TABLE [F1_HZ F2_HZ]]` | random jitter at 16 x FREF from the noise benches' spectra, over 1 to 100 MHz or F1 to F2 (an estimate: the kit carries no noise parameters, so BSIM-CMG's defaults are used) | rj_NAME_ps for every source, rj_ps (their root sum of squares); TABLE gets the output phase noise by source, L in dBc/Hz |
| `dolmen_model drift FROM TO FREF_HZ --ramp-us T [--out FILE]` | a cold start on FROM's tables as in cold, held until the lock flag has been up 2 us; then the oscillator and pump tables move linearly from FROM's to TO's over T, and the loop runs 5 us more | temp_from_c, temp_to_c, band (at lock), band_end, vc_start_v, vc_end_v, vf_end_v, err_start_ps, err_peak_ps (signed), err_max_ps, lock_held, searches, vc_margin_v; FILE has one row a reference cycle from the ramp's start: t_s temp_c err_ps vf_v vc_v band lock |
| `dolmen_model step PARAMS --fref F --band B --vc V --vf V [--kick-ps K] [--foff-hz D] --cycles N --out FILE` | the closed loop from the given state (pump_en high, cal low, no logic acting), with the first compared fdiv edge K ps late or D Hz added to the oscillator | err_first_ps, err_peak_ps, err_last_ps, vf_excursion_mv, vc_last_v; FILE has one row a reference cycle: t_s err_ps vf_v vc_v |

The drift command models a change of die temperature in lock. FROM and TO are parameter files of
one corner at two temperatures. With w rising from 0 to 1 over the ramp, the oscillator's f, Kc
and Kf are (1 - w) times FROM's plus w times TO's, and so are the pump currents and their slopes.
Both interpolants are linear in their table values, so this equals interpolating a blended table.
w is held over each interval of the integration (2 ns at most). The other records (filters, cal
ties, PFD, divider, start-up) are FROM's; TO must have the same corner, vdd, ndiv and bands.
lock_held is 1 when, at every refb rise from the ramp's start to the end, the lock flag is high,
the band is the one locked before the ramp and an fdiv rise lies within half a period. searches
counts the rises of cal (each a new search). err_max_ps is the largest error over the same
cycles, or half a reference period when a cycle had no fdiv rise within it. vc_margin_v is the
distance of vc at the end to the nearer edge of the 0.2 to 0.5 V coarse window, negative outside.
In a steady ramp the coarse pump must carry Cc dvc/dt on average, which takes an error of
Cc Tref dvc/dt / I2 beside the static one, so a faster ramp gives a larger err_max_ps and the
same vc_margin_v.

Figures go to stdout as `name = number` lines, progress goes to stderr. A bad parameter file, a
band that cannot reach the target, a cold start that does not lock in 40 us (in cold and in drift
before the ramp), or a step run that slips a cycle ends the program with a non-zero exit code. Lock
lost during a drift ramp is a figure (lock_held = 0), not an error.

## Parameter file

One corner a file, written by benches/model/params.sh from the block benches of that corner.
The file is plain text with `#` comments and one record a line, the first word being its tag. Units
are SI. Every record below must be present, except that step reads a file without band_start and
ring_exponent. A record that is missing, repeated (except iv, osc and band_start), misspelt or has
a field that is not a number stops the reader, which names the file and line.

| record | fields |
|---|---|
| `corner NAME` | corner name |
| `temp T` | temperature, C |
| `vdd V` | supply |
| `vm V` | mid-rail of the cal ties and of the fine node in lock |
| `ndiv N` | division ratio (even) |
| `lf_fine rq RQ cq CQ r4 R4 r5 R5 c1 C1 r3 R3 c3 C3` | fine filter at the corner (ohm, F; rfac and cfac applied) |
| `lf_coarse cc CC` | coarse capacitor, F |
| `cal_r fine R` | on-resistance of the fine cal ties, ohm |
| `cal_r coarse R` | on-resistance of the coarse cal tie, ohm |
| `pfd overlap_s T offset_s T` | reset overlap (both pumps on); static offset of the PFD inputs, positive when fdiv is late in lock |
| `div delay_s T first_rise_edges N` | clk45 edge to fdiv edge; input edges from div_rstb release to the first fdiv rise |
| `pump_startup_s T` | supply ramp start to the slower pump's up current within 5 % of final |
| `band_start T RATIO` | one row per time from the supply ramp's start, rising; the oscillator source's band current over its final value, 0 or more (band_start block bench, the mean over 20 ns; under 0.1 % of final either way reads as 0) |
| `ring_exponent A` | the ring's d ln f / d ln I, 0 < A < 3 (a least-squares line through the osc bench's ring points on log axes) |
| `iv fine V IUP IDN` | one row per output voltage, rising from 0 to vdd; IUP sourced into out, IDN sunk from out, both positive, A |
| `iv coarse V IUP IDN` | the same for the coarse pump |
| `osc BAND VC VF F` | f in Hz on a full grid: every band from 0 up, each vc and vf from 0 to vdd |

The noise file (benches/noise/run.sh writes it) holds one line a point, `KIND NAME F S`, with f
rising for each name and S a one-sided spectrum: `phase` is the free-running oscillator's phase
noise (rad^2/Hz), `fine` and `coarse` a current into the fine pump node or the coarse capacitor
(A^2/Hz), `vf` the fine control's open-loop noise voltage (V^2/Hz) and `ref` the time noise of the
reference edge (s^2/Hz). Between points the spectrum is interpolated log-log; an offset outside
a source's points, a name with two kinds or a bad number stops the reader.

benches/model/params_at.sh writes the file of a second temperature for drift: it reruns the pump
I-V deck and the osc bench on the corner's header with .temp changed, and keeps the other records
of the corner's file.

tests/cases/params_tt.txt is a hand-made example with the sizes of the first cut, written by
tests/cases/make_params_tt.sh. It is not a measurement: the model's tests and the logic bench use
it, and a figure from it says so.

## What it leaves out

The jitter estimate treats every source as independent: the bias's nb noise reaches the pumps and
the oscillator source together, and that correlation is left out. The loop transfer is the linear
sampled one, so the pumps' noise is taken as their time-averaged current noise. vm is a constant,
while on the chip it follows vq/2 as vq charges. In drift, only the oscillator and pump tables
follow the temperature: the PFD's offset and overlap, the divider's delay and the cal ties stay at
FROM's temperature. The file of the second temperature keeps the corner's band_start and
ring_exponent, so at ss, whose drift starts from the 75 C file, the cold start takes the start-up
measured at 125 C. The band current's start-up is measured at band 16, into a resistor at the
ring's vr/I, and is applied to every band, and A is one line through every ring point, while the
ring's local slope falls as its current rises. Pump leakage with pump_en low and the cal switches'
charge injection are not modelled. The replica divider's load on vq is left out of the filter. The
ac analysis takes vq as an AC ground (Cq is 80 ohm at 6 MHz).
