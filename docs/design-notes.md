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

