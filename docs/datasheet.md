# dolmen-clock: datasheet

Pre-layout. Every figure here is from the schematic (hand-written SPICE on the kit's predictive
models, ngspice 45) and names the run that made it; nothing is extracted, and nothing is from the
loop model yet (it is not written). What is not met or not built is on signoff/pending.

## Figures

@FIGURES@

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
