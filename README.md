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
parameters measured from the schematic at the same corner). No layout exists. The corners are the
locked limits' tt 0.70 V 25 C, ss 0.665 V 125 C and ff 0.735 V -40 C, with R and C at 1.0, 1.2 and
0.8 x; rows that ask for both temperature ends run each corner at -40 and 125 C. Rows not met or
not built yet stand on signoff/pending with their reasons.

@RESULTS@

![Lock transient at tt](docs/img/lock_tt.png)

Lock transient at tt, 25 C (schematic, loop bench @LOCKRUN@): the settling run's phase error
and controls per reference cycle after a @KICK@ ps kick, and the whole transistor deck's ten cycles
started in lock. Made by docs/plots/lock.gp (`make plots`).

![Tuning curves at tt](docs/img/tuning_tt.png)

Tuning curves at tt, 25 C (schematic; the osc run inside the loop bench, commit 6f582ef): f
against the coarse control for the 32 bands, fine control at mid-rail; the dashed lines are 3.6,
4.0 and 4.4 GHz. Made by docs/plots/tuning.gp (`make plots`).

## Using it

The project needs `signoff`, the project's sign-off tool (installed on this machine as
/usr/local/bin/signoff; it is not part of this repository). Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending, the project's list of what is not met or not built yet, with its reason.

The main job takes about seven minutes on one core: the loop model's cold start at tt from its
own block benches, printing the lock time, the band found and the bandwidth at both range ends:

    make tools && benches/command.sh model tt

The closed loop on transistors at one corner (about 30 minutes at tt, 50 at ff), and the
whole-transistor settle from a kick (about an hour, outside CI):

    benches/command.sh loop tt
    make loop-full CORNER=tt

The tests (what CI runs through `.ci/run`): build everything, run the short tests of the model,
the logic and the measurement code, run `signoff run` on signoff/dolmen.toml whole, and print the
pending list:

    make test

One block bench at one corner while designing (decks in benches/blocks/), and the logic's own
checks (rtl/README.md):

    make bench B=pump_iv CORNER=ss TEMP=125
    make lint logic-reset logic-seq

## Documents

- docs/datasheet.md: figures, corners and the changes from the original design.
- docs/design-notes.md: each design failure, its cause and its fix; attempts at missed limits.
- docs/review.md: the faults found in the plan and in the first loop, each with the test or run
  that covers it.
- rtl/README.md: the control logic's sequence, parameters and registers.
- model/README.md: the loop model's equations, commands and parameter file.
