* loop preset: the operating points of the slow nodes at this corner, each found on its own block
* (the bias alone, its start-up timer su included so that nb's filter is in from the start; the
* fine filter with its pump node open, as in lock where the pump's average current is zero),
* written as the loop's initial conditions into ic.spice. The coarse control comes from the
* oscillator bench (benches/run.sh puts it in as @VC0@).
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vlo lo 0 0
xb  vdd 0 nb pb bias
xf  vdd 0 pf vf vmref lo vm lf_fine
rvm vm vmref 1
.control
op
echo ".ic v(xtop.nb)=$&v(nb) v(xtop.pb)=$&v(pb) v(xtop.xbias.su)=$&v(xb.su)" > ic.spice
echo "+ v(xtop.xlff.vq)=$&v(xf.vq) v(xtop.vmref)=$&v(vmref) v(xtop.vm)=$&v(vmref) v(xtop.pf)=$&v(pf) v(xtop.dumpf)=$&v(pf) v(xtop.vf)=$&v(vf)" >> ic.spice
echo "+ v(xtop.vc)=@VC0@ v(xtop.dumpc)=@VC0@" >> ic.spice
.endc
.end
