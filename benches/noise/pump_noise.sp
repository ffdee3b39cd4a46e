* Pump noise in lock
* Each output is held at its lock level with the real bias and dumpbuf. One copy has both
* switches on (the reset overlap) and one has both steered to dump.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
xb vdd 0 nb pb bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* fine: on and off
xfn vdd 0 hi lo hi lo nb ofn dfn cp_fine
xdfn vdd 0 nb ofn dfn dumpbuf
xff vdd 0 lo hi lo hi nb off dff cp_fine
xdff vdd 0 nb off dff dumpbuf
Vfn ofn 0 @VF@ ac 1
Vff off 0 @VF@ ac 1

* coarse: on and off
xcn vdd 0 hi lo hi lo nb ocn dcn cp_coarse
xdcn vdd 0 nb ocn dcn dumpbuf
xcf vdd 0 lo hi lo hi nb ocf dcf cp_coarse
xdcf vdd 0 nb ocf dcf dumpbuf
Vcn ocn 0 @VC@ ac 1
Vcf ocf 0 @VC@ ac 1

* output currents as voltages
Hfn hfn 0 Vfn 1
Hff hff 0 Vff 1
Hcn hcn 0 Vcn 1
Hcf hcf 0 Vcf 1

.control
set filetype=ascii
op
echo "pump_fine_on_a = $&i(Vfn)"
echo "pump_coarse_on_a = $&i(Vcn)"
noise v(hfn) Vfn dec 5 1e5 1e10
setplot noise1
write pump_fine_on.raw
noise v(hff) Vff dec 5 1e5 1e10
setplot noise3
write pump_fine_off.raw
noise v(hcn) Vcn dec 5 1e5 1e10
setplot noise5
write pump_coarse_on.raw
noise v(hcf) Vcf dec 5 1e5 1e10
setplot noise7
write pump_coarse_off.raw
echo "pump_noise_done = 1"
.endc
.end
