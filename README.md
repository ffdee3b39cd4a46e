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

@RESULTS@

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
