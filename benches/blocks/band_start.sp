* Band current start-up
* Search state from a supply ramp at 0 V: cal high, pumps on their dumps, band 16, then a 200 ns
* dip at 12 us. The first count window opens 1227.3 ns after each rise (20 ns, then 332 cycles
* at 275 MHz).
.include header.spice
.include cells.spice
vsup vdd 0 dc {vdd} pwl(0 0 0.5n {vdd} 12u {vdd} 12.0005u 0 12.2005u 0 12.201u {vdd})

* bias, the vm follower and both filters, cal high
xbi  vdd 0 nb pb bias
xdbm vdd 0 nb vmref vm dumpbuf
xlff vdd 0 pf vf vmref vdd vm lf_fine
xlfc vc 0 vdd vm lf_coarse

* pumps and their followers, up = dn low
xcpf vdd 0 0 vdd 0 vdd nb pf dumpf cp_fine
xdbf vdd 0 nb pf dumpf dumpbuf
xcpc vdd 0 0 vdd 0 vdd nb vc dumpc cp_coarse
xdbc vdd 0 nb vc dumpc dumpbuf

* source at band 16
xsrc vdd 0 0 0 0 0 vdd vc vf nb vr vco_src

* ring stand-in: its vr/I at band 16 with vc = vf = vm, set below
* A resistor, because the ring over microseconds costs too much. 8 ns ring runs at the
* corners' end temperatures gave 482 and 405 ohm (tt), 626 and 528 (ss), 361 and 306 (ff) at
* -40 and 125 C; between them it is taken linear in temperature.
vsrc vr vrl 0
Rload vrl 0 500

* wire loads
cw_nb    nb    0 {0.15f*wire}
cw_pb    pb    0 {0.15f*wire}
cw_pf    pf    0 {0.15f*wire}
cw_dumpf dumpf 0 {0.15f*wire}
cw_vf    vf    0 {0.15f*wire}
cw_vmref vmref 0 {0.15f*wire}
cw_vm    vm    0 {0.15f*wire}
cw_vc    vc    0 {0.15f*wire}
cw_dumpc dumpc 0 {0.15f*wire}
cw_vr    vr    0 {0.15f*wire}

.option reltol=1e-4 chgtol=1e-16
.save i(vsrc) v(nb) v(vm) v(vc) v(vf) v(xsrc.vkf)
* At 2 ns steps the run stopped as the bias's start-up switch opened (tt -40 C); 0.5 ns gave
* the same figures as 1 ns.
.tran 1n 13.6u 0 1n uic
.control
set noaskquit

* set the ring stand-in for the corner and temperature
set corner = none
setcs corner = "$SIGNOFF_CORNER"
let rcold = 0
let rhot = 0
strcmp differs "$corner" "tt"
if $differs = 0
  let rcold = 482
  let rhot = 405
end
strcmp differs "$corner" "ss"
if $differs = 0
  let rcold = 626
  let rhot = 528
end
strcmp differs "$corner" "ff"
if $differs = 0
  let rcold = 361
  let rhot = 306
end
if rcold = 0
  echo "Error: band_start: SIGNOFF_CORNER [$corner] is none of tt, ss and ff"
  quit 1
end
set stemp = none
setcs stemp = "$SIGNOFF_TEMP"
let tc = $stemp
let rl = rcold + (rhot - rcold)*(tc + 40)/165
alter Rload = $&rl
echo "band_start: corner $corner, $&tc C, ring stand-in $&rl ohm"

* run the cold start to just before the dip
stop when time > 11.99u
run
let isrc = i(vsrc)
let i_end = -1
meas tran i_end find isrc at=11.99u
if i_end <= 0
  echo "Error: band_start: no settled current at 11.99 us"
  quit 1
end
let ratio = isrc/i_end
wrdata band_start.txt ratio

* shortfall at the first window
let i_first = -1
meas tran i_first find isrc at=1227.3n
if i_first < 0
  echo "Error: band_start: no current at 1227.3 ns"
  quit 1
end
let band_short_pct = 100*(1 - i_first/i_end)

* times into 1 % and 0.1 %, and the tail over the last 2 us
let err = abs(1 - ratio)
let t_1pct = -1
let t_01pct = -1
let tail = -1
meas tran t_1pct when err=0.01 cross=last
meas tran t_01pct when err=0.001 cross=last
meas tran tail max err from=9.99u to=11.99u
if t_1pct < 0
  echo "Error: band_start: no time into 1 %"
  quit 1
end
if t_01pct < 0
  echo "Error: band_start: no time into 0.1 %"
  quit 1
end
if tail < 0
  echo "Error: band_start: no tail over the last 2 us"
  quit 1
end
let band_t_1pct_ns = t_1pct*1e9
let band_t_01pct_ns = t_01pct*1e9
let band_tail_pct = 100*tail
* A current still moving by a fifth of 0.1 % over the last 2 us has not settled.
if tail > 2e-4
  echo "Error: band_start: the current moves $&band_tail_pct % over the last 2 us of the cold start"
  quit 1
end

* run the dip and the second start
delete all
resume
let i_dip = -1
meas tran i_dip find i(vsrc) at=13.4278u
if i_dip < 0
  echo "Error: band_start: no current 1227.3 ns after the supply's return"
  quit 1
end
let band_short_dip_pct = 100*(1 - i_dip/i_end)

echo "band_short_pct = $&band_short_pct"
echo "band_short_dip_pct = $&band_short_dip_pct"
echo "band_t_1pct_ns = $&band_t_1pct_ns"
echo "band_t_01pct_ns = $&band_t_01pct_ns"
echo "band_tail_pct = $&band_tail_pct"
let band_i_end_ua = i_end*1e6
echo "band_i_end_ua = $&band_i_end_ua"
echo "band_start_done = 1"
.endc
.end
